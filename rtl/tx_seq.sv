// tx_seq: regulator start-up, swing trim and inner level trim
module tx_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       fine_ovr,
  input  logic [3:0] swing,
  input  logic       vs_rdy,
  input  logic       vr_rdy,
  input  logic       cmp_out,
  output logic       en_sreg,
  output logic       en_rreg,
  output logic       en_trim,
  output logic       cmp_clk,
  output logic       cmp_swap,
  output logic [1:0] cmp_sel,
  output logic [7:0] dac,
  output logic       hold,
  output logic [1:0] hold_sym,
  output logic [4:0] trim_up,
  output logic [4:0] trim_dn,
  output logic [4:0] swing_fine,
  output logic       trained,
  output logic       trim_oor,
  output logic       swing_lim,
  output logic       reg_timeout,
  output logic       busy,
  output logic [2:0] passes
);

  // sreg's fixed tap, 0.4 x V_ref, in uV: the swing trim's reference. The typical part's tap, not
  // 0.4 x iref x R_ext (119.3 mV): its V_ref copy runs 0.8 % under at tt (doc/failures.md)
  localparam int unsigned VRTAP = 118400;
  // swing target at the pads, code 8: 250 mVppd at the receiver over the DC ratio
  // 100 / (100 + 2 R_dc), R_dc = 4.55 Ohm a channel line: 272.75 mVppd
  localparam int unsigned RxSwingMv   = 250;
  localparam int unsigned RdcMilliohm = 4550;
  localparam int unsigned PadTargetUv = RxSwingMv * (100_000 + 2 * RdcMilliohm) / 100;
  // the tap from 0 V in eighth dac codes: vrefdac's floor, 0.08 V_s, is 24.878 codes (199 eighths),
  // and a search ends on the last code below its input, half a code under it on average
  localparam logic [11:0] TapZero8    = 12'd203;

  // wclk 800 MHz: 8 us time-out, 80 ns settle of a held symbol, 320 ns before a retrain trusts rdy,
  // 1 us for V_s to follow a new swing_fine (sreg's outer loop)
  localparam logic [12:0] TimeoutCycles = 13'd6399;
  localparam logic [12:0] SettleCycles  = 13'd63;
  localparam logic [12:0] RetrainCycles = 13'd255;
  localparam logic [12:0] FineCycles    = 13'd799;
  // a decision is the majority of five comparator samples at 200 MHz
  localparam logic [2:0]  Samples       = 3'd5;
  localparam logic [2:0]  Majority      = 3'd3;
  localparam logic [2:0]  MaxPasses     = 3'd4;

  typedef enum logic [3:0] {
    StOff, StWait, StSym, StSearch, StCalc, StErr, StSwMul, StSwLoad, StSecAbs, StSecMul, StSwStep,
    StAbs, StLoad, StDiv, StStep, StDone
  } state_e;

  // swing trim's first and second measurement, then the inner trim
  typedef enum logic [1:0] {
    SgFine1, SgFine2, SgInner
  } stage_e;

  state_e      state_q, state_d;
  stage_e      stage_q, stage_d;
  logic [12:0] timer_q, timer_d;
  logic [12:0] wmin_q, wmin_d;
  logic        outer_q, outer_d;
  logic        en_q, en_d;
  logic        en_trim_q;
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
  logic [1:0]  csel_q, csel_d;
  logic        swap_q, swap_d;
  logic [7:0]  res_q [16];
  logic        res_we;
  logic [3:0]  res_idx;
  logic [7:0]  res_val;
  logic [7:0]  tap_q [2];
  logic        tap_we;
  logic [23:0] num_q, num_d, den_q, den_d;
  logic [24:0] diff_q, diff_d;
  logic        half_q, half_d;
  logic [12:0] mag_q, mag_d;
  logic        neg_q, neg_d;
  logic [7:0]  quo_q, quo_d;
  logic [2:0]  dstep_q, dstep_d;
  logic        dsel_q, dsel_d;
  logic signed [7:0] dup_q, dup_d, ddn_q, ddn_d;
  logic signed [4:0] tu_q, tu_d, td_q, td_d;
  logic signed [4:0] fine_q, fine_d;
  logic signed [10:0] vd_q [4];
  logic        vd_we;
  logic signed [12:0] e_up_q, e_up_d, e_dn_q, e_dn_d;
  logic signed [10:0] sw_q, sw_d;
  logic signed [10:0] sw0_q, sw0_d;
  logic signed [5:0]  df1_q, df1_d;
  logic        sec_q, sec_d;
  logic        trained_q, trained_d;
  logic        oor_q, oor_d;
  logic        lim_q, lim_d;
  logic        tmo_q, tmo_d;

  // what a pass measures, in order: the tap and the outer levels in the swing trim; all four symbols
  // in the first inner pass when the swing trim was skipped; else the inner levels
  typedef enum logic [2:0] {
    ItTap, ItSym0, ItSym3, ItSym1, ItSym2
  } item_e;

  item_e       item;
  logic        is_tap;
  logic [1:0]  sym;
  logic [1:0]  last_idx;
  logic [1:0]  last_sel;
  logic        narrow_pass;
  always_comb begin
    if (stage_q != SgInner) begin
      item     = item_e'(3'(sidx_q));
      last_idx = 2'd2;
    end else if (pass_q == 3'd1 && outer_q) begin
      item     = item_e'(3'(sidx_q) + 3'd1);
      last_idx = 2'd3;
    end else begin
      item     = item_e'(3'(sidx_q) + 3'd3);
      last_idx = 2'd1;
    end
    unique case (item)
      ItSym3:  sym = 2'd3;
      ItSym1:  sym = 2'd1;
      ItSym2:  sym = 2'd2;
      default: sym = 2'd0;
    endcase
    is_tap      = (item == ItTap);
    last_sel    = is_tap ? 2'd1 : 2'd3;
    narrow_pass = !is_tap && (stage_q == SgFine2 || (stage_q == SgInner && pass_q != 3'd1));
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

  // swing trim: span and tap on one dac on V_s, so V_s cancels; the span needed is
  // target(c) / VRTAP x tap, and q = 100 x needed / span = k(c) x tap8 / 2^12 / span_hc, with
  // k(c) = 102400 x target(c) / VRTAP and target(c) = PadTargetUv x u(c) / 140 (sreg's code ladder)
  logic [18:0] k_code [16];
  for (genvar c = 0; c < 16; c++) begin : g_k
    localparam longint unsigned Units = (c <= 8) ? 84 + 7 * c : 108 + 4 * c;
    localparam longint unsigned K = (Units * PadTargetUv * 102_400 + 70 * VRTAP) / (140 * VRTAP);
    assign k_code[c] = 19'(K);
  end

  logic [11:0] tap8;
  logic [23:0] acc_sum;
  logic signed [9:0] fine_sum;
  logic signed [4:0] fine_new;
  always_comb begin
    tap8     = 12'd4 * (12'(tap_q[0]) + 12'(tap_q[1])) + TapZero8;
    acc_sum  = num_q + (mag_q[0] ? den_q : 24'd0);
    if (!sec_q) begin
      fine_sum = 10'(fine_q) + $signed({2'd0, quo_q}) - 10'sd100;
    end else if (neg_q) begin
      fine_sum = 10'(fine_q) - $signed({2'd0, quo_q});
    end else begin
      fine_sum = 10'(fine_q) + $signed({2'd0, quo_q});
    end
    if (fine_sum >= 10'sd15) begin
      fine_new = 5'sd15;
    end else if (fine_sum <= -10'sd16) begin
      fine_new = 5'sb10000;
    end else begin
      fine_new = fine_sum[4:0];
    end
  end

  // the second correction by the secant through the two measured spans, so the driver's gain
  // falling as V_s rises does not leave it short: step = (needed - span) x df1 / (span - span0),
  // as round(|num - 100 span| x |df1| / (100 |span - span0|)), num being 100 x needed; the
  // linear step where the first moved nothing or the spans moved less than 4 half codes, or
  // against the code. the error, its magnitude and the product take a state each: one wclk
  // cycle holds a 25-bit subtraction, not the chain
  logic signed [11:0] sec_dsw, sec_dsw_abs;
  logic signed [5:0]  sec_df1_abs;
  logic               secant;
  always_comb begin
    sec_dsw     = 12'(sw_q) - 12'(sw0_q);
    sec_dsw_abs = sec_dsw[11] ? -sec_dsw : sec_dsw;
    sec_df1_abs = df1_q[5] ? -df1_q : df1_q;
    secant      = (stage_q == SgFine2) && (df1_q != 6'sd0) && (sec_dsw[11] == df1_q[5])
                  && (sec_dsw_abs >= 12'sd4);
  end

  // fixed-point step from the measured levels: the volts a unit moves are not known here, so the
  // error is scaled by the measured swing and the legs' weight, n = floor(72 |e| / swing + 1/4);
  // this converges for any true step between 0 and twice that weight, and a level moves only when
  // it is 3/4 of a unit off, so a code of noise does not dither it. restoring division, a bit in
  // two cycles
  logic signed [12:0] e_sel;
  logic [7:0]         quo_end;
  logic signed [7:0]  delta;
  always_comb begin
    e_sel   = dsel_q ? e_dn_q : e_up_q;
    quo_end = {quo_q[6:0], ~diff_q[24]};
    delta   = neg_q ? $signed({2'd0, quo_end[5:0]}) : -$signed({2'd0, quo_end[5:0]});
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
    stage_d   = stage_q;
    timer_d   = timer_q;
    wmin_d    = wmin_q;
    outer_d   = outer_q;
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
    csel_d    = csel_q;
    swap_d    = swap_q;
    num_d     = num_q;
    den_d     = den_q;
    sw0_d     = sw0_q;
    df1_d     = df1_q;
    sec_d     = sec_q;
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
    fine_d    = fine_q;
    e_up_d    = e_up_q;
    e_dn_d    = e_dn_q;
    sw_d      = sw_q;
    trained_d = trained_q;
    oor_d     = oor_q;
    lim_d     = lim_q;
    tmo_d     = tmo_q;
    res_we    = 1'b0;
    res_idx   = {sym, sel_q};
    res_val   = '0;
    tap_we    = 1'b0;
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

      // both regulators ready (for a retrain or a new swing_fine, after a fixed wait), or the time-out
      StWait: begin
        en_d    = 1'b1;
        timer_d = timer_q + 13'd1;
        if (vs_s_q[1] && vr_s_q[1] && timer_q >= wmin_q) begin
          state_d = StSym;
          timer_d = '0;
          sidx_d  = '0;
          if (stage_q == SgFine1 && fine_ovr) begin
            // swing_fine from its register: the first pass measures all four levels
            stage_d = SgInner;
            outer_d = 1'b1;
          end
        end else if (timer_q == TimeoutCycles) begin
          state_d = StDone;
          tmo_d   = 1'b1;
        end
      end

      // hold the symbol, then search pad p straight, swapped, pad n straight, swapped; the tap
      // needs no settling, and is searched straight and swapped
      StSym: begin
        timer_d = timer_q + 13'd1;
        if (is_tap || timer_q == SettleCycles) begin
          state_d  = StSearch;
          sel_d    = 2'd0;
          narrow_d = narrow_pass;
          lo_d     = narrow_pass ? window_lo(res_q[{sym, 2'd0}]) : 8'd0;
          bit_d    = narrow_pass ? 3'd4 : 3'd7;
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
            res_we  = !is_tap;
            tap_we  = is_tap;
            res_val = result;
            if (sel_q != last_sel) begin
              sel_d    = sel_q + 2'd1;
              narrow_d = narrow_pass;
              lo_d     = narrow_pass ? window_lo(res_q[{sym, sel_q + 2'd1}]) : 8'd0;
              bit_d    = narrow_pass ? 3'd4 : 3'd7;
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
            csel_d  = is_tap ? 2'd2 : {1'b0, sel_q[1]};
            swap_d  = sel_q[0];
          end else if (smp_q != Samples - 3'd1) begin
            smp_d  = smp_q + 3'd1;
            ones_d = ones_n;
          end else begin
            // a decision: straight, 1 means the input is above the dac; swapped, 0 does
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

      // differential levels, then errors and span; the swing trim goes on to its product
      StCalc: begin
        vd_we   = 1'b1;
        dsel_d  = 1'b0;
        state_d = StErr;
      end

      StErr: begin
        e_up_d  = e_up;
        e_dn_d  = e_dn;
        sw_d    = swing_hc;
        if (stage_q != SgInner) begin
          num_d   = '0;
          den_d   = 24'(k_code[swing]);
          mag_d   = {1'b1, tap8};
          state_d = StSwMul;
        end else begin
          state_d = StAbs;
        end
      end

      // k(c) x tap8 / 2^12, a bit of tap8 a cycle from its lsb, the sum halved each time; k(c) is
      // held in den, off the adder's path
      StSwMul: begin
        if (mag_q == 13'd1) begin
          state_d = StSwLoad;
        end else begin
          num_d = acc_sum >> 1;
          mag_d = {1'b0, mag_q[12:1]};
        end
      end

      // q = round(num / span_hc), eight quotient bits
      StSwLoad: begin
        quo_d   = '0;
        dstep_d = 3'd7;
        half_d  = 1'b0;
        if (sw_q <= 11'sd0) begin
          state_d = StDone;
          oor_d   = 1'b1;
        end else if (secant) begin
          diff_d  = $signed({1'b0, num_q}) - 25'(sw_q) * 25'sd100;
          den_d   = 24'(sec_dsw_abs);
          state_d = StSecAbs;
        end else begin
          num_d   = num_q + 24'(sw_q[10:1]);
          den_d   = 24'({sw_q[10:0], 7'd0});
          sec_d   = 1'b0;
          state_d = StDiv;
        end
      end

      // |err| to num, |df1| to mag, 100 |span - span0| to den, the product's sum cleared
      StSecAbs: begin
        neg_d   = diff_q[24];
        den_d   = 24'({den_q[11:0], 6'd0}) + 24'({den_q[11:0], 5'd0}) + 24'({den_q[11:0], 2'd0});
        num_d   = diff_q[24] ? 24'(-diff_q) : diff_q[23:0];
        mag_d   = 13'(sec_df1_abs);
        diff_d  = '0;
        state_d = StSecMul;
      end

      // |err| x |df1|, a bit of |df1| a cycle from its lsb; then the rounding half and the divisor
      StSecMul: begin
        if (mag_q == 13'd0) begin
          num_d   = diff_q[23:0] + 24'(den_q[16:1]);
          den_d   = {den_q[16:0], 7'd0};
          sec_d   = 1'b1;
          state_d = StDiv;
        end else begin
          if (mag_q[0]) begin
            diff_d = diff_q + {1'b0, num_q};
          end
          num_d = {num_q[22:0], 1'b0};
          mag_d = {1'b0, mag_q[12:1]};
        end
      end

      // the first correction always waits for V_s and measures again; the second only if the
      // code moved, then the inner trim, whose outer levels are these last ones. an override
      // written meanwhile ends the swing trim: its levels were measured at the override's code
      StSwStep: begin
        if (fine_ovr) begin
          stage_d = SgInner;
          outer_d = 1'b0;
          pass_d  = 3'd1;
          sidx_d  = '0;
          timer_d = '0;
          state_d = StSym;
        end else if (stage_q == SgFine1) begin
          fine_d  = fine_new;
          sw0_d   = sw_q;
          df1_d   = 6'(fine_new) - 6'(fine_q);
          stage_d = SgFine2;
          wmin_d  = FineCycles;
          state_d = StWait;
          timer_d = '0;
        end else begin
          fine_d  = fine_new;
          lim_d   = (fine_new == 5'sd15) || (fine_new == 5'sb10000);
          stage_d = SgInner;
          outer_d = 1'b0;
          pass_d  = 3'd1;
          sidx_d  = '0;
          timer_d = '0;
          if (fine_new != fine_q) begin
            wmin_d  = RetrainCycles;
            state_d = StWait;
          end else begin
            state_d = StSym;
          end
        end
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
        num_d   = 24'({mag_q, 6'd0}) + 24'({mag_q, 3'd0}) + 24'(sw_q[10:2]);
        den_d   = 24'({sw_q[10:0], 5'd0});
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
          num_d   = diff_q[24] ? num_q : diff_q[23:0];
          den_d   = {1'b0, den_q[23:1]};
          dstep_d = dstep_q - 3'd1;
          if (dstep_q == 3'd0) begin
            if (stage_q != SgInner) begin
              state_d = StSwStep;
            end else if (!dsel_q) begin
              // positive codes raise their level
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
      stage_d   = SgFine1;
      en_d      = 1'b1;
      timer_d   = '0;
      wmin_d    = RetrainCycles;
      outer_d   = 1'b0;
      pass_d    = 3'd1;
      sidx_d    = '0;
      armed_d   = 1'b0;
      fin_d     = 1'b0;
      trained_d = 1'b0;
      oor_d     = 1'b0;
      lim_d     = 1'b0;
      tmo_d     = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q   <= StOff;
      stage_q   <= SgFine1;
      timer_q   <= '0;
      wmin_q    <= '0;
      outer_q   <= 1'b0;
      en_q      <= 1'b0;
      en_trim_q <= 1'b0;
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
      csel_q    <= '0;
      swap_q    <= 1'b0;
      num_q     <= '0;
      den_q     <= '0;
      sw0_q     <= '0;
      df1_q     <= '0;
      sec_q     <= 1'b0;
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
      fine_q    <= '0;
      e_up_q    <= '0;
      e_dn_q    <= '0;
      sw_q      <= '0;
      trained_q <= 1'b0;
      oor_q     <= 1'b0;
      lim_q     <= 1'b0;
      tmo_q     <= 1'b0;
    end else begin
      state_q   <= state_d;
      stage_q   <= stage_d;
      timer_q   <= timer_d;
      wmin_q    <= wmin_d;
      outer_q   <= outer_d;
      en_q      <= en_d;
      // the trim cells (vrefdac, sacmp) powered from the regulators' wait to the end of training
      en_trim_q <= (state_d != StDone);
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
      csel_q    <= csel_d;
      swap_q    <= swap_d;
      num_q     <= num_d;
      den_q     <= den_d;
      sw0_q     <= sw0_d;
      df1_q     <= df1_d;
      sec_q     <= sec_d;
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
      fine_q    <= fine_d;
      e_up_q    <= e_up_d;
      e_dn_q    <= e_dn_d;
      sw_q      <= sw_d;
      trained_q <= trained_d;
      oor_q     <= oor_d;
      lim_q     <= lim_d;
      tmo_q     <= tmo_d;
    end
  end

  // level and tap results, differential levels
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 16; i++) begin
        res_q[i] <= '0;
      end
      for (int i = 0; i < 2; i++) begin
        tap_q[i] <= '0;
      end
      for (int k = 0; k < 4; k++) begin
        vd_q[k] <= '0;
      end
    end else begin
      if (res_we) begin
        res_q[res_idx] <= res_val;
      end
      if (tap_we) begin
        tap_q[sel_q[0]] <= res_val;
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
  assign en_trim     = en_trim_q;
  assign cmp_clk     = cmp_clk_q;
  assign cmp_swap    = swap_q;
  // out of training the comparator looks at sreg's tap: the pads see its switches off
  assign cmp_sel     = en_trim_q ? csel_q : 2'd2;
  assign dac         = dac_q;
  assign busy        = (state_q != StDone);
  assign hold        = busy;
  assign hold_sym    = sym;
  assign trim_up     = tu_q;
  assign trim_dn     = td_q;
  assign swing_fine  = fine_q;
  assign trained     = trained_q;
  assign trim_oor    = oor_q;
  assign swing_lim   = lim_q;
  assign reg_timeout = tmo_q;
  assign passes      = pass_q;

endmodule
