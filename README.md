# howlevelagc

howlevelagc is an automatic gain control loop for a 5 MHz low-IF receiver in SKY130. It holds
the output at 200 mV peak differential while the input moves over 40 dB, from 0.5 mV to 50 mV peak,
on the 1.8 V devices from a 1.62 V to 1.98 V supply and from -40 C to 85 C.

A forward path of four dB-linear VGA cells and a fixed-gain output stage amplifies the input. The
first cell, `vga_input`, has its pair degenerated at least gain for compression and undegenerated at
most gain for noise. A peak detector turns the output amplitude into `vdet`, and an OTA-C integrator
compares `vdet` with the reference `vref` (0.40 V) and moves the control voltage `vctl` until they
agree.

```
            +----------------------------- vga_core ------------------------------------+
 inp/inn -->| vga_input -> vga_cell -> ac_couple -> vga_cell -> vga_cell -> ac_couple     |--> out_stage --> outp/outn
            |     ^ va, vb, vfix (ia, ib and ig mirrored in each cell), vsh to vga_input   |     | vcm          |
            | gain_ctrl <----------------------------------------------------------- vctl  |<----+              v
            +----------------------------------------------------------------------------+               peak_det
                                                                                                | vdet
   bias_cgm: 25 uA to gain_ctrl, out_stage, peak_det, integrator      integrator (97 pF MIM)<---+-- vref
```

## Results

The figures below come from the `.ci/run` of commit 6971fbe in a clean clone, which ran
`signoff/agc.toml` (the lock's corners), `signoff/agc_crossings.toml` (the twelve crossings) and
`signoff/vga_core.toml` (the drawn core) whole, in 27 min 14 s on eight cores, with `SIGNOFF OPEN`
for agc and agc_crossings (every failure on the pending list) and `SIGNOFF PASS` for vga_core. Every
bench that instantiates vga_core (forward gain, bandwidth, compression, noise, power, the closed loop
with the transistor steps, the model) simulated the core's extraction with its fingers merged (see
Layout), with the other blocks as schematics. Benches built on the leaf cells (offset, cmfb, bias,
headroom, gc_range, detector and integrator benches) stay on the schematics with estimated wire
loads. The common-mode step rows run on Magic's extraction of the core alone.

| Row | Limit | Lock corners, least to greatest | Crossings, least to greatest | Source |
|---|---|---|---|---|
| Forward gain at 5 MHz, maximum-gain end | at least 55 dB | 58.8 (fs_hot) to 61.0 dB | 56.6 (ss, -40 C, 1.62 V, low passives) to 63.2 dB | extracted core |
| Forward gain at 5 MHz, minimum-gain end | at most 9 dB | -10.2 to 4.6 dB (fs_hot) | -13.7 to 6.9 dB (fs, 85 C, 1.98 V, low passives) | extracted core |
| -3 dB bandwidth at maximum gain | at least 30 MHz | 36.2 (ss_hot) to 63.1 MHz | 35.3 (sf, 85 C, 1.62 V, high passives) to 55.9 MHz | extracted core |
| Bandwidth, stretch | at least 70 MHz | 36.2 MHz, missed (ss_hot) | not run | extracted core |
| Input 1 dB compression at minimum gain | at least 70 mV | 80.4 (ss_cold) to 99.9 mV | 78.7 (sf, -40 C, 1.62 V, high passives) to 106.6 mV | extracted core |
| Input noise at 5 MHz, maximum gain | at most 15 nV/rtHz | 7.1 to 12.0 nV/rtHz (ss_hot) | not run | extracted core |
| Closed loop, 0.5 mV input, after 30 us | 158.9 to 251.8 mV | 190.1 to 205.3 mV | not run | extracted core |
| Closed loop, 5 mV input, after 30 us | 158.9 to 251.8 mV | 198.2 mV (tt) | not run | extracted core |
| Closed loop, 50 mV input, after 30 us | 158.9 to 251.8 mV | 191.3 to 206.2 mV | not run | extracted core |
| Closed loop, 5 mV input, 30 mismatch samples (own row) | 158.9 to 251.8 mV | 183.5 to 212.7 mV | not run | extracted core |
| Model against transistors at 5 mV, after the same 30 us | at most 1 dB | 0.033 to 0.101 dB (ss_cold) | not run | model and extracted core |
| Settling to 1 dB after 20 dB steps up | 20 to 100 us | 34.6 to 65.8 us | 34.3 to 70.5 us | model (extracted core) |
| Settling to 1 dB after 20 dB steps down | 20 to 100 us | 22.8 to 60.6 us | 25.6 to 59.0 us | model (extracted core) |
| 50 mV burst from the clamp's top end, settled to 1 dB (own row) | at most 150 us | 67.6 to 119.7 us | 60.1 to 133.2 us | model (extracted core) |
| 40 dB sweep with noise, largest error from 200 mV (own row) | at most 2 dB | 0.07 to 0.46 dB | not run | model (extracted core) |
| Transistor settling over the model's, worst of four steps (own row) | at most 1.25 | 1.01 to 1.10 (ss_cold) | not run | extracted core and model |
| Supply power | at most 8 mW | 5.63 mW (tt) | not run | extracted core |
| Output-stage offset, mean and 3 sigma | within 50 mV | -24.0 to 23.9 mV | not run | schematic |
| Common-mode loop phase margin | at least 45 deg | 75.3 (ss_cold) to 84.2 deg | 71.5 (sf, -40 C, 1.62 V, high passives) to 85.1 deg | schematic |
| Bias current 20 us after a 1 us or 100 us ramp | at least 12.5 uA | 15.9 uA (ss_cold) and up | 14.1 uA (sf, -40 C, 1.62 V, high passives) and up | schematic |
| Core's output common mode after a 2 uA common-mode current step into the last cell's outputs, overshoot | at most 5 % | 0.001 to 0.033 % | not run | extracted core alone |
| The same, settling | at most 2000 ns | 298 to 609 ns | not run | extracted core alone |
| Gain-law fit to a straight dB line, stretch | at most 1.5 dB | 1.70 to 3.07 dB, missed | not run | extracted core |
| Gain-law slope (own row) | 100 to 160 dB/V | 112.5 to 143.4 dB/V | 106.8 to 156.5 dB/V | extracted core |
| Compression at the 50 mV operating point (own row) | at least 70 mV | 72.0 (ss_cold) to 94.1 mV | not run | extracted core |
| Noise at the 0.5 mV operating point (own row) | at most 15 nV/rtHz | 9.0 to 14.4 nV/rtHz (ss_hot) | not run | extracted core |

The rows of the project's own from the design reviews (steering residue, headroom of every stack,
detector gain and zero, integrator reach, clamp, headroom and offset, gain and load current under
mismatch, the input cell's bypass at the operating points) are in the same runs and are met, except
three on the pending list: the overdrive of the triode sense devices at sf, -40 C, 1.62 V with high
passives (90 mV against 150 mV), the gain at the clamp's top end at ss, -40 C, 1.62 V with low
passives (56.6 dB against the project's 57 dB, which keeps 2 dB inside the specification's 55 dB),
and the steering residue at the clamp's ends, which the staggered law leaves by design. "Not run"
marks a bench that the crossing configuration does not hold. `build/signoff/NAME/spec/table.md`
lists every row after a run, and the datasheet lists them all.

The second revision clamps the integrator's output to vcref - W and vcref + W, with W = vref RH / RX
near 0.25 V from a ratio of like resistors, so that the control range follows gain_ctrl's reference,
which moves from 0.93 V to 1.17 V over the corners and crossings (fwd_law), and it steers the four cells one
after another across that range (cell 4, cell 3, the input cell, cell 2). The law is close to a
straight line in dB, with a slope of 106.8 to 156.5 dB/V over every corner and crossing (fwd_law,
extracted core), but its fit misses the stretch row's 1.5 dB (1.70 to 3.07 dB at the lock's corners; design failures, "Straight
gain law"). With the straighter law the integrator's capacitor is 97 pF (27 stacked MIM units a
layer) in place of 262 pF, and a 50 mV burst from the clamp's top end settles in 67.6 to 133.2 us
in the model; the transistor loop on the extracted core reads 89.4 us at tt and 145.5 us at ss_cold
(model 87.8 and 119.7 us). The second revision's 25 to 55 us budget for the steps is missed at the slow corners
(model steps up to 70.5 us at fs, -40 C, 1.62 V with high passives), which stands on the pending list
with its attempts. The output's third harmonic at 50 mV input reads -36.2 to -40.6 dBc over the lock's
corners (loop bench, extracted core; datasheet). All figures here are from the run of 6971fbe.

![gain law](doc/plots/gain_law.png) ![detector](doc/plots/detector.png)

![closed loop](doc/plots/closed_loop.png)

The curves are written by `make plots` from the folders of the agc.toml run of 6971fbe: the gain law
from fwd_law, the detector transfer and the closed-loop transients at tt from the loop bench.

## Loop model

The model in `python/howlevelagc/model.py` follows the output amplitude through the loop: the
forward gain G(vctl) from the gain law, the output's compression, the detector's transfer with its
attack and decay, and the integrator, C dvctl/dt = I(vdet - vref), with its output conductance, its
clamp's current against vctl from its own bench, and the rise and fall times of its current after a large step of vdet. The input noise
enters as a seeded complex envelope whose rms is the input-referred noise of `.noise` over the
forward band. Every parameter comes from block simulations at the corner (`blocks.py`), made again
by each bench that needs them. The `model` bench prints them, runs the four 20 dB steps between 0.5,
5 and 50 mV and the 40 dB sweep over 21 levels with the noise, and the 50 mV burst from the clamp's
top end. The `loop` bench compares the model with the transistors after the same 30 us from the same
start, then runs the same four steps on the transistor loop, on the extracted core, and prints them
beside the model's, with the burst on transistors at tt and ss_cold.

The integrator's current is the part that the small-signal view gets wrong. Driven far past full
switching by a step up, one side of its input pair starves and that mirror's gate collapses, so
the current keeps flowing for about 6 us after vdet has come back (design failures, "Model's steps up
faster than the transistors"). The model takes those times from a large-step bench of the integrator
alone.

The datasheet, [doc/datasheet.md](doc/datasheet.md), lists every row of the three configurations with
its least, typical and greatest figure, and adds the frequency response, compression, regulation,
step responses, third harmonic and supply power. `make datasheet` writes it and its curves from the
folders of the last `make signoff`, which records the commit that it ran in `build/signoff/commit.txt`.

Rows that are not met, and parts of the specification that are not built yet, are listed in
`signoff/pending`, which CI prints after every run.

## Layout

The VGA core (gain_ctrl, the input cell, three gain cells and two coupling networks) is drawn by
one Magic script, `layout/vga_core.tcl`, from the PDK's device generators. The gain cells and
couplings sit in signal order in one row, with gain_ctrl under the bias lines that feed them. Every
matched pair is split into halves placed A B B A (the bleeds and sinks of the gain cells as two-row
common-centroid groups) with dummies at the row ends, and the input pairs sit in deep n-well islands
whose p-well is their body. The sense devices are mirror-symmetric only (see `signoff/pending`).

gain_ctrl is one NMOS row and one PMOS row with a metal-2 channel between them. The shared part sits at
the left end: the ibias and vfix diodes, the bypass driver, the vcref multiplier and its string, and
the ig diode and the vfix feed placed A B B A. The four control slices follow in the order of the
cells they feed. In each slice the control pair and the ia and ib diodes are placed A B B A between
dummies, the two tail halves sit side by side, and the PMOS diodes sit between the halves of the
mirrors that copy them. The six resistors of the vcref string are 0.35 um res_high_po in one group.
Note that every segment adds its own head resistance (about 0.6 kOhm at 0.35 um in the extracted
model, 0.2 kOhm at 1.41 um), which the schematic counts once for each resistor. The string's segment
counts and lengths are therefore chosen so that every resistor, heads included, is the same multiple
(1.064) of its schematic value, which keeps vcref and the taps at the schematic's ratios. Each drawn
length stays within 0.8 % of the schematic's, inside LVS's 1 %. For example, RL3 (8 um) is three
segments of 2.65 um and R3 (200 um) is 23 segments of 8.76 um. R4 and RSH lie flat in long segments
in the room that the PMOS row leaves in the first two slices, RSH in three segments of 41.05 um, so
that its two extra heads take up what the shortened length gives back. Each cell's ia and ib reach it
on a metal-3 line that runs only from its slice to the cell, so the lines of cells that lie far apart
share a height.

The benches of `agc.toml` and `agc_crossings.toml` simulate the core as `make layout` extracts it:
Magic's flat extraction with its wiring capacitance (`layout/extract.tcl`), with the fingers of each
device merged into one multi-finger device by `layout/merge_fingers.py`. Magic writes about 1,350
single-finger devices where the schematic has 135 MOS instances. The loop bench's 30 us transients took
17 to 19 s each at tt on the merged netlist, where the per-finger netlist took 395 to 558 s over the
lock's corners, and the figures at tt came out the same (design failures, "Verification time"). Sign-off checks
it against the schematic and against Magic's own capacitance, and `vga_core.toml` still simulates
Magic's netlist as it stands.

![layout](doc/plots/layout.png)

| Cell | Area (um2) |
|---|---|
| vga_core, bounding box 597.2 x 186.4 um | 111,330 |
| gain_ctrl, 515.8 x 40.9 um | 21,074 |
| vga_cell | 9,875 |
| vga_input | 8,342 |
| ac_couple | 4,209 |
| integrator capacitor, not drawn: 27 pairs of stacked 30 x 30 um MIM units at 30.84 um pitch (estimate) | about 25,700 |

The areas are the `area_um2` figures of `signoff run signoff/vga_core.toml` in the run of 6971fbe, which checks every cell with the PDK's KLayout deck and Magic's full rules, matches each against its schematic with
netgen, and runs the core's common-mode step on its extraction. The picture is written by
`layout/plot.py` (KLayout in batch) through `make plots`.

## Ports

| Port | Direction | Level |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| inp, inn | input | 0.5 mV to 50 mV peak differential, DC coupled, common mode 0.9 V |
| outp, outn | output | 200 mV peak differential into 0.5 pF per side |
| vref | input | amplitude reference, 0.40 V |
| vctl | analog | the integrator's output, clamped to vcref - 0.25 V (least gain) and vcref + 0.25 V (most gain), where vcref is gain_ctrl's reference (0.80 V to 1.30 V at tt, fwd_law on the extracted core, run of 6971fbe) |

## Using it

Two commands set everything up and run it, from a clone with `PDK_ROOT` pointing at the PDK:

```
make signoff      # builds the netlists and the layout, and runs signoff on every configuration in signoff/
make test         # the tests of the measurement, budget, model and datasheet code
```

Both install the Python packages of `requirements.txt` with `python3 -m pip` the first time they
run. `make signoff` draws the core (`make layout`, Magic in batch), then runs `signoff run` on
`agc.toml` (the lock's corners), `agc_crossings.toml` (the crossings) and `vga_core.toml` (the drawn
cells) side by side, prints their logs one after another once all have ended, and fails if any
failed.
Only a run whose last line is `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every
failure is on the pending list. xschem, ngspice, Magic, KLayout and `signoff`, the sign-off tool,
come with the machine and are not part of this repository. CI (`.ci/run`) installs make, runs these two
commands and `make budget`, and prints `signoff/pending`. `make budget` prints the error budget and the common-mode
headroom at ss, -40 C, 1.62 V, with every figure read from the last whole run of `make signoff` and
that run's commit. It simulates nothing, and fails when a figure is missing or the run did not finish.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | the eight leaf cells |
| spice | vga_core, forward and agc, hand-written above the leaves |
| layout | the core's Magic script and the generator of its picture |
| benches | ngspice testbenches |
| python/howlevelagc | amplitude measurement, the loop model and the block simulations that feed it, error budget, bench post-processing, datasheet generator |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | tests of the Python code, their inputs in tests/cases and the planted faults in tests/faults |
| doc | design review, design failures, datasheet |
