# pam4tx review table

Each finding of the design review of the plan (D1..D10) and of the second review (S1..S4), the test or
run in this project that shows it handled, and its status. Status words: handled (the named run shows
it), first cut (built, the run named shows it at tt only or in part), open (not built yet, on
signoff/pending), or wrong (the finding does not hold, with the reason).

| id | finding, in short | test or run that shows it handled | status |
|---|---|---|---|
| D1 | all mux84 lanes change together; a direct 4:1 hand-off puts a change inside some lane's select window; the post lane saw the next frame | circuits/retime.sp captures all lanes on one quarter phase, then staggers main and post lanes; `lane` bench prints `handoff_margin_ui` on every main and post lane (row handoff_margin) and PRBS errors (rows prbs_errors_tt, prbs_errors) | first cut: tt in the lane; other corners in benches/blocks/datapath_* |
| D2 | one pull-down replica left the pull-up's impedance to mobility and V_s | circuits/rreg.sp: two replica loops (V_rn, V_rp), each at V_s/2 by a code-scaled current copy; benches/blocks/rreg_* print V/I and dV/dI at codes 0, 8, 15 | first cut; the `zout` row waits for the `model` bench (pending) |
| D3 | the trim search moved the driver's code, so a comparator offset clipped the search | vrefdac and sacmp with a binary search on a fine DAC, straight and swapped | open: vrefdac, sacmp and the logic are not built (signoff/pending) |
| D4 | fixed trim taps were right only at 50 Ohm and no loss; de-emphasis left on during training | driver trim legs move each inner level alone (circuits/drv.sp); targets at 1/3 and 2/3 of the measured outer levels and post group forced to the main cursor belong to the logic | open: the logic and the `model` bench are not built |
| D5 | codes spanning 150..300 mV made code 8 miss 250 mVppd | circuits/sreg.sp: code 8 gives the nominal V_s = 250 mV / channel DC gain; the `lane` bench states `swing_code = 8` and prints `swing_rx_mvppd` | first cut at tt; the `swing` row waits for the `model` bench |
| D6 | the divider's reset came from the logic that it clocks | circuits/clkdiv.sp synchronises rst_n on ck0 inside; the `lane` bench starts from rst_n; benches/blocks/clkdiv_* run it from reset at the four corners | handled at tt in the lane; block runs at four corners |
| D7 | replicas of about one fin and small mirrors gave zout sigma ~6.5 %, sreg offset moved the swing | replicas >= 100 unit fins, mirrors and pairs sized in circuits/rreg.sp and circuits/sreg.sp (hand sigma in their headers) | first cut by hand figures; the `mismatch` bench is not built (pending) |
| D8 | the lane started at one static symbol's operating point and V_s took ~640 bits to settle | benches/lane.py starts the regulators at their data-mode operating point (mean of two DC runs), warms up 40 symbols, prints `vs_error_mv` before counting | handled at tt |
| D9 | the energy split added up over the stretch goal | energy of the analog path measured by the `lane` bench (row energy, stretch row energy_stretch) | handled at tt |
| D10 | sreg and rreg shared the bench's iref | sreg alone takes iref and passes the code-scaled copy ib_r to rreg (circuits/sreg.sp, circuits/tx_lane.sp); the `lane` bench prints V_s at its operating point | handled |
| S1 | replica loops set V/I, but output impedance is dV/dI, 20-30 % off for a bare triode leg | legs linearised by series resistors (circuits/drv.sp); rreg's loops and benches/blocks/rreg_* give dV/dI at V_s/2 | first cut; the `zout` row (as dV/dI) waits for the `model` bench |
| S2 | V_rp and V_rn lose their load in static data or idle; nothing covers the step into data | rreg sized for a step from no load to the data-mode load (benches/blocks/rreg_* load step); a lane run from settled static symbols and idle into data is not built | open: the lane run from static and idle into data (signoff/pending) |
| S3 | no timing contract joins the routed logic to mux84 | circuits/mux84.sp states set-up and hold to the rising edge of sclk at its pins; the `lane` bench launches data from kit flops on the lane's own sclk and prints `mux84_input_margin_ui` | first cut; the logic's output constraints and early/late lane runs come with the logic and flow (pending) |
| S4 | the hand-off row looked only after the retime flops | retime captures all lanes on one phase first; the `lane` bench measures the retime flop inputs against their capture edges and includes them in `handoff_margin_ui` | first cut at tt |
