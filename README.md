# pam4tx

A 12.8 GBd PAM4 transmitter lane (25.6 Gb/s) for the host link of an accelerator SoC, on ASAP7 LVT
FinFETs at 0.7 V: a regulated-swing, replica-calibrated N-over-N voltage-mode driver. A swing
regulator sets the driver supply V_s from a bench reference current in a precision resistor; two
replica loops set the predriver supplies V_rp and V_rn so that the legs present 50 Ohm a side; the
driver is segmented 2:1 between MSB and LSB, with a trim group that moves each inner level alone and a
post-cursor de-emphasis group. It is a pre-layout design on predictive models; nothing analog is drawn.

```
 din[31:0] @800 MHz ─> logic (not built yet) ─> d_m[7:0], d_l[7:0] @1.6 Gb/s (sclk)
 ck0..ck270 3.2 GHz ─> clkbuf ─> q0..q3, p0..p3/pb0..pb3        rst_n ─> clkdiv (sync on ck0) ─> sclk, wclk
   mux84 x8 (2:1 latch-mux) ─> 4 lanes m + 4 lanes l @3.2 Gb/s
   retime x2: all lanes captured on q2, then staggered ─> main lanes, post lanes (previous symbol)
   mux41 x4 (main m, main l, post m, post l) @12.8 GBd
   txdrv: drvin + predrv (gates on V_rp / V_rn) ─> drv: N-over-N legs from V_s (main 2:1, trim, post)
   ─> pads 150 fF ─> channel (coupled RLGC, 3.0 dB at 6.4 GHz) ─> receiver pads 150 fF, 100 Ohm
 iref 60 uA, R_ext 5 kOhm ─> sreg ─> V_ref, V_s (>= 100 pF), ib_r ─> rreg (two replica loops) ─> V_rn, V_rp
```

## Results

All figures are from the schematic (hand-written subcircuits, estimated wire loads, ngspice 45 with
the kit's BSIM-CMG models); none is from an extracted layout, and the model is not built yet. The lane
figures come from the `lane` bench (benches/lane.py) at tt, the run that `make lane` makes: PRBS7 from
rst_n through the transistor lane, pads, channel and receiver, 36 symbols of warm-up, then 128 symbols
(256 bits) compared, de-emphasis 1/24, swing code 8, trims at 0. 256 bits prove no error rate: ngspice's devices are silent in transient.

| row | limit | tt | run | status |
|---|---|---|---|---|
| PRBS7 bit errors (prbs_errors_tt) | 0 | 0 of 256 bits | lane, tt | met |
| bits compared (prbs_bits_tt) | >= 254 | 256 | lane, tt | met |
| upper eye at its centre phase | >= 30 mV | 37.9 mV | lane, tt | met at tt; no figure yet at ss_cold, ff_cold |
| middle eye | >= 30 mV | 34.6 mV (28.4 with de-emphasis off) | lane, tt | met at tt; no figure yet at ss_cold, ff_cold |
| lower eye | >= 30 mV | 41.3 mV | lane, tt | met at tt; no figure yet at ss_cold, ff_cold |
| energy of the analog path (energy) | <= 0.6 pJ/b | 0.061 pJ/b (1.55 mW at 25.6 Gb/s; below the sum of block figures, to be checked: doc/failures.md) | lane, tt | met |
| energy, stretch (energy_stretch) | <= 0.35 pJ/b | 0.061 pJ/b | lane, tt | met (stretch) |
| hand-off margin, main and post lanes and retime flop inputs | >= 0.25 UI | 0.83 UI (a post-lane flop input) | lane, tt | met at tt; no figure yet at ss_cold, ff_cold |
| mux84 input margin to sclk (no row) | | 1.22 UI | lane, tt | printed |
| V_s at counting, its error before counting, ripple (no row) | | 262.3 mV, 2.4 mV, 1.4 % pk-pk | lane, tt | printed |
| channel loss at 6.4 GHz (channel_loss) | 2.85..3.15 dB | 3.00 dB | channel bench (.ac, no corner) | met |
| model agreement, swing, zout, RLM, eye width, train time | | not built | model bench | pending |
| mismatch, logic, flow rows | | not built | | pending |

Cost: the lane at tt took 23.9 CPU-minutes (plan: 14; see doc/failures.md, driver). CI's whole run,
with the lane at the four corners side by side: `make check` took 1497 s (25 minutes) on 8 cores.
At ss_cold and ff_cold the driver's DC operating point is not found yet (-40 C), so those corners print no
figure (signoff/pending); CI's run also carried ss_hot:
0 errors in 256 bits, eyes 48.2 / 40.3 / 39.0 mV (lower / middle / upper), hand-off 0.74 UI, 0.067 pJ/b.

The eye at tt: doc/plots/eye_tt.png; the channel's loss: doc/plots/channel_loss.png; the datasheet:
doc/datasheet.md.

Only a last line `SIGNOFF PASS` from `signoff run signoff/pam4tx.toml` is signed off. Today the run
ends `SIGNOFF OPEN`: every item that fails is listed, with its reason, in signoff/pending (the logic,
the model, the comparator and its DAC, the corners of the lane, the mismatch run, the flow and the
four faults are not built yet).

## Set-up and use

Needed tools: `signoff` (the sign-off command: it runs the benches at the corners and holds each
figure to the specification), `ngspice` (45, with the OSDI BSIM-CMG model of the ASAP7 kit under
$PDK_ROOT), Python 3.11, make. The Python packages the project imports are pinned in requirements.txt.
On a fresh machine either command does all set-up (pip install of requirements.txt) first:

    make lane     # the main job: the lane at the typical corner, PRBS7 through pads and channel, figures printed
    make check    # the tests (pytest), then signoff run on each configuration in signoff/ (what .ci/run calls)

`make help` lists the other targets (channel, tables, plots).

## Layout of the project

| folder | what |
|---|---|
| circuits/ | one block a file, hand-written SPICE subcircuits; tx_lane.sp and txdrv.sp only wire them; channel.sp is generated by model/channel.py |
| benches/ | lane.py (the `lane` bench), channel.py (the `channel` bench), rx.py (the bench receiver's measurements), ngrun.py (runs a deck at a corner), tables.py (gm/ID and delay tables), blocks/ (one deck per block quantity) |
| model/ | channel.py: the coupled RLGC channel, its S-parameters and its ladder |
| signoff/ | pam4tx.toml (blocks and benches), pam4tx.limits.toml (an equal copy of the locked limits), pending (what is not met or not built) |
| doc/ | datasheet.md, review.md (each review finding, its run, its status), failures.md (design failures, cause and fix), tables/, plots/ |
| tests/ | pytest: the receiver's measurements, the channel, the tables |
