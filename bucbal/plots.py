"""Plots for the README and the datasheet: a channel run, charge against code, the model's Monte Carlo."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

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


# rows of the codes and channel benches, by code
CODE_ROWS = [(1, "low_code_charge"), (2, "code2_charge"), (64, "mid_code_charge"), (127, "full_scale_after_low_code"),
             (127, "unbalanced_charge")]
CORNERS = [("tt_5v00_27c", "tt"), ("ss_4v50_0c", "ss"), ("ff_5v50_70c", "ff")]


def read_values(source):
    path = Path(source)
    if not path.is_file():
        raise SystemExit(f"plots: {path}: no values file; run make check first")
    with path.open() as handle:
        return list(csv.DictReader(handle))


def codes(source, target, run):
    """Net charge of a pulse against its code at each corner, from a configuration run's values."""
    rows = read_values(source)
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner, label in CORNERS:
        points = [(code, float(row["value"])) for code, name in CODE_ROWS for row in rows
                  if row["row"] == name and row["where"] == corner]
        if not points:
            raise SystemExit(f"plots: {source} has no code rows at {corner}")
        points.sort()
        axis.plot([code for code, _ in points], [value for _, value in points], "o-", label=label)
    axis.axhline(10, color="grey", linestyle="--")
    axis.axhline(-10, color="grey", linestyle="--")
    axis.set_xscale("log", base=2)
    axis.set_xlabel("amplitude code")
    axis.set_ylabel("net charge per pulse (pC)")
    axis.set_title(f"Unbalanced charge against code ({run})", fontsize=9)
    axis.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(target, dpi=80)


def montecarlo(source, target, run):
    """Histograms of the model's untrimmed and calibrated charge."""
    path = Path(source)
    if not path.is_file():
        raise SystemExit(f"plots: {path}: no Monte Carlo distribution; run make montecarlo first")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 4 or len(data) < 10:
        raise SystemExit(f"plots: {path} is not a Monte Carlo distribution")
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.hist(data[:, 0], bins=40, alpha=0.6, label="untrimmed")
    axis.hist(data[:, 1], bins=40, alpha=0.6, label="calibrated")
    axis.set_xlabel("net charge per full-scale pulse (pC)")
    axis.set_ylabel("samples")
    axis.set_title(f"Model Monte Carlo, {len(data)} samples at 4.5 V ({run})", fontsize=9)
    axis.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(target, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["channel", "codes", "montecarlo"])
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--run", default="", help="the run that made the data, for the title")
    args = parser.parse_args(argv)
    if args.kind == "channel":
        channel(args.source, args.target)
    elif args.kind == "codes":
        codes(args.source, args.target, args.run)
    else:
        montecarlo(args.source, args.target, args.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
