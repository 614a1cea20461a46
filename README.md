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
            |     ^ va, vb, vfix (ia, ib and ig mirrored in each cell), vctl to vga_input  |     | vcm          |
            | gain_ctrl <----------------------------------------------------------- vctl  |<----+              v
            +----------------------------------------------------------------------------+               peak_det
                                                                                                | vdet
   bias_cgm: 25 uA to gain_ctrl, out_stage, peak_det, integrator      integrator (64 pF MIM) <--+-- vref
```

## Results

Every figure below comes from one whole sign-off run, named under the table, simulated on the
schematics with estimated wire loads. The core is not drawn yet, so no figure is extracted.
The limits are the specification's.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Forward gain at 5 MHz, maximum-gain end | at least 55 dB | 60.2 dB | ss_hot | schematic |
| Forward gain at 5 MHz, minimum-gain end | at most 9 dB | 8.3 dB | tt | schematic |
| -3 dB bandwidth at maximum gain | at least 30 MHz (stretch 70) | 72.3 MHz | ss_hot | schematic |
| Input 1 dB compression at minimum gain | at least 70 mV | 65.5 mV, not met | ss_cold | schematic |
| Input noise at 5 MHz, maximum gain | at most 15 nV/rtHz | 10.8 nV/rtHz | ss_hot | schematic |
| Closed loop, 0.5 mV input, after 30 us | 158.9 to 251.8 mV | 191.6 to 206.4 mV | every corner | schematic |
| Closed loop, 5 mV input, after 30 us | 158.9 to 251.8 mV | 197.7 mV | tt | schematic |
| Closed loop, 50 mV input, after 30 us | 158.9 to 251.8 mV | 191.4 to 205.1 mV | every corner | schematic |
| Closed loop, 5 mV input, 30 mismatch samples | 158.9 to 251.8 mV | 187.0 to 208.4 mV | tt | schematic |
| Static model against transistors at 5 mV | at most 1 dB | 0.12 dB | ss_hot | model and schematic |
| Settling after 20 dB steps | 20 to 100 us | not built | | model |
| Supply power | at most 8 mW | 7.11 mW | tt | schematic |
| Output-stage offset, mean and 3 sigma | within 50 mV | -39.7 mV | tt, 30 samples | schematic |
| Common-mode loop phase margin | at least 45 deg | 51.0 deg | ss_cold | schematic |
| Bias current 20 us after a 1 us or 100 us ramp | at least 12.5 uA | 15.9 uA | ss_cold | schematic |
| Gain-law fit to a straight dB line (stretch) | at most 1.5 dB | 9.7 dB, not met | ss_cold | schematic |

The run is `signoff run signoff/agc.toml` at commit 07b6a1b, at the four corners of the lock
(tt; ss at -40 C and 85 C with 1.62 V; ff at -40 C with 1.98 V) and with 30 seeded mismatch
samples at tt where a row asks for them. The design-review rows of the project's own are in the
same run and are all met; `build/signoff/agc/spec/table.md` lists every row after a run.

![gain law](doc/plots/gain_law.png) ![detector](doc/plots/detector.png)

![closed loop](doc/plots/closed_loop.png)

The curves are written by `make plots` from the folders of that run: the gain law from fwd_law,
the detector transfer and the closed-loop transients at tt from the loop bench.

Rows that are not met, and parts of the specification that are not built yet, are listed in
`signoff/pending`, which CI prints after every run.

## Ports

| Port | Direction | Level |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| inp, inn | input | 0.5 mV to 50 mV peak differential, DC coupled, common mode 0.9 V |
| outp, outn | output | 200 mV peak differential into 0.5 pF per side |
| vref | input | amplitude reference, 0.40 V |
| vctl | analog | 0.8 V (least gain) to 1.3 V (most gain), the integrator's output |

## Using it

Two commands set everything up and run it, from a clone with `PDK_ROOT` pointing at the PDK:

```
make signoff      # builds the netlists and runs signoff on every configuration in signoff/
make test         # the tests of the measurement, budget and model code
```

Both install the Python packages of `requirements.txt` with `python3 -m pip` the first time they
run. `make signoff` runs `signoff run` on `agc.toml` (the lock's corners) and on
`agc_crossings.toml` (the crossings), carries on when one of them fails, and fails if any did.
Only a run whose last line is `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every
failure is on the pending list. xschem, ngspice and `signoff`, the sign-off tool, come with the
machine and are not part of this repository. CI (`.ci/run`) installs make, runs these two
commands and prints `signoff/pending`. `make budget` prints the error budget and the common-mode
headroom at ss, -40 C, 1.62 V.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | the eight leaf cells |
| spice | vga_core, forward and agc, hand-written above the leaves |
| benches | ngspice testbenches |
| python/howlevelagc | amplitude measurement, static loop model, error budget, bench post-processing |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | tests of the Python code, their inputs in tests/cases and the planted fault in tests/faults |
| doc | design review, design failures |
