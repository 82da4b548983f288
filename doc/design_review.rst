pam4tx design review table
==========================

Each finding of the project's design reviews, with the fix and the test or run that covers it; each
row's status names the run that shows it. Ids: D1..D10 from the review of the design before the first
lane, R1..R6 from the review of the first lane, C1..C5 from the review of the work that followed it,
S1..S4 from the review of the first blocks. The design itself is doc/architecture.md; design failures
met while building are in doc/failures.md; what is not met or not built is in signoff/pending.

Severity: **high** when the failing case fails a binding row or stops the lane at some corner;
**medium** when it moves a figure or the run time enough to fail a row under plausible conditions;
**low** when it costs traceability or margin only.

Status: **handled** (the named run shows it), **first cut** (built; the named run shows it at some
corners or in part), **open** (not built or not fixed; the row or part stands in signoff/pending).
All runs named are schematic runs (ngspice, the kit's BSIM-CMG models, estimated wire loads) unless a
row says model.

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
     - first cut: lane at tt 0 errors in 256 bits, hand-off 0.83 UI; CI's lane at ss_hot 0 errors,
       0.74 UI; datapath_chain 0.95-0.97 UI and 0 order errors at all four corners (rerun with mux41's
       4-fin select stacks, doc/datasheet.md); the lane at ss_cold and ff_cold prints no figure yet
       (R2).
   * - D2
     - One pull-down replica set a single V_r: the pull-up, with ~125 mV less gate drive, moves with
       mobility and V_s (estimated 38-67 Ohm over corners and codes); the replica sat at 150 mV, not
       at mid-level.
     - high
     - Two replica loops in rreg, V_rn for the pull-down gates and V_rp for the pull-up gates, each
       replica biased by a current copy scaled with the swing code.
     - `zout` row at codes 0, 8, 15, pull-up and pull-down, every corner (model bench);
       benches/blocks/rreg_dc.sp meanwhile.
     - first cut: the model bench by hand gives zout 49.0-51.7 Ohm at tt and 48.6-51.1 Ohm at ss_hot,
       pull-up and pull-down, codes 0, 8, 15 (doc/datasheet.md); the model bench has no figure at ss_cold
       and ff_cold yet (C2).
   * - D3
     - The trim search moved the driver's trim code, so a comparator offset of ~10 mV clipped one of
       the two searches: a wrong mean, trim_oor on a good part, RLM left near its pre-trim value.
     - high
     - Each level found by a binary search of a fine DAC on V_s (vrefdac, step <= 1 mV, span
       0.1..0.9 V_s), straight and swapped, mean taken; offset sigma <= 4 mV keeps +-5 sigma in span.
     - logic bench cases with comparator offset +-25 mV; `rlm_mismatch` over 8 seeds; sacmp and
       vrefdac block decks.
     - first cut: vrefdac, sacmp and the sequencer are built; the model bench by hand trained at ss_hot
       with the swapped searches (RLM after trim 0.993); sacmp's offset over 8 seeds at tt has sigma
       3.0 mV (sacmp decks); the mismatch bench stands in signoff/pending.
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
     - first cut: the sequencer forces the post group to the main cursor while training (rtl/tx_digital.sv)
       and sets inner targets from the measured outer levels; the model bench by hand at ss_hot trained
       to RLM 0.993 (trims 0, 0); no training figure at tt yet (doc/datasheet.md, model bench); the logic
       bench's cases have no recorded run.
   * - D5
     - Codes 0..15 spanning 150..300 mV put code 8 at about 226 mVppd at the receiver: the swing row
       (>= 225) fails with any error.
     - high
     - Code 8 gives 250 mVppd at the receiver after the channel's DC gain; the codes span 0.6..1.2 x
       nominal; the register resets to 8; benches state the code.
     - `swing` row at code 8, every corner (model bench); benches/blocks/txdrv_levels.sp meanwhile.
     - open: the model bench by hand gives 223.9 mVppd at tt (under 225) and 244.7 mVppd at ss_hot,
       code 8, static: the driver's large-signal V/I at the outer levels is above 50 Ohm
       (doc/datasheet.md, regulators, run C).
   * - D6
     - The divider's reset came from the logic it clocks: held in reset, wclk stops and nothing
       releases it; reg_timeout never fires. Benches that drive wclk themselves hide this.
     - high
     - clkdiv takes rst_n through a two-flop synchroniser on ck0; the logic releases its own reset from
       a wclk-synchronised copy once the divider runs.
     - benches/blocks/clkdiv_reset.sp at every corner; the lane starts from rst_n; the logic bench's
       clock model stops during reset.
     - first cut: clkdiv_reset gives sclk's first rise on the 3rd ck0 edge for both release phases at
       all four corners (rerun at tt: build/runs/docs/clkdiv_reset_tt); the lane at tt starts from rst_n;
       the logic bench's clock model starts three ck0 periods after release, as clkdiv; its rows
       stand in signoff/pending.
   * - D7
     - A replica of about one fin, small mirrors and an unsized amplifier gave zout sigma ~6.5 % and
       more; one of 8 seeds outside +-10 % is likely; sreg's offset moved the swing 1:1 and no row held
       swing under mismatch.
     - high
     - Replicas >= 100 unit fins, mirrors and amplifier pairs sized or degenerated: zout sigma <= 2 %,
       sreg offset <= 2.5 mV.
     - `zout_mismatch`, `swing_mismatch`, `rlm_mismatch` over 8 fixed seeds (mismatch bench).
     - open: rreg's replicas are 30 and 72 fins and its hand estimate gives 2.2 % pull-down
       (doc/failures.md); no seeded run; the mismatch bench stands in signoff/pending.
   * - D8
     - The lane started from one static symbol's operating point, so V_s needed ~640 bits to settle;
       long regulator transients at <= 1 ps steps; faults aimed at lane rows: ~270 CPU-min a run.
     - medium
     - The lane starts at its data-mode operating point, >= 32 symbols of warm-up, V_s settled before
       counting; regulator transients at a coarse step; faults aimed at DC rows.
     - `lane` prints its warm-up, vs_error_mv before counting and cpu_s; CI's run time in the README.
     - handled at tt: the lane prints vs_error_mv = 2.4 before counting (V_s still moving 0.6 mV/ns).
   * - D9
     - The energy split added up to 9.0 mW = 0.352 pJ/b, over the 0.35 pJ/b stretch.
     - low
     - Split re-balanced to 8.9 mW (0.348 pJ/b), doc/architecture.md.
     - `energy` and `energy_stretch` rows (lane).
     - handled at tt: 0.061 pJ/b (1.55 mW) in the lane at tt; its accounting is R1.
   * - D10
     - One bench iref net fed the mirrors of both sreg and rreg: they split the 60 uA and V_ref fell to
       ~150 mV.
     - high
     - sreg alone takes iref and passes a code-scaled copy ib_r to rreg.
     - `swing` row; the lane prints V_s at its operating point.
     - handled: circuits/tx_lane.sp wires iref to sreg only; the lane at tt holds V_s at 262.3 mV
       while counting.
   * - R1
     - The lane's VDD current over the counted symbols (2.12 mA) is below the regulators' own
       data-mode draw (2.70 mA) plus the clocks' (0.26 mA), and V_s, V_rp and V_rn drift while
       counting: the energy row may read ~30 % low.
     - medium
     - Each supply group on its own source; the charge each regulated rail's bypass gives up counted at
       VDD; groups add up to the total within 2 %; the regulators' bias cut where the loops don't need
       it.
     - `lane` prints each group's energy and the bypass charge, every corner; `energy` row.
     - first cut: the lane has one VDD pin a supply group and prints each group's energy and the
       bypass charge (benches/lane.py); no recorded lane run has printed them yet.
   * - R2
     - At -40 C the driver's DC deck ends "no simulations run", so the ss_cold and ff_cold lanes print
       no figure and seven lane rows stay open whatever the design does.
     - high
     - Static currents from a short transient off a supply ramp (benches/static.py, the one static
       solve); the same for the regulators where needed.
     - every lane row prints a figure at all four corners.
     - open: benches/static.py is committed; no lane run at ss_cold or ff_cold has printed a figure yet.
   * - R3
     - The lane costs 24-30 CPU-min at tt against 14; with four corners, faults and the flow, CI on a
       2-core machine nears its 120-minute limit.
     - medium
     - Devices that never switch leave the lane (the 18 groups' static select logic, now one drvsel);
       points per UI measured; the bench prints its CPU seconds.
     - `lane` <= 14 CPU-min a corner, recorded in the README.
     - first cut: drvsel shares the static selects and the lane counts 127 symbols; the last recorded
       lane at tt took 23.9 CPU-min (README), before those changes.
   * - R4
     - sreg sets the nominal V_s for a channel DC gain of 0.97; the channel's is 0.9565, so code 8
       starts 1.4 % low.
     - medium
     - Nominal V_s from the channel's own DC gain.
     - `swing` row at code 8.
     - first cut: sreg's nominal V_s from 0.9565 (261.1 mV at code 8, tt, the regulators' data-mode DC
       run); a static run of the driver at that V_s gives 223.9 mVppd at the receiver, so the swing is
       still short (doc/failures.md, swing regulator).
   * - R5
     - About thirty comments cited an outside design document by name, and one an outside ticket:
       the project did not stand alone.
     - low
     - The project's own doc/architecture.md; comments say "budget"; this table.
     - reading: a case-insensitive search of circuits, benches, model, tests, Makefile, README.md and
       doc for that document's name.
     - first cut: doc/architecture.md written; clkbuf, clkdiv, mux84, retime, mux41, pad and their
       block decks cleared; circuits/sreg.sp, circuits/rreg.sp, circuits/README.md,
       benches/blocks/rreg_chord.sp, rreg_settle.sp, README.md and doc/failures.md (driver) still
       cite it.
   * - R6
     - Circuit files opened with 30-60 lines of ports, measured tables and derivations that drift from
       the benches.
     - low
     - Title line and subcircuit first; ports and derivations in doc/architecture.md; measured tables in
       doc/datasheet.md with their decks; the reason beside each device stays.
     - reading.
     - handled: clkbuf, clkdiv, mux84, retime, mux41 and pad (netlists unchanged by the clean-up,
       checked line by line), sreg, rreg, drvsel, drvin, predrv, drv, txdrv and tx_lane open with their
       title line; their measured tables are in doc/datasheet.md.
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
     - open: the model bench by hand took 401 CPU-s at tt (without regulator settling) and 787 CPU-s at
       ss_hot against 180 (doc/datasheet.md); CI's last whole run took 1497 s on 8 cores (README),
       before the model, logic and flow benches.
   * - C2
     - The model's block runs need the same static decks that end "no simulations run" at -40 C, and
       regulator settling needs sreg's start-up, which aborts at ss_cold and ff_cold: every model and
       lane row stays blank at the cold corners.
     - high
     - One static solve (a ramped transient) for every static figure of the model, lane and mismatch
       benches; sreg's cold start-up and rreg's en/rdy stall fixed with the model.
     - every model and lane row prints a figure at all four corners.
     - open: the model bench uses benches/static.py, but at ss_cold the regulators' operating point at
       code 15 is not found and at ff_cold the static solve stops at code 0 (doc/datasheet.md, model
       bench); regulator settling at tt ends "timestep too small".
   * - C3
     - A fault of one main-l unit too many moves levels by 0.67 of a trim step; the trim removes it, so
       `rlm` after trim never fails and the fault is not caught.
     - medium
     - The model-row fault aims at a row nothing trims (eye_width, train_time); the DC fault is sized to
       fail at a corner where its row passes.
     - signoff's faults check: each fault turns a passing item into a failing one.
     - open: the four faults stand in signoff/pending.
   * - C4
     - One trim pass is 512 comparator clocks = 2.56 us at 200 MHz; regulators ready at 9.8 us of a
       10 us time-out plus four passes give 20.04 us, over the 20 us row with no flag.
     - high
     - Outer levels measured once; later passes search the inner levels narrowly; regulator time-out
       <= 8 us; the worst case fits in 20 us by design.
     - logic bench case: regulators ready just before the time-out, then four passes; `train_time`.
     - first cut: the model bench by hand trained in 6.91 us at ss_hot (regulators ready at 0.57 and
       3.27 us); the logic bench's late-regulator case has no recorded run.
   * - C5
     - Single-ended pad levels are about 0.24..0.76 V_s: 238 mV at code 15, over a 50-200 mV
       comparator; at code 0 the lowest level has 22 mV to the DAC's floor, so a 25 mV offset clips a
       search and RLM falls to ~0.96.
     - high
     - sacmp specified and characterised for 30-250 mV at codes 0, 8, 15 at every corner; offset sigma
       <= 4 mV, or a search ending at a DAC end flags the part; swing writes to codes 0 and 15 with
       +-25 mV offset in the logic bench.
     - logic bench cases; sacmp block decks at the three codes' levels.
     - first cut: sacmp and vrefdac are built; one seed gives 4.47 mV offset at tt and 6.49 mV at
       ss_hot, vrefdac's code 0 sits at 0.100 V_s (model bench by hand); the swing-write cases at codes
       0 and 15 have no recorded run.
   * - S1
     - The replica loops set V/I, but output impedance is dV/dI, 20-30 % off for a bare triode leg.
     - high
     - Legs linearised by series resistors on the pad side; rreg's replicas sit on chords whose V/I
       equals the slope at V_s/2.
     - benches/blocks/drv_zout.sp and rreg_dc.sp print dV/dI; `zout` row (model bench).
     - first cut: dV/dI within 45..55 Ohm at tt and ss_hot, codes 0, 8, 15 (model bench by hand); rreg's
       pull-up replica sources cut from 443 to 434 units for ff_cold, where rreg's block run gives 45.3 Ohm
       at code 15; no model-bench figure at ss_cold and ff_cold.
   * - S2
     - V_rp and V_rn lose their load with static data or in idle; nothing covered the step into data.
     - medium
     - Rail currents measured in data mode; rreg stepped with a load larger than the data-mode one; a
       lane run from settled static symbols and from idle into data.
     - benches/blocks/txdrv_tran.sp, rreg_step.sp; lane_idle_to_data.
     - open: txdrv_tran at tt gives 149 uA (V_rp) and 71 uA (V_rn) in data mode; rreg_step droops 16 mV
       at tt for a 1 mA step; lane_idle_to_data stands in signoff/pending.
   * - S3
     - No timing contract joined the routed logic to mux84.
     - medium
     - mux84's valid window at its pins (set-up and hold to sclk's rising edge); the lane launches its
       data through kit inverters at a stated phase and prints its input margin.
     - benches/blocks/mux84_window.sp at every corner; `lane` prints mux84_input_margin_ui; the logic's
       output constraints in the flow.
     - first cut: the window (doc/datasheet.md) holds at all four corners; the lane at tt prints
       1.22 UI; the flow's constraints stand in signoff/pending.
   * - S4
     - The hand-off row looked only after the retime flops, not at their inputs.
     - medium
     - The lane measures every retime flop input against its capture edge and includes the worst in
       handoff_margin_ui.
     - `lane` row handoff_margin.
     - handled at tt: retime_input_margin_ui = 0.83 UI (the post-lane flop of l bit lane 1).
