// tx_seq: regulator start-up and inner level trim
module tx_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       vs_rdy,
  input  logic       vr_rdy,
  input  logic       cmp_out,
  output logic       en_sreg,
  output logic       en_rreg,
  output logic       cmp_clk,
  output logic       cmp_swap,
  output logic       cmp_pad,
  output logic [7:0] dac,
  output logic       hold,
  output logic [1:0] hold_sym,
  output logic [4:0] trim_up,
  output logic [4:0] trim_dn,
  output logic       trained,
  output logic       trim_oor,
  output logic       reg_timeout,
  output logic       busy,
  output logic [2:0] passes
);

  // wclk 800 MHz: 8 us time-out, 80 ns settle of a held symbol, 320 ns before a retrain trusts rdy
  localparam logic [12:0] TimeoutCycles = 13'd6399;
  localparam logic [12:0] SettleCycles  = 13'd63;
  localparam logic [12:0] RetrainCycles = 13'd255;
  // a decision is the majority of five comparator samples at 200 MHz
  localparam logic [2:0]  Samples       = 3'd5;
  localparam logic [2:0]  Majority      = 3'd3;
  localparam logic [2:0]  MaxPasses     = 3'd4;

  typedef enum logic [3:0] {
    StOff, StWait, StSym, StSearch, StCalc, StErr, StAbs, StLoad, StDiv, StStep, StDone
  } state_e;

  state_e      state_q, state_d;
  logic [12:0] timer_q, timer_d;
  logic        retrain_q, retrain_d;
  logic        en_q, en_d;
  logic [1:0]  ph_q;
  logic        cmp_clk_q;
  logic [1:0]  vs_s_q, vr_s_q, cmp_s_q;
  logic [2:0]  pass_q, pass_d;
  logic [1:0]  sidx_q, sidx_d;
  logic [1:0]  sel_q, sel_d;
  logic        narrow_q, narrow_d;
  logic [7:0]  lo_q, lo_d;
  logic [2:0]  bit_q, bit_d;
  logic [7:0]  acc_q, acc_d;
  logic [2:0]  smp_q, smp_d;
  logic [2:0]  ones_q, ones_d;
  logic        armed_q, armed_d;
  logic        fin_q, fin_d;
  logic [7:0]  dac_q, dac_d;
  logic        pad_q, pad_d;
  logic        swap_q, swap_d;
  logic [7:0]  res_q [16];
  logic        res_we;
  logic [3:0]  res_idx;
  logic [7:0]  res_val;
  logic [19:0] num_q, num_d, den_q, den_d;
  logic [20:0] diff_q, diff_d;
  logic        half_q, half_d;
  logic [12:0] mag_q, mag_d;
  logic        neg_q, neg_d;
  logic [5:0]  quo_q, quo_d;
  logic [2:0]  dstep_q, dstep_d;
  logic        dsel_q, dsel_d;
  logic signed [7:0] dup_q, dup_d, ddn_q, ddn_d;
  logic signed [4:0] tu_q, tu_d, td_q, td_d;
  logic signed [10:0] vd_q [4];
  logic        vd_we;
  logic signed [12:0] e_up_q, e_up_d, e_dn_q, e_dn_d;
  logic signed [10:0] sw_q, sw_d;
  logic        trained_q, trained_d;
  logic        oor_q, oor_d;
  logic        tmo_q, tmo_d;

  // symbol order: outer levels first, measured in the first pass only
  logic [1:0]  sym;
  logic [1:0]  last_idx;
  always_comb begin
    sym      = sidx_q[0] ? 2'd2 : 2'd1;
    last_idx = 2'd1;
    if (pass_q == 3'd1) begin
      last_idx = 2'd3;
      unique case (sidx_q)
        2'd0:    sym = 2'd0;
        2'd1:    sym = 2'd3;
        2'd2:    sym = 2'd1;
        default: sym = 2'd2;
      endcase
    end
  end

  // differential levels in half dac codes: each pad level is the sum of its straight and
  // swapped search, so the comparator offset cancels; res index {symbol, pad, swap}
  // one adder level a cycle or two from here to the trim step
  logic signed [10:0] vd [4];
  logic signed [12:0] e_up, e_dn;
  logic signed [10:0] swing_hc;
  always_comb begin
    for (int k = 0; k < 4; k++) begin
      vd[k] = $signed({3'd0, res_q[4*k]}) + $signed({3'd0, res_q[4*k+1]})
            - $signed({3'd0, res_q[4*k+2]}) - $signed({3'd0, res_q[4*k+3]});
    end
    // targets at 1/3 and 2/3 from vd(0) to vd(3), times 3
    e_dn     = 13'sd3 * 13'(vd_q[1]) - 13'sd2 * 13'(vd_q[0]) - 13'(vd_q[3]);
    e_up     = 13'sd3 * 13'(vd_q[2]) - 13'(vd_q[0]) - 13'sd2 * 13'(vd_q[3]);
    swing_hc = vd_q[3] - vd_q[0];
  end

  // fixed-point step from the measured levels: the volts a unit moves are not known here, so the
  // error is scaled by the measured swing and the legs' weight, n = floor(72 |e| / swing + 1/4);
  // this converges for any true step between 0 and twice that weight, and a level moves only when
  // it is 3/4 of a unit off, so a code of noise does not dither it. restoring division, a bit in
  // two cycles
  logic signed [12:0] e_sel;
  logic [5:0]         quo_end;
  logic signed [7:0]  delta;
  always_comb begin
    e_sel   = dsel_q ? e_dn_q : e_up_q;
    quo_end = {quo_q[4:0], ~diff_q[20]};
    delta   = neg_q ? $signed({2'd0, quo_end}) : -$signed({2'd0, quo_end});
  end

  // narrow search window: 32 codes around the last result of the same search
  function automatic logic [7:0] window_lo(logic [7:0] last);
    if (last < 8'd16) begin
      return 8'd0;
    end else if (last > 8'd239) begin
      return 8'd224;
    end
    return last - 8'd16;
  endfunction

  // comparator samples: inputs set while cmp_clk is low, cmp_clk high in phases 2 and 3 once armed,
  // its output through two flops, read in phase 0
  logic [2:0] ones_n;
  logic [7:0] acc_n;
  logic [7:0] result;
  logic       keep;
  logic signed [7:0] tu_sum, td_sum;
  logic       clip;

  always_comb begin
    state_d   = state_q;
    timer_d   = timer_q;
    retrain_d = retrain_q;
    en_d      = en_q;
    pass_d    = pass_q;
    sidx_d    = sidx_q;
    sel_d     = sel_q;
    narrow_d  = narrow_q;
    lo_d      = lo_q;
    bit_d     = bit_q;
    acc_d     = acc_q;
    smp_d     = smp_q;
    ones_d    = ones_q;
    armed_d   = armed_q;
    fin_d     = fin_q;
    dac_d     = dac_q;
    pad_d     = pad_q;
    swap_d    = swap_q;
    num_d     = num_q;
    den_d     = den_q;
    diff_d    = diff_q;
    half_d    = half_q;
    mag_d     = mag_q;
    neg_d     = neg_q;
    quo_d     = quo_q;
    vd_we     = 1'b0;
    dstep_d   = dstep_q;
    dsel_d    = dsel_q;
    dup_d     = dup_q;
    ddn_d     = ddn_q;
    tu_d      = tu_q;
    td_d      = td_q;
    e_up_d    = e_up_q;
    e_dn_d    = e_dn_q;
    sw_d      = sw_q;
    trained_d = trained_q;
    oor_d     = oor_q;
    tmo_d     = tmo_q;
    res_we    = 1'b0;
    res_idx   = {sym, sel_q};
    res_val   = '0;
    ones_n    = ones_q + {2'd0, cmp_s_q[1]};
    acc_n     = acc_q;
    result    = '0;
    keep      = 1'b0;
    tu_sum    = 8'(tu_q) + dup_q;
    td_sum    = 8'(td_q) + ddn_q;
    clip      = 1'b0;

    unique case (state_q)
      StOff: begin
        state_d = StWait;
        en_d    = 1'b1;
        timer_d = '0;
      end

      // both regulators ready, or the time-out
      StWait: begin
        en_d    = 1'b1;
        timer_d = timer_q + 13'd1;
        if (vs_s_q[1] && vr_s_q[1] && (!retrain_q || timer_q >= RetrainCycles)) begin
          state_d = StSym;
          timer_d = '0;
        end else if (timer_q == TimeoutCycles) begin
          state_d = StDone;
          tmo_d   = 1'b1;
        end
      end

      // hold the symbol, then search pad p straight, swapped, pad n straight, swapped
      StSym: begin
        timer_d = timer_q + 13'd1;
        if (timer_q == SettleCycles) begin
          state_d  = StSearch;
          sel_d    = 2'd0;
          narrow_d = (pass_q != 3'd1);
          lo_d     = (pass_q != 3'd1) ? window_lo(res_q[{sym, 2'd0}]) : 8'd0;
          bit_d    = (pass_q != 3'd1) ? 3'd4 : 3'd7;
          acc_d    = '0;
          smp_d    = '0;
          ones_d   = '0;
          armed_d  = 1'b0;
        end
      end

      StSearch: begin
        if (fin_q) begin
          // the search's result, a cycle after its last decision
          fin_d  = 1'b0;
          result = lo_q + acc_q;
          if (result == 8'd0 || result == 8'd255) begin
            // the level is outside the dac's span
            state_d = StDone;
            oor_d   = 1'b1;
          end else if (narrow_q && (acc_q == 8'd0 || acc_q == 8'd31)) begin
            // the level left the window: search the whole span again
            narrow_d = 1'b0;
            lo_d     = '0;
            bit_d    = 3'd7;
            acc_d    = '0;
          end else begin
            res_we  = 1'b1;
            res_val = result;
            if (sel_q != 2'd3) begin
              sel_d    = sel_q + 2'd1;
              narrow_d = (pass_q != 3'd1);
              lo_d     = (pass_q != 3'd1) ? window_lo(res_q[{sym, sel_q + 2'd1}]) : 8'd0;
              bit_d    = (pass_q != 3'd1) ? 3'd4 : 3'd7;
              acc_d    = '0;
            end else if (sidx_q != last_idx) begin
              sidx_d  = sidx_q + 2'd1;
              state_d = StSym;
              timer_d = '0;
            end else begin
              state_d = StCalc;
            end
          end
        end else if (ph_q == 2'd0) begin
          if (!armed_q) begin
            armed_d = 1'b1;
            dac_d   = lo_q + (acc_q | (8'd1 << bit_q));
            pad_d   = sel_q[1];
            swap_d  = sel_q[0];
          end else if (smp_q != Samples - 3'd1) begin
            smp_d  = smp_q + 3'd1;
            ones_d = ones_n;
          end else begin
            // a decision: straight, 1 means the pad is above the dac; swapped, 0 does
            smp_d  = '0;
            ones_d = '0;
            keep   = (ones_n >= Majority) ^ swap_q;
            acc_n  = keep ? (acc_q | (8'd1 << bit_q)) : acc_q;
            acc_d  = acc_n;
            if (bit_q != 3'd0) begin
              bit_d = bit_q - 3'd1;
              dac_d = lo_q + (acc_n | (8'd1 << (bit_q - 3'd1)));
            end else begin
              fin_d   = 1'b1;
              armed_d = 1'b0;
            end
          end
        end
      end

      // differential levels, then errors and swing, then each error's magnitude
      StCalc: begin
        vd_we   = 1'b1;
        dsel_d  = 1'b0;
        state_d = StErr;
      end

      StErr: begin
        e_up_d  = e_up;
        e_dn_d  = e_dn;
        sw_d    = swing_hc;
        state_d = StAbs;
      end

      StAbs: begin
        if (sw_q <= 11'sd0) begin
          state_d = StDone;
          oor_d   = 1'b1;
        end else begin
          neg_d   = e_sel[12];
          mag_d   = e_sel[12] ? 13'(-e_sel) : 13'(e_sel);
          state_d = StLoad;
        end
      end

      // a trim unit moves its level by 1/216 of the differential swing (the legs' weights), and
      // the errors are 3x the level error: 72 |e| = 64 |e| + 8 |e|
      StLoad: begin
        num_d   = {1'b0, mag_q, 6'd0} + {4'd0, mag_q, 3'd0} + {11'd0, sw_q[10:2]};
        den_d   = {4'd0, sw_q[10:0], 5'd0};
        quo_d   = '0;
        dstep_d = 3'd5;
        half_d  = 1'b0;
        state_d = StDiv;
      end

      // a quotient bit in two cycles: subtract, then keep or restore
      StDiv: begin
        if (!half_q) begin
          diff_d = {1'b0, num_q} - {1'b0, den_q};
          half_d = 1'b1;
        end else begin
          half_d  = 1'b0;
          quo_d   = quo_end;
          num_d   = diff_q[20] ? num_q : diff_q[19:0];
          den_d   = {1'b0, den_q[19:1]};
          dstep_d = dstep_q - 3'd1;
          if (dstep_q == 3'd0) begin
            // positive codes raise their level
            if (!dsel_q) begin
              dup_d   = delta;
              dsel_d  = 1'b1;
              state_d = StAbs;
            end else begin
              ddn_d   = delta;
              state_d = StStep;
            end
          end
        end
      end

      // step both codes; a code at its limit ends training (trim_oor)
      StStep: begin
        if (tu_sum >= 8'sd15) begin
          tu_d = 5'sd15;
          clip = 1'b1;
        end else if (tu_sum <= -8'sd16) begin
          tu_d = 5'sb10000;
          clip = 1'b1;
        end else begin
          tu_d = tu_sum[4:0];
        end
        if (td_sum >= 8'sd15) begin
          td_d = 5'sd15;
          clip = 1'b1;
        end else if (td_sum <= -8'sd16) begin
          td_d = 5'sb10000;
          clip = 1'b1;
        end else begin
          td_d = td_sum[4:0];
        end
        if (clip) begin
          state_d = StDone;
          oor_d   = 1'b1;
        end else if ((dup_q == 8'sd0 && ddn_q == 8'sd0) || pass_q == MaxPasses) begin
          state_d   = StDone;
          trained_d = 1'b1;
        end else begin
          pass_d  = pass_q + 3'd1;
          sidx_d  = '0;
          state_d = StSym;
          timer_d = '0;
        end
      end

      StDone: ;

      default: state_d = StOff;
    endcase

    // calibration start or swing write: train again from the regulators' check
    if (start) begin
      state_d   = StWait;
      en_d      = 1'b1;
      timer_d   = '0;
      retrain_d = 1'b1;
      pass_d    = 3'd1;
      sidx_d    = '0;
      armed_d   = 1'b0;
      fin_d     = 1'b0;
      trained_d = 1'b0;
      oor_d     = 1'b0;
      tmo_d     = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q   <= StOff;
      timer_q   <= '0;
      retrain_q <= 1'b0;
      en_q      <= 1'b0;
      ph_q      <= '0;
      cmp_clk_q <= 1'b0;
      vs_s_q    <= '0;
      vr_s_q    <= '0;
      cmp_s_q   <= '0;
      pass_q    <= 3'd1;
      sidx_q    <= '0;
      sel_q     <= '0;
      narrow_q  <= 1'b0;
      lo_q      <= '0;
      bit_q     <= 3'd7;
      acc_q     <= '0;
      smp_q     <= '0;
      ones_q    <= '0;
      armed_q   <= 1'b0;
      fin_q     <= 1'b0;
      dac_q     <= '0;
      pad_q     <= 1'b0;
      swap_q    <= 1'b0;
      num_q     <= '0;
      den_q     <= '0;
      diff_q    <= '0;
      half_q    <= 1'b0;
      mag_q     <= '0;
      neg_q     <= 1'b0;
      quo_q     <= '0;
      dstep_q   <= '0;
      dsel_q    <= 1'b0;
      dup_q     <= '0;
      ddn_q     <= '0;
      tu_q      <= '0;
      td_q      <= '0;
      e_up_q    <= '0;
      e_dn_q    <= '0;
      sw_q      <= '0;
      trained_q <= 1'b0;
      oor_q     <= 1'b0;
      tmo_q     <= 1'b0;
    end else begin
      state_q   <= state_d;
      timer_q   <= timer_d;
      retrain_q <= retrain_d;
      en_q      <= en_d;
      ph_q      <= ph_q + 2'd1;
      cmp_clk_q <= (state_q == StSearch) && armed_q && (ph_q == 2'd1 || ph_q == 2'd2);
      vs_s_q    <= {vs_s_q[0], vs_rdy};
      vr_s_q    <= {vr_s_q[0], vr_rdy};
      cmp_s_q   <= {cmp_s_q[0], cmp_out};
      pass_q    <= pass_d;
      sidx_q    <= sidx_d;
      sel_q     <= sel_d;
      narrow_q  <= narrow_d;
      lo_q      <= lo_d;
      bit_q     <= bit_d;
      acc_q     <= acc_d;
      smp_q     <= smp_d;
      ones_q    <= ones_d;
      armed_q   <= armed_d;
      fin_q     <= fin_d;
      dac_q     <= dac_d;
      pad_q     <= pad_d;
      swap_q    <= swap_d;
      num_q     <= num_d;
      den_q     <= den_d;
      diff_q    <= diff_d;
      half_q    <= half_d;
      mag_q     <= mag_d;
      neg_q     <= neg_d;
      quo_q     <= quo_d;
      dstep_q   <= dstep_d;
      dsel_q    <= dsel_d;
      dup_q     <= dup_d;
      ddn_q     <= ddn_d;
      tu_q      <= tu_d;
      td_q      <= td_d;
      e_up_q    <= e_up_d;
      e_dn_q    <= e_dn_d;
      sw_q      <= sw_d;
      trained_q <= trained_d;
      oor_q     <= oor_d;
      tmo_q     <= tmo_d;
    end
  end

  // level results and differential levels
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 16; i++) begin
        res_q[i] <= '0;
      end
      for (int k = 0; k < 4; k++) begin
        vd_q[k] <= '0;
      end
    end else begin
      if (res_we) begin
        res_q[res_idx] <= res_val;
      end
      if (vd_we) begin
        for (int k = 0; k < 4; k++) begin
          vd_q[k] <= vd[k];
        end
      end
    end
  end

  assign en_sreg     = en_q;
  assign en_rreg     = en_q;
  assign cmp_clk     = cmp_clk_q;
  assign cmp_swap    = swap_q;
  assign cmp_pad     = pad_q;
  assign dac         = dac_q;
  assign busy        = (state_q != StDone);
  assign hold        = busy;
  assign hold_sym    = sym;
  assign trim_up     = tu_q;
  assign trim_dn     = td_q;
  assign trained     = trained_q;
  assign trim_oor    = oor_q;
  assign reg_timeout = tmo_q;
  assign passes      = pass_q;

endmodule
