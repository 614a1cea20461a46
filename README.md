# howlevelagc

howlevelagc is an automatic gain control loop for a 5 MHz low-IF receiver in SKY130. It holds
the output at 200 mV peak differential while the input moves over 40 dB, from 0.5 mV to 50 mV peak,
on the 1.8 V devices from a 1.62 V to 1.98 V supply and from -40 C to 85 C.

A forward path of four dB-linear VGA cells and a fixed-gain output stage amplifies the input. A
peak detector turns the output amplitude into `vdet`, and an OTA-C integrator compares `vdet` with
the reference `vref` (0.40 V) and moves the control voltage `vctl` until they agree.

```
            +----------------------------- vga_core -----------------------------------+
 inp/inn -->| vga_cell -> vga_cell -> ac_couple -> vga_cell -> vga_cell -> ac_couple     |--> out_stage --> outp/outn
            |     ^ va, vb, vfix (ia, ib and ig mirrored in each cell)                   |                    |
            | gain_ctrl <---------------------------------------------------------- vctl                     v
            +---------------------------------------------------------------------------+               peak_det
                                                                                               | vdet
   bias_cgm: 25 uA to gain_ctrl, out_stage, peak_det, integrator     integrator (64 pF MIM) <--+-- vref
```

## Results

Figures from `signoff run signoff/agc.toml` (the run named in each row), every one simulated on
the schematics with estimated wire loads. The core is not drawn yet, so no figure is extracted.
The limits are the specification's.

RESULTS_TABLE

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

Two commands set everything up and run it, from a clone with `PDK_ROOT` pointing at the kits:

```
make signoff      # builds the netlists and runs the whole sign-off
make test         # the tests of the measurement, budget and model code
```

`signoff` is the project's sign-off tool and must be installed on the machine (it is not part of
this repository). Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that every failure is on the pending list. `make budget` prints the error budget and the
common-mode headroom at ss, -40 C, 1.62 V. xschem, ngspice and Python 3 with numpy, scipy and
pytest are needed as well; `.ci/run` installs the Python packages.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | the seven leaf cells |
| spice | vga_core, forward and agc, hand-written above the leaves |
| benches | ngspice testbenches |
| python/howlevelagc | amplitude measurement, static loop model, error budget, bench post-processing |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | tests of the Python code, their inputs in tests/cases and the planted fault in tests/faults |
| doc | design review, design failures |
