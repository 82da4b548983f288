// gray2bin: 16 Gray-coded PAM4 symbols to binary msb and lsb lanes
module gray2bin (
  input  logic [31:0] gray,
  output logic [15:0] m,
  output logic [15:0] l
);

  // symbol k in gray[2k+1:2k] = {g1, g0}; m = g1, l = g1 ^ g0
  always_comb begin
    m = '0;
    l = '0;
    for (int k = 0; k < 16; k++) begin
      m[k] = gray[2*k+1];
      l[k] = gray[2*k+1] ^ gray[2*k];
    end
  end

endmodule
