pam4tx design review table
==========================

Each finding of the project's design reviews, with the fix and the test or run that covers it; each
row's status names the run that shows it. Ids: D1..D10 from the review of the design before the first
lane, R1..R6 from the review of the first lane, C1..C5 from the review of the work that followed it,
S1..S4 from the review of the first blocks, F1..F24 from the design failures met since, which a
reviewer tracks here as well, V1..V16 from the review of the built lane, W1..W5 from the review of
the design's revision after it and T1 from a review of the swing over temperature. The design itself
is doc/architecture.md; design failures met while building are in doc/failures.md; measured figures in
doc/datasheet.md; what is not met or not built is in signoff/pending.

Severity: **high** when the failing case fails a binding row or stops the lane at some corner;
**medium** when it moves a figure or the run time enough to fail a row under plausible conditions;
**low** when it costs traceability or margin only.

Status: **handled** (the named run shows it), **first cut** (built; the named run shows it at some
corners or in part), **open** (not built or not fixed; where a row is unmet it stands in
signoff/pending, where a margin or a part alone is, it is named here and in doc/failures.md), and
**CI's run of commit 2a98d8e** is the whole `signoff run signoff/pam4tx.toml` of a clean clone on
2026-12-21 (every bench at its corners); an earlier CI run is named by its commit.

Runs named below, all on the schematic (hand-written subcircuits, one 0.15 fF a net between blocks (V5), ngspice 45
with the kit's BSIM-CMG models) unless a row says model:

- lane tt (signoff): `signoff sim signoff/pam4tx.toml lane --corner tt` on a clone at commit
  281380c: the model bench first, then the lane with the codes the logic found (0, 0), every lane row
  printed;
- lane tt_c, ss_hot_c: benches/lane.py at tt and ss_hot, sreg's nominal V_s 295.8 mV, supply and
  pin nets set at the start, trims 0 (before the lane ran the model bench and took its codes);
- lane ss_cold_b, ff_cold_b: the same bench with sreg's earlier nominal (261.1 mV) and the supply
  nets not yet set at the start;
- model bench at tt, ss_hot, ss_cold: `signoff sim signoff/pam4tx.toml model --corner C` on the
  current sreg and rreg, the regulators' operating point by benches/regop.py at ss_cold;
- lane ss_cold, ff_cold (regop): `python3 benches/lane.py --corner C` on a clone at commit 6be7743
  (the lane with regop's operating point at every corner), the model bench first, then the lane with
  the codes the logic found; "lane's model step" names that model bench run;
- logic bench: `python3 benches/logic.py` on model/blocks_tt.toml as generated before its
  regeneration on the current sreg and rreg (model), 13 cases;
- block decks under benches/blocks/ and benches/crossed.py, named in each row.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 24 20 20

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - status
   * - D1
     - All eight mux84 slices change together once every 4 UI; a direct quarter-rate 4:1 puts some
       lane's change inside its own select window whatever the divider's phase, and a post mux reading
       lane k-1 in window k sees the next frame's symbol one time in four.
     - high
     - retime: all lanes captured on q2, then main lane k re-launched on q(k+2) and post lane k taken
       from main lane k-1 on the same phase, each stable >= 0.4 UI around its window.
     - `lane` prints handoff_margin_ui over every main and post lane and retime input (row
       handoff_margin) and the PRBS rows; benches/blocks/datapath_chain.sp at the four corners.
     - handled (CI's run): 0 errors in 254 bits at the four corners and hand-off 0.820 UI (lane tt (signoff)),
       0.724 UI (lane ss_hot_c), 0.798 and 0.873 UI (lane ss_cold, ff_cold (regop));
       datapath_chain 0.95-0.97 UI and 0 order errors at the four corners.
   * - D2
     - One pull-down replica set a single V_r: the pull-up, with ~125 mV less gate drive, moves with
       mobility and V_s (estimated 38-67 Ohm over corners and codes); the replica sat at 150 mV, not
       at mid-level.
     - high
     - Two replica loops in rreg, V_rn for the pull-down gates and V_rp for the pull-up gates, each
       replica biased by a current copy scaled with the swing code.
     - `zout` row at codes 0, 8, 15, pull-up and pull-down, every corner (model bench);
       benches/blocks/rreg_dc.sp.
     - handled (CI's run, model bench): zout 49.9-53.7 Ohm at tt, 48.5-53.7 at ss_hot, 51.1-54.5 at
       ss_cold (model bench), 46.3-51.1 at ff_cold (lane's model step), pull-up 46.3 at code 15.
   * - D3
     - The trim search moved the driver's trim code, so a comparator offset of ~10 mV clipped one of
       the two searches: a wrong mean, trim_oor on a good part, RLM left near its pre-trim value.
     - high
     - Each level found by a binary search of a fine DAC on V_s (vrefdac, step <= 1 mV, span
       0.1..0.9 V_s), straight and swapped, mean taken; offset sigma <= 4 mV keeps +-5 sigma in span.
     - logic bench cases with comparator offset +-25 mV; `rlm_mismatch` over 8 seeds; sacmp and
       vrefdac block decks.
     - first cut: logic bench cases offset_pos and offset_neg (+-25 mV) train to RLM 0.987 and
       0.990 (model); sacmp's offset over seeds 1-8 at tt has sigma 3.01 mV (benches/sacmp_seeds.py);
       the DAC's step <= 0.998 mV at V_s = 313.6 mV at the four corners and six crossings
       (vrefdac_static, crossed corners), but 1.10 mV at the current code 15 (F13). handled by
       `rlm_mismatch`: 0.977..0.991 after trim over seeds 1..8, each sample trained on its own model
       with its comparator offset (-4.06..+3.41 mV) (CI's run of commit 12728af, mismatch bench).
   * - D4
     - Trimming pad P against fixed taps is right only at exactly 50 Ohm and no DC loss (RLM 0.95 on a
       perfect part at 45 Ohm); one pass leaves 4/9 of level 2's error; de-emphasis left on during
       training compresses the static levels (RLM 0.67-0.74).
     - high
     - P and N measured at all four symbols, Vdiff(k) = P(k) - N(k), inner targets at 1/3 and 2/3
       between the measured outer levels, repeat until the codes stop; post group forced to the main
       cursor while training; retrain after a swing write.
     - logic bench cases (de-emphasis on at training, swing write, coupled levels); `rlm` at every
       corner.
     - handled (CI's run): logic bench cases deemph_forced, swing_writes_offset_pos and
       _neg and late_regulators_four_passes pass (0 failed checks); `rlm` 0.986 at tt, 0.989 at
       ss_hot, 0.984 at ss_cold (model bench), 0.987 at ff_cold (lane's model step); see F8.
   * - D5
     - Codes 0..15 spanning 150..300 mV put code 8 at about 226 mVppd at the receiver: the swing row
       (>= 225) fails with any error.
     - high
     - Code 8 gives 250 mVppd at the receiver; the codes span 0.6..1.2 x nominal; the register resets
       to 8; benches state the code.
     - `swing` row at code 8, every corner (model bench).
     - open: 239.7 mVppd at tt, 264.6 at ss_hot, 236.3 at ss_cold (model bench), with sreg's nominal
       from the driver's measured static gain (F1), but 220.7 at ff_cold (lane's model step), under
       225 (F14); the register resets to 8 (logic bench, case nominal).
   * - D6
     - The divider's reset came from the logic it clocks: held in reset, wclk stops and nothing
       releases it; reg_timeout never fires. Benches that drive wclk themselves hide this.
     - high
     - clkdiv takes rst_n through a two-flop synchroniser on ck0; the logic releases its own reset from
       a wclk-synchronised copy once the divider runs.
     - benches/blocks/clkdiv_reset.sp at every corner; the lane starts from rst_n; the logic bench's
       clock model stops during reset.
     - handled: clkdiv_reset gives sclk's first rise on the 3rd ck0 edge for both release phases at
       the four corners and the six crossings (doc/crossed_corners.md); the lane starts from rst_n
       (lane tt_c); the logic bench's clock model stops in reset, and its cases reset_mid_training
       and regulator_never_ready (reg_timeout 8.004 us after release) pass, 0 unknown outputs.
   * - D7
     - A replica of about one fin, small mirrors and an unsized amplifier gave zout sigma ~6.5 % and
       more; one of 8 seeds outside +-10 % is likely; sreg's offset moved the swing 1:1 and no row held
       swing under mismatch.
     - high
     - Replicas >= 100 unit fins, mirrors and amplifier pairs sized or degenerated: zout sigma <= 2 %,
       sreg offset <= 2.5 mV.
     - `zout_mismatch`, `swing_mismatch`, `rlm_mismatch` over 8 fixed seeds (mismatch bench).
     - open: the four mismatch rows are met at 8 seeds (CI's run of commit 12728af, mismatch bench at
       tt: rlm 0.977 and over, zout 50.3..53.4 Ohm, swing 225.2..247.0 mVppd, 0.2 mVppd from the row at
       seed 6), but zout's sample sigma is 2.2 % (pull-up) and 2.0 % (pull-down) and sreg's V_s error
       reaches 13.6 mV, from two small unit devices (N_pd2, N_prep) in its reference path
       (doc/failures.md, Mismatch); rreg's replicas are 30 and 72 fins. Replicas of 375 and 144 fins
       were built and not kept (F14's fourth attempt: no regulator operating point at seed 4). With the
       6.6 kOhm leg and the split pull-up replica (40 and 64 fins; mismatch bench at tt, commit c8bd4c0,
       committed sreg): zout 49.53..52.90 Ohm, sample sigma 2.5 % pull-up and 2.5 % pull-down; swing
       223.72..246.58 mVppd, seed 6 under the row by 1.3 mVppd (the swing trim calibrates each part).
   * - D8
     - The lane started from one static symbol's operating point, so V_s needed ~640 bits to settle;
       long regulator transients at <= 1 ps steps; faults aimed at lane rows: ~270 CPU-min a run.
     - medium
     - The lane starts at its data-mode operating point, >= 32 symbols of warm-up, V_s settled before
       counting; regulator transients at a coarse step; faults aimed at DC and model rows.
     - `lane` prints its warm-up, vs_error_mv before counting and cpu_s; CI's run time in the README.
     - first cut: 32 symbols of warm-up, then 127 counted; V_s error before counting 2.5-3.7 mV at
       the four corners (lane tt (signoff), ss_hot_c, ss_cold and ff_cold (regop)); reg_settle at a 2 ns largest step, 30-42 CPU-s a corner;
       no fault aims at a lane row. The lane's cost is R3.
   * - D9
     - The energy split added up to 9.0 mW = 0.352 pJ/b, over the 0.35 pJ/b stretch.
     - low
     - Split re-balanced to 8.9 mW (0.348 pJ/b), doc/architecture.md.
     - `energy` and `energy_stretch` rows (lane).
     - handled (CI's run): energy row 0.0866 pJ/b, 2.22 mW (lane tt (signoff)), under the
       0.35 pJ/b stretch by 4x.
   * - D10
     - One bench iref net fed the mirrors of both sreg and rreg: they split the 60 uA and V_ref fell to
       ~150 mV.
     - high
     - sreg alone takes iref and passes a code-scaled copy ib_r to rreg.
     - `swing` row; the lane prints V_s at its operating point.
     - handled: circuits/tx_lane.sp wires iref to sreg only; V_ref 297.6 mV at tt (regulators'
       data-mode DC run); V_s 298.6 mV while counting (lane tt_c).
   * - R1
     - The lane's VDD current over the counted symbols (2.12 mA) is below the regulators' own
       data-mode draw (2.70 mA) plus the clocks' (0.26 mA), and V_s, V_rp and V_rn drift while
       counting: the energy row may read ~30 % low.
     - medium
     - Each supply group on its own pin and source; the charge each regulated rail's bypass gives up
       counted at VDD; groups add up to the total within 2 %; supply and pin nets set at the start
       (F2); data-mode loads from a driver run.
     - `lane` prints each group's energy and the bypass charge, every corner; `energy` row.
     - handled: the ~0.2 mA that rreg read under its DC draw was the lane's start (under uic the
       devices' internal nodes began at 0 V and the first step kicked rreg's loops, which took tens of
       ns to recover); the lane now starts from an operating point that holds every node (V4, W4). In
       CI's run of commit 2a98d8e each regulator group is within 2.3 % of its block's DC current at the
       four corners and the rails move under 0.12 mV while counting. The regulators' bias is not cut.
   * - R2
     - At -40 C the driver's DC deck ends "no simulations run", so the ss_cold and ff_cold lanes print
       no figure and seven lane rows stay open whatever the design does.
     - high
     - The driver's data-mode loads from a transient off ramped supplies; the regulators' operating
       point by a DC temperature sweep from 25 C (benches/regop.py, F3); static figures by the one
       static solve (benches/static.py).
     - every lane row prints a figure at all four corners.
     - handled (CI's run: every lane row prints at the four corners): with the current sreg the regulators' op failed at -40 C (lane
       ss_cold_c, ff_cold_c); with regop every lane row prints at ss_cold and ff_cold (lane ss_cold,
       ff_cold (regop)).
   * - R3
     - The lane costs 24-30 CPU-min at tt against 14; with four corners, faults and the flow, CI on a
       2-core machine nears its 120-minute limit.
     - medium
     - Devices that never switch leave the lane (the 18 groups' static select logic, now one drvsel,
       372 -> 148 devices); 127 symbols counted; points per UI measured; the bench prints its CPU
       seconds.
     - `lane` <= 14 CPU-min a corner, recorded in the README.
     - open: 27.8-29.3 CPU-min a corner with the model bench's `--lane` part in front (CI's run of
       commit 12728af), the transient 22.3-23.4 of it at a 2 ps largest step; 19 tie cells became
       resistor-fed inputs, the counted window starts 3 UI earlier; a 3 or 4 ps step aborts at ff_cold
       (F17). With the flow and its fault CI's whole run is about 232 CPU-min: about 116 minutes on a
       2-core machine, at the edge of its 120 (F18). CI's run of commit 7d9f998: 18.7 / 18.8 / 22.2 /
       19.7 CPU-min at tt / ss_hot / ss_cold / ff_cold, the transient 12.2-15.5 of it; CI's run of
       commit 2a98d8e: 21.1 / 22.0 / 21.2 / 21.8, the transient 16.2-17.6 of it with the trim cells in
       the lane (V4) and the DC deck of the energy check 0.3-0.7; still open.
   * - R4
     - sreg sets the nominal V_s for a channel DC gain of 0.97; the channel's is 0.9565, so code 8
       starts 1.4 % low.
     - medium
     - Nominal V_s from the gain actually measured from V_s to the receiver: 250 mV / 0.845 =
       295.8 mV (F1).
     - `swing` row at code 8.
     - first cut: swing 239.7, 264.6, 236.3 mVppd at tt, ss_hot, ss_cold (model bench); at ff_cold
       the gain from V_s is lower still (F14).
   * - R5
     - About thirty comments cited an outside design document by name, and one an outside ticket:
       the project did not stand alone.
     - low
     - The project's own doc/architecture.md; comments say "budget"; this table.
     - reading: a case-insensitive search of circuits, benches, model, rtl, tests, Makefile,
       README.md, signoff and doc for an outside document or ticket.
     - first cut: no file under circuits, benches, model, rtl, tests, signoff or doc cites one;
       README.md's cost line still names the lane's 14 CPU-min by the outside document, not as the
       budget of doc/architecture.md.
   * - R6
     - Circuit files opened with 30-60 lines of ports, measured tables and derivations that drift from
       the benches.
     - low
     - Title line and subcircuit first; ports and derivations in doc/architecture.md; measured tables in
       doc/datasheet.md with their decks; the reason beside each device stays.
     - reading.
     - handled: every file under circuits/ opens with its title line (channel.sp is generated);
       measured tables are in doc/datasheet.md.
   * - C1
     - With the model's block runs before every lane, two circuit faults rerunning the model bench at
       four corners, mismatch and the flow, a whole CI run sums to 233-257 CPU-min, past CI's limit on
       a 2-core machine.
     - high
     - Model bench <= 3 CPU-min a corner (one pulse run); the lane counts 127 symbols after 32 of
       warm-up; the logic bench uses a committed table of typical block figures (model/blocks_tt.toml)
       instead of block runs; every bench prints its CPU seconds; the README records the sum (budget
       130 CPU-min, doc/architecture.md).
     - CPU seconds printed by every bench; whole run <= 200 CPU-min.
     - open: about 232 CPU-min of bench runs, faults included (lane 114.6, model bench 17.2, mismatch
       10.9, flow 27.9, faults 60.5), CI's run of commit 12728af, over the 200: the flow and its fault
       added about 57 (F18); a 2-core machine needs about 116 minutes. The model bench at 240-281 CPU-s
       a corner against 180, the lane at 28-29 CPU-min against 14 (R3). CI's run of commit 7d9f998:
       185.9 CPU-min, `.ci/run` whole with pip and pytest (lane 79.4, model bench 19.5, mismatch 15.7,
       flow 17.4, logic 0.6, faults 51.3), 43.1 minutes on 8 cores; about 108 minutes on 2 cores by
       scaling, not measured. CI's run of commit 2a98d8e: 169.8 CPU-min (lane 86.2, model bench 12.1,
       mismatch 8.1, flow 17.6, logic 0.6, faults 42.8), 40.9 minutes on 8 cores: the model bench's
       regulator decks start from their own code's solution or by source stepping and the comparator's
       offset takes one search (doc/failures.md, Model bench); about 99 minutes on 2 cores by scaling,
       not measured. Still over the architecture's budget (160 CPU-min).
   * - C2
     - The model's block runs need the same static decks that end "no simulations run" at -40 C, and
       regulator settling needs sreg's start-up, which aborts at ss_cold and ff_cold: every model and
       lane row stays blank at the cold corners.
     - high
     - One static solve (a ramped transient, benches/static.py, with channel_dc) for every static
       figure; the regulators' and the DAC's operating points by a DC temperature sweep
       (benches/regop.py); sreg's and rreg's start-up at a 2 ns step with truncation error down to the
       wire-loaded nets.
     - every model and lane row prints a figure at all four corners.
     - handled (CI's run: every model and lane row prints at the four corners): the model bench prints every row at ss_cold, and at ss_cold and
       ff_cold inside the lane, which then prints every lane row there (lane ss_cold, ff_cold (regop)); reg_settle gives both rdy at the four corners
       (0.79-1.25 us for rreg); sreg_startup runs at ss_cold and ff_cold.
   * - C3
     - A fault of one main-l unit too many moves levels by 0.67 of a trim step; the trim removes it, so
       `rlm` after trim never fails and the fault is not caught.
     - medium
     - The model-row fault aims at a row nothing trims; the DC fault at zout.
     - signoff's faults check: each fault turns a passing item into a failing one.
     - handled (CI's run: the faults check passed 3 of 3): faults rreg_pullup_copy_ratio (pull-up replica copied from the
       pull-down's 512 units; zout), rreg_comp_unit (200n for 200p; reg_settle reports a rdy that never
       rises in its 12 us, so train_time fails: train_us 25) and logic_swap_dropped (logic_failures 7) in
       signoff/pam4tx.toml. Flow fault flow_output_delay_window_end (the serialiser's output delay
       written as mux84's window end, 590 ps, for its set-up, 35 ps): setup_slack_slow -0.1447 ns
       (fault copy by hand, doc/datasheet.md, Logic layout); not yet in a CI run.
   * - C4
     - One trim pass is 512 comparator clocks = 2.56 us at 200 MHz; regulators ready at 9.8 us of a
       10 us time-out plus four passes give 20.04 us, over the 20 us row with no flag.
     - high
     - Outer levels measured once; later passes search the inner levels narrowly; regulator time-out
       8 us; the worst case fits in 20 us by design.
     - logic bench case: regulators ready just before the time-out, then four passes; `train_time`.
     - handled (model): case late_regulators_four_passes, regulators ready 7.9 us after enable, trains
       in 4 passes in 15.26 us; case regulator_never_ready sets reg_timeout at 8.004 us;
       `train_time` 6.72 / 6.88 / 8.61 us at tt / ss_hot / ss_cold (model bench).
   * - C5
     - Single-ended pad levels are about 0.24..0.76 V_s: 238 mV at code 15, over a 50-200 mV
       comparator; at code 0 the lowest level has 22 mV to the DAC's floor, so a 25 mV offset clips a
       search and RLM falls to ~0.96.
     - high
     - sacmp specified and characterised for 30-250 mV at codes 0, 8, 15 at every corner; offset sigma
       <= 4 mV, or a search ending at a DAC end flags the part; swing writes to codes 0 and 15 with
       +-25 mV offset in the logic bench.
     - logic bench cases; sacmp block decks at the three codes' levels.
     - handled: sacmp_decide 24 of 24 right at +-1 mV at 38, 130 and 238 mV at the four corners and
       six crossings; offset sigma 3.01 mV (seeds 1-8, tt); logic bench cases swing_writes_offset_pos
       and _neg: code 15 trains, code 0 with +-25 mV offset sets trim_oor (a level past the DAC's end,
       as designed), 0 failed checks (model).
   * - S1
     - The replica loops set V/I, but output impedance is dV/dI, 20-30 % off for a bare triode leg.
     - high
     - Legs linearised by series resistors on the pad side; rreg's replicas sit on chords whose V/I
       equals the slope at V_s/2.
     - benches/blocks/drv_zout.sp and rreg_dc.sp print dV/dI; `zout` row (model bench).
     - first cut: `zout` within 45..55 Ohm at tt, ss_hot and ss_cold (model bench, D2); rreg_dc at
       ff_cold code 15 gives 45.4 Ohm (pull-up); at each of the six crossings some code misses each
       loop's +-3 % (43.4..53.9 Ohm, doc/crossed_corners.md, F10).
   * - S2
     - V_rp and V_rn lose their load with static data or in idle; nothing covered the step into data.
     - medium
     - Rail currents measured in data mode; rreg stepped with a load larger than the data-mode one; a
       lane run from settled static symbols and from idle into data.
     - benches/blocks/txdrv_tran.sp, rreg_step.sp; lane_idle_to_data.
     - open: data-mode rail loads 138-145 uA (V_rp) and 68-120 uA (V_rn) at the four corners (lane,
       driver run); rreg_step droops 16 mV at tt for a 1 mA step; lane_idle_to_data is not built.
   * - S3
     - No timing contract joined the routed logic to mux84.
     - medium
     - mux84's valid window at its pins (set-up and hold to sclk's rising edge); the lane launches its
       data through kit inverters at a stated phase and prints its input margin.
     - benches/blocks/mux84_window.sp at every corner; `lane` prints mux84_input_margin_ui; the logic's
       output constraints in the flow.
     - first cut: the window holds at the four corners and six crossings (mux84_window); the lane
       prints 1.224 UI (tt), 1.078 (ss_hot_c), 1.211 (ss_cold), 1.303 (ff_cold). Open: the
       flow's output constraints; the flow is not built.
   * - S4
     - The hand-off row looked only after the retime flops, not at their inputs.
     - medium
     - The lane measures every retime flop input against its capture edge and includes the worst in
       handoff_margin_ui.
     - `lane` row handoff_margin.
     - handled (CI's run): retime_input_margin_ui 0.820 (lane tt (signoff)), 0.724
       (ss_hot_c), 0.798 and 0.873 (lane ss_cold, ff_cold (regop)), the post-lane flop of l bit lane 1
       in each.
   * - F1
     - The driver's static gain from V_s to the receiver is 0.845, not the channel's 0.9565: at the
       outer symbol the pull-up's V/I is 76.6 Ohm (its source at the pad, near threshold) and the
       pull-down's 47.4 Ohm, so the outer levels close in; sreg set for the channel's gain gave 223.9
       mVppd at tt, under the swing row.
     - high
     - sreg's nominal V_s = 250 mV / 0.845 = 295.8 mV (m_ext 142), and the ladder's beta 0.9 -> 0.8
       so that tap 15 stays under V_ref; rreg's replica ratios 512 and 421 units re-centre zout at the
       higher V_s.
     - `swing` row (model bench); the regulators' data-mode DC run at codes 0, 8, 15.
     - first cut: swing 239.7 / 264.6 / 236.3 mVppd at tt / ss_hot / ss_cold (model bench); at
       ss_cold code 15 the pass device has 3.5 mV of Vds left (doc/failures.md, swing regulator); at
       ff_cold the gain is 0.747 and the swing misses (F14).
   * - F2
     - The lane's transient starts with uic, which takes every node not given an .ic, the supply nets
       too, as 0 V when it sets the capacitors' initial charge: rreg's capacitors to VDD started wrong,
       rreg drew 0.05-0.12 mA while counting for 0.82 mA in its DC run, and its rails drained.
     - medium
     - The supply nets and the bench's nets at the regulators' pins (iref, R_ext, enables, code) set at
       the start with the regulators' nodes.
     - `lane` energy by group and rail drift.
     - first cut: rreg 0.0162 pJ/b (0.59 mA), V_rp and V_rn drift -0.6 and -1.4 mV (lane tt_c, against
       -3.5 and -2.1 in tt_b). Open: nodes held only by device capacitance still lose their .ic with
       the kit's OSDI models; V_s falls 4.1 mV over the counted window (R1).
   * - F3
     - With the current sreg and rreg, ngspice's op of the regulators at their data-mode loads fails at
       -40 C (ss_cold code 8, ff_cold code 0, "no simulations run"), and the static solve's fallback
       stopped on its settling check: the lane and the model bench stopped at the cold corners.
     - high
     - The operating point found at 25 C and carried to the corner's temperature by a DC sweep in 5 C
       steps (benches/regop.py), in the lane, the model bench and for the DAC; op and its fallback
       removed.
     - benches/regop.py with tests/test_regop.py; the model bench and the lane at ss_cold and
       ff_cold.
     - handled (CI's run): regop solves at the four corners and codes 0, 8, 15 in 21-22 CPU-s
       for the three codes, with op's figures where op converges (tt code 8: V_s 294.53 mV); the model
       bench at ss_cold solves every step, and the lane at ss_cold and ff_cold finds its operating
       point (V_s 288.0 and 295.3 mV) and prints every row (lane ss_cold, ff_cold (regop)).
   * - F4
     - mux41's duty error was -2.5 % at tt and -4.5 % at ss_hot (UI width error 3.9 and 7.0 ps), and
       -1.7..-3.9 % at the crossings: q rose through the 2-fin NMOS select stack against the previous
       lane's 3-fin PMOS stack while their windows overlap.
     - medium
     - NMOS select stacks 2 -> 4 fins.
     - benches/blocks/mux41_edge.sp at the four corners; benches/crossed.py at the six crossings.
     - handled: duty -0.89..+0.43 % and UI width error <= 1.39 ps at the four corners and the six
       crossings, edges 14.9 ps (tt) and 23.9 ps (ss_hot) against 25.
   * - F5
     - vrefdac_static (256 gmin-stepped operating points) cost 125-355 CPU-s a corner inside the model
       bench, and with the final sacmp as its load one of its operating points at ss_cold has no
       solution: the model bench stopped at ss_cold.
     - medium
     - The model bench's DAC figures from operating points at codes 0, 127, 128 and 255 by regop's
       temperature sweep (21-27 CPU-s); vrefdac_static stays the DAC's INL/DNL deck outside the bench.
     - the model bench's DAC step; vrefdac_static at the four corners.
     - first cut: frac0 0.10000 and step 0.00313724 of V_s at ss_cold (model bench), agreeing with
       vrefdac_static to 3e-6 relative at tt and ss_hot. Open: vrefdac_static at ss_cold with the
       final sacmp; its ss_cold column is from the earlier one-stage sacmp.
   * - F6
     - The lane's eye heights move 1.3-2.5 % from a 2 ps to a 2.5 ps largest step (1.9 % middle eye at
       3 ps): 2 ps is not shown converged, and the lane's cost grows as the step shrinks.
     - medium
     - none yet: 2 ps kept (45.4 points a UI); KLU stops at 0.27 ns at a kit tie cell.
     - lane at 2, 2.5 and 3 ps on one netlist (tt_b, tt_s25, tt_s3).
     - open: with 10-14 mV of margin on every eye at tt and ss_hot a 2 % error is not decisive there;
       at a corner near 30 mV it is (F7).
   * - F7
     - The middle eye at ff_cold is 27.4 mV, under the 30 mV row (lane ff_cold_b, sreg's earlier V_s,
       0 errors in 254 bits): the levels span 159 mVppd at the slicing phase against 177 at tt, the
       pull-up near threshold at mid-level.
     - high
     - sreg's nominal V_s raised 13 % (F1); no driver change.
     - `eye_middle` at ff_cold (lane).
     - handled (CI's run): middle eye 33.2 mV at ff_cold (lower 40.2, upper 37.8; 0 errors
       in 254 bits; lane ff_cold (regop)), 3.2 mV over the row.
   * - F8
     - At ss_cold the trim moved trim_dn to -1 and the RLM after trim (0.9839) is below the RLM before
       it (0.9886) (model bench); the trim targets the pads' differential levels through the DAC's
       steps, the row is read at the receiver.
     - low
     - none yet: the row holds with 0.034 of margin; cause not analysed.
     - `rlm` and `rlm_pretrim` (model bench).
     - open.
   * - F9
     - rreg's rdy rises while V_rn is still 44 mV from its end at ss_hot (4.81 us to within 2 mV): near
       VDD the pull-down replica's gain to its gate is small and the outer loop is slow, so training
       there may start on a rail still moving.
     - medium
     - none yet: the replica itself is within 5 mV at rdy; the training at ss_hot trims to RLM 0.989.
     - benches/blocks/reg_settle.sp at the four corners.
     - open (reg_settle: error at rdy's rise 44.0 mV on V_rn at ss_hot, <= 1 mV at the other corners).
   * - F10
     - At the crossed corners sreg misses its +-2 % V_s budget on hot parts (V_s +10.5 and +11.0 % at
       code 0 at ff_hot_lv and ff_hot_rc11, +4.9 % at code 8) and sreg_dc's op fails at the three
       -40 C crossings; rreg's dV/dI misses each loop's +-3 % at some code at every crossing, down to
       43.4 Ohm (pull-down, code 0, ff_hot_lv), under the zout row's 45.
     - medium
     - none yet: the hot errors come from leakage into the reference and its copies on fast parts at
       125 C; rdy stays high outside its +-6 % window.
     - benches/crossed.py (doc/crossed_corners.md), outside CI.
     - open: no crossing is a locked corner; the -40 C crossings need regop in sreg_dc. Rerun on the
       final circuits (`python3 benches/crossed.py --run --with-locked`, commit 7d9f998, swing_fine 0):
       sreg_dc solves at ss_cold_rc09 now and still not at ss_cold_hv or ff_cold_rc11; V_s +10.8 % at code
       0 and +5.3 % at code 8 on the fast hot parts, before the swing trim (no lane or model bench ran there);
       rreg's dV/dI down to 41.3 Ohm at code 0 on the fast hot parts (doc/crossed_corners.md).
   * - F11
     - The regulators' transients stopped ("timestep too small") when a gate switched from a slowly
       moving input (rdy at the end of start-up): ngspice's charge tolerance of 10 fC, a hundred times
       a wire-loaded net's charge, let one step span the transition.
     - medium
     - abstol 1 pA, chgtol 1e-19, trtol 1 in the regulators' and comparators' decks, so the error
       control follows the wire-loaded nets.
     - reg_settle, sreg_startup, rreg_step, rreg_settle, sacmp decks at the four corners.
     - handled: reg_settle runs at the four corners in 30-42 CPU-s with the kit's BUFx2 on en and
       INVx1 on rdy.
   * - F12
     - The retime flops' worst set-up margin is 0.19 UI at ss_hot (less 43.4 ps of set-up), and the
       flop's hold at ff_cold (-13.35 ps) misses datapath_chain's assumed -13.4 ps by less than the
       deck's bisection step.
     - low
     - none yet: a 2-fin master stage would widen the set-up margin.
     - benches/blocks/datapath_chain.sp, retime_dff.sp.
     - open: the hand-off row itself has 0.72 UI or more at every corner (S4).
   * - F13
     - With sreg's nominal at 295.8 mV, V_s at swing code 15 is 352.1 mV (tt), so the DAC's step is
       0.0031372 x 352.1 = 1.10 mV, over the trim loop's <= 1 mV at the pad; vrefdac_static still
       runs at the earlier code 15's 313.6 mV.
     - medium
     - none yet: the trim's decisions at code 15 rest on the mean of the straight and swapped
       searches (0.55 mV of resolution) against a trim unit of about 0.7 mV at the pad.
     - vrefdac_static at the current code 15's V_s; the logic bench's swing-write cases at code 15.
     - open: code 15 trains in swing_writes_offset_pos and _neg (model, typical table), RLM 0.988
       and 0.989; no transistor run at code 15's V_s.
   * - F14
     - At ff_cold the swing at code 8 is 220.7 mVppd, under the swing row's 225. V_s holds at
       288..296 mV over the four corners, but the driver's static gain from V_s to the receiver runs
       0.747 (ff_cold) .. 0.894 (ss_hot): at the outer level the pull-up is a source follower near
       threshold whose large-signal V/I runs 66..116 Ohm, set by the V_rp that rreg calibrates at
       mid-level (sreg_swing, `make swing-gain`).
     - high
     - none kept: a nominal centred on the corners (m_ext 137) gives 227.3..272.2 mVppd but zout 55.08
       Ohm at ss_cold code 15; with rreg's bias and replicas rebuilt as well (branch s4-rreg, commit
       84b250d) 229.2..269.3 mVppd and zout 45.7..54.4 Ohm on the model bench, but no regulator
       operating point at mismatch seed 4 and the lane's rails recharging while counting (0.1003
       pJ/b). A swing loop on a replica of the output stage at an outer level needs V_rp and V_rn as
       sreg's inputs (doc/failures.md, swing regulator).
     - `swing` at ff_cold (model bench); sreg_swing at the four corners.
     - open: four attempts recorded in signoff/pending; 220.7 mVppd at ff_cold (CI's run).
   * - F15
     - The model's eye heights stood 5-26 % above the transistors': 14.1 % at tt, 23.9 % at ss_cold,
       25.9 % at ff_cold, over the model_agreement row's 20 %.
     - high
     - The lane's receiver folded from a fixed time, so at ss_cold the eyes' centres met the window's
       end and the middle eye read 2.1 mV low; the fold is now centred on the phase of widest spread
       (rx.centred_start; tests/test_rx.py). Left: the lane's edges depend on the transition (the
       inner-level groups switch per transition; 1-2 crossings 6 ps later than 0-3), which one superposed
       step can't represent (doc/datasheet.md, the model's eyes against the lane's).
     - `model_agreement` (lane), every corner.
     - handled: the model delays each edge by its transition's class, six delays fitted to one
       transition of each class that the step run carries (model/pulse.py): 11.40 % at ff_cold (lane
       agree_ff_cold, by hand, 0 errors); 6.4 / 13.3 / 4.8 % at tt, ss_hot, ss_cold on CI's lane
       waveforms of commit b8a3658 (doc/datasheet.md, the model's eyes with the driver's edge delays).
   * - F16
     - The lane's data sources listed each sclk period's value twice, so every change ramped over the
       whole 615 ps period and the kit inverters switched mid-ramp, about 4 UI before the listed time.
     - medium
     - Each value holds and changes by a 10 ps edge 2 UI after the ck0 rises that sclk follows.
     - `handoff_margin` and the mux84 input margin (lane).
     - handled: mux84 input margin 1.224 -> 1.248 UI at tt, eyes within 0.01 mV (lane tt_p2).
   * - F17
     - The lane's transient can't take a 3 or 4 ps largest step: at ff_cold it ends "timestep too
       small" at iref (at 0.32 ns with 4 ps, 1.52 ns with 3 ps; with a 150 fF pin capacitance on iref
       at 8 ps), so the lane stays at 2 ps and 20-23 CPU-min of transient a corner.
     - medium
     - KLU in the driver-alone run (104 against 116 CPU-s at tt). Tried, not kept: KLU in the lane's
       transient (it cannot place the .ic on a net only sources touch; without it the run stalls at
       0.1-0.3 ns), tolerances (3.5-3.9 Newton iterations a point, not set by them), specialised
       predriver gates (6 % of the transient side by side; under signoff the variants' netlist failed).
       The iref node's Newton trouble is not analysed (doc/failures.md, Lane bench, Driver).
     - cpu_s of the lane bench.
     - open: the lane over its 14 CPU-min budget (R3).
   * - F18
     - The logic's stock flow costs 1640-1814 CPU-s (27-30 min) against 8 min, and its fault as much
       again, so CI's whole run comes to about 212-218 CPU-min, over the 200 of R3 and C1. The
       detailed router's first two iterations take 8.2 and 9.8 CPU-min on 4883 instances (792 and 53
       violations, 0 after four), 9.7 and 9.6 on 4788.
     - medium
     - In part: two and one sites of cell padding cut the router's pin access from 200 to 36 CPU-s a
       routing step (doc/failures.md, Logic flow); wider padding did not shorten the first iteration.
       The word inputs' minimum input delay, now the SoC's flops' clock-to-q (22 ps), takes 95 of the
       458 hold buffers off; area synthesis, a smaller core, fewer routing layers, adders as gates and
       shared tie cells left the router's time a cell as it was (or were rejected).
     - cpu_s of the flow bench.
     - open: the flow over its 8 CPU-min budget (cpu_s 1814, its fault 1973, commit 881235e); all five
       flow rows met (`signoff sim signoff/pam4tx.toml flow`, doc/datasheet.md, Logic layout).

   * - F19
     - A doubled wire load (wscale 2 on every local net) breaks the middle eye at ff_cold: 28.95 mV against 30 (33.31 at wscale 1);
       the transistor eyes lose 1.2-5 mV while the model's lose 0.6-2.6 mV (doc/wireload.md).
     - medium
     - none yet. The loss is larger in the transistor lane than in the model's step, so it lies in the
       data path ahead of the driver (the quarter-rate nets of 1-2 fin gates, where 0.15 fF is a large
       part of the load) more than in the driver; not isolated.
     - `make wireload` (doc/wireload.md, doc/plots/wireload_margin.png).
     - open: a design failure of the layout stand-in; every row but swing holds at wscale 1 (CI's run
       of commit 12728af); runs tt_w1, tt_w2, ff_cold_w1, ff_cold_w2 (doc/wireload.md).
   * - F20
     - In electrical idle the driver draws 0.412 mA from V_s at tt against 1.60 mA in data mode, 74 %
       under where the design holds it within 25 %; V_s falls 13.5 mV (4.6 %) when data start from idle.
     - low
     - none yet: with both pads at one level no current flows in the receiver's termination; an idle
       symbol or a dummy load on V_s would keep the load (doc/failures.md, Driver).
     - `make idle-to-data` (doc/idle_to_data.md).
     - open: 0 errors in 254 bits after either step, from a held symbol and from idle (runs static
       and idle, commit b6eff47, schematic; droop of V_s 5.0 and 13.5 mV).
   * - F21
     - sreg's rdy is low at two operating points that a swing write reaches: ss_hot code 0 (vs_rdy
       0.349 V at swing_fine 0, 0.009 V at -16, the amplifier's offset at 125 C) and ss_cold code 15 with
       swing_fine +12 (0 V: the pass device out of headroom). Training there waits for rdy after the swing
       trim's step and would end in reg_timeout; the trim plant takes its ready times from reg_settle at
       code 8 and does not see it.
     - medium
     - none yet (doc/failures.md, Swing regulator): sreg's amplifier offset at 125 C and the pass
       device's headroom at ss_cold code 15 are open items of sreg.
     - the model bench prints vs_rdy and vr_rdy at every code's operating point (vs_rdy_c0_v etc.).
     - open: found on the model bench at ss_hot and ss_cold (commit e2d9a12, schematic); the rows at
       code 8 are not touched.
   * - F22
     - The typical table regenerated on the new legs failed 13 checks of the logic bench: the swing 1.7
       steps low (VRTAP the ideal tap, the typical part's 0.8 % under), +-25 mV of offset past the DAC's
       floor at the lowest pad level (0.176 V_s against 0.1 V_s + 25 mV), and the worst case's second
       correction one code short.
     - high
     - VRTAP the typical part's tap (118.4 mV); vrefdac's floor 0.08 V_s; the second correction by the
       secant through the two measured spans (doc/failures.md, Logic; doc/architecture.md, Trim loop).
     - logic bench, 20 cases (offset_pos, offset_neg, late_regulators_four_passes among them).
     - handled: 0 failed checks at seeds 1, 2 and 3 on the regenerated table (commit 8b4fd68, RTL in
       Icarus around the model).
   * - F23
     - The swing trim's secant correction computed its error, product and divisor in one wclk cycle:
       setup_slack_slow -0.81 ns after clock tree repair (CI's flow on commit 148a761).
     - high
     - The chain split over StSwLoad, StSecAbs and a shift-add product in StSecMul; k(c) held in den
       during the swing product (doc/failures.md, Logic flow).
     - `setup_slack_slow` (flow); the logic bench's 20 cases, whose swing trims run the second
       correction.
     - handled: flow at tt on commit 5e56f81, setup_slack_slow 0.0305 ns (worst path reg_addr to
       reg_rdata); logic bench 0 failures in 20 cases (RTL in Icarus around the model).
   * - F24
     - A refactor deleted a helper of the model bench (symbol_cases) that no test called: CI's model,
       lane and mismatch benches stopped at every corner (commit 148a761).
     - high
     - The helper restored with a test; tests/test_names.py fails on any global name that a bench's or
       the model's function reads and its module never binds.
     - tests/test_names.py, tests/test_model_bench.py.
     - handled: the test fails on commit 148a761's benches/model.py and passes on commit c923c4d.
   * - V1
     - Swing at ff_cold 220.7 mVppd (limit 225): at the outer level the pull-up is a saturated
       follower, so the pad follows V_rp; the static gain from V_s to the receiver runs 0.747..0.894
       over the corners, and a V_s set from V_ref alone cannot hold the swing. With the swing trim
       emulated, the pull-up's zout spread 45.76..55.53 Ohm: the chord replica did not follow the leg's
       slope at mid-level as V_s and the corner moved.
     - high
     - A swing trim through the pads: sreg's fine code swing_fine (1 % of V_s a step, -16..+15, V_s and
       ib_r together) set in training so that the pads' span Vdiff(3) - Vdiff(0) meets the code's
       target, 272.75 mVppd at code 8, measured against the DAC with sreg's tap of V_ref (doc/architecture.md,
       Trim loop); at most two corrections, the second after V_s has settled; swing_lim where the code
       ends at its limit. Legs: a unit-leg sweep of the resistor's share at ff_cold (50..75 %); the share
       stays at 55 % (6.6 kOhm, 8 and 4 fins), since a larger one narrows the gain's spread only from
       1.39 to 1.29 for 3.5 times the gate charge at 70 %; zout's tracking comes from rreg's split
       pull-up replica (+-3.3 % of the slope against +-12 % for the chord).
     - logic bench cases gain_low, late_regulators_four_passes, fine_end_high, fine_end_low,
       swing_writes_nominal; benches/leg_sweep.py; `swing` and `zout` at every corner (model bench, with
       the logic's second correction reproduced) and `swing_mismatch`.
     - met in CI's run of commit 7d9f998 (model bench, schematic): swing 249.41 / 251.23 / 244.49 /
       242.69 mVppd at tt / ss_hot / ss_cold / ff_cold at swing_fine +2 / -16 / +2 / +15; zout
       46.19..52.50 Ohm; swing_mismatch 244.44..259.79 mVppd over 8 samples. The trim's range is spent at
       ss_hot and ff_cold (swing_lim set there): see W2.
   * - W1
     - A pad target of 250 mVppd over the channel's matched-source DC gain (0.9565) puts every part at
       239.6 mVppd; a DAC on V_s measures only fractions of V_s, so sreg's own error (-2.6 % at ss_cold,
       mismatch sigma 2.2 %) passes through to the swing.
     - high
     - The pad target is 250 x (100 + 2 R_dc) / 100 = 272.75 mVppd with R_dc = 4.55 Ohm, stated once
       (rtl/tx_seq.sv); the tap, 0.4 x V_ref = 0.4 x iref x R_ext, is measured by the same DAC as the
       span, so V_s cancels and the span is known against the bench's precision pair.
     - logic bench cases vs_error_pos and vs_error_neg (sreg's V_s 3 % high and low while the tap
       holds), nominal (the swing at the receiver within a step of 250 mVppd); `swing_mismatch`.
     - handled: VRTAP is the typical part's tap, 118.4 mV (model bench vrtap_mv 118.39 at tt); logic
       bench at commit 7d9f998: vs_error_pos trains to swing_fine -1 (+0.27 steps) and vs_error_neg to
       +5 (+0.17 steps) where the nominal case trains to +2 (+0.31 steps), 3 codes either side (model);
       `swing_mismatch` 244.44..259.79 mVppd with each sample trained on its own model (CI's run of
       commit 7d9f998, schematic).
   * - V3
     - rreg's pull-up loop had 29 degrees of phase margin and 6.5 dB of peaking at ff_cold with the rails
       idle, and no deck held a margin: the loop decks read the loop gain from a closed-loop output
       impedance, which mixes the inner and outer loops.
     - high
     - benches/loops.py (`make loops`) breaks each of the six regulator loops alone at a device terminal
       that only it passes and measures its loop gain by double injection in .ac at the lane's operating
       point, at data, held-symbol and idle loads, codes 0, 8, 15. It found rreg's outer loops under 45
       degrees with the rails unloaded (pull-up 28.0 at ff_cold, 41.7 at ss_hot, 43.3 at tt; pull-down
       39.7 at ff_cold): the idle inner loop, their second pole, is slow. Each outer loop's C_c now has a
       nulling zero at 5 MHz (50 pF with 640 Ohm; 400 pF with 80 Ohm), the start-up boosts charge C_c's
       own node and the pull-up's doubles (doc/failures.md, Replica regulator).
     - `make loops` (benches/loops.py) fails on a margin under 45 degrees, a loop with no crossover or a
       failed run; reg_settle for the ready times; the model bench; `make idle-to-data` at tt, ss_hot and
       ff_cold (`CORNER="tt ss_hot ff_cold"`).
     - first cut: run L on the circuits of commit 28d16a8, 216 loop gains at four corners, three loads
       and codes 0, 8, 15, every phase margin 52.2 deg or more (rreg's 55.1, the pull-up outer loop at
       ss_hot code 15 idle), gain margins 16.3 dB or more; rreg's rdy 0.90 / 1.24 / 1.36 / 0.80 us at tt,
       ss_hot, ss_cold, ff_cold (within +20 % of before); model bench at tt and ff_cold on commit 71fd792:
       the same rows met as CI's run of commit 12728af, train_time 4.54 and 4.44 us; the fault
       rreg_comp_unit regenerated (400n for 400p) and caught at tt (train_us 25); `make idle-to-data` at tt
       on commit 38047a6: 0 errors in 254 bits after a held symbol and after idle. On the final legs,
       replicas and fine code (commits e2d9a12 and 5dbcbda, `python3 benches/loops.py`, schematic): 238
       loop gains at four corners, three loads and codes 0, 8, 15 at swing_fine 0, and code 8 at the
       fine code's ends where the corners train to them (ss_hot -16, ff_cold +15); every phase margin
       52 deg or more but one: sreg's outer loop at ss_cold, code 15, held-symbol load has no crossover
       (|T| 0.04 at 1 Hz), V_s out of regulation there with the pass device at its limit (F21). Open.
       A level shift onto the pass gate (an NMOS source follower from N_m1's drain; commit 85c3fdd,
       not merged) gave that loop 77.4 deg and every sreg loop 56 deg or more, but with V_s then held at
       code 15 the model bench at ss_cold read zout at code 15 55.44 / 58.83 Ohm, over the row's 55
       (doc/failures.md, Swing regulator): the legs and rreg's replicas at V_s near 0.4 V come first.
   * - V4
     - The lane's rreg group read below rreg's own quiescent draw and passed; sacmp and vrefdac (31 kOhm
       on V_s) drew in data mode, which the datasheet said they did not.
     - high
     - sacmp and vrefdac take en_trim (the logic holds it high from the regulators' wait to the end of
       training): sacmp's bias cut, its clock gated and its latch cleared; vrefdac's string cut at its
       foot by a 64-fin switch whose resistance the bottom resistor gives up. The lane carries both cells
       on a group of their own (vdd_trim; the string on V_s, sreg's group). Each regulator group's
       energy over the counted window, its rails' bypass charge added, is held to its block's DC
       supply current at the lane's mean loads (a DC deck of the regulators with the trim cells) within
       5 %, the trim group to its leakage within 0.1 uA; the lane fails beyond (doc/architecture.md,
       Energy; doc/failures.md, Lane and Trim loop cells).
     - the lane at every corner (energy_<group>_dc_error_pct, trim_group_dc_ua); tests/test_lane.py (known
       answers, a 5 % miss either way, missing or garbled input); the logic bench's en_trim checks.
     - handled: CI's run of commit 2a98d8e (lane, schematic): sreg -0.05 / +0.08 / -0.03 / -0.05 %,
       rreg -2.07 / -2.24 / -2.11 / -1.91 % at tt / ss_hot / ss_cold / ff_cold; the trim group 0.02 /
       0.68 / 0.0005 / 0.001 uA; energy 0.1094 pJ/b at tt (0.1066 before, whose rreg group read 9.65 %
       under its DC current).
   * - W4
     - The first draft's 5 % check of each group against its DC current failed the built lane: the rails
       drifted while counting, so their bypass supplied part of the load.
     - medium
     - Each group with its rails' bypass charge added; and the drift's cause removed: the lane's start
       (uic with the devices' internal nodes at 0 V) left rreg recovering through the counted window; it
       now starts from an operating point (doc/failures.md, Lane).
     - the lane's group check at four corners.
     - handled: CI's run of commit 2a98d8e: the bypass charge under 0.0001 pJ/b at every corner, the
       groups within 2.3 % of their DC currents.
   * - V5
     - One 0.15 fF stood for the driver's gate nets spread over 64 legs and for the quarter-phase
       clocks; the wire-load study doubled a load that was never estimated.
     - high
     - Built and run, not kept (doc/failures.md, Driver): each net that leaves its cell or spans a
       multiplied group at 0.15 fF for each transistor instance it reaches, checked by a flattening
       counter; with the predrivers resized the lane at tt read model_agreement 27.37 % (limit 20),
       the model bench's static solve did not settle at ss_hot, rreg's outer V_rn loop fell to 11.5 deg
       at ff_cold code 15, and the energy rose from 0.1066 to 0.1449 pJ/b.
     - benches/wire_counts.py and its tests (commit 52d8827, not merged); the lane at tt and ff_cold.
     - open: the circuits keep 0.15 fF a net between blocks; the predrivers, their energy and rreg's
       compensation have to be designed for the counted loads.
   * - V11
     - eye_width left out the driver's edge-class delays that the same bench fits: the worst eye at tt
       is the middle one at 0.338 UI, not 0.406, and at ff_cold 0.176, under the row's 0.2.
     - high
     - The statistical eye takes the six delays as deterministic jitter, edge by edge with the symbol
       after each edge as its state (model/eye.py); the timing budget carries the delays' spread. The
       predrivers' turn-on and turn-off matched and their x and y paths made alike, so the classes
       land within 4.3-8.7 ps at the receiver (doc/architecture.md, Driver: edge matching).
     - `eye_width` at every corner (model bench); tests/test_eye.py: one delayed class against a
       closed form, an ISI-limited pulse against every pattern enumerated, garbled delays fail.
     - handled: with the delays 0.5061 / 0.3171 / 0.4949 / 0.4471 UI at tt, ss_hot, ss_cold, ff_cold
       (runs model_C_b, commit 1b11f47); before the predrivers' change 0.3378 / 0.3401 / 0.3955 /
       0.1757 (runs model_C_a, commit 4fb74ad), and the linear eye 0.406 / 0.280 at tt / ff_cold
       (runs model_tt_base, model_ffc_base, commit b82efd9). Model, an estimate.
   * - V12
     - model_agreement checked the delayed superposition while eye_width used the linear model, and the
       model's levels were at trims 0 while the lane runs the trained codes.
     - medium
     - One model for both: the bench trains first, solves the static levels at the codes found, and
       takes the superposed eyes (which model_agreement compares) and the statistical eye on those
       levels with the same six delays; the delays are fitted on the step run's own levels (trims 0).
       The bathtub plot reruns the bench's model on its folder and the levels it printed.
     - `model_agreement` (lane); tests/test_model_bench.py (delays fitted on the run's levels, eyes on
       the codes' levels), tests/test_plots.py (a width printed without the delays or on other levels fails).
     - handled in the model bench (runs model_C_a, model_C_b print model_level0..3_mv; at ss_cold the
       codes 0, -1 move level 1 from -38.94 to -40.03 mV); model_agreement 6.84 % at tt and 4.18 % at
       ff_cold (runs lane_tt_b, lane_ffc_b, commit 1b11f47; 11.40 % at ff_cold in CI's run of 12728af).
   * - V13
     - The step record ended 1.6 ns after the step short of the static swing (2.4 % at tt), and the model
       took its end as the step's final value, so the tail beyond it was not counted; the record moved
       by about 1 mV 0.2 ns after the inputs' step, before the channel's delay, read as cursors at -3
       and -2 UI.
     - medium
     - The model carries the step as a skin-effect tail to within 0.5 % of the static swing and counts
       it as ISI (the statistical eye takes it as the sum of independent symbols on fine bins); the
       early movement traced to the start-up's echo (one round trip of the channel, left by the ramp's
       superposition), not the channel, the time step or the receiver's common mode, and held out
       before the step arrives (doc/failures.md, Model bench; doc/architecture.md, Model bench).
     - tests/test_tail.py (the tail's distribution against every pattern, the tail against the carried
       step taken edge by edge), tests/test_model_bench.py (causal_step); the model bench prints
       step_static_mv, step_record_short_pct, step_carried_ns and step_echo_mv at every corner.
     - handled: CI's run of commit 2a98d8e (model bench, schematic; model): the record 2.42 / 2.55 / 2.39 /
       2.57 % short of the static swing at tt / ss_hot / ss_cold / ff_cold, carried 28.7 / 31.5 / 27.8 /
       32.5 ns, echo held out 1.28 / 1.01 / 1.40 / 0.53 mV; eye_width 0.4921 / 0.4073 / 0.4867 / 0.4438
       UI (0.4936 / 0.4048 / 0.4857 / 0.4441 in CI's run of commit 7d9f998).
   * - V14
     - The budget tests checked an identity; no test compared a 1e-12 width on an ISI-limited pulse
       with an independent figure.
     - medium
     - tests/test_eye.py: a two-pole pulse with unequal levels, de-emphasis 2/24 and six delays, every
       pattern of 4 + 1 + 1 symbols enumerated with the jitter integrated and the noise's normal tail:
       thresholds within 10 uV and widths within 0.002 UI; twice the RJ, the post tap's sign or the
       delays' signs swapped read off by 0.02, 0.05 and 0.012 UI or more. An ideal pulse with class
       1-2 delayed 6 ps either way against the closed form of its bathtub, edge by edge.
     - tests/test_eye.py, tests/test_budget.py.
     - handled: the statistical eye agrees with the enumeration to 0.0002 UI (the test's tolerance
       0.002).
   * - V2
     - V_rn had 7 mV left to VDD - 60 mV at ss_hot code 0, only because sreg's -4.4 % ib_r error cancelled
       rreg's +7.8 % copy error; with an ideal ib_r V_rn pinned at VDD.
     - high
     - Pull-down and pull-up fins sized so that both rails stay under VDD - 60 mV at every corner and code
       with the replica current 7 % high (leg_sweep's e7 rails): 4 and 8 fins. A rail headroom runner
       prints both rails against the ceiling at the trimmed V_s with sreg's ib_r through rreg's mirrors,
       and with exact copies (bench currents of V_s / R_ext x the copy ratio into rreg's replica lines).
     - benches/rail_headroom.py at four corners, codes 0, 8, 15.
     - handled (run J, commit 5636e7d): least headroom 43.7 mV (ss_cold, exact copies, V_rp at code 15),
       57.8 at ss_hot; with an ideal ib_r into rreg's mirrors (rreg_dc) V_rn keeps 130 mV at ss_hot, code 0.
   * - W2
     - An 80 % resistor share at tt is 72 % at ff_cold: the gain spread stays about 15 % and uses up the
       trim; tap 15 at beta 0.8 cannot rise more than 5.5 %.
     - high
     - The share set at ff_cold by the unit-leg sweep against the x-node pole, the gate load, the rails'
       headroom and the edges; the sweep shows the pole (>= 99 GHz to 75 %) does not bind, and that no
       share below 75 % brings the gain's spread (max / min over the corners) under 1.29.
     - benches/leg_sweep.py; swing_fine printed at every corner and sample (sreg's).
     - open: the legs' gain spreads 1.39 (max / min over the corners, leg_sweep) at every share up to 65 %
       and 1.29 at 75 %. On the model bench with the trim emulated (commit 5636e7d) V_s at code 8 must move
       from the committed sreg's by +6.5 % (tt), -11.1 % (ss_hot), +7.2 % (ss_cold) and +23.8 % (ff_cold):
       the -16..+15 % fine code reaches about 245 mVppd at ff_cold at its end, with no codes to spare. In
       CI's run of commit 7d9f998 (model bench, schematic) training ends at swing_fine -16 at ss_hot (span
       +3.1 steps over its target, 251.23 mVppd) and +15 at ff_cold (-3.3 steps, 242.69 mVppd), swing_lim
       set at both: the row is met, the 3 spare codes are not. Attempts recorded in doc/failures.md
       (Swing regulator, Driver): the resistor's share 50..75 %; the nominal V_s moved (m_ext 142, 138,
       137); the 6.6 kOhm legs with the split pull-up replica, whose gain runs 0.714..0.938. Open: what
       remains is a larger fine step in sreg, the logic and the plant (1.25 %: -20..+18.75 %), or legs
       whose outer-level V/I follows the corner less. Both larger steps built and run, not merged
       (doc/failures.md, Swing regulator): at 1.25 % (commit 9ab9a82) 3 spare at ss_hot and 1 at
       ff_cold; at 1/64 with the nominal re-centred (commit 4704a97) 3 or more at every corner, but
       the lower beta that tap 15 then needs drops sreg's vs_rdy at ss_hot code 0 to 0.003 V (F21) and
       leaves reg_settle at ss_cold solving at one beta only. CI's run of commit 2a98d8e: swing_fine +2 /
       -16 / +1 / +15, swing_lim at ss_hot and ff_cold.
   * - T1
     - Training sets swing_fine at one temperature; with codes held the swing leaves 225..275 mVppd
       as the junction warms or cools.
     - medium
     - Documented: cal_start retrains after a temperature change (datasheet, Registers).
     - none
     - open: no run holds the codes over temperature.
