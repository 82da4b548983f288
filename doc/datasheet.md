# pam4tx datasheet (preliminary)

pam4tx is a PAM4 transmitter lane for the host link of an accelerator SoC: 12.8 GBd, 25.6 Gb/s, on
ASAP7 LVT FinFETs at 0.70 V +-5 %, -40..125 C. A swing regulator (sreg) sets the driver supply V_s from
a reference current in a precision resistor; two replica loops (rreg) set the predriver rails V_rp and
V_rn so that each side of the N-over-N voltage-mode driver presents 50 Ohm; the driver is segmented
2:1 between MSB and LSB, with a trim group that moves each inner level alone and a post-cursor
de-emphasis group. A trim loop (a fine DAC on V_s, a StrongARM comparator and the logic's sequencer)
measures the four static levels at the pads after reset and trims the inner two. The design is
doc/architecture.md.

Pre-layout: every figure below is from the schematic (hand-written subcircuits with estimated wire
loads of 0.15 fF a net, ideal R and C with the corner's spread) in ngspice 45 with the kit's BSIM-CMG
models, or from the model (model/, on block runs at the same corner), and says which, with the run that
made it. No figure comes from an extracted layout (on ASAP7 nothing analog is drawn). ngspice's devices
are silent in transient: a lane run proves no error rate, and the count of bits simulated is given with
each lane figure; a rate from the model is an estimate with the jitter and noise it assumes. No
compliance with a standard is claimed.

## Operating conditions

| item | min | typ | max | unit |
|---|---|---|---|---|
| VDD (every supply group) | 0.665 | 0.700 | 0.735 | V |
| junction temperature | -40 | 25 | 125 | C |
| symbol rate | | 12.8 | | GBd |
| quarter-phase clocks ck0..ck270 (bench) | | 3.2 | | GHz |
| word clock wclk (from clkdiv) | | 800 | | MHz |
| reference current iref, into sreg's pin | | 60 | | uA |
| precision resistor R_ext, rext to vss | | 5.00 | | kOhm |
| V_ref = iref x R_ext, at sreg's rext pin | | 300 | | mV |
| load a side: pad and ESD capacitance | | 150 | | fF |
| load: the project's channel (3.0 dB at 6.4 GHz, DC gain 0.9565) into a 100 Ohm receiver with 150 fF pads | | | | |
| V_s at swing codes 0 / 8 (nominal) / 15, sreg's design values | 177.5 | 295.8 | 354.9 | mV |

Corners simulated (signoff/pam4tx.limits.toml): tt (0.700 V, 25 C, R and C x 1.0), ss_hot (0.665 V,
125 C, x 1.1), ss_cold (0.665 V, -40 C, x 1.1), ff_cold (0.735 V, -40 C, x 0.9). The bench's R_ext,
iref, channel and receiver do not spread.

## Ports

tx_lane (circuits/tx_lane.sp, the analog lane; SPICE ports, bit 0 first):

| port | dir | domain | function |
|---|---|---|---|
| dm0..dm7, dl0..dl7 | in | VDD | m and l bits of 8 symbols a sclk cycle from tx_digital's d_m, d_l; launched after a rising edge of sclk, valid from that edge to 590 ps after it |
| ck0 ck90 ck180 ck270 | in | VDD | bench quarter phases, 3.2 GHz |
| rst_n | in | VDD | chip reset, active low, asynchronous; clkdiv synchronises it on ck0 |
| s0..s3 | in | VDD | swing code, nominal 8 |
| tu0..tu4, td0..td4 | in | VDD | trim codes of the upper and lower inner levels, two's complement, 0.46 % of the swing a unit |
| de0 de1 | in | VDD | de-emphasis n = de0 + 2 de1: n/24 of the driver on the inverted previous symbol |
| idle | in | VDD | electrical idle: P and N carry the same static symbol |
| en_sreg en_rreg | in | VDD | regulator enables |
| iref | in | analog | bench reference current, 60 uA |
| rext | io | analog | bench precision resistor, 5.00 kOhm to vss |
| padp padn | out | 0..V_s | output pads |
| sclk sclkb wclk | out | VDD | 1.6 GHz, its complement, 800 MHz; first sclk rise on the 3rd ck0 edge after rst_n rises |
| vs_rdy vr_rdy | out | VDD | regulators in regulation |
| vdd_sreg vdd_rreg vdd_clk vdd_data vss | | | supply groups: sreg, rreg, clocks, data path; ground |

The trim loop's cells, sacmp and vrefdac, are characterised as blocks ('Trim loop cells' below) and
are not wired into tx_lane's netlist.

tx_digital (rtl/tx_digital.sv, synthesisable SystemVerilog):

| port | dir | function |
|---|---|---|
| wclk | in | 800 MHz word clock from clkdiv |
| sclk | in | 1.6 GHz from clkdiv |
| rst_n | in | chip reset, active low; released inside from a wclk-synchronised copy |
| din[31:0] | in | 16 Gray-coded symbols a wclk, symbol 0 in din[1:0], sent first |
| reg_we, reg_addr[3:0], reg_wdata[7:0] | in | register write port (on wclk) |
| reg_rdata[7:0] | out | register read-back |
| d_m[7:0], d_l[7:0] | out | to tx_lane's dm, dl: symbol k of 8 a sclk period |
| swing[3:0], deemph[1:0], idle | out | to sreg and the driver; deemph is 0 while training |
| trim_up[4:0], trim_dn[4:0] | out | to the driver |
| en_sreg, en_rreg | out | regulator enables |
| cmp_clk, cmp_swap, cmp_pad, dac[7:0] | out | to sacmp (clk, swap, sel) and vrefdac (code) |
| cmp_out, vs_rdy, vr_rdy | in | from sacmp, sreg, rreg |
| trained, trim_oor, reg_timeout | out | status |

## Registers

rtl/tx_regs.sv; 8-bit data, written on wclk; unused bits read 0, bits 7:5 of a write are ignored.

| address | register | bits | reset | access | function |
|---|---|---|---|---|---|
| 0x0 | control | [0] idle, [1] prbs_en, [2] cal_start, [3] trim_ovr | 0x00 | read/write; cal_start reads 0 | electrical idle; PRBS7 in place of din; a 1 written to cal_start starts a calibration; trim codes from the override registers while not training |
| 0x1 | swing | [3:0] | 0x08 | read/write | sreg's swing code; a write retrains |
| 0x2 | de-emphasis | [1:0] | 0x01 | read/write | n/24 of the driver on the inverted previous symbol, 0 off; forced to 0 on the pins while training |
| 0x3 | trim_up override | [4:0] | 0x00 | read/write | two's complement |
| 0x4 | trim_dn override | [4:0] | 0x00 | read/write | two's complement |
| 0x5 | trim_up | [4:0] | 0x00 | read only | the code on the pins |
| 0x6 | trim_dn | [4:0] | 0x00 | read only | the code on the pins |
| 0x7 | status | [0] trained, [1] trim_oor, [2] reg_timeout, [3] busy, [6:4] passes | 0x00 | read only | training state; passes of the last training |

After rst_n the sequencer enables both regulators, waits for vs_rdy and vr_rdy (reg_timeout after
8 us), then trains (at most 4 passes); trained rises when done, trim_oor when a trim code reaches -16 or
+15 or a level lies outside the DAC's span.

## Specification rows at the four corners

Every row of signoff/pam4tx.limits.toml, from CI's whole `signoff run signoff/pam4tx.toml` (clean clone of
commit b8a3658, 2026-12-20; the lane's receiver fold centred on the widest phase). A dash:
the row holds at tt alone. Source: transistors (schematic runs), model, or both as the row states.

| row | limit | tt | ss_hot | ss_cold | ff_cold | source |
|---|---|---|---|---|---|---|
| prbs_errors_tt | 0 bits | 0 of 254 | - | - | - | transistors (lane) |
| prbs_bits_tt | >= 254 bits | 254 | - | - | - | transistors (lane) |
| prbs_errors | 0 bits | 0 of 254 | 0 of 254 | 0 of 254 | 0 of 254 | transistors (lane) |
| prbs_bits | >= 254 bits | 254 | 254 | 254 | 254 | transistors (lane) |
| eye_upper | >= 30 mV | 43.82 | 49.26 | 42.91 | 37.81 | transistors (lane) |
| eye_middle | >= 30 mV | 39.85 | 43.76 | 39.94 | 33.31 | transistors (lane) |
| eye_lower | >= 30 mV | 43.95 | 49.78 | 44.03 | 40.27 | transistors (lane) |
| energy | <= 0.6 pJ/b | 0.0865 | - | - | - | transistors (lane) |
| energy_stretch | <= 0.35 pJ/b (stretch) | 0.0865 (met) | - | - | - | transistors (lane) |
| handoff_margin | >= 0.25 UI | 0.820 | 0.724 | 0.798 | 0.873 | transistors (lane) |
| model_agreement | <= 20 % | 13.97 | 18.17 | 12.11 | 25.63 (unmet) | model against transistors (lane) |
| swing | 225..275 mVppd | 239.73 | 264.63 | 236.34 | 220.65 (unmet) | transistors (model bench) |
| zout | 45..55 Ohm | 49.90..53.66 | 48.54..53.69 | 51.05..54.50 | 46.34..51.12 | transistors (model bench) |
| rlm | >= 0.95 | 0.9863 | 0.9889 | 0.9839 | 0.9874 | transistors, codes from the logic on the model (model bench) |
| rlm_pretrim | printed (stretch) | 0.9863 | 0.9889 | 0.9886 | 0.9874 | transistors (model bench) |
| eye_width | >= 0.2 UI | 0.406 | 0.360 | 0.442 | 0.280 | model (an estimate at 1e-12, 0.5 ps rms RJ, 1 mV rms noise) |
| train_time | <= 20 us | 4.48 | 4.68 | 8.61 | 4.44 | model with the logic |
| rlm_mismatch | >= 0.95 | not built | - | - | - | transistors and model (mismatch) |
| zout_mismatch | 45..55 Ohm | not built | - | - | - | transistors (mismatch) |
| swing_mismatch | 225..275 mVppd | not built | - | - | - | transistors (mismatch) |
| mismatch_samples | >= 8 | not built | - | - | - | mismatch |
| channel_loss | 2.85..3.15 dB | 3.00 | - | - | - | channel model (channel) |
| logic_failures | 0 | 0 (13 cases) | - | - | - | RTL in Icarus, model plant (logic) |
| logic_unknown_outputs | 0 | 0 | - | - | - | RTL in Icarus (logic) |
| flow_violations | 0 | not built | - | - | - | stock OpenROAD flow (flow) |
| setup_slack_slow | >= 0 ns | not built | - | - | - | stock OpenROAD flow (flow) |
| hold_slack_slow | >= 0 ns | not built | - | - | - | stock OpenROAD flow (flow) |
| setup_slack_fast | >= 0 ns | not built | - | - | - | stock OpenROAD flow (flow) |
| hold_slack_fast | >= 0 ns | not built | - | - | - | stock OpenROAD flow (flow) |

## Versions of the figures below

sreg's nominal V_s changed from 261.1 mV (250 mV / 0.9565, the channel's DC gain) to 295.8 mV
(250 mV / 0.845, the driver's measured static gain to the receiver; doc/failures.md, swing regulator),
with rreg's replica ratios after it; the lane now runs the trim codes that the logic finds on the
model, where the runs below held trims at 0. Figures taken before either change are marked so:

| section, runs | sreg's nominal V_s | trim codes |
|---|---|---|
| Lane with the trained codes (commits 281380c, 6be7743) | current, 295.8 mV | trained by the logic on the model |
| Lane, runs tt_b, ss_hot_b, ss_cold_b, ff_cold_b | earlier, 261.1 mV; supply nets not yet set at the start | 0 |
| Lane, runs tt_c, ss_hot_c | current, 295.8 mV | 0 |
| Driver | earlier (drv_zout at V_s = 257.7 mV) | 0 |
| Model bench | current | trained by the logic on the model |
| Blocks: drv, rreg + drv, txdrv, rreg rows | earlier | 0 |
| Blocks: clocks and data path | no dependence on V_s | |
| Regulators, runs A-H | current | |
| Trim loop cells: the DAC at V_s = 313.6 mV and sacmp at 38, 130, 238 mV | earlier code 15's V_s and earlier codes' pad levels | |

## Lane at the four corners (transistors, schematic)

CI's run of commit b8a3658 (the `lane` bench at each corner under signoff, schematic; swing code 8,
de-emphasis 1/24, 2 ps largest step, 32 symbols of warm-up, 127 symbols (254 bits) compared, the
receiver's fold centred on the widest phase; the model's eyes are model figures on the same corner's
block runs):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| trim codes found on the model (trim_up, trim_dn); training (us, model) | 0, 0; 4.48 | 0, 0; 4.68 | 0, -1; 8.61 | 0, 0; 4.44 |
| bit errors | 0 of 254 | 0 of 254 | 0 of 254 | 0 of 254 |
| eyes, lower / middle / upper (mV) | 43.95 / 39.85 / 43.82 | 49.78 / 43.76 / 49.26 | 44.03 / 39.94 / 42.91 | 40.27 / 33.31 / 37.81 |
| the model's eyes (mV) | 48.95 / 45.42 / 46.06 | 54.34 / 51.71 / 51.10 | 47.52 / 44.78 / 45.26 | 48.29 / 41.85 / 43.65 |
| model against transistors, worst eye (%) | 13.97 | 18.17 | 12.11 | 25.63 |
| energy: total; sreg + iref / rreg / clocks / data path (pJ/b) | 0.0824; 0.0469 / 0.0164 / 0.0035 / 0.0155 | 0.0894; 0.0545 / 0.0179 / 0.0031 / 0.0139 | 0.0762; 0.0447 / 0.0164 / 0.0028 / 0.0123 | 0.0853; 0.0448 / 0.0176 / 0.0043 / 0.0186 |
| bypass charge given up, V_s / V_rp / V_rn (pJ/b) | 0.0025 / 0.0005 / 0.0012 | 0.0020 / 0.0008 / 0.0009 | 0.0021 / -0.0003 / 0.0011 | 0.0025 / -0.0000 / 0.0012 |
| energy row: total + bypass (pJ/b; mW) | 0.0865; 2.215 | 0.0931; 2.384 | 0.0790; 2.023 | 0.0889; 2.276 |
| groups against the total (%) | 0.000 | -0.000 | -0.000 | -0.000 |
| hand-off margin (UI); worst mux84 input (UI) | 0.820; 1.248 | 0.724; 1.023 | 0.798; 1.136 | 0.873; 1.398 |
| CPU: model part / regulators and driver run / transient / all (s) | 200 / 153 / 1306 / 1659 | 189 / 150 / 1300 / 1639 | 205 / 157 / 1331 / 1693 | 205 / 151 / 1361 / 1716 |

The runs below come from earlier versions of the bench.

With the trained codes, on the current sreg: the lane bench as it stands, the model bench first at the
same corner, then the lane with the trim codes that the logic found on the model; swing code 8,
de-emphasis 1/24, 2 ps largest step, 32 symbols of warm-up, 127 symbols (254 bits) compared. Eyes and
energy from the transistors (schematic); the model's eyes from the model on the model bench's block
runs.

| figure | tt | ss_cold | ff_cold |
|---|---|---|---|
| trim codes found on the model (trim_up, trim_dn); training time (model with the logic, us) | 0, 0; 4.48 | 0, -1; 8.61 | 0, 0; 4.44 |
| bit errors | 0 of 254 | 0 of 254 | 0 of 254 |
| eyes at each centre phase, lower / middle / upper (mV) | 43.9 / 39.8 / 43.8 | 38.4 / 37.8 / 40.4 | 40.2 / 33.2 / 37.8 |
| the model's eyes, same pattern and de-emphasis (mV) | 49.0 / 45.4 / 46.1 | 47.5 / 44.8 / 45.3 | 48.3 / 41.8 / 43.7 |
| model against transistors, worst eye (%; row model_agreement <= 20) | 14.1 | 23.9 | 25.9 |
| mean levels at the slicing phase, span (mVppd) | 190.8 | 188.2 | 172.3 |
| energy: total; by group sreg + iref / rreg / clocks / data path (pJ/b) | 0.0827; 0.0471 / 0.0166 / 0.0035 / 0.0155 | 0.0765; 0.0449 / 0.0166 / 0.0028 / 0.0122 | 0.0859; 0.0451 / 0.0179 / 0.0043 / 0.0186 |
| groups against the total (%) | 0.000 | 0.000 | 0.000 |
| bypass charge given up, V_s / V_rp / V_rn (pJ/b) | 0.0023 / 0.0005 / 0.0011 | 0.0019 / -0.0004 / 0.0011 | 0.0022 / -0.0002 / 0.0011 |
| energy row: total + bypass (pJ/b; mW) | 0.0866; 2.22 | 0.0791; 2.03 | 0.0891; 2.28 |
| V_s, V_rp, V_rn at the regulators' operating point (mV) | 294.6, 474.4, 415.0 | 288.0, 514.4, 460.6 | 295.3, 454.2, 372.1 |
| V_s mean while counting (mV); its error before counting (mV); ripple (% pk-pk) | 298.5; 3.39; 1.67 | 291.0; 2.75; 1.38 | 298.1; 3.70; 1.82 |
| rail drift over the counted window, V_s / V_rp / V_rn (mV) | -4.1 / -0.4 / -1.0 | -3.4 / +0.4 / -0.9 | -4.3 / +0.2 / -1.1 |
| worst hand-off margin (UI); worst mux84 input margin (UI) | 0.820; 1.224 | 0.798; 1.211 | 0.873; 1.303 |
| CPU time of the bench's ngspice runs, the model bench's included (min) | 31.2 | 36.0 | 35.4 |

tt by signoff (commit 281380c); ss_cold and ff_cold by `python3 benches/lane.py --corner C` on a clone
at commit 6be7743 (the same lane with regop's operating point at every corner). The model's eyes are
5-26 % above the transistors' at every eye and corner, so model_agreement is missed at ss_cold and
ff_cold (doc/design_review.rst, F15). ss_hot on this version (CI's run): 0 errors in 254 bits, eyes
53.43 / 43.76 / 44.50 mV, model 18.15 % off, energy row 0.0932 pJ/b, hand-off 0.724 UI, 35.2 CPU-min;
CI's run repeats the tt, ss_cold and ff_cold figures above.

The earlier runs below show the other corners and how the figures moved.

Runs: the `lane` bench (benches/lane.py), runs tt_b, ss_hot_b, ss_cold_b and ff_cold_b: swing code 8,
trims at 0, de-emphasis 1/24, 2 ps largest step; 32 symbols of warm-up at the receiver, then 127 symbols
(254 bits, one PRBS7 period) compared. **These four runs predate the current sreg and the trained
codes**: sreg with its V_s nominal at 0.25/0.9565 V, trims at 0, and the regulators started from their
data-mode operating point with the supply nets not yet set at the start (doc/failures.md, Lane), so
rreg's bias is missing from these energy figures. Schematic; 254 bits prove no error rate.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| bit errors | 0 of 254 | 0 of 254 | 0 of 254 | 0 of 254 |
| eyes at each centre phase, lower / middle / upper (mV) | 40.9 / 35.5 / 39.1 | 49.0 / 40.0 / 40.8 | 35.4 / 33.7 / 36.8 | 35.5 / 27.4 / 32.6 |
| mean levels at the slicing phase, span (mVppd) | 176.9 | 193.1 | 175.9 | 159.2 |
| energy: total (one VDD source, with iref) (pJ/b) | 0.0606 | 0.0668 | 0.0547 | 0.0617 |
| energy by group: sreg + iref / rreg / clocks / data path (pJ/b) | 0.0403 / 0.0013 / 0.0035 / 0.0155 | 0.0470 / 0.0029 / 0.0031 / 0.0138 | 0.0390 / 0.0006 / 0.0028 / 0.0123 | 0.0379 / 0.0009 / 0.0043 / 0.0186 |
| groups against the total (%) | -0.000 | -0.000 | +0.000 | -0.000 |
| bypass charge given up, V_s / V_rp / V_rn (pJ/b) | 0.0025 / 0.0038 / 0.0023 | 0.0020 / 0.0032 / 0.0027 | 0.0023 / 0.0040 / 0.0024 | 0.0024 / 0.0043 / 0.0023 |
| energy row: total + bypass (pJ/b; mW) | 0.0692; 1.77 | 0.0748; 1.91 | 0.0634; 1.62 | 0.0708; 1.81 |
| rail drift over the counted window, V_s / V_rp / V_rn (mV) | -4.6 / -3.5 / -2.1 | -3.5 / -2.8 / -2.4 | -3.9 / -3.5 / -2.1 | -4.7 / -4.2 / -2.2 |
| data-mode loads from the driver run: V_s (mA) / V_rp / V_rn (uA) | 1.478 / 138 / 75 | 1.832 / 145 / 114 | 1.504 / 144 / 80 | 1.311 / 139 / 68 |
| V_s, V_rp, V_rn at the regulators' operating point (mV) | 261.1, 462.2, 404.6 | 264.7, 492.5, 573.0 | 255.2, 504.4, 453.5 | 261.5, 442.6, 364.1 |
| V_s mean while counting (mV) | 265.0 | 269.3 | 258.2 | 264.6 |
| worst hand-off margin (UI) | 0.820 | 0.724 | 0.798 | 0.873 |
| worst mux84 input margin to sclk (UI) | 1.224 | 1.078 | 1.211 | 1.303 |
| CPU time of the bench's ngspice runs (min) | 25.5 | 22.7 | 25.5 | 26.6 |

On the current sreg (V_s nominal 0.25/0.845 V), supply and pin nets set at the start, trims still at 0
(before the lane ran the model bench and took its codes); same bench, count and step:

| figure | tt (run tt_c) | ss_hot (run ss_hot_c) |
|---|---|---|
| bit errors | 0 of 254 | 0 of 254 |
| eyes at each centre phase, lower / middle / upper (mV) | 44.8 / 40.6 / 44.6 | 53.4 / 43.8 / 44.5 |
| mean levels at the slicing phase, span (mVppd) | 195.3 | 210.4 |
| energy: total (pJ/b) | 0.0834 | 0.0896 |
| energy by group: sreg + iref / rreg / clocks / data path (pJ/b) | 0.0482 / 0.0162 / 0.0035 / 0.0155 | 0.0546 / 0.0181 / 0.0031 / 0.0139 |
| groups against the total (%) | 0.000 | 0.000 |
| bypass charge given up, V_s / V_rp / V_rn (pJ/b) | 0.0022 / 0.0007 / 0.0015 | 0.0019 / 0.0008 / 0.0009 |
| energy row: total + bypass (pJ/b; mW) | 0.0878; 2.25 | 0.0932; 2.39 |
| rail drift over the counted window, V_s / V_rp / V_rn (mV) | -4.1 / -0.6 / -1.4 | -3.3 / -0.7 / -0.8 |
| data-mode loads from the driver run: V_s (mA) / V_rp / V_rn (uA) | 1.640 / 142 / 77 | 2.016 / 146 / 120 |
| V_s, V_rp, V_rn at the regulators' operating point (mV) | 294.5, 481.8, 411.2 | 295.8, 506.6, 594.5 |
| V_s mean while counting (mV); its error before counting (mV); ripple (% pk-pk) | 298.6; 3.36; 1.66 | 300.5; 2.52; 1.37 |
| worst hand-off margin (UI) | 0.820 | 0.724 |
| worst mux84 input margin to sclk (UI) | 1.224 | 1.078 |
| CPU time of the bench's ngspice runs (min) | 22.4 | 24.1 |

At ss_cold and ff_cold the lane on the current sreg stopped at the regulators' operating point (runs
ss_cold_c and ff_cold_c: op "no simulations run", the static fallback unsettled); the bench now finds it
by the temperature sweep (benches/regop.py); the current figures at those corners are in the table above.

### The lane bench's cost

The lane bench with specialised predrivers (a trial, not kept: doc/failures.md, Driver; 144 devices
fewer) and KLU in its driver-alone run (kept), against CI's run of commit b8a3658 (`signoff sim`, the old
predrivers, Sparse throughout). After: `python3 benches/lane.py --corner C --folder build/runs/C_pd` at
commits cc977c6 and 441de8c, runs tt_pd and ff_cold_pd, side by side. Schematic; 2 ps largest step, 32
symbols of warm-up, 127 counted.

| figure | tt before | tt after (tt_pd) | ff_cold before | ff_cold after (ff_cold_pd) |
|---|---|---|---|---|
| bit errors | 0 of 254 | 0 of 254 | 0 of 254 | 0 of 254 |
| eyes, lower / middle / upper (mV) | 43.95 / 39.85 / 43.82 | 45.07 / 41.92 / 44.05 | 40.27 / 33.31 / 37.81 | 39.73 / 35.19 / 37.95 |
| the model's eyes (mV); model against transistors, worst (%) | 48.95 / 45.42 / 46.06; 13.97 | 49.52 / 45.49 / 46.45; 9.88 | 48.29 / 41.85 / 43.65; 25.63 | 47.55 / 41.54 / 43.81; 19.68 |
| energy: total; data path (pJ/b) | 0.0824; 0.0155 | 0.0798; 0.0128 | 0.0853; 0.0186 | 0.0822; 0.0152 |
| energy row: total + bypass (pJ/b; mW) | 0.0865; 2.215 | 0.0840; 2.151 | 0.0889; 2.276 | 0.0858; 2.197 |
| V_s load of the driver alone (mA) | 1.6011 | 1.6098 | 1.4245 | 1.4366 |
| hand-off margin; worst mux84 input (UI) | 0.820; 1.248 | 0.820; 1.248 | 0.873; 1.398 | 0.873; 1.398 |
| transient: points; Newton iterations | 8539; 33016 | 8540; 33024 | 8539; 34408 | 8539; 34156 |
| CPU: model part / regulators and driver alone / transient / all (s) | 200 / 153 / 1306 / 1659 | 154 / 97 / 1103 / 1354 | 205 / 151 / 1361 / 1716 | 161 / 96 / 1133 / 1389 |
| CPU in all (min) | 27.6 | 22.6 | 28.6 | 23.1 |

The middle eye rises by 2.1 mV at tt and 1.9 mV at ff_cold and the energy row falls 3 %: a design
change, not the solver's; the cause of the eyes' rise is not isolated (the main groups' first stage
no longer changes its pull-down with the other bit, doc/failures.md, Driver).

The machine's load moves these CPU figures by up to a quarter: run tt_pd's transient deck took 1387
CPU-s when run again beside CI's tt deck, which took 1475 (runs new_tt, base_tt, side by side, the
same figures as before to the last digit). The predrivers' share is that pair's 6 % (5.1 % of the
devices, iterations and points unchanged); the driver-alone run under KLU took 104 against 116 CPU-s under
Sparse (runs drv_klu_tt2, drv_sp_tt, side by side, CI's driver deck at tt, loads equal to 7 digits). The budget of
14 CPU-min is not met (doc/failures.md, Lane bench).

CPU seconds of one lane run at tt (one core, a machine shared by other runs: the same transient took
1199 and 1305 CPU-s in runs tt_p2 and tt_final, so figures repeat to about 10 %), by step, before and
after the bench's static inputs became resistors (19 kit tie cells, 38 devices, out of the run), the
logic's data sources became held levels with 10 ps edges, and the counted window moved 3 UI earlier;
the largest step is 2 ps in both. Schematic, by hand (`python3 benches/lane.py --corner tt`).

| step | before: commit 81e960d | after: run tt_final (commit 9f4ac1a) | after, model bench --lane: run tt_merged (commit c4b620b) |
|---|---|---|---|
| model bench (subprocess) | 352 | 306 | 154 |
| regulators' operating point and the driver alone (32 symbols) | 123 | 96 | 146 |
| lane transient | 1349 (14.90 ns, 8681 points, 33526 Newton iterations) | 1305 (14.66 ns, 8543 points, 33017 iterations) | 1201 (the same points and iterations) |
| cpu_s | 1824 (30.4 min) | 1708 (28.5 min) | 1501 (25.0 min) |

Run tt_merged, on main's sreg and the model bench's lane part, measured the same figures as tt_final
below (eyes, margins, energy to the last digit; the model's middle eye 45.42 against 45.40 mV).

The figures the bench measures, same netlist, tt, both folded by the current receiver (cubic spline):

| figure | before: commit 81e960d | after: run tt_final (its deck is run tt_p2's) |
|---|---|---|
| bit errors | 0 of 254 | 0 of 254 |
| eyes, lower / middle / upper (mV) | 43.94 / 39.84 / 43.82 | 43.95 / 39.85 / 43.82 |
| worst hand-off margin (UI) | 0.820 | 0.820 |
| worst mux84 input margin (UI) | 1.224 | 1.248 (the data now change where the old ramps crossed, by 10 ps edges) |
| energy row (pJ/b) | 0.0866 | 0.0865 |
| V_s drift over the counted window (mV) | -4.11 | -4.46 (the window starts 3 UI earlier) |

Solver and bench trials at tt and ff_cold, schematic (doc/failures.md, Lane bench):

| trial | runs | result |
|---|---|---|
| largest step 4 ps, tt | P4 (to 4.5 ns), tt_s4 | 61 against 90 CPU-s a ns over the first 4.5 ns; the whole lane (smooth clocks) aborted at 10.7 ns, node iref |
| largest step 4 ps / 3 ps, ff_cold | C4, C4t (tie cells), C3 (to 4.5 ns) | aborted at 0.32 ns (4 ps) and 1.52 ns (3 ps), node iref |
| driver alone at 4 ps | D32_4 (tt), ff_cold_s4 | loads within 0.04 % of 2 ps at tt, 67 against 105 CPU-s; aborted at ff_cold (padp) |
| driver alone over 16 or 20 symbols | D16_4, D20_4, DdB | V_s load 7-24 % off the 32-symbol run's |
| smooth clocks (no breakpoints), 2 ps | tt_f2 against tt_p2 | transient 1118 against 1199 CPU-s; eyes +1.02 / +0.12 / +0.05 mV, hand-off 0.819 against 0.820 UI, energy row equal |
| smooth clocks, 2 ps, ff_cold | ff_cold_f2 | converged: 0 errors in 254 bits, eyes 40.44 / 33.46 / 37.99 mV, 1119 CPU-s in the transient |

No paired 2 ps / 4 ps run of the whole lane exists: 4 ps does not hold at ff_cold. At ff_cold the
bench as committed ran as run ff_cold_final (commit 9f4ac1a, by hand): 0 errors in 254 bits, eyes 40.27 /
33.31 / 37.81 mV, hand-off margin 0.873 UI, mux84 input margin 1.398 UI, energy row 0.0889 pJ/b; cpu_s
1854 (model bench 394, operating point 103, transient 1358: 8548 points, 34407 iterations), against
35.4 CPU-min at commit 6be7743 (table above).

Devices in the lane run (BSIM-CMG instances, counted from the netlist through tx_lane's hierarchy):

| part | devices |
|---|---|
| txdrv: 18 predrivers (4 AOI222 and 8 rail inverter devices each) / drvin / drvsel / drv | 1008 / 160 / 148 / 72 |
| data path: mux84 x8 / retime x2 / mux41 x4 | 320 / 440 / 120 |
| clocks: clkbuf / clkdiv | 88 / 124 |
| regulators: sreg / rreg | 130 / 110 |
| the IP (tx_lane) | 2720 |
| the bench's kit cells: before (with 19 tie cells) / after | 156 / 118 |

The device load is most of the transient: 11 us a device evaluation x 2838 devices x 33017 Newton
iterations is 1031 of the 1199 CPU-s of run tt_p2. A leaner predriver, not built: with each of the 72
AOI222 (12 devices) replaced by a specialised two-input gate (4 devices) the run loses 576 devices,
about 210 CPU-s of the transient at tt (17 %); by an inverter where the select is fixed (2 devices), 720
devices, about 260 CPU-s (22 %). An estimate by the count, same iterations assumed. Tried since for the
main and post groups, whose selects are fixed (144 devices; the IP would hold 2576): the
transient fell 6 % (runs new_tt, base_tt, side by side; top of this section), where the count gives 5 %;
not kept (doc/failures.md, Driver).

## Driver

The unit leg of circuits/drv.sp (1/216 of a side, pull-up 9 fins and 7 kOhm on the pad side, pull-down
7 kOhm and 3 fins). Schematic. Runs: unit-leg I-V sweeps at the four corners (a scratch script, not
kept; its figures are not reproduced by a committed bench) and benches/blocks/drv_zout.sp (whole side,
V_s = 0.2577 V, code 8, rails set by a unit replica at V_s/2). **These predate the current sreg**: the
driver's zout at the current V_s is the model bench's.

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

Runs: `signoff sim signoff/pam4tx.toml model --corner C --out build/runs/model2/so2_C` at tt, ss_hot,
ss_cold and ff_cold; every step ran at all four.
Transistor figures are from the schematic: the regulators' data-mode operating point at codes 0, 8, 15
(benches/lane.py's DC deck, solved by a DC sweep of temperature from 25 C to the corner's,
benches/regop.py); the driver (txdrv), pads, the channel at DC and the 100 Ohm receiver on those rails in
one ramped static solve (benches/static.py), de-emphasis off; zout = dV/dI of both pads forced at V_s/2 +- 5
mV with the driver at symbol 3 (pad P pulling up, pad N pulling down); the 0-to-3 step through the channel ladder at code 8; the DAC's code-0 output and step from its
operating points at codes 0, 127, 128, 255 (the same temperature sweep) into the comparator's reference
input. Eye heights and width are from the model (model/eye.py) on that step, with the UI widths of
mux41_edge and the static levels, de-emphasis off; the width at 1e-12 is an estimate (0.5 ps rms random
jitter, 1 mV rms noise). Training is the logic's (benches/logic.py --train) on the corner's table.

| figure | tt | ss_hot | ss_cold | ff_cold | row |
|---|---|---|---|---|---|
| V_s, V_rp, V_rn at code 8 (mV) | 294.5, 474.4, 415.0 | 295.8, 506.6, 594.4 | 288.0, 514.4, 460.6 | 295.3, 454.2, 372.1 | |
| swing at the receiver, code 8, static (mVppd) | 239.7 | 264.6 | 236.3 | 220.7 (missed) | swing, 225..275 |
| receiver levels, code 8 (mV) | +-119.87, +-39.41 | +-132.31, +-43.62 | +-118.17, +-38.94 | +-110.32, +-36.31 | |
| RLM before trim, code 8 | 0.986 | 0.989 | 0.989 | 0.987 | rlm_pretrim |
| zout pull-up, codes 0 / 8 / 15 (Ohm) | 53.7 / 51.0 / 49.9 | 53.7 / 53.0 / 52.8 | 54.5 / 52.4 / 52.4 | 51.1 / 47.5 / 46.3 | zout, 45..55 |
| zout pull-down, codes 0 / 8 / 15 (Ohm) | 50.6 / 51.0 / 51.4 | 48.5 / 49.1 / 49.6 | 51.1 / 52.1 / 54.5 | 50.8 / 50.8 / 50.8 | zout, 45..55 |
| trim step at the pad, level 2 by trim_up / level 1 by trim_dn, code 8 (mV a unit) | 0.613 / 0.588 | 0.690 / 0.641 | 0.604 / 0.582 | 0.555 / 0.549 | |
| DC channel (R_dc a line) against the ladder at DC | 0.0000 % | 0.0000 % | 0.0000 % | 0.0000 % | |
| step at the receiver 1.6 ns after the inputs' step (mV) | 233.8 | 258.1 | 230.6 | 215.0 | |
| start-up residue in the step record before the step arrives (mV) | 0.96 | 1.13 | 0.82 | 0.55 | |
| quarter-phase UI widths, mux41_edge (ps) | 78.21, 78.04 | 76.74, 79.51 | 78.47, 77.78 | 78.80, 77.45 | |
| eyes by superposition of PRBS7, lower / middle / upper (model, mV) | 41.8 / 37.8 / 38.5 | 47.6 / 44.1 / 42.8 | 40.5 / 37.3 / 37.8 | 41.7 / 35.0 / 37.2 | |
| peak-distortion eyes (model, mV) | 27.5 / 26.2 / 27.5 | 28.7 / 27.5 / 28.7 | 26.0 / 24.9 / 26.0 | 28.9 / 27.7 / 28.9 | |
| eye width at 1e-12, worst eye (model, an estimate) | 0.406 UI | 0.360 UI | 0.442 UI | 0.280 UI | eye_width, >= 0.2 |
| comparator offset (one seed), noise, decision time (sacmp decks) | 1.10 mV, 0.42 mV, 54.0 ps | -1.07 mV, 0.59 mV, 78.1 ps | 1.16 mV, 0.37 mV, 64.7 ps | 1.45 mV, 0.35 mV, 40.8 ps | |
| DAC: output at code 0 / V_s, step / V_s | 0.10004, 0.0031371 | 0.10123, 0.0031322 | 0.10000, 0.0031372 | 0.10000, 0.0031372 | |
| regulators ready from en, V_s / rails (reg_settle, us) | 0.52 / 0.84 | 0.61 / 1.03 | 0.74 / 1.25 | 0.45 / 0.79 | |
| training, reset to trained (model with the logic); trim_up, trim_dn found | 4.48 us; 0, 0 | 4.68 us; 0, 0 | 8.61 us; 0, -1 | 4.44 us; 0, 0 | train_time, <= 20 us |
| RLM after trim, code 8, static (transistors) | 0.986 | 0.989 | 0.984 | 0.987 | rlm, >= 0.95 |
| CPU seconds in all (runs so2_C; since then see 'Model bench CPU time') | 354 | 340 | 524 | 480 | budget 180 |
| of which regulators, levels, zout, step, trimmed levels | 39, 86, 18, 43, 0 | 27, 85, 21, 55, 0 | 36, 170, 41, 54, 39 | 29, 172, 44, 53, 0 | |
| of which mux41_edge, reg_settle, sacmp (two decks), DAC | 20, 59, 59, 23 | 24, 43, 53, 25 | 22, 64, 67, 24 | 24, 58, 70, 24 | |

The corners ran three at once beside other work on the machine, and the CPU seconds of one step vary by
up to about 40 % between runs of the same deck (regulators at tt: 22 and 39 s; reg_settle: 31, 45 and
59 s). The DAC's operating points agree with
vrefdac_static's 256-code line to 3e-6 (frac0 and frac_step at tt and ss_hot); vrefdac_static remains
the DAC's INL/DNL and settling deck. Where the trim codes found are (0, 0) the RLM after trim is the
static solve's own code-8 states, with no further run.

The driver's static gain to the receiver is under the channel's 0.9565: with the rails that rreg's
loops set for 50 Ohm at mid-level, the large-signal V/I at the outer levels is higher (on the earlier
sreg at tt, at symbol 3: pad P's pull-up about 77 Ohm, its source follower near threshold there, and
pad N's pull-down 47 Ohm), so the outer levels close in; sreg's nominal V_s now allows for it. The
trim found nothing to move at tt, ss_hot and ff_cold: the inner levels sit inside 3/4 of a trim unit
of their targets. At ss_cold it moved trim_dn by one unit and the RLM went from 0.989 to 0.984; the
comparator's offset at one seed (1.16 mV) and noise (0.37 mV) there are of the order of the 0.58 mV
unit. At ff_cold the swing at code 8 is 220.7 mVppd, under the 225 mVppd row: V_s holds (295.3 mV)
while the driver's static gain to the receiver is 0.747 against 0.814 at tt; the cause is the pull-up's
large-signal V/I at the outer level (Regulators, run I).

### Model bench CPU time

The bench's steps since the step changes of doc/failures.md (Model bench): the static solve at a 20 ps
largest step with chgtol=1e-16 at every corner, zout at 10 ps, reg_settle at 20 ns, mux41_edge at 1 ps,
sacmp_offset at 20 ps and sacmp_decide at 40 ps, the DAC at codes 0, 128 and 255 with KLU, and on a
corner's run the static levels at code 8 alone (codes 0, 8 and 15 with --table, for make blocktable).
`--lane`, which the lane bench passes, runs swing code 8 alone in the regulators and the static levels,
and neither zout nor the static levels at the codes found (RLM after trim): the lane uses the trim
codes, the training time and the model's eyes only.

Runs by hand, `python3 benches/model.py --corner C --folder build/runs/R [--deemph 1] [--lane]`,
schematic, three at a time beside other work on the machine. Before: run base_tt (tt) and the model part
of the lane run lane_sc (ss_cold, de-emphasis 1), at commit 81e960d. After: runs fin3_C at commit
e4a38bc (de-emphasis 0); `--lane`: runs lane_tt and lane_sc2 (de-emphasis 1, as the lane runs it, at
commit 3e9d369, which runs code 8 alone under --lane as e4a38bc does, sacmp_decide at 20 ps).

| step (CPU-s) | tt before | tt after | ss_cold before | ss_cold after | ff_cold after | ss_hot after | --lane tt | --lane ss_cold |
|---|---|---|---|---|---|---|---|---|
| regulators | 30 | 22 | 28 | 17 | 19 | 25 | 11 | 10 |
| static levels | 84 | 19 | 179 | 23 | 24 | 24 | 24 | 27 |
| zout | 21 | 19 | 38 | 19 | 15 | 17 | - | - |
| step response | 39 | 42 | 43 | 42 | 41 | 56 | 47 | 50 |
| mux41_edge | 24 | 14 | 20 | 11 | 10 | 14 | 14 | 14 |
| reg_settle | 42 | 22 | 48 | 19 | 24 | 18 | 14 | 23 |
| sacmp (two decks) | 54 | 24 | 51 | 29 | 26 | 27 | 24 | 27 |
| DAC | 16 | 11 | 21 | 11 | 9 | 14 | 10 | 10 |
| model and training | 9 | 8 | 10 | 11 | 8 | 7 | 7 | 8 |
| static levels at the codes found | - | - | 40 | 18 | - | - | - | - |
| cpu_s | 318 | 182 | 477 | 200 | 175 | 202 | 151 | 169 |

A step's CPU seconds vary by up to about 40 % between runs of the same deck with the load on the
machine: run fin2_ss_hot, the same steps but sacmp_decide at 20 ps, took 161 CPU-s at ss_hot (step
response 42 s against fin3_ss_hot's 56). The row at the codes found runs only where the trim codes
found are not (0, 0): at ss_cold (0, -1).

Figures before and after (transistors, schematic, but the eyes and width: model). ss_cold's before
at de-emphasis 0 is the model on run lane_sc's step record and levels (no further transistor run).

| figure | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| swing (mVppd) | 239.73 | 239.73 | 236.34 | 236.34 |
| RLM before trim | 0.9863 | 0.9863 | 0.9886 | 0.9886 |
| RLM after trim | 0.9863 | 0.9863 | 0.9839 | 0.9839 |
| zout pull-up code 0 (Ohm) | 53.659 | 53.659 | 54.503 | 54.503 |
| zout pull-up code 8 | 50.957 | 50.957 | 52.403 | 52.402 |
| zout pull-up code 15 | 49.895 | 49.895 | 52.353 | 52.353 |
| zout pull-down code 0 | 50.601 | 50.601 | 51.054 | 51.054 |
| zout pull-down code 8 | 51.018 | 51.018 | 52.120 | 52.120 |
| zout pull-down code 15 | 51.380 | 51.380 | 54.465 | 54.465 |
| eye lower (model, mV) | 41.77 | 41.78 | 40.49 | 40.49 |
| eye middle (model, mV) | 37.84 | 37.86 | 37.29 | 37.31 |
| eye upper (model, mV) | 38.47 | 38.46 | 37.76 | 37.75 |
| eye width (model, UI) | 0.4059 | 0.4060 | 0.4417 | 0.4420 |
| train_us | 4.479 | 4.479 | 8.609 | 8.609 |
| comparator offset (mV) | 1.099 | 1.099 | 1.157 | 1.157 |
| V_s ready (us) | 0.517 | 0.517 | 0.741 | 0.741 |
| V_r ready (us) | 0.835 | 0.835 | 1.246 | 1.246 |
| trim_up | 0 | 0 | 0 | 0 |
| trim_dn | 0 | 0 | -1 | -1 |

At de-emphasis 1/24 the model's eyes at ss_cold read 47.52 / 44.76 / 45.27 mV before (lane_sc) and
47.52 / 44.78 / 45.26 mV after (lane_sc2), width 0.4952 and 0.4955 UI; at tt (lane_tt) 48.95 / 45.42 /
46.06 mV. ff_cold and ss_hot after (fin3_ff_cold, fin3_ss_hot) print the figures of the table above
(runs so2_C) to its precision. The step response keeps its 2 ps largest step and its 2.4 ns record:
at 5 ps with chgtol=1e-16 its first post-cursor falls from 17 to 3.5 mV and the model's eyes at tt rise
from 41.8 to 56.6 mV; trapezoidal integration at 5 ps reads them 2.5 mV lower; a record 1.4 ns long
after the step moves them 0.4 mV.

### The model's eyes against the lane's at ss_cold

Run lane_sc: `python3 benches/lane.py --corner ss_cold --folder build/runs/lane_sc` at commit 81e960d
(schematic, 254 bits, de-emphasis 1/24, trims 0 and -1 found on the model); the rows below the first
are analyses of that run's lane.dat (the same samples folded and fitted), not further runs.

| run or analysis (eyes in mV) | lower | middle | upper | model_agreement |
|---|---|---|---|---|
| the lane bench as it measures (fold from t_count0) | 38.37 | 37.78 | 40.41 | 23.86 % |
| the same waveform folded half a UI later (eye not cut by the fold) | 45.17 | 39.90 | 44.76 | 12.2 % |
| its part linear in the symbol history (28 cursors, least squares) | 45.56 | 43.12 | 43.28 | |
| the model, same pattern and de-emphasis (lane_sc's model part) | 47.52 | 44.76 | 45.27 | |
| the model's waveform folded 0.375 UI off its centre, as the lane's eyes lie | 42.18 | 40.09 | 41.15 | |

The mean levels at the slicing phase agree (188.2 mVppd lane, 186.9 model). The middle eye's 7.0 mV:
2.1 mV the lane's fold cutting the eye, 3.2 mV the lane's transition-dependent edges (0->2 lands 2.0
mV low, 3->1 2.2 mV high; 1<->2 crossings 6 ps later than 0<->3), 1.6 mV its linear response (the other
cursors sum to 14.5 mV against the model's 14.1). Supply ripple and the quarter phases explain little
(doc/failures.md, Model bench).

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

Figures left blank were not run at that corner. **The drv, rreg + drv, txdrv and rreg rows predate the
current sreg** (V_s at code 8 near 258-261 mV, rreg's earlier replica ratios); the same figures at the
current V_s are in 'Model bench' and 'Regulators'.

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
through kit tie cells, V_s loaded by 148 Ohm and V_rp, V_rn by 149 and 70.5 uA at 460 and 400 mV as
resistors), solved as a temperature sweep from 25 C to the corner's temperature (doc/failures.md), 6-16
CPU-s a run. Run B: benches/blocks/reg_settle.sp, code 8: both regulators from en (a kit BUFx2 each, from
one source through 100 Ohm) at the loads of run A, rdy into kit INVx1, 8 us at a 2 ns largest step; times
from en's rise to each rdy's last rise, rdy high to the end. Run C: benches/blocks/rreg_dc.sp (rreg alone,
ideal V_s and ib_r = V_s / R_ext, rails idle): dV/dI of the driver's unit leg at V_s/2 with rreg's rails,
over 216. Run D: benches/blocks/sreg_dc.sp (sreg alone, V_s loaded by the inner symbol). Run F:
benches/blocks/sreg_loop.sp; run G: benches/blocks/rreg_loop.sp (rails idle and at 1 mA). Run H: benches/blocks/sreg_startup.sp. Run I:
benches/blocks/sreg_swing.sp, code 8: both regulators from en as in run B, V_s loaded by the whole driver
(txdrv) held at symbol 3 into the pads, the channel at DC and the 100 Ohm receiver, V_rp and V_rn by their
data-mode loads; figures are means over 5.5..6 us (their change from 4.5..5 us is under 0.03 mV). The
outer levels are symmetric, so the swing is twice the receiver's level at symbol 3; the pull-up's V/I is
(V_s - pad P) / I and the pull-down's pad N / I, I the receiver's current. Beside the driver, on the same
rails, sit two bench replicas of the output stage at the outer level: 4 unit legs a side into 54 x 109.1
Ohm (receiver and channel at DC, scaled), once with no spread and once with the corner's rscale;
196-246 CPU-s a corner. Run E: a static
run of the committed driver (drvin, predrv, drv), pads, channel and 100 Ohm receiver with V_s, V_rp, V_rn
from run A at tt, symbols 0 and 3, de-emphasis off, trims 0. Schematic, all of them.

| figure | tt | ss_hot | ss_cold | ff_cold | run |
|---|---|---|---|---|---|
| V_s at codes 0 / 8 / 15 (mV; design 177.5 / 295.8 / 354.9) | 179.6 / 294.5 / 352.1 | 186.8 / 295.8 / 345.9 | 174.1 / 288.0 / 344.7 | 179.7 / 295.3 / 353.2 | A |
| V_ref (mV; design 300) | 297.6 | 299.6 | 292.2 | 298.1 | A |
| sreg rdy at codes 0, 8, 15 | high | 0.40 V at code 0 (V_s +5.2 %, at the window's edge); high | high | high | A |
| rreg rdy at codes 0, 8, 15 | high | high | high | high | A |
| V_rp at codes 0 / 8 / 15 (mV) | 392 / 474 / 513 | 419 / 507 / 544 | 430 / 514 / 544 | 381 / 454 / 489 | A |
| V_rn at codes 0 / 8 / 15 (mV) | 395 / 415 / 424 | 598 / 595 / 590 | 451 / 461 / 452 | 350 / 372 / 383 | A |
| replica errors dn - 7/8 V_s, dp - V_s, code 8 (mV) | -0.71, -0.61 | -1.68, -1.87 | -0.40, -0.31 | -0.80, -0.67 | A |
| ib_r pin, code 15 (mV) | 381 | 357 | 447 | 389 | A |
| en to sreg rdy / rreg rdy (us) | 0.52 / 0.84 | 0.61 / 1.03 | 0.74 / 1.25 | 0.45 / 0.79 | B |
| error at rdy's rise: V_s; V_rp, V_rn (mV) | 9.1; 0.1, 0.2 | 6.1; 7.2, 44.0 | 11.2; 1.0, 0.9 | 15.2; 0.2, 0.4 | B |
| en to V_rp, V_rn within 2 mV of their end (us) | 0.82, 0.78 | 1.27, 4.81 | 1.23, 1.15 | 0.77, 0.60 | B |
| CPU time of run B (s) | 39 | 30 | 31 | 42 | B |
| pull-up zout at codes 0 / 8 / 15 (Ohm) | 53.1 / 50.4 / 49.3 | 51.7 / 52.7 / 53.2 | 53.9 / 51.9 / 52.1 | 50.6 / 46.8 / 45.4 | C |
| pull-down zout at codes 0 / 8 / 15 (Ohm) | 49.9 / 50.3 / 50.6 | 47.4 / 48.8 / 50.2 | 50.5 / 51.5 / 54.4 | 50.0 / 49.9 / 49.7 | C |
| static swing at the receiver, code 8 (mVppd) | 239.8 | | | | E |
| sreg loop: unity gain (MHz), phase margin (deg), code 8 | 252, 76 | 121, 85 | 282, 78 | 439, 68 | F |
| sreg alone from en, outer-symbol load: en to rdy (us), V_s overshoot (%) | 0.51, 6.7 | 0.60, 1.4 | 0.74, 8.0 | 0.45, 9.2 | H |
| rreg loops at idle, N / P: phase margin (deg), peaking (dB) | 64 / 44, 0 / 2.5 | 83 / 43, 0 / 2.7 | 78 / 55, 0 / 0.6 | 41 / 29, 2.9 / 6.5 | G |
| rreg loops at 1 mA, N / P: phase margin (deg) | 56 / 55 | 75 / 68 | 51 / 49 | 50 / 52 | G |
| V_s, V_ref at code 8, driver at symbol 3 (mV) | 294.6, 297.6 | 296.1, 299.6 | 288.0, 292.2 | 295.4, 298.1 | I |
| V_rp, V_rn at code 8 (mV) | 474.4, 414.9 | 506.5, 591.4 | 514.4, 460.6 | 454.2, 372.1 | I |
| swing at the receiver, code 8 (mVppd) | 239.7 | 264.7 | 236.4 | 220.7 | I |
| static gain from V_s to the receiver (swing / V_s) | 0.814 | 0.894 | 0.821 | 0.747 | I |
| outer level: current (mA); pull-up, pull-down V/I (Ohm) | 1.199; 89.9, 46.7 | 1.324; 66.3, 48.3 | 1.182; 85.4, 49.2 | 1.103; 116.1, 42.5 | I |
| 4-unit replica, no spread: receiver level / replica's | 0.9999 | 0.9996 | 0.9999 | 0.9999 | I |
| 4-unit replica, load with rscale: receiver level / replica's | 0.9999 | 0.9546 | 0.9545 | 1.0517 | I |
| V_s error at codes 0 / 8 / 15 against 0.3 V x u/142 (%) | +1.14 / -0.49 / -0.86 | +5.12 / -0.15 / -2.97 | -1.93 / -2.68 / -3.48 | +1.17 / -0.22 / -0.55 | D |
| V_ref (mV) | 297.5 | 299.4 | 292.1 | 298.0 | D |
| ib_r against V_s / R_ext at codes 0 / 8 / 15 (%) | -1.84 / -0.97 / -0.84 | -4.37 / -0.54 / +1.92 | -1.06 / -0.89 / -0.26 | -1.68 / -1.07 / -0.97 | D |
| sreg rdy at codes 0 / 8 / 15 (V) | 0.700 / 0.700 / 0.700 | 0.474 / 0.665 / 0.665 | 0.665 / 0.665 / 0.665 | 0.735 / 0.735 / 0.735 | D |
| pass gate: N_m1's Vds at code 15 (mV) | 69.2 | 76.6 | 3.5 | 84.7 | D |
| sreg's own VDD current, code 8 (uA; of it ib_r 59) | 156.7 | 159.1 | 152.6 | 156.8 | D |

Blank: not run. Run E's static run was not repeated at -40 C (it needs the ramped solve); run D's op
converges at all four corners with the deck's pivoting options. Runs D, F, H and I are at commit
81e960d's sreg and rreg; run F's tt and ss_hot figures stood in each other's column before.

Run I decomposes the swing's spread over the corners: V_s holds within 288.0..296.1 mV (its largest
error, -2.6 % at ss_cold, is V_ref's), while the driver's static gain from V_s to the receiver runs
0.747..0.894. The pull-down's V/I at the outer level stays within 42.5..49.2 Ohm; the pull-up's runs
66.3..116.1 Ohm against 47.5..53.0 Ohm of slope at mid-level (model bench, zout): at the outer level the
pull-up FET is a source follower near threshold (at ff_cold Vgs about 0.25 V and Vds 96 mV), its gate at
the V_rp that rreg sets for the slope at mid-level, and its V/I there follows temperature and process
where the slope does not. A replica of the output stage at the outer level on the same rails, 4 unit
legs a side into a scaled load, gives the receiver's level within 0.04 % at the four corners when its
load has no spread; with the corner's rscale in its load it reads 4.8 % high at rscale 1.1 and 4.9 %
low at 0.9. Such a replica draws 22.2 uA from V_s at tt (4/216 of the outer level's 1.199 mA).

## Trim loop cells (schematic)

**sacmp** (circuits/sacmp.sp). Pad select: a 1-fin NMOS from each pad to the comparator (sel 0: pad P,
1: pad N); the ref path carries an always-on device of the same size. Swap: four 2-fin NMOS exchange the
selected pad and ref between the two inputs. Two static PMOS preamplifier stages (384-fin pairs at
10 uA a side, 10 kOhm loads to vss, gain 3.5 each at tt) hold the StrongARM's kickback away from the
pads and the DAC; a PMOS-input StrongARM (64-fin pair, 16-fin PMOS and 8-fin NMOS latch) decides on
clk's rising edge and resets while clk is low; a NOR SR latch holds out between decisions. Bias: a
diode and 84 kOhm from VDD, 5 uA, copied to 20 uA a stage. out = 1 when the selected pad is above ref
(swap 0) or ref above the pad (swap 1). The instance parameter mc (default 0) turns on every device's
threshold offset, delvtrand = mc x gauss(0, 30 mV / sqrt(nfin x nf x m)), drawn at parse time from
ngspice's `.option seed`.

**vrefdac** (circuits/vrefdac.sp). A string of 255 units of 100 Ohm x rscale between codes 0 and 255,
31.875 units below and 30.875 above (0.1..0.9 V_s, ratios exact), 32 kOhm in all; an 8-level binary
tree of NMOS switches (2 fins at the 256 leaves up to 16 at the root), bit k picking a half at level
k + 1; each code bit buffered twice in the VDD domain for the two sides of its level.

**The DAC's rows at V_s = 313.6 mV and sacmp's decisions at 38, 130 and 238 mV predate the current
sreg**: 313.6 mV was code 15's V_s and those the pad levels of codes 0, 8, 15 on the earlier nominal;
on the current one code 15's V_s is 352.1 mV at tt, where the DAC's step is 1.10 mV (doc/design_review.rst,
F13), and the pad levels span 37..216 mV (model/blocks_tt.toml).

| port | direction, domain | |
|---|---|---|
| sacmp padp, padn | in, 30..250 mV | the driver's pads; 1-fin switch on each, always attached |
| sacmp ref | in, 0.1..0.9 V_s | vrefdac's out |
| sacmp sel, swap, clk | in, VDD | from the logic; clk <= 200 MHz, decides on the rise |
| sacmp out | out, VDD | to the logic's cmp_out |
| vrefdac vs | in, V_s | a static load of 32 kOhm x rscale |
| vrefdac code0..code7 | in, VDD | dac[7:0]; code k = k x 0.8 V_s / 255 + 0.1 V_s |
| vrefdac out | out | into sacmp's ref |

Runs: `python3 benches/ngrun.py benches/blocks/DECK.sp --corner C --cells sacmp` (vrefdac_static: `--cells
vrefdac sacmp`); the seeds by `python3 benches/sacmp_seeds.py --corner tt`. Benches: pads on 50 Ohm and
150 fF, ref on 30 kOhm (the DAC's output resistance at mid-scale) and 2 fF, controls through 1 kOhm,
clk through 200 Ohm, 200 MHz; the DAC's V_s on 0.5 Ohm and sreg's 200 pF, codes through 1 kOhm, out into
a sacmp. Offset: two bisections of pad minus ref (+-30 mV, 11 halvings, 0.03 mV), straight then swapped,
one decision a clock, at 130 mV. Decisions: eight clocks at each of 38, 130 and 238 mV (the pad levels of
swing codes 0, 8 and 15), the selected pad 1 mV above or below ref, through pad P and pad N, straight
and swapped. Noise: the two stages' output noise (ngspice .noise, 100 kHz..100 GHz, flicker included)
over their gain, at 130 mV; the StrongARM's own noise, divided by that gain, is left out.

| figure | tt | ss_hot | ss_cold | ff_cold | run |
|---|---|---|---|---|---|
| offset, seed 1: straight / swapped (mV) | +1.10 / -1.10 | -1.07 / +1.01 | +1.16 / -1.16 | +1.45 / -1.48 | sacmp_offset |
| residual after the swap mean, seed 1 (mV) | 0.00 | -0.03 | 0.00 | -0.01 | sacmp_offset |
| right decisions at +-1 mV | 24 of 24 | 24 of 24 | 24 of 24 | 24 of 24 | sacmp_decide |
| decision time, clk to out, worst (ps) | 54.0 | 78.1 | 64.7 | 40.8 | sacmp_decide |
| preamplifier gain, two stages | 12.5 | 5.07 | 13.4 | 19.5 | sacmp_decide |
| input-referred noise, rms (mV) | 0.42 | 0.59 | 0.36 | 0.35 | sacmp_decide |
| power from VDD, one comparator, 200 MHz (uW) | 35.7 | 32.0 | 24.7 | 42.4 | sacmp_decide |
| DAC output at code 0 / V_s | 0.10004 | 0.10123 | 0.100002 | 0.100003 | vrefdac_static |
| DAC step / V_s (ideal 0.0031373) | 0.0031371 | 0.0031322 | 0.0031372 | 0.0031372 | vrefdac_static |
| DAC step at V_s = 313.6 mV, largest / smallest (mV) | 0.985 / 0.975 | 0.992 / 0.700 | 0.985 / 0.983 | 0.984 / 0.983 | vrefdac_static |
| DAC INL / DNL, endpoint line (LSB) | 0.014 / 0.009 | 0.50 / 0.29 | 0.0007 / 0.0011 | 0.0006 / 0.0010 | vrefdac_static |
| DAC settling, code 0 to 255, to 1/4 LSB (ns) | 3.30 | 4.35 | 4.27 | 2.55 | vrefdac_static |
| DAC current from V_s at 313.6 mV (uA) | 9.84 | 8.95 | 8.95 | 10.93 | vrefdac_static |
| CPU seconds: sacmp_offset, sacmp_decide, vrefdac_static | 22, 31, 355 | 20, 34, 292 | 31, 33, 327 | 24, 36, 141 | |

Offset over seeds 1-8 at tt (sacmp_seeds, 172 CPU-s), straight (mV): +1.10, -3.94, -2.65, -4.06, -3.12,
+3.41, +2.77, -0.81; each swapped search gives the same value with the other sign within 0.03 mV. Sample
sigma 3.01 mV (limit 4 mV), largest 4.06 mV. Each level +- 5 sigma (15 mV) stays inside the DAC's span:
the tightest are the outer levels at swing code 0, 22 mV inside 0.1 and 0.9 V_s.

The DAC's ss_cold column is from a run with an earlier sacmp as its load (one preamplifier stage, the
same ref input); with the final sacmp the ss_cold run fails: one of its 256 operating points has no
solution (doc/failures.md). vrefdac_static spends most of its time in those operating points, each
needing gmin stepping. The DAC's INL at ss_hot (0.5 LSB,
smallest step 0.70 mV) is the off switches' leakage at 125 C into the
tree's nodes; at the other corners the string's exact ratios show. vrefdac and sacmp together at tt,
swing code 8: 35.7 uW from VDD and 8.2 uA x 261 mV = 2.1 uW from V_s (budget 100 uW). The 1-fin pad
switch puts about 0.1 fF of junction on each pad and, on the selected pad, the preamplifier's ~15 fF behind
about 10 kOhm (by hand: under 1 % of the 50 Ohm termination's conductance at 6.4 GHz); no run measures it.

## Logic bench (RTL in Icarus, model plant)

Run: `python3 benches/logic.py` (build/runs/logic/bench): tx_digital in Icarus under cocotb, its loops
closed around model/trim_plant.py on the typical block table as generated before its regeneration on
the current sreg and rreg (model/blocks_tt.toml), comparator noise from a fixed seed. Model: the analog
is the plant's table, not transistors. 13 cases, 0 failed checks, 0 unknown outputs, 35.1 CPU-s.

| case | figures |
|---|---|
| nominal | trained in 7.95 us from release, 2 passes, trim_up 0, trim_dn -1; RLM 0.9874 before, 0.9897 after |
| trim_override | override codes 5, -4 on the pins with trim_ovr, read back; trained codes back after |
| offset_pos (+25 mV) | trained in 6.71 us, 1 pass, codes 0, 0; RLM 0.9874 |
| offset_neg (-25 mV) | trained in 7.95 us, 2 passes, codes 0, -1; RLM 0.9897 |
| unreachable | trim_oor alone 6.71 us after release, comparator stopped |
| regulator_never_ready | reg_timeout alone 8.004 us after release, no comparator clock |
| late_regulators_four_passes (ready at 7.9 us, trim at 0.45 of its weight) | trained in 15.26 us, 4 passes, codes 10, -11; RLM 0.8498 before, 0.9757 after |
| deemph_forced | retrain by cal_start with de-emphasis 3 written: de-emphasis 0 on the pins while training, 1 pass |
| swing_writes_offset_pos, _neg | code 15 retrains (RLM 0.9882, 0.9888); code 0 with +-25 mV offset sets trim_oor (a level and the offset past the DAC's end) |
| idle_entry_exit | static pads in idle, trained kept; din's symbols in order on d_m, d_l after exit (latency 32 symbols) |
| reset_mid_training | reset 1 us after the first comparator clock; trained 6.71 us after the second release |
| data_mapping | din's Gray words and PRBS7 in order on d_m, d_l (latency 40 symbols) |
