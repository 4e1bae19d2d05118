"""Plots of a channel run: the calibration and a full-scale pulse."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from bucbal import charge  # noqa: E402


def channel(source, target):
    wave = charge.read_waveforms(source)
    found = charge.pulses(wave)
    time = wave["time"] * 1e6
    figure, (calibration, pulse) = plt.subplots(2, 1, figsize=(8, 6))

    # calibration: integrator and hold node
    first = found[0].start * 1e6 - 30 if found else time[-1]
    window = time < first
    calibration.plot(time[window], wave["v_int"][window], label="C_int (INT)")
    calibration.plot(time[window], wave["v_hold"][window], label="HOLD")
    calibration.set_xlabel("time (us)")
    calibration.set_ylabel("V")
    calibration.set_title("Calibration at code 127: five steps of sample, delay, integrate, compare")
    calibration.legend(loc="upper right")

    # first full-scale pulse
    if found:
        start = found[0].start * 1e6
        window = (time > start - 20) & (time < start + 80)
        pulse.plot(time[window] - start, wave["i_el"][window] * 1e6, label="electrode current (uA)")
        pulse.plot(time[window] - start, wave["v_dl"][window] * 1e3, label="double layer (mV)")
        pulse.set_xlabel("time from phase-1 make (us)")
        pulse.set_title("Full-scale pulse after calibration")
        pulse.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(target, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["channel"])
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    channel(args.source, args.target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
