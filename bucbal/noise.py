"""Charge noise of a full-scale pulse, estimated from .noise runs of the sampling loop and of the held sink."""

import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ANNOUNCE = "estimate from .noise: ngspice has no periodic noise analysis"

# Phase 2 lasts cycles 13 to 20 of the 4 us clock
PHASE2 = 32e-6

FSTART = 0.1
FSTOP = 1e9
POINTS_PER_DECADE = 20

# The hold state has no DC path to HOLD, so a noiseless VCCS sets it. At 0.1 nS on 5 pF its pole
# lies near 3 Hz. The leakage of the open switch and the simulator's gmin would pull HOLD by up to
# 2 mV through it, so the deck lowers gmin and corrects the setting once from a first operating point.
HOLD_CONDUCTANCE = 1e-10
HOLD_GMIN = 1e-15

# Negative contributions may cancel at most this share of a run's noise before the estimate is refused
NEGATIVE_LIMIT = 0.01

# Operating-point checks
SNK_VREF_LIMIT = 10e-3
CURRENT_MATCH = 0.01
HOLD_MATCH = 0.1e-3

GENERATORS = {"id", "1overf", "igs", "igd", "igb", "rd", "rs", "rg", "rbps", "rbpd", "rbpb", "rbsb", "rbdb", "thermal"}
GROUPS = ["source", "ota", "sample switch", "sink", "resistors", "bias", "bridge", "trim", "integrator", "core other", "bench"]
TOP_GROUPS = {"xsource": "source", "xbias": "bias", "xbridge": "bridge", "xtrim": "trim", "xint": "integrator"}


class NoiseError(RuntimeError):
    """A noise run that failed, or whose output cannot give the estimate."""


# netlist

@dataclass
class Leaf:
    path: str
    model: str
    nets: list


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if lines:
                lines[-1] += " " + stripped[1:]
            continue
        lines.append(stripped)
    return lines


def read_subcircuits(path):
    """Every .subckt of a netlist file as name: (ports, elements), all in lower case."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no netlist")
    subcircuits = {}
    current = None
    for line in logical_lines(path.read_text(errors="replace").lower()):
        tokens = line.split()
        if tokens[0] == ".subckt":
            ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
            current = (ports, [])
            subcircuits[tokens[1]] = current
        elif tokens[0] == ".ends":
            current = None
        elif current is not None and not tokens[0].startswith("."):
            current[1].append(tokens)
    if not subcircuits:
        raise NoiseError(f"{path}: no subcircuit in the netlist")
    return subcircuits


def split_instance(tokens):
    """Nodes and model of an X line, with its parameters dropped."""
    words = [token for token in tokens[1:] if "=" not in token and token != "params:"]
    if len(words) < 2:
        raise NoiseError(f"cannot read the instance line: {' '.join(tokens)}")
    return words[:-1], words[-1]


def flatten(instances, subcircuits):
    """Leaf devices below top-level instances, given as (name, {port: net}, subcircuit), with ngspice's node names."""
    leaves = []

    def expand(path, model, nets):
        if model not in subcircuits:
            leaves.append(Leaf(path, model, nets))
            return
        ports, elements = subcircuits[model]
        if len(ports) != len(nets):
            raise NoiseError(f"{path}: {model} has {len(ports)} ports, the instance gives {len(nets)}")
        mapping = dict(zip(ports, nets))

        def net(name):
            if name in mapping:
                return mapping[name]
            return "0" if name in ("0", "gnd") else f"{path}.{name}"

        for tokens in elements:
            name = tokens[0]
            if name.startswith("x"):
                nodes, inner = split_instance(tokens)
                expand(f"{path}.{name}", inner, [net(node) for node in nodes])
            else:
                # a plain element: two nodes for R, C and L, four for M
                count = 4 if name.startswith("m") else 2
                leaves.append(Leaf(f"{path}.{name}", name[0], [net(node) for node in tokens[1:1 + count]]))

    for name, connections, model in instances:
        if model not in subcircuits:
            raise NoiseError(f"the netlist has no subcircuit {model}")
        ports = subcircuits[model][0]
        missing = [port for port in ports if port not in connections]
        if missing:
            raise NoiseError(f"{name}: no net for the ports {', '.join(missing)} of {model}")
        expand(name, model, [connections[port] for port in ports])
    return leaves


def instance_line(name, connections, subcircuits, model):
    ports = subcircuits[model][0]
    return " ".join([name] + [connections[port] for port in ports] + [model])


def is_mos(leaf):
    return "fet" in leaf.model


def core_leaves(subcircuits):
    """Leaves of bucbal_core with each port's net named <port>, so that the core reads alike in every deck."""
    if "bucbal_core" not in subcircuits:
        raise NoiseError("the netlist has no subcircuit bucbal_core")
    ports = subcircuits["bucbal_core"][0]
    return flatten([("xcore", {port: f"<{port}>" for port in ports}, "bucbal_core")], subcircuits)


def sample_switch(core):
    """The sample switch and the net it joins to HOLD (the OTA output), as ngspice names them."""
    found = [leaf for leaf in core if "nfet" in leaf.model and leaf.nets[1] == "<sample>"
             and "<hold>" in (leaf.nets[0], leaf.nets[2])]
    if len(found) != 1:
        raise NoiseError(f"expected one sample switch in bucbal_core (gate SAMPLE, channel on HOLD), found {len(found)}")
    switch = found[0]
    other = switch.nets[2] if switch.nets[0] == "<hold>" else switch.nets[0]
    if other.startswith("<"):
        raise NoiseError(f"{switch.path}: the sample switch joins HOLD to the core's port {other}, not to the OTA")
    return switch, other


def hold_plate(core):
    """The hold capacitor's plate: the core node with the most MIM capacitors to VSS."""
    count = {}
    for leaf in core:
        if "cap_mim" not in leaf.model or "<vss>" not in leaf.nets[:2]:
            continue
        node = leaf.nets[1] if leaf.nets[0] == "<vss>" else leaf.nets[0]
        count[node] = count.get(node, 0) + 1
    if not count:
        raise NoiseError("bucbal_core has no MIM capacitor to VSS: no hold capacitor")
    node = max(count, key=count.get)
    if node.startswith("<"):
        raise NoiseError(f"the hold capacitor sits on the core's port {node}, with no zero resistor behind HOLD")
    return node


def core_group(leaf):
    if "res_high_po" in leaf.model:
        return "resistors"
    names = [leaf.path] + leaf.nets
    if any(name.startswith("xcore.xota") for name in names):
        return "ota"
    if any(name.startswith("xcore.xsink") for name in names):
        return "sink"
    if is_mos(leaf) and leaf.nets[1] in ("<sample>", "<sample_b>"):
        return "sample switch"
    return "core other"


@dataclass
class Groups:
    """Group of every noise source in a deck, by instance path."""
    models: dict
    core: dict

    @classmethod
    def of(cls, leaves, core):
        return cls({leaf.path: leaf.model for leaf in leaves}, {leaf.path: core_group(leaf) for leaf in core})

    def __call__(self, path):
        if path == "rbypass":
            return "sample switch"
        if path in self.core:
            return self.core[path]
        if "res_high_po" in self.models.get(path, ""):
            return "resistors"
        return TOP_GROUPS.get(path.split(".", 1)[0], "bench")


# ngspice output

def read_raw(path):
    """Vectors of an ASCII raw file of one real plot, by name."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: ngspice wrote no output")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path}: not an ASCII raw file") from None
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2:
            raise NoiseError(f"{path}: garbled variable line {line!r}")
        names.append(re.sub(r"^v\((.*)\)$", r"\1", fields[1]))
    tokens = " ".join(lines[values:]).split()
    if points < 1 or len(tokens) != points * (count + 1):
        raise NoiseError(f"{path}: {len(tokens)} values for {points} points of {count} vectors")
    try:
        table = np.array([float(token) for token in tokens]).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    return dict(zip(names, table.T))


def vector(vectors, name, path):
    if name not in vectors:
        raise NoiseError(f"{path}: no vector {name}")
    values = vectors[name]
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{path}: {name} is not a finite number")
    return values


def contributions(vectors, prefix, path):
    """Each device's contribution, by device path, from the vectors named prefix.device or prefix_device."""
    found = {}
    for name, values in vectors.items():
        if not (name.startswith(prefix + ".") or name.startswith(prefix + "_")):
            continue
        device = name[len(prefix) + 1:]
        if device in ("spectrum", "total"):
            continue
        for separator in (".", "_"):
            head, _, tail = device.rpartition(separator)
            if tail in GENERATORS and (f"{prefix}.{head}" in vectors or f"{prefix}_{head}" in vectors):
                break
        else:
            if not np.all(np.isfinite(values)):
                raise NoiseError(f"{path}: the noise of {device} is not a finite number")
            found[device_path(device)] = found.get(device_path(device), 0) + values
    if not found:
        raise NoiseError(f"{path}: no device contributions (was the summary left out of .noise?)")
    return found


def device_path(device):
    """Instance path of a noise source: m.xcore.x9.msky130_fd_pr__nfet_g5v0d10v5 is xcore.x9, rvref is rvref."""
    if device[:2] in ("m.", "r.", "c.", "l.", "d.", "q."):
        return device[2:].rpartition(".")[0]
    return device


def printed(log, names, path):
    """Scalars that a deck printed as name = value, each exactly once."""
    found = {}
    for name in names:
        matches = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(matches) != 1:
            raise NoiseError(f"{path}: {name} printed {len(matches)} times, not once")
        try:
            value = float(matches[0].split(",")[0])
        except ValueError:
            raise NoiseError(f"{path}: {name} is not a number: {matches[0]!r}") from None
        if not math.isfinite(value):
            raise NoiseError(f"{path}: {name} is not finite")
        found[name] = value
    return found


def run_ngspice(deck, folder):
    log = deck.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise NoiseError("ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise NoiseError(f"{deck}: ngspice took more than 10 minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    failures = [line.strip() for line in text.splitlines()
                if re.match(r"\s*error\b", line, re.IGNORECASE) or "without convergence" in line or "aborted" in line]
    if done.returncode != 0 or failures:
        cause = failures[0] if failures else f"ngspice ended with code {done.returncode}"
        raise NoiseError(f"{deck}: {cause}; see {log}")
    return text


# integrals

def check_spectrum(freq, density):
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or len(freq) < 2:
        raise NoiseError("a spectrum needs two or more frequencies, each with one density")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise NoiseError("a spectrum holds a value that is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise NoiseError("a spectrum's frequencies must be positive and rising")
    return freq, density


def band_integral(freq, density):
    """Integral of a one-sided density over its sweep, trapezoidal in log frequency."""
    freq, density = check_spectrum(freq, density)
    integrand = density * freq
    return float(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(np.log(freq))))


def window_weights(freq, length=PHASE2, lobes=64, points_per_lobe=64):
    """Quadrature weights w such that w @ S is the variance of the integral of a noise of one-sided density S(f)
    over a window of the given length.

    The variance is the integral of S(f) sin^2(pi f T) / (pi f)^2. Up to `lobes` / T the window is resolved on a
    fine grid, with S taken linear in log frequency between the sweep's points; above that the sine squared is
    taken at its mean of one half.
    """
    freq, _ = check_spectrum(freq, np.zeros(len(freq)))
    log_freq = np.log(freq)
    weights = np.zeros(len(freq))
    knee = min(lobes / length, freq[-1])

    def spread(points, amounts):
        index = np.clip(np.searchsorted(log_freq, np.log(points), side="right") - 1, 0, len(freq) - 2)
        fraction = np.clip((np.log(points) - log_freq[index]) / (log_freq[index + 1] - log_freq[index]), 0, 1)
        np.add.at(weights, index, amounts * (1 - fraction))
        np.add.at(weights, index + 1, amounts * fraction)

    if freq[0] < knee:
        lines = max(int(lobes * points_per_lobe * (knee - freq[0]) * length), 2) + 1
        grid = np.union1d(np.geomspace(freq[0], knee, 2048), np.linspace(freq[0], knee, lines))
        step = np.diff(grid)
        trapezoid = np.concatenate([[0], step]) / 2 + np.concatenate([step, [0]]) / 2
        spread(grid, trapezoid * (length * np.sinc(grid * length)) ** 2)

    above = freq > knee
    if np.any(above):
        tail = np.concatenate([[knee], freq[above]])
        step = np.diff(np.log(tail))
        trapezoid = (np.concatenate([[0], step]) / 2 + np.concatenate([step, [0]]) / 2) / (2 * np.pi ** 2 * tail)
        spread(tail[:1], trapezoid[:1])
        weights[above] += trapezoid[1:]
    return weights


def window_variance(freq, density, length=PHASE2):
    """Variance of the integral over a window of the given length of a noise of one-sided density S(f)."""
    freq, density = check_spectrum(freq, density)
    return float(window_weights(freq, length) @ density)


def combine(v_hold_rms, gm_eff, sink_variance, length=PHASE2):
    """Sampled and phase-2 charges and their root sum square, in coulombs.

    The parts are added as if they were independent. The slow noise of the source and of the sink reaches
    the sample as well as the phases, where a pulse cancels much of it, so the sum is an upper estimate.
    """
    for name, value in (("v_hold_rms", v_hold_rms), ("gm_eff", gm_eff), ("sink_variance", sink_variance)):
        if not (math.isfinite(value) and value > 0):
            raise NoiseError(f"{name} is {value}, not a positive number")
    sampled = v_hold_rms * gm_eff * length
    sink = math.sqrt(sink_variance)
    return sampled, sink, math.hypot(sampled, sink)


def split(parts, groups_of, run):
    """Positive contributions summed by group, and the devices whose contribution is negative."""
    groups = dict.fromkeys(GROUPS, 0.0)
    negative = {}
    for path, value in parts.items():
        if value < 0:
            negative[path] = value
        else:
            groups[groups_of(path)] += value
    positive = sum(groups.values())
    if not positive > 0:
        raise NoiseError(f"{run}: no device makes positive noise")
    cancelled = -sum(negative.values())
    if cancelled > NEGATIVE_LIMIT * positive:
        names = ", ".join(sorted(negative, key=negative.get)[:5])
        raise NoiseError(f"{run}: negative noise of {names} cancels {100 * cancelled / positive:.2g} % of the rest")
    return groups, negative, positive


def check_resistors(parts, leaves, run):
    """The poly resistors must make noise: every res_high_po has a contribution, and those of the core are positive."""
    resistors = [leaf.path for leaf in leaves if "res_high_po" in leaf.model]
    if not resistors:
        raise NoiseError(f"{run}: the deck has no res_high_po")
    missing = [path for path in resistors if path not in parts]
    if missing:
        raise NoiseError(f"{run}: res_high_po {', '.join(missing[:5])} make no noise (no contribution)")
    silent = [path for path in resistors if path.startswith("xcore.") and not parts[path] > 0]
    if silent or not sum(parts[path] for path in resistors) > 0:
        raise NoiseError(f"{run}: res_high_po {', '.join(silent[:5]) or 'of the deck'} make no noise")


# decks

def controls():
    return ["vvdda vdda 0 {vdd}", "von on 0 {vdd}", "voff off 0 0"]


def bench_bias(sampling):
    """Bench currents and VREF; in the sampling run VREF also serves as the noise input."""
    lines = ["iibias vdda ibias 1u", "ribias vdda ibias 1g",
             "vvref vref_source 0 dc 1.6" + (" ac 1" if sampling else ""), "rvref vref_source vref 10k"]
    if sampling:
        lines += ["iiref iref 0 0.5u", "riref iref 0 1g"]
    return lines


def sample_instances():
    """The channel at the sample instant of a full-scale pulse: phase 1, loop closed through the electrode."""
    core = {"vdda": "vdda", "vss": "0", "vref": "vref", "snk": "snk", "sense": "snk", "hold": "hold", "iota": "iota",
            "isink": "isink", "ota_on": "on", "ota_on_b": "off", "sample": "sample", "sample_b": "off",
            "sink_on": "on", "sink_on_b": "off"}
    bias = {"vdda": "vdda", "vss": "0", "ibias": "ibias", "iota": "iota", "isink": "isink", "isource": "isource",
            "itrim": "itrim", "icomp": "icomp", "istack": "istack", "itimer": "itimer"}
    source = {"vdda": "vdda", "vss": "0", "iref": "iref", "isource": "isource", "src": "src_dac"}
    for bit in range(7):
        source[f"en{bit}"] = "on"
        source[f"en{bit}_b"] = "off"
    closed = {"source_to_a", "b_to_sink", "short_open"}
    bridge = {"vdda": "vdda", "vss": "0", "vref": "vref", "src": "src", "snk": "snk", "ea": "ea", "eb": "eb",
              "istack": "istack", "hold": "hold", "sink_off": "off"}
    for switch in ("source_to_a", "b_to_sink", "supply_to_b", "a_to_sink", "short_open", "source_to_sink", "dump", "replica"):
        bridge[switch] = "on" if switch in closed else "off"
        bridge[switch + "_b"] = "off" if switch in closed else "on"
    trim = {"vdda": "vdda", "vss": "0", "itrim": "itrim", "snk": "snk",
            "add": "off", "add_b": "on", "remove": "off", "remove_b": "on"}
    for bit in range(4):
        trim[f"mag{bit}"] = "off"
        trim[f"mag{bit}_b"] = "on"
    integrator = {"vdda": "vdda", "vss": "0", "vref": "vref", "snk": "snk", "int": "int",
                  "integrate": "off", "integrate_b": "on", "reset": "on", "reset_b": "off"}
    return [("xbias", bias, "bucbal_bias"), ("xsource", source, "bucbal_source_dac"),
            ("xcore", core, "bucbal_core"), ("xbridge", bridge, "bucbal_bridge"),
            ("xtrim", trim, "bucbal_trim_dac"), ("xint", integrator, "bucbal_integrator")]


def hold_instances():
    """The held sink in phase 2: sample switch open, OTA off, SNK at its sampled voltage."""
    core = {"vdda": "vdda", "vss": "0", "vref": "vref", "snk": "snk", "sense": "snk", "hold": "hold", "iota": "iota",
            "isink": "isink", "ota_on": "off", "ota_on_b": "on", "sample": "off", "sample_b": "on",
            "sink_on": "on", "sink_on_b": "off"}
    bias = {"vdda": "vdda", "vss": "0", "ibias": "ibias", "iota": "iota", "isink": "isink", "isource": "isource",
            "itrim": "itrim", "icomp": "icomp", "istack": "istack", "itimer": "itimer"}
    return [("xbias", bias, "bucbal_bias"), ("xcore", core, "bucbal_core")]


def sweep():
    return f"dec {POINTS_PER_DECADE} {FSTART:g} {FSTOP:g}"


def sample_deck(header, netlist, subcircuits, switch, switch_net, plate):
    device = f"m.{switch.path}.m{switch.model}"
    lines = [
        "Bucbal charge noise: hold loop at the sample instant of a full-scale pulse",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies, controls and bench bias",
        *controls(),
        "vsample sample 0 {vdd}",
        *bench_bias(True),
        "",
        "* blocks in phase 1 at code 127",
        *(instance_line(name, nets, subcircuits, model) for name, nets, model in sample_instances()),
        "vsource src_dac src 0",
        "xcomp_load icomp icomp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58",
        "xtimer_load itimer itimer vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58",
        "",
        "* electrode, with an inductor across the double layer so that the operating point carries the phase-1 current",
        "rseries ea dl 20k",
        "cdl dl eb 15n",
        "rfaradaic dl eb 10meg",
        "ldl dl eb 1e12",
        "cpad_a ea 0 1p",
        "cpad_b eb 0 1p",
        "",
        "* estimated wire loads",
        "cwire_snk snk 0 60f",
        "cwire_src src 0 60f",
        "cwire_ea ea 0 80f",
        "cwire_eb eb 0 80f",
        "",
        "* The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so for the noise runs the sample",
        "* switch is opened and a resistor of its on-resistance at this operating point closes the path.",
        f"rbypass {switch_net} hold 1e9",
        "",
        ".control",
        "set sqrnoise",
        "set filetype=ascii",
        "op",
        "let hold_v = v(hold)",
        "let snk_v = v(snk)",
        "let vref_v = v(vref)",
        "let source_a = i(vsource)",
        f"let switch_ohm = 1/@{device}[gds]",
        "print hold_v snk_v vref_v source_a switch_ohm",
        "alter vsample dc = 0",
        "alter rbypass resistance = $&switch_ohm",
        "op",
        "let bypassed_hold_v = v(hold)",
        "print bypassed_hold_v",
        "* The output is the hold capacitor's plate behind the zero resistor. HOLD itself also carries the",
        "* OTA's and the zero resistor's noise above the loop's crossover, which the charge on C_hold",
        "* averages out once the switch opens, so HOLD's own figure is printed for comparison only.",
        f"noise v({plate}) vvref {sweep()} 1",
        "write sample_total.raw",
        "setplot previous",
        "write sample_spectrum.raw onoise_spectrum",
        f"noise v(hold) vvref {sweep()}",
        "write gate_total.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def hold_deck(header, netlist, subcircuits, hold_v, snk_v):
    lines = [
        "Bucbal charge noise: held sink in phase 2 at full scale",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies, controls and bench bias",
        *controls(),
        *bench_bias(False),
        "",
        "* blocks",
        *(instance_line(name, nets, subcircuits, model) for name, nets, model in hold_instances()),
        "",
        "* bias outputs that the hold state leaves idle, loaded by PMOS diodes",
        "xsource_load isource isource vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5 as=0.122 ad=0.122 ps=1.42 pd=1.42",
        "xtrim_load itrim itrim vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58",
        "xcomp_load icomp icomp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58",
        "xtimer_load itimer itimer vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58",
        "xstack_load istack istack vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=2 as=0.58 ad=0.58 ps=4.58 pd=4.58",
        "",
        "* SNK held at its sampled voltage, the sink current sensed and copied to a node at 1 V/A",
        f"vsnk snk_set 0 {snk_v:.9g}",
        "vsense snk_set snk 0",
        "hsense sink_current 0 vsense 1",
        "",
        "* HOLD at its sampled voltage through a noiseless conductance",
        f"vset hold_set 0 dc {hold_v:.9g} ac 1",
        f"gset 0 hold hold_set hold {HOLD_CONDUCTANCE:g}",
        f".options gmin={HOLD_GMIN:g}",
        "",
        ".control",
        "set sqrnoise",
        "set filetype=ascii",
        f"let hold_target = {hold_v:.9g}",
        "op",
        "let hold_setting = 2*hold_target - v(hold)",
        "alter vset dc = $&hold_setting",
        "op",
        "let held_hold_v = v(hold)",
        "let sink_a = i(vsense)",
        "print held_hold_v sink_a",
        "ac lin 1 1 1",
        "let gm_eff_s = real(i(vsense)/v(hold))",
        "print gm_eff_s",
        f"noise v(sink_current) vset {sweep()} 1",
        "setplot previous",
        "write hold_spectrum.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")


# estimate

def sampled_figures(folder, leaves, core):
    """Sampled hold voltage, from the phase-1 run's log and raw files."""
    log_path = folder / "sample.log"
    if not log_path.is_file():
        raise NoiseError(f"{log_path}: no log")
    log = log_path.read_text(errors="replace")
    op = printed(log, ["hold_v", "snk_v", "vref_v", "source_a", "switch_ohm", "bypassed_hold_v"], log_path)
    if abs(op["snk_v"] - op["vref_v"]) > SNK_VREF_LIMIT:
        raise NoiseError(f"{log_path}: SNK sits {1e3 * (op['snk_v'] - op['vref_v']):.1f} mV from VREF, the loop does not hold it")
    if abs(op["bypassed_hold_v"] - op["hold_v"]) > HOLD_MATCH:
        raise NoiseError(f"{log_path}: HOLD moves by {1e3 * (op['bypassed_hold_v'] - op['hold_v']):.3f} mV when the switch is bypassed")
    if not op["switch_ohm"] > 0:
        raise NoiseError(f"{log_path}: the sample switch's on-resistance is {op['switch_ohm']:g} ohm")

    total_path = folder / "sample_total.raw"
    totals = read_raw(total_path)
    total = float(vector(totals, "onoise_total", total_path)[0])
    parts = {path: float(value[0]) for path, value in contributions(totals, "onoise_total", total_path).items()}
    if abs(sum(parts.values()) - total) > 1e-3 * abs(total):
        raise NoiseError(f"{total_path}: the device contributions do not add up to onoise_total")
    check_resistors(parts, leaves, "phase-1 run")
    groups, negative, variance = split(parts, Groups.of(leaves, core), "phase-1 run")

    spectrum_path = folder / "sample_spectrum.raw"
    spectrum = read_raw(spectrum_path)
    freq = vector(spectrum, "frequency", spectrum_path)
    density = vector(spectrum, "onoise_spectrum", spectrum_path)
    low = freq <= 1 / PHASE2
    below = band_integral(freq[low], density[low]) / band_integral(freq, density) if low.sum() > 1 else 0.0

    gate_path = folder / "gate_total.raw"
    gate = float(vector(read_raw(gate_path), "onoise_total", gate_path)[0])
    if not gate > 0:
        raise NoiseError(f"{gate_path}: HOLD's noise is {gate:g} V^2")
    return {"op": op, "variance": variance, "groups": groups, "negative": negative, "below_window": below,
            "gate_variance": gate, "parts": parts}


def sink_figures(folder, leaves, core):
    """Phase-2 charge variance of the held sink, and gm_eff, from the hold run."""
    log_path = folder / "hold.log"
    if not log_path.is_file():
        raise NoiseError(f"{log_path}: no log")
    op = printed(log_path.read_text(errors="replace"), ["held_hold_v", "sink_a", "gm_eff_s"], log_path)
    if not op["gm_eff_s"] > 0:
        raise NoiseError(f"{log_path}: gm_eff is {op['gm_eff_s']:g} S")

    spectrum_path = folder / "hold_spectrum.raw"
    spectrum = read_raw(spectrum_path)
    freq = vector(spectrum, "frequency", spectrum_path)
    weights = window_weights(freq)
    total = float(weights @ vector(spectrum, "onoise_spectrum", spectrum_path))
    parts = {path: float(weights @ density) for path, density in contributions(spectrum, "onoise", spectrum_path).items()}
    if abs(sum(parts.values()) - total) > 1e-3 * abs(total):
        raise NoiseError(f"{spectrum_path}: the device spectra do not add up to onoise_spectrum")
    check_resistors(parts, leaves, "phase-2 run")
    groups, negative, variance = split(parts, Groups.of(leaves, core), "phase-2 run")
    return {"op": op, "variance": variance, "groups": groups, "negative": negative, "parts": parts}


def figures_of(sampled, sink):
    """The estimate's figures from the two runs' results."""
    gm = sink["op"]["gm_eff_s"]
    scale = (gm * PHASE2) ** 2
    v_hold = math.sqrt(sampled["variance"])
    q_sampled, q_sink, q_total = combine(v_hold, gm, sink["variance"])
    source = sampled["op"]["source_a"]
    held = sink["op"]["sink_a"]
    if abs(sink["op"]["held_hold_v"] - sampled["op"]["hold_v"]) > HOLD_MATCH:
        raise NoiseError(f"HOLD sits at {sink['op']['held_hold_v']:.6f} V in the hold run, "
                         f"against the {sampled['op']['hold_v']:.6f} V it sampled")
    if abs(held - source) > CURRENT_MATCH * abs(source):
        raise NoiseError(f"the held sink draws {held * 1e6:.3f} uA against the {source * 1e6:.3f} uA it sampled")
    figures = {
        "q_noise_rms_pc": q_total * 1e12,
        "q_sampled_rms_pc": q_sampled * 1e12,
        "q_sink_rms_pc": q_sink * 1e12,
        "v_hold_rms_uv": v_hold * 1e6,
        "v_gate_rms_uv": math.sqrt(sampled["gate_variance"]) * 1e6,
        "gm_eff_us": gm * 1e6,
        "resistor_noise_share": (sampled["groups"]["resistors"] * scale + sink["groups"]["resistors"]) / q_total ** 2,
        "sampled_below_window_share": sampled["below_window"],
        "source_current_ua": source * 1e6,
        "sink_current_ua": held * 1e6,
        "hold_v": sampled["op"]["hold_v"],
        "switch_on_kohm": sampled["op"]["switch_ohm"] / 1e3,
        "negative_sampled_share": -sum(sampled["negative"].values()) / sampled["variance"],
        "negative_sink_share": -sum(sink["negative"].values()) / sink["variance"],
    }
    for group in GROUPS:
        key = group.replace(" ", "_")
        figures[f"q_sampled_{key}_pc"] = math.sqrt(sampled["groups"][group] * scale) * 1e12
        figures[f"q_sink_{key}_pc"] = math.sqrt(sink["groups"][group]) * 1e12
    for name in ("q_noise_rms_pc", "q_sampled_rms_pc", "q_sink_rms_pc", "v_hold_rms_uv", "gm_eff_us"):
        if not (math.isfinite(figures[name]) and figures[name] > 0):
            raise NoiseError(f"{name} is {figures[name]}, not a positive number")
    return figures


def write_contributions(folder, sampled, sink, groups_of, gm):
    scale = (gm * PHASE2) ** 2
    rows = ["device                                    group            sampled (pC)   phase 2 (pC)"]
    paths = set(sampled["parts"]) | set(sink["parts"])

    def size(path):
        return sampled["parts"].get(path, 0) * scale + sink["parts"].get(path, 0)

    for path in sorted(paths, key=lambda path: -abs(size(path))):
        cells = []
        for variance in (sampled["parts"].get(path, 0) * scale, sink["parts"].get(path, 0)):
            cells.append(f"{math.copysign(math.sqrt(abs(variance)), variance) * 1e12:15.5f}")
        rows.append(f"{path:<42}{groups_of(path):<17}" + "".join(cells))
    (folder / "contributions.txt").write_text("\n".join(rows) + "\n")


def evaluate(header, netlist, folder):
    """Figures of the estimate, and the devices left out of each run for negative noise."""
    header = Path(header).resolve()
    netlist = Path(netlist).resolve()
    folder = Path(folder)
    if not header.is_file():
        raise NoiseError(f"{header}: no header")
    folder.mkdir(parents=True, exist_ok=True)
    subcircuits = read_subcircuits(netlist)
    write_spiceinit(folder)

    core = core_leaves(subcircuits)
    switch, switch_net = sample_switch(core)
    plate = hold_plate(core)
    sample_leaves = flatten(sample_instances(), subcircuits)
    deck = folder / "sample.spice"
    deck.write_text(sample_deck(header, netlist, subcircuits, switch, switch_net, plate))
    log = run_ngspice(deck, folder)
    op = printed(log, ["hold_v", "snk_v"], deck.with_suffix(".log"))

    hold_leaves = flatten(hold_instances(), subcircuits)
    deck = folder / "hold.spice"
    deck.write_text(hold_deck(header, netlist, subcircuits, op["hold_v"], op["snk_v"]))
    run_ngspice(deck, folder)

    sampled = sampled_figures(folder, sample_leaves, core)
    sink = sink_figures(folder, hold_leaves, core)
    figures = figures_of(sampled, sink)
    write_contributions(folder, sampled, sink, Groups.of(sample_leaves + hold_leaves, core), sink["op"]["gm_eff_s"])
    return figures, {"phase-1": sorted(sampled["negative"]), "phase-2": sorted(sink["negative"])}


def estimate(header, netlist, folder):
    """Charge noise of a full-scale pulse from .noise runs, as figures by name; decks, logs and raw files go into folder."""
    return evaluate(header, netlist, folder)[0]


def hertz(value):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz"), (1, "Hz")):
        if value >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} Hz"


def report(figures, negative):
    band = f"{hertz(FSTART)} to {hertz(FSTOP)}"
    lines = [
        ANNOUNCE,
        f"q_noise_rms_pc = {figures['q_noise_rms_pc']:.4f}",
        f"q_sampled_rms: {figures['q_sampled_rms_pc']:.4f} pC",
        f"q_sink_rms: {figures['q_sink_rms_pc']:.4f} pC",
        f"v_hold_rms: {figures['v_hold_rms_uv']:.2f} uV (hold capacitor, {band})",
        f"v_gate_rms: {figures['v_gate_rms_uv']:.2f} uV (HOLD itself, with the fast noise that C_hold averages out)",
        f"sampled noise below {hertz(1 / PHASE2)}: {100 * figures['sampled_below_window_share']:.1f} %",
        f"gm_eff: {figures['gm_eff_us']:.3f} uS",
        f"source current: {figures['source_current_ua']:.3f} uA, held sink: {figures['sink_current_ua']:.3f} uA",
        f"sample switch, as its on-resistance in the noise runs: {figures['switch_on_kohm']:.3f} kohm",
        f"resistor_noise_share: {100 * figures['resistor_noise_share']:.2f} %",
        f"phase-2 window: {PHASE2 * 1e6:g} us, both sweeps {band}",
        "upper estimate: the slow noise of the source and the sink counts in full, though a pulse cancels much of it",
        "",
        f"{'group':<16}{'sampled (pC)':>14}{'phase 2 (pC)':>14}{'share':>10}",
    ]
    for group in GROUPS:
        key = group.replace(" ", "_")
        sampled, sink = figures[f"q_sampled_{key}_pc"], figures[f"q_sink_{key}_pc"]
        share = (sampled ** 2 + sink ** 2) / figures["q_noise_rms_pc"] ** 2
        lines.append(f"{group:<16}{sampled:>14.4f}{sink:>14.4f}{100 * share:>9.2f}%")
    for run, key in (("phase-1", "sampled"), ("phase-2", "sink")):
        if negative[run]:
            lines.append(f"left out, negative in the {run} run ({100 * figures[f'negative_{key}_share']:.3g} % of it): "
                         + ", ".join(negative[run]))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("header", help="models, .temp and .params of a corner")
    parser.add_argument("netlist", help="subcircuits of the cells")
    parser.add_argument("folder", help="where the decks, logs and raw files go")
    args = parser.parse_args(argv)
    try:
        figures, negative = evaluate(args.header, args.netlist, args.folder)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(report(figures, negative))
    return 0


if __name__ == "__main__":
    sys.exit(main())
