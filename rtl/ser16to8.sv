// ser16to8: 16 symbols a wclk to 8 a sclk
module ser16to8 (
  input  logic        wclk,
  input  logic        sclk,
  input  logic        rst_n,
  input  logic [15:0] m,
  input  logic [15:0] l,
  output logic [7:0]  d_m,
  output logic [7:0]  d_l
);

  logic [15:0] m_q, l_q;
  logic        tog_q;
  logic        stog_q;
  logic [7:0]  hi_m_q, hi_l_q;
  logic        load;

  // word register and its toggle on wclk
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      m_q   <= '0;
      l_q   <= '0;
      tog_q <= 1'b0;
    end else begin
      m_q   <= m;
      l_q   <= l;
      tog_q <= ~tog_q;
    end
  end

  // every wclk edge is a sclk edge: a new word is seen one sclk period after it is launched,
  // so the sclk edge after each wclk edge loads symbols 0..7 and the next one sends 8..15
  assign load = tog_q ^ stog_q;

  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n) begin
      stog_q <= 1'b0;
      hi_m_q <= '0;
      hi_l_q <= '0;
      d_m    <= '0;
      d_l    <= '0;
    end else begin
      stog_q <= tog_q;
      if (load) begin
        d_m    <= m_q[7:0];
        d_l    <= l_q[7:0];
        hi_m_q <= m_q[15:8];
        hi_l_q <= l_q[15:8];
      end else begin
        d_m    <= hi_m_q;
        d_l    <= hi_l_q;
      end
    end
  end

endmodule
