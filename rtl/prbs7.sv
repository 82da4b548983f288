// prbs7: x^7 + x^6 + 1, 32 bits a word clock
module prbs7 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  output logic [31:0] word
);

  localparam logic [6:0] Seed = 7'h7f;

  logic [6:0]  state_q, state_d;
  logic [31:0] word_d;
  logic        bit_new;

  // 32 steps of the fibonacci register a cycle
  // stream bit n goes to word[n ^ 1]: the first bit of a symbol is its g1
  always_comb begin
    state_d = state_q;
    word_d  = '0;
    bit_new = 1'b0;
    for (int n = 0; n < 32; n++) begin
      bit_new       = state_d[6] ^ state_d[5];
      state_d       = {state_d[5:0], bit_new};
      word_d[n ^ 1] = bit_new;
    end
    if (!en) begin
      state_d = Seed;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q <= Seed;
      word    <= '0;
    end else begin
      state_q <= state_d;
      word    <= en ? word_d : 32'd0;
    end
  end

endmodule
