"""Unbalanced charge of a full-scale pulse, term by term, with every parameter from block runs."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from bucbal.charge import C_DOUBLE_LAYER, R_FARADAIC, WaveformError, crossings, integrate, need, pulse_charges, pulses, read_waveforms
from bucbal.noise import NoiseError, estimate
from bucbal.terms import TermError, at, edge_times

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "bench" / "model"
BOLTZMANN = 1.380649e-23

# Pulse timing of the logic (4 us cycles)
PHASE = 32e-6
SAMPLE_BEFORE_END = 2e-6  # sample opens half a clock before phase 1 ends
HOLD_TO_PHASE2 = 6e-6  # sample edge to the phase-2 make
CAL_HOLD_TO_INTEGRATE = 34e-6  # calibration: sample edge (cycle 7.5) to the integrate window (cycle 16)

# Phase-1 run: points taken just before an edge, and the make's end
BEFORE = 20e-9
SETTLED = 1e-6
PEDESTAL_SETTLED = 0.5e-6
GAP_SETTLED = 3.5e-6
# EA is read this long after the phase-2 make, once its pad has settled
PHASE2_SETTLED = 2.5e-6
# EA's ramp at the sample edge is taken over this long before it, well clear of the make's settling
RAMP_WINDOW = 10e-6

# HOLD's capacitance is read well below the zero resistor's corner with the hold capacitor
HOLD_FREQUENCY = 1e3

TRIM_CODES = list(range(-15, 16))
MONTECARLO_COPIES = 20
# Each comparator copy costs about 3 s of CPU, and its offset (about 0.05 pC rms as charge on C_int) lies far
# from the trim step's decision edges, so ten copies serve.
COMPARATOR_COPIES = 10


class ModelError(ValueError):
    """A block run whose output cannot give a parameter."""


@dataclass
class Parameters:
    temperature: float  # K
    vdd: float
    # phase-1 block run
    sampled: float  # sink current at the sample edge, A
    hold: float  # HOLD at the sample edge, V
    pedestal: float  # HOLD step at the sample edge, V
    snk_sampled: float  # SNK at the sample edge, V
    src_acquire: float  # SRC before the make, V
    src_sampled: float  # SRC at the sample edge, V
    src_slope: float  # SRC ramp in phase 1, V/s
    ea_slope: float  # EA ramp just before the sample edge, V/s
    make: float  # source charge lost into SNK while SOURCE_TO_SINK opens, C (negative)
    ea_phase1: float  # EA at the sample edge, V
    snk_gap: float  # SNK in the gap, V
    ea_phase2: float  # EA averaged over phase 2, V
    length1: float  # phase-1 switch time less PHASE, s
    length2: float  # phase-2 switch time less PHASE, s
    # node block run
    gm: float  # sink gm_eff at the sampled current, S
    sink_vref: float  # sink current with SNK at VREF, A
    sink_sampled: float  # sink current with SNK at its sampling level, A
    source_conductance: float  # source DAC output conductance, S
    c_src: float
    c_hold: float
    c_int: float
    c_ea: float
    c_drain: float
    phase2_current: float  # current out of EA in phase 2 with HOLD at its sample, A
    drain_gap: float
    drain_phase2: float
    leak: float  # current drawn from HOLD while held, A (positive lowers HOLD)
    trim: dict  # extra phase-2 current drawn from EA at each trim code, A
    # comparator bench
    offset: float  # comparator input offset against VREF, V


# Terms, each the charge that it adds to one pulse (phase 1 positive)

def injection(p):
    """Sample-switch pedestal through the held sink: Q = -gm_eff * dV_ped * T."""
    return -p.gm * p.pedestal * PHASE


def droop_charge(gm, leak, c_hold, hold_to_start, length):
    """HOLD drifting down at I_leak / C_hold from the sample edge: Q = gm * (I_leak / C_hold) * (T t0 + T^2 / 2),
    for a window of length T that starts t0 after the sample edge."""
    return gm * leak / c_hold * (length * hold_to_start + length**2 / 2)


def droop(p):
    """Droop over phase 2, which starts 6 us after the sample edge."""
    return droop_charge(p.gm, p.leak, p.c_hold, HOLD_TO_PHASE2, PHASE)


def finite_gain(p):
    """The OTA's finite gain leaves SNK off VREF when the sink samples: Q = -(I(VREF) - I(V_SNK,s)) * T."""
    return -(p.sink_vref - p.sink_sampled) * PHASE


def sink_phase2(p):
    """Current out of EA through the phase-2 stack against the sink's current at VREF: Q = -(I_EA - I(VREF)) * T."""
    return -(p.phase2_current - p.sink_vref) * PHASE


def kt_over_c(p):
    """Sampled noise on the hold capacitor, rms: Q = gm_eff * sqrt(kT / C_hold) * T."""
    return p.gm * np.sqrt(BOLTZMANN * p.temperature / p.c_hold) * PHASE


def source_drift(p):
    """Source current falling as SRC ramps in phase 1, against the current sampled at t_s:
    Q = g_src * dV/dt * (t_s T - T^2 / 2), with the ramp dV/dt of the double layer."""
    t_sample = PHASE - SAMPLE_BEFORE_END
    return p.source_conductance * p.src_slope * (t_sample * PHASE - PHASE**2 / 2)


def src_node(p):
    """SRC's charge from acquire to the end of phase 1, which never reaches the electrode: Q = -C_SRC * dV_SRC."""
    end = p.src_sampled + p.src_slope * SAMPLE_BEFORE_END
    return -p.c_src * (end - p.src_acquire)


def make_loss(p):
    """Source charge that flows into SNK for as long as SOURCE_TO_SINK stays closed after the phase-1 make."""
    return p.make


def ramp(p):
    """The sink samples the electrode current, which falls short of the source's by what charges SRC and EA
    (with its pad) as they ramp with the double layer, so phase 2 returns that much less:
    Q = (C_SRC + C_EA) * dV/dt * T, with the ramp of EA, which SRC follows through the closed switch.

    EA's pad charges and discharges through the electrode at every phase edge as well, but EA starts and ends
    the pulse at VREF, so those edges add nothing to the net charge."""
    return (p.c_src + p.c_ea) * p.ea_slope * PHASE


def drain(p):
    """The stack's drain node, at VDDA less the dump switch's drop in the gap, discharges onto EA at the
    phase-2 make: Q = C_DRAIN * (V_D,gap - V_D,2)."""
    return p.c_drain * (p.drain_gap - p.drain_phase2)


def skew(p):
    """Phase-1 against phase-2 switch time: Q = I_s * (T_1 - T_2)."""
    return p.sampled * (p.length1 - p.length2)


def trim_charge(p, code):
    """Charge of a trim code over phase 2: Q = -I_trim(code) * T, positive codes adding sink current."""
    if code not in p.trim:
        raise ModelError(f"no trim current for code {code}")
    return -p.trim[code] * PHASE


def comparator_charge(p):
    """The comparator's offset as a charge on C_int: Q = C_int * V_off."""
    return p.c_int * p.offset


TERMS = [
    ("injection", injection, "sample-switch pedestal"),
    ("droop", droop, "HOLD droop from leakage"),
    ("finite_gain", finite_gain, "SNK off VREF at sampling, finite OTA gain"),
    ("sink_phase2", sink_phase2, "phase-2 path current against the sink at VREF"),
    ("make", make_loss, "phase-1 make, source charge into SNK"),
    ("src", src_node, "SRC node over phase 1"),
    ("drift", source_drift, "source current against SRC in phase 1"),
    ("ramp", ramp, "SRC and EA pad charging under the phase-1 ramp"),
    ("drain", drain, "stack drain onto EA"),
    ("skew", skew, "phase-1 against phase-2 switch time"),
]


def terms(p):
    return {name: function(p) for name, function, _ in TERMS}


def untrimmed(p):
    """Net charge of a full-scale pulse at trim 0: the sum of the terms."""
    return sum(terms(p).values())


def calibration_seen(p):
    """What calibration integrates with the trim off: the pedestal and the droop up to and over its window.
    SNK sits at VREF in both the sample and the window, and the electrode is out of the bridge."""
    return injection(p) + droop_charge(p.gm, p.leak, p.c_hold, CAL_HOLD_TO_INTEGRATE, PHASE)


def search(p, seen=None):
    """The SAR of the logic: the sign with the trim off, then each magnitude bit kept while the comparator
    still agrees with the sign. The comparator reads high when the integrated charge exceeds C_int * V_off."""
    seen = calibration_seen(p) if seen is None else seen
    threshold = comparator_charge(p)

    def high(code):
        return seen + trim_charge(p, code) > threshold

    adding = high(0)
    magnitude = 0
    for bit in (8, 4, 2, 1):
        trial = magnitude | bit
        if high(trial if adding else -trial) == adding:
            magnitude = trial
    return magnitude if adding else -magnitude


def calibrated(p):
    """Net charge of a full-scale pulse at the trim that the search finds."""
    return untrimmed(p) + trim_charge(p, search(p))


def range_share(p):
    """Untrimmed charge as a share of the half range that trims -15 and +15 span about their centre, in %."""
    removing = untrimmed(p) + trim_charge(p, -15)
    adding = untrimmed(p) + trim_charge(p, 15)
    half = abs(removing - adding) / 2
    if half <= 0:
        raise ModelError("the trim spans no range")
    return abs(removing + adding) / 2 / half * 100


# Block runs

ERROR = re.compile(r"^(?:Error|ERROR)\b|[Ss]ingular matrix|[Tt]imestep too small|no such vector|doAnalyses|simulation\(s\) aborted",
                   re.MULTILINE)


def deck_text(name, header, netlist, params=()):
    """A deck of bench/model (or another bench) for this run: the run's models and cells in place of the deck's own."""
    path = ROOT / name
    if not path.is_file():
        raise ModelError(f"{path}: no such deck")
    lines = path.read_text().splitlines()
    body = []
    for line in lines[1:]:
        if re.match(r"(?i)^\.include\s+circuit/", line):
            continue
        body.append(re.sub(r"(?i)^\.include\s+(bench/\S+)", lambda match: f".include {ROOT / match[1]}", line))
    extra = [f".param {key}={value}" for key, value in params]
    end = max(index for index, line in enumerate(body) if line.strip().lower() == ".end")
    return "\n".join([f"model run of {name}", f".include {header}", f".include {netlist}", *body[:end], *extra, ".end", ""])


def run_deck(deck):
    """Run a deck that is written already, in its own folder; the log is returned. A failed run raises."""
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True, timeout=1800)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{deck}: ngspice took more than 30 minutes") from None
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    if done.returncode != 0:
        raise ModelError(f"{deck}: ngspice ended with code {done.returncode}")
    if found := ERROR.search(log):
        raise ModelError(f"{deck}: ngspice printed {found[0]!r}; see {deck.with_suffix('.log').name}")
    return log


def simulate(name, folder, header, netlist, params=()):
    """Run one of the project's decks in folder with the run's models and cells; the log is returned."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{Path(name).stem}.spice"
    deck.write_text(deck_text(name, header, netlist, params))
    return run_deck(deck)


def one_edge(time, value, rising, what):
    try:
        return float(edge_times(time, value, rising, 1)[0])
    except TermError as error:
        raise ModelError(f"{what}: {error}") from None


PHASE1_SIGNALS = ["time", "i_el", "v_dl", "v_ea", "v_src", "v_snk", "v_hold", "m_p1", "m_sample", "m_p2", "g_a_to_sink_b", "d_p1", "d_p2"]


def electrode_charge(time, layer, start, stop):
    """Charge through the electrode from start to stop, from the double layer's state:
    Q = C_dl * (V_dl(stop) - V_dl(start)) + integral of V_dl / R_F.

    We take charge from the state, because at each phase edge the pads charge through the series resistor
    within a few time points, and its current summed over them misses by a few hundredths of a pC an edge."""
    return C_DOUBLE_LAYER * (at(time, layer, stop) - at(time, layer, start)) + integrate(time, layer / R_FARADAIC, start, stop)


def phase1_edges(wave):
    need(wave, *PHASE1_SIGNALS)
    time = wave["time"]
    make = one_edge(time, wave["m_p1"], True, "SOURCE_TO_A")
    sample = one_edge(time, wave["m_sample"], False, "SAMPLE")
    end = one_edge(time, wave["m_p1"], False, "SOURCE_TO_A")
    phase2 = one_edge(time, wave["m_p2"], True, "SUPPLY_TO_B")
    if not make + SETTLED < sample - BEFORE < end < end + GAP_SETTLED < phase2:
        raise ModelError("the make, sample, phase-1 and phase-2 edges are out of order")
    if time[-1] < phase2 + PHASE2_SETTLED:
        raise ModelError("the run stops before EA has settled in phase 2")
    return make, sample, end, phase2


def phase1_lengths(wave):
    """Switch times of the two phases less their drives', from the half-swing of each switch's gate:
    SOURCE_TO_A, whose edges the make is taken from, and A_TO_SINK, a PMOS switch on while its gate is low."""
    need(wave, *PHASE1_SIGNALS)
    time = wave["time"]
    drive1 = one_edge(time, wave["d_p1"], False, "phase-1 drive") - one_edge(time, wave["d_p1"], True, "phase-1 drive")
    drive2 = one_edge(time, wave["d_p2"], False, "phase-2 drive") - one_edge(time, wave["d_p2"], True, "phase-2 drive")
    phase1 = one_edge(time, wave["m_p1"], False, "SOURCE_TO_A") - one_edge(time, wave["m_p1"], True, "SOURCE_TO_A")
    phase2 = (one_edge(time, wave["g_a_to_sink_b"], True, "A_TO_SINK_B")
              - one_edge(time, wave["g_a_to_sink_b"], False, "A_TO_SINK_B"))
    if not (drive1 > 0 and drive2 > 0 and phase1 > 0 and phase2 > 0):
        raise ModelError("a phase's switch or drive closes after it opens")
    return {"length1": phase1 - drive1, "length2": phase2 - drive2}


def phase1_levels(wave):
    """Sampled current, the HOLD, SNK and SRC levels at the sample edge, SNK in the gap and EA in phase 2,
    which the node run is set to."""
    make, sample, end, phase2 = phase1_edges(wave)
    time, before = wave["time"], sample - BEFORE
    sampled = at(time, wave["i_el"], before)
    # EA falls with the double layer through phase 2; its mean lies at the phase's middle
    ea_read = at(time, wave["v_ea"], phase2 + PHASE2_SETTLED)
    return {
        "snk_gap": at(time, wave["v_snk"], end + GAP_SETTLED),
        "ea_phase2": ea_read + sampled * (PHASE2_SETTLED - PHASE / 2) / C_DOUBLE_LAYER,
        "sampled": sampled,
        "hold": at(time, wave["v_hold"], before),
        "snk_sampled": at(time, wave["v_snk"], before),
        "src_sampled": at(time, wave["v_src"], before),
    }


def phase1_figures(wave, c_src, c_ea, source_conductance):
    """Pedestal, SRC's ramp, the charge lost at the phase-1 make and the switch times, from the phase-1 block run."""
    make, sample, _, _ = phase1_edges(wave)
    time, src, ea = wave["time"], wave["v_src"], wave["v_ea"]
    figures = phase1_levels(wave)
    steady, before = make + SETTLED, sample - BEFORE
    src_acquire, src_steady = at(time, src, make - BEFORE), at(time, src, steady)
    slope = (figures["src_sampled"] - src_steady) / (before - steady)
    ea_slope = (at(time, ea, before) - at(time, ea, before - RAMP_WINDOW)) / RAMP_WINDOW

    # source charge in the make's first microsecond that reaches neither the electrode nor SRC and EA
    extra_source = source_conductance * integrate(time, figures["src_sampled"] - src, make, steady)
    lost = electrode_charge(time, wave["v_dl"], make, steady) - figures["sampled"] * (steady - make) - extra_source
    lost += c_src * (src_steady - src_acquire) + c_ea * (at(time, ea, steady) - at(time, ea, make - BEFORE))
    # the sampled current already lacks the ramp's charging current, which the ramp term counts
    lost -= (c_src + c_ea) * ea_slope * SETTLED
    figures.update({
        "pedestal": at(time, wave["v_hold"], sample + PEDESTAL_SETTLED) - figures["hold"],
        "src_acquire": src_acquire,
        "src_slope": slope,
        "ea_slope": ea_slope,
        "make": lost,
        "ea_phase1": at(time, ea, before),
        **phase1_lengths(wave),
    })
    return figures


NODE_LINE = re.compile(r"^model_nodes\s+(.*)$", re.MULTILINE)
TRIM_LINE = re.compile(r"^model_trim\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)
NODE_NAMES = ["i_sink", "i_src", "i_sink_up", "i_sink_vref", "i_src_up", "y_src", "y_hold", "y_int", "y_ea",
              "i_snk_gap", "drain_gap", "i_ea", "i_snk_phase2", "drain_phase2", "y_ea_drain"]


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{what} is not a number: {text!r}") from None
    if not np.isfinite(value):
        raise ModelError(f"{what} is not finite")
    return value


def node_figures(log, hold_step=1e-3, src_step=0.2, frequency=1e5, hold_frequency=HOLD_FREQUENCY):
    """Currents, voltages and capacitances from the node block run's log."""
    values = {}
    for line in NODE_LINE.findall(log):
        words = line.split()
        if len(words) % 2:
            raise ModelError(f"garbled line: model_nodes {line}")
        for name, text in zip(words[::2], words[1::2]):
            if name in values:
                raise ModelError(f"{name} printed twice")
            values[name] = number(text, name)
    missing = [name for name in NODE_NAMES if name not in values]
    if missing:
        raise ModelError(f"the node run printed no {', '.join(missing)}")
    # With SNK held, EA and SNK's source share what the sink and the trim draw; EA alone gives it with SNK free.
    phase2 = -values["i_ea"] - values["i_snk_phase2"]
    trim = {}
    for code, from_ea, from_snk in TRIM_LINE.findall(log):
        drawn = -number(from_ea, f"EA current at trim {code}") - number(from_snk, f"SNK current at trim {code}")
        trim[int(number(code, "trim code"))] = drawn - phase2
    if sorted(trim) != TRIM_CODES:
        raise ModelError(f"the node run printed {len(trim)} trim codes, not {len(TRIM_CODES)}")
    omega = 2 * np.pi * frequency
    sink = -values["i_sink"]
    if not 1e-6 < sink < 1e-3:
        raise ModelError(f"the sink draws {sink * 1e6:.3g} uA at its sampling level, not a full-scale current")
    figures = {
        "sink_sampled": sink,
        "gm": (-values["i_sink_up"] - sink) / hold_step,
        "sink_vref": -values["i_sink_vref"],
        "source_current": values["i_src"],
        "source_conductance": (values["i_src"] - values["i_src_up"]) / src_step,
        "c_src": -values["y_src"] / omega,
        "c_hold": -values["y_hold"] / (2 * np.pi * hold_frequency),
        "c_int": -values["y_int"] / omega,
        "c_ea": -values["y_ea"] / omega,
        "c_drain": (values["y_ea"] - values["y_ea_drain"]) / omega,
        "phase2_current": phase2,
        "drain_gap": values["drain_gap"],
        "drain_phase2": values["drain_phase2"],
        "trim": trim,
    }
    # The stack's lower device gives about 1 uA for each mV that SNK is held off its own level.
    if abs(values["i_snk_gap"]) > 5e-6:
        raise ModelError(f"SNK held at its gap level takes {values['i_snk_gap'] * 1e9:.3g} nA in the gap, so the level is not the stack's")
    for name in ("gm", "c_src", "c_hold", "c_int", "c_ea", "c_drain"):
        if not figures[name] > 0:
            raise ModelError(f"{name} from the node run is {figures[name]:.3g}, not positive")
    return figures


LEAK_LINE = re.compile(r"^model_leak i_hold\s+(\S+)\s*$", re.MULTILINE)


def leak_figure(log):
    """Current drawn from HOLD while it holds, positive when it lowers HOLD."""
    found = LEAK_LINE.findall(log)
    if len(found) != 1:
        raise ModelError(f"the leakage run printed its current {len(found)} times, not once")
    return -number(found[0], "HOLD leakage")


OFFSET_LINE = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$", re.MULTILINE)


def offset_figure(log):
    found = OFFSET_LINE.findall(log)
    if len(found) != 1:
        raise ModelError(f"the comparator run printed offset_mv {len(found)} times, not once")
    return number(found[0], "offset_mv") * 1e-3


def block_parameters(folder, header, netlist, temperature, vdd, pad_capacitance=1e-12):
    """Every parameter of the model from the block runs of one corner."""
    pad = (("pad", f"{pad_capacitance:g}"),)
    offset = offset_figure(simulate("bench/comparator.spice", folder, header, netlist))
    wave = read_run("bench/model/phase1.spice", folder, header, netlist, "phase1.txt", pad)
    levels = phase1_levels(wave)
    settings = (("v_hold", levels["hold"]), ("v_snk", levels["snk_sampled"]), ("v_snk_gap", levels["snk_gap"]),
                ("v_src", levels["src_sampled"]), ("v_ea2", levels["ea_phase2"]))
    nodes = node_figures(simulate("bench/model/nodes.spice", folder, header, netlist,
                                  pad + tuple((name, f"{value:.9g}") for name, value in settings)))
    held = (("v_hold", f"{levels['hold']:.9g}"), ("v_snk_gap", f"{levels['snk_gap']:.9g}"))
    leak = leak_figure(simulate("bench/model/leak.spice", folder, header, netlist, held))
    phase1 = phase1_figures(wave, nodes["c_src"], nodes["c_ea"], nodes["source_conductance"])
    source_current = nodes.pop("source_current")
    return Parameters(temperature=temperature, vdd=vdd, **phase1, **nodes, offset=offset, leak=leak), source_current


def read_run(name, folder, header, netlist, output, params=()):
    simulate(name, folder, header, netlist, params)
    try:
        return read_waveforms(folder / output)
    except WaveformError as error:
        raise ModelError(str(error)) from None


def transistor_pulse(folder, header, netlist, trim_code, pad_capacitance=1e-12):
    """Net charge of the fixed-trim pulse on transistors, from the double layer, and the series resistor's
    figure less it."""
    wave = read_run("bench/model/pulse.spice", folder, header, netlist, "pulse.txt",
                    (("trim_code", str(trim_code)), ("pad", f"{pad_capacitance:g}")))
    return pulse_figures(wave)


def pulse_figures(wave):
    found = pulses(wave)
    if len(found) != 1:
        raise ModelError(f"the transistor run holds {len(found)} pulses, not one")
    series, _, check = pulse_charges(wave, found[0])
    return series - check, check


# Monte Carlo

# Phase-1 figures that each copy of the phase-1 block run gives
COPY_FIGURES = ["sampled", "pedestal", "make", "src_acquire", "src_sampled", "src_slope", "ea_slope", "length1", "length2"]


def copy_header(text, seed):
    """The run's header with the kit's mismatch switched on and a seed of the copy's own."""
    text, switched = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text)
    if switched != 1:
        raise ModelError(f"the run's header sets MC_MM_SWITCH=0 {switched} times, not once")
    text, seeded = re.subn(r"(?im)^(\.options?\b.*\bseed\s*=\s*)\d+", rf"\g<1>{seed}", text)
    if seeded != 1:
        raise ModelError(f"the run's header sets a seed {seeded} times, not once")
    return text


def run_copies(folder, header, netlist, copies, base, pad_capacitance=1e-12):
    """Phase-1 figures of copies of the phase-1 block run, each with the kit's mismatch and its own seed (1 to
    copies). Node capacitances and the source's conductance are those of the run without mismatch."""
    text = Path(header).read_text()
    pad = (("pad", f"{pad_capacitance:g}"),)
    found = []
    for seed in range(1, copies + 1):
        place = folder / f"copy{seed:02d}"
        place.mkdir(parents=True, exist_ok=True)
        (place / "header.spice").write_text(copy_header(text, seed))
        wave = read_run("bench/model/phase1.spice", place, place / "header.spice", netlist, "phase1.txt", pad)
        figures = phase1_figures(wave, base.c_src, base.c_ea, base.source_conductance)
        found.append({name: figures[name] for name in COPY_FIGURES})
    return found


def copy_parameters(base, figures, centre=None):
    """The model's parameters with one copy's phase-1 figures. With centre (the copies' mean) the figures
    move the run's own ones by their distance from it. The source's conductance follows its current."""
    moved = {name: figures[name] - centre[name] + getattr(base, name) if centre else figures[name] for name in COPY_FIGURES}
    return replace(base, **moved, source_conductance=base.source_conductance * moved["sampled"] / base.sampled)


MISMATCH_LINE = re.compile(r"^model_mismatch\s+(\S+)\s+(\S+)\s+(.*)$", re.MULTILINE)


def mismatch_samples(log, copies, comparators):
    """Per copy: the trim current at every code (from its bits), and the comparator offset of each comparator copy."""
    rows = {}
    for kind, key, rest in MISMATCH_LINE.findall(log):
        values = [number(text, f"{kind} {key}") for text in rest.split()]
        count = comparators if kind == "comparator" else copies
        if len(values) != count:
            raise ModelError(f"{kind} {key}: {len(values)} copies, not {count}")
        if (kind, key) in rows:
            raise ModelError(f"{kind} {key} printed twice")
        rows[(kind, key)] = np.array(values)
    need_keys = [("comparator", "offset"), ("trim", "0")] + [("trim", str(code)) for code in TRIM_BITS]
    missing = [f"{kind} {key}" for kind, key in need_keys if (kind, key) not in rows]
    if missing:
        raise ModelError(f"the mismatch run printed no {', '.join(missing[:3])}")
    zero = rows[("trim", "0")]
    bits = {code: rows[("trim", str(code))] - zero for code in TRIM_BITS}
    trim = np.zeros((copies, len(TRIM_CODES)))
    for column, code in enumerate(TRIM_CODES):
        sign = 1 if code > 0 else -1
        for bit in (1, 2, 4, 8):
            if abs(code) & bit:
                trim[:, column] += bits[sign * bit]
    return {"trim": trim, "offset": rows[("comparator", "offset")]}


def draw(groups, count, seed):
    """count draws of each group of parameters from the normal distribution that its copies span (rows are
    copies). Groups come from different devices, so each is drawn apart from the others."""
    generator = np.random.default_rng(seed)
    drawn = []
    for group in groups:
        group = np.asarray(group, dtype=float)
        copies = len(group)
        if group.ndim != 2 or copies < 3:
            raise ModelError(f"{copies} copies are too few for a spread")
        mean = group.mean(axis=0)
        weights = generator.standard_normal((count, copies)) / np.sqrt(copies - 1)
        drawn.append(mean + weights @ (group - mean))
    return drawn


def montecarlo(base, copies, samples, count, seed, noise_rms=0.0, limit=10e-12, range_limit=80.0):
    """Calibrated and untrimmed charge of count samples, and the share that meets every charge row. The phase-1
    figures are drawn from the copies of the phase-1 block run and centred on the run's own, and the trim
    currents and comparator offsets from their own copies."""
    if not copies:
        raise ModelError("no copies of the phase-1 block run")
    phase1 = np.array([[figures[name] for name in COPY_FIGURES] for figures in copies])
    drawn, trims, offsets = draw([phase1, samples["trim"], samples["offset"][:, None]], count, seed)
    centre = dict(zip(COPY_FIGURES, phase1.mean(axis=0)))
    generator = np.random.default_rng(seed + 1)
    noise = generator.standard_normal(count) * noise_rms
    results = []
    for index in range(count):
        p = copy_parameters(base, dict(zip(COPY_FIGURES, drawn[index])), centre)
        p = replace(p, offset=base.offset + offsets[index, 0] - samples["offset"].mean(),
                    trim={code: float(trims[index, column]) for column, code in enumerate(TRIM_CODES)})
        results.append((untrimmed(p), calibrated(p) + noise[index], range_share(p), search(p)))
    results = np.array(results)
    meets = (np.abs(results[:, 1]) <= limit) & (results[:, 2] <= range_limit)
    return results, float(np.mean(meets) * 100)


def spread(values):
    """Least, largest and standard deviation of a set of charges."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise ModelError("a spread needs two values at least")
    return float(values.min()), float(values.max()), float(values.std(ddof=1))


TRIM_BITS = [1, 2, 4, 8, -1, -2, -4, -8]


def mismatch_decks(copies, comparators):
    """Two decks of copies, each drawing its own mismatch: bias and trim DAC at their operating points, and bias and
    comparator through the strobed search of the comparator bench."""
    supplies = ["vvdda vdda 0 {vdd}", "vvddl vddl 0 {vddl}", "vvref vref_source 0 1.6", "rvref vref_source vref 10k",
                "vhigh high 0 {vdd}"]

    def bias(count):
        return [line for k in range(count) for line in (
            f"iibias{k} vdda ibias{k} 1u", f"ribias{k} vdda ibias{k} 1g",
            f"xbias{k} vdda 0 ibias{k} iota{k} isink{k} isource{k} itrim{k} icomp{k} istack{k} itimer{k} bucbal_bias",
            f"rota{k} vdda iota{k} 1meg", f"rsinkbias{k} vdda isink{k} 1meg", f"rstack{k} vdda istack{k} 1meg",
            f"rtimer{k} vdda itimer{k} 1meg", f"rsource{k} vdda isource{k} 1meg")]

    # trim: the code is set bit by bit, and a code's current is the sum of its bits'
    dc = ["model mismatch: trim DAC copies", *supplies, "vsnk snk 0 {v_snk}",
          "vmag0 mag0 0 0", "vmag1 mag1 0 0", "vmag2 mag2 0 0", "vmag3 mag3 0 0",
          "vmag0_b mag0_b 0 {vdd}", "vmag1_b mag1_b 0 {vdd}", "vmag2_b mag2_b 0 {vdd}", "vmag3_b mag3_b 0 {vdd}",
          "vadd add 0 0", "vadd_b add_b 0 {vdd}", "vremove remove 0 0", "vremove_b remove_b 0 {vdd}", *bias(copies)]
    for k in range(copies):
        dc += [f"rcomp{k} vdda icomp{k} 1meg", f"vsnk{k} snk snk{k} 0",
               f"xtrim{k} vdda 0 itrim{k} snk{k} mag0 mag1 mag2 mag3 mag0_b mag1_b mag2_b mag3_b add add_b remove remove_b bucbal_trim_dac"]
    dc += [".csparam high_v={vdd}", ".control", "set num_threads=1", "set numdgt=10", "option reltol=1e-6 abstol=1e-15", "op",
           "echo \"model_mismatch trim 0 " + " ".join(f"$&i(vsnk{k})" for k in range(copies)) + "\""]
    for code in TRIM_BITS:
        bit = abs(code).bit_length() - 1
        dc += [f"alter vmag{b} dc = {'$&high_v' if b == bit else '0'}" for b in range(4)]
        dc += [f"alter vmag{b}_b dc = {'0' if b == bit else '$&high_v'}" for b in range(4)]
        dc += [f"alter vadd dc = {'$&high_v' if code > 0 else '0'}", f"alter vadd_b dc = {'0' if code > 0 else '$&high_v'}",
               f"alter vremove dc = {'$&high_v' if code < 0 else '0'}", f"alter vremove_b dc = {'0' if code < 0 else '$&high_v'}",
               "op", f"echo \"model_mismatch trim {code} " + " ".join(f"$&i(vsnk{k})" for k in range(copies)) + "\""]
    dc += [".endc"]

    # comparators: eight halvings from 64 mV, each copy on its own input, as in the comparator bench
    comparator = ["model mismatch: comparator copies", *supplies, "von on 0 {vdd}", "von_b on_b 0 0",
                  "vstrobe strobe_drive 0 pwl(0 0 1u 0 1.002u {vdd})", "rstrobe strobe_drive strobe 200",
                  "vstrobe_b strobe_b_drive 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)", "rstrobe_b strobe_b_drive strobe_b 200", *bias(comparators)]
    for k in range(comparators):
        comparator += [f"rtrim{k} vdda itrim{k} 1meg",
                       f"vinp{k} inp_source{k} vref 0", f"rinp{k} inp_source{k} inp{k} 1k", f"cint{k} inp{k} 0 20p",
                       f"xcomp{k} vdda 0 inp{k} vref icomp{k} on on_b strobe strobe_b out{k} bucbal_comparator",
                       f"xdown{k} vddl 0 out{k} out_l{k} bucbal_level_down", f"cout{k} out_l{k} 0 5f"]
    comparator += [".csparam vddl_v={vddl}", ".control", "set num_threads=1", "set numdgt=10"]
    comparator += [f"let low{k} = -0.064" for k in range(comparators)] + [f"let high{k} = 0.064" for k in range(comparators)]
    comparator += ["repeat 8"]
    for k in range(comparators):
        comparator += [f"  let trial{k} = (low{k} + high{k})/2", f"  alter vinp{k} dc = trial{k}"]
    comparator += ["  tran 2n 2u 0 20n"]
    for k in range(comparators):
        comparator += [f"  meas tran decided{k} find v(out_l{k}) at=1.9u", f"  if decided{k} gt (vddl_v/2)",
                       f"    let high{k} = trial{k}", "  else", f"    let low{k} = trial{k}", "  end"]
    comparator += ["end"]
    comparator += [f"let offset{k} = (low{k} + high{k})/2" for k in range(comparators)]
    comparator += ["echo \"model_mismatch comparator offset " + " ".join(f"$&offset{k}" for k in range(comparators)) + "\"", ".endc"]
    return {"dc": "\n".join(dc), "comparator": "\n".join(comparator)}


def run_mismatch(folder, header, netlist, copies, comparators, base):
    """Mismatch samples of the trim DAC and the comparator, with the kit's mismatch switched on. The copies draw
    from the run's own seed, which signoff fixes at 1 for a run without mismatch samples."""
    folder.mkdir(parents=True, exist_ok=True)
    log = ""
    for name, text in mismatch_decks(copies, comparators).items():
        title, rest = text.split("\n", 1)
        deck = folder / f"{name}.spice"
        deck.write_text("\n".join([title, f".include {header}", ".param MC_MM_SWITCH=1", f".include {netlist}", rest,
                                   f".param v_snk={base.snk_gap:.9g}", ".end", ""]))
        log += run_deck(deck)
    return mismatch_samples(log, copies, comparators)


# Report

def table(p, figures):
    out = [f"{'term':<14}{'pC':>10}  what"]
    for name, function, about in TERMS:
        out.append(f"{name:<14}{function(p) * 1e12:>10.3f}  {about}")
    out.append(f"{'untrimmed':<14}{untrimmed(p) * 1e12:>10.3f}  sum of the terms")
    for name, value in figures:
        out.append(f"{name}: {value}")
    return "\n".join(out)


def at_point(point, corner, vdd):
    """Whether this run is at a corner:vdd point of the command line ("none" is at no point)."""
    place, _, level = point.partition(":")
    return corner == place and (not level or abs(vdd - float(level)) < 1e-6)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--compare-at", default="tt_5v00_27c:5.0", help="corner:vdd at which the transistor pulse runs")
    parser.add_argument("--trim", type=int, default=-3, help="fixed trim of the transistor pulse")
    parser.add_argument("--montecarlo-at", default="tt_5v00_27c:4.5", help="corner:vdd at which the Monte Carlo runs")
    parser.add_argument("--samples", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--copies", type=int, default=MONTECARLO_COPIES, help="mismatch copies of each block run")
    parser.add_argument("--pad", type=float, default=1e-12, help="pad capacitance of each contact, F")
    parser.add_argument("--distribution", help="write the Monte Carlo samples to this file")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except KeyError as missing:
        print(f"model: {missing} is not set; run through signoff", file=sys.stderr)
        return 1
    try:
        p, source_current = block_parameters(folder / "blocks", header, netlist, temperature, vdd, args.pad)
        figures = [("sampled current", f"{p.sampled * 1e6:.4f} uA (source DAC alone at that SRC: {source_current * 1e6:.4f} uA)"),
                   ("gm_eff", f"{p.gm * 1e6:.2f} uS"), ("pedestal", f"{p.pedestal * 1e3:.4f} mV"),
                   ("C_hold, C_SRC, C_EA, C_DRAIN, C_int", f"{p.c_hold * 1e12:.3f}, {p.c_src * 1e12:.3f}, {p.c_ea * 1e12:.3f}, "
                    f"{p.c_drain * 1e12:.4f}, {p.c_int * 1e12:.2f} pF"),
                   ("HOLD leakage", f"{p.leak * 1e15:.2f} fA"), ("comparator offset", f"{p.offset * 1e3:.3f} mV"),
                   ("kT/C on the hold capacitor", f"{kt_over_c(p) * 1e12:.4f} pC rms"),
                   ("trim step at +1 and -1", f"{trim_charge(p, 1) * 1e12:.3f}, {trim_charge(p, -1) * 1e12:.3f} pC"),
                   ("calibration sees", f"{calibration_seen(p) * 1e12:.3f} pC, comparator offset as charge "
                    f"{comparator_charge(p) * 1e12:.3f} pC"),
                   ("trim found by the search", f"{search(p)}")]
        print(table(p, figures))
        print(f"q_untrimmed_pc = {untrimmed(p) * 1e12:.6g}")
        print(f"q_calibrated_pc = {calibrated(p) * 1e12:.6g}")
        print(f"untrimmed_pct_of_range = {range_share(p):.6g}")

        noise = estimate(header, netlist, folder / "noise")
        noise_rms = noise["q_noise_rms_pc"] * 1e-12
        print("charge noise: estimate from .noise, since ngspice has no periodic noise analysis")
        for name, value in noise.items():
            if name != "q_noise_rms_pc":
                print(f"noise {name}: {value:.6g}")
        print(f"q_noise_rms_pc = {noise['q_noise_rms_pc']:.6g}")

        if at_point(args.compare_at, corner, vdd):
            measured, check = transistor_pulse(folder / "pulse", header, netlist, args.trim, args.pad)
            predicted = untrimmed(p) + trim_charge(p, args.trim)
            print(f"transistor pulse at trim {args.trim}: {measured * 1e12:.4f} pC from the double layer "
                  f"(series resistor {(measured + check) * 1e12:.4f} pC)")
            print(f"model at trim {args.trim}: {predicted * 1e12:.4f} pC")
            print(f"q_error_pc = {(predicted - measured) * 1e12:.6g}")

        if at_point(args.montecarlo_at, corner, vdd):
            copies = run_copies(folder / "copies", header, netlist, args.copies, p, args.pad)
            own = [untrimmed(copy_parameters(p, figures)) for figures in copies]
            print(f"untrimmed charge of the {args.copies} copies of the phase-1 block run: "
                  + " ".join(f"{value * 1e12:.3f}" for value in own) + " pC")
            low, high, sigma = spread(own)
            print(f"copies_untrimmed_min_pc = {low * 1e12:.6g}")
            print(f"copies_untrimmed_max_pc = {high * 1e12:.6g}")
            print(f"copies_untrimmed_sigma_pc = {sigma * 1e12:.6g}")

            samples = run_mismatch(folder / "mismatch", header, netlist, args.copies, COMPARATOR_COPIES, p)
            results, share = montecarlo(p, copies, samples, args.samples, args.seed, noise_rms)
            if args.distribution:
                np.savetxt(args.distribution, results * np.array([1e12, 1e12, 1, 1]), fmt="%.6g",
                           header="untrimmed_pc calibrated_pc untrimmed_pct_of_range trim")
            low, high, sigma = spread(results[:, 0])
            print(f"Monte Carlo: {args.samples} samples from {args.copies} copies of the phase-1 block run and the trim DAC "
                  f"and {COMPARATOR_COPIES} of the comparator, seed {args.seed}; "
                  f"calibrated {results[:, 1].min() * 1e12:.3f} to {results[:, 1].max() * 1e12:.3f} pC, "
                  f"trims {int(results[:, 3].min())} to {int(results[:, 3].max())}")
            print(f"mc_untrimmed_min_pc = {low * 1e12:.6g}")
            print(f"mc_untrimmed_max_pc = {high * 1e12:.6g}")
            print(f"mc_untrimmed_sigma_pc = {sigma * 1e12:.6g}")
            print(f"yield_pct = {share:.6g}")
    except (ModelError, TermError, WaveformError, NoiseError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
