"""Closed loop on transistors at 5 mV alone, for the mismatch samples."""

import sys

import numpy as np

from . import blocks, loop, measure, model, spicerun

# the start comes from a coarse law, the detector about 200 mV, and the law again on the
# full law's grid between the two coarse points that hold the operating point. The samples run at tt,
# where the clamp spans 0.80 to 1.30 V and 5 mV settles near 1.09 V, so the coarse law covers the clamp
COARSE = np.round(np.arange(0.90, 1.3001, 0.1), 4)
FINE_STEP = 0.025
DETECTOR_LEVELS = (0.1, 0.15, 0.2, 0.25, 0.3)


def start(header, netlist, folder, amplitude):
    """The static model's settled vctl for one input, from a search near the operating point."""
    coarse_v, coarse_db, common, _ = blocks.gain_law(header, netlist, folder, COARSE, "gain_coarse")
    levels, vdet, _, _ = blocks.detector(header, netlist, folder, common, DETECTOR_LEVELS, with_steps=False)
    needed_db = 20 * np.log10(model.settled_amplitude(levels, vdet, blocks.VREF) / amplitude)

    rising_v, rising_db = model.rising_part(coarse_v, coarse_db)
    above = np.flatnonzero(rising_db >= needed_db)
    if len(above) == 0 or above[0] == 0:
        raise model.ModelError(f"{needed_db:.1f} dB lies outside the coarse law "
                               f"{rising_db[0]:.1f} to {rising_db[-1]:.1f} dB")
    low, high = rising_v[above[0] - 1], rising_v[above[0]]
    fine = np.round(np.arange(low + FINE_STEP, high - FINE_STEP / 2, FINE_STEP), 4)
    fine_v, fine_db, _, _ = blocks.gain_law(header, netlist, folder, fine, "gain_fine")

    vctl = np.concatenate([[low], fine_v, [high]])
    gain_db = np.concatenate([[rising_db[above[0] - 1]], fine_db, [rising_db[above[0]]]])
    return model.settled_control(vctl, gain_db, needed_db)


def main():
    header, netlist, folder = spicerun.signoff_inputs()
    amplitude = loop.INPUTS["mid"]
    vctl_start = start(header, netlist, folder, amplitude)
    measured, vctl_end = loop.closed_loop(header, netlist, folder, "loop_mid", amplitude, vctl_start)
    print(f"mid: from vctl {vctl_start:.4f} V, after {loop.RUN_US} us {measured * 1e3:.1f} mV, "
          f"vctl at end {vctl_end:.4f} V")
    print(f"out_mid_mv = {measured * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, model.ModelError, measure.MeasurementError) as error:
        print(f"loop_mid: {error}", file=sys.stderr)
        sys.exit(1)
