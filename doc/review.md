# pam4tx review table

Each finding of the design review of the plan (D1..D10) and of the second review (S1..S4), the test or
run in this project that shows it handled, and its status. Status words: handled (the named run shows
it), first cut (built, the run named shows it at tt only or in part), open (not built yet, on
signoff/pending), or wrong (the finding does not hold, with the reason).

| id | finding, in short | test or run that shows it handled | status |
|---|---|---|---|
| D1 | all mux84 lanes change together; a direct 4:1 hand-off puts a change inside some lane's select window; the post lane saw the next frame | circuits/retime.sp captures all lanes on one quarter phase, then staggers main and post lanes; `lane` bench prints `handoff_margin_ui` on every main and post lane (row handoff_margin) and PRBS errors (rows prbs_errors_tt, prbs_errors) | handled at tt (lane: 0 errors in 256 bits, hand-off 0.83 UI); the chain bench benches/blocks/datapath_chain.sp gives 0.95-1.04 UI at the four corners; the lane at other corners is pending |
| D2 | one pull-down replica left the pull-up's impedance to mobility and V_s | circuits/rreg.sp: two replica loops (V_rn, V_rp), each at V_s/2 by a code-scaled current copy; benches/blocks/rreg_* print V/I and dV/dI at codes 0, 8, 15 | first cut: benches/blocks/rreg_dc.sp gives 48.9-51.4 Ohm at tt, ss_hot, ss_cold, codes 0/8/15, but 44.8-46.1 Ohm pull-up at ff_cold codes 8 and 15; the `zout` row waits for the `model` bench (pending) |
| D3 | the trim search moved the driver's code, so a comparator offset clipped the search | vrefdac and sacmp with a binary search on a fine DAC, straight and swapped | open: vrefdac, sacmp and the logic are not built (signoff/pending) |
| D4 | fixed trim taps were right only at 50 Ohm and no loss; de-emphasis left on during training | driver trim legs move each inner level alone (circuits/drv.sp); targets at 1/3 and 2/3 of the measured outer levels and post group forced to the main cursor belong to the logic | open: the logic and the `model` bench are not built |
| D5 | codes spanning 150..300 mV made code 8 miss 250 mVppd | circuits/sreg.sp: code 8 gives the nominal V_s = 250 mV / channel DC gain; the `lane` bench states `swing_code = 8` and prints `level_span_rx_mvppd` (the PRBS run's level span, not the static swing) | first cut: static swing 243.2 mVppd at code 8, tt (benches/blocks/txdrv_levels.sp); sreg's nominal V_s still assumes a DC gain of 0.97 where the channel's is 0.9565; the `swing` row waits for the `model` bench |
| D6 | the divider's reset came from the logic that it clocks | circuits/clkdiv.sp synchronises rst_n on ck0 inside; the `lane` bench starts from rst_n; benches/blocks/clkdiv_* run it from reset at the four corners | handled: the lane starts from rst_n at tt; benches/blocks/clkdiv_reset.sp gives sclk's first rise on the 3rd ck0 edge at all four corners |
| D7 | replicas of about one fin and small mirrors gave zout sigma ~6.5 %, sreg offset moved the swing | replicas >= 100 unit fins, mirrors and pairs sized in circuits/rreg.sp and circuits/sreg.sp (hand sigma in their headers) | open: rreg's replicas are 30 and 72 fins (not >= 100) and its hand sigma is 2.2 % pull-down; no seeded run; the `mismatch` bench is not built (pending) |
| D8 | the lane started at one static symbol's operating point and V_s took ~640 bits to settle | benches/lane.py starts the regulators at their data-mode operating point (mean of two DC runs), warms up 40 symbols, prints `vs_error_mv` before counting | handled at tt: the lane prints vs_error_mv = 2.4 before counting (V_s still settling 0.6 mV/ns) |
| D9 | the energy split added up over the stretch goal | energy of the analog path measured by the `lane` bench (row energy, stretch row energy_stretch) | handled at tt: 0.061 pJ/b, 1.55 mW (de-emphasis 1/24; below the sum of block figures, to be checked: doc/failures.md) |
| D10 | sreg and rreg shared the bench's iref | sreg alone takes iref and passes the code-scaled copy ib_r to rreg (circuits/sreg.sp, circuits/tx_lane.sp); the `lane` bench prints V_s at its operating point | handled |
| S1 | replica loops set V/I, but output impedance is dV/dI, 20-30 % off for a bare triode leg | legs linearised by series resistors on the pad side (circuits/drv.sp); rreg's replicas sit on chords whose V/I equals the slope at V_s/2 (circuits/rreg.sp); benches/blocks/drv_zout.sp and rreg_dc.sp give dV/dI | first cut: within 10 % at tt, ss_hot, ss_cold; pull-up 44.8 Ohm at ff_cold code 15; the `zout` row (as dV/dI) waits for the `model` bench (pending) |
| S2 | V_rp and V_rn lose their load in static data or idle; nothing covers the step into data | the data-mode rail currents measured 149 uA (V_rp) and 71 uA (V_rn) (benches/blocks/txdrv_tran.sp, tt), not 1 mA; benches/blocks/rreg_step.sp steps 1 mA: 16 mV at tt, 11.6 mV at ss_cold; a lane run from settled static symbols and idle into data is not built | open: lane_idle_to_data on signoff/pending |
| S3 | no timing contract joins the routed logic to mux84 | circuits/mux84.sp states the valid window at its pins (set-up and hold to the rising edge of sclk, benches/blocks/mux84_window.sp); the `lane` bench drives the data through kit inverters at a stated phase (2 UI after a ck0 rise: 100 ps after sclk at tt) and prints `mux84_input_margin_ui` (1.22 UI at tt) | first cut; the logic's output constraints and lane runs at the early and late limits come with the logic and flow (pending) |
| S4 | the hand-off row looked only after the retime flops | retime captures all lanes on q2 first, then staggers (circuits/retime.sp); the `lane` bench measures every retime flop input against its capture edge and includes the worst in `handoff_margin_ui` | handled at tt: retime_input_margin_ui = 0.83 (worst: the post-lane flop of l bit lane 1) |
