# pam4tx

A 12.8 GBd PAM4 transmitter lane (25.6 Gb/s) for the host link of an accelerator SoC, on ASAP7 LVT
FinFETs at 0.7 V: a regulated-swing, replica-calibrated N-over-N voltage-mode driver. A swing
regulator sets the driver supply V_s from a bench reference current in a precision resistor; two
replica loops set the predriver supplies V_rp and V_rn so that the legs present 50 Ohm a side; the
driver is segmented 2:1 between MSB and LSB, with a trim group that moves each inner level alone and a
post-cursor de-emphasis group. After reset the logic's sequencer waits for both regulators, then
measures the outer static levels at the pads and a tap of the reference with a fine DAC on V_s and a
StrongARM comparator (each searched straight and swapped, so the comparator's offset cancels), sets
sreg's fine swing code so that the pads' span meets its target against iref x R_ext whatever the
driver's gain at the corner, and trims the inner two levels. It is a pre-layout design on predictive
models; nothing analog is drawn.

```
 din[31:0] @800 MHz ─> tx_digital (rtl/): gray->binary, PRBS7, regs, sequencer, 16:8 ─> d_m[7:0], d_l[7:0] @1.6 Gb/s
 ck0..ck270 3.2 GHz ─> clkbuf ─> q0..q3, p0..p3/pb0..pb3        rst_n ─> clkdiv (sync on ck0) ─> sclk, wclk
   mux84 x8 (2:1 latch-mux) ─> 4 lanes m + 4 lanes l @3.2 Gb/s
   retime x2: all lanes captured on q2, then staggered ─> main lanes, post lanes (previous symbol)
   mux41 x4 (main m, main l, post m, post l) @12.8 GBd
   txdrv: drvsel (static selects) + drvin + predrv (gates on V_rp / V_rn) ─> drv: N-over-N legs from V_s
   ─> pads 150 fF ─> channel (coupled RLGC, 3.0 dB at 6.4 GHz) ─> receiver pads 150 fF, 100 Ohm
 iref 60 uA, R_ext 5 kOhm, swing_fine ─> sreg ─> V_ref, vrtap, V_s (200 pF), ib_r ─> rreg (two replica loops) ─> V_rn, V_rp
 trim loop: vrefdac (8 b on V_s) ─> sacmp (pad or vrtap select, swap) ─> cmp_out ─> tx_seq ─> swing_fine, trim_up, trim_dn
```

## Results

Transistor figures are from the schematic (hand-written subcircuits, ngspice 45
with the kit's BSIM-CMG models); none is from an extracted layout. Model figures come from the model
(model/) on block runs at the same corner. The lane runs PRBS7 from rst_n through the transistor lane,
pads, channel and receiver: 32 symbols of warm-up at the receiver, then 127 symbols (254 bits) compared,
de-emphasis 1/24, swing code 8, with the codes (swing_fine, trim_up, trim_dn) that the logic (rtl/, in
Icarus) found on the model at that corner. 254 bits prove no error rate: ngspice's devices are silent in
transient. The eye width is the model's estimate at 1e-12 with 0.5 ps rms random jitter, 1 mV rms input
noise and the driver's six edge-class delays as deterministic jitter.

The circuits carry 0.15 fF on each net inside a cell and one 0.15 fF on each net between blocks, not
0.15 fF for each device instance that such a net reaches: with the loads counted that way (schematic,
commit 52d8827, not merged) the lane's model_agreement read 27.37 % at tt, over its 20 %, the model
bench's static solve did not settle at ss_hot, and the energy read 0.1449 pJ/b at tt. The rows below
are met on the lighter loads; the counted loads stand open in signoff/pending (wire_loads) and
doc/failures.md (Driver).

Figures by corner from CI's whole `signoff run signoff/pam4tx.toml` on a clean clone (commit 2a98d8e;
benches `lane`, `model`, `mismatch`, `logic`, `channel`, `flow`); lower / middle / upper for the eyes.

| row | limit | tt | ss_hot | ss_cold | ff_cold | source | status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors (prbs_errors, prbs_errors_tt) | 0 | 0 of 254 | 0 of 254 | 0 of 254 | 0 of 254 | lane, transistors | met |
| bits compared (prbs_bits, prbs_bits_tt) | >= 254 | 254 | 254 | 254 | 254 | lane, transistors | met |
| eye heights at each centre phase (eye_lower, eye_middle, eye_upper) | >= 30 mV | 48.4 / 44.5 / 48.9 | 49.3 / 46.1 / 49.1 | 46.9 / 42.9 / 46.7 | 49.4 / 46.8 / 47.9 | lane, transistors | met |
| energy of the analog path (energy; energy_stretch) | <= 0.6 (0.35) pJ/b | 0.1094 (2.80 mW) | 0.1080 | 0.0981 | 0.1202 | lane, transistors; each regulator group within 2.3 % of its block's DC current | met, stretch met |
| hand-off margin (handoff_margin) | >= 0.25 UI | 0.820 | 0.724 | 0.798 | 0.873 | lane, transistors | met |
| model against transistors, worst eye (model_agreement) | <= 20 % | 3.27 | 5.38 | 2.82 | 3.37 | lane: model against transistors | met |
| swing at the receiver, code 8 (swing), and the swing_fine trained | 225..275 mVppd | 249.4 (+2) | 251.2 (-16, swing_lim) | 243.1 (+1) | 242.7 (+15, swing_lim) | model bench, transistors, swing_fine from the logic, trained and measured at the same temperature | met |
| zout, codes 0 / 8 / 15, pull-up and pull-down (zout) | 45..55 Ohm | 48.9..51.1 | 46.2..50.1 | 48.9..51.9 | 48.6..52.5 | model bench, transistors | met |
| RLM after trim, before (rlm, rlm_pretrim) | >= 0.95 | 0.987, 0.987 | 0.995, 0.993 | 0.989, 0.989 | 0.988, 0.987 | model bench, transistors, codes from the logic | met |
| eye width at 1e-12, edge delays and the step's tail counted (eye_width) | >= 0.2 UI | 0.492 | 0.407 | 0.487 | 0.444 | model bench, model (estimate) | met |
| reset to trained (train_time) | <= 20 us | 7.66 | 10.78 | 8.46 | 7.48 | model bench, model with the RTL | met |
| mismatch, 8 seeds: RLM, zout, swing, samples (rlm_mismatch, zout_mismatch, swing_mismatch, mismatch_samples) | >= 0.95; 45..55 Ohm; 225..275 mVppd; >= 8 | 0.979..0.994; 49.6..52.5; 244.4..259.8; 8 | | | | mismatch, transistors, codes from the logic on each sample's model | met |
| channel loss at 6.4 GHz (channel_loss) | 2.85..3.15 dB | 3.00 | | | | channel, .ac of the ladder | met |
| logic bench failures, unknown outputs after reset (logic_failures, logic_unknown_outputs) | 0, 0 | 0 of 20 cases, 0 | | | | logic, RTL in Icarus around the model | met |
| logic layout: route violations; worst setup and hold slack at the slow and fast libraries, 5 % derate (flow_violations, setup_slack_slow, hold_slack_slow, setup_slack_fast, hold_slack_fast) | 0; >= 0 ns | 0; 0.0363 / 0.0263 (slow), 0.2571 / 0.0093 (fast) | | | | flow, the kit's stock OpenROAD flow, OpenSTA on the routed layout's parasitics | met |

The codes that training found and the lane used (swing_fine, trim_up, trim_dn): +2, 0, 0 at tt; -16, 0,
0 at ss_hot; +1, 0, 0 at ss_cold; +15, 0, 0 at ff_cold. At ss_hot and ff_cold the swing trim ends at its
limit (swing_lim): the swing row is met there, but the 3 codes that the design keeps at each end for
mismatch are not (doc/design_review.rst, W2). The four planted faults (a logic slip, a replica ratio in
rreg, a compensation capacitor in rreg, an output delay in the logic's constraints) are caught:
signoff's faults check passed 4 of 4 (logic_failures 27; zout up to 96.3 Ohm at ff_cold; train_us 25,
the logic's time limit, after reg_timeout, at every corner; setup_slack_slow -0.1329 ns).

Cost of CI's whole run (commit 2a98d8e), on a clean clone with an empty HOME, on 8 cores with nothing
else running but a duplicate-lines check and the docs' editing (under a CPU-minute together): `.ci/run`
took 40.9 minutes (2452 s) wall and 169.8 CPU-minutes (user and system time of the whole run, pip and
pytest included). Its bench runs a corner: the lane 21.1 / 22.0 / 21.2 / 21.8 at tt / ss_hot / ss_cold /
ff_cold CPU-min (its model part, the regulators' operating point and the energy check's DC deck
included), the model bench 2.7 / 3.7 / 2.9 / 2.8, the mismatch bench 8.1, the flow 17.6, the logic bench
0.6; the faults 42.8 (the two circuit faults rerun the model bench at four corners each, 25.3; the flow
fault reruns the flow, 16.9; the logic fault 0.7). Over their own budgets: the lane (14 CPU-min a
corner), the model bench at ss_hot (3), the flow (10), and the whole run (160 CPU-minutes, and 100
minutes on 2 cores; doc/architecture.md, Budgets). A 2-core machine would need about 99 minutes, inside
CI's 120: an estimate scaled from CI's 2-core run of commit b82efd9 (90.5 minutes for 156 CPU-minutes),
not measured on this commit (doc/design_review.rst, R3, C1, F17, F18).

Open items of the design that no row gates (doc/design_review.rst): the wire loads counted per net
(V5), built and not kept: with them the predrivers need more drive, the lane's model agreement at tt
read 27 % and rreg's V_rn loop lost its margin at ff_cold; the fine code's spare codes (W2), two larger
steps built and not kept; sreg's rdy low at ss_hot code 0 and ss_cold code 15 (F21), where a swing
write would retrain into reg_timeout; sreg's outer loop at ss_cold, code 15 with a held symbol, which
has no crossover (V3: a level-shifted pass gate fixes it but then zout at code 15 misses at ss_cold).

The datasheet (doc/datasheet.md) carries every figure at every corner with its run, the ports and
registers, the energy split by supply group, the mismatch samples, the wire-load and idle-to-data
studies, the logic's layout, the block figures and the trim loop's cells; doc/architecture.md is the
design; doc/design_review.rst the review findings; doc/failures.md each design failure with its cause
and fix; doc/crossed_corners.md the blocks at crossed corners (outside CI); doc/wireload.md and
doc/idle_to_data.md the lane studies (generated by `make wireload`, `make idle-to-data`);
doc/channel.s4p the channel's four-port S-parameters for a link tool (generated by `make touchstone`).
Plots (doc/plots/), from CI's run named above by `make plots` unless named here: the eyes at each corner
(eye_<corner>.png), the model's bathtubs (bathtub.png), the training trace (training_trace.png, the
logic's training on the typical corner's block table of that run); channel_loss.png; wireload_margin.png
(`make wireload`); layout_flow.png (the logic's routed layout of that run).

Only a last line `SIGNOFF PASS` from `signoff run signoff/pam4tx.toml` is signed off. CI's run of commit
2a98d8e ended `SIGNOFF PASS` (spec 27 of 27, faults 4 of 4); signoff/pending holds no row of
signoff's items; it lists the counted wire loads (wire_loads) as not built.

## Set-up and use

Needed tools: `signoff` (the sign-off command: it runs the benches at the corners and holds each
figure to the specification), `ngspice` (45, with the OSDI BSIM-CMG model of the ASAP7 kit under
$PDK_ROOT), Icarus Verilog (iverilog, vvp), Python 3.11, make; Verilator and Yosys (read_slang) for
`make rtl-lint` and `make synth`. The Python packages the project imports (numpy, scipy, scikit-rf,
matplotlib, cocotb, pytest) are pinned in requirements.txt. On a fresh machine either command does all
set-up (pip install of requirements.txt) first:

    make lane     # the main job: the lane at the typical corner, PRBS7 through pads and channel, figures printed
    make check    # the tests (pytest), then signoff run on each configuration in signoff/ (what .ci/run calls)

`make help` lists the other targets: model, mismatch, logic, logic-gate, rtl-lint, synth, flow,
layout-plot, blocktable, regulators, loops, swing-gain, sreg-fine, leg-sweep, rail-headroom, gate-edges, sacmp-seeds, wireload, idle-to-data, crossed, channel,
touchstone, tables, plots. The flow needs the kit's stock OpenROAD flow at $FLOW_HOME (/opt/orfs/flow),
with openroad and yosys (read_slang) on the PATH.

## Layout of the project

| folder | what |
|---|---|
| flow/ | config.mk, constraints.sdc and run.sh: tx_digital through the kit's stock OpenROAD flow (asap7), then sta.tcl at the slow and fast libraries; layout_png.py draws the layout plot |
| circuits/ | one block a file, hand-written SPICE subcircuits; tx_lane.sp and txdrv.sp only wire them; channel.sp (the ladder and its DC equivalent) is generated by model/channel.py |
| rtl/ | tx_digital and its modules, synthesisable SystemVerilog |
| benches/ | lane.py (the `lane` bench; `--wscale`, `--start data|static|idle`), model.py (the `model` bench; `--lane`, the part the lane runs first; `--wscale`), mismatch.py (the `mismatch` bench), flow.py (the `flow` bench), wireload.py and idle_to_data.py (the lane studies outside CI), plots.py (the plots from finished runs), logic.py and logic/ (the `logic` bench: cocotb in Icarus around model/trim_plant.py), channel.py (the `channel` bench), rx.py (the bench receiver's measurements), static.py (the static solve: a ramped transient), regop.py (the regulators' operating point by a DC temperature sweep), ngrun.py (runs a deck at a corner), tables.py (gm/ID and delay tables), crossed.py and crossings.toml (block decks at crossed corners), sacmp_seeds.py, loops.py (each regulator loop broken alone: its phase margin by double injection), sreg_fine.py (sreg over swing and fine codes), leg_sweep.py (the unit leg against its resistor's share), rail_headroom.py (V_rp, V_rn against their ceiling, rreg's copies and exact ones), gate_edges.py (the leg gates' edges), blocks/ (one deck per block quantity) |
| model/ | channel.py (the coupled RLGC channel); levels.py (static levels, RLM, swing, zout); pulse.py, eye.py, budget.py (superposition, peak distortion, statistical eye and width at 1e-12, voltage and timing budgets); trim_plant.py (the analog as the sequencer sees it); blocks_tt.toml (typical block figures, generated by `make blocktable`) |
| signoff/ | pam4tx.toml (blocks, benches, faults), pam4tx.limits.toml (an equal copy of the locked limits), pending (what is not met or not built) |
| doc/ | architecture.md, datasheet.md, design_review.rst, failures.md, crossed_corners.md, wireload.md and idle_to_data.md (generated by their make targets), channel.s4p (the channel's four-port S-parameters, generated by `make touchstone`), tables/, plots/ |
| tests/ | pytest: the measurements of every bench and the model; cases/ (inputs written here), faults/ (the planted bugs, each a patch whose first lines say so) |
