// tx_digital: the pam4tx lane's logic
module tx_digital (
  input  logic        wclk,
  input  logic        sclk,
  input  logic        rst_n,
  input  logic [31:0] din,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  output logic [7:0]  reg_rdata,
  output logic [7:0]  d_m,
  output logic [7:0]  d_l,
  output logic [3:0]  swing,
  output logic [1:0]  deemph,
  output logic        idle,
  output logic [4:0]  trim_up,
  output logic [4:0]  trim_dn,
  output logic [4:0]  swing_fine,
  output logic        en_sreg,
  output logic        en_rreg,
  output logic        en_trim,
  output logic        cmp_clk,
  output logic        cmp_swap,
  output logic [1:0]  cmp_sel,
  output logic [7:0]  dac,
  input  logic        cmp_out,
  input  logic        vs_rdy,
  input  logic        vr_rdy,
  output logic        trained,
  output logic        trim_oor,
  output logic        swing_lim,
  output logic        reg_timeout
);

  logic        rst_w_n;
  logic [31:0] din_q;
  logic [31:0] prbs_word;
  logic [31:0] gray;
  logic [15:0] m_g, l_g, m_w, l_w;
  logic [3:0]  swing_r;
  logic [1:0]  deemph_r;
  logic        idle_r, prbs_en, trim_ovr, cal_start, swing_wr;
  logic [4:0]  trim_up_ovr, trim_dn_ovr, trim_up_s, trim_dn_s;
  logic        fine_ovr;
  logic [4:0]  fine_ovr_val, swing_fine_s;
  logic        hold, busy;
  logic [1:0]  hold_sym;
  logic [2:0]  passes;

  tx_rst_sync u_rst (
    .clk        (wclk),
    .rst_n      (rst_n),
    .rst_sync_n (rst_w_n)
  );

  tx_regs u_regs (
    .clk         (wclk),
    .rst_n       (rst_w_n),
    .we          (reg_we),
    .addr        (reg_addr),
    .wdata       (reg_wdata),
    .rdata       (reg_rdata),
    .trained     (trained),
    .trim_oor    (trim_oor),
    .swing_lim   (swing_lim),
    .reg_timeout (reg_timeout),
    .busy        (busy),
    .passes      (passes),
    .trim_up     (trim_up),
    .trim_dn     (trim_dn),
    .swing_fine  (swing_fine),
    .swing       (swing_r),
    .deemph      (deemph_r),
    .idle        (idle_r),
    .prbs_en     (prbs_en),
    .trim_ovr    (trim_ovr),
    .trim_up_ovr (trim_up_ovr),
    .trim_dn_ovr (trim_dn_ovr),
    .fine_ovr    (fine_ovr),
    .fine_ovr_val(fine_ovr_val),
    .cal_start   (cal_start),
    .swing_wr    (swing_wr)
  );

  tx_seq u_seq (
    .clk         (wclk),
    .rst_n       (rst_w_n),
    .start       (cal_start | swing_wr),
    .fine_ovr    (fine_ovr),
    .swing       (swing_r),
    .vs_rdy      (vs_rdy),
    .vr_rdy      (vr_rdy),
    .cmp_out     (cmp_out),
    .en_sreg     (en_sreg),
    .en_rreg     (en_rreg),
    .en_trim     (en_trim),
    .cmp_clk     (cmp_clk),
    .cmp_swap    (cmp_swap),
    .cmp_sel     (cmp_sel),
    .dac         (dac),
    .hold        (hold),
    .hold_sym    (hold_sym),
    .trim_up     (trim_up_s),
    .trim_dn     (trim_dn_s),
    .swing_fine  (swing_fine_s),
    .trained     (trained),
    .trim_oor    (trim_oor),
    .swing_lim   (swing_lim),
    .reg_timeout (reg_timeout),
    .busy        (busy),
    .passes      (passes)
  );

  // analog codes: training drives the pads with the post group on the main cursor; an overridden
  // swing_fine holds through training, which then skips the swing trim
  assign swing      = swing_r;
  assign deemph     = busy ? 2'd0 : deemph_r;
  assign idle       = busy ? 1'b0 : idle_r;
  assign trim_up    = (trim_ovr && !busy) ? trim_up_ovr : trim_up_s;
  assign trim_dn    = (trim_ovr && !busy) ? trim_dn_ovr : trim_dn_s;
  assign swing_fine = fine_ovr ? fine_ovr_val : swing_fine_s;

  // word input
  always_ff @(posedge wclk or negedge rst_w_n) begin
    if (!rst_w_n) begin
      din_q <= '0;
    end else begin
      din_q <= din;
    end
  end

  prbs7 u_prbs (
    .clk   (wclk),
    .rst_n (rst_w_n),
    .en    (prbs_en),
    .word  (prbs_word)
  );

  assign gray = prbs_en ? prbs_word : din_q;

  gray2bin u_g2b (
    .gray (gray),
    .m    (m_g),
    .l    (l_g)
  );

  // held training symbol, idle, or data
  always_comb begin
    m_w = m_g;
    l_w = l_g;
    if (hold) begin
      m_w = {16{hold_sym[1]}};
      l_w = {16{hold_sym[0]}};
    end else if (idle_r) begin
      m_w = '0;
      l_w = '0;
    end
  end

  ser16to8 u_ser (
    .wclk  (wclk),
    .sclk  (sclk),
    .rst_n (rst_w_n),
    .m     (m_w),
    .l     (l_w),
    .d_m   (d_m),
    .d_l   (d_l)
  );

endmodule
