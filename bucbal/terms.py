"""Charge terms of one untrimmed full-scale pulse, measured at each corner from the terms bench."""

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bucbal.charge import WaveformError, crossings, integrate, need, read_waveforms

CONFIG = "studies/bucbal_terms.toml"
BENCH = "terms"
CORNERS = ["tt_5v00_27c", "ss_4v50_0c", "ff_5v50_70c"]
RESULTS = Path("build/signoff/bucbal_terms.sim.terms/spec/terms")

# Charge sweeps of bench/terms.spice: start, current, first ramp, second ramp
SWEEP_SRC = (210e-6, 0.04e-6, 9e-6, 14e-6)
SWEEP_SNK = (236e-6, 0.25e-6, 3e-6, 3e-6)
SWEEP_DRAIN = (244e-6, 0.1e-6, 12e-6, 6e-6)

# Points taken just before a switch edge, clear of the edge itself
BEFORE = 20e-9
# Phase 1 is taken as steady this long after its make
SETTLED = 1e-6
# HOLD is read this long after the sample switch opens, once its step has settled
PEDESTAL_SETTLED = 0.5e-6

TIME = "time"
CURRENT = "i_el"
SIGNALS = ["m_p1", "m_short", "m_a2s", "m_sample", "v_ea", "v_src", "v_snk", "v_hold", "v_drain", "v_gate_ss"]


class TermError(ValueError):
    """A run whose output cannot give a term."""


@dataclass
class Edges:
    make1: float
    break1: float
    sample: float
    make2: float
    break2: float
    close: float


def at(time, value, moment):
    if not time[0] <= moment <= time[-1]:
        raise TermError(f"{moment * 1e6:.3f} us lies outside the run ({time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us)")
    return float(np.interp(moment, time, value))


def edge_times(time, control, rising, count):
    found = crossings(time, control, rising)
    if len(found) != count:
        kind = "rising" if rising else "falling"
        raise TermError(f"expected {count} {kind} edges of a control, found {len(found)}")
    return found


def pulse_edges(wave, pulse=1):
    """Switch edges of one of the bench's two pulses (0 or 1), from the controls after their shifters."""
    need(wave, TIME, *SIGNALS)
    time = wave[TIME]
    make1 = edge_times(time, wave["m_p1"], True, 2)[pulse]
    break1 = edge_times(time, wave["m_p1"], False, 2)[pulse]
    sample = edge_times(time, wave["m_sample"], False, 2)[pulse]
    make2 = edge_times(time, wave["m_a2s"], True, 2)[pulse]
    break2 = edge_times(time, wave["m_a2s"], False, 2)[pulse]
    close = edge_times(time, wave["m_short"], False, 2)[pulse]
    edges = Edges(make1, break1, sample, make2, break2, close)
    order = [make1, sample, break1, make2, break2, close]
    if any(later <= earlier for earlier, later in zip(order, order[1:])):
        raise TermError(f"the edges of pulse {pulse} are out of order: {order}")
    return edges


def first_crossing(time, value, level, start, stop):
    """First time in [start, stop] at which value passes level, either way, interpolated."""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) < 2:
        raise TermError(f"no points between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    segment = value[inside] - level
    passes = np.nonzero(np.sign(segment[:-1]) * np.sign(segment[1:]) <= 0)[0]
    if not len(passes):
        raise TermError(f"the sweep between {start * 1e6:.3f} and {stop * 1e6:.3f} us never reaches {level:.4f} V")
    index = inside[passes[0]]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    if v1 == v0:
        return float(t0)
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def sweep_charge(time, value, sweep, low, high):
    """Charge that takes a node from low to high, from its pair of opposite constant-current ramps.

    A steady leak L at the node gives times Q/(I - L) and Q/(I + L) on the two ramps, so
    Q = 2 I t1 t2 / (t1 + t2) whatever L is.
    """
    start, current, first_length, second_length = sweep
    if not high > low:
        raise TermError(f"sweep range from {low:.4f} V to {high:.4f} V is empty")
    first = (start, start + first_length)
    second = (start + first_length, start + first_length + second_length)
    times = []
    for window in (first, second):
        a = first_crossing(time, value, low, *window)
        b = first_crossing(time, value, high, *window)
        times.append(abs(b - a))
    if min(times) <= 0:
        raise TermError("a sweep crosses its range in no time")
    return 2 * current * times[0] * times[1] / (times[0] + times[1])


def node_charge(time, value, sweep, v_from, v_to):
    """Signed charge that a node takes from v_from to v_to."""
    if v_to == v_from:
        return 0.0
    low, high = sorted((v_from, v_to))
    charge = sweep_charge(time, value, sweep, low, high)
    return charge if v_to > v_from else -charge


def gm_eff(wave):
    """Sink transconductance from the two pulses' currents and HOLD voltages at the sample edge (codes 126 and 127)."""
    time = wave[TIME]
    points = []
    for pulse in (0, 1):
        moment = pulse_edges(wave, pulse).sample - BEFORE
        points.append((at(time, wave[CURRENT], moment), at(time, wave["v_hold"], moment)))
    (current1, hold1), (current2, hold2) = points
    if hold2 == hold1:
        raise TermError("HOLD is the same at both codes: no gm_eff")
    gm = (current2 - current1) / (hold2 - hold1)
    if not 10e-6 < gm < 1e-3:
        raise TermError(f"gm_eff of {gm * 1e6:.3g} uS is not a sink's")
    return gm


def snk_capacitance(wave, offset=0.3, span=0.2):
    """SNK's capacitance from its sweep, taken where the stack has let go of it (offset above its rest)."""
    time, value = wave[TIME], wave["v_snk"]
    low = at(time, value, SWEEP_SNK[0]) + offset
    return sweep_charge(time, value, SWEEP_SNK, low, low + span) / span


def terms(wave):
    """Each term of the second pulse in coulombs, with the figures behind them."""
    need(wave, TIME, CURRENT, *SIGNALS)
    time, current = wave[TIME], wave[CURRENT]
    edges = pulse_edges(wave, 1)
    ea, src, snk, hold, drain = (wave[name] for name in ("v_ea", "v_src", "v_snk", "v_hold", "v_drain"))

    length1 = edges.break1 - edges.make1
    length2 = edges.break2 - edges.make2
    sampled = at(time, current, edges.sample - BEFORE)
    gm = gm_eff(wave)

    # pad: C_EA from its discharge through the electrode in cycle 21
    ea_break2 = at(time, ea, edges.break2)
    ea_close = at(time, ea, edges.close - BEFORE)
    ea_start = at(time, ea, edges.make1 - BEFORE)
    returned = integrate(time, current, edges.break2, edges.close - BEFORE)
    if abs(ea_close - ea_break2) < 0.1:
        raise TermError(f"EA moves only {ea_close - ea_break2:.4f} V in cycle 21: no pad capacitance from it")
    c_ea = -returned / (ea_close - ea_break2)
    if not 0.5e-12 < c_ea < 3e-12:
        raise TermError(f"EA's capacitance from cycle 21 is {c_ea * 1e12:.3g} pF, not a pad's")
    pad = -c_ea * (ea_close - ea_start)
    pad_before = -c_ea * (ea_break2 - ea_start)

    # SRC over phase 1
    src_start = at(time, src, edges.make1 - BEFORE)
    src_end = at(time, src, edges.break1 - BEFORE)
    src_term = -node_charge(time, src, SWEEP_SRC, src_start, src_end)

    # phase-1 make: source charge that reaches neither EA nor SRC in the first microsecond
    steady = edges.make1 + SETTLED
    src_steady = at(time, src, steady)
    ea_steady = at(time, ea, steady)
    make = integrate(time, current - sampled, edges.make1, steady)
    make += node_charge(time, src, SWEEP_SRC, src_start, src_steady)
    make += c_ea * (ea_steady - ea_start)
    overlap = crossings(time, wave["v_gate_ss"], rising=False)
    overlap = overlap[(overlap > edges.make1 - 1e-6) & (overlap < steady)]
    if len(overlap) != 1:
        raise TermError(f"GATE_SS falls {len(overlap)} times at the phase-1 make, not once")
    overlap = float(overlap[0]) - edges.make1

    # source current in steady phase 1 against the sampled current
    end1 = edges.break1 - BEFORE
    drift = integrate(time, current - sampled, steady, end1)
    drift += node_charge(time, src, SWEEP_SRC, src_steady, src_end)
    drift += c_ea * (at(time, ea, end1) - ea_steady)

    # stack drain and SNK over phase 2
    drain_start = at(time, drain, edges.make2 - BEFORE)
    drain_end = at(time, drain, edges.break2 - BEFORE)
    drain_term = -node_charge(time, drain, SWEEP_DRAIN, drain_start, drain_end)
    c_snk = snk_capacitance(wave)
    snk_start = at(time, snk, edges.make2 - BEFORE)
    snk_end = at(time, snk, edges.break2 - BEFORE)
    snk_term = -c_snk * (snk_end - snk_start)

    # hold: pedestal and drift, through the sink's gm_eff
    hold_sampled = at(time, hold, edges.sample - BEFORE)
    hold_held = at(time, hold, edges.sample + PEDESTAL_SETTLED)
    injection = -gm * (hold_held - hold_sampled) * length2
    droop = -gm * integrate(time, hold - hold_held, edges.make2, edges.break2)

    skew = sampled * (length1 - length2)
    net = integrate(time, current, edges.make1, edges.close)

    # closure of each window: what its own terms leave of its electrode charge
    ea_make2 = at(time, ea, edges.make2 - BEFORE)
    phase1 = integrate(time, current, edges.make1, edges.break1)
    phase1 -= sampled * length1 + make + drift + src_term - c_ea * (at(time, ea, edges.break1) - ea_start)
    gap = integrate(time, current, edges.break1, edges.make2 - BEFORE)
    gap += c_ea * (ea_make2 - at(time, ea, edges.break1))
    phase2 = integrate(time, current, edges.make2 - BEFORE, edges.break2)
    phase2 -= -sampled * length2 + injection + droop + drain_term + snk_term - c_ea * (ea_break2 - ea_make2)

    found = {
        "pad": pad,
        "make": make,
        "src": src_term,
        "snk": snk_term,
        "drain": drain_term,
        "drift": drift,
        "injection": injection,
        "droop": droop,
        "skew": skew,
    }
    figures = {
        "net": net,
        "pad_before_cycle21": pad_before,
        "returned_cycle21": returned,
        "c_ea": c_ea,
        "c_snk": c_snk,
        "gm_eff": gm,
        "sampled": sampled,
        "length1": length1,
        "length2": length2,
        "ea_start": ea_start,
        "ea_break2": ea_break2,
        "ea_close": ea_close,
        "src_start": src_start,
        "src_end": src_end,
        "drain_start": drain_start,
        "drain_end": drain_end,
        "snk_start": snk_start,
        "snk_end": snk_end,
        "hold_step": hold_held - hold_sampled,
        "overlap": overlap,
        "overlap_charge": -sampled * overlap,
        "left_phase1": phase1,
        "left_gap": gap,
        "left_phase2": phase2,
    }
    for name, value in list(found.items()) + list(figures.items()):
        if not np.isfinite(value):
            raise TermError(f"{name} is not a finite number")
    return found, figures


def explain(found, net):
    """Sum of the terms and the part of the net charge that they leave."""
    if not found:
        raise TermError("no terms to add")
    total = sum(found.values())
    return total, net - total


ROWS = [
    ("pad", "pad charge, C_EA times EA at the short less EA at the make"),
    ("make", "phase-1 make, source charge missing EA and SRC"),
    ("src", "SRC node over phase 1"),
    ("snk", "SNK node over phase 2"),
    ("drain", "stack drain over phase 2"),
    ("drift", "source current in phase 1 against the sampled current"),
    ("injection", "sample-switch pedestal on HOLD"),
    ("droop", "HOLD drift to the end of phase 2"),
    ("skew", "phase-1 against phase-2 switch time"),
]

NOT_MEASURED = [
    "sink current against SNK voltage",
    "drain-to-bulk current of the phase-2 stack",
]


def table(results):
    corners = list(results)
    out = []
    head = f"{'term (pC)':<56}" + "".join(f"{corner:>22}" for corner in corners)
    out.append(head)
    out.append("-" * len(head))
    sums = {}
    for corner in corners:
        found, figures = results[corner]
        sums[corner] = explain(found, figures["net"])
    for key, label in ROWS:
        out.append(f"{label:<56}" + "".join(f"{results[corner][0][key] * 1e12:>22.3f}" for corner in corners))
    out.append(f"{'sum of the terms':<56}" + "".join(f"{sums[corner][0] * 1e12:>22.3f}" for corner in corners))
    out.append(f"{'net charge of the same pulse':<56}" + "".join(f"{results[corner][1]['net'] * 1e12:>22.3f}" for corner in corners))
    out.append(f"{'not explained':<56}" + "".join(f"{sums[corner][1] * 1e12:>22.3f}" for corner in corners))
    if all("printed" in results[corner][1] for corner in corners):
        out.append(f"{'net charge printed by the deck, nominal edges':<56}"
                   + "".join(f"{results[corner][1]['printed'] * 1e12:>22.3f}" for corner in corners))
    out.append("")
    details = [
        ("pad charge before cycle 21 (pC)", "pad_before_cycle21", 1e12),
        ("charge returned in cycle 21 (pC)", "returned_cycle21", 1e12),
        ("C_EA from cycle 21 (pF)", "c_ea", 1e12),
        ("C_SNK, sink and stack off (pF)", "c_snk", 1e12),
        ("gm_eff, codes 126 and 127 (uS)", "gm_eff", 1e6),
        ("sampled current (uA)", "sampled", 1e6),
        ("phase-1 switch time (us)", "length1", 1e6),
        ("phase-2 switch time (us)", "length2", 1e6),
        ("HOLD step at the sample edge (mV)", "hold_step", 1e3),
        ("GATE_SS half-swing after the phase-1 make (ns)", "overlap", 1e9),
        ("sampled current times that delay (pC)", "overlap_charge", 1e12),
        ("left in phase 1 after its terms (pC)", "left_phase1", 1e12),
        ("left in the gap (pC)", "left_gap", 1e12),
        ("left in phase 2 (pC)", "left_phase2", 1e12),
        ("EA at the make, phase-2 end, short (V)", ("ea_start", "ea_break2", "ea_close"), 1),
        ("SRC at the phase-1 make and break (V)", ("src_start", "src_end"), 1),
        ("DRAIN at the phase-2 make and break (V)", ("drain_start", "drain_end"), 1),
        ("SNK at the phase-2 make and break (V)", ("snk_start", "snk_end"), 1),
    ]
    for label, key, scale in details:
        cells = []
        for corner in corners:
            figures = results[corner][1]
            keys = key if isinstance(key, tuple) else (key,)
            digits = 4 if scale == 1 else 3
            cells.append("/".join(f"{figures[name] * scale:.{digits}f}" for name in keys))
        out.append(f"{label:<56}" + "".join(f"{cell:>22}" for cell in cells))
    out.append("")
    out.append("not measured apart (inside what phase 2 leaves): " + "; ".join(NOT_MEASURED))
    return "\n".join(out)


def printed_charge(path):
    """The deck's own net charge of the second pulse, from the line it prints in the run's log."""
    path = Path(path)
    if not path.is_file():
        raise TermError(f"{path}: no run log")
    found = re.findall(r"^q_second_pc\s*=\s*(\S+)\s*$", path.read_text(errors="replace"), re.MULTILINE)
    if len(found) != 1:
        raise TermError(f"{path}: q_second_pc printed {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise TermError(f"{path}: q_second_pc is not a number: {found[0]!r}") from None
    if not np.isfinite(value):
        raise TermError(f"{path}: q_second_pc is not finite")
    return value * 1e-12


def simulate(corners, jobs):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", ",".join(corners), "--samples", "0", "-j", str(jobs)]
    print(" ".join(command), flush=True)
    done = subprocess.run(command)
    if done.returncode != 0:
        raise TermError(f"signoff sim ended with code {done.returncode}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--results", default=str(RESULTS), help="folder with a subfolder of waveforms a corner")
    parser.add_argument("--no-run", action="store_true", help="read the runs already in --results")
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corners.split(",") if corner]
    try:
        if not args.no_run:
            simulate(corners, args.jobs)
        results = {}
        for corner in corners:
            folder = Path(args.results) / corner
            found, figures = terms(read_waveforms(folder / "waveforms.txt"))
            figures["printed"] = printed_charge(folder / "run.log")
            results[corner] = found, figures
    except (TermError, WaveformError) as error:
        print(f"terms: {error}", file=sys.stderr)
        return 1
    print(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
