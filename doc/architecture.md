# pam4tx architecture

pam4tx is a PAM4 transmitter lane for the host link of an accelerator SoC: 12.8 GBd, 25.6 Gb/s, on
ASAP7 LVT FinFETs at 0.70 V. Its output stage is a regulated-swing, replica-calibrated N-over-N
voltage-mode driver. A swing regulator sets the driver supply V_s from a reference current in a
precision resistor; two replica loops set the predriver rails V_rp and V_rn so that each side presents
50 Ohm; the driver is segmented 2:1 between MSB and LSB, with a trim group that moves each inner level
alone and a post-cursor de-emphasis group. A trim loop (a fine DAC on V_s, a StrongARM comparator and
the logic's sequencer) measures the four static levels at the pads and trims the inner two.

The design is pre-layout, on the kit's predictive models; nothing analog is drawn. The requirements are
the project's specification; the locked limits are in signoff/pam4tx.limits.toml. Measured figures are
in doc/datasheet.md with the run that made each; design failures in doc/failures.md; the findings of the
design reviews and of the failures met since (ids D, R, C, S, F) in doc/design_review.rst.

## Conditions

| item | value |
|---|---|
| symbol rate, unit interval | 12.8 GBd, UI = 78.125 ps |
| supply | VDD = 0.70 V +-5 % |
| temperature | -40..125 C |
| devices | nmos_lvt, pmos_lvt, l = 20 nm, sized by nfin (and nf, m) |
| passives | ideal R and C with the corner's spread: rscale, cscale (+-10 %, ratios exact) |
| wire load | every local net 0.15 fF x cscale x wscale (wscale = 1; 2 in the wire-load study) |
| mismatch | delvtrand with sigma = 30 mV / sqrt(nfin x nf x m), fixed seeds, typical corner |

| corner | process | VDD | temperature | rscale, cscale |
|---|---|---|---|---|
| tt | typical | 0.700 V | 25 C | 1.0 |
| ss_hot | slow | 0.665 V | 125 C | 1.1 |
| ss_cold | slow | 0.665 V | -40 C | 1.1 |
| ff_cold | fast | 0.735 V | -40 C | 0.9 |

ss_cold is a corner of its own because FinFETs at low supply can be slowest cold. The bench's parts
(R_ext, iref, channel, receiver) do not spread.

## Block diagram

```
 din[31:0] @ wclk 800 MHz
   -> tx_digital: gray2bin, prbs7, ser16to8 @ sclk 1.6 GHz -> d_m[7:0], d_l[7:0]
      tx_regs, tx_seq -> swing, swing_fine, deemph, idle, trim_up, trim_dn, en_sreg, en_rreg, en_trim, cmp_*, dac[7:0]
                      <- cmp_out, vs_rdy, vr_rdy

 ck0 ck90 ck180 ck270 (3.2 GHz, bench) -> clkbuf -> q0..q3, p0..p3, pb0..pb3
 rst_n -> clkdiv (synchronised on ck0) -> sclk, sclkb, wclk

 d_m, d_l -> mux84 x8 -> 4 lanes m, 4 lanes l @ 3.2 Gb/s
          -> retime x2 (m, l) -> main lanes, post lanes
          -> mux41 x4 (main m, main l, post m, post l) @ 12.8 GBd
          -> txdrv: drvsel (static selects), drvin (P and N copies), predrv x18 (on V_rp, V_rn),
                    drv (N-over-N legs from V_s)
          -> pad x2 (150 fF) -> channel (coupled RLGC) -> receiver pads 150 fF, 100 Ohm

 iref 60 uA, R_ext 5.00 kOhm, swing_fine -> sreg -> V_ref, vrtap, V_s (200 pF), ib_r -> rreg -> V_rn, V_rp (400 pF each)
 V_s -> vrefdac (dac[7:0], en_trim) -> sacmp (pads or sreg's V_ref tap by cmp_sel, swap, cmp_clk, en_trim) -> cmp_out
```

circuits/tx_lane.sp wires the analog blocks, the trim loop's vrefdac and sacmp among them, and
circuits/txdrv.sp the driver's; neither holds a device. tx_lane has one VDD pin a supply group
(vdd_sreg, vdd_rreg, vdd_clk, vdd_data, vdd_trim), so that a bench can measure each group's current.
vdd_trim feeds sacmp and vrefdac's code buffers; vrefdac's string hangs on V_s and so draws through
sreg's group.

## Symbols and levels

Symbols are Gray-coded at din, symbol 0 in din[1:0] and sent first. The logic turns each into binary
m, l with m = g1 and l = g1 XOR g0. A side's Thevenin level is V_s x (2m + l)/3; pad P carries the
symbol and pad N its complement. With an ideal 50 Ohm source the differential levels at the 100 Ohm
receiver would be +-V_s/2 and +-V_s/6 times the channel's DC gain (0.9565). The legs are not linear
over the whole swing: at the outer symbols the pull-up's V/I is well above 50 Ohm (its source sits at
the pad, near threshold) and the outer levels close in, so the swing at the receiver is 0.845 x V_s at
tt (a static run of txdrv, pads, channel and receiver on rreg's rails), and sreg's nominal V_s allows
for it (sreg, below).

| Gray g1 g0 | m l | level k | P side (x V_s) | N side (x V_s) |
|---|---|---|---|---|
| 00 | 00 | 0 | 0 | 1 |
| 01 | 01 | 1 | 1/3 | 2/3 |
| 11 | 10 | 2 | 2/3 | 1/3 |
| 10 | 11 | 3 | 1 | 0 |

## Clocks and data path

The bench supplies four quarter phases ck0..ck270 at 3.2 GHz, ck_k rising 1 UI after ck_(k-1).
clkbuf buffers them (q_k) and makes the select windows p_k, high for 1 UI from the rise of ck_k to the
rise of ck_(k+1), with complements pb_k. clkdiv divides q0 by 2 (sclk, sclkb) and by 4 (wclk).

The logic launches d_m[k], d_l[k] after a rising edge of sclk; mux84 slice k captures d(k) and d(k+4)
at the next rising edge and sends d(k) while sclk is high, d(k+4) while it is low. All eight slices'
outputs therefore change together, once every 4 UI. A direct 4:1 of those lanes would put some lane's
change inside its own select window whatever the divider's phase (D1), so retime sits between:

- rank 1: all four lanes are captured on one phase, q2, 2 UI after the q0 edge that moves them, mid-way
  in their 4-UI window (the lanes change 0.4-0.9 UI after q0: sclk's lag of 15-40 ps plus sclk-to-q);
- stagger: main lane k is re-launched on q(k+2) (lane 0 is the rank-1 flop itself), so it changes
  about 1 UI after the end of its window [q_k, q_(k+1)] and 2 UI before its next start;
- post lanes: post lane k, the previous symbol, is captured from main lane k-1 on main lane k's phase
  (post lane 0 from main lane 3 on q2), so it changes with main lane k and holds lane k-1's symbol of
  the same frame (for lane 0, lane 3 of the previous frame) through window k.

A frame captured on q2 at t = 2 UI leaves in the windows 4..8 UI, lanes 0..3 in consecutive UIs; the
next frame, captured at 6 UI, follows in 8..12 UI. Every re-launch captures a lane that its source flop
moved 1 UI earlier (1 UI less clock-to-q and set-up of slack, the tightest hop) and holds it 3 UI;
rank 1 has 1.1-1.6 UI before and 2.3-2.7 UI after its capture edge. Each main and post lane is stable at
least 0.4 UI before and after its select window at every corner (budget), and the hand-off row holds it
to 0.25 UI; S4 extends the row to every retime flop input.

mux41 then passes lane k to its output while p_k is high, and drvin copies the four full-rate bits to
the P and N sides of the predrivers.

Timing contract of the logic at mux84's pins (S3): d0 and d1 are launched after a rising edge of sclk
and must change between the hold time and 625 ps less the set-up time after that edge; with the block
figures of doc/datasheet.md this is anywhere from the launching edge itself to 590 ps after it at every
corner (the hold time is negative).

## Blocks

Ports are listed in the subcircuit's order; supplies last. Domains: VDD (CMOS levels), V_s, V_rp,
V_rn, analog. SPICE has no buses: a bus s[3:0] is the ports s0..s3, bit 0 first.

### clkbuf

Each input ck_j is split into a true copy t_j (two inverters) and a weaker complement c_j (one
inverter) that cross together; p_k = t_k AND c_(k+1) and pb_k = c_k OR t_(k+1). A window therefore
starts and ends on rising input edges only, and the inputs' duty cycle does not move it. The end of
window k and the start of window k+1 come from one edge through the two halves of one gate pair, sized
so the four windows tile time. All four phases use identical devices, so phase skew is set by the
inputs alone.

| port | dir | domain | function |
|---|---|---|---|
| ck0 ck90 ck180 ck270 | in | VDD | quarter phases, 3.2 GHz |
| q0 q1 q2 q3 | out | VDD | buffered ck_k: retime flops' clocks; q0, q2 also clock clkdiv |
| p0 p1 p2 p3 | out | VDD | select windows, high from ck_k rising to ck_(k+1) rising (mux41 NMOS) |
| pb0 pb1 pb2 pb3 | out | VDD | complements of p_k, crossing with them (mux41 PMOS) |
| vdd vss | | | supply |

Sized for q_k 8 fF and p_k, pb_k 4 fF each (wire included) from kit BUFx4 inputs. The lane's loads are
lighter: by gate count, q0 and q2 carry 70 retime fins and 20 clkdiv fins (about 5.3 fF), q1 and q3 40
fins (2.3 fF), p_k 16 and pb_k 12 mux41 fins (0.9 and 0.7 fF), each with its wire. Input load: 10 gate
fins a phase (the q stage 5, t 3, c 2).

### clkdiv

sclk = ck0/2 with its complement sclkb, wclk = ck0/4; every flop is clocked by q0 and its complement
q2, so no flop needs a local clock inverter. rst_n (asynchronous, active low) clears a two-flop
synchroniser on ck0, whose output releases the divider, so the divider's reset never comes from the
logic it clocks (D6):

- while rst_n is low: sclk = 0, sclkb = 1, wclk = 0;
- release: rst_n rising before ck0 edge E1 (r1's set-up) is taken by r1 at E1 and by r2 at E2; sclk
  and wclk rise together on E3. A release inside r1's set-up window resolves to E1 or E2, and the
  phase of sclk to wclk is fixed whatever happens;
- running: sclk toggles on every rising ck0 edge; wclk toggles where s rises (w takes XNOR(w, s) through an
  AOI22), so every wclk edge is a sclk rising edge;
- rst_n falling clears all flops at once, so sclk may end in a short pulse.

The divide-by-2 is a ring of two flops (s cleared, x set by reset), so sclk and sclkb come out of
identical flop paths and buffers. The flops are static master-slave with transmission gates and clocked
keepers (no dynamic node: safe with LVT leakage at 125 C and at any clock stop), reset through NAND or
NOR gates in the master's forward path and the slave's keeper, so reset holds in either clock phase.
At 3.2 GHz a flop has a 312.5 ps period against a clock-to-output of about 20 ps at tt, so its devices
are minimum size but for the output inverter.

| port | dir | domain | function |
|---|---|---|---|
| ck0 | in | VDD | clkbuf's q0, clock of every flop (rising edge) |
| ck180 | in | VDD | clkbuf's q2, its complement |
| rst_n | in | VDD | chip reset, active low, asynchronous |
| sclk | out | VDD | ck0/2, 1.6 GHz, to the 8 mux84 slices (sized for 12 fF) |
| sclkb | out | VDD | complement of sclk, crossing with it (12 fF) |
| wclk | out | VDD | ck0/4, 800 MHz, the logic's word clock (2 fF) |
| vdd vss | | | supply |

Input load: ck0 and ck180 20 gate fins each (5 flops x 4 devices); rst_n 10.

### mux84

One 2:1 latch-mux slice; eight make the 8:4. d0 goes through latch l0 (open while sclk is low) to
select s0 (on while sclk is high); d1 goes through latches la (open while sclk is low) and lb (open
while sclk is high) to select s1 (on while sclk is low); s0 and s1 are clocked inverters into one node,
and an output inverter makes q = the bit sent. Every latch is static (clocked-inverter input, inverter,
clocked-inverter keeper), so no node floats at 125 C whatever sclk does. The clock device sits next to
the held node of each clocked inverter, so a data edge after the latch closes only moves an inner
stack node (hold). Each stage drives 0.3-0.5 fF, so 1 fin everywhere gives 8-15 ps a stage at tt, four
stages in the slowest path, far inside the 312.5 ps half period; more fins would add clock and data
energy only.

| port | dir | domain | function |
|---|---|---|---|
| d0 | in | VDD | bit of the first half of the sclk cycle (lane k: d(k)) |
| d1 | in | VDD | bit of the second half (lane k: d(k+4)) |
| sclk | in | VDD | 1.6 GHz from clkdiv |
| sclkb | in | VDD | its complement |
| q | out | VDD | lane k to retime, 3.2 Gb/s, changes one sclk-to-q after each sclk edge |
| vdd vss | | | supply |

Loads: q one retime flop input (2 gate fins) and wire, about 0.3 fF; d0 and d1 2 gate fins each; sclk
and sclkb 8 gate fins a slice each (64 for the eight slices).

### retime

Two instances, m bits and l bits; each holds 11 flops (4 rank-1, 3 main re-launch, 4 post). The flop
is a static master-slave of clocked inverters with clocked keepers and no local clock inverter: a flop
on q_j takes q_(j+2) as its inverted clock, which the quarter phases' 50 % duty allows. Its output is
the slave's node, one clocked inverter after the edge.

| port | dir | domain | function |
|---|---|---|---|
| d0..d3 | in | VDD | mux84 lanes 0..3, changing together |
| q0..q3 | in | VDD | quarter phases from clkbuf |
| m0..m3 | out | VDD | main lanes to the main mux41 (lane k read while p_k is high) |
| o0..o3 | out | VDD | post lanes to the post mux41 (the previous symbol of main lane k) |
| vdd vss | | | supply |

Loads: m_k a mux41 data input (7 gate fins), a post flop input (2) and wire, about 0.7 fF; o_k a mux41
input and wire, 0.55 fF. Clock load: 5 gate fins on q_j and 5 on q_(j+2) a flop; an instance puts 35
fins on q0 and q2 and 20 on q1 and q3.

### mux41

Four clocked inverters (data on the rail devices, p_k on the NMOS and pb_k on the PMOS next to the
shared node z) select lane k while p_k is high. A phase splitter makes q and qb that cross together:
three inversions to q, two plus an always-on transmission gate (standing for the third inverter's
delay) to qb, and a minimum cross-coupled pair that pulls the crossings together. Because each lane is
stable 0.4 UI around its window, z moves only at window edges.

| port | dir | domain | function |
|---|---|---|---|
| d0..d3 | in | VDD | lanes 0..3 from retime (main m_k or post o_k) |
| p0..p3 | in | VDD | select windows from clkbuf |
| pb0..pb3 | in | VDD | their complements |
| q | out | VDD | selected lane, true, to drvin |
| qb | out | VDD | its complement |
| vdd vss | | | supply |

Sized for 5 fF on q and qb; clock load 4 gate fins on each p_k and 3 on each pb_k an instance. The
NMOS select stacks have 4 fins against the PMOS stacks' 3, so that q's rise, which pulls z down against
the overlapping lane's PMOS stack, keeps pace with its fall (duty). Budget
of the final mux edge: 20-80 % <= 25 ps at the ss corners.

### drvsel, drvin, predrv (the predrivers)

A leg of a group pulls up when U = x.(s + y) + t.y, with x, y full-rate bits and s, t static selects:

| group | x | y | s | t | U |
|---|---|---|---|---|---|
| main m | m | l | 1 | 0 | m |
| main l | m | l | 0 | 1 | l |
| m AND l | m | l | 0 | 0 | m.l |
| m OR l | m | l | 1 | 1 | m + l |
| upper trim bit i | m | l | tu_i (sign: NOT tu4) | 0 | tu_i ? m : m.l |
| lower trim bit i | m | l | 1 | td_i (sign: NOT td4) | td_i ? m + l : m |
| post step | main bit | NOT previous bit | NOT de_k | de_k | de_k ? NOT previous : main |

NOT U = xb.yb + xb.tb + sb.yb has the same form, so each polarity is one AOI222 and the pair has equal
delay. The N side in data mode is NOT U, the same form with x, y complemented and (s, t) -> (NOT t,
NOT s); in electrical idle it is U itself. drvin therefore makes the N side's full-rate copies
(complemented in data mode, true in idle), and drvsel makes every group's static selects for both
sides, sN = idle ? s : NOT t and tN = idle ? t : NOT s, once for all groups: they never switch. Path of
every group alike: drvin (VDD) -> AOI222 (VDD) -> final inverter on V_rp (pull-up gate, 0..V_rp) or on
V_rn (pull-down gate, 0..V_rn). Each AOI222's pull-up network is not the series dual of its pull-down
but three parallel 2-high stacks of the complement (for ub: xb.yb + xb.tb + sb.yb), each with its
static select at the supply and its data bit at the output; edge matching below gives the sizes.

drvin:

| port | dir | domain | function |
|---|---|---|---|
| mm mmb ml mlb pm pmb pl plb | in | VDD, 12.8 GBd | q, qb of the four mux41: main m, main l, post m, post l |
| idle_s idleb_s | in | VDD, static | electrical idle and its complement, from drvsel |
| m_p mb_p l_p lb_p pm_p pmb_p pl_p plb_p | out | VDD | P side copies of the four bits and complements |
| m_n mb_n l_n lb_n pm_n pmb_n pl_n plb_n | out | VDD | N side copies (complemented in data mode) |
| vdd vss | | | supply |

predrv (one a group; parameters mu, md, ms multiply the final pull-up inverter, pull-down inverter and
AOI222 for a group of k units: about k/4, k/4.5 and mu/4, set so that each group's 20-80 % edges at
the leg gates at ss are those of the former 9- and 3-fin legs (benches/gate_edges.py; the pull-down's
inverter carries 1.75 times its former size for the lower V_rn on its PMOS)):

| port | dir | domain | function |
|---|---|---|---|
| x xb y yb | in | VDD, 12.8 GBd | P side full-rate bits and complements |
| xn xnb yn ynb | in | VDD, 12.8 GBd | N side full-rate bits |
| s sb t tb | in | VDD, static | P side selects and complements |
| sn snb tn tnb | in | VDD, static | N side selects and complements |
| pu pd | out | V_rp, V_rn | P side pull-up and pull-down gate nets of the group's legs |
| nu nd | out | V_rp, V_rn | N side gate nets |
| vrp vrn | in | V_rp, V_rn | predriver rails from rreg |
| vdd vss | | | supply |

drvsel:

| port | dir | domain | function |
|---|---|---|---|
| idle tu0..tu4 td0..td4 de0 de1 | in | VDD, static | idle, trim codes, de-emphasis from the logic |
| idle_s idleb_s de0b de1b tu4b td4b | out | VDD, static | idle and complements of the control bits |
| tub0..3, tusn0..4, tusnb0..4, tutn0..4, tutnb0..4 | out | VDD, static | upper trim groups' selects, N side and complements |
| tdb0..3, tdsn0..4, tdsnb0..4, tdtn0..4, tdtnb0..4 | out | VDD, static | lower trim groups' selects, N side and complements |
| vdd vss | | | supply |

### drv and txdrv

drv holds the N-over-N legs of both sides (see Driver below); txdrv wires drvsel, drvin, 18 predrv
groups and drv.

| port (txdrv) | dir | domain | function |
|---|---|---|---|
| mm mmb ml mlb pm pmb pl plb | in | VDD, 12.8 GBd | q, qb of the four mux41 |
| tu0..tu4 | in | VDD, static | trim code of the upper inner level (symbol 2), two's complement, bit 4 the sign; +1 raises |
| td0..td4 | in | VDD, static | trim code of the lower inner level (symbol 1) |
| de0 de1 | in | VDD, static | de-emphasis n = de0 + 2 de1: n/24 of the driver on the inverted previous symbol |
| idle | in | VDD, static | electrical idle: the N side's legs follow the P side's |
| outp outn | out | 0..V_s | core side of the pads |
| vs | in | V_s | driver supply from sreg |
| vrp vrn | in | V_rp, V_rn | predriver rails from rreg |
| vdd vss | | | supply |

drv's ports are the four gate nets of each of the 18 groups, <g>_pu <g>_pd <g>_nu <g>_nd (groups mm ml
pm0 pm1 pl0 pl1 and or tu0..tu4 td0..td4), then outp outn vs vss.

### pad

| port | dir | domain | function |
|---|---|---|---|
| pad | out | 0..V_s | the pad, to the channel |
| core | in | 0..V_s | driver side (txdrv outp or outn) |
| vss | | | ground |

150 fF x cscale of pad and ESD capacitance a side. Pad and core are one node pre-layout; 10 mOhm joins
the two ports. The core net's wire load is in tx_lane.

### sreg, rreg, vrefdac, sacmp

Ports below; design in Regulators and Trim loop.

| block | port | dir | domain | function |
|---|---|---|---|---|
| sreg | iref | in | analog | bench reference current, 60 uA into the pin; sreg alone takes it (D10) |
| | rext | out | analog | pin of the bench's R_ext = 5.00 kOhm to vss; sreg forces iref into it |
| | s0..s3 | in | VDD | swing[3:0], static; code 8 nominal |
| | f0..f4 | in | VDD | swing_fine[4:0], two's complement, f = -16..+15: V_s and ib_r x (1 + f/100); static |
| | en | in | VDD | enable; low: bias, pass device and ib_r off, rdy low |
| | vref | out | analog | V_ref = iref x R_ext, through 10 kOhm, to rreg |
| | vrtap | out | analog | 0.4 x V_ref from its own divider, 240 kOhm Thevenin, to sacmp's vrtap |
| | vs | out | V_s | regulated driver supply; 200 pF bypass inside |
| | ib_r | out | analog | current V_s / R_ext sourced into rreg |
| | rdy | out | VDD | high while en and V_s within +-6 % of its target |
| rreg | ib_r | in | analog | sreg's current copy, sunk by a cascoded NMOS diode |
| | vref | in | analog | V_ref; unused by the loops |
| | vs | in | V_s | driver supply, compared with the replicas |
| | en | in | VDD | enable; low: rails pulled to vss, rdy low; high: soft start |
| | vrn | out | V_rn | pull-down predriver rail; 400 pF bypass inside |
| | vrp | out | V_rp | pull-up predriver rail; 400 pF bypass inside |
| | rdy | out | VDD | high while both replica nodes sit within about +-23 mV of their targets |
| vrefdac | vs | in | V_s | the ladder's top |
| | code0..code7 | in | VDD | dac[7:0] from the logic |
| | en | in | VDD | en_trim; low: the string cut at its foot, no current from V_s, out at V_s |
| | out | out | analog | to sacmp's ref |
| sacmp | padp padn | in | 0..V_s | the live pads |
| | vrtap | in | analog | sreg's tap of V_ref |
| | ref | in | analog | vrefdac's output |
| | sel0 sel1 | in | VDD | 00: pad P, 01: pad N, 1x: vrtap |
| | swap | in | VDD | 0: out = 1 when the pad is above ref; 1: the pair's inputs exchanged |
| | clk | in | VDD | cmp_clk, <= 200 MHz |
| | en | in | VDD | en_trim; low: bias off, the StrongARM held in reset whatever clk does, the latch cleared (out low) |
| | out | out | VDD | decision, held by an SR latch |
| | mc | parameter | | 1 in mismatch runs: each device's delvtrand drawn, else 0 |
| all | vdd vss | | | supply |

### tx_lane

| port | dir | domain | function |
|---|---|---|---|
| dm0..dm7, dl0..dl7 | in | VDD | m and l bits of 8 symbols a sclk cycle; bit k+4 follows bit k |
| ck0 ck90 ck180 ck270 | in | VDD | bench quarter phases, 3.2 GHz |
| rst_n | in | VDD | chip reset, active low, asynchronous |
| s0..s3 | in | VDD | swing code, nominal 8 |
| f0..f4 | in | VDD | fine swing code, two's complement, 1 % of V_s a step |
| tu0..tu4, td0..td4 | in | VDD | trim codes of the upper and lower inner levels |
| de0 de1 | in | VDD | de-emphasis code |
| idle | in | VDD | electrical idle |
| en_sreg en_rreg | in | VDD | regulator enables |
| iref | in | analog | bench reference current, 60 uA |
| rext | io | analog | bench precision resistor, 5.00 kOhm to vss |
| vrtap | out | analog | sreg's tap of V_ref, to sacmp |
| padp padn | out | 0..V_s | output pads |
| sclk sclkb wclk | out | VDD | clocks for the logic |
| vs_rdy vr_rdy | out | VDD | regulators in regulation |
| en_trim | in | VDD | trim loop's enable: vrefdac's and sacmp's en |
| cmp_sel0 cmp_sel1 cmp_swap cmp_clk | in | VDD | sacmp's sel0, sel1, swap, clk |
| dac0..dac7 | in | VDD | vrefdac's code |
| cmp_out | out | VDD | sacmp's out |
| vdd_sreg vdd_rreg vdd_clk vdd_data vdd_trim vss | | | supply groups: sreg, rreg, clocks, data path, trim loop (sacmp and vrefdac's code buffers) |

## Driver

Each side has 216 unit legs in parallel, 50 Ohm at mid-level: a unit's slope dV/dI at V_s/2 is
216 x 50 Ohm = 10.8 kOhm (output impedance is dV/dI, S1). A unit leg is a pull-up nmos_lvt of 8 fins from
V_s to node x with 6.6 kOhm x rscale from x to the pad, and a pull-down of 6.6 kOhm x rscale from the pad
to node y with an nmos_lvt of 4 fins from y to vss. The pull-up's resistor is on the pad side: on the V_s
side the FET, acting as a source follower, hid it. Every leg always pulls up or down: there is no
tri-state.

The unit leg is sized by a sweep of the resistor's share of the 10.8 kOhm at ff_cold (rscale 0.9)
(benches/leg_sweep.py on benches/blocks/leg_sweep.sp: four corners, codes 0, 8 and 15, V_s trimmed so
that the receiver sees 250 mVppd, each rail where the leg's slope is 10.8 kOhm). At each share the FETs
take the fewest fins whose rails stay under VDD - 60 mV at every corner and code with the replica
current 7 % high: rreg's own copy error at ss_hot, code 0, so no headroom rests on sreg's ib_r error
cancelling it. The share is 55 % (6.6 kOhm; 67 % at ss, rscale 1.1), with 8 and 4 fins:

- The gain from V_s to the receiver spreads over the corners by 1.39 (max / min) at every share from
  50 to 65 %, 1.35 at 70 % and 1.29 at 75 %. At ff_cold the pull-up runs below threshold at mid-level at
  any share: the fins that keep V_rp under its ceiling at ss are two to three times stronger than
  ff_cold needs, so V_rp sits near the FET's threshold above the pad, the pull-up's V/I at the outer
  level is 1.4-2 times its slope at mid-level, and the trimmed V_s rises, which lowers the gain further.
  The gain spread is the swing trim's to cover (sreg).
- The gate charge a unit grows 3.5 times from 55 to 70 % (8 to 40 pull-up fins): the predrivers' gate
  energy from 5.1 to 17.9 fJ/b at tt, before the predrivers' own growth.
- The rails' grip weakens as the FET's share at ss shrinks (33 % of the leg at 55 %, 14 % at 70 %):
  rreg's loop offset of about 2 mV at ss_hot moved V_rp by 96 mV at 70 % (benches/rail_headroom.py,
  rreg's mirrors against exact copies), by 24 mV at 65 %.
- Larger FETs run nearer threshold at tt and ff_cold and conduct only near the top of their gate edges,
  so the six edge classes' delays spread: at 65 % with 20 and 6 fins the model bench's eye width at
  tt fell from 0.40 to 0.29 UI and the middle eye by 5.6 mV against the same replicas on the former
  leg (doc/failures.md, Driver).
- The pole of node x (FET, x's wire load and the pad's 150 fF / 216 through R) stays above 99 GHz up
  to 75 %, and y's above 127 GHz: it does not bind.

So the share stays near the former 58 %, the fins are set by the headroom, and the output impedance's
tracking over corners and codes comes from rreg's replicas (Regulators, rreg). Energy: 5.1 fJ/b of gate
charge at tt against 5.3 before; the predrivers' multipliers follow the gate load (txdrv).

Segmentation (units of a side; a group of k units is k unit legs in parallel):

| group | units | drive |
|---|---|---|
| mm (main m) | 64 | m |
| ml (main l) | 32 | l |
| and | 16 | m AND l |
| or | 15 | m OR l |
| tu0..tu4 | 1, 2, 4, 8, 16 | upper trim: m or m AND l by bit |
| td0..td4 | 1, 2, 4, 8, 16 | lower trim: m OR l or m by bit |
| pm0, pm1 | 6, 12 | post m: de0, de1 steps |
| pl0, pl1 | 3, 6 | post l: de0, de1 steps |
| total | 216 | |

With the trim codes at 0 and de-emphasis off, the m AND l legs number 31 (and 16, tu0..tu3 15) and
the m OR l legs 31 (or 15, td4 16); symbol 1 (l alone) pulls up 72 units, symbol 2 (m alone) 144 and
symbol 3 all 216, so a side's levels are 0, 1/3, 2/3, 1 of V_s. Moving a trim unit from m AND l to m raises level 2 only; moving
one from m to m OR l raises level 1 only; the outer levels never move. One unit is 1/216 = 0.46 % of the
full swing, so the codes -16..+15 span -7.4 %..+6.9 %, shared by P and N. The post group is 27 units,
1/8 of the driver, split 2:1 between m and l; each step follows the inverted previous symbol when its
de-emphasis bit is set and the main cursor when not: de0 gives 1/24 of the driver, de1 2/24.

Electrical idle: P and N carry the same static symbol, so |Vdiff| < 10 mV at the receiver, and the V_s
load stays within 25 % of its data-mode mean.

### Edge matching

A transition switches some leg groups and leaves the others; the lane's eye needs every transition
class to reach the receiver at the same time (the model's six class delays, Model). Two things set a
class's delay in the predrivers:

- Turn-on against turn-off. A leg turns on when its gate rises through a PMOS on the rail (gate drive
  V_r, 0.37..0.59 V) and off when it falls through an NMOS at VDD, and the leg's FET conducts only in
  the top part of its gate's swing. If the falling gate leads, the switching legs float for a moment:
  into an outer level the other legs already pull the right way and the edge comes early, into an
  inner level it waits for the turn-on and comes late (1-0 at -9.9 ps, 0-2 at +5.6 ps at ff_cold,
  where V_rn is lowest). With a switching leg's pull-up conductance G_u and pull-down G_d, the pads
  cross each class's mid-level at one moment only when G_u + G_d stays constant through the edge.
- The AOI222's data-dependent paths. A series pull-up network of three pairs puts the main m group's
  switching device at the supply end and the main l group's at the output end: at ss_hot the m groups
  turned on 11 ps after the l groups, which made 1-2 late (+8.1 ps).

The sizes: each AOI222 pulls down through 4-fin stacks and up through the 2-high complement stacks of
2 fins (the rise unchanged, the fall twice as fast), and each final inverter has 3 PMOS fins to 1
NMOS fin, so that a leg's gate rises by the time the other falls at every corner without a long
overlap at ss_hot (where V_rn is highest and the PMOS stacks slowest). Larger skews, the AOI222s on
the rails and the consensus stack split or reordered were tried and not kept (doc/failures.md, Driver).
benches/blocks/txdrv_classes.sp prints the six classes' delays at the pads (every transition once, 2
UI a symbol, rails from unit-leg replicas at rreg's chords); the model bench's fit at the receiver is
the figure the eye takes.

## Regulators

R_ext (bench, precision) = 5.00 kOhm; iref (bench) = 60 uA into sreg only; V_ref = iref x R_ext =
300 mV.

### sreg

- bias: iref into a diode-connected NMOS, copied to PMOS units, each a fixed unit with its own source
  resistor, so the ratios are unit counts and resistor ratios; a common-gate device holds the master's
  drain at V_ref so that DIBL does not skew the mirror.
- V_ref: a PMOS copy forces iref into R_ext; a ladder from rext gives the taps t0..t15, and vrtap, a
  fixed 0.4 of V_ref, comes from a divider of its own on rext (0.6 and 0.4 MOhm x rscale: 0.3 uA, 240
  kOhm Thevenin into sacmp's input). With the shunts of that divider and of the ladder on R_ext counted,
  V_ref = 60 uA x (5 kOhm || 1 MOhm || 4.87 MOhm) = 298.2 mV and vrtap = 119.3 mV.
- loop: a fast inner loop (a common-gate NMOS with its source on V_s driving the PMOS pass gate; the
  dominant pole on the 200 pF bypass) and a slow outer loop (a current-mirror OTA, A, with a source
  follower onto the inner loop's gate) that integrates tap - V_s, so the DC error is A's offset, budget
  <= 2.5 mV (D7). A is balanced only where its output sits near its diodes' voltages; the follower
  (32 fins at 90 nA/fin) shifts its output down by 0.1..0.24 V so that it stays inside A's range as V_s
  spans 0.15..0.42 V over the codes and fine codes, and the 512-fin input pair keeps its drains above the
  N diodes at the lowest tap (0.11 V) at 125 C.
- codes: u(c) = 84 + 7c for c <= 8 and 108 + 4c above; V_s(c) = V_s(8) x u/140, so code 0 gives 0.6 x,
  code 15 1.2 x the nominal (D5). Nominal V_s at code 8 and f = 0: 306.7 mV, quantised by the unit count
  of R_ext's copy (m_ext = 137) to 306.6 mV; the codes span 183.9..367.9 mV at f = 0. It sits in the
  middle of the corners' needs at code 8 (the driver's static gain to the receiver runs 0.747..0.894 over
  the corners): the swing trim then needs about f = +1 (tt), -9 (ss_hot), +2 (ss_cold), +10 (ff_cold),
  found by setting m_ext per corner on the model bench (doc/failures.md, Swing regulator).
- fine code (swing_fine, f = -16..+15, k = f + 16: k0..k3 = f0..f3, k4 = not f4): the ladder's top is a
  string of 32 nodes, node k at N_L(k) = nl0 x 100/(84 + k) - nsh units above vss (exact resistor ratios
  in .param expressions; nl0 = m_ext/beta x R_ext || R_vt / R_ext and nsh = R_ext || R_vt in ladder
  units fold in the shunt on R_ext), and a five-level mux of NMOS switches (one a level on every path, 4
  and 8 fins) joins rext to node k. The ladder's current is V_ref / N_L(k), so every tap, and V_s with
  it, scales by (84 + k)/100 = 1 + f/100: linear in f. The mux carries only the ladder's ~60 nA; its
  on-resistance, about 10 kOhm at Vgs 0.4 V (doc/tables, ron), is a 0.2 % share of N_L, which moves by
  +-15 % of itself over f. V_ref moves only
  with the ladder's shunt on R_ext (under 0.02 % over f). beta, the V_s divider ratio at A's input, is
  0.7 so that tap 15 at f = +15 (168 x 1.15 units) stays under V_ref: N_L(31) = 169.1 units. A's inputs
  then span 0.11..0.30 V over the codes and fine codes. A change of f is a change of tap that the outer
  loop follows: V_s is within a quarter step of its end within 0.5 us at every corner (datasheet, run K),
  and rdy may fall on the way, so the sequencer waits a fixed time after a change.
- ib_r: a DAC of PMOS units on a second bias line, the fine line, gives u(c) units of I_u x (84 + k)/100,
  I_u = iref/m_ext: ib_r = V_s(c, f) / R_ext, so rreg's replicas sit at the same fraction of V_s at every
  code and fine code and zout holds. The fine line: an N copy of 84 + k units of N_ref (84 fixed and 1,
  2, 4, 8, 16 switched by k, each unit's drain behind one switch at N_c's current a fin) into a 100-unit
  P master held like the first (common gate on vg); its units' source resistors drop 0.15 V at the
  largest unit current. The fine line draws I_u x (84 + k) from VDD: 37..50 uA, 44 uA at f = 0.
- limits: V_s follows V_s(c, 0) x (1 + f/100) where A and the pass device have room; A's offset moves
  with its operating point (largest at code 0 and at 125 C), and at code 15 the pass device runs out of
  headroom at ss_cold from f = 0 and at tt and ss_hot near f = +15 (V_s about 0.42 V): the figures and
  where V_s / ib_r holds within 0.3 % are in doc/datasheet.md (Regulators, sreg_fine).
- swing over corners: the swing at the receiver is V_s times the driver's static gain, and that gain
  moves with the corner, 0.747 (ff_cold) to 0.894 (ss_hot), 0.814 at tt (benches/blocks/sreg_swing.sp):
  at the outer level the pull-up is a source follower near threshold on the V_rp that rreg sets for the
  slope at mid-level. The logic's swing trim measures the pad span and vrtap against the DAC on V_s (so
  V_s cancels) and sets f so that the span meets the code's target against V_ref (Trim loop).
- rdy: two comparators on a V_s divider, high while V_s is within -6 %..+6 % of its target; the window's
  taps are fixed fractions of V_s and the target scales with f, so the window follows f; held low while
  en is low, so it does not glitch when en rises.

### rreg

Two loops (D2): V_rn for the pull-down gates and V_rp for the pull-up gates, each from a replica of the
driver's unit leg carrying a copy of ib_r, so the driver's impedance follows R_ext at every swing code.

What the loops regulate is the slope dV/dI of the unit leg at V_s/2, through one operating point of a
replica fed by a copy of ib_r = V_s / R_ext: the replica's V/I there must stay a fixed multiple of the
leg's slope over corners and codes, and the copy ratio sets the multiple. The spread of that multiple
is the zout error that no ratio removes (leg_sweep, max / min over four corners and codes 0, 8, 15 at
the trimmed V_s):

| replica | its V/I over the leg's slope at V_s/2 | spread |
|---|---|---|
| pull-down, top at 4/5 V_s (a divider tap), R from the top, FET to vss | 0.968..0.993 | +-1.3 % |
| pull-down, top at 7/8 V_s (the former bias point) | 0.997..1.027 | +-1.5 % |
| pull-up chord: FET from V_s, R to vss (the former replica) | 1.009..1.271 | +-12 % |
| pull-up split: R/4 from V_s to the drain, R/2 from the source to vss, top held at V_s | 0.712..0.760 | +-3.3 % |

A quadratic leg's chord over [0, V] equals its slope at V/2, which the pull-down follows. The pull-up
does not: at tt and ff_cold its FET runs near threshold at mid-level, and the chord, whose FET sits at a
large current with its source near vss, reads the FET's share of the slope wrongly as V_s and the
corner move. The split replica puts its FET at a current and source voltage nearer the leg's at
mid-level, with a quarter of R above it, and follows the slope within +-3.3 %.

Structure: a cascoded NMOS diode sinks ib_r; PMOS copies with source resistors (ratio exact),
cascoded so that their drain voltage matches the master's, feed the two replicas: 490/128 of ib_r to
the pull-down replica (10 units, 40 fins) and 660/128 to the pull-up's (8 units, 64 fins), ratios that
centre each side's zout over corners and codes 0, 8, 15 at the trimmed V_s with sreg's ib_r and rreg's
own copies (model bench). Each loop has an outer amplifier that integrates replica - target onto a set
point, and an inner amplifier that holds rail/2 at that set point through a PMOS pass device onto the
400 pF bypass; the outer loop removes the inner one's offset and load regulation. Start-up boost: while
rdy's comparators see a rail low, a copy of ib_r charges that loop's compensation capacitor, so the
outer amplifier's 16 uA tail does not slew it alone; it is off inside the window. rdy: four comparators
with a built-in offset of nU_T ln 2. V_rp and V_rn are budgeted
<= VDD - 60 mV at ss_hot and ss_cold.

Compensation. The inner loop's bandwidth is the outer loop's second pole, and it follows the rail's
load: with the rail unloaded (a held symbol or idle, where the predrivers draw leakage alone) the pass
device carries only the 20 kOhm divider's current, and the inner loop's unity falls from 5-27 MHz in
data mode to 0.3 MHz at ss_hot and 2-5 MHz at the other corners. The outer loop's unity must stay under
it at every corner, and it moves the other way: the pull-up replica near threshold has about four times
the pull-down's rail-to-replica gain, most at ff_cold. Each set point therefore sits on C_c in series
with a nulling resistor:

| loop | C_c | R_z (zero) | sized by |
|---|---|---|---|
| V_rn | 50 pF | 640 Ohm (5 MHz) | the zero: at ff_cold the outer unity meets the idle inner loop's (about 4 MHz); C_c leaves ss_hot's outer loop, the slowest, as fast as it was |
| V_rp | 400 pF | 80 Ohm (5 MHz) | C_c: the outer unity under the idle inner loop at ss_hot (0.3 MHz); the zero: phase at ff_cold as V_rn's |

The zero keeps the outer loop's low-frequency gain and speed where C_c alone (x 3) would have slowed
start-up two and a half times. Above the zero the outer gain is flat, so in data mode at ff_cold the
outer unity can pass the inner loop's (V_rn at code 15); margins hold there too. The boost charges C_c's
own node, not through R_z: a boost current through R_z steps the set point by I R_z each time the boost
switches, and the pull-up replica near threshold turns that into a limit cycle. The pull-up's boost is
2 x ib_r for its doubled C_c, so the ready times stay within 20 % of what they were with C_c alone
(50 and 200 pF).

Loop margins. Every loop (sreg's inner and outer, rreg's four) holds >= 45 degrees of phase margin at
every corner, at data, held-symbol and idle loads and at codes 0, 8, 15; benches/loops.py (`make loops`)
breaks each loop alone and measures it (doc/datasheet.md, Regulators, Loop margins):

| loop | broken at (device terminal) | held open in .ac while measured |
|---|---|---|
| sreg_in | N_m1's source, on V_s | sreg_out |
| sreg_out | the follower's gate, on A's output oa: the divider's path and the rdy comparators' coupling into the tap both pass here | |
| rreg_n_in, rreg_p_in | B's rail-divider input (hn, hp) | the same rail's outer loop |
| rreg_n_out, rreg_p_out | B's set-point input (vset_n, vset_p): the replica, A and the boost all lie upstream | |

The probe at a break is a 0 V source in series and a current source into the upstream net; the loop
gain comes from the two .ac runs (double injection), T = (Y_ab - Y_ba) / (Y_aa + Y_bb + 2 Y_ba) of the
break's two-port, exact for a bilateral break. An outer loop is held open by a 1 GH choke into its
break's terminal and 1 kF from it to ground, so its DC path and operating point stay. The operating
point is the lane's (benches/lane.py's regulator deck by the temperature sweep), given to the probed
deck as .nodeset.

Mismatch: replicas >= 100 unit fins, mirrors and amplifier pairs sized or degenerated so that zout
sigma <= 2 % (D7). A replica at the leg's own operating point draws its share of the leg's current,
and stacking units in series moves each FET's source and breaks the replica: with 8- and 4-fin units,
100 fins a replica would draw about 0.5 mA more from VDD than the 64 and 40 fins used (15 fJ/b at tt),
so the replicas stay near their former current (where they stand against D7 is in
doc/design_review.rst).

## Trim loop

vrefdac is a string of ideal resistors on V_s with a binary switch tree, 8 bits, span 0.08..0.9 V_s, a
step of 0.82 V_s / 255, meant to be <= 1 mV at the pad at every swing code; its output settles to 1/4
LSB within one cmp_clk period. With sreg's nominal at 306.6 mV the step is 0.60 mV at code 0 and
1.18 mV at code 15 at f = 0 (F13, open). The floor is 0.08 V_s, not 0.1: on the driver's legs the
lowest single-ended pad level at code 8 is 0.176 V_s (53.7 mV at tt), and a search of it must reach
25 mV of comparator offset below it (D3). sacmp is a PMOS-input StrongARM for inputs at 30..250 mV (the
single-ended pad levels with the channel and the floating receiver attached, 37..216 mV at codes 0..15
at tt, about 0.18..0.68 V_s, C5), with input select (pad P, pad N or sreg's vrtap, each through one
1-fin switch, so every path has the same series device and the swap cancels the offset the same way)
and swap switches on its inputs and an SR latch on its output; input offset sigma <= 4 mV, so each
level +-5 sigma stays inside the DAC's span. vrtap reaches sacmp through 240 kOhm: after the select
the comparator's input settles to 0.03 mV within 5 clocks (datasheet, Trim loop cells).

The trim loop's cells draw only while the sequencer trains. en_trim, a flop of tx_seq, is high from
the regulators' wait (after reset, a cal_start or a swing write) to the end of training (trained,
trim_oor or reg_timeout), and low in data mode and in reset; the status register's busy bit reads it.
With en_trim low:

- sacmp's bias resistor is cut by a 4-fin switch under it (1.3 kOhm, taken out of the resistor) and its
  bias gate pulled to VDD, so both preamplifier tails are off;
- sacmp's clock is gated (clkb = nand(clk, en)), so the StrongARM stays in reset whatever cmp_clk does,
  and its SR latch is cleared (out low): a latch held with both inputs low may sit balanced, and an
  operating point finds it there drawing 31 uA at tt;
- vrefdac's string is cut at its foot by a 64-fin NMOS with the whole VDD on its gate (82 Ohm at tt,
  taken out of the bottom resistor, so the fractions stay 0.08 V_s and 0.82 V_s / 255; at the string's
  top the switch would have only VDD - V_s of drive); the string and the tree float up to V_s;
- the sequencer parks cmp_sel on sreg's tap (2), so the pads see only the select switches off.

The new devices come last in sacmp's netlist, so each mismatch seed draws the others' offsets as before.

The swing at the receiver is V_s times the driver's static gain, and that gain moves with the corner
(sreg, above), so V_s from V_ref alone cannot hold the swing row. The logic therefore sets the swing
at the pads: sreg takes a fine code, swing_fine[4:0] (two's complement, -16..+15), that scales V_s and
ib_r together by 1 + swing_fine / 100, so rreg keeps zout, and it offers sacmp a fixed tap of its
ladder, vrtap = 0.4 x V_ref (119.3 mV ideally; 118.4 mV on the typical part, whose V_ref copy runs
0.8 % under iref x R_ext), selected like a pad (cmp_sel 2). The tap is a ratio of
iref x R_ext, the bench's precision pair; the pads' span and the tap are both measured against the
DAC on V_s, so V_s cancels and sreg's own error is trimmed out with the driver's gain. The swing trim is
a one-time calibration at the temperature where training runs; nothing tracks the codes after it.

Target at the pads, the one place it is stated (rtl/tx_seq.sv): the swing row asks 250 mVppd at the
receiver at code 8; from the pads to the 100 Ohm receiver the DC ratio is 100 / (100 + 2 R_dc), with
R_dc = 4.55 Ohm a channel line's DC resistance, so the pads' span Vdiff(3) - Vdiff(0) must be
250 x (100 + 2 x 4.55) / 100 = 272.75 mVppd. At code c it scales with sreg's ladder:
target(c) = 272.75 mVppd x u(c) / 140, u(c) = 84 + 7c for c <= 8 and 108 + 4c above.

The sequencer (tx_seq):

1. raises en_sreg, en_rreg and en_trim and waits for vs_rdy and vr_rdy; a time-out of 8 us sets
   reg_timeout and stops;
2. forces the post group to follow the main cursor (deemph output 0, whatever the register holds) for
   the whole training (D4), and restores it after;
3. measures the tap and the outer levels: the tap by a binary search of dac, once straight and once
   with cmp_swap set; then holds symbols 0 and 3 static with the channel and receiver attached and
   finds pad P's and pad N's levels the same way; each level is the mean of its two searches, so the
   comparator's offset cancels whatever its size within the DAC's span (D3); each decision is the
   majority of 5 samples at cmp_clk = 200 MHz, and cmp_clk runs only once a search has set its inputs;
   a held symbol settles 80 ns before its first search, the tap needs none;
4. swing trim: with the tap's level L from 0 V in DAC steps (the sum of its two searches over 2, plus
   the DAC's floor of 24.878 steps and half a step, since a search ends on the last code below its
   input) and the span S = Vdiff(3) - Vdiff(0) in DAC steps, the span needed is
   target(c) / VRTAP x L, and in the linear model of swing_fine
   swing_fine_new = swing_fine + round(100 x (target(c) / VRTAP x L - S) / S),
   clamped to -16..+15. The product is a shift-and-add over the tap's bits against a per-code
   constant k(c) = 102400 x target(c) / VRTAP, rounded at elaboration, and the quotient comes from the
   restoring divider of step 6 (no combinational divider); VRTAP is one localparam, the typical part's
   tap (118.4 mV: sreg's V_ref copy error at tt is calibrated out, its spread over corners is not);
5. waits 1 us for V_s to follow (sreg's outer loop) and for vs_rdy and vr_rdy, measures the tap and the
   outer levels again (the outer levels in a window of 32 codes around their last result), and
   corrects once more if the code is still a step or more off: the driver's gain falls a few % as V_s
   rises, so the first correction lands short. The second step is the secant through the two
   measured spans, swing_fine + (needed - S) x df1 / (S - S0), with df1 the first step and S0 the first
   span, so the gain's fall between the two codes is counted; where the first step moved nothing or
   the spans moved less than 4 half steps it is the linear step. After a second correction it waits 320 ns for the
   regulators' ready before going on; there are at most two corrections. A swing_fine at -16 or +15
   after the swing trim sets swing_lim, and training goes on;
6. inner trim: holds symbols 1 and 2, forms Vdiff(k) = P(k) - N(k) and puts the targets of Vdiff(1) and
   Vdiff(2) at 1/3 and 2/3 between the last measured Vdiff(0) and Vdiff(3) (D4); steps the two inner
   trim codes from the measured errors, n = floor(72 |e| / swing + 1/4) units, so a level moves only
   when it is 3/4 of a unit off and a code of noise does not dither it; repeats until neither moves, at
   most 4 passes; the first pass searches the whole span, later ones a window of 32 DAC codes around
   the last result, or the whole span again when a level has left it (C4);
7. sets trim_oor when a trim code reaches its limit (-16 or +15) or a search ends at a DAC end (C5),
   and trained when done, and drops en_trim with either; a swing write or a 1 written to cal_start
   retrains, from the swing_fine it holds.

With fine_ovr set (control register) swing_fine is the override register's at all times; training
skips steps 3 to 5, and its first inner pass measures all four symbols.
An override written during a swing trim ends it at its next correction, which is not applied; the
inner trim then runs on levels measured at the override's code.

Accuracy: the code is rounded, half a step; the DAC resolves the tap to half a step of 0.8 V_s / 255,
0.4 % of the tap at code 8 (the tap sits near 0.4 V_s there) and 0.5 % at code 15 (near 0.31 V_s), and
the span to a step of it, about 0.35 %. At code 8, where the swing row is held, the trained swing lies
within a step of swing_fine of its target; at codes 0 and 15 within half a step plus that resolution.

Time (comparator at 200 MHz, a decision 25 ns):

| step | searches | time |
|---|---|---|
| tap | 2 x 8 bits | 0.42 us |
| two outer symbols, whole span | 8 x 8 bits, 2 x 80 ns settle | 1.84 us |
| two symbols in a window | 8 x 5 bits, 2 x 80 ns settle | 1.24 us |
| wait for V_s after the first correction | | 1.0 us |
| regulators' check after a second correction | | 0.32 us |

The worst case, regulators ready at their 8 us time-out, both measurements of the swing trim with
its wait and both corrections, and four inner passes (the first over the whole span): 8 + 2.26 + 1.0
+ 1.66 + 0.32 + 1.84 + 3 x 1.24 = 18.8 us, within 20 us (C4). The logic bench's case
late_regulators_four_passes is that case (doc/datasheet.md).

## Logic

rtl/ holds the synthesisable SystemVerilog, one module a file: tx_digital (top), gray2bin, prbs7
(x^7 + x^6 + 1), ser16to8 (on sclk), tx_regs, tx_seq and a reset synchroniser on wclk. The logic
releases its own reset from a wclk-synchronised copy of rst_n once the divider runs.

| port of tx_digital | dir | function |
|---|---|---|
| wclk | in | 800 MHz word clock from clkdiv |
| sclk | in | 1.6 GHz from clkdiv |
| rst_n | in | chip reset, active low |
| din[31:0] | in | 16 Gray-coded symbols a wclk, symbol 0 in din[1:0] |
| reg_we, reg_addr[3:0], reg_wdata[7:0] | in | register write port |
| reg_rdata[7:0] | out | register read-back |
| d_m[7:0], d_l[7:0] | out | to mux84: symbol k of 8 a sclk period |
| swing[3:0], deemph[1:0], idle | out | to sreg and txdrv |
| trim_up[4:0], trim_dn[4:0] | out | to txdrv |
| swing_fine[4:0] | out | to sreg: V_s and ib_r x (1 + swing_fine / 100) |
| en_sreg, en_rreg | out | regulator enables |
| en_trim | out | trim loop's enable (vrefdac, sacmp): high from the regulators' wait to the end of training, low in data mode and in reset |
| cmp_clk, cmp_swap, cmp_sel[1:0], dac[7:0] | out | to sacmp and vrefdac; cmp_sel 0 pad P, 1 pad N, 2 sreg's V_ref tap (3 unused); cmp_sel 2 while en_trim is low |
| cmp_out, vs_rdy, vr_rdy | in | from sacmp, sreg, rreg |
| trained, trim_oor, swing_lim, reg_timeout | out | status |

Registers (rtl/tx_regs.sv; 8-bit data, unused bits read 0):

| address | register | bits | reset | function |
|---|---|---|---|---|
| 0x0 | control | [0] idle, [1] prbs_en, [2] cal_start, [3] trim_ovr, [4] fine_ovr | 0 | electrical idle; PRBS7 in place of din; a 1 written to cal_start starts a calibration (reads 0); trim codes from the override registers while not training; swing_fine from its override register, the swing trim skipped |
| 0x1 | swing | [3:0] | 8 | sreg's swing code; a write retrains |
| 0x2 | de-emphasis | [1:0] | 1 | n/24 of the driver on the inverted previous symbol, 0 off; forced to 0 while training |
| 0x3 | trim_up override | [4:0] | 0 | two's complement |
| 0x4 | trim_dn override | [4:0] | 0 | two's complement |
| 0x5 | trim_up | [4:0] | 0 | read only: the code on the pins |
| 0x6 | trim_dn | [4:0] | 0 | read only: the code on the pins |
| 0x7 | status | [0] trained, [1] trim_oor, [2] reg_timeout, [3] busy, [6:4] passes, [7] swing_lim | 0 | read only; busy is en_trim's state |
| 0x8 | swing_fine override | [4:0] | 0 | two's complement |
| 0x9 | swing_fine | [4:0] | 0 | read only: the code on the pins |

## Logic layout (stock flow)

The logic is laid out by the kit's stock OpenROAD flow (ORFS at $FLOW_HOME, platform asap7) with no
step of the project's own: flow/config.mk holds the design's settings, flow/constraints.sdc its
constraints, and flow/run.sh runs `make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk` with its work
folder (WORK_HOME) under build/ and one thread (NUM_CORES = 1), then flow/sta.tcl once for each library
corner. flow/layout_png.py draws the routed layout (doc/plots/layout_flow.png) from the flow's GDS with
klayout in batch. Figures are in doc/datasheet.md (Logic layout).

| setting | value | reason |
|---|---|---|
| PLATFORM, ASAP7_USE_VT | asap7, LVT | the lane's devices are LVT; the lane's benches use the kit's *_L cells |
| SYNTH_HDL_FRONTEND | slang | rtl/ is SystemVerilog; read_slang is built into the kit's yosys |
| CORNER | WC | synthesis maps against the slow library (the platform's default is the fast one) |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast; $(WC_NLDM_LIB_FILES), $(BC_NLDM_LIB_FILES) | the flow repairs set-up and hold at both library corners |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 10 ps each | the flow repairs past zero, so that timing one corner at a time keeps positive slack |
| CORE_UTILIZATION, CORE_ASPECT_RATIO, CORE_MARGIN | 30 %, 1, 1 um | a square core with room for hold buffers and clock tree |
| PLACE_DENSITY | 0.55 | with the padding below, about the core utilisation the padded cells reach |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 2, 1 sites | room between abutting cells for the router's pin access, which unpadded cost 200 CPU-s a routing step (doc/failures.md, Logic flow) |
| NUM_CORES | 1 | one thread a run (flow/run.sh) |

The library corners are the kit's Liberty views, not the lane's: slow is SS at 0.63 V and 100 C, fast
FF at 0.77 V and 0 C (the files' nominal conditions).

Clocks (flow/constraints.sdc, in ps and fF as the kit's Liberty):

| clock | port | period | waveform | source |
|---|---|---|---|---|
| sclk | sclk | 625 ps (1.6 GHz) | 0, 312.5 | clkdiv, ck0/2 |
| wclk | wclk | 1250 ps (800 MHz) | 0, 625 | clkdiv, ck0/4; every wclk edge is a sclk rising edge |

Both clocks come from one divider, so the timer relates them: a word launched on wclk is captured by
the serialiser's sclk flops one sclk period later, and the toggle that marks a new word is checked for
hold on the common edge. The flow builds a tree for each clock; no generated clock is declared.

| constraint | value | source |
|---|---|---|
| clock uncertainty, setup | 10 ps | 7 ps of the quarter phases' 0.5 ps rms random jitter at 1e-12 (as in the eye-width budget), 2 ps of skew between sclk and wclk at clkdiv's pins (wclk rises 0.8-1.2 ps early, clkdiv_timing), 1 ps spare |
| clock uncertainty, hold | 5 ps | one edge, so no jitter: 2 ps of skew at clkdiv's pins and 3 ps for the two clock wires to the logic |
| clock transition at the ports | 36 ps (10-90 %) | clkdiv's worst 20-80 % edge, 26.6 ps at ss_hot (clkdiv_timing), times 4/3 |
| derate | 0.95 early, 1.05 late | the specification's 5 %, on cells and nets |
| d_m, d_l output delay to sclk | max 35 ps, min 0 | mux84's set-up at its pins, 34.9 ps (ss_hot, mux84_window); its hold, -10.2 ps at worst (ff_cold), taken as 0: the data may change from the launching edge on and must settle 590 ps after it (the timing contract at mux84's pins, above) |
| din, reg_we, reg_addr, reg_wdata input delay to wclk | max 400 ps, min 22 ps | max: a third of the word for the SoC's word-clock flops and route (DFFHQNx1 takes 90-106 ps at the SS library with a 40 ps edge and 40 fF); min: those flops' clock-to-q, the kit's fastest (DFFHQNx1 SLVT at the FF library, 22.3 ps, the least entry of its table) |
| static and status outputs, reg_rdata, output delay to wclk | max 400 ps, min 0 | a third of the word for the route to the analog blocks or the SoC; reg_addr to reg_rdata is combinational, so a third is left for the read |
| rst_n, cmp_out, vs_rdy, vr_rdy | max delay 1250 ps without clock latency, no hold check | asynchronous: rst_n clears the reset synchroniser, the others enter two-flop synchronisers |
| inputs' driver | BUFx2_ASAP7_75t_L | a kit buffer, as the lane's benches drive the logic's neighbours |
| output load | 2 fF | mux84's data pin (0.12 fF) and a short route, 1 fF, doubled for layout not drawn |

The output delays count from the clock at the logic's port, while the flops see it after the
logic's own tree: mux84 takes sclk from clkdiv directly, so the tree's insertion delay is the logic's
to pay.

What the flow's rows judge (`flow` bench, benches/flow.py, no corner):

| row | figure | read from |
|---|---|---|
| flow_violations | route_violations | the detailed router's last "Number of violations" (5_2_route.log) |
| setup_slack_slow, hold_slack_slow | setup_slack_slow_ns, hold_slack_slow_ns | OpenSTA on 6_final.odb and the flow's OpenRCX parasitics (6_final.spef), the slow library alone, flow/constraints.sdc with its derate, clocks propagated: the worst path of each group and report_worst_slack, which must agree |
| setup_slack_fast, hold_slack_fast | setup_slack_fast_ns, hold_slack_fast_ns | the same with the fast library alone |

The bench fails when the flow fails or a report, a section or a number is missing or garbled. The
flow's own `make lvs` fails as installed on this machine, so it is not run: the logic's layout is not
compared with its netlist by a layout-versus-schematic check.

## Model

model/ is Python (numpy, scipy, scikit-rf), read top to bottom like the signal path:

| module | holds |
|---|---|
| model/channel.py | the coupled RLGC channel, its S-parameters, its pulse response and the ladder circuits/channel.sp |
| model/levels.py | static levels, RLM, swing and zout from the static runs |
| model/pulse.py | pulse responses, the driver's edge delay by transition and the superposition of the lane's own PRBS7 |
| model/eye.py | peak-distortion worst eyes; the statistical eye with the edge delays as deterministic jitter, 0.5 ps rms RJ and 1 mV rms noise, width at 1e-12 (an estimate) |
| model/budget.py | the voltage and timing budget (the timing budget with the edge delays' spread) |
| model/trim_plant.py | the analog as the sequencer sees it, from a table of block figures |

The model takes its parameters from block simulations at the same corner, made by the `model` bench
(benches/model.py) through signoff's header and netlist:

1. the regulators' data-mode operating point at swing codes 0, 8 and 15 (regop, below), and from it
   at code 8 sreg's V_ref tap, the table's [sreg] vrtap_v (the bench fails while that node is missing);
2. the static levels of txdrv, pads, channel_dc and the 100 Ohm receiver on the rails of code 8,
   symbols 0..3 at trims 0 and symbols 1 and 2 with each trim moved, in one static solve (the training
   runs at code 8; `--table` solves codes 0, 8 and 15 for the committed table, whose swing writes need
   them);
3. zout: pad P forced at V_s/2 +- 5 mV, pulling up and pulling down, at each code;
4. one step response of the transistor txdrv, pads and channel ladder at code 8 (the quarter phases
   share one driver, so one run serves all; their UI widths come from mux41's block run), and in the
   same run, after the step's 2.4 ns record, one transition of each of the driver's six edge classes
   (below);
5. the comparator's offset, noise and decision time (sacmp decks), the DAC's end and step (operating
   points at codes 0, 128 and 255 by regop), the regulators' ready times (reg_settle);
6. the block-figures table and the training: the RTL sequencer in cocotb (Icarus) around
   model/trim_plant.py on that table;
7. the static levels at code 8 with the trim codes found: rlm;
8. the model's eyes and width on the step, with the six edge delays fitted to the step run's record on
   its own levels (trims 0) and the eyes on the levels at the trim codes found, which the lane runs.

The lane runs the same bench with `--lane` for its trim codes and model eyes: code 8 alone, no zout and
no rlm at the codes found (their static levels still run where the codes are not 0, for the model).

The driver's edges depend on the transition: a level is the sum of leg groups (m, l, m AND l, m OR l),
each switched by its own predriver, and a transition switches some of them. An edge into an outer
level comes before one into an inner level (datasheet, Model bench). P carries the symbol and N its
complement, so a -> b and (3-a) -> (3-b) are one edge: six classes, 0-1, 0-2, 0-3, 1-0, 1-2 and 1-3.
The superposition delays each edge by its class's delay tau:

    v(t) = sum_n sum_i c_i (y[n-i] - y[n-i-1]) s(t - T_n - tau(a[n-i-1], a[n-i])) / 2,   c = (1 - w, -w)

with s the 0-to-3 step, y the normalised static levels, T_n the symbol edges with the quarter phases'
widths. The step run carries the symbols 3, 0, 2, 3, 2, 1, 3 (each class once) from 0.25 ns before its
step record ends, under the channel's delay; the six delays are fitted to that record by least squares,
with a level and a slope for the tails before it (pulse.edge_delays_s). Peak distortion and the
voltage budget take the step alone.

The step record has two things taken out before the model uses it. The start-up's echo: the supplies'
ramp launches a wave that returns from the receiver's pads and the driver after one round trip of the
channel (about 0.6 ns); the ramp is not a scaled symbol step, so the superposition that removes the
ramp's tail (ramp_free_step) leaves about 0.7 mV of it 0.2 ns after the inputs' step, before the step
itself can reach the receiver. The record is held at its value one UI before the step first reaches
2 % of its static swing (causal_step; the bench prints what it held out, `step_echo_mv`). And its
tail: 1.6 ns after the step the record ends about 2.4 % short of the static swing L3 - L0 at the
same codes, the channel's skin-effect tail still rising. The model carries it on as a skin-effect
line's tail, s(t) = S + (s(t_e) - S) sqrt((t_e - t_a) / (t - t_a)) from the record's end t_e (t_a
the step's 50 % crossing), until within 0.5 % of S (pulse.tail_extended; about 28 ns), and counts it
as ISI: in full in the superposition and peak distortion, and in the statistical eye as the sum of
the tail's cursors on symbols independent of those the record reaches (eye.tail_pdf), convolved into
each level's distribution after the noise. The bench prints the static swing, how short the record
ends and how far the step is carried (`step_static_mv`, `step_record_short_pct`, `step_carried_ns`).

The logic's own bench uses model/blocks_tt.toml, a committed table of typical block figures generated
by `make blocktable` (benches/model.py --table) from the model bench's block runs at tt, instead of
block runs. A `make wireload` target is to record eye heights and RLM at wscale 1 and 2 (not built:
signoff/pending).

### The statistical eye

The eye width at 1e-12 (eye_width) and the lane's comparison (model_agreement) judge one model: the
superposition above, on the levels at the trim codes the lane uses. With a delay that depends on the
transition, the sample of symbol n no longer is a sum of independent cursors: the edge a -> b at T_(n-j)
adds

    g_j(a, b) = (y_b - y_a) [c_0 s(t_0 + phi + j UI - e_(k-j) - tau_ab) + c_1 s(t_0 + phi + (j-1) UI - e_(k-j+1) - tau_ab)] / 2

and two neighbouring edges share a symbol. The statistical eye (model/eye.py) therefore takes the edges
one by one with the symbol after each edge as the state, the symbols independent and uniform:

    p_b(v) <- sum_a p_a(v - g_j(a, b)) / 4

from the oldest edge still moving (before it the held level) to the sampled symbol's own edge (j = 0),
where p_i is the distribution of the sample given a_n = i without the later edges; those (j < 0) are
taken newest first, f_a(v) <- sum_b f_b(v - g_j(a, b)) / 4 from a point mass at 0, and P(v | a_n = i)
is 4 p_i convolved with f_i. Each class's delay is thus deterministic jitter on its own edges, in the
same equation as the superposition; with the delays at 0 the recursion gives the linear model's
distribution (to the bins). Then 1 mV rms input noise, the bit error rate of each eye at the mid-point of
the conditional means, averaged over the four quarter-phase classes, 0.5 ps rms random jitter on the
sampling phase, and the width where the rate is 1e-12 (an estimate: Gaussian noise and jitter of the
rms values assumed, independent symbols). The timing budget (model/budget.py) carries the delays'
spread as its own deterministic-jitter row beside the quarter phases' skew.

On the step records of the model bench the recursion takes about 4-5 CPU-s for the four classes on
0.1 mV bins (0.31 ps phases); tests/test_eye.py holds it to a closed form on an ideal pulse with one
delayed class and to every pattern enumerated on an ISI-limited two-pole pulse with unequal levels,
de-emphasis and six delays (widths within 0.002 UI). tests/test_tail.py holds the tail's
distribution to every pattern of three cursors enumerated and the tail taken as independent symbols to
the carried step taken edge by edge (within 0.002 UI, on bins fine enough that the recursion's splits
add little: at 0.1 mV bins each of the tail's hundreds of small edges adds up to dv^2/4 of variance,
which is why the tail is not taken edge by edge).

### Static solve and operating points

At -40 C ngspice's operating point fails on several of the project's circuits (the driver with its
pads and channel; sreg and rreg together at their data-mode loads), so no bench relies on op:

- benches/static.py, the one static solve: a transient from supplies ramped up from 0 V in 20 ps, held
  until every probe settles; a list of static states steps named sources in sequence, each state's
  figures the probes' means over its last 20 %, and the solve fails when a probe has not settled. Its
  static decks use channel_dc (circuits/channel.sp), each line's whole R_dc, which agrees with op of
  the ladder to 1e-7 where that op exists and settles within 0.6 ns where the ladder rings for
  nanoseconds;
- benches/regop.py, the regulators' (and the DAC's) operating point: found at 25 C and carried to the
  corner's temperature by a DC sweep in 5 C steps, each point started from the last; where op
  converges both give the same figures.
- the lane's start: .ic on every node of the deck (the regulators' from regop, the rest at 0 V) and an
  operating point, not uic: under uic the kit's OSDI devices start with their internal nodes at 0 V,
  and the jump of their charges at the first step kicks every high-impedance node of the regulators
  (doc/failures.md, Lane).

## Sizing

Devices are sized from tables generated on the kit at the four corners (benches/tables.py, doc/tables/):
gm/ID and triode resistance of nmos_lvt and pmos_lvt, and inverter delay and edge against load. Read
off at tt: P/N = 1.17 fins for equal edges, 0.058 fF of gate a fin, 20-80 % edge about 13.7 ps x C[fF]
/ N. benches/blocks/clkbuf_char.sp repeats the inverter table at any corner for the clock blocks (edge
about 20 ps x C / N at ss_hot, the slowest corner, 16.5 at ss_cold, 9.6 at ff_cold), and
benches/blocks/datapath_gates.sp gives inverters and clocked inverters of 1, 2 and 4 fins into 1 and
5 fF for the data path. The reason for each size stands beside its device in the circuit file.

## Sign-off

signoff/pam4tx.toml includes the locked limits and lists the leaf blocks and benches. Only a last line
`SIGNOFF PASS` of `signoff run signoff/pam4tx.toml` is signed off; what is not met or not built stands in
signoff/pending.

| bench | corners | what it runs | rows |
|---|---|---|---|
| model | all four | block runs through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, the model, training | swing, zout (codes 0, 8, 15, pull-up and pull-down), rlm, rlm_pretrim, eye_width, train_time |
| lane | all four | the model bench's steps, then the corner's whole transistor lane with the trained codes, from its data-mode operating point, 32 symbols of warm-up, 127 counted (254 bits, D8) | prbs_errors(_tt), prbs_bits(_tt), eye_upper, eye_middle, eye_lower, energy, energy_stretch, handoff_margin, model_agreement |
| mismatch | tt, 8 fixed seeds | delvtrand on every device with sigma = 30 mV / sqrt(nfin x nf x m) | rlm_mismatch, zout_mismatch, swing_mismatch, mismatch_samples |
| channel | none (bench model) | .ac of the ladder | channel_loss |
| logic | none | cocotb and Icarus around model/trim_plant.py on model/blocks_tt.toml: 20 cases; reset test | logic_failures, logic_unknown_outputs |
| flow | none | the kit's stock OpenROAD flow (flow/run.sh), then OpenSTA at the slow and the fast library alone (Logic layout, above) | flow_violations, setup and hold slack at slow and fast corners with 5 % derate |

The model bench (benches/model.py) at a corner:

1. the regulators' data-mode operating point at codes 0, 8 and 15, swing_fine 0 (regop);
2. the static levels at swing_fine 0: code 8 at the table's states (symbols 0..3, symbols 1 and 2 with
   each trim moved by 8), codes 0 and 15 at symbol 3 alone (symbol 0 is its mirror; the swing trim
   reads the outer levels alone, so the inner levels there are put 1/3 and 2/3 of the way between);
3. the block decks (mux41_edge, reg_settle, sacmp, the DAC) and the corner's block table, with sreg's
   V_ref tap from step 1;
4. training by benches/logic.py --train --codes 0 15: the nominal training at code 8, then a swing write
   to 0 and to 15, each retrained: swing_fine, trim_up and trim_dn at code 8, swing_fine at 0 and 15;
5. the regulators and the four static levels at the codes found at code 8. The table's one row at
   swing_fine 0 scales the levels in proportion to V_s, while the driver's gain falls as V_s rises; where
   the pads' span at the code found lies more than 3/4 of a step off the plant's, the logic's second
   correction is reproduced: the table gains a code-8 row at that swing_fine from these transistor
   levels (the trims' change taken out), the logic trains again on it, and the levels are solved again
   at any codes that moved. swing and rlm from these levels;
6. the regulators at codes 0 and 15 with their own swing_fine, zout at codes 0, 8 and 15 at the codes
   found, V_rp's and V_rn's headroom under VDD - 60 mV, and the regulators' ready outputs, printed;
7. the 0-to-3 step response at the codes found, the six edge-class delays, and the model's eyes and
   width on the levels at the codes found.

The lane bench (benches/lane.py) at a corner:

0. runs the model bench in a sub-folder (--lane: code 8 alone, steps 1-5 and 7): its block runs, the
   model's eye heights for the lane's own pattern and de-emphasis, and the codes that the logic finds
   on the model (swing_fine, trim_up, trim_dn), which the lane then applies;
1. finds the regulators' data-mode operating point: the regulators alone at first-guess loads give the
   rails; the driver alone carries PRBS7 on bench rails at those values, from ramped supplies, and its
   mean V_s, V_rp and V_rn currents are the data-mode loads; regop at those loads gives every node of
   sreg and rreg;
2. runs the transient: bench quarter phases and the PRBS7 data through kit cells, rst_n released by
   the bench so that clkdiv starts sclk; it starts from an operating point in which .ic holds every
   node of the deck: sreg's, rreg's and the trim cells' nodes, the supply nets and the nets at their
   pins at their data-mode DC values, every other node at 0 V (a 2 fs run of the deck lists the nodes),
   so that the operating point solves only the devices' internal nodes; 32 symbols of warm-up, then 127
   counted;
3. measures at the receiver (benches/rx.py): each symbol's centre phase, bit errors, eye heights; the
   energy from one bench VDD source and from each supply group's own (sreg with iref, rreg, clocks,
   data path, trim loop), which add up to the total, plus the charge each regulated rail's bypass gave
   up over the counted window; hand-off margins of the main and post lanes, the retime and the mux84
   inputs; the model's worst eye error against the transistors' (eye_error_pct);
4. checks the energy against DC: each rail's mean load over the counted window is summed from the
   devices that draw it (the resistors on drv's pull-up legs for V_s, minus ids x m of every predriver
   PMOS on V_rp or V_rn); the regulators' DC deck with the trim loop's cells, at the lane's mean rail
   voltages and loads, solved by regop, gives each group's supply current; sreg's group (with iref)
   plus V_s's bypass charge, and rreg's plus V_rp's and V_rn's, must each lie within 5 % of their DC
   figure, and the trim group (en_trim low) within 0.1 uA of its DC leakage, or the lane fails, after
   printing every figure. The clock and data groups switch capacitance and have no DC counterpart; the
   groups' sum is checked against the one VDD source (energy_groups_error_pct).

A command bench uses one core; signoff runs the corners side by side. Every bench prints its CPU
seconds. Faults, each a slip a designer could make, planted by a patch under tests/faults/ and none
aimed at a lane row:

| fault | slip | row that catches it |
|---|---|---|
| rreg_pullup_copy_ratio | rreg's pull-up replica source, resistor and cascode copied from the pull-down's lines (490 units for 660), so V_rp is set for a higher pull-up resistance | zout (model bench, a DC row) |
| rreg_comp_unit | the pull-up loop's compensation capacitor written 400n for 400p, so V_rp slews a thousand times slower and rreg's rdy does not rise before the logic's time-out | train_time (model bench, a row the trim cannot remove, C3) |
| logic_swap_dropped | the sequencer never sets cmp_swap, so the comparator's offset is not cancelled | logic_failures (logic bench) |
| flow_output_delay_window_end | the serialiser's output delay written as the end of mux84's window (590 ps) in place of its set-up (35 ps), leaving 35 ps less the uncertainty for the logic's tree, clock-to-q and route | setup_slack_slow (flow bench) |

The logic bench's cases (benches/logic/test_tx_digital.py), each a check list on the plant:

| case | what it holds |
|---|---|
| nominal | register reset values; regulators enabled; the tap and every level searched straight and swapped; trained with RLM >= 0.95 and the swing at the receiver within a step of swing_fine of 250 mVppd; de-emphasis restored after training |
| trim_override | override registers used only with trim_ovr, read back, trained codes back after it |
| fine_override | swing_fine's override used only with fine_ovr, read back; with it set and cal_start, the swing trim skipped (no tap search, swing_fine still) and the inner trim trained; written inside a swing trim, that trim ends uncorrected; the trained code back after it |
| offset_pos, offset_neg | comparator offset +-25 mV: trained, RLM >= 0.95, swing within a step (D3) |
| vs_error_pos, vs_error_neg | sreg's V_s 3 % high and low while the tap holds: the swing within a step (W1) |
| gain_low | the driver's gain 10 % under the target, as at ff_cold: trained to the target within a step (V1) |
| fine_end_high, fine_end_low | a driver needing +25 % and -20 %: swing_fine at +15 and -16, swing_lim set, training goes on to trained |
| unreachable | levels beyond the trim range: trim_oor alone, comparator stopped |
| regulator_never_ready | reg_timeout alone at 8 us, comparator never clocked |
| late_regulators_four_passes | the worst case of time: regulators ready at 7.9 us, a driver gain 10 % low that falls 2.5 % over the fine range (two corrections), a weak trim (four passes): trained within 20 us (C4) |
| deemph_forced | de-emphasis 3 written, retrain by cal_start: post group at the main cursor while training (D4) |
| swing_writes_nominal | swing writes to codes 15 and 0: each retrains to its target, within half a step and the DAC's resolution there |
| swing_writes_offset_pos, _neg | the same with +-25 mV offset: retrain; trim_oor where a level and the offset pass a DAC end (C5) |
| idle_entry_exit | static pads in idle, trained kept, data after exit |
| reset_mid_training | reset 1 us after the first comparator clock, then trained within 20 us; no unknown output (D6) |
| data_mapping | din's Gray words and PRBS7 on d_m, d_l in order |

Block decks under benches/blocks/ are plain ngspice decks printing `name = number`, run by
`python3 benches/ngrun.py DECK --corner C --cells BLOCK ...`; they start from ramped supplies or from
zero (uic) where an operating point fails at -40 C. benches/crossed.py runs each block's shortest decks
at crossed corners of the specification's ranges (benches/crossings.toml) and holds their figures to
the budgets; it is a longer sweep outside CI.

### Mismatch

Mismatch is a threshold offset on each MOSFET, delvtrand, drawn from N(0, sigma) with

    sigma = 30 mV / sqrt(nfin x nf x m)

per device line. A line with m > 1 (a group of m equal devices in parallel) takes one draw with the
m-scaled sigma, the usual approximation of m independent draws (their mean offset); where m or nf is a
parameter (predrv's mu, md, ms; sreg's m_ext) the sigma is written as that expression. Samples are
seeds 1..8 at tt, fixed: seed s draws z for every device line of the netlist in its order from numpy's
default_rng(s), delvtrand = z x sigma, and writes the netlist copy in the sample's run folder
(benches/mismatch.py). The draws are those of each subcircuit's lines: the instances of a block used
more than once (predrv's 18 groups, the two pads, the kit cells) share their block's draws, while drv,
sreg, rreg and sacmp, on which the rows rest, are each used once; predrv and the kit cells sit at their
rails in these static runs. The kit's standard cells are drawn as the blocks are. sacmp carries its own
draw, mc x agauss(0, 30 mV / sqrt(nfin x nf x m), 1) on each line (mc = 1 in its offset deck), from the
header's `.option seed` set to the sample's seed, so its offset at seed s is that of
benches/sacmp_seeds.py; the bench checks that each of its lines states the same sigma.

Each sample runs, on its netlist, the model bench's steps at code 8 (their functions, imported):

1. the regulators' data-mode operating point (regop): V_s, V_rp, V_rn with sreg's and rreg's offsets;
2. the static levels of the driver with pads, channel at DC and receiver, at the states of the model
   bench's table (symbols 0..3, symbols 1 and 2 with each trim moved by 8), and from them the sample's
   [levels] table;
3. the comparator's offset (sacmp_offset);
4. the sample's block table and training by benches/logic.py --train (the nominal training case, noise
   seed 1), which gives swing_fine and the trim codes;
5. the regulators and the four static levels at the codes found, with the model bench's second
   correction where the pads' span lands off the plant's (its step 5): rlm and swing, de-emphasis off;
   zout, pull-up and pull-down at V_s/2 +- 5 mV at symbol 3 on those rails (the trim codes do not act at
   symbol 3).

The DAC's fractions, the comparator's noise and decision time and the regulators' settling times fill
the rest of each sample's table; no mismatch row reads them, and they are run once, on the netlist without
offsets (the DAC's switches carry no DC current into the comparator's gate). A sample that fails fails
the bench. The bench prints each sample's rlm, both zout and swing as the rows' lines, samples and cpu_s.

Cost: one ngspice run at a time, about 75 CPU-s a sample (the static levels, the comparator's offset
search and zout the largest steps) and 45 CPU-s for the decks run once: under 10 CPU-min in all, inside
the 16 budgeted (Budgets; the run's figures by step in doc/datasheet.md).

### Wire-load and idle-to-data studies

Two lane studies run outside CI, each writing a generated page under doc/:

| target | script | runs | page |
|---|---|---|---|
| make wireload | benches/wireload.py | the model bench and the lane at wscale 1 and 2, at tt and ff_cold (the smallest eyes), each case one process, two at once; `--wscale` reaches every deck of a run, the model bench's block decks and the lane's own model part included | doc/wireload.md (each row's figure, change and margin to its locked limit; rows a doubled load breaks marked), doc/plots/wireload_margin.png |
| make idle-to-data | benches/idle_to_data.py | the lane with `--start static` and `--start idle` at each corner of CORNER (tt by default; `CORNER="tt ss_hot ff_cold"` for three), two runs at once | doc/idle_to_data.md (errors, bits, eyes, rail droop after the step; a column a corner and start) |

The lane's starts (`--start`, default data):

| start | regulators' operating point | before the step | at the step (frame 10 at the data sources, 6.1 ns) |
|---|---|---|---|
| data | driver carrying PRBS7 | PRBS7 from the start, 32 symbols of warm-up | none |
| static | driver holding symbol 0 | symbol 0 on every mux84 input for 80 symbols, as training holds it | PRBS7 |
| idle | driver holding symbol 0 in idle | the same, with idle at 1 from a PWL through a kit buffer | PRBS7; idle falls through the buffer |

After a step the count starts when the first PRBS7 frame reaches the receiver by the bench's timing
(FIRST_DATA_S and the channel's 4 UI); `skipped_symbols` is the number of PRBS7 symbols sent before the
first one counted, read from the alignment. A rail's droop is its largest excursion below its mean over
the 8 UI before the step, from the step to the end of the counted window; `*_hold_drift_mv` is its
change over the 16 UI before the step, which says how settled the hold was.

## Budgets

| budget | limit | split |
|---|---|---|
| energy at tt, 25.6 Gb/s | 15.4 mW (0.6 pJ/b); stretch 0.35 pJ/b | 8.9 mW (0.348 pJ/b): V_s path 1.3, sreg 0.1, predrivers and rreg 1.8, retime and mux41 1.5, mux84 0.8, clkbuf and clkdiv 2.5, vrefdac and sacmp 0.1 (while training; leakage in data mode, en_trim low), spare 0.8 (D9) |
| eye height, each, at the receiver | >= 30 mV | ideal step ~80 mV; channel, mux and predriver ISI <= 35 mV; V_s ripple <= 2 % pk-pk |
| eye width at 1e-12 | >= 0.2 UI | RJ 0.5 ps rms costs 7 ps; the edge classes' delays within 9 ps at the receiver; deterministic width >= 0.3 UI at the noise-reduced threshold |
| reset to trained | <= 20 us | regulators <= 5 us (time-out 8 us); trim <= 5 us typical; worst case (time-out and four passes) < 20 us |
| swing at code 8 | 250 mVppd +-10 % | V_s +-2 %, impedance +-5 %, static gain from V_s to the receiver known (0.845 at tt) |
| RLM after trim | >= 0.95 | pre-trim >= 0.85; level measured to 1 mV; trim step 0.46 % |
| zout | 50 Ohm +-10 % | each replica loop +-3 %; mismatch sigma <= 2 % |
| hand-off margin | >= 0.25 UI | >= 0.4 UI at every corner |
| final mux edge | | 20-80 % <= 25 ps at the ss corners; clkbuf's p, pb <= 15 ps |
| logic | slack >= 0, slow and fast, 5 % derate | 1.6 GHz serialiser, 800 MHz word |

CPU time (one core), budget and measured (schematic runs named in doc/datasheet.md):

| bench | budget a corner | runs | budget CPU-min | measured a corner |
|---|---|---|---|---|
| model | <= 3 min: static tables by the one static solve, zout, regulator settling at a coarse step, comparator, one pulse run, model, cocotb | 4 | 12 | 2.7 / 3.7 / 2.9 / 2.8 min at tt / ss_hot / ss_cold / ff_cold (CI's run of commit 2a98d8e) |
| lane | <= 14 min: the model bench's steps, then 32 symbols of warm-up and 127 counted | 4 | 56 | 21.1 / 22.0 / 21.2 / 21.8 min with its model part (CI's run of commit 2a98d8e); the transient 16.2-17.6 min of it at a 2 ps largest step, Sparse, with the trim cells; the driver-alone run under KLU (R3, F17) |
| mismatch | <= 10 min in all | 1 | 10 | 8.1 min for 8 samples (489 CPU-s, CI's run of commit 2a98d8e) |
| channel | <= 2 min | 1 | 2 | under 0.01 min (0.2 CPU-s) |
| logic | <= 2 min (from model/blocks_tt.toml, no block runs) | 1 | 2 | 0.6 min (33.3 CPU-s, 20 cases, CI's run of commit 2a98d8e) |
| flow | <= 10 min, and its fault as much again | 1 | 10 | 17.6 min (1054 CPU-s, CI's run of commit 2a98d8e), about 12 of it the detailed router (F18) |
| faults | two circuit faults on the model bench, one logic, one flow | | 12 + 12 + 2 + 10 | the two circuit faults 25.3 min (the model bench at four corners each), the logic fault 0.7, the flow fault 16.9 (CI's run of commit 2a98d8e) |
| whole CI run | <= 160 CPU-min, faults included; within 100 minutes held to 2 cores (R3, V15) | | 128 | 169.8 CPU-min, 40.9 min on 8 cores (CI's run of commit 2a98d8e, user and system time of `.ci/run`); on 2 cores not measured since commit b82efd9 |

With the budget a 2-core machine would finish in about 75 minutes; with the measured benches (169.8
CPU-min) it would need about 99 minutes (scaled from the 2-core run of commit b82efd9, 90.5 minutes for
156 CPU-min), at the 100 aimed at and inside CI's 120-minute limit. The lane, the flow and the model
bench at ss_hot are over their own budgets (R3, F17, F18, doc/design_review.rst): the stock detailed
router alone takes about 12 CPU-min a run on the logic's cells, whatever the flow's settings
(doc/failures.md, Logic flow).
