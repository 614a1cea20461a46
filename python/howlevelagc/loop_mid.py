"""Closed loop on transistors at 5 mV alone, for the mismatch samples."""

import sys

from . import blocks, loop, measure, model, spicerun


def main():
    header, netlist, folder = spicerun.signoff_inputs()
    vctl, gain_db, common = blocks.gain_law(header, netlist, folder)
    law_vctl, law_db = model.rising_part(vctl, gain_db)
    amplitudes, vdet, _, _ = blocks.detector(header, netlist, folder, common)
    amplitude = loop.INPUTS["mid"]
    _, vctl_start = model.settle(law_vctl, law_db, amplitudes, vdet, blocks.VREF, amplitude)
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
