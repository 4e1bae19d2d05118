"""Electrode charge, mean current and power from a channel run's waveforms."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Randles electrode of the benches
C_DOUBLE_LAYER = 15e-9
R_FARADAIC = 10e6

# One trim step moves the phase-2 current by ITRIM / 10, 44 nA at typical (663 nA at a magnitude of
# 15 in the trim bench, tt), for the 32 us of phase 2
TRIM_STEP_CHARGE = 44e-9 * 32e-6

# Bench waveform columns, named by the decks' `let` vectors
TIME = "time"
CURRENT = "i_el"  # through the 20 kohm series resistor, EA towards EB (phase 1 positive)
DOUBLE_LAYER = "v_dl"  # across the 15 nF, EA side less EB side
PHASE1 = "m_p1"  # SOURCE_TO_A control after its level shifter
PHASE2 = "m_p2"  # SUPPLY_TO_B control after its level shifter
SHORT_OPEN = "m_short"  # SHORT_OPEN control after its level shifter, low = short closed
BUSY = "m_busy"  # BUSY output, high from the first clock edge of a pulse or a calibration
LOGIC_SUPPLY = "vddl"


class WaveformError(ValueError):
    """A waveform file that is missing, garbled or too short for the figure asked of it."""


@dataclass
class Pulse:
    start: float  # phase 1 switch closes
    phase2: float  # phase 2 switch closes
    end: float  # short closes again


def read_waveforms(path):
    """ngspice wrdata with wr_singlescale and wr_vecnames: a header of names, then one row a time point."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise WaveformError(f"{path}: {len(lines)} lines, too few for a waveform")
    names = lines[0].split()
    if not names or names[0] != TIME:
        raise WaveformError(f"{path}: the header must start with '{TIME}', found {lines[0][:60]!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields for {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: a field is not a number: {line[:60]!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: time does not rise on every row")
    return {name: data[:, index] for index, name in enumerate(names)}


def need(wave, *names):
    missing = [name for name in names if name not in wave]
    if missing:
        raise WaveformError(f"the waveform has no {', '.join(missing)}")


def crossings(time, value, rising):
    """Times where a control crosses half its full swing, interpolated between points."""
    level = 0.5 * (np.max(value) + np.min(value))
    if np.max(value) - np.min(value) < 0.5:
        return np.array([])
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def integrate(time, value, start, stop):
    """Trapezoidal integral from start to stop, with the end intervals cut at the exact times."""
    if start < time[0] or stop > time[-1]:
        raise WaveformError(f"the waveform covers {time[0]:.6g} s to {time[-1]:.6g} s, not {start:.6g} s to {stop:.6g} s")
    if stop < start:
        raise WaveformError(f"window from {start:.6g} s ends before it starts, at {stop:.6g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def pulses(wave, until=None):
    """Each pulse runs from its phase-1 make to the next closing of the short; only those that start before until."""
    need(wave, TIME, PHASE1, PHASE2, SHORT_OPEN)
    time = wave[TIME]
    starts = crossings(time, wave[PHASE1], rising=True)
    if until is not None:
        starts = starts[starts < until]
    seconds = crossings(time, wave[PHASE2], rising=True)
    closes = crossings(time, wave[SHORT_OPEN], rising=False)
    found = []
    for start in starts:
        phase2 = seconds[seconds > start]
        end = closes[closes > start]
        if not len(phase2) or not len(end) or phase2[0] > end[0]:
            raise WaveformError(f"the pulse that starts at {start * 1e6:.3f} us has no phase 2 and short after it: truncated")
        found.append(Pulse(float(start), float(phase2[0]), float(end[0])))
    return found


def pulse_charges(wave, pulse):
    """Net charge, first-phase charge and the double-layer cross-check of one pulse, in coulombs."""
    need(wave, CURRENT, DOUBLE_LAYER)
    time, current, layer = wave[TIME], wave[CURRENT], wave[DOUBLE_LAYER]
    net = integrate(time, current, pulse.start, pulse.end)
    first = integrate(time, current, pulse.start, pulse.phase2)
    layer_start, layer_end = np.interp([pulse.start, pulse.end], time, layer)
    faradaic = integrate(time, layer / R_FARADAIC, pulse.start, pulse.end)
    check = C_DOUBLE_LAYER * (layer_end - layer_start) + faradaic
    return net, first, net - check


def mean_current(wave, start, period):
    need(wave, CURRENT)
    return integrate(wave[TIME], wave[CURRENT], start, start + period) / period


def power(wave, start, period, stimulation):
    """Mean power drawn from the supplies and VREF over a period, less the stimulation current from VDDA.

    The supplies' currents are taken as delivered (positive out of the source), and the stimulation
    current is the electrode current inside each pulse window, which VDDA alone delivers.
    """
    need(wave, "vdda", "i_vdda", "vddl", "i_vddl", "vref", "i_vref", CURRENT)
    time = wave[TIME]
    drawn = wave["vdda"] * wave["i_vdda"] + wave["vddl"] * wave["i_vddl"] + wave["vref"] * wave["i_vref"]
    total = integrate(time, drawn, start, start + period)
    stimulus = 0.0
    for pulse in stimulation:
        stimulus += integrate(time, wave["vdda"] * np.abs(wave[CURRENT]), pulse.start, pulse.end)
    return (total - stimulus) / period


def acquire_start(wave, pulse):
    """Start of a pulse's acquire: the last rise of BUSY before its phase-1 make, with BUSY high from there on."""
    need(wave, BUSY)
    time, busy = wave[TIME], wave[BUSY]
    rises = crossings(time, busy, rising=True)
    rises = rises[rises < pulse.start]
    if not len(rises):
        raise WaveformError(f"BUSY never rises before the pulse at {pulse.start * 1e6:.3f} us")
    falls = crossings(time, busy, rising=False)
    if np.any((falls > rises[-1]) & (falls < pulse.start)):
        raise WaveformError(f"BUSY falls between its rise at {rises[-1] * 1e6:.3f} us and the pulse at {pulse.start * 1e6:.3f} us")
    return float(rises[-1])


def sag(wave):
    """Start and end of the one sag of VDDL, where it crosses halfway between its median and its lowest value."""
    need(wave, LOGIC_SUPPLY)
    time, supply = wave[TIME], wave[LOGIC_SUPPLY]
    nominal, lowest = float(np.median(supply)), float(np.min(supply))
    if nominal - lowest < 0.1:
        raise WaveformError(f"VDDL never sags: {lowest:.3f} V at its lowest against {nominal:.3f} V")
    below = supply < 0.5 * (nominal + lowest)
    falls = np.nonzero(~below[:-1] & below[1:])[0]
    rises = np.nonzero(below[:-1] & ~below[1:])[0]
    if len(falls) != 1 or len(rises) != 1 or rises[0] < falls[0]:
        raise WaveformError(f"VDDL must sag exactly once, found {len(falls)} falls and {len(rises)} rises")
    return float(time[falls[0] + 1]), float(time[rises[0]])


def sag_step(wave):
    """Which step of its calibration the VDDL sag falls in, and its margin to that step's integrate window.

    The integrate window runs from the reset switch opening to the integrate switch opening. Step 0
    is the sign step and steps 1 to 4 try the magnitude bits. The step is -1 when the whole sag does
    not lie inside one window; steps are counted from the last rise of BUSY before the sag.
    """
    need(wave, "m_reset", "m_integrate", BUSY)
    time = wave[TIME]
    start, end = sag(wave)
    opens = crossings(time, wave["m_reset"], rising=False)
    closes = crossings(time, wave["m_integrate"], rising=False)
    calibration = crossings(time, wave[BUSY], rising=True)
    calibration = calibration[calibration < start]
    if not len(calibration):
        raise WaveformError(f"BUSY never rises before the sag at {start * 1e6:.3f} us")
    before = opens[(opens > calibration[-1]) & (opens < start)]
    if not len(before):
        return -1, 0.0
    after = closes[closes > before[-1]]
    if not len(after) or after[0] < end:
        return -1, 0.0
    return len(before) - 1, min(start - before[-1], after[0] - end)


def least_headroom(wave, windows):
    """Smallest VDDA less SRC over the given windows, in volts."""
    need(wave, "vdda", "v_src")
    time = wave[TIME]
    least = None
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        if not np.any(inside):
            raise WaveformError(f"no point between {start:.6g} s and {stop:.6g} s")
        value = float(np.min(wave["vdda"][inside] - wave["v_src"][inside]))
        least = value if least is None else min(least, value)
    if least is None:
        raise WaveformError("no window to take the headroom over")
    return least


def edge_step(time, value, edge, held_before, span=1e-6, guard=0.1e-6):
    """Step of a node across a switch edge, with the ramp on its moving side fitted and extrapolated."""
    before = (time > edge - span - guard) & (time < edge - guard)
    after = (time > edge + guard) & (time < edge + span + guard)
    if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
        raise WaveformError(f"too few points around the edge at {edge * 1e6:.3f} us")
    if held_before:
        level = float(np.mean(value[before]))
        slope, offset = np.polyfit(time[after] - edge, value[after], 1)
        return float(offset) - level
    slope, offset = np.polyfit(time[before] - edge, value[before], 1)
    return float(np.mean(value[after])) - float(offset)


def window_steps(wave, until=None, since=None):
    """Steps of C_int at each opening of its reset switch and each opening of its integrate switch,
    taken between since and until where they are given."""
    need(wave, "m_reset", "m_integrate", "v_int")
    time = wave[TIME]
    resets = crossings(time, wave["m_reset"], rising=False)
    integrates = crossings(time, wave["m_integrate"], rising=False)
    if until is not None:
        resets, integrates = resets[resets < until], integrates[integrates < until]
    if since is not None:
        resets, integrates = resets[resets > since], integrates[integrates > since]
    steps = []
    for edge in resets:
        steps.append(edge_step(time, wave["v_int"], edge, held_before=True))
    for edge in integrates:
        steps.append(edge_step(time, wave["v_int"], edge, held_before=False))
    return steps


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    if not len(values):
        raise WaveformError("nothing to pick a worst from")
    return max(values, key=abs)


def channel_figures(wave, names=(), trims=None, until=None, calibration_end=None, calibration_start=None,
                    sag_calibration=False):
    """Figures of the channel bench: two full-scale periods after calibration, then named pulses.

    The first two pulses are the full-scale periods. Pulses after them are named in order, as in
    pulse_figures, and only the pulses that start before until are taken. The calibration window's
    edges are taken between calibration_start and calibration_end, so that a calibration that was
    dropped, or a later one, is left out. Power is taken over one period from the start of the second
    pulse's acquire. With sag_calibration, the calibration step that holds the VDDL sag is printed.
    """
    trims = trims or {}
    unknown = sorted(set(trims) - set(names))
    if unknown:
        raise WaveformError(f"trims given for pulses that are not named: {', '.join(unknown)}")
    found = pulses(wave, until)
    if len(found) != 2 + len(names):
        raise WaveformError(f"the channel bench needs two full-scale pulses and {len(names)} more, found {len(found)}")
    figures = [("pulse_count", len(found))]
    for pulse in found[:2]:
        net, first, error = pulse_charges(wave, pulse)
        figures += [("q_unbalanced_pc", net * 1e12), ("q_phase1_nc", first * 1e9), ("q_check_error_pc", error * 1e12)]
    for name, pulse in zip(names, found[2:]):
        net, first, error = pulse_charges(wave, pulse)
        figures += [(f"q_{name}_pc", net * 1e12), ("q_check_error_pc", error * 1e12)]
        if name in trims:
            figures.append((f"q_{name}_trim_error_pc", (net + trims[name] * TRIM_STEP_CHARGE) * 1e12))
    period = found[1].start - found[0].start
    figures.append(("period_us", period * 1e6))
    figures.append(("i_mean_na", mean_current(wave, found[1].start, period) * 1e9))
    acquire = acquire_start(wave, found[1])
    figures.append(("acquire_us", (found[1].start - acquire) * 1e6))
    figures.append(("power_uw", power(wave, acquire, period, [found[1]]) * 1e6))
    phase1 = [(pulse.start + 1e-6, pulse.phase2 - 5e-6) for pulse in found[:2]]
    figures.append(("headroom_v", least_headroom(wave, phase1)))
    steps = window_steps(wave, calibration_end, calibration_start)
    if len(steps) != 10:
        raise WaveformError(f"calibration should give 10 window edges (5 steps), found {len(steps)}")
    figures.append(("window_edge_mv", worst(steps) * 1e3))
    if sag_calibration:
        step, margin = sag_step(wave)
        figures += [("sag_step", step), ("sag_window_margin_us", margin * 1e6)]
    return figures


def pulse_figures(wave, names, trims=None, until=None):
    """Net and first-phase charge of each pulse, named in order; the count must match.

    trims maps a pulse's name to the signed trim applied in its phase 2 (positive adds sink current).
    For those pulses the charge less the trim's nominal share, -trim * TRIM_STEP_CHARGE, is printed
    as well.
    """
    trims = trims or {}
    unknown = sorted(set(trims) - set(names))
    if unknown:
        raise WaveformError(f"trims given for pulses that are not named: {', '.join(unknown)}")
    found = pulses(wave, until)
    if len(found) != len(names):
        raise WaveformError(f"expected {len(names)} pulses ({', '.join(names)}), found {len(found)}")
    figures = [("pulse_count", len(found))]
    for name, pulse in zip(names, found):
        net, first, error = pulse_charges(wave, pulse)
        figures += [(f"q_{name}_pc", net * 1e12), (f"q_phase1_{name}_pc", first * 1e12), ("q_check_error_pc", error * 1e12)]
        if name in trims:
            figures.append((f"q_{name}_trim_error_pc", (net + trims[name] * TRIM_STEP_CHARGE) * 1e12))
    return figures


def parse_trims(text):
    """'name:trim,name:trim' into a dictionary of signed integer trims."""
    trims = {}
    for item in text.split(","):
        if not item:
            continue
        name, separator, value = item.partition(":")
        if not separator or not name:
            raise WaveformError(f"a trim must read name:code, not {item!r}")
        try:
            trims[name] = int(value)
        except ValueError:
            raise WaveformError(f"the trim of {name} is not a whole number: {value!r}") from None
        if not -15 <= trims[name] <= 15:
            raise WaveformError(f"the trim of {name} lies outside -15 to 15: {trims[name]}")
    return trims


def residual_figures(wave):
    """Untrimmed charge and its place in the trim range.

    The pulses are, in order: a first pulse from a discharged hold capacitor, then trim 0, -15 and +15.
    """
    figures = pulse_figures(wave, ["first", "trim0", "trim_minus15", "trim_plus15"])
    charge = dict(figures)
    untrimmed, removing, adding = charge["q_trim0_pc"], charge["q_trim_minus15_pc"], charge["q_trim_plus15_pc"]
    half = abs(removing - adding) / 2
    if half <= 0:
        raise WaveformError("the trim moves the charge by nothing: no range to place the residual in")
    centre = (removing + adding) / 2
    figures += [
        ("q_untrimmed_pc", untrimmed),
        ("trim_range_pc", removing - adding),
        ("untrimmed_pct_of_range", abs(centre) / half * 100),
        ("nulling_code", nulling_code(untrimmed, removing, adding)),
    ]
    return figures


def nulling_code(untrimmed, removing, adding):
    """Trim code that would null the untrimmed charge, interpolated towards the end code on its side.

    Positive codes add phase-2 current and so lower the charge; a positive residual is nulled between
    0 and +15, a negative one between -15 and 0.
    """
    end, code = (adding, 15) if untrimmed >= 0 else (removing, -15)
    if (untrimmed >= 0) == (end >= untrimmed) or end == untrimmed:
        raise WaveformError(f"the end code {code:+d} moves the charge from {untrimmed:.3g} pC to {end:.3g} pC, not towards zero")
    return code * untrimmed / (untrimmed - end)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["channel", "pulses", "residual"])
    parser.add_argument("file", nargs="?", help="waveform file; default: waveforms.txt in $SIGNOFF_DIR")
    parser.add_argument("--names", default="", help="comma-separated names of the pulses in order (channel: after the first two)")
    parser.add_argument("--trims", default="", help="name:trim pairs for pulses with a stored trim")
    parser.add_argument("--until", type=float, help="take only the pulses that start before this time, in seconds")
    parser.add_argument("--calibration-end", type=float, help="channel: take the window edges before this time, in seconds")
    parser.add_argument("--calibration-start", type=float, help="channel: take the window edges after this time, in seconds")
    parser.add_argument("--sag-step", action="store_true", help="channel: print the calibration step that holds the VDDL sag")
    args = parser.parse_args(argv)
    path = args.file or Path(os.environ.get("SIGNOFF_DIR", ".")) / "waveforms.txt"
    try:
        wave = read_waveforms(path)
        names = [name for name in args.names.split(",") if name]
        trims = parse_trims(args.trims)
        if args.kind == "channel":
            figures = channel_figures(wave, names, trims, args.until, args.calibration_end, args.calibration_start,
                                      args.sag_step)
        elif args.kind == "residual":
            figures = residual_figures(wave)
        else:
            if not names:
                raise WaveformError("pulses needs --names")
            figures = pulse_figures(wave, names, trims, args.until)
    except WaveformError as error:
        print(f"charge: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
