# pam4tx datasheet (preliminary)

A 12.8 GBd PAM4 transmitter lane (25.6 Gb/s) on ASAP7 LVT FinFETs, 0.70 V +-5 %, -40..125 C: a
regulated-swing, replica-calibrated N-over-N voltage-mode driver. Pre-layout: every figure below is
from the schematic (hand-written subcircuits with estimated wire loads of 0.15 fF a net, ideal R and C
with the corner's spread) in ngspice 45 with the kit's BSIM-CMG models, and names the run that made
it. No figure here comes from an extracted layout (on ASAP7 nothing analog is drawn) or from the model
(not built yet). ngspice's devices are silent in transient: a lane run proves no error rate, and the
count of bits simulated is given with each lane figure. No compliance with a standard is claimed.

## Interface

| item | value |
|---|---|
| data in | d_m[7:0], d_l[7:0] at 1.6 Gb/s from the logic (Gray-decoded), launched after a rising edge of sclk, captured at the next (circuits/mux84.sp states the window) |
| clocks in | ck0, ck90, ck180, ck270: quarter phases at 3.2 GHz from the bench |
| clocks out | sclk, sclkb 1.6 GHz; wclk 800 MHz; phase fixed: first rise on the 3rd ck0 edge after rst_n rises |
| reference | iref 60 uA into sreg only; R_ext 5.00 kOhm; V_ref = 300 mV |
| codes | swing[3:0] (nominal 8), trim_up[4:0], trim_dn[4:0] (two's complement, 0.46 % of the swing a step), de-emphasis[1:0] (n/24), idle |
| output | 100 Ohm differential pads, 150 fF a side, into the project's channel (3.0 dB at 6.4 GHz) and a 100 Ohm receiver |

## Lane at the typical corner (transistors, schematic)

Run: the `lane` bench (benches/lane.py) at tt (0.70 V, 25 C) and, in CI's signoff run, at ss_hot (0.665 V, 125 C): swing code 8, trims at 0, de-emphasis 1/24 (the ss_hot column: de-emphasis off, an earlier CI run);
36 symbols of warm-up, then 128 symbols (256 bits) of PRBS7 compared. Schematic; 256 bits prove no
error rate.

| figure | tt | ss_hot (CI's run, de-emphasis off) |
|---|---|---|
| bit errors | 0 of 256 | 0 of 256 |
| eye heights at each eye's centre phase, lower / middle / upper | 41.3 / 34.6 / 37.9 mV (de-emphasis off: 36.3 / 28.4 / 31.5) | 45.8 / 35.4 / 35.2 mV |
| mean levels at the slicing phase, span (PRBS run; not the static swing) | 175.1 mVppd | 203.7 mVppd |
| static swing at the receiver, code 8 (txdrv_levels, DC into the channel) | 243.2 mVppd | not run |
| energy of the analog path (lane VDD and iref) | 0.061 pJ/b, 1.55 mW | 0.066 pJ/b, 1.68 mW |
| worst hand-off margin (main and post lanes at the 4:1, retime flop inputs) | 0.83 UI | 0.74 UI |
| worst mux84 input margin to the rising edge of sclk | 1.22 UI | 1.08 UI |
| V_s: mean while counting, error before counting, ripple pk-pk | 262.3 mV, 2.4 mV, 1.4 % | 264.2 mV, 1.9 mV, 1.4 % |
| V_s, V_rp, V_rn at the regulators' data-mode operating point (DC) | 258.0, 460.0, 404.0 mV | 261.9, 497.7, 572.6 mV |

## Driver

The unit leg of circuits/drv.sp (1/216 of a side, pull-up 9 fins and 7 kOhm on the pad side, pull-down
7 kOhm and 3 fins). Schematic. Runs: unit-leg I-V sweeps at the four corners (a scratch script, not
kept; its figures are not reproduced by a committed bench) and benches/blocks/drv_zout.sp (whole side,
V_s = 0.2577 V, code 8, rails set by a unit replica at V_s/2).

| figure | value | run |
|---|---|---|
| rails at tt, code 8, unit V/I = 10.8 kOhm at V_s/2 | V_rp 0.503 V, V_rn 0.392 V | drv_zout |
| whole side at tt, code 8: pull-up V/I, dV/dI | 50.0, 44.9 Ohm | drv_zout |
| whole side at tt, code 8: pull-down V/I, dV/dI | 50.0, 53.7 Ohm | drv_zout |
| unit leg at tt, V_s = 0.260 V: pull-up at V_rp 0.505 V, V/I and dV/dI | 10.80, 9.69 kOhm (-10.3 %) | unit-leg sweep |
| unit leg at tt: pull-down at V_rn 0.392 V, V/I and dV/dI | 10.80, 11.60 kOhm (+7.4 %) | unit-leg sweep |
| V_r at code 15 (V_s 0.312 V), V/I at V_s/2: V_rp ss_hot, ss_cold; V_rn ss_hot, ss_cold | 0.577, 0.599 V; 0.538, 0.465 V | unit-leg sweep |
| dV/dI error with V/I at V_s/2, codes 0 / 8 / 15, pull-up | tt -7 / -10 / -12 %, ss -3..-7 %, ff_cold -13 / -19 / -21 % | unit-leg sweep |
| same, pull-down | tt +4 / +7 / +10 %, ss +1..+4 %, ff_cold +12 / +24 / +32 % | unit-leg sweep |
| pull-down replica at 3/4 V_s: V_rn at tt; dV/dI at V_s/2, four corners, codes 0, 8, 15 | 0.407 V; +0.4..+5.5 % (V/I -9..-1 %) | unit-leg sweep |

## Model bench: static levels, impedance, step response and block figures

Run: the `model` bench (benches/model.py) by hand, `python3 benches/model.py --corner C --folder
build/runs/model/C`, at tt and ss_hot (at ss_hot every step ran, the table, training and RLM after trim
included). Transistor figures are from the schematic: the regulators'
data-mode operating point at codes 0, 8, 15 (benches/lane.py's DC deck, .op); the driver (txdrv), pads,
the channel at DC and the 100 Ohm receiver on those rails in one ramped static solve (benches/static.py),
trims 0, de-emphasis off; zout = dV/dI of pad P forced at V_s/2 +- 5 mV; the 0-to-3 step through the
channel ladder at code 8. Eye heights and width are from the model (model/eye.py) on that step, with
the UI widths of mux41_edge and the static levels, de-emphasis off; the width at 1e-12 is an estimate
(0.5 ps rms random jitter, 1 mV rms noise).

| figure | tt | ss_hot | row |
|---|---|---|---|
| V_s, V_rp, V_rn at code 8 (mV) | 261.1, 462.3, 404.6 | 264.7, 500.1, 572.9 | |
| swing at the receiver, code 8, static (mVppd) | 223.9 | 244.7 | swing, 225..275: not met at tt |
| receiver levels, code 8 (mV) | +-111.96, +-36.88 | +-122.33, +-40.49 | |
| RLM before trim, code 8 | 0.988 | 0.993 | rlm_pretrim |
| zout pull-up, codes 0 / 8 / 15 (Ohm) | 51.7 / 50.0 / 49.0 | 51.0 / 51.0 / 51.1 | zout, 45..55 |
| zout pull-down, codes 0 / 8 / 15 (Ohm) | 51.1 / 51.6 / 51.7 | 48.6 / 49.5 / 50.1 | zout, 45..55 |
| DC channel (R_dc a line) against the ladder at DC | 0.0000 % | 0.0000 % | |
| step at the receiver 1.6 ns after the inputs' step; static swing | 218.4; 223.9 mV | 238.5; 244.7 mV | |
| start-up residue in the step record before the step arrives | 0.77 mV | 0.61 mV | |
| quarter-phase UI widths, mux41_edge (ps) | 78.21, 78.04 | 76.74, 79.51 | |
| eyes by superposition of PRBS7, lower / middle / upper (model) | 38.9 / 35.0 / 35.5 mV | 43.5 / 40.6 / 39.3 mV | |
| peak-distortion eyes (model) | 25.5 / 24.4 / 25.5 mV | 27.7 / 27.0 / 27.7 mV | |
| eye width at 1e-12, worst eye (model, an estimate) | 0.375 UI | 0.382 UI | eye_width, >= 0.2 |
| comparator offset (one seed), noise, decision time (sacmp decks) | 4.47 mV, 0.47 mV, 56.2 ps | 6.49 mV, 0.62 mV, 81.2 ps | |
| DAC: output at code 0 / V_s, step / V_s (vrefdac_static) | 0.10004, 0.0031371 | 0.10123, 0.0031322 | |
| regulators ready from en, V_s / rails (reg_settle) | deck ends "timestep too small" | 0.57 / 3.27 us | |
| training, reset to trained (model with the logic); trim_up, trim_dn found | not run | 6.91 us; 0, 0 | train_time, <= 20 us |
| RLM after trim, code 8, static (transistors) | not run | 0.993 | rlm, >= 0.95 |
| CPU seconds in all | 401 (no reg_settle) | 787 | budget 180 |
| of which the transistor steps of this bench: regulators, levels, zout, step, trimmed levels | 31, 77, 36, 43, - | 18, 66, 32, 47, 14 | |
| of which block decks: mux41_edge, reg_settle, sacmp, vrefdac_static | 20, 22 (failed), 36, 133 | 26, 172, 50, 355 | |

The swing at tt is 10 % under the ideal 0.9565 V_s (250 mVppd): with the rails that rreg's loops set
for 50 Ohm at mid-level, the large-signal V/I at the outer levels is higher: at symbol 3 at tt, pad P's
pull-up 77 Ohm (its source follower runs near threshold there) and pad N's pull-down 47 Ohm, so the
outer levels close in. Not run yet at tt: training and the RLM after trim (the table needs reg_settle, which
ends "timestep too small" at tt); ss_cold (the regulators' operating point at code 15 is not found) and
ff_cold (the static solve stops at the first change into symbol 2 at code 0); doc/failures.md,
'Model bench'.

## Blocks (schematic, block benches under benches/blocks/)

| block | figure | tt | ss_hot | ss_cold | ff_cold | run |
|---|---|---|---|---|---|---|
| clkbuf | ck_k to p_k delay (ps) | 27.3 | 38.0 | 32.7 | 20.5 | clkbuf_timing |
| clkbuf | p/pb gap (+) or overlap (-) at 50 % (ps) | +0.2..+0.8 | -0.5..+1.6 | +0.1..+1.1 | +0.4..+0.5 | clkbuf_timing |
| clkbuf | p/pb 20-80 % edge, worst (ps; budget 15 at ss) | 8.3 | 13.4 | 10.4 | 5.4 | clkbuf_edges |
| clkdiv | ck0 pin to sclk rise (ps) | 37.0 | 53.4 | 46.6 | 26.5 | clkdiv_timing |
| clkdiv | ck0 edges from rst_n release to first sclk rise | 3 | 3 | 3 | 3 | clkdiv_reset |
| clkbuf + clkdiv | power from VDD (uW) | 182 | 173 | 168 | 195 | clkbuf_power, clkdiv_power |
| drv | dV/dI at V_s/2, pull-up / pull-down, code 8, rails set by a bench replica at V/I (Ohm) | 44.9 / 53.7 | 47.8 / 50.8 | 46.8 / 51.7 | 40.7 / 62.0 | drv_zout |
| rreg + drv | zout (dV/dI) with rreg's chord replicas, pull-up / pull-down, code 8 (Ohm) | 49.6 / 50.9 | 50.4 / 48.9 | 50.8 / 51.4 | 46.1 / 50.6 | rreg_dc |
| txdrv | levels at the receiver, code 8, static (mV) | +-121.6, +-40.4 | | | | txdrv_levels |
| txdrv | RLM before trim, static | 0.996 | | | | txdrv_levels |
| txdrv | trim step, each inner level (% of swing); range | 0.462; +6.9 / -7.4 | | | | txdrv_levels |
| txdrv | V_s current in data mode (mA) | 1.52 | | | | txdrv_tran (24 symbols counted) |
| rreg | current from VDD, code 8, rails idle (uA) | 655 | | | | rreg_dc |
| channel | differential loss at 6.4 / 12.8 GHz (dB); DC gain | 3.00 / 4.68; 0.9565 | | | | channel bench (no corner) |

Figures left blank were not run at that corner.

### Clocks and data path

Schematic; block decks under benches/blocks/, run by benches/ngrun.py at each corner with the decks'
own loads: clkbuf's q_k 8 fF, p_k and pb_k 4 fF; clkdiv's sclk and sclkb 12 fF, wclk 2 fF; mux41's q and
qb 5 fF; the mux84 and retime flops their lane loads. datapath_chain drives sclk from kit buffers
(clkdiv's stand-in) and carries 80 PRBS7 symbols through 8 mux84, 2 retime and 4 mux41. clkbuf_power,
mux41_edge (mux41 with 4-fin NMOS select stacks) and datapath_chain were run at the four corners on this
version, every other deck at tt (its tt figures agree with its first run to the digits shown); the other
corners of clkbuf_timing, clkbuf_edges, the clkdiv decks, mux84_window and retime_dff are from their
first runs, on the same netlists and decks.

clkbuf:

| figure | tt | ss_hot | ss_cold | ff_cold | deck |
|---|---|---|---|---|---|
| ck_k to q_k rise (ps) | 19.7 | 28.9 | 24.5 | 13.9 | clkbuf_timing |
| ck_k to p_k rise (ps) | 27.3 | 38.0 | 32.7 | 20.5 | clkbuf_timing |
| gap (+) or overlap (-) between windows, p and pb, 50 % (ps) | +0.2..+0.8 | -0.5..+1.6 | +0.1..+1.1 | +0.4..+0.5 | clkbuf_timing |
| p_k against pb_k crossing, worst (ps) | 0.7 | 1.6 | 0.9 | 0.4 | clkbuf_timing |
| phase skew of q and p (ps; identical phases, no mismatch) | < 0.001 | < 0.001 | < 0.001 | < 0.001 | clkbuf_timing |
| p, pb 20-80 % edge, worst (ps; budget 15 at ss) | 8.3 | 13.4 | 10.4 | 5.4 | clkbuf_edges |
| q 20-80 % edge, worst (ps) | 14.6 | 24.0 | 18.8 | 9.2 | clkbuf_edges |
| power from VDD, its loads' charge included (uW) | 154.8 | 147.0 | 143.2 | 166.0 | clkbuf_power |

Wire loads doubled (wscale = 2, tt, clkbuf_timing): ck_k to p_k 31.1 ps, gap -1.0..+1.2 ps, crossing
1.5 ps.

clkdiv:

| figure | tt | ss_hot | ss_cold | ff_cold | deck |
|---|---|---|---|---|---|
| ck0 edges from rst_n's release to sclk's first rise, both release phases | 3 | 3 | 3 | 3 | clkdiv_reset |
| wclk on sclk's rises, outputs held in reset (1 = yes) | 1, 1 | 1, 1 | 1, 1 | 1, 1 | clkdiv_reset |
| q0 at the pin to sclk rise / fall (ps) | 37.0 / 37.9 | 53.4 / 55.2 | 46.6 / 47.9 | 26.5 / 26.8 | clkdiv_timing |
| bench ck0 to q0 through clkbuf (ps) | 18.9 | 27.4 | 23.2 | 13.6 | clkdiv_timing |
| sclk against sclkb crossing, worst (ps) | 0.6 | 1.6 | 1.0 | 0.2 | clkdiv_timing |
| wclk rise less sclk rise (ps) | -1.1 | -0.9 | -0.8 | -1.2 | clkdiv_timing |
| sclk, sclkb 20-80 % edge, worst (ps) | 16.1 | 26.6 | 20.8 | 10.1 | clkdiv_timing |
| power from VDD with its loads (uW) | 29.2 | 28.3 | 27.3 | 30.8 | clkdiv_power |
| clkbuf and clkdiv together (uW; budget 2500 at tt) | 182 | 173 | 168 | 195 | clkdiv_power |

Wire loads doubled (wscale = 2, tt, clkdiv_timing): q0 to sclk rise 41.2 ps, crossing 0.5 ps.

mux84 (set-up and hold of d0 and d1 to sclk's rising edge at the slice's pins, 50 % points, worst of d0
and d1 and of rising and falling data):

| figure | tt | ss_hot | ss_cold | ff_cold | deck |
|---|---|---|---|---|---|
| set-up (ps) | 24.5 | 34.9 | 29.6 | 17.4 | mux84_window |
| hold (ps) | -12.8 | -17.0 | -15.6 | -10.2 | mux84_window |
| sclk to q, mean of both slots and edges (ps) | 16.9 | 24.5 | 21.3 | 12.1 | mux84_window |
| power, 8 slices, PRBS7 at 25.6 Gb/s (mW; clock pins' charge is clkdiv's) | 0.009 | 0.009 | 0.008 | 0.010 | datapath_chain |

The logic's data may therefore change anywhere from the launching sclk edge to 590 ps after it at every
corner.

retime:

| figure | tt | ss_hot | ss_cold | ff_cold | deck |
|---|---|---|---|---|---|
| flop clock-to-q (ps) | 9.8 | 15.7 | 12.6 | 6.3 | retime_dff |
| flop set-up (ps) | 27.6 | 43.4 | 33.1 | 18.1 | retime_dff |
| flop hold (ps) | -16.6 | -18.9 | -19.9 | -13.4 | retime_dff |
| hand-off margin, worst of 16 main and post lanes (UI; budget 0.4) | 0.96 | 0.95 | 0.96 | 0.97 | datapath_chain |
| set-up margin, worst of 22 flop inputs, less 43.4 ps (UI) | 0.28 | 0.19 | 0.26 | 0.33 | datapath_chain |
| hold margin, worst of 22 flop inputs, less -13.4 ps (UI) | 1.27 | 1.30 | 1.28 | 1.25 | datapath_chain |
| symbol order errors at the four mux41 outputs, 64 UI | 0 | 0 | 0 | 0 | datapath_chain |
| power, both instances, PRBS7 (mW; quarter phases' charge is clkbuf's) | 0.027 | 0.026 | 0.022 | 0.029 | datapath_chain |

mux41 (lanes 1, 0, 1, 0, so q toggles every UI):

| figure | tt | ss_hot | ss_cold | ff_cold | deck |
|---|---|---|---|---|---|
| 20-80 % edge, worst of q and qb (ps; budget 25 at ss) | 14.9 | 23.9 | 18.8 | 9.9 | mux41_edge |
| p_k rise to q, mean of four lanes (ps) | 31.6 | 44.9 | 38.6 | 23.2 | mux41_edge |
| spread of that delay over the four lanes (ps) | 0.07 | 1.39 | 0.33 | 0.65 | mux41_edge |
| worst UI width error on q (ps) | 0.08 | 1.39 | 0.34 | 0.67 | mux41_edge |
| duty error, high time / period - 50 % (%) | +0.05 | -0.89 | +0.22 | +0.43 | mux41_edge |
| q against qb crossing, worst (ps) | 0.15 | 0.68 | 0.22 | 0.25 | mux41_edge |
| power, four instances, PRBS7 (mW) | 0.098 | 0.094 | 0.090 | 0.104 | datapath_chain |

## Regulators (schematic)

Run A: the regulators' data-mode DC run (the deck of benches/lane.py's reg_dc_deck: sreg and rreg, codes
through kit tie cells, V_s loaded by 1.74 mA and V_rp, V_rn by 149 and 70.5 uA as resistors), one
operating point a corner and code (build/runs/reg/dc_*). Run B: benches/blocks/sreg_dc.sp (sreg alone,
V_s loaded by the inner symbol's 105 Ohm x 261/258, ib_r into a 16-fin diode). Run C: a static run of the
committed driver (drvin, predrv, drv), pads, channel and 100 Ohm receiver at the rails of run A, tt,
symbols 0 and 3, de-emphasis off, trims 0. Schematic; no run at ss_cold (run A has no operating point
there; doc/failures.md).

| figure | tt | ss_hot | ss_cold | ff_cold | run |
|---|---|---|---|---|---|
| V_s at codes 0 / 8 / 15 (mV; design 156.5 / 260.9 / 313.0) | 159.6 / 261.1 / 312.0 | 167.5 / 264.7 / 314.5 | no figure | no figure (code 8 fails) | A |
| V_ref (mV) | 298.0 | 301.1 | | | A, code 8 |
| rdy of sreg / rreg, codes 0, 8, 15 | high / high | low at code 0 (V_s +7.0 %), high / high | | | A |
| V_rp / V_rn at codes 0 / 8 / 15 (mV) | 386 / 388, 462 / 405, 499 / 414 | 421 / 589, 500 / 573, 538 / 564 | | | A |
| rreg replica error dn - 7/8 V_s, dp - V_s, code 8 (mV) | -0.70, -0.60 | -1.98, -2.12 | | | A |
| ib_r against V_s / R_ext at codes 0 / 8 / 15 (%) | -2.32 / -1.19 / -1.02 | | | | B |
| V_s at codes 0 / 8 / 15, inner-symbol load (mV) | 159.5 / 260.9 / 311.8 | | | | B |
| sreg's own VDD current, code 8 (uA; of it ib_r 51.6) | 145.7 | | | | B |
| static swing at the receiver, code 8 (mVppd; row 225..275) | 223.9 | | | | C |
| pull-up / pull-down V/I at the outer symbol (Ohm) | 76.6 / 47.4 | | | | C |

Settling from en (benches/blocks/reg_settle.sp) has no figure yet: the run stops at rdy's rise at a
coarse step (doc/failures.md).
