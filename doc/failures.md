# Design failures

Each failure met while designing, with its cause and fix (or "open", with what is left). Grouped by
block; figures are from the schematic runs named.

## Channel (model/channel.py, circuits/channel.sp)

- A plain lumped pi ladder of 6-8 ps cells rang 15-20 % on 20 ps edges and the pulse's RMS error was
  2-3 %. Cause: a lumped LC cell's phase is wrong at second order and it cuts off sharply. Fix: each
  cell's two inductor halves coupled with k = 0.2 (M = L/12), correct to fourth order: 0.54 % RMS.
- Skin and dielectric fits with fixed log-spaced poles rippled +-40 % in loss tangent and read 0.29 dB
  low at 6.4 GHz. Cause: too few, unoptimised poles. Fix: optimised pole frequencies weighted by the
  loss they cause, 4 skin elements and 2 dielectric branches.
- The first route (20 mm package, 24 mm board) gave 2.18 dB in 280 ps; an FR-4-only 3 dB route needed
  ~400 ps and the cell count grows as delay^1.5. Fix: a lossier package trace (10 um strips, 25 mm)
  and a short board route (22.7 mm): 303 ps, 38 cells a line.
- A two-point .ac sweep returned one row. Fix: a 50 MHz grid that holds 6.4 GHz exactly.
- The ladder's ABCD overflowed far past its cut-off in the inverse FFT. Fix: evaluate to 200 GHz and
  zero non-finite values.

## Tables (benches/tables.py)

- Values made with `let` in a control loop were gone after the next analysis. Fix: print each
  analysis's figures straight after it.
- Vgs = VDD rows were missing at ss and ff (0.665, 0.735 V are off a 10 mV grid). Fix: the grid ends at VDD.
- At -40 C with C loads the time step fell to ~10 fs. Cause: abstol 1 pA below the model's current
  noise into the load. Fix: abstol 10 pA in the delay decks.
- 56 chains in one deck failed their operating point at ss_hot and ff_cold. Fix: one chain a deck.
- Trapezoidal integration failed at ff_cold on an input edge's corner. Fix: Gear integration.
- A 1 ps step put fan-out-1 slews 13 % high. Fix: 0.5 ps maximum step (agrees with 0.25 ps within 0.5 %).

## Lane bench (benches/lane.py)

- One DC run of both regulators with the driver, pads and channel failed its operating point (gmin and
  source stepping both failed after 8 minutes), with or without the channel; each part alone converged
  in seconds. Fix: the data-mode operating point is found in parts: the driver's V_s current at an
  outer and an inner symbol on bench rails, then the regulators alone at those loads (the mean V_s
  current, and the predrivers' mean rail currents, as resistors); the lane's transient starts from it by
  .ic on every node of sreg and rreg.
- The driver's DC deck left the bench's iref source feeding an open node, which it drove to 600 V, and
  the operating point stalled. Fix: the reference current is only in decks that hold sreg.
- KLU made the driver's DC run 4x faster but failed the regulators' ("timestep too small at iref").
  Fix: KLU in the driver's DC decks only.
- The parser of op's `print all` read `vs = ...` as node `s` (an optional `v` prefix was taken greedily).
  Fix: the prefix is matched only as `v(`.
- At -40 C the driver's DC deck (an op at two symbols) ended "no simulations run". Fix: no op of the
  driver remains; its data-mode loads come from a transient from ramped supplies (static.ramp), 32
  symbols of PRBS7 on bench rails, the last 24 averaged.
- The regulators' DC run at code 8 stalled at ss_cold and ff_cold (over 3 min in gmin stepping). Fix: code
  0 first (op converges), then code 8 with code 0's solution as .nodeset; the static solve
  (benches/static.py) is kept as the fallback where an op fails. With sreg as of runs ss_cold_c and
  ff_cold_c the op failed again ("no simulations run", code 8 at ss_cold, code 0 at ff_cold), and the
  3 us static solve stopped on its settling check at an off switch's gate (xsreg.ga0x, 13 -> 16 mV). Fix:
  inner nodes are held to 5 mV of settling (a start value only), the nets to the driver to the solve's own.
  Closed: the lane takes the operating point from regop's temperature sweep at every corner, op and the
  static fallback removed; at ss_cold and ff_cold it solves and the transient starts (V_s 288.0 and
  295.3 mV; the lane at commit 6be7743, schematic).
- Solver options against the eye heights (lane at tt, 127 symbols): a 2 ps largest step gives 45.4
  points a UI and 24.5 CPU-min (tt_a); 3 ps gives 32.7 points, 19.7 CPU-min, but eyes +0.2 / +1.9 / +1.6 %
  (lower / middle / upper) against 2 ps: more than 1 %, not kept. 2.5 ps (tt_s25 against tt_b, one
  netlist): 37.5 points, 20.7 against 25.5 CPU-min, eyes +2.5 / +1.3 / +1.7 %: not kept either. KLU stopped
  at 0.27 ns ("timestep too small" at a kit tie cell's internal node): not kept. Open: the lane costs
  22-27 CPU-min a corner at 2 ps against the budget of 14 (doc/architecture.md); that the eyes still move
  1-2 % from 2 to 2.5 ps says 2 ps is not converged either.
- A 4 ps largest step aborts. At ff_cold the lane's transient ended "timestep too small" at node iref
  (sreg's reference input) at 0.32 ns with a 4 ps step and at 1.52 ns with 3 ps, with kit tie cells or
  resistors on the static inputs alike (runs C4, C4t, C3 of the lane's deck to 4.5 ns, schematic); the
  driver alone ended at 1.58 ns at 4 ps (padp; run ff_cold_s4) and held at 3 ps (loads within 0.1 % of 2
  ps). At tt, 4 ps ran the first 4.5 ns at 4.2 Newton iterations a point and 61 CPU-s a ns against 90 at
  2 ps (run P4), but the whole lane with the smooth clocks below ended at 10.7 ns (iref) after 1145
  CPU-s at 11 iterations a point (run tt_s4), and with Gear integration at 1.32 ns (run G4). Not kept:
  the lane and the driver alone stay at 2 ps. Open: a step that holds at every corner needs the iref
  node's Newton trouble understood (the ideal bench current into N_ref's 3408 weak-inversion fins).
- With a 150 fF pin capacitance on the bench's iref and rext nets (a pad's, as the signal pads') the
  lane at ff_cold and a 4 ps largest step still ended "timestep too small" at iref, now at 8 ps (run
  fc4, schematic): the pin's capacitance is not what the iref node lacks. Not kept.
- PULSE clocks set four breakpoints a period each, 16 every 4 UI, and ngspice cuts its step to a tenth
  at each: 45 points a UI at a 2 ps largest step where the step alone gives 39. Each bench clock as
  VDD/2 (1 + tanh(a sin(wt))), smooth, with the PULSE's crossings and 10-90 % edge, through the same 100
  Ohm and kit buffer, gave 39.8 points a UI and 7 % less CPU in the transient (1118 against 1199 CPU-s),
  but moved the lower eye by +1.02 mV (44.97 against 43.95; middle +0.12, upper +0.05 mV; runs tt_f2
  against tt_p2, one deck but the clocks). Not kept: the clocks stay PULSE sources.
- The driver alone over fewer symbols does not give the data-mode loads within 2 %: V_s's load over the
  last 12 of 16 PRBS7 symbols is 1.841 mA, over the last 16 of 20 1.721 mA, over one of each of the 16
  pairs of successive levels (a de Bruijn sequence) 1.980 mA, against 1.601 mA over the last 24 of 32
  (tt, 4 ps; runs D16_4, D20_4, DdB, D32_4). Not kept: the driver's run stays 32 symbols. The 24-symbol
  window is itself 4.6 % under the whole PRBS7 period (1.679 mA, run Dfull; V_rp +4.3 %, V_rn +7.3 %);
  the regulators hold their rails over load, so the lane's start moves little. Open.
- The logic's data sources listed each sclk period's value twice (at t and t + 10 ps), so each change
  ramped linearly over the whole 615 ps from the previous period's second point, and the kit inverters
  switched mid-ramp, about 4 UI before the listed time. Fix: the value holds, then changes by a 10 ps edge
  2 UI after the odd ck0 rises (the ones sclk follows), where the mid-ramp crossings had been; the
  worst mux84 input margin moves from 1.224 to 1.248 UI at tt (run tt_p2).
- The counted window moved 0.25 ns earlier (3.2 UI) put the eyes' centres at phases 46-50 of 64, near the
  fold's window edge, and the eyes came out 2-4 mV lower at tt (run tt_s2, smooth clocks: 39.9 / 38.2 /
  41.5 mV; the same waveform folded from the old phase, 45.0 / 40.0 / 43.9 mV). Fix: the first data are
  taken 3 UI (0.234 ns) earlier, a whole number of UI.
- The fold started at a fixed time, so where the eyes' centres fell near the window's end (phase 56 of 64
  at ss_cold) the eye was split across two rows and the middle eye read 37.8 mV where it peaks at 41.6
  (the model bench's analysis of lane ss_cold, doc/datasheet.md). Fix: the receiver folds once, finds
  the phase of widest spread, and folds again from a start that puts that phase mid-window
  (rx.widest_phase, rx.centred_start); at tt the eyes are unchanged (43.94 / 39.84 / 43.82 mV from the
  same waveform, lane tt of 81e960d).
- With the static inputs fed through resistors in the regulators' DC deck too, the faulted copy of
  rreg_pullup_copy_ratio gave no operating point at code 15 at ss_hot and ss_cold (gmin and source
  stepping and the transient op all failed at 25 C, "trouble with node iref"), so signoff's faults
  check could not judge zout there (CI's run of commit 43ebe19); the same deck with kit tie cells
  converges by gmin stepping. Fix: the regulators' DC deck takes its codes from tie cells; the
  transients keep the resistor-fed inputs.
- The model bench builds its step deck with this bench's tie(); a first version of the static inputs
  changed what tie() returns, and the model bench stopped with a TypeError (runs tt_s2, tt_s4, first
  attempt). Fix: the lane's static inputs come from static_input(); tie() stays for the model bench.
- Open: with the changes above the lane costs 28.5 CPU-min at tt (run tt_final) and 30.9 at ff_cold (run
  ff_cold_final) with the full model bench, 25.0 at tt with its lane part (run tt_merged), against the
  budget of 14; the transient alone is 20-23 CPU-min at a 2 ps largest step. The predrivers hold 1008 of the run's 2838 devices (doc/datasheet.md,
  the lane bench's cost).
- The static start's first run (commit 8f383ab, tt) stopped at the regulators' operating point: with
  symbol 0 held, the driver's mean currents from the bench's rails were V_s 1.432 mA, V_rp -0.390 uA,
  V_rn -0.143 uA, and the load check wanted every predriver rail above 1 uA. Cause: with nothing
  switching, the predriver rails carry leakage alone, and it flows back into the rail. Fix: for a held
  symbol a rail's load may lie within -5 uA..5 mA; one flowing back is taken as no load, and the
  regulator is solved with no load resistor on that rail (the data start keeps its check and decks).
- KLU in the lane's transient, with the tie cells gone: KLU cannot add a diagonal element, so ngspice
  could not place the .ic on the bench's vdd net, which only voltage sources touch ("KLU mode cannot
  create a new element"); without that .ic the run stalled at 96 ps at tt and at 0.32 ns at ff_cold,
  steps cut below 0.01 ps (runs tt_klu, ff_klu on CI's decks of commit b8a3658), with Gear too (run
  k_gear, 92 ps) and with abstol 1 nA (run k_abs9, 97 ps). The ff_cold stall is where the 4 ps step
  aborted at iref. Over the first 90 ps at tt KLU took 32 against 40 ms a Newton iteration (runs
  tt_klu_s, tt_sp_s), so running it would save about a fifth. Not kept in the lane's transient.
- Tolerances: over the first 1.5 ns at tt (CI's deck), vntol 10 uV took 3180 Newton iterations and
  abstol 1 nA 3204, against 3215 with the bench's (runs s_vntol, s_abs9, s_base; 901 points each). The
  run takes 3.5-3.9 iterations a point, near the two that every point takes, and the tolerances do not
  set it. Not kept; not run over the whole lane.
- KLU in the driver-alone run: the data-mode loads of V_s, V_rp and V_rn equal Sparse's to 7 digits at
  tt and ff_cold (runs drv_klu_tt, drv_klu_ff_cold on CI's driver decks of commit b8a3658), 104 against
  116 CPU-s at tt side by side (runs drv_klu_tt2, drv_sp_tt). Kept. gmin 1e-10 did not cure KLU's stall
  in the lane either (run k_gmin, 97 ps).
- Open: with the specialised predrivers (not kept, Driver) and KLU in the driver-alone run the lane cost
  22.6 CPU-min at tt and 23.1 at ff_cold (runs tt_pd, ff_cold_pd; doc/datasheet.md, the lane bench's
  cost) against 27.6 and 28.6 in CI's run of commit b8a3658; the predrivers' part was 6 % of the
  transient (runs new_tt, base_tt side by side), the rest the machine's load. As committed (AOI222
  predrivers, KLU in the driver-alone run) the lane is CI's cost less about 10 s. The budget of 14 is not met: the
  transient is 3.9 Newton iterations at each of 8540 points over 2838 devices, and halving it needs
  half the device evaluations: fewer devices (retime 440, mux84 320, drvsel's 148 that never switch),
  a larger step (3 and 4 ps abort at iref at ff_cold), or KLU with its stall understood (a fifth).

## Replica regulator (circuits/rreg.sp)

- A loop that sets V/I of a replica at V_s/2 gives the wrong slope (0.89-0.99x the slope for the
  pull-down, 1.04-2.4x for the pull-up). Fix: chord operating points: a quadratic leg's V/I over a span
  equals its slope at the span's midpoint, so the pull-down replica sits at 7/8 V_s (V/I 0.997-1.013x the
  slope at V_s/2) and the pull-up replica spans the whole swing (1.006-1.12x at tt and ss, with a 1.05x
  target correction). Open at ff_cold codes 8 and 15 (pull-up 46.1 and 44.8 Ohm): the pull-up FET runs
  near threshold at mid-level there; it needs more pull-up overdrive or a true slope loop.
- Uncascoded replica current sources moved the mirror ratio 2-7 % over codes. Fix: cascoded copies.
- Cascode bias from a separate diode collapsed at ss_hot (weak-inversion diode ~0.15 V). Fix:
  self-biased cascodes (a resistor in each diode branch).
- The outer amplifier died at 125 C (4 uA into a 2048-fin pair, under the leakage floor). Fix: 16 uA into 1024 fins.
- Systematic offset of 1-3 mV from copies and mirrors at different drain voltages. Fix: cascoded
  copies and a low-voltage cascode on the PMOS mirror diode; -0.3 to -1.3 mV remains.
- Open: at ss_hot code 0 the mirrors run 8 % high and V_rn is pinned at VDD (pull-down 47.3 Ohm).
- The pull-up's output impedance was 46.0 and 44.7 Ohm at ff_cold codes 8 and 15 (rreg_dc, ideal ib_r),
  under the zout row's 45 Ohm. Attempt 1: pull-up replica sources 443 -> 434 units: 45.3..52.9 Ohm over
  the corners and codes 0, 8, 15 at the old nominal V_s. With the nominal at 295.8 mV the legs' spread
  grows (pull-up 44.4 at ff_cold code 15, pull-down 55.0 at ss_cold code 15). Attempt 2: pull-up 434 ->
  421 units, pull-down 506 -> 518: pull-up 45.4..54.0, pull-down 47.4..53.8 Ohm, but V_rn rose to 619 and
  627 mV at ss_hot codes 8 and 0 in the data-mode run (38 mV from VDD; the budget asks 60). Attempt 3:
  pull-down 518 -> 512: pull-down 47.4..54.4 Ohm, V_rn 590..598 mV at ss_hot (67 mV from VDD). Open: the
  chord-to-slope ratio moves with corner and V_s, so a fixed ratio leaves the pull-up +-8.5 % wide and
  0.4 Ohm inside the row at ff_cold code 15; sreg's ib_r error (-1..-2.3 % at tt, -5.2 % at ss_hot code 0)
  moves every figure up by as much.
- V_rn pinned at VDD at ss_hot code 0 (rreg_dc, rails idle, ideal ib_r; 0.7 mV from VDD): the replica
  copies run 7.8 % high there (kerr_n), the bias chain's devices sitting at 62 mV, under 4kT/q = 137 mV
  at 125 C. With sreg's own ib_r and the data-mode rail loads (datasheet, run A) V_rn is 598 mV. Not
  attempted: more Vds in the bias chain lifts the ib_r pin, already 0.447 V at ss_cold code 15.
- The pull-up loop at idle lost phase margin with the higher nominal V_s and the replica ratios
  (rreg_loop, ff_cold: 16.9 deg and 11.1 dB of peaking, from 27 deg; 23.2 deg with the old V_s and the new
  ratios; tt 33.5 deg). C_c of 200 pF (P) and 50 pF (N) alone gives 28.6 / 41.3 deg at ff_cold, but rreg's
  rdy then stays low past 8 us at ss_cold: A slews vset across C_c with its 16 uA tail (160 / 40 pF: 23.4
  deg). Fix: C_c 200 / 50 pF and a start-up boost on each vset, an ib_r copy switched on by the rdy
  comparator that sees the rail low (dn above tn + w, dp above vs + w), off inside the window: margins
  29..55 deg (P) and 41..83 deg (N) at idle, rreg rdy 0.79..1.25 us after en (was 2.9..4.9 us), DC figures
  unchanged. Open: at ss_hot V_rn creeps 44 mV after rdy (4.8 us to 2 mV): near VDD the pull-down
  replica's gain to its gate is small and the outer loop is slow; the replica itself is within 5 mV.
- Open: a 1 mA load step droops the rails 16 mV at tt (goal 10 mV); 27 mV with 50 pF, 19 mV with 200 pF.
  Cause: the inner amplifier's weak-inversion pair gives little current for small errors and sees half
  the rail through a divider.
- The pull-up outer loop was underdamped (20 deg, 8.8 dB peaking). Fix: compensation 30 -> 120 pF; a
  series-resistor zero made the 1 mA inner loop unstable and was removed. ff_cold idle margin is low (27 deg).
- Transients stalled ("timestep too small") when rdy or enable-gated switches toggled, also with the
  kit's BUFx2/INVx1 on en and rdy. The same runs finish with the gate-current model off, which the kit's
  model does not allow here. Partly open: block benches use a 1-fin hand inverter on en and rdy. The
  same stop is met with sreg's rdy and with two hand inverters alone at a coarse step (Swing regulator,
  below): it follows the time step through a switching gate, not rreg's circuit. Fixed by the truncation
  error options there; reg_settle.sp runs with the kit's BUFx2 on en and INVx1 on rdy.
- Open (D7): replicas are 30 and 72 fins, not >= 100: 100 pull-down fins at the leg's own operating point
  draw 0.8 mA, and stacking units in series moves each FET's source and breaks the replica.
- No deck held a loop's margin: rreg_loop.sp and sreg_loop.sp read the loop gain from the closed-loop
  output impedance, T = Z_open / Z_closed - 1, with Z_open guessed as the bypass and the divider;
  Z_closed holds every loop at once, so below a few MHz the figure was the outer loop's and above it the
  inner's, and the outer loop's margin was read from the peaking of V_rail / V_s. Fix: benches/loops.py
  (`make loops`) breaks each loop alone at a device terminal that only it passes and measures T by
  double injection in .ac, at the lane's operating point; both decks removed. Two breaks were moved
  while it was built: sreg's outer loop broken at the divider's input (N_p1's gate) still closed through
  the rdy comparators, whose tails follow fbh and fbl and couple through their gates into the tap, a
  node of the megaohm ladder at A's other input (the inner loop's T then fell 18 dB with 180 degrees of
  phase lead from 1 kHz to 300 kHz); it is broken at A's output, which every outer path passes, and so
  are rreg's (at B's set-point input). An inner loop measured with its outer loop closed showed the
  outer loop's low-frequency crossing too; the outer loop is held open in .ac for it.
- The outer loops failed 45 degrees with the rails unloaded (run L0, benches/loops.py at code 8 on the
  circuits of commit b82efd9, datasheet, Regulators): the pull-up loop 28.0 deg at ff_cold, 41.7 at
  ss_hot, 43.3 at tt, both at the held symbol and in idle; the pull-down loop 39.7 at ff_cold. Every
  loop met 45 degrees with the data-mode load (54.4 deg or more). Cause: with no load the pass device
  carries the 20 kOhm divider's current alone, so the inner loop's bandwidth, the outer loop's second
  pole, falls to 0.33 (ss_hot), 2.6 (tt) and 5.0 MHz (ff_cold), while the outer loop's unity stays at
  0.39, 2.5 and 6.4 MHz (the pull-up replica near threshold has the most gain at ff_cold). Attempts,
  each on the loop deck and reg_settle at the four corners, code 8:
  1. C_c x 3 (600 / 150 pF), boosts as they were: 55.2 deg or more at idle, but rreg's rdy 1.87..3.08 us
     after en (0.79..1.25 before): the boost slews three times the capacitor. With the boosts x 3 too
     (ib_r x 3, switches x 3): 0.93 / 1.35 / 1.40 us at tt, ss_hot, ss_cold (ss_hot +31 %, and V_rn 87 mV
     off at rdy there, 44 before), and reg_settle at ff_cold stopped "timestep too small" at 0.89 us
     (with the switches back at 8 fins it ran: 0.82 us). Not kept.
  2. A nulling resistor for a zero at 5 MHz: C_c x 2 (400 pF, 80 Ohm; 100 pF, 320 Ohm) with the boosts
     x 2 gave 58.7 deg or more at code 8 (the zero leaves ss_hot's slow loops alone), but rreg's rdy
     1.03 / 1.65 / 1.57 / 0.89 us at tt, ss_hot, ss_cold, ff_cold (ss_hot +59 %), and with the boost
     switches x 2 1.00 / 1.33 / 1.47 / 1.07 us; the pull-up at 300 pF with 106 Ohm and its boost x 1.5,
     the pull-down at 50 pF with 640 Ohm: 0.96 / 1.23 / 1.42 / 1.04 us (ff_cold +31 %). Cause: the boost's
     current flowed through R_z, so each time the boost's comparator switched, vset stepped by I_boost
     R_z (about 9 mV), and the pull-up replica near threshold turned that into a limit cycle of the boost
     (dp swinging 225..461 mV for 0.3 us at ff_cold before it settled). Not kept.
  Fix: each boost charges its capacitor's own node, not through R_z; the pull-down loop keeps its 50 pF
  with a 640 Ohm zero at 5 MHz (its ss_hot loop, the slowest, stays as fast as it was), the pull-up loop
  400 pF with 80 Ohm and its boost x 2 (ib_r x 2, switch x 2). Run L (`make loops`, commit 28d16a8):
  216 loop gains at four corners, three loads and codes 0, 8, 15, every phase margin 52.2 deg or more
  (rreg's loops 55.1 or more: the pull-up outer loop at ss_hot code 15 idle), gain margins 16.3 dB or
  more; rreg's rdy 0.90 / 1.24 / 1.36 / 0.80 us at tt, ss_hot, ss_cold, ff_cold (+8, +20, +9, +0.4 %;
  run B). The zero's flat gain puts the outer loop's unity above the inner loop's at ff_cold in data mode
  (code 15: 25.3 MHz for the pull-down loop, whose inner loop is at 16.8 MHz), with 90 deg and 16.3 dB
  there. The earlier finding that a series resistor made the 1 mA inner loop unstable came from the
  closed-loop impedance deck above; broken alone, the inner loops keep 73 deg or more at every load.

- With the swing trim emulated (sreg's m_ext per corner, beta 0.7) the pull-up's zout spread 45.76
  (ff_cold, code 15) .. 55.53 Ohm (ss_hot, code 0). Cause: the chord replica's V/I over the leg's slope
  at V_s/2 ran 1.006..1.287 over the corners and codes at the trimmed V_s (leg_sweep, +-13 %): at tt and
  ff_cold the pull-up FET runs near threshold at mid-level, while the chord's FET sits at a large current
  with its source near vss. Tried, with the pad end at a tap (V_s/8, V_s/4): worse (1.01..1.45); with the
  top compared to a tap of V_s (3/4 V_s): +-5 %. Fix: the split replica, R/4 of each unit's R above the
  FET and R/2 below it to vss, top at V_s: 0.712..0.760 of the slope (+-3.3 %). The pull-down's top moved
  from 7/8 to 4/5 V_s (+-1.3 % against +-1.5 %). With V_s trimmed the model bench reads 48.08..52.17 Ohm
  (pull-up) and 47.08..53.15 (pull-down) over the corners and codes (Datasheet, Regulators).
- Open (D7): the replicas are 64 (pull-up) and 40 fins (pull-down), not 100: with 8- and 4-fin units 100
  fins a replica would draw about 0.5 mA more from VDD (15 fJ/b at tt).
- Open: the mismatch bench (8 seeds at tt, committed sreg, commit c8bd4c0) reads zout 49.53..52.90 Ohm
  with a sample sigma of 2.5 % on either side (2.2 and 2.0 % before, D7: 2 %), and the swing at seed 6
  223.72 mVppd against 225 (225.2 before): that seed's legs read 52.9 Ohm. Not attempted: replicas of 100
  fins (about 0.5 mA more from VDD); with the swing trim each part's swing is calibrated at the pads.
- Open: rreg's bias chain copies ib_r 6.5 % high at ss_hot code 0 and 7.5 % low at ss_cold code 15
  (rreg_dc, ideal ib_r), the pull-down's zout spread's main part: 47.08 (ss_hot, code 8) .. 53.15 Ohm
  (ss_cold, code 15) with the trim emulated, 0.58 and 0.35 Ohm inside the 1.5 Ohm spare.

## Clocks (circuits/clkbuf.sp, circuits/clkdiv.sp)

- The select windows depended on the input duty cycle: p_k = ck_k AND ck_(k-1) ends on a falling input
  edge, and the bench buffers' duty error gave -5.8 ps overlap and +4 ps gap at ss_hot. Fix: windows
  built from matched true and complement copies, so each starts and ends on rising input edges only.
- Cross-coupled keepers between the true and complement copies left no DC solution (NaN) at ss_cold and
  ff_cold. Fix: keepers removed; the copies matched by sizing.
- A 7/8-fin p/pb output stage gave a 14.5 ps edge at ss_hot against the 15 ps budget. Fix: 8/9 fins (13.4 ps).
- sclk and sclkb crossed 3.5 ps apart (the flop output fell slower than it rose). Fix: output NMOS 2 -> 3 fins (1.6 ps).
- wclk led sclk by 4.4 ps. Fix: wclk's last stage slowed to 2/2 fins (within 1.2 ps).
- Simulator: at -40 C the kit's buffers with the block had no DC solution in ngspice (NaN); the block
  benches ramp the supplies from 0 V over 20 ps. The default abstol (1 pA) cost ~15 Newton iterations a
  step on ASAP7 and aborted a run at ss_cold: benches set abstol = 100 pA.
- Simulator: the runner's shared ngspice start-up file was rewritten by every run, and one run started
  while it was half written loaded no model. Fix (benches/ngrun.py): written only when it changes, by an
  atomic rename.
- benches/blocks/clkbuf_power.sp ran to 1400 ps but averaged the block's current over four whole periods
  ending at 1925 ps; ngspice clipped the window to 675-1400 ps (2.3 periods) with no error, and the
  block read 150 uW at tt. Fix: the run lasts 1950 ps: 154.8 uW at tt (schematic, clkbuf_power).

## Driver (circuits/drv.sp, predrv.sp, drvin.sp, txdrv.sp)

- A pull-up leg's series resistor on the V_s side was hidden by the FET acting as a source follower:
  dV/dI -25 to -46 %. Fix: the resistor on the pad side.
- dV/dI within +-5 % of 50 Ohm is not reachable with V/I set at V_s/2 once the resistor's rscale tracks
  process. Fix for the pull-down: its replica biased above mid-level (rreg uses a chord to 7/8 V_s).
  Open for the pull-up: at ff_cold it is 40.7 Ohm at code 8 with a V/I replica (46.1 Ohm with rreg's
  chord); no bias point, size or device flavour tried brought it within +-10 %.
- The first drvin draft paired the AOI22 PMOS networks wrongly and inverted the copy polarity. Fix:
  rewritten before its first simulation.
- A replica .dc sweep inside the whole-driver deck re-solved the driver at every point. Fix: KLU and a 2 mV step.
- A .dc sweep over a case index failed ("timestep too small") with complementary inputs ramping
  through mid-rail together. Fix: one operating point a case.
- An ngspice `if` on a vector counter inside `foreach` took only its first branch. Fix: explicit alters a case.
- Open: electrical idle draws 25.5 % more V_s current than the data-mode mean (limit 25 %); holding the
  lower trim at -2 during idle would give 24.5 % (not done).
- Open: the largest group's pull-down gate rises in 20.3 ps at tt (budget ~20 ps at ss); 3 PMOS fins
  instead of 2 in its final inverter would be the fix (not simulated).
- Simulation cost: the 18 predriver groups each carried their own static select logic (sb, tb and the
  idle muxes sn, tn: 20 devices a group, 360 in all) that never switches. Fix: one shared decoder,
  drvsel (148 devices: an inverter, a NAND or NOR and two inverters a trim bit; the main, post, AND and OR
  groups take constants, de_k / NOT de_k, or idle / NOT idle); each group's AOI222s and final inverters
  are unchanged, so every group keeps its delay. With the shorter count (below) the lane at tt costs 24.5
  CPU-min (lane run tt_a, 2 ps largest step) against 24-30 before: the selects were ~7 % of the devices.
  Open: the budget of 14 CPU-min is not met (Lane bench, below).
- Electrical idle holding symbol 0 draws 0.412 mA from V_s at tt, against 1.43 mA with symbol 0 held
  out of idle and 1.60 mA in data mode (the driver alone on the regulators' rails, runs idle, static and
  CI's lane at tt of b8a3658): 74 % under the data-mode mean, where the design holds it within 25 %
  (doc/architecture.md, Driver). Cause: with both pads at the same level no current flows through the
  receiver's termination, most of the data-mode load. V_s falls 13.5 mV when data start from idle
  (Lane, below). Open: an idle symbol or a dummy load that keeps V_s's load.
- The main and post groups keep the general AOI222 where their selects are constants (main) or static
  complements (post): 48 devices a group for an inverter's or an AOI22's function, and the main groups'
  AOI222 pulls down through one or two stacks as the other bit is 0 or 1, a data-dependent delay.
  Tried (commit cc977c6, not kept): predrv_main (an inverter a polarity, 1 N / 1 P fin a unit of ms, the AOI222's one-fin drive)
  and predrv_post (an AOI22 a polarity, two-high 2-fin stacks, the consensus term dropped); 144 devices
  fewer. Driver alone (txdrv_tran cut to 1.35 ns at a 1 ps largest step, tt, runs txd_old and txd_new):
  predrivers' VDD current 459 to 356 uA, the leg-gate edges within 0.6 ps, V_s current +0.2 %. Lane
  (runs tt_pd, ff_cold_pd against CI's run of commit b8a3658): eyes 45.07 / 41.92 / 44.05 against
  43.95 / 39.85 / 43.82 mV at tt, 39.73 / 35.19 / 37.95 against 40.27 / 33.31 / 37.81 at ff_cold, 0
  errors in 254 bits; energy row 0.0840 against 0.0865 pJ/b at tt, 0.0858 against 0.0889 at ff_cold.
  Open: the main group's P/N skew (its N-side pull-up gate falling against its P-side one rising) is
  -5.6 ps against -2.8 (runs txd_new, txd_old): the inverter's 1-fin PMOS is stronger against its NMOS
  than the AOI222's 3-high stack against its 2-high one. A 2-fin NMOS in predrv_main's inverters
  (run txd_n2, the same deck with the rails set, not swept) brings it to +0.5 ps but leads the other
  groups by 5.6 ps more (tu4 against mm 7.4 ps, pm0 against mm 8.5, against 1.8 and 2.9): the rising
  first-stage edge, not the falling one, is too fast. Next to try: a two-high 2-fin PMOS with the 1-fin
  NMOS (not simulated; no lane run fitted before the circuits' freeze).
- predrv_main and predrv_post first sat beside predrv in its file, instantiated by txdrv; signoff's
  netlist of the predrv cell keeps predrv and what it instantiates, so under signoff they were missing
  and the model bench's static levels stopped ("unknown subckt", `signoff sim ... lane --corner tt`).
  With the 18 groups moved inside the predrv cell (commit 6bebca9) signoff's netlist held the variants,
  but ngspice expanded the node vdd of predrv's group instances as the parameter vdd (xtx.{vdd} in
  `listing e`, run lst_new), the PMOS rails floated, and the model bench's levels read 0 V at 5.0 mA of
  V_s (by hand, run mdl, and under signoff). Both came after the runs above, at the circuits' freeze:
  the predrivers are back to the AOI222 (commit 5fcabf3). Open: the variants as cells of their own
  (a [[cell]] entry each in signoff/pam4tx.toml), or inside predrv with the rail ports renamed.

- The six edge classes landed 12-16 ps apart at the receiver (model bench, fitted at each corner, runs
  model_C_a at commit 4fb74ad): 1-0 early (-4.5 to -9.9 ps), 0-2 and 1-2 late (+3.9 to +8.1 ps); with
  the delays counted the worst eye at ff_cold was 0.1757 UI (Link model). Shown by the predrivers' gate
  nets in the deck benches/blocks/txdrv_classes.sp (every transition once, 2 UI a symbol; a copy that
  also writes the gate nets, runs classes_base_C): two causes. (1) A leg turns on when its gate rises
  through the final inverter's PMOS on the rail (gate drive V_r) and off when it falls through an
  NMOS at VDD, and its FET conducts only in the top part of the gate's swing, so the falling gate led
  by up to 16 ps (most at ff_cold, where V_rn is 0.37 V) and the switching legs floated: into an outer level
  the other legs pull the right way at once (early), into an inner one the edge waits for the turn-on
  (late). (2) The AOI222's series pull-up of three pairs had the m groups' switching device at the
  supply end and the l groups' at the output end: at ss_hot the m groups' pull-ups came on 11 ps after
  the l groups', which made 1-2 late there (+8.1 ps). Fix: each AOI222's pull-up is three 2-high stacks
  of the complement (select at the supply, data bit at the output), its pull-down stacks 4 fins, the
  final inverters 3 PMOS fins to 1 NMOS fin (commit 1b11f47; no device added). Model bench at the four
  corners (runs model_C_b, schematic step): spread 7.2 / 4.3 / 6.4 / 8.7 ps at tt, ss_hot, ss_cold,
  ff_cold, worst eye 0.5061 / 0.3171 / 0.4949 / 0.4471 UI (0.3378 / 0.3401 / 0.3955 / 0.1757 before).
  Costs at the pads (txdrv_classes, runs classes_base_C, classes_T2_C): V_s current +7 % at ff_cold and
  +9.5 % at ss_hot (the legs' short overlap), the predrivers' VDD current +12-13 %, the rails' within 4 %
  (96 / 47 uA at ff_cold). At ss_hot the outer eyes' width without the delays fell from 0.360 to 0.318 UI
  (the overlap slows the outer edges a little): the worst eye there is 0.317 UI, against 0.340 before.
  The lane (runs lane_tt_b, lane_ffc_b, commit 1b11f47): 0 errors in 254 bits, eyes 46.09 / 41.69 /
  47.62 mV at tt and 44.07 / 39.94 / 43.77 at ff_cold (33.31 mV middle in CI's run of 12728af),
  model_agreement 6.84 and 4.18 %, energy row 0.0937 and 0.0961 pJ/b (+8 %).
  Open: 0-1 stays 3-4.5 ps late at every corner; the AND and OR groups' consensus stack (both inputs
  switching in one series stack) turns their legs on 8-14 ps after the main groups' at ff_cold.
- Tried for the edge classes, not kept (copies of the tree with predrv.sp changed; the classes' spread
  at the pads from txdrv_classes at ff_cold / ss_hot / tt in ps, and the model's worst eye in UI where
  the model bench, or its step run on model_C_a's rails, levels and UI widths, was run):

  | predriver variant | spread at the pads | worst eye (model) |
  |---|---|---|
  | as built | 22.4 / 13.1 / 16.4 | 0.176 / 0.340 / 0.338 |
  | AOI222 pull-down 4 fins, 3-high pull-up 2 fins | 11.7 / 9.3 / 8.6 | 0.390 / 0.263 / 0.483 |
  | the same, final PMOS 3 fins | 9.0 / 11.7 / 6.4 | |
  | the same, final PMOS 4 fins | 7.7 / 15.1 / 4.9 | 0.509 / 0.190 / 0.490 (ss_cold 0.419) |
  | final PMOS 4 fins alone | 15.6 / 10.8 / - | |
  | AOI222s supplied from the rails (turn-off tracks V_r) | 5.4 / 10.3 / - | |
  | 2-high complement pull-up, 2 / 2 fins | 27.0 / 10.1 / - | |
  | the same, pull-down 4 fins, final 2:1 | 18.3 / 5.7 / - | |
  | 2-high pull-up with the consensus stack split in two halves of opposite order, 2 / 2 fins | 18.2 / 7.4 / - | |
  | the same on the rails | 2.8 / 6.1 / - | 0.000 / 0.274 / - |
  | the same on the rails, pull-down 4 fins | 4.1 / 8.7 / - | |
  | as kept, final PMOS 4 fins | - | 0.490 / 0.296 / - |
  | as kept, the N side's consensus stacks in the opposite order | - | 0.440 / 0.316 / - |
  | as kept | 13.4 / 3.6 / - | 0.447 / 0.317 / 0.506 |

  A large skew (turn-on far ahead) overlaps the legs for 30-50 ps at ss_hot, where the 3-high pull-up
  is slowest: the classes spread again the other way (0-1 at -9.4 ps) and the outer eyes close to 0.19
  UI. The AOI222s on the rails make the turn-off track V_r, but at ff_cold their rise from V_rn = 0.37 V
  is so slow that the step's post-cursor grows from 17 to 27 mV and the eye shuts (0.000 UI), though the
  classes' spread at the pads is 2.8 ps. The pads' spread and the model's eye do not rank the variants
  alike: the model bench's eye with the delays is the judge.
- With the swing trim emulated (sreg's m_ext per corner, beta 0.7) the former leg (7 kOhm, 9 and 3
  fins) had its pull-up zout at 45.76..55.53 Ohm and its pull-down at up to 54.76: the pull-up replica
  did not follow the slope (Replica regulator, below), and the leg's gain from V_s to the receiver ran
  0.67 (ff_cold) .. 0.93 (ss_hot) with the rails at 50 Ohm (leg_sweep, --leg 7000 9 3). Tried: a larger
  resistor share (leg_sweep, shares 50..75 %): it narrows the gain's spread only from 1.39 to 1.29 at 75 %,
  since the pull-up at ff_cold runs below threshold at any share (the fins that hold V_rp under its
  ceiling at ss are two to three times too strong there), and it costs gate charge (3.5 times from 55 to
  70 %). Kept: 55 % with 8 and 4 fins; the zout is the replicas' (rreg).
- Not kept: 70 % (8.4 kOhm) with 28 and 6 fins, the fewest with 30 mV under VDD - 60 mV at the rails of
  50 Ohm. With rreg's own copies (rreg_dc, ideal ib_r) both rails pinned at VDD at ss_hot, codes 0 and 8:
  rreg's copies run 6.5 % high there, and the FET, 14 % of the leg at ss, must take all of it. Then 70 %
  with 40 and 10 fins (sized with the replica current 7 % high): rreg's offset of -1.9 mV on its pull-up
  replica at ss_hot moved V_rp 96 mV above the exact copies' (rail_headroom, real 0.598 V against exact
  0.502 V at code 8), 7 mV from its ceiling. Fix: the fins sized for the rails with the replica current
  7 % high (leg_sweep's e7 rails), and a share at which the FET keeps a third of the leg at ss.
- Not kept: 65 % (7.8 kOhm) with 20 and 6 fins, which held every rail (rail_headroom: 72 mV at least,
  24 mV between rreg's copies and exact ones at ss_hot). The model bench with the trim emulated lost eye:
  at tt (m_ext 134) eye width 0.289 UI against 0.421 for the former leg (m_ext 136), the model's eyes
  38.8 / 29.2 / 35.7 mV against 42.0 / 34.9 / 38.9, the six edge-class delays spread 20.6 ps against 15.0;
  at ff_cold 0.169 UI against 0.325, middle eye 11.9 mV against 30.9. Cause: the larger FETs run nearer
  threshold and conduct only near the top of their gate edges, later and by transition class. Predrivers
  1.5 times larger gave 0.321 UI at tt; x's wire loads at 0.15 fF a group instead of a unit gave 0.294
  UI. The same split replicas on the former leg gave 0.404 UI and eyes 41.7 / 34.8 / 38.8 mV. Fix: 55 %
  with 8 and 4 fins: 0.400 UI at tt and 0.318 at ff_cold (Datasheet, Driver).
- The predrivers' pull-down gates rose 10-12 ps slower at ss with the 4-fin legs on the former md: V_rn
  falls from 0.56 to 0.43 V at ss_hot, and the final inverter's PMOS sits on it (gate_edges). Fix: md
  about 1.75 times the former (k/4.5); each group's edges within +1.0 / -2.7 ps of the former at ss_hot
  and ss_cold.
- Simulator, leg_sweep: a gate sweep from 1.3 V down put the split replica's drain at 256 kV (a branch
  of the model far outside its range) and its ratio at 0.24 in one case. Fix: the sweeps run from 0.75 V
  (above every rail's ceiling) down to 0.2 V.
- Simulator, leg_sweep: at -40 C an operating point of the outer-level legs ended source stepping on a
  wrong solution without an error (gain 0.046 against 0.93; the trim's next V_s then left the gate sweep).
  Cause: nodes behind FETs held off at 0 V (the gate-charge devices) at -40 C. Fix: rshunt 1e12 (0.3 pA
  against the legs' microamps); the runner also fails a gain outside 0.3..1.
- Simulator, leg_sweep: the gate-charge transient ended "timestep too small" at 2 fs with the pad held by
  1 H and loaded by 1 F in series with 5.4 kOhm for the ac (trapezoidal at one size, Gear at another).
  Fix: each pad at V_s/2 through 5.4 kOhm from a bench source set from the leg's mid-level current.
- Simulator, txdrv_gates: the rails set by a gate sweep of unit legs inside the whole-driver deck took 20
  CPU-min at ss_hot (the whole driver solved at every point) and found no operating point at ss_cold. Fix:
  the rails from leg_sweep at the corner (benches/gate_edges.py), and a transient from charged rails and
  ramped supplies. Edges measured from a fixed start time straddled an edge in progress (-450 ps). Fix:
  each edge from its 80 % (20 %) crossing, both crossings taken from 50 ps before it; the runner fails an
  edge outside 0..100 ps.
- Open: without the swing trim (committed sreg, m_ext 142, beta 0.8) the swing at the receiver is 280.7
  mVppd at ss_hot and 213.0 at ff_cold (model bench on commit 1293cd3), against 264.6 and 220.7 before:
  the output impedance is now centred at every corner, so the legs' gain spread (1.39) shows in full.
  The swing trim (sreg) covers it: 246.5..252.0 mVppd at the four corners with the trim emulated.

- Open, not kept: the wire loads counted per net (a net that leaves its cell or spans a multiplied
  group carries 0.15 fF for each transistor instance it reaches, m counted; a flattening checker of
  every Cw_ line against its count) were built and run (commits 61a2989 to 52d8827, schematic). With
  the loads alone the edges slowed and spread (the six edge-class delays 25.2 ps apart at tt) and the
  eye width fell to 0.2083 UI at tt and 0 at ff_cold (model). The predrivers' final inverters to 6 P /
  2 N fins a unit (3 / 1), their AOI222 to 8 N / 4 P and drvin's inverters doubled brought the spread
  to 9.3 ps and the width to 0.4126 / 0.3485 UI at tt / ff_cold, with 0 errors in 254 bits, but: the
  lane's model_agreement read 27.37 % at tt (limit 20; cause not found: the loads of the clocks and
  the data path back at 0.15 fF gave 26.12 %, the rails' ripple and txdrv's input wire were ruled
  out); the model bench's static level solve did not settle at ss_hot (it does with txdrv's and
  predrv's loads back at 0.15 fF); rreg's outer V_rn loop fell to 43.1 deg at ff_cold code 8 and 11.5
  deg at code 15 in data mode (rreg's own counted loads, 34.2 deg alone, and V_rn's data load, 96.6 ->
  215 uA); and the energy rose from 0.1066 to 0.1449 pJ/b at tt (data path 0.0179 -> 0.0475, clocks
  0.0035 -> 0.0067). The largest counted loads: rreg's bias line pb 301.7 fF (2011 instances), V_s
  231.6 fF, ib_r 167.9 fF, the main legs' gate nets mm_pu and mm_nu 14.4 fF (64 leg gates and 32
  predriver), q0 and q2 11.7 fF, sclk 9.9 fF. The circuits keep one 0.15 fF a net between blocks
  until the driver's predrivers, their energy and rreg's compensation are redesigned for these loads.
## Lane (benches/lane.py, circuits/tx_lane.sp)

- The lane's own operating point (with .ic on the regulators) had not converged after 15 minutes. Fix:
  no operating point of the whole lane: the transient starts with uic from the regulators' data-mode
  operating point, every other node at 0, settled during reset and warm-up.
- 16 kit flops launching the data into mux84 added ~400 devices and ~10 % of the run time. Fix: the
  logic's data come from PWL sources through 100 Ohm into kit inverters, changing 2 UI after a ck0 rise
  (100 ps after sclk's rise at tt: mid-way in mux84's capture window at every corner's sclk delay).
- The default 1 ps largest step gave 342 points in 300 ps; 2 ps gives 195 with the same accuracy target
  (reltol 1e-3, abstol 100 pA). Run time 0.25 s a point (load 70 %, factor 20 %).
- The middle eye was 28.4 mV at tt against 30 mV with de-emphasis off (the outer two 31.5 and 36.3 mV):
  the channel's post-cursor closes it. Fix: the lane runs de-emphasis 1/24: 41.3 / 34.6 / 37.9 mV, 0 errors.
- The lane's VDD current over the counted bits (2.1 mA) was below the sum of the block figures. Each
  supply group now has its own VDD pin and bench source (lane run tt_b): sreg 0.0403, rreg 0.0013, clocks
  0.0035, data path 0.0155 pJ/b, summing to the total 0.0606 pJ/b. rreg drew 0.05-0.12 mA from VDD while
  counting, against 0.82 mA in its data-mode DC run, and its rails drained at their loads' rate (V_rp
  -3.5, V_rn -2.1 mV over the counted window, 400 pF each). Cause: the transient starts with uic and .ic
  on every node of sreg and rreg, and uic takes every node not listed, the supplies too, as 0 V when it
  sets the capacitors' initial charge, so the capacitors to VDD in the regulators started wrong; nodes
  held only by device capacitance do not keep their .ic at t = 0 with the kit's OSDI BSIM-CMG either (in
  the regulators alone, rreg's ib_r starts at 0.06 V for 0.318, its bias line pb at 0.69 V for 0.41).
  Fix: the supply nets and the bench's nets at the regulators' pins (iref, R_ext, enables, code) are set
  too. Regulators alone: rreg's current dips to 0.08 mA and is back to 0.6 mA after 15 ns (without the
  supplies set it decays to 0.05 mA). Lane at tt (run tt_c, sreg with V_s nominal 0.25/0.845 V): rreg 0.0162
  pJ/b (0.59 mA), V_rp and V_rn drift -0.6 and -1.4 mV, total 0.0834 pJ/b, energy row 0.0878 pJ/b. Also
  fixed: the DC run's V_s load was the mean of two static symbols (1.74 mA) where the driver draws
  1.43-1.50 mA in data mode at tt; the loads now come from a data-mode run of the driver on the
  regulators' rails. The energy row is the total plus the charge the three bypasses give up (C x dV at
  VDD). Open: V_s still falls 4.1 mV over the counted window (sreg's slow loop recovering from the start),
  and rreg is still ~0.2 mA under its DC current; a start that keeps the device-held nodes is needed.
  Closed for the energy row: groups add up to the total within 0.001 % with the bypass charge counted,
  rreg draws 0.59 / 0.70 mA, energy row 0.0878 / 0.0932 pJ/b (lane tt_c / ss_hot_c); rreg's last ~0.2 mA
  (about 7 % of the row) stays open (doc/design_review.rst, R1).
- The middle eye at ff_cold is 27.4 mV (lower 35.5, upper 32.6 mV; 0 errors in 254 bits; lane run
  ff_cold_b): the levels span 159 mVppd at the slicing phase against 177 at tt. Cause, as far as the
  block runs show: at ff_cold the pull-up leg runs near threshold at mid-level (46 Ohm with rreg's chord,
  Driver above) and the swing is compressed. Open: a driver or rreg fix (more pull-up overdrive).
  Closed for the row by sreg's higher nominal V_s: middle eye 33.2 mV at ff_cold (lower 40.2, upper 37.8,
  0 errors in 254 bits; the lane at commit 6be7743 with the trained codes, schematic).
- The model's eyes were 5-26 % above the lane's: worst 14.1 % at tt (signoff sim, commit 281380c),
  23.9 % at ss_cold and 25.9 % at ff_cold (the lane at commit 6be7743), over model_agreement's 20 %.
  Fix: the fold centred (ss_cold), then the model's edges delayed by transition (Model bench): 6.41 /
  13.28 / 4.85 / 11.40 % at tt, ss_hot, ss_cold, ff_cold in CI's run of commit 12728af (F15).
- With every wire load doubled (wscale 2) the middle eye at ff_cold is 28.95 mV against 30 (lower
  38.11, upper 34.95 mV; 0 errors in 254 bits), from 40.27 / 33.31 / 37.81 mV at wscale 1; at tt the
  eyes fall from 43.95 / 39.85 / 43.82 to 42.75 / 35.59 / 38.84 mV (0 errors). The static rows (swing,
  zout, rlm) do not move; energy rises 3 %, the hand-off margin falls 2-4 % (0.820 to 0.787 UI at tt);
  at tt training finds trim_up 1 for 0 and takes 5.72 us for 4.48. The model's worst error against the
  transistors stays within its row (6.41 -> 9.97 % at tt, 11.40 -> 10.71 % at ff_cold). Runs tt_w1,
  tt_w2 (commit 12728af), ff_cold_w1, ff_cold_w2 (commit 016efda, the same circuits and benches), `make
  wireload`, schematic, doc/wireload.md; the trial before (commits 224aca6, 449672b, with the model of
  then) gave the same transistor eyes. Cause: open; the transistor eyes lose 1.2-5.0 mV where the
  model's step (the driver's, pads' and channel's doubled loads; UI widths from mux41's block run) loses
  1.8-4.7 mV at de-emphasis 0 (model bench), so part of the loss lies in the data path ahead of the
  driver (edges and ISI of nets of 1-2 fin gates, where 0.15 fF is a large part of the load). Not fixed
  in this release: the data path's or the predrivers' drive against doubled wire loads (F19).
- Into data from a held symbol and from electrical idle (runs static and idle, commit 72fa6d2, tt,
  schematic, doc/idle_to_data.md: a trial of `make idle-to-data`): 0 errors in 254 bits after either
  step, eyes 44.87 / 38.05 / 42.96 and 43.56 / 38.69 / 43.14 mV (39.85 mV middle from the data start).
  The rails do not recover within the 11.7 ns from the step to the window's end. V_rp and V_rn fall
  steadily after either step (3.5-3.6 and 2.2 mV, their lowest at the window's last point, so these
  droops are lower bounds): at 0.30 and 0.19 mV/ns against 0.35 and 0.20 mV/ns for the whole
  data-mode load (140 and 78 uA) out of the 400 pF bypass, so rreg takes up 15 % of the new load on
  V_rp and about none on V_rn in that time. From idle V_s falls 13.5 mV (from 303.5 to about 289.5 mV
  within 40 UI of idle's release, -4.6 %) and stays there (mean 290.3 mV over the counted window, 297.3
  after the static start): sreg's inner loop's load regulation for a step of 1.0 mA, and its outer loop
  does not act within the run. From the held symbol V_s moves less than its own start: it was still
  falling 1.4 mV in the 16 UI before the step (an 80-symbol hold does not settle sreg's outer loop from
  the lane's start), and most of its 5.0 mV droop is that fall. Open: how far V_rp and V_rn fall
  before rreg catches them, and when V_s comes back, need a longer run after the step (the rails' slope
  gives some tens of ns); the swing and level rows after a step are not measured.
- The energy check against DC (each group with its rails' bypass charge against its block's DC current
  at the lane's mean loads, 5 %) failed rreg at both corners run: at tt 0.02560 pJ/b against 0.02833
  (-9.65 %), at ff_cold 0.03015 against 0.03239 (-6.93 %); sreg +1.54 % and +1.44 %, the trim group
  within its 0.1 uA (runs energy_lane_tt and energy_lane_ff_cold, commit 8f7cdec, schematic). Adding
  the bypass charge does not close the gap. Cause: rreg was not at its operating point while counting.
  Its supply current, averaged over 16 UI, rose through the whole run, 0.21 mA over the first 16 UI,
  0.71 at 5 ns, 0.86 at 10 ns, 0.90 at 12.5 ns, against 1.04 mA at DC (tt), and V_rn fell 2.35 mV over
  the counted window. The regulators alone, started the lane's way (uic, .ic on every node of sreg
  and rreg), draw 394 mA from rreg's supply and -550 mA from sreg's at t = 0 (nodes held by .ic read
  -0.19 V for 0.62 V and 0.72 V for 0.38 V at the first point). Under uic the kit's OSDI devices
  start with their internal nodes (name#di) at 0 V; .ic does not reach those nodes ("IC on
  non-existent node"), and the jump of the devices' charges at the first step kicks every
  high-impedance node of rreg's loops, which take tens of ns to recover. This is the ~0.2 mA that
  R1 left open. Fix: the lane starts from an operating point in which .ic holds every node of the deck
  (the regulators' and the trim cells' at their DC values, every other node at 0 V as uic took them;
  a 2 fs run lists the nodes), so the operating point solves only the devices' internal nodes: a 0.4 ns
  trial of the tt deck starts rreg at 1.025 mA and holds its bias nodes to their DC values. The lane
  at tt then (run energy_lane2_tt, commit e15c6f8): sreg -0.05 %, rreg -2.07 %, trim group 0.0234 uA
  against 0.0234 uA at DC; the rails drift 0.011 / -0.047 / 0.011 mV (V_s / V_rp / V_rn) over the
  counted window against -2.07 / -0.46 / -2.35 before, the bypass charge is under 0.0001 pJ/b, and the
  energy row reads 0.1094 pJ/b against 0.1066 (rreg 0.0277 against 0.0225 pJ/b); eyes 48.42 / 44.48 /
  48.92 mV, 0 errors in 254 bits.

- The energy check's DC deck (the regulators with the trim cells at the lane's mean loads) did not
  solve at ss_cold: each group's supply current as a controlled source's voltage (hsense, 1 V an
  ampere) left Newton unsolved from 0 V through every retry of regop (more than 15 CPU-min; a by-hand
  run without the controlled sources solved in 36 CPU-s), and neither the lane's own operating point
  as a start (.nodeset) nor source stepping at once solved it (run chk_lane_ss_cold on commit d3a5cc1,
  schematic). Fix: the deck carries no controlled source; regop keeps the sources' currents of the
  sweep's raw file where asked (i(vg_<group>)), and the deck takes ngspice's own stepping from 0 V.
## Data path (circuits/mux84.sp, retime.sp, mux41.sp)

- At ss_cold and ff_cold, decks with kit cells had no transient operating point (gmin and source
  stepping failed at the kit buffers' input nodes); abstol 100 pA and KLU did not cure it at ff_cold.
  Fix: block benches start from zero (uic) with abstol 100 pA and measure after 1.1 ns.
- mux41's output had a 3.7 % duty error at tt: p_k stays high ~6 ps into the next window, and a 2-fin
  PMOS stack pulled the shared node up against the overlapping lane slower than the NMOS pulled it
  down. Fix: 3-fin PMOS stacks and 3 PMOS fins in the phase splitter: -0.44 % at tt, within 1.24 % at
  every corner.
- The block benches' set-up criterion (a 10 % push-out of clock-to-q) was below one time step for a
  10 ps clock-to-q, and measuring against the mean of both edges failed every rising-data test at
  ss_hot. Fix: each data polarity against its own clock-to-q, push-out 10 % and at least 3 ps.
- Open: the retime flops' worst set-up margin is 0.19 UI at ss_hot (the 1-UI re-launches; datapath_chain
  with mux41's 4-fin select stacks); a 2-fin master stage would widen it.
- The crossed-corner runs (benches/crossed.py) found mux41's duty error at -1.7 to -3.9 % at the six
  crossings, and a rerun of the locked corners gave -2.5 % at tt and -4.5 % at ss_hot (UI width error
  3.9 and 7.0 ps), not the -0.44 % recorded above. Cause: q rises through the 2-fin NMOS select stack,
  which pulls z down against the previous lane's 3-fin PMOS stack while their windows overlap, so q
  rose 3.9 ps later than it fell at tt. Fix: NMOS select stacks 2 -> 4 fins: duty -0.89..+0.43 % and
  UI width error <= 1.39 ps at the four locked corners and the six crossings, edges unchanged (14.9 ps
  at tt, 23.9 ps at ss_hot); p_k carries 4 gate fins an instance instead of 2 (mux41_edge, schematic).

- retime's master PMOS on the clock (Nmp2) was written with a fifth terminal, vdd, which the kit's
  FinFET model takes as its thermal node. Found by reading the netlist while building the mismatch bench.
  Fix: four terminals, as every other device. No lane figure was rerun for it alone; CI's release run
  carries it.

## Swing regulator (circuits/sreg.sp)

- V_ref read 2.3 % high at tt and 6 % at ss_hot. Cause: the diode-connected PMOS master sat at a lower
  drain voltage than its copies, and drain-voltage sensitivity in weak inversion skewed the mirror.
  Fix: a common-gate device holds the master's drain at V_ref, from a replica on rext.
- No DC operating point at ss_cold with a 4608-fin pass device (mis-pivoting). Fix: 2304 fins, and
  `.option pivrel=0.1 gmin=1e-13` in the block decks; convergence is still fragile.
- V_s 12 % low and rdy low at ss_hot: the amplifier's 2304-fin second-stage NMOS leaked more at 125 C
  than its 2.9 uA load. Fix: a current-mirror amplifier with a source follower, every device at a
  current density above the leakage.
- 40 deg phase margin at 98 MHz: the common-gate device's gate node was not quiet. Fix: 1 pF on it and
  a stronger follower: 77 deg at 232 MHz; the load-step deviation fell from -3.6 % to -1.55 %.
- V_s overshot to 0.43 V at start-up and rdy glitched as en rose: the amplifier's output held stale
  charge while disabled and the comparator outputs floated. Fix: both pulled to a known state while en is low.
- V_ref and start-up took over 1 us (5 pF on the PMOS bias line). Fix: 0.5 pF.
- Code-dependent amplifier offset (+2 % at code 0, tt): the output-side copies see other drain voltages
  than their diodes. Mitigated only.
- Open: V_s +5.1 % at ss_hot code 0 with rdy at 0.47 V (sreg_dc, datasheet run D; +5.2 % and 0.40 V in
  the data-mode run A), on a slope over the codes: +5.1 / -0.15 / -2.97 % at codes 0 / 8 / 15. Two
  causes. At 125 C the input pair runs with its source under its gate (tail 0.127 V, inputs 0.149 V at
  code 0) and its drains on the N diodes at 0.09 V: 35 mV, one U_T, across it. And the output branch's N
  copy (N_l6, drain at oa) sees oa follow V_s and the code (0.25..0.45 V) while its twin N_l4 sits at the
  P diode's 0.37 V, an offset that A's low gain at 125 C does not hide. Tried on sreg_dc at ss_hot, not
  kept: load degeneration 16 -> 8 kOhm: +3.3 / -0.95 / -4.7 %; none: +1.2 / -6.1 / -10.8 %; load fins x2:
  +3.7 / -0.97 / -4.9 %; x4: +2.6 / -3.0 / -8.2 %. Lowering the loads' voltage helps code 0 and tilts the
  slope further. Open: the copies' drains want holding (cascodes need about 0.14 V more of oa at 125 C
  than code 0 leaves) or A a second gain stage.
- Open: V_ref -2.6 % at ss_cold (292.1 mV; -0.8 % tt, -0.2 % ss_hot, -0.7 % ff_cold, run D). Cause: the
  N copy N_c (42 units) that feeds the P master runs 1.0, 2.4, 0.8, 0.8 % under N_ref's current at tt,
  ss_cold, ss_hot, ff_cold (its source resistor's drop against N_ref's, at the model bench's regulator
  operating point): its drain sits at the P master's drain (V_ref less N_sw1's drop), 42..109 mV above its
  0.2 V x rscale source resistor (42 mV, 2 U_T, at ss_cold), while N_ref's drain is its own gate, 89..196
  mV up. V_ref - 0.2 V x rscale leaves no room for a cascode on N_c; N_ref's drain held at N_c's by an
  amplifier on the N gate line would fix it. Not built.
- Open: ib_r against V_s / R_ext at code 8 is -0.97 % tt, -0.54 % ss_hot, -0.89 % ss_cold, -1.07 %
  ff_cold, and -1.06..-4.37 % at code 0 (run D). At ss_hot most of it is V_s's own error above (ib_r
  against its V_ref-based value: +0.5 / -0.7 / -1.1 % at codes 0 / 8 / 15); the rest is the DAC's units
  at the ib_r pin (0.31..0.45 V) against P_ext at V_ref. Not attempted.
- Attempt on the three items above, not kept (branch s4-sreg, commits 3866696..188f899, schematic): A as
  a two-stage amplifier (five-transistor first stage, pair 1024 fins at 4.3 nA/fin, into a common-source
  NMOS whose drain a cascode holds at the load diode's voltage; Miller capacitor with a nulling
  resistor; an anti-windup NMOS on the first stage's output; 1 pF from A's output to ground) and NMOS
  unit degeneration 0.2 -> 0.15 V. sreg_dc (run D on that branch): V_s at codes 0 / 8 / 15 within
  +0.95 / +1.41 / +1.26 % at ss_hot (was +5.12 / -0.15 / -2.97 %), rdy high at every corner and code;
  V_ref +0.05 / +1.95 / -1.47 / -0.18 % at tt, ss_hot, ss_cold, ff_cold (ss_cold was -2.6 %); ib_r
  against V_s / R_ext at code 8 within 1 % at every corner (+1.81 % at ss_hot code 0); start-up overshoot
  9.2 / 1.5 / 10.4 / 11.4 % (was 6.7 / 1.4 / 8.0 / 9.2 %); sreg's own current 158.9 against 156.7 uA at
  tt. Not kept: the lane at tt (`signoff sim` lane on commit 188f899) met its rows (0 errors in 254 bits,
  eyes 44.39 / 41.09 / 43.17 mV, energy 0.0875 pJ/b) but did not hold V_s at its operating point: 296.0
  mV at the start, 307.3 mV at 2 ns, then falling about 2 mV/ns to 285.7 mV (ripple 5.07 % against
  1.67 %). The lane starts from saved node voltages, and the amplifier's nodes with no grounded
  capacitor are solved afresh at the first step; A then slews its output into 1 pF at its own current.
  Open: the Miller and output capacitors resized together, or the lane's start holding the
  regulators' inner nodes, then a lane run at each corner. V_s at ss_hot code 0 (+5.1 %), V_ref at
  ss_cold (-2.6 %) and ib_r at ff_cold code 8 (-1.07 %) stay open in the committed sreg; sreg's current was
  not cut (three cuts tried on that branch's sreg_dc: comparator tails 3 -> 2 units with the follower bias
  halved left rdy at 0.43 V at ss_hot code 0; the follower bias halved alone raised the start-up
  overshoot to 10.8 % at ff_cold; A's tail 24 -> 16 units lost the operating point at tt).
- The nominal V_s assumed a channel DC gain of 0.97 (the channel's own .ac run gives 0.9565) and a 50 Ohm
  Thevenin source, which does not hold: with V_s = 250 mV / 0.9565 = 261.1 mV (m_ext 161) a static run of
  the committed driver, pads, channel and receiver at rreg's rails gave 223.9 mVppd at the receiver at tt
  (220.5 with the pull-up replica change below). At the outer symbol the pull-up's V/I is 76.6 Ohm (Vsd
  86 mV, its source at the pad) and the pull-down's 47.4 Ohm: the levels are compressed against a 50 Ohm
  source. Fix: vs_nom = 250 mV / 0.845 (the static gain of that run), m_ext 142, and beta 0.9 -> 0.8 so
  that tap 15 (1.2 x nominal) stays under V_ref with A's inputs where they were: 245.3 mVppd at tt, 239.8
  after the replica changes below (datasheet, Regulators).
  Cost: at ss_cold, code 15 with the inner symbol's load (3.2 mA) the pass device runs out of headroom
  (N_m1's Vds 3.5 mV, V_s 1 % under its V_ref-defined value), and rreg's ib_r pin reaches 0.447 V there.
- Open: the swing at code 8 spans 220.7 (ff_cold) to 264.6 mVppd (ss_hot), under the row's 225 at
  ff_cold and 44 of its 50 mV wide (model bench at commit 6be7743; sreg_swing, datasheet run I, at
  81e960d: 239.7, 264.7, 236.4, 220.7 at tt, ss_hot, ss_cold, ff_cold). Attempts 1 and 2 are the two
  nominals above. Decomposition (run I): V_s holds (288.0..296.1 mV; its -2.6 % at ss_cold is V_ref's,
  above) while the driver's static gain from V_s to the receiver runs 0.747..0.894. The pull-down's V/I
  at the outer level stays 42.5..49.2 Ohm; the pull-up's runs 66.3 (ss_hot), 85.4 (ss_cold), 89.9 (tt),
  116.1 Ohm (ff_cold). There the pull-up is a source follower near threshold (ff_cold: Vgs 0.25 V, Vds
  96 mV) with its gate on the V_rp that rreg sets for the slope at mid-level; rreg cannot hold this V/I
  as well, since the pull-up's zout (46.3..54.5 Ohm over codes and corners) has no room left. Attempt 3,
  the nominal moved to the middle of the corners, measured and not kept. V_s and ib_r move together with
  m_ext; 142 -> 138 (+2.8 %, the model bench's regulator operating point and static solve on a copy of
  sreg) moved the swing +2.4 % at ff_cold and +2.3 % at ss_hot (225.9, 270.7 mVppd). With m_ext 137 (V_s
  306.6 mV; benches/model.py by hand at the four corners on that sreg, schematic) the swing is 247.0
  (tt), 272.2 (ss_hot), 242.5 (ss_cold), 227.3 mVppd (ff_cold): inside the row by 2.3 mV at its nearest,
  but the pull-down's zout at ss_cold code 15 rises from 54.5 to 55.08 Ohm, over the zout row (the
  pull-down replica's chord-to-slope ratio moves with V_s); rlm 0.985..0.989, training 4.7..8.2 us, ready
  times unchanged. m_ext 138 leaves 0.9 mV of swing at ff_cold and, interpolated, about 0.05 Ohm of
  zout at ss_cold; 139 would miss the swing (about 224.7 mVppd on the same slope). The nominal has no
  room: the swing at ff_cold and the zout at ss_cold code 15 bound it from both sides, and 5 mV at both
  ends of the swing needs ss_hot / ff_cold under 270 / 230 = 1.174 against 1.199. What holds the swing at every corner is V_s, with ib_r in proportion
  so that rreg keeps zout, regulated against a replica of the output stage at the outer level: 4 unit
  legs a side on V_rp and V_rn into 54 x 109.1 Ohm give the receiver's level within 0.04 % at the four
  corners (run I; 22.2 uA from V_s at tt). With the corner's rscale in that load the replica reads 4.8 %
  high at rscale 1.1 and 4.9 % low at 0.9, so the loop's target must scale as rscale^0.48 (about half
  from a tap of V_ref, half from a unit current in an on-chip resistor) and must not move with the
  correction (V_ref stays iref x R_ext, the correction acts after it). Such a loop lifts V_s by about
  6 % at ss_cold (to 305 mV at code 8), where attempt 3 moved the pull-down's zout at code 15 by +0.58
  Ohm for +3.5 %: rreg's pull-down ratio has to make room there, with V_rn at ss_hot (67 mV under VDD)
  bounding it from the other side. Not built: sreg has no V_rp or V_rn input.
- Attempt 4, met on the model bench and not kept (branch s4-rreg, commit 84b250d, schematic). rreg's bias
  rebuilt (self-cascoded mirrors, N mirror 4096 fins a side, copy ratios k_n 273/128 and k_p 224/128,
  20 MOhm bleeds on the self-cascodes' inner nodes), its replicas >= 100 unit fins (pull-down 5 units of
  5 x 5 FETs, 375 fins; pull-up 4 units of 2 x 2, 144 fins: D7), and the nominal moved to the middle of
  the corners (vs_nom 250 mV / 0.816, m_ext 137). Model bench at the four corners: swing 247.6 (tt),
  269.3 (ss_hot), 245.7 (ss_cold), 229.2 mVppd (ff_cold); zout 45.7..54.4 Ohm over codes 0, 8, 15 (the
  pull-down at ss_cold code 15 53.2 Ohm, where attempt 3 stopped at 55.08); rlm 0.985..0.990; rreg's DC
  current 527 against 735 uA at tt. Not kept, for what it broke elsewhere:
  - the mismatch bench on it (main's commit with the branch merged, run integ/mismatch, schematic) found
    no regulator operating point at seed 4 ("trouble with node iref", gmin and source stepping failed at
    25 C), so the bench fails where the committed rreg gives all eight samples; seeds 1..3, 5, 6 gave
    swing 244.5..251.0 mVppd and zout 50.0..53.0 Ohm;
  - the lane at tt (`signoff sim` lane on 84b250d) counted 0.1003 pJ/b against 0.0865: while counting,
    V_rn rose 34.1 mV and V_rp 9.2 mV, the rails' bypasses recharging (the lane starts from regop's
    operating point by .ic, and the new bias's inner nodes, held only by device capacitance, restart);
    0 errors in 254 bits, eyes 47.27 / 44.92 / 47.24 mV;
  - the faulted copy of rreg_pullup_copy_ratio has no DC operating point at ss_cold code 8 and ff_cold
    code 15, so its zout would be judged at tt and ss_hot alone;
  - the pull-up's zout has 0.7 Ohm of room at both ends (45.69 at ff_cold code 15, 54.35 at ss_cold
    code 0), under the 1.5 Ohm the mismatch spread wants, and V_rn at ss_hot code 15 sits 58.5 mV under
    VDD against the budget's 60.
  Open, in this order: the regulators' DC solve robust to the self-cascodes (a start value for their
  inner nodes), the lane's start holding rreg's inner nodes (a check of them at t = 0 against the .ic),
  then the mismatch bench and the lane at the four corners on it.
- Attempt 5, the swing trimmed at the pads (sreg's fine code, the logic's swing trim against sreg's V_ref
  tap; doc/architecture.md). First emulated on commit b82efd9 with m_ext set per corner (136, 150, 134,
  125) and beta 0.7, so that V_s and ib_r move together as the fine code moves them (model bench,
  schematic): swing 248.5 / 253.2 / 246.3 / 245.3 mVppd at tt / ss_hot / ss_cold / ff_cold, but the
  pull-up's zout then spans 45.76 (ff_cold, code 15) .. 55.53 Ohm (ss_hot, code 0, over 55) and the
  pull-down reaches 54.76 at ss_cold code 15: with V_s moved per corner, the pull-up replica's chord over
  [0, V_s] no longer follows the leg's slope at mid-level. Built (fine code in sreg, tap in sacmp, swing
  trim in tx_seq, the benches on the trained codes), the model bench at tt and ff_cold (commit 8be61df,
  `signoff sim ... model`, schematic) gives swing 246.6 mVppd at tt (swing_fine 0) and 247.5 at ff_cold
  (swing_fine 11, after the second correction: the first code, 10, left the pads' span 1.39 steps short,
  the driver's gain falling as V_s rises), and the mismatch bench 241.6..258.1 mVppd over seeds 1..8
  (swing_fine 0..+6); zout is unchanged in kind (45.76 Ohm at ff_cold code 15): the legs and replicas
  follow (Driver).
- The regulators' data-mode DC run (sreg and rreg with their loads as resistors) had no operating point at
  ss_cold, and at ff_cold once m_ext changed: gmin stepping, source stepping and the transient operating
  point end with every node NaN. Each regulator alone converges, and so do both with rreg's V_s input fed
  from a bench source; no single part is to blame (moving rreg's outer amplifier and divider off V_s
  cures it, either alone does not). `pivrel=0.1 gmin=1e-13`, `abstol=1e-10`, `nodedamping`, `noopiter`,
  nodesets and a clamp on iref did not cure it at both cold corners. Fix: continuation in temperature,
  `dc temp 25 T 5` (T the corner's temperature; the point at 25 C converges, each next one starts from
  the last): all four corners at codes 0, 8 and 15, 6-21 CPU-s a run, the same figures as op where op
  converges.
- Transients of the regulators stopped ("timestep too small", every node NaN after a failed Newton step)
  when a CMOS gate switched from a slowly moving input: rdy rising at the end of start-up, at largest
  steps from 2 down to 0.1 ns. Cause: ngspice limits the step by charge truncation error with chgtol =
  10 fC, a hundred times the charge on a 0.15 fF net, so the step stays at its largest while a gate's
  output accelerates; one step then spans the transition, Newton diverges (the kit's BSIM-CMG has no
  voltage limiting), and the retries at shorter steps restart from the diverged iterate. Two hand inverters
  fed by a 100 ns ramp fail the same way. itl4, reltol, gmin, rshunt, cshunt, KLU and trap do not cure it;
  50 ps steps do, at 6 ms a point. Fix (benches/blocks/reg_settle.sp): `abstol=1e-12 chgtol=1e-19
  trtol=1`, so the error control follows the wire-loaded nets; sreg alone at 2 ns largest step from
  3.2 to 4.9 CPU-s, both regulators 8 us in 24-37 CPU-s a corner.
- The fine swing code (swing_fine, f = -16..+15: V_s and ib_r x (1 + f/100)), built on the ladder's top
  (a string of 32 nodes and a five-level mux from rext, so every tap scales by (84 + k)/100, k = f + 16)
  with ib_r's DAC on a second bias line, the nominal at code 8 moved to 306.7 mV (m_ext 137) and beta to
  0.7 so that tap 15 at f = +15 fits under V_ref. The nominal and the fine range come from the swing trim
  emulated on the model bench (commit b82efd9, sreg's m_ext set per corner with beta 0.7, so that V_s and
  ib_r move together): m_ext 136, 150, 134, 125 at tt, ss_hot, ss_cold, ff_cold (V_s at code 8 307.0,
  282.3, 304.4, 334.2 mV) put the swing at 248.5, 253.2, 246.3, 245.3 mVppd, while the pull-up's zout
  spans 45.76 (ff_cold, code 15) .. 55.53 Ohm (ss_hot, code 0) and the pull-down's reaches 54.76 (ss_cold,
  code 15): rreg's pull-up replica does not follow the leg's slope as V_s and the corner move (rreg, not
  sreg). What the fine code met on the way (commit 9687213, schematic):
  - A ran out of range over the wider span (V_s 0.15..0.42 V, A's inputs 0.11..0.30 V, where the codes
    alone spanned 0.14..0.28 V). benches/sreg_fine.py at ss_hot with A as it was: V_s +6.15 % at code 0,
    f = 0 (rdy 0.03 V) and +13.0 % at f = -16, the input pair's source 5 mV above its gate and 23 mV
    above its drains at vt = 0.108 V; -5.0 % at code 15, f = 0 and -3.8 % at code 8, f = +15, A's output
    (0.44 V) against its P mirror's source (0.51 V). Tried at ss_hot (fine codes -16, 0, +15, codes 0, 8,
    15), not kept: every mirror device of A stacked two high (+12.1 / +6.7 % at code 0, f = -16 / 0,
    the top end unchanged); the pair 512 fins with the N loads' degeneration 16 -> 6 kOhm (code 0 better,
    -4.8 mV of offset at code 8, f = 0); the pair 1024 fins with the follower 32 fins (rdy low at code 0,
    f = 0); the follower 16 fins (A's output under its N diodes at code 0). Kept: the pair 512 fins
    (its Vsg up n U_T ln 4) and the follower 32 fins (90 nA/fin, A's output 0.04..0.09 V lower): at ss_hot
    +4.56 % at code 0, f = 0 (rdy 0.44 V), -1.70 % at code 15, f = 0, -1.01 % at code 8, f = +15; tt,
    ss_cold and ff_cold within 0.5 % of their earlier figures at code 8. Cost: the pair's sigma_Vt is
    1.33 mV a device (0.66 before). Open: code 0 at ss_hot (rdy low at f <= -8, so a swing write to code 0
    there would wait into reg_timeout with a fine code near the corner's -9), and V_s / ib_r at code 0
    (0.76, 2.92, 0.48 % over f at tt, ss_hot, ff_cold against the 0.3 % aimed at): A's offset follows its
    input and output levels; holding them needs a second gain stage (the attempt above, not kept).
  - At code 15 the pass device runs out of headroom: V_s stops at 343 mV at ss_cold from f = 0 (design
    367.9 mV, N_m1's Vds 2.7 mV), 391 mV at ss_hot and 408 mV at tt at f = +15 (design 423 mV). The
    earlier nominal left 344.7 against 354.9 mV at ss_cold. Not enlarged: a 4608-fin pass device has no
    ss_cold operating point (above). The swing row is at code 8, where the corners' fine codes (about +1,
    -9, +2, +10) leave room; zout at code 15 is judged on the V_s that sreg gives.
  - ib_r's step over f is 2-5 % short of 1 % (ib_r(+15) - ib_r(-16) over ib_r(0) is 0.954..0.983 of 0.31):
    the fine line's master drain, held by N_af at 1 unit of its own line, moves 10 mV with k, and the DAC's
    drain rises with ib_r at rreg's diode. V_s's step is short by a like amount at tt, ss_cold and
    ff_cold, so V_s / ib_r holds within 0.11 % over f at code 8 there. Not changed.
  - Three copies of sreg in one deck (codes 0, 8, 15) found no operating point at ss_cold at f = -16, by op
    or by the temperature sweep ("trouble with node x0.iref" at -35 C), where one copy converges. Fix:
    benches/blocks/sreg_fine.sp holds one copy, its runner one run a code and fine code. sreg_dc (three
    copies, f = 0) lost its op at ff_cold ("trouble with node iref0"): `.option pivrel=0.01` (was 0.1)
    finds it at all four corners; gmin 1e-12 and more gmin or source steps did not.

- The swing trim with the driver's new legs and replicas (Driver: 6.6 kOhm legs, the split pull-up
  replica), model bench at the four corners (commit 03d9d08 with the two fixes below, e2d9a12, `signoff sim ... model`,
  schematic): the driver's static gain from V_s to the receiver at swing_fine 0 runs 0.714 (ff_cold)
  .. 0.938 (ss_hot), wider than the old legs' 0.742 .. 0.894: with the pull-up's slope at mid-level
  held at 50 Ohm by the split replica, its large-signal V/I at the outer level is what moves with the
  corner. The swing row is met at every corner (245.85 / 251.23 / 243.14 / 242.69 mVppd at tt /
  ss_hot / ss_cold / ff_cold), but the trim spends its whole range where the gain is farthest from
  tt: swing_fine -16 at ss_hot and +15 at ff_cold, each with swing_lim set, where 3 codes were to be
  left at each end for mismatch (the mismatch samples are at tt, swing_fine 0..+6). Not met; what
  would give the room: a larger fine step (1.25 %, -20..+18.75 %) in sreg, the logic and the plant, or
  legs whose outer-level V/I follows the corner less.
- Open: sreg's rdy is low where a swing write would train: at ss_hot code 0 (vs_rdy 0.349 V at swing_fine
  0, 0.009 V at -16: the amplifier's offset at 125 C, above) and at ss_cold code 15 with swing_fine +12
  (the pass device's headroom). The logic waits for rdy after the swing trim's step, so training there
  would end in reg_timeout. The trim plant takes the regulators' ready times from reg_settle at code 8
  and does not see it; the model bench now prints vs_rdy and vr_rdy at every code's operating point.
- The regulators' data-mode DC deck lost its 25 C point at code 15 at ss_hot and ss_cold ("trouble with
  node iref": gmin stepping, source stepping and the transient op failed) once the fine code's sreg and
  the new replicas met. Fix: `.option pivrel=0.1` in the deck (benches/lane.py, REG_DC_OPTIONS); on a deck
  that converged before (tt, code 8) the solution is the same to 1 uV. The loop-margin runs then lost the
  same point at ss_cold (held-symbol load at code 8, data load at code 15) with pivrel 0.1, which 0.01
  solves and which fails the ss_hot code-15 deck: benches/regop.py tries a deck that sets pivrel again
  at 0.01, then 0.3, when its sweep fails.
- CI's run of commit 5e56f81 lost the regulators' operating point at ss_cold, code 8, swing_fine +2 (the
  code that training now finds there; +1 before the DAC's floor and VRTAP moved), in the model bench and
  the lane's: pivrel 0.1, 0.01 and 0.3 each ended "trouble with node iref" at the 25 C point, after
  100-150 CPU-s of gmin and source stepping each. By hand on that deck: pivrel 0.001, 0.05 and 0.5
  converge, 0.2 and 0.03 do not; a .nodeset of every node from the same code at swing_fine 0 converges at
  0.1, 0.2 and 0.01 and not at 0.03 or 0.3; KLU converges at 0.1 and 0.01 in 3-4 CPU-s and fails at 0.2,
  0.3 and 0.03 in 18-24 CPU-s. Fix in part (benches/regop.py, attempts()): a regulator deck whose sweep
  fails is tried with KLU at its own pivrel, 0.01 and 0.001, then with the sparse solver at 0.01, 0.3,
  0.001, 0.05 and 0.5. Open: which pivot threshold converges is not a property of the circuit; the cause
  is Newton's start at sreg's iref node (the 60 uA bench reference into its weak-inversion diode), which
  a reference source modelled with its own output impedance, or a start-up path in sreg, would address.
  Closed: the cause is the start of sreg's code complements, not iref's source; a deck at a swing_fine
  other than 0 now starts from the same code's solution at swing_fine 0 with its own codes, and solves
  at the first attempt (Model bench, below).
- reg_settle at ss_cold stopped at 1.49 us ("timestep too small", node iref) with the new replicas at a
  20 ns largest step. Fix: 10 ns (benches/blocks/reg_settle.sp); pivrel does not help a transient.

- Open: on the driver's new legs the held symbol draws 2.66 mA from V_s at ss_cold code 15 (2.01 mA in
  data mode), and sreg's pass device cannot hold V_s there: its outer loop has no gain (|T| 0.04 at
  1 Hz, `python3 benches/loops.py --corners ss_cold --codes 8 15`, commit 5dbcbda), the loop-margin
  runner's one failure in 238 loop gains. Every other loop keeps 52 deg or more.

- Open, not kept: an NMOS source follower between N_m1's drain x and the pass gate (1024 fins at 6.9
  nA/fin on 56 kOhm behind an enable switch, R_x 1.8 kOhm) lifts the cap on the pass device's Vsg (VDD
  - V_s - V_ds(N_m1), 0.175 V at ss_cold, code 15, where 2304 fins need 0.31 V for the held symbol's
  2.66 mA). Built and run (commit 85c3fdd, schematic): V_s at code 15, f = +15 409.2 mV at ss_cold
  (343.3 before), rdy high at every code and fine code there, every sreg loop 56 deg or more (the outer
  loop at ss_cold code 15 held-symbol 77.4 deg at +12, which had no crossover), quiescent current +7
  uA, load-step droop -5.99 mV against -3.75 at tt. Not kept: with V_s now held at code 15, the model
  bench at ss_cold reads zout at code 15 55.44 Ohm pulling up and 58.83 Ohm pulling down, over the 55
  Ohm limit; before, zout there read 48.9..51.9 Ohm only because V_s was clipped near 357 mV. The
  legs and rreg's replicas at V_s near 0.4 V at -40 C (V_rp near its ceiling) have to hold zout first.
- Open, not kept: a larger fine step, for 3 spare swing_fine codes at each end at code 8 (W2), built
  twice through sreg, the logic, the plant and the table, every model-bench row met at the four corners
  (schematic). At 1.25 % of V_s a step (-20..+18.75 %, beta 0.68; commit 9ab9a82) training gave +1 /
  -13 / +1 / +14 at tt / ss_hot / ss_cold / ff_cold: 3 spare at ss_hot, 1 at ff_cold, whose need by hand
  is about +19.6 % (248.58 mVppd at +15). At 1/64 a step (-25..+23.4 %, nominal re-centred to m_ext
  135, beta 0.64; commit 4704a97) it gave 0 / -12 / +1 / +11 with ff_cold's need near +11.5: 3 or more
  spare at every corner, worst-case training 18.68 us, flow slack 0.0743 ns slow. Not kept: the lower
  beta that tap 15 needs under V_ref moves sreg's amplifier down, and vs_rdy at ss_hot code 0 fell from
  0.44 V (beta 0.7) to 0.15 V (0.68) and 0.003 V (0.64), and at tt code 0, f = -16 to 0.056 V (F21);
  beta 0.64 was the one value at which reg_settle at ss_cold solved (0.645, 0.62 and m_ext 136 stopped
  at node iref); and with mismatch (samples 0..+4 at tt) ff_cold would reach +15. The logic's secant
  also fired on comparator noise at the finer step (a threshold of 8 half codes in place of 4 cured it)
  and, where it fires for a driver whose gain rises with V_s, throws the code: its slope should come
  from the two errors (needed - span) at both codes. The fine step goes with sreg's amplifier range
  (F21) and the pass stage (V3), which it moves.
## Logic (rtl/, model/trim_plant.py, benches/logic.py)

- The trim codes dithered by one unit from pass to pass, so a part already trimmed used all four passes
  (logic bench, example table: -2/3, -3/2, -3/3). Cause: the step was the error rounded to the nearest
  trim unit, and a unit is only about three half DAC codes of the measured differential; the DAC's
  quantisation and the comparator's noise moved the error across the half-unit threshold. Fix: a level
  moves only when it is 3/4 of a unit off (step = floor(72 |e| / swing + 1/4)); the nominal case ends
  after three passes.
- The first bench crashed in six of twelve cases: cocotb applies a write after the current step, so a case
  that drove rst_n low still read the previous case's 1 and started its clock model uninitialised. Fix:
  the clock model sets its state before it first reads rst_n.
- The case of a regulator that never reports ready passed None as its ready time, which the plant read
  as "the table's"; the logic trained instead of timing out, and the case's checks failed. Fix: math.inf
  is the ready time of a regulator that never reports ready.
- benches/model.py shadows the package model/ wherever benches/ comes first on sys.path (several tests
  put it there), and cocotb hands that path to the simulator's Python. Fix: the bench, its cases and the
  plant's tests load model/trim_plant.py and benches/rx.py by path.
- On the generated typical table (model/blocks_tt.toml, V_r ready 3.06 us after enable) the case of a
  reset in the middle of training failed: it reset 3 us after release, before the first comparison.
  Fix: the case resets 1 us after the first comparator clock, whatever the regulators' ready time.
- The comparator was clocked once in the period before each search set its DAC, on the previous
  search's inputs; the logic discarded that sample, but it cost a comparison (seen in the training
  trace). Fix: cmp_clk runs only once a search has set its inputs.
- The swing trim's first product, u(c) x tap x a gain constant in a 28-bit accumulator shifted left,
  with a 28-bit restoring divider, took the generic netlist from 3033 to 4172 cells (`make synth`).
  Not kept: the product is now a per-code constant k(c), rounded at elaboration, times the tap in a
  right-shifting accumulator that keeps only the bits the quotient needs, on the divider's 20-bit
  registers (3838 cells).
- The swing trim landed a step low: the nominal case trained to swing_fine 3, 246.9 mVppd at the
  receiver, -1.28 steps from 250, and the V_s +3 % case to 0, -1.25 steps (logic bench, seed 1, on
  the committed table). Cause: a binary search ends on the last DAC code below its input, half a code
  under the level on average; in the differences that make the span it cancels, but the tap is a
  level from 0 V and read 0.4 % low at code 8. Fix: the tap's level takes half a code more (4 of the
  259 eighths in TapZero8); the nominal case trains to 4 (-0.28 steps), the V_s +3 % case to 1.
- After that fix the swing writes to code 15 trained to swing_fine 9, 303.2 mVppd at the receiver,
  +1.16 steps from 300, at seeds 3, 4 and 5 of the comparator's noise. Cause: the DAC's resolution,
  not the sequencer: at code 15 and swing_fine 8 the tap sits at 0.31 V_s, so half a DAC step
  (0.8 V_s / 255) is 0.5 % of it, and with half a step of rounding the code can land more than a step
  off. Not fixed: an 8-bit DAC on V_s cannot resolve the tap better. The bench holds code 8, where the
  swing row is judged, to a step, and codes 0 and 15 to half a step plus the DAC's resolution of tap
  and span there (1.37 steps at code 15, 1.06 at code 0, on the committed table).
- `benches/logic.py --train` on the example table ended "results of cases not asked for:
  swing_writes_nominal". Cause: the cocotb runner turns its list of test names into the pattern
  `.*name$`, so nominal also ran every case whose name ends in nominal. Fix: the bench passes its own
  filter of the exact names.

- With the typical table regenerated on the new legs (model/blocks_tt.toml: vrtap 118.39 mV, the
  lowest pad level at code 8 53.7 mV = 0.176 V_s), the logic bench failed 13 checks. Three causes:
  - the swing at the receiver landed 1.69 steps low in every case: VRTAP held the tap's ideal 119.3 mV
    (0.4 x iref x R_ext) while the typical part's V_ref copy runs 0.8 % under (above, Swing
    regulator). Fix: VRTAP = 118.4 mV, the typical part's tap; the copy's spread over corners and
    mismatch stays in the swing;
  - with +-25 mV of comparator offset the search of the lowest level ended at the DAC's floor (0.1 V_s
    = 30.5 mV against 53.7 - 25 = 28.7 mV): trim_oor where the part should train. Fix: vrefdac's floor
    0.08 V_s (its top stays 0.9 V_s; a step of 0.82/255 V_s), and TapZero8 in tx_seq with it;
  - the worst case (the driver's gain 10 % low, falling 2.5 % over the fine range, regulators ready at
    7.9 us) ended 1.75 steps low after its two corrections: the second step, from the span over its
    own level, came out one code short (2.03 % needed, 1.43 % measured with the DAC's resolution).
    Fix: the second correction by the secant through the two measured spans, step = (needed - span)
    x df1 / (span - span0), so the gain's fall between the two codes is counted; the linear step
    stays where the first moved nothing or the spans moved under 4 half codes.
- Open: the swing trim's second correction by the secant (rtl/tx_seq.sv) takes its slope from the two
  measured spans alone, in DAC codes, and leaves out that the span needed moves with V_s too (the DAC
  runs on V_s). Found on the 1/64 fine step's branch (commit 4704a97, logic bench around the model): in
  a case written by hand with the driver's gain rising 15 % over the fine range the secant passed its
  threshold and training went 7 -> -1 and 7 -> +1, 3-5 steps low; and at that finer step comparator
  noise alone moved the two spans by up to 4 half codes, enough to fire it (gain_low failed at seeds 2
  and 12 until the threshold went to 8). No case of the logic bench takes the secant with a rising
  gain, and by the signs of their span errors the model's corners do not; not run on this commit's 1 %
  step. The fix: the slope from the two errors (needed - span) at both codes.
## Logic flow (flow/, benches/flow.py)

- The first flow run missed set-up by 87 ps at the slow library after clock tree repair, on reg_addr to
  reg_rdata. Cause: that path is combinational, and the first SDC gave the SoC 500 ps of the 1250 ps
  word before the inputs and 625 ps after the outputs, leaving 115 ps less the uncertainty for the
  read. Fix: a third of the word on each side (400 ps), a third for the read; the clean run's worst
  set-up path is still this one, at 56 ps.
- The flow took far longer than its 8-minute aim. Unpadded (43 % and 30 % core utilisation, placement
  density 0.55 and 0.40), the router's pin access took 187-200 CPU-s and ran twice (global and detailed
  routing), and the detailed router's first iteration took 8.7 CPU-min with 770 violations (M1 spacing and
  shorts, M2 end-of-line keep-out), its second about as long (the runs were stopped in the first and
  the second iteration). Cause: pin access among abutting cells, 552 DFFASRHQNx1 flops with their tie cells. Fix in
  part: two sites of padding in global placement and one in detailed placement cut pin access to 33-36 s.
  Open: the detailed router's first two iterations still take 8.2 and 9.8 CPU-min (792 and 53
  violations; 0 after four iterations), so the flow bench takes 1640 CPU-s (27 min) against 8, and its
  fault as much again. A wider padding (four and two sites, 25 % utilisation, fault copy) gave 710
  violations after 7.9 CPU-min in the first iteration: no better.
- The detailed router's cost does not yield to the stock flow's settings. Each attempt below ran in a
  copy of the project with the 22 ps minimum input delay (next item), its first routing iteration timed
  against the final run's (49-53 s of the first 10 %, 5:19 to 60 %, wall, on the shared machine):

  | attempt | synthesised area (um^2) | instances at routing | hold buffers | first iteration | verdict |
  |---|---|---|---|---|---|
  | ABC_AREA = 1 | 486.81 (486.83 without) | 4896 (4788 without) | 352 | stopped at 20 %, 2:04 | no change: flops, adders and tie cells set the area |
  | SKIP_REPAIR_TIE_FANOUT = 1 | 486.81 | 4348 | 360 | stopped at 20 %, 1:57 | rejected: one TIEHIx1 would hold all 553 asynchronous set pins across the core |
  | CORE_UTILIZATION 45, PLACE_DENSITY 0.70, MAX_ROUTING_LAYER M5 | 486.83 | 4683 | 328 | stopped at 70 %, 6:38, 339 violations | no faster: a third less core, same time a cell |
  | ADDER_MAP_FILE empty (adders as gates) | 559.96 | 5258 | 357 | stopped at 10 %, 1:11 | slower: more cells |

  Cause: the router's time goes with the cells it connects (on asap7, M1 pins between M1 and M2 rails),
  not with congestion (global routing peaks at 23 % on M2), the core's area, the upper layers or the
  adder cells. Its default end (64 iterations) is not what costs: the count reaches 0 in four, and the
  first two iterations take 579 and 576 CPU-s of its 1313. The final run (commit 881235e, signoff) takes
  cpu_s 1814 and its fault 1973, no less than before (1640) on a busier machine. Open: within 8 CPU-min
  the router would have about 160 CPU-s, an eighth of its time now; the cells it connects are the
  design's (552 asynchronously reset DFFASRHQNx1 flops, each with its TIEHIx1), not the flow's.
- The flow repairs hold with 458 buffers on 53 endpoints, 9 % of the instances, nearly all at the word
  inputs. Cause: their input delay is 0 at least, counted from wclk at the port, while the logic's flops
  see wclk 100-126 ps later (slow) through its tree. Fix in part: the SoC launches the word inputs from
  wclk flops, so their minimum input delay is a flop's clock-to-q, taken as the kit's fastest (DFFHQNx1,
  SLVT, FF library, least entry of its table: 22.3 ps; LVT 26.0 ps), 22 ps; the maximum stays 400 ps, a
  third of the word, against DFFHQNx1's 90-106 ps at the SS library (40 ps edge, 40 fF). The flow then
  places 363 hold buffers (458 before) on 53 endpoints. Open: the rest of the hold is the logic's own tree
  latency, which only the SoC's word-clock tree latency (not in the specification) would offset.
- The swing trim's second correction by the secant (commit 8b4fd68) missed set-up at the slow library by
  0.81 ns after clock tree repair (CI's flow, setup_slack_slow failed), on sw_q to num_q. Cause: one wclk
  cycle held the span's difference and magnitude, 100 x the span, a 25-bit subtraction and its
  magnitude, a 24 x 6 product and the rounding add. Fix: the error and |span - span0| are registered in
  StSwLoad, their magnitudes and 100 x |span - span0| in StSecAbs, and the product is a shift-add of
  |df1|'s bits in StSecMul (at most six cycles); the swing product's k(c) is taken from its table once,
  into den, rather than each cycle inside the adder's path (it then set the worst path at 12 ps after
  clock tree repair). The flow at tt (commit 5e56f81): setup_slack_slow 0.0305 ns, the worst path
  reg_addr to reg_rdata again.

## Link model (model/pulse.py, model/eye.py, model/budget.py)

- The eye width, read over phases [0, UI), failed on an ideal one-UI pulse: its eye stays open up to the
  closing edge at exactly 1 UI, which that grid leaves out. Fix: the bathtub spans [0, UI] inclusive, the
  jitter's rows reach 8 sigma past both ends, and an eye still open at an end fails rather than reading short.
- A 78.125 ps test pulse drawn on a 0.25 ps grid is 78.0 or 78.25 ps wide; summed into a step it left
  glitches of 0.05 V at each UI multiple, and the statistical eye took 20 cursors that are not there.
  Fix: the step is summed on a grid of width/256, and a pulse record must be the width it is declared.
- The noise, convolved bin by bin (8 sigma, 0.1 mV bins), took most of a 4 s statistical eye. Fix: the
  convolution by FFT; its round-off (about 1e-17 a bin) sits far below the 1e-12 tails, checked against
  the normal integral on a pulse with one known post-cursor.
- With de-emphasis, a post-cursor that w cancels exactly still leaves -w h_1 as a second post-cursor;
  the first test's expected eye left it out. Fix: the test holds the FIR's whole output.
- The eye width at 1e-12 (eye_width) took the linear response, while the same bench fitted six edge
  delays that the superposition (and so model_agreement) used, and its levels were at trims 0 where the
  lane runs the codes found. Shown by the corrected measurement (the statistical eye with the delays as
  deterministic jitter on the levels at the codes found, model bench, schematic step, commit 4fb74ad,
  runs model_tt_a and model_ffc_a against model_tt_base and model_ffc_base at commit b82efd9): tt 0.4060 -> 0.3378 UI,
  ff_cold 0.2798 -> 0.1757 UI, the middle eye the worst at both (it was the outer ones). At ff_cold the
  eye_width row (>= 0.2 UI) was unmet by the honest figure until the predrivers' edges were matched
  (Driver; 0.4471 UI at ff_cold, commit 1b11f47). Cause: the six classes land 15.2 ps apart at
  tt and 15.5 ps at ff_cold (1-0 at -8.9 / -9.9 ps, 1-2 at +6.3 / +4.5, 0-2 at +4.9 / +5.6), the middle
  eye's edges set by the late ones (Driver, the edge classes). Fix of the measurement: model/eye.py;
  of the edges: Driver.
- The first statistical eye with the delays took 24 CPU-s a call on the model bench's tt record (the
  four conditioned states each carried through the nine edges after the sampled symbol, on 1500-1800 bins
  of 1140 rows). Fix: the edges after the sampled symbol are taken once, newest first, and convolved
  with each state's distribution: 4.4 CPU-s, widths equal to 1e-6 UI.
- A test pulse of one pole has a cusp at its peak, which the record's 0.31 ps grid cuts; the thresholds
  (mid-points of the conditional means at the peak's phase) then read 0.13 mV apart between the
  statistical eye and the enumeration, a grid point off. Fix: the enumeration test takes two equal poles
  (a smooth peak) on a grid-aligned edge; thresholds agree to 3 uV, widths to 0.0002 UI.

## Model bench (benches/model.py, model/levels.py)

- The step record ended 1.6 ns after the step 2.4 % short of the static swing (243.16 against 249.41 mV
  at tt, CI's run of commit 7d9f998), and the model took the record's end as the step's final value:
  the channel's skin-effect tail beyond it was counted neither as ISI nor in the levels. Fix: the
  model carries the step on as a 1/sqrt(t) tail to within 0.5 % of the static swing (about 28 ns) and
  counts the tail as ISI (model/pulse.py tail_extended, model/eye.py tail_pdf). First taken edge by
  edge in the statistical eye's recursion, the carried step cost 77 CPU-s at tt against 8, and read
  the width at 0.4777 UI against 0.4936: each of the tail's hundreds of sub-bin edges adds up to
  dv^2/4 of variance in the recursion's linear splits, about 1 mV rms at 0.1 mV bins. Taken as the
  sum of independent symbols on bins of dv/64, the tail costs under a CPU-second and agrees with the
  recursion at fine bins (tests/test_tail.py: within 0.0003 UI at 12.5 uV bins on a test step).
- About 1 mV moved at the receiver 0.2 ns after the inputs' step, before the step could arrive
  (the channel's delay is 0.30 ns), and the model read it as cursors of about +-1 mV at -3 and -2 UI.
  Cause: the start-up. The supplies' ramp launches a wave that returns from the receiver's pads and
  the driver after one round trip of the channel (0.6 ns, so 0.94 ns into the run, 0.14 ns after the
  step at 0.8 ns); the ramp is not a scaled symbol step, so ramp_free_step's superposition leaves it.
  It is not the channel (a step into the ladder alone reaches its far end after 0.28 ns, common or
  differential), nor the time step (0.25 ps moves it by under 0.1 mV), nor the receiver's open
  common mode (a centre-tapped 2 x 50 Ohm termination with 10 pF leaves 0.69 mV at the same place).
  Fix: the model holds the record at its value one UI before the step first reaches 2 % of its
  static swing (benches/model.py causal_step); the bench prints what it held out (step_echo_mv 1.28
  mV at tt). Model bench at tt on the change (signoff sim, schematic): eye_width 0.4951 UI (0.4936
  before), model eyes 42.36 / 38.06 / 38.87 mV (43.03 / 39.13 / 39.36 before).
- The step response's rest level at symbol 0 still crept by 1.2 mV in 0.2 ns a nanosecond after the
  supplies' ramp, and 2.4 mV of start-up stayed in the step after taking out the ramp's differential
  tail. Cause: the ramp from 0 V launches a common-mode wave of about V_s/2 that the receiver leaves
  unterminated (it rings for nanoseconds, and the driver's unequal pull-up and pull-down impedances turn
  it into a differential one), and the channel's skin-effect tail lasts tens of nanoseconds. Fix: the
  ladder starts at rest at the pads' common-mode level (.ic on every channel node), and the ramp's
  differential tail is taken out by superposition (ramp_free_step: S(tau) = v(t_step + tau) - r S(t_step
  + tau), r = L0 / (L3 - L0)); 0.74 mV of start-up remains before the step at tt (step_rest_mv).
- The step run cost 142 CPU-s at tt (ladder channel, 1 ps largest step). Fix: 2 ps and KLU, 48 CPU-s; the
  2 ps run moves the edge by about 1 ps against the 1 ps run and the rest of the record by < 0.5 mV.
- Static states of 0.25 ns failed the settling check on the V_s current, and zout's states of 0.2 ns after
  a change from pull-up to pull-down (the leg gates take about 0.15 ns). Fix: 0.3 ns after a symbol
  change, 0.15 ns after a +-5 mV step of the forced pad.
- At -40 C the regulators' operating point (benches/lane.py's DC deck) failed at code 8 ("timestep too
  small" at iref, then "no simulations run") where code 0 solved. Fix: each code starts from the last
  code's solution (.nodeset on every node of sreg and rreg): code 8 solves at ss_cold and ff_cold. Open:
  at ss_cold code 15 fails from code 8's solution, from code 0's, from no start and from a start
  extrapolated from codes 0 and 8. Closed by regop's temperature sweep (below): the model bench at
  ss_cold solves codes 0, 8 and 15 (V_s 174.1 / 288.0 / 344.7 mV; signoff sim, schematic).
- At ff_cold the static solve stopped ("timestep too small", node vs) on the first change into symbol 2
  at code 0, whatever the order of the states (symbols 1 to 2 or 3 to 2), with 1 or 10 kOhm or kit
  buffers on the inputs, Gear or trapezoidal integration, gmin 1e-10, rshunt 1e10 or abstol 1 nA. Fix: a
  2 ps largest step below 0 C (the levels at ff_cold on rails of an earlier regulator run: 152 CPU-s,
  twice the 5 ps run's cost).
- After rreg's latest change the regulators' operating point failed at ff_cold at code 0 and, with
  no start, at code 8 (98 CPU-s a failed attempt), so ss_cold and ff_cold printed no transistor figure.
  Fix: the operating point is found at 25 C and carried to the corner's temperature by a DC sweep of
  temperature in 5 C steps (benches/regop.py); it solves at all four corners and codes 0, 8, 15 in 21-22
  CPU-s for the three codes, and gives op's figures where op converges (tt, code 8: 294.53 / 474.37 /
  414.98 mV for V_s / V_rp / V_rn, as before).
- The DAC's figures came from vrefdac_static (256 operating points, gmin-stepped), about 300 CPU-s a
  corner, and it failed at ss_cold. A ramped transient of the DAC with its codes stepped through kit
  buffers (codes 0, 1, 127, 128, 255, 254) cost 103 CPU-s at a 5 ps largest step and did not settle to
  50 uV after the 0-to-1 step in 2.5 ns; at 10, 20 or 50 ps it ended "timestep too small" at vs (0.5 Ohm
  and 200 pF) on the first code step or the supplies' ramp. Fix: operating points at codes 0, 127, 128
  and 255 by the same temperature sweep, 21-27 CPU-s; frac0 and frac_step agree with vrefdac_static to
  2e-6 and 3e-6 relative at tt and ss_hot, and solve at ss_cold. vrefdac_static stays the DAC's full
  INL/DNL deck outside the bench.
- A static state of 0.3 ns after a symbol change left the V_s current moving at ss_cold and ss_hot (the
  predrivers take about 0.25 ns to settle cold; the V_s current keeps a 50 ps tail hot). Fix: 0.35 ns,
  and the V_s current (printed only) settles to 10 uA; the levels still settle to 0.3 mV.
- The static levels' CPU time: 24 states at three codes in one ramped run, 68-89 CPU-s at tt, most of it
  in settled stretches at the 5 ps largest step; zout, 12 states, 29-41 CPU-s. A largest step of 10 or
  15 ps ended "timestep too small" at vs after the first symbol change: kept at 5 ps. Open: with the
  block decks of the comparator, the DAC and the regulators the bench takes about 400 CPU-s a corner,
  not 180 (datasheet, 'Model bench'). With the DAC by operating points and zout's states halved it takes
  340-354 CPU-s at tt and ss_hot and 480-524 at ss_cold and ff_cold (runs so2_C, three at once), where
  the static levels run at a 2 ps largest step (170-172 CPU-s); the block decks of mux41, the regulators' settling and the comparator take
  120-150 CPU-s of it. Still open. The driver's levels by the temperature sweep instead of the static
  solve cost 14 CPU-s a state at tt and 39 at ff_cold (one state, symbol 1, code 8; same level to 0.01
  mV at tt), more than the ramped solve's 3-6: not taken.
- zout took 12 states (pad P forced, pulling up at symbol 3 and down at symbol 0, +-5 mV, three codes),
  34-86 CPU-s. Fix: both pads forced at once at symbol 3 (pad P pulls up, pad N pulls down), 6 states
  and no symbol change: 14-31 CPU-s (tt, ss_hot, ff_cold scratch runs), the same six figures to 0.003
  Ohm at each of those corners.
- Open: at ff_cold the static swing at the receiver at code 8 is 220.65 mVppd, under the swing row's
  225 (model bench run at ff_cold, schematic); V_s is 295.3 mV as at tt, the levels 8 % under tt's. The
  cause is not yet analysed.
- The bench took 318 CPU-s at tt and 477 at ss_cold (runs base_tt and lane_sc's model part at commit
  81e960d), 480-524 at the cold corners in CI, against its 180. Cause, by step: the static solves ran at
  a 5 ps largest step (2 ps below 0 C), because ngspice's default charge tolerance (10 fC) lets one step
  span a gate's switching after a symbol change and the run ends "timestep too small" at vs (tt at 10 and
  15 ps, ff_cold at 5 ps; chgtol=1e-15 still ends so at 20 ps at tt and ss_cold); reg_settle took 2 ns
  steps over its 12 us; mux41_edge 0.5 ps steps; the comparator decks 5 ps steps through 117 and 46 ns
  of mostly settled circuit. Fix: the static solve with chgtol=1e-16 and a 20 ps largest step at every
  corner (levels within 0.1 uV of the 5 and 2 ps runs at tt and ss_cold; the cold corners' cost halves,
  tt's does not move), zout at 10 ps (at 20 ps the settling check found fewer than two points in the
  last 30 ps of its 0.15 ns states); reg_settle at 20 ns (ready times within 0.03 %; 40 to 14 CPU-s
  at tt, the rest is the start-up itself); mux41_edge at 1 ps (UI widths within 0.03 ps; at 2 ps they
  move 0.2 ps and the middle eye 0.18 mV, not taken); both comparator decks at 20 ps (offset, decision
  time and noise unchanged at tt and ss_cold); the DAC at codes 0, 128 and 255, with KLU. KLU on the
  regulators' operating point halved its cost at tt and ss_cold but ended in a singular matrix at
  ff_cold, code 0: not taken there. Not taken either: the step response at 5 ps with chgtol=1e-16 (its
  first post-cursor fell from 17 to 3.5 mV and the eyes rose from 41.8 to 56.6 mV at tt), or
  trapezoidal at 5 ps (eyes 2.5 mV lower); a record 1.4 ns long after the step (eyes move 0.4 mV).
  A corner's run also solves the static levels at code 8 alone now (the table feeds only the
  training, at code 8; --table still solves codes 0, 8 and 15 for make blocktable), sacmp_decide at 40
  ps. After: 182, 200, 175 and 202 CPU-s at tt, ss_cold, ff_cold and ss_hot (runs fin3_C; 161 at ss_hot
  in run fin2_ss_hot; datasheet, 'Model bench CPU time'), every figure as before within its resolution.
  Open: tt, ss_cold and ss_hot still over 180, by 2-22 CPU-s, about the spread between runs of one deck
  on a loaded machine; ss_cold adds 18 CPU-s for the static levels at the trim codes it finds (0, -1).
  The largest step left is the step response (42-56 CPU-s): the driver's ~1000 BSIM-CMG devices
  evaluated about 3 times a point at the 2 ps that the channel ladder needs. A shorter rest before the
  step (0.4 ns) leaves 56 mV of start-up in the record. The lane's part of the bench (--lane: code 8
  alone, no zout, no static levels at the codes found) took 151 and 169 CPU-s at tt and ss_cold (runs
  lane_tt, lane_sc2).
- Model agreement, second attempt (run lane_sc: benches/lane.py at ss_cold at commit 81e960d,
  schematic, 254 bits): the lane's eyes 38.37 / 37.78 / 40.41 mV against the model's 47.52 / 44.76 /
  45.27 mV at de-emphasis 1/24, 23.86 % (the row, <= 20 %, missed as in CI). The mean levels at the
  slicing phase agree (188.2 mVppd lane, 186.9 model), so the gain is not the cause. Causes, with the
  middle eye's 7.0 mV split from the lane's lane.dat (analysis of the folded samples):
  1. The lane's receiver folds from a fixed time (t_count0) that puts the eyes' centres near phase 56
     of 64: the middle eye is open over phases 37..63 and cut by the fold's end (30.7 mV at phase 63,
     the next row's symbols after it), so its centre is taken at phase 50, 37.8 mV, where the eye peaks
     at 41.6 mV. The fold half a UI later gives 45.17 / 39.90 / 44.76 mV, 12.2 % from the model (lower
     5.2 %, upper 1.1 %). The model's own waveform, folded as far off its centre (-0.375 UI), reads
     42.18 / 40.09 / 41.15 mV for its 47.52 / 44.74 / 45.27: the measure, not the circuit. 2.1 mV.
  2. Transition-dependent edges: after the best linear fit of the lane's samples on the symbol history
     (28 cursors), the residual is 1.0 mV rms (model 0.25), and it depends on the transition: 0->2
     lands 2.0 mV low and 3->1 2.2 mV high (m moves alone, l held), which set the middle eye; symmetric
     1<->2 transitions cross zero 6 ps later than 0<->3 with 2.4-4.8 ps spread (the model's means within
     0.7 ps). The driver's inner-level groups (AND, OR of m and l) switch with the transition, so one
     superposed 0-to-3 step can't hold them. The linear part alone gives a middle eye of 43.1 mV: 3.2 mV.
  3. The linear response itself: the lane's cursors sum to 14.5 mV beside the main (model 14.1) and its
     main cursor rises later: 1.6 mV.
  Not the cause: the rails (the residual's correlation with V_s, V_rp, V_rn at lags 0-9 UI is under
  0.13, V_s 0.98 mV rms) and the quarter phases (the residual by symbol mod 4 within +-0.22 mV).
  Fix: open. Cause 1 is the lane bench's receiver (a fold centred on the blind pass's widest phase,
  as the model centres its pulse), not the model; with it the row reads 12.2 % at ss_cold. Cause 2 in
  the model needs transition-dependent edge responses (a run of each transition type, or a pattern
  run long enough to fit them), several step runs' CPU a corner, against the bench's budget above.
- Model agreement, third attempt (CI's lane runs of commit b8a3658 at the four corners, schematic, 254
  bits, de-emphasis 1/24; analyses of their lane.dat, no further lane run): the model's eyes were
  14.0 / 18.2 / 12.1 / 25.6 % above the lane's at tt / ss_hot / ss_cold / ff_cold. Cause: the driver's
  edges depend on the transition, and one superposed 0-to-3 step gives every edge the same time. At
  each level crossing of the lane's waveform against the model's on the same symbols (ff_cold, 7-8
  crossings a transition): edges into an outer level (1->0, 2->3, 1->3, 2->0) come 10.7-15.6 ps early,
  edges into an inner level (0->1, 3->2, 0->2, 3->1) 0.5-4.8 ps late, 0<->3 6.5-7.0 ps early; a spread
  of 20 ps at ff_cold, 16 at tt, 15 at ss_cold, 11 at ss_hot (the model's own spread 5 ps). Least
  squares of the lane's samples on the symbol history read those edges as a wider pulse (50 % width
  1.125 UI against the model's 1.047 at ff_cold, other cursors 15.3 mV against 10.9) and its linear
  part alone has eyes of 40.1 / 37.1 / 37.0 mV against the model's 47.7 / 42.5 / 43.0. The cause is
  the driver itself: the model bench's step deck (txdrv from kit buffers, rails held by bench sources)
  carrying 40 symbols of the lane's PRBS7 (run seq_ff_cold, 137 CPU-s) crosses as the lane does, each
  transition's shift from the model within 1-3 ps of the lane's. P carries the symbol and N its
  complement, so a -> b and (3-a) -> (3-b) are one differential edge: six classes. Fix: the step run
  carries one transition of each class after the step's 2.4 ns record (3, 0, 2, 3, 2, 1, 3, started
  0.25 ns before the record ends, under the channel's delay; the run is 3.14 ns), the model fits the six
  classes' delays to that record by least squares (model/pulse.py, edge_delays_s) and delays each
  edge of the superposition by its transition's class. The class delays (0-1, 0-2, 0-3, 1-0, 1-2, 1-3)
  are 1.7, 4.9, -0.7, -8.9, 6.3, -4.2 ps at tt and 2.4, 5.6, -0.7, -9.9, 4.5, -5.6 ps at ff_cold (runs
  step_C: the new step deck at each corner on the code-8 rails and levels of CI's runs, schematic).
  The model's eyes on those records against CI's lane waveforms:

  | corner | model before (mV) | model now (mV) | lane (mV) | before | now |
  |---|---|---|---|---|---|
  | tt | 48.95 / 45.42 / 46.06 | 46.77 / 41.06 / 44.31 | 43.95 / 39.85 / 43.82 | 14.0 % | 6.4 % |
  | ss_hot | 54.34 / 51.72 / 51.10 | 53.06 / 49.58 / 50.12 | 49.78 / 43.76 / 49.26 | 18.2 % | 13.3 % |
  | ss_cold | 47.52 / 44.78 / 45.26 | 45.93 / 41.87 / 43.99 | 44.03 / 39.94 / 42.91 | 12.1 % | 4.8 % |
  | ff_cold | 48.29 / 41.86 / 43.64 | 44.85 / 32.06 / 41.56 | 40.27 / 33.31 / 37.81 | 25.6 % | 11.4 % |

  The step response took 67-75 CPU-s in runs step_C, one at a time beside other work, against 57-60
  in CI's runs (0.74 ns more record); the fit takes 0.02 CPU-s, the model's step as before (2.4-2.6 s). What is left,
  at ff_cold: the best delays fitted to the lane's own waveform give 45.05 / 31.22 / 40.68 mV (11.9 %),
  so delays alone go no further; after them the lane's samples at the middle eye's centre differ from
  the model's by about 1.9 mV a unit of (y[n-1] - y[n]) (the lane's edges slower) and its outer levels
  sit 2.2 mV further in (level 0 +2.35, level 3 -2.14 mV). Not the predriver rails' stiffness: the
  step deck with rreg's 400 pF on V_rp and V_rn gives 11.2 % (run stepbyp_ff_cold, not kept). Not V_s's
  ripple: at ff_cold its 1.6 mV rms does not follow the outer symbols (a fit on them leaves 1.59 mV).
  Nor the driver: run seq_ff_cold's samples at the pulse's centre lie 0.89 mV rms from the delayed
  model's (34 symbols, no pattern by transition), the lane's 2.84 mV rms at the middle eye's centre
  (1.65 at tt). Open: what the lane gives its driver that the step deck does not (inputs from mux41
  rather than kit buffers, rails from sreg and rreg under data); a per-class edge spread fitted to run
  seq_ff_cold took the middle eye to 27.5 mV against the lane's 33.3 and was not kept.
  The lane at ff_cold under signoff with this model (run agree_ff_cold, schematic): model 44.86 / 32.05 /
  41.57 mV against the lane's 40.27 / 33.31 / 37.81, model_agreement 11.40 %, met; its step response
  took 83.5 CPU-s against CI's 58.6 and the model part 203.3 against 204.6.
- CI's run of commit 148a761 stopped the model, lane and mismatch benches at every corner with a
  NameError: moving corner_vdd's header reading into regop (commit ee0de32) deleted the helper below it,
  symbol_cases, with its body; no test called it, and the single runs that followed did not reach it.
  Fix: the helper restored, with a test of its cases, and tests/test_names.py, which fails when a
  function of a bench or of the model reads a global name that its module never binds.
- CI's run of commit 7d9f998 spent 3.6 / 4.4 / 7.7 / 3.8 CPU-min on the bench at tt / ss_hot / ss_cold /
  ff_cold against its 3. At ss_cold 254 CPU-s went to the codes found: the regulators' deck at code 8,
  swing_fine +2 ended "trouble with node iref" at its 25 C point on the sparse solver at pivrel 0.1
  (Newton, dynamic and true gmin stepping, source stepping and the transient op: 115 CPU-s by hand),
  and KLU then solved it; every regulator deck took 6-13 CPU-s at 25 C, most of it in gmin stepping,
  which fails at ss_hot, ss_cold and ff_cold before source stepping solves. Cause, by hand on CI's decks
  (ss_cold, code 8, +2; sparse, pivrel 0.1): not the bench's reference current. A diode clamp from iref
  to the bench supply (so that Newton's first step can't throw the node to 600 V), rshunt 1e12 and a
  .nodeset of iref alone each fail as before. Newton's basin at 25 C is narrow and its edge is a digital
  node: from the deck's own 25 C solution (.nodeset of every node of sreg and rreg) the sweep solves in
  0.5 CPU-s with no stepping; from code 8's swing_fine-0 solution it fails; from its own solution with
  only sreg's f1b (the complement of fine bit f1: at VDD in the swing_fine-0 solution, at 0 V in this
  deck) taken from swing_fine 0 it fails; from the swing_fine-0 solution (every node of sreg a few mV
  off, the fine DAC's switched branch at 0 V) with f1b at this deck's rail it solves in 0.3 CPU-s. From
  0 V every complement starts at the wrong rail, so Newton fails and gmin stepping decides, with a
  success that turns on the pivot threshold. Fix (benches/lane.py reg_start, benches/regop.py):
  1. a deck at a swing_fine other than 0 starts from the same code's swing_fine-0 solution at 25 C (a
     .nodeset of every node of sreg, rreg and their pins; regop.start_point), the code pins and sreg's
     complements of them at its own codes, and takes Newton's iteration from there alone (optran 1 0 0 0
     0 0); where that fails (code 0 at -10 to -16, code 15 at -7, +14 and +15, code 8 at ss_hot's -13
     and -16), the deck without its start follows: CI's own first try, the same path and figures. The lane's decks start
     from its model run's code-8 solution (reg0) and from reg0 (reg);
  2. a deck from 0 V (swing_fine 0) takes source stepping at once (.option gminsteps=0); where that
     fails, ngspice's own order follows, then the other pivot thresholds.
  By hand on CI's decks: ss_cold code 8 +2 solves at the first try in 0.4 CPU-s; the twelve decks at
  swing_fine 0 (codes 0, 8, 15, four corners) in 1.0-2.7 CPU-s against 6-13, V_s, V_rp and V_rn within
  0.003 mV of CI's; from the start Newton alone solves code 8 at +2 (tt, ss_cold) and +15 (ff_cold),
  code 15 at +8 (tt) and the lane's reg0 and reg at every corner but ss_hot's reg0 (-16) in 0.1-0.4
  CPU-s, V_s, V_rp, V_rn within 0.012 mV of CI's; a start that Newton can't use costs 2.5-3 CPU-s
  before the deck without it (an itl1 of 10-20 does not shorten it). Not kept: gmin stepping
  from the start where Newton fails (7-20 CPU-s, more than from 0 V: ss_hot code 0 at -16 took 20.5
  against 11.1 side by side); source stepping from the start or from 0 V on those decks (1.3-8 CPU-s):
  at ss_hot, code 0, swing_fine -16 (vs_rdy low there) it ends at an operating point 0.23 mV higher in
  V_rn and 0.10 mV in V_rp than gmin stepping's, both at reltol 1e-4 as well, and 0.08-0.09 mV off at
  ss_hot code 15 -7 and ss_cold code 0 -11; ss_hot's code 8 at -16 started from the solution at -13
  ends 0.24 mV off in V_rn. The DAC's decks by source stepping (0.3-1.0 against 1.5-3 CPU-s) move its
  output by up to 1.2 uV, the sixth digit of dac_frac_step: not taken.
  Also: sacmp_offset ran its four searches (44 decisions, 302 ns) where the bench reads the first (pad P
  straight, 11 decisions): the model bench sets the deck's searches to 1 (5.2 against 20.7 CPU-s at tt,
  the same trip point); a code that training leaves at swing_fine 0 (code 0 at ff_cold) takes the
  regulators' first solve there instead of solving it again.
  Every printed figure at the four corners equals CI's to its printed precision (runs cpu_model_C,
  `signoff sim signoff/pam4tx.toml model --corner C`, commit 2025956, schematic, compared line by line
  with CI's logs): the largest changes are V_s and V_rp 0.01 mV (vs_c8_mv at ss_cold and ff_cold,
  vrp_c8_mv and vrp_c15_f0_mv at ff_cold), swing 0.01 mVppd (tt), zout 0.002 Ohm (ff_cold), step_final
  0.01 mV (ff_cold) and the model's levels 0.0004 mV; the eyes, eye width, edge delays, RLM, the codes,
  train_us and the comparator's figures are equal, and ss_hot's every line. CPU-s by step, before
  (commit 984220a, runs cpu_oldrun_C) and after (commit 2025956, runs cpu_model_C) side by side, one
  corner at a time, on a machine that other runs kept at a load of 6-10 of its 8 cores, with CI's run of
  7d9f998 (the code before) for reference:

  | step (CPU-s) | tt CI | tt before | tt after | ss_hot CI | ss_hot before | ss_hot after | ss_cold CI | ss_cold before | ss_cold after | ff_cold CI | ff_cold before | ff_cold after |
  |---|---|---|---|---|---|---|---|---|---|---|---|---|
  | regulators | 20.1 | 39.5 | 11.1 | 26.4 | 26.6 | 8.1 | 28.1 | 44.7 | 9.5 | 16.3 | 15.6 | 5.9 |
  | static levels | 17.1 | 29.3 | 29.2 | 22.2 | 17.5 | 16.1 | 20.7 | 29.8 | 26.3 | 19.8 | 21.7 | 19.6 |
  | mux41_edge | 8.0 | 11.1 | 10.6 | 8.5 | 5.5 | 5.6 | 8.0 | 9.3 | 10.6 | 7.8 | 6.8 | 7.2 |
  | reg_settle | 15.4 | 25.6 | 25.6 | 10.8 | 10.6 | 9.7 | 17.9 | 26.9 | 28.3 | 21.1 | 16.6 | 19.2 |
  | sacmp | 37.5 | 57.4 | 24.0 | 33.8 | 29.4 | 13.7 | 40.4 | 54.0 | 25.5 | 41.6 | 43.9 | 16.0 |
  | dac | 5.0 | 7.4 | 7.8 | 5.3 | 4.5 | 4.6 | 8.8 | 8.6 | 7.8 | 4.3 | 6.0 | 3.7 |
  | training | 7.4 | 10.8 | 10.8 | 8.2 | 8.3 | 7.1 | 8.4 | 9.1 | 9.3 | 6.6 | 7.0 | 7.6 |
  | codes found | 18.2 | 19.9 | 15.4 | 62.8 | 49.8 | 51.2 | 253.6 | 293.3 | 37.4 | 23.4 | 27.8 | 22.7 |
  | regulators at code 0 | 8.1 | 10.6 | 15.3 | 20.0 | 14.1 | 14.2 | 11.6 | 6.6 | 16.0 | 7.7 | 7.9 | 0.0 |
  | regulators at code 15 | 10.1 | 11.9 | 0.2 | 7.8 | 6.8 | 11.5 | 5.8 | 6.4 | 11.7 | 8.7 | 5.6 | 10.4 |
  | zout | 11.3 | 13.5 | 15.4 | 9.9 | 10.3 | 9.0 | 11.3 | 14.1 | 16.2 | 13.5 | 12.2 | 13.2 |
  | step response | 49.8 | 59.2 | 56.3 | 41.7 | 47.9 | 45.3 | 44.0 | 41.7 | 59.2 | 48.2 | 48.2 | 51.1 |
  | model | 7.0 | 6.5 | 6.3 | 7.8 | 5.9 | 6.1 | 5.6 | 4.6 | 6.4 | 6.5 | 5.6 | 5.9 |
  | cpu_s | 215.0 | 302.7 | 228.0 | 265.2 | 237.2 | 202.2 | 464.2 | 549.1 | 264.2 | 225.5 | 224.9 | 182.5 |

  After against before: 0.75 / 0.85 / 0.48 / 0.81 at tt / ss_hot / ss_cold / ff_cold; on CI's figures
  that would be about 161 / 226 / 223 / 183 CPU-s (an estimate: the ratio of a loaded machine applied to
  CI's run). Where Newton fails from the start the deck costs CI's path and 2.5-3 CPU-s more.
  Open: the bench over its 3 CPU-min at ss_hot and ss_cold (and at the others on this machine's load):
  ss_hot's four regulator decks at swing_fine -16, -7, -13 and -16 take CI's gmin stepping (the last two
  through dynamic and true gmin stepping, which fail, to source stepping), about 50 CPU-s; the step
  response (42-59 CPU-s), the static solves, zout and reg_settle are unchanged. reg_settle's 12 us record
  is not cut: a ready time is its rdy's last rise in the record, and the logic's 8 us time-out has to
  lie inside it.

## Trim loop cells (circuits/sacmp.sp, circuits/vrefdac.sp)

- The first sacmp put a 256-fin StrongARM pair straight behind the swap switches. Each clock edge the
  tail's rise pulled both gates up by about 0.45 V through Cgs; the pad side (50 Ohm, one switch)
  recovered faster than the ref side (the DAC's tens of kOhm), so the decisions followed the kickback,
  not the +-1 mV input (scratch transient at tt, 4 clocks, 3 wrong). Fix: a static PMOS preamplifier
  (384 fins, 10 kOhm loads, gain 3.5 at tt) between the switches and a 64-fin StrongARM, with 40 fF on
  its outputs against the StrongARM's own kickback. With one stage the straight and swapped searches left
  a residual of 0.2-0.5 mV (offset_mean_v; the two sides' different source resistances), and the offset
  over seeds 1-7 at tt had a sample sigma of 4.7 mV, over the 4 mV aimed at: the StrongARM's latch
  reached the pads divided by a gain of 3.5 only (the preamplifier's loads keep 0.1 V for a 30 mV input).
  Enlarging the StrongARM (128-fin pair, 64/32-fin latch) gave larger offsets and searches that ended next
  to an earlier test point. Fix: a second, equal stage (gain 12 in all): sigma 3.0 mV over seeds 1-8 at
  tt, residual under 0.03 mV (benches/sacmp_seeds.py).
- The offset search first changed its input 3 ns after a decision, 2 ns before the next: the two
  preamplifier stages (0.2 and 0.5 ns) had not settled from a 15 mV step, and a search could lock onto a
  bound it had tested before (seeds 2 and 4 both ended at -3.735 mV). Fix: the input changes 0.5 ns after
  each decision, as the logic changes the DAC code on the comparator's clock.
- The switches were first written with gate and source exchanged; the first operating point showed the
  preamplifier's gate at 0 V with the pad at 131 mV. The SR latch was first set from the wrong side (out
  inverted); the first transient with alternating +-1 mV showed it.
- Searches near the trip point aborted "timestep too small" (reported at node clk). Cause: ngspice's
  default charge tolerance (10 fC, against node charges under 1 fC) and truncation factor 7 let one 5 ps
  step take the latch's whole regeneration, and Newton then fails at every smaller step. Fix in the
  comparator decks: chgtol=1e-18, trtol=1 (with chgtol=1e-17 alone, seed 3 still aborted at tt).
- The first search restarted a transient for every decision; it now reads the decisions of one transient
  with the clock running at 200 MHz (stop and resume between clocks), as the logic clocks it.
- In ngspice's control language `v(out)[n] gt 0.5*v(vdd)[n]` is a vector, not a number: the first
  searches read garbage. Fix: the values are read one at a time.
- The first decision, 3 ns after the supplies' ramp, saw the ref node still settling from start-up through
  the DAC's 30 kOhm (1.6 mV high); with the offset search starting there, seed 4 ended at 0 mV straight and
  +3.2 mV swapped. Fix: the first decision at 6 ns (decide) and 7 ns (offset).
- vrefdac: every operating point of the DAC with its code buffers needs gmin stepping (plain Newton does
  not converge in 1000 iterations; two kit-model inverters in a row alone need it, while the 510-switch
  tree with ideal bit drivers converges directly in 0.09 CPU-s). With sacmp as the load all 256 codes
  cost 125-355 CPU-s a corner (the two-stage sacmp's own nodes slow each gmin stepping), far over the
  60 s aimed at. At ss_cold with the final sacmp one of the 256 operating points has no solution at all
  (dynamic gmin, true gmin and source stepping fail; 716 CPU-s), and the run fails. Open: a static sweep
  by one ramped transient, as benches/static.py does, is the fix not yet made. The settling run after the operating points aborted at a code pin with a
  20 ps largest step: 5 ps kept.
- The vrtap input (sreg's 240 kOhm tap). The first settling figure, the first crossing of tap + 0.1 mV
  after the select, caught the swap switches' charge at the select's instant (0.9 ps). Fix (sacmp_offset):
  the tap's distance at decision instants, 2 and 5 clocks after the select. Open: through vrtap at
  ff_cold the straight and swapped searches leave a residual of -0.23 mV (0.00 at tt and ss_cold, +0.07
  at ss_hot; the pads' 0.01): each clock's kickback on the tap's 240 kOhm has not fully recovered at the
  next decision. Five clocks of wait after the swap (the swapped search had begun one clock after it)
  left it at -0.23 mV. 0.2 % of vrtap, so of the swing's target; a capacitor on vrtap would hold the kick
  but slow the select's settling from nanoseconds to about a microsecond.
- Open: with its floor at 0.08 V_s (commit 8b4fd68) vrefdac's step is 0.32157 % of V_s, 2.5 % larger
  than at 0.1 V_s, and its largest step at swing code 15 reads 1.009..1.02 mV at the four locked corners
  (vrefdac_static, `python3 benches/crossed.py --run --with-locked`, commit 7d9f998) against the 1 mV
  budget (doc/architecture.md, trim loop). The trim loop's rows (rlm, swing) are met on it; what would
  restore the budget is a ninth bit or a narrower span.
- en_trim: with the bias cut at its resistor and the clock gated, sacmp still drew 31.1 uA from VDD with
  en low in vrefdac_static's operating point at tt (idd_off_a; the string drew 6.5 nA from V_s). Cause:
  the SR latch, both inputs low, sat balanced in the operating point (q = qb; 6.1 uA through each NOR
  and 9.4 uA through the out buffer and q's dummy). A transient lets it fall to one side, so the
  regulators' DC deck with the trim cells, which the lane's energy check compares with the lane, would
  have carried 31 uA that the lane never draws. Fix: a 1-fin NMOS clears q while en is low (out low):
  sacmp alone with en low then draws 11.8 nA at tt (an operating point of sacmp alone, pads at 130 mV, ref
  at 280 mV).

## Mismatch (benches/mismatch.py; circuits/sreg.sp, circuits/rreg.sp)

The four mismatch rows are met at the eight samples (doc/datasheet.md, Mismatch), but two of D7's
budgets are not, and the swing row is met by 0.2 mVppd at one sample.

- sreg's offset: V_s is 13.6 and 12.8 mV above nominal at seeds 1 and 8 (4.6 % and 4.3 %; sample sigma
  6.7 mV over the eight), against D7's 2.5 mV. Cause: the one unit of current that N_prep (4 fins, gate
  on pb2) adds to P_ext's m_ext - 1 units into R_ext comes from an undegenerated weak-inversion copy of
  N_pd2 (8 fins); their threshold difference (sigma 18 mV) moves that unit's current exponentially, by
  a factor of about 3 at 2 sigma and more beyond, and V_ref and V_s with it. At seed 1, N_pd2 (-29.1 mV) alone gives +6.0 mV on
  V_s, N_prep (+21.5 mV) alone +4.1 mV, the pb2 path's three devices +11.7 of the +13.6 mV. What would fix
  it: the unit from pb (with its source resistor, as P_ext's units) where the headroom above vg allows it,
  or N_pd2 and N_prep of 64 fins or more each (sigma of the difference about 5 mV, about 0.1 % of V_s).
  Open: sreg not changed here.
- zout: sample sigma 2.2 % (pull-up) and 2.0 % (pull-down) against D7's <= 2 %, and the pull-down's
  mean 1.5 Ohm above nominal, with V_rn 7.9 mV low on average (eight samples: a sigma of the mean of
  2.4 mV). Cause, at seed 6 (both zout 53.2-53.4 Ohm): rreg's replicas alone move V_rn by -6.5 mV and V_rp
  by -3.8 mV (N_rn is 30 fins, N_rp 72, under D7's 100), its current copies alone by -7.9 and -8.3 mV.
  What would fix it: replicas of 100 fins or more (D7; the pull-down replica at the leg's own operating
  point then draws about 0.8 mA, doc/design_review.rst) and larger ib_r copies. Open: rreg not changed
  here; the mean shift's cause is not established.
- swing: 225.21 mVppd at seed 6 and 226.01 at seed 4, against the row's 225 (sample sigma 8.5 mVppd about
  a mean of 238.1). Cause: at both, rreg's rails sit low (V_rp about 459, V_rn about 401 mV) and both
  zout are high (53.2-53.4 Ohm), so the driver's static gain from V_s falls to 0.772-0.775 (0.814
  nominal), with V_s 2-4 mV low as well. What would fix it: the two items above, and a nominal swing with
  room on both sides (Swing regulator, F14). Open.
