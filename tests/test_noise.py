"""Charge-noise estimate on spectra and ngspice output written by the tests themselves."""

import math
from pathlib import Path

import numpy as np
import pytest

from bucbal import noise
from bucbal.noise import NoiseError

# Charges and densities are far below pytest.approx's default absolute tolerance, so every
# comparison sets abs=0.
T = noise.PHASE2
FREQ = np.geomspace(0.1, 1e9, 201)
ROOT = Path(__file__).resolve().parents[1]

CORE = """\
* extracted core, cut down
.subckt bucbal_core VDDA VSS VREF SNK SENSE HOLD IOTA ISINK OTA_ON OTA_ON_B SAMPLE SAMPLE_B SINK_ON SINK_ON_B
X1 xota_tail SENSE xota_fold1 VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X2 HOLD SAMPLE out VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X3 HOLD SAMPLE_B HOLD VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.232 pd=2.18 as=0.754 ps=6.94 w=0.8 l=0.5
X4 HOLD xhold_zero VSS sky130_fd_pr__res_high_po w=1 l=360
X5 xhold_zero VSS sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X6 xhold_zero VSS sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X7 xsink_mid HOLD xsink_deg VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.29 as=1.16 ps=8.29
+ w=8 l=1
X8 VSS xsink_deg VSS sky130_fd_pr__res_high_po w=1 l=27
X9 SNK xsink_casc xsink_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 $ cascode
Cw0 HOLD VSS 3.8e-14
.ends bucbal_core
"""

NMOS = "msky130_fd_pr__nfet_g5v0d10v5"


def write_raw(path, plot, vectors):
    """An ASCII raw file of one real plot, as ngspice writes it."""
    names = list(vectors)
    columns = [np.atleast_1d(np.asarray(vectors[name], dtype=float)) for name in names]
    points = len(columns[0])
    lines = ["Title: test", "Date: today", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{columns[0][point]:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in columns[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


@pytest.fixture
def core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE)
    return noise.core_leaves(noise.read_subcircuits(netlist))


# window integral

def lorentzian_variance(level, corner, length):
    """Variance of the window integral of a noise of one-sided density level / (1 + (f / corner)^2)."""
    rate = 2 * math.pi * corner
    return level / 2 * (length - (1 - math.exp(-rate * length)) / rate)


def test_white_noise_gives_half_density_times_window():
    level = 3e-24
    assert noise.window_variance(FREQ, np.full_like(FREQ, level)) == pytest.approx(level * T / 2, rel=1e-3, abs=0)


@pytest.mark.parametrize("corner", [1e-2 / T, 0.3 / T, 1 / T, 3 / T, 30 / T])
@pytest.mark.parametrize("length", [T, 2 * T])
def test_lorentzian_against_its_closed_form(corner, length):
    # The closed form is not linear in the window, so a window taken twice too long, or a density taken
    # as two-sided, fails here whatever white noise shows.
    level = 1e-23
    density = level / (1 + (FREQ / corner) ** 2)
    expected = lorentzian_variance(level, corner, length)
    found = noise.window_variance(FREQ, density, length)
    assert found == pytest.approx(expected, rel=2e-3, abs=0)
    assert abs(found / lorentzian_variance(level, corner, 2 * length) - 1) > 0.05
    assert abs(found / (2 * expected) - 1) > 0.05


def test_window_is_linear_in_the_density():
    one = 1e-23 / (1 + FREQ / 1e3)
    two = np.full_like(FREQ, 2e-24)
    total = noise.window_variance(FREQ, one + two)
    assert total == pytest.approx(noise.window_variance(FREQ, one) + noise.window_variance(FREQ, two), rel=1e-12, abs=0)


def test_band_integral_of_white_and_flicker():
    assert noise.band_integral(FREQ, np.full_like(FREQ, 2.0)) == pytest.approx(2.0 * (FREQ[-1] - FREQ[0]), rel=2e-3, abs=0)
    assert noise.band_integral(FREQ, 5.0 / FREQ) == pytest.approx(5.0 * math.log(FREQ[-1] / FREQ[0]), rel=1e-9, abs=0)


@pytest.mark.parametrize("freq, density", [
    ([1.0], [1.0]),
    ([1.0, 2.0], [1.0]),
    ([2.0, 1.0], [1.0, 1.0]),
    ([0.0, 1.0], [1.0, 1.0]),
    ([1.0, 2.0], [1.0, float("nan")]),
])
def test_garbled_spectrum_raises(freq, density):
    with pytest.raises(NoiseError):
        noise.window_variance(freq, density)


# combination

def test_combination_of_the_two_parts():
    sampled, sink, total = noise.combine(100e-6, 74e-6, (0.05e-12) ** 2)
    assert sampled == pytest.approx(100e-6 * 74e-6 * 32e-6, rel=1e-9, abs=0)
    assert sink == pytest.approx(0.05e-12, rel=1e-9, abs=0)
    assert total == pytest.approx(math.sqrt((100e-6 * 74e-6 * 32e-6) ** 2 + (0.05e-12) ** 2), rel=1e-9, abs=0)


@pytest.mark.parametrize("v_hold, gm, variance", [
    (float("nan"), 74e-6, 1e-27), (0.0, 74e-6, 1e-27), (1e-4, -74e-6, 1e-27), (1e-4, 74e-6, 0.0), (1e-4, 74e-6, float("inf")),
])
def test_combination_refuses_what_is_not_positive(v_hold, gm, variance):
    with pytest.raises(NoiseError):
        noise.combine(v_hold, gm, variance)


# netlist

def test_extracted_core_gives_switch_plate_and_groups(core):
    switch, other = noise.sample_switch(core)
    assert (switch.path, other) == ("xcore.x2", "xcore.out")
    assert noise.hold_plate(core) == "xcore.xhold_zero"
    groups = {leaf.path: noise.core_group(leaf) for leaf in core}
    assert groups["xcore.x1"] == "ota"
    assert groups["xcore.x2"] == groups["xcore.x3"] == "sample switch"
    assert groups["xcore.x4"] == groups["xcore.x8"] == "resistors"
    assert groups["xcore.x7"] == groups["xcore.x9"] == "sink"


def test_schematic_core_gives_switch_and_plate(tmp_path):
    netlist = tmp_path / "cells.spice"
    files = ["bucbal_core", "bucbal_hold_ota", "bucbal_hold", "bucbal_sink"]
    netlist.write_text("\n".join((ROOT / "circuit" / f"{name}.spice").read_text() for name in files))
    core = noise.core_leaves(noise.read_subcircuits(netlist))
    switch, other = noise.sample_switch(core)
    assert (switch.path, other) == ("xcore.xhold.xs", "xcore.out")
    assert noise.hold_plate(core) == "xcore.xhold.zero"
    groups = noise.Groups.of(core, core)
    assert groups("xcore.xsink.xms") == "sink"
    assert groups("xcore.xsink.xrd") == "resistors"
    assert groups("xcore.xota.xp1") == "ota"
    assert groups("rbypass") == "sample switch"
    assert groups("rvref") == "bench"


def test_core_without_a_sample_switch_raises(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE.replace("X2 HOLD SAMPLE out", "X2 HOLD SINK_ON out"))
    with pytest.raises(NoiseError, match="sample switch"):
        noise.sample_switch(noise.core_leaves(noise.read_subcircuits(netlist)))


# ngspice output

def sample_totals(resistor=2e-10, sink=1e-10, negative=-1e-14, nan_device=False):
    parts = {
        f"onoise_total.m.xcore.x7.{NMOS}": sink,
        f"onoise_total.m.xcore.x7.{NMOS}.id": sink * 0.4,
        f"onoise_total.m.xcore.x7.{NMOS}.1overf": sink * 0.6,
        f"onoise_total.m.xcore.x1.{NMOS}": 3e-11,
        f"onoise_total.m.xcore.x3.{NMOS}": negative,
        f"onoise_total.m.xcore.x3.{NMOS}.id": negative,
        "onoise_total_r.xcore.x4.rbody": resistor,
        "onoise_total_r.xcore.x4.rbody_thermal": resistor,
        "onoise_total_r.xcore.x4.rhead": resistor / 100,
        "onoise_total_r.xcore.x8.rbody": resistor / 2,
        "onoise_total_rbypass": 1e-14,
        "onoise_total_rbypass_thermal": 1e-14,
        "onoise_total_rvref": 2e-12,
    }
    if nan_device:
        parts[f"onoise_total.m.xcore.x1.{NMOS}"] = float("nan")
    devices = [name for name in parts if not name.endswith(("id", "1overf", "_thermal"))]
    total = sum(parts[name] for name in devices)
    return {"onoise_total": total, "inoise_total": 1.0, **parts}


SAMPLE_LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
hold_v = 1.753671e+00
snk_v = 1.599719e+00
vref_v = 1.599500e+00
source_a = 6.399500e-05
switch_ohm = 2.354552e+03
bypassed_hold_v = 1.753672e+00
"""

HOLD_LOG = """\
held_hold_v = 1.753672e+00
sink_a = 6.399400e-05
gm_eff_s = 7.393200e-05
"""


def write_sample_run(folder, **options):
    (folder / "sample.log").write_text(SAMPLE_LOG)
    write_raw(folder / "sample_total.raw", "Integrated Noise - V^2 or A^2", sample_totals(**options))
    write_raw(folder / "sample_spectrum.raw", "Noise Spectral Density Curves - (V^2 or A^2)/Hz",
              {"frequency": FREQ, "onoise_spectrum": 1e-16 / (1 + FREQ / 1e4)})
    write_raw(folder / "gate_total.raw", "Integrated Noise - V^2 or A^2", {"onoise_total": 2.5e-7, "inoise_total": 1.0})


def write_hold_run(folder, sink=2e-24, resistor=1e-24):
    spectra = {
        f"onoise.m.xcore.x7.{NMOS}": np.full_like(FREQ, sink),
        f"onoise.m.xcore.x7.{NMOS}.id": np.full_like(FREQ, sink),
        "onoise_r.xcore.x8.rbody": np.full_like(FREQ, resistor),
        "onoise_r.xcore.x8.rbody_thermal": np.full_like(FREQ, resistor),
        "onoise_r.xcore.x4.rbody": np.full_like(FREQ, resistor / 4),
    }
    total = sink + resistor + resistor / 4
    (folder / "hold.log").write_text(HOLD_LOG)
    write_raw(folder / "hold_spectrum.raw", "Noise Spectral Density Curves - (V^2 or A^2)/Hz",
              {"frequency": FREQ, "inoise_spectrum": FREQ, "onoise_spectrum": np.full_like(FREQ, total), **spectra})


def test_runs_give_the_figures(tmp_path, core):
    write_sample_run(tmp_path)
    write_hold_run(tmp_path)
    sampled = noise.sampled_figures(tmp_path, core, core)
    sink = noise.sink_figures(tmp_path, core, core)
    figures = noise.figures_of(sampled, sink)

    v_hold = math.sqrt(1e-10 + 3e-11 + 2e-10 * 1.51 + 1e-14 + 2e-12)
    q_sampled = v_hold * 73.932e-6 * T
    q_sink = math.sqrt((2e-24 + 1.25e-24) * T / 2)
    assert figures["v_hold_rms_uv"] == pytest.approx(v_hold * 1e6, rel=1e-9, abs=0)
    assert figures["gm_eff_us"] == pytest.approx(73.932, rel=1e-9, abs=0)
    assert figures["q_sampled_rms_pc"] == pytest.approx(q_sampled * 1e12, rel=1e-9, abs=0)
    assert figures["q_sink_rms_pc"] == pytest.approx(q_sink * 1e12, rel=1e-3, abs=0)
    assert figures["q_noise_rms_pc"] == pytest.approx(math.hypot(q_sampled, q_sink) * 1e12, rel=1e-3, abs=0)
    resistors = 2e-10 * 1.51 * (73.932e-6 * T) ** 2 + 1.25e-24 * T / 2
    assert figures["resistor_noise_share"] == pytest.approx(resistors / math.hypot(q_sampled, q_sink) ** 2, rel=1e-3, abs=0)
    assert figures["negative_sampled_share"] == pytest.approx(1e-14 / v_hold ** 2, rel=1e-9, abs=0)
    assert all(isinstance(value, float) for value in figures.values())
    groups = sum(figures[f"q_sampled_{group.replace(' ', '_')}_pc"] ** 2 + figures[f"q_sink_{group.replace(' ', '_')}_pc"] ** 2
                 for group in noise.GROUPS)
    assert groups == pytest.approx(figures["q_noise_rms_pc"] ** 2, rel=1e-9, abs=0)
    printed = noise.report(figures, {"phase-1": sorted(sampled["negative"]), "phase-2": []})
    assert [line for line in printed.splitlines() if " = " in line] == [f"q_noise_rms_pc = {figures['q_noise_rms_pc']:.4f}"]
    assert noise.ANNOUNCE in printed
    assert "xcore.x3" in printed


def test_silent_resistors_raise(tmp_path, core):
    write_sample_run(tmp_path)
    write_hold_run(tmp_path, resistor=0.0)
    with pytest.raises(NoiseError, match="res_high_po"):
        noise.sink_figures(tmp_path, core, core)


def test_resistors_without_a_contribution_raise(tmp_path, core):
    write_sample_run(tmp_path)
    spectrum = noise.read_raw(tmp_path / "sample_total.raw")
    kept = {name: values for name, values in spectrum.items() if "x8" not in name}
    kept["onoise_total"] = kept["onoise_total"] - 1e-10
    write_raw(tmp_path / "sample_total.raw", "Integrated Noise - V^2 or A^2", kept)
    with pytest.raises(NoiseError, match="res_high_po xcore.x8"):
        noise.sampled_figures(tmp_path, core, core)


def test_large_negative_noise_raises(tmp_path, core):
    write_sample_run(tmp_path, negative=-1e-11)
    with pytest.raises(NoiseError, match="negative noise"):
        noise.sampled_figures(tmp_path, core, core)


def test_nan_contribution_raises(tmp_path, core):
    write_sample_run(tmp_path, nan_device=True)
    with pytest.raises(NoiseError, match="not a finite number"):
        noise.sampled_figures(tmp_path, core, core)


def test_missing_total_raises(tmp_path, core):
    write_sample_run(tmp_path)
    totals = {name: values for name, values in noise.read_raw(tmp_path / "sample_total.raw").items() if name != "onoise_total"}
    write_raw(tmp_path / "sample_total.raw", "Integrated Noise - V^2 or A^2", totals)
    with pytest.raises(NoiseError, match="no vector onoise_total"):
        noise.sampled_figures(tmp_path, core, core)


def test_missing_spectrum_raises(tmp_path, core):
    write_sample_run(tmp_path)
    write_hold_run(tmp_path)
    spectra = {name: values for name, values in noise.read_raw(tmp_path / "hold_spectrum.raw").items() if name != "onoise_spectrum"}
    write_raw(tmp_path / "hold_spectrum.raw", "Noise Spectral Density Curves - (V^2 or A^2)/Hz", spectra)
    with pytest.raises(NoiseError, match="no vector onoise_spectrum"):
        noise.sink_figures(tmp_path, core, core)


def test_nan_in_a_spectrum_raises(tmp_path, core):
    write_hold_run(tmp_path)
    spectra = noise.read_raw(tmp_path / "hold_spectrum.raw")
    spectra["onoise_spectrum"][10] = float("nan")
    write_raw(tmp_path / "hold_spectrum.raw", "Noise Spectral Density Curves - (V^2 or A^2)/Hz", spectra)
    with pytest.raises(NoiseError, match="not a finite number"):
        noise.sink_figures(tmp_path, core, core)


@pytest.mark.parametrize("text", ["", "Title: test\n", "garbage\nwithout a header\n"])
def test_empty_or_garbled_raw_file_raises(tmp_path, text):
    path = tmp_path / "sample_total.raw"
    path.write_text(text)
    with pytest.raises(NoiseError):
        noise.read_raw(path)


def test_truncated_raw_file_raises(tmp_path):
    path = tmp_path / "hold_spectrum.raw"
    write_raw(path, "Noise Spectral Density Curves", {"frequency": FREQ, "onoise_spectrum": np.ones_like(FREQ)})
    path.write_text(path.read_text()[:-200])
    with pytest.raises(NoiseError, match="values for"):
        noise.read_raw(path)


def test_raw_file_with_a_word_for_a_value_raises(tmp_path):
    path = tmp_path / "gate_total.raw"
    write_raw(path, "Integrated Noise", {"onoise_total": 1.0})
    path.write_text(path.read_text().replace("1.000000000000000e+00", "overflow"))
    with pytest.raises(NoiseError, match="not a number"):
        noise.read_raw(path)


def test_missing_raw_file_raises(tmp_path, core):
    (tmp_path / "sample.log").write_text(SAMPLE_LOG)
    with pytest.raises(NoiseError, match="wrote no output"):
        noise.sampled_figures(tmp_path, core, core)


@pytest.mark.parametrize("log, message", [
    ("", "printed 0 times"),
    (HOLD_LOG.replace("gm_eff_s = 7.393200e-05", "gm_eff_s = nan"), "not finite"),
    (HOLD_LOG + "gm_eff_s = 7.4e-05\n", "printed 2 times"),
    (HOLD_LOG.replace("gm_eff_s = 7.393200e-05", "gm_eff_s = -7.393200e-05"), "gm_eff"),
])
def test_garbled_hold_log_raises(tmp_path, core, log, message):
    write_hold_run(tmp_path)
    (tmp_path / "hold.log").write_text(log)
    with pytest.raises(NoiseError, match=message):
        noise.sink_figures(tmp_path, core, core)


def test_unsettled_loop_raises(tmp_path, core):
    write_sample_run(tmp_path)
    (tmp_path / "sample.log").write_text(SAMPLE_LOG.replace("snk_v = 1.599719e+00", "snk_v = 1.700000e+00"))
    with pytest.raises(NoiseError, match="from VREF"):
        noise.sampled_figures(tmp_path, core, core)


def test_held_sink_off_its_sample_raises(tmp_path, core):
    write_sample_run(tmp_path)
    write_hold_run(tmp_path)
    (tmp_path / "hold.log").write_text(HOLD_LOG.replace("sink_a = 6.399400e-05", "sink_a = 6.000000e-05"))
    with pytest.raises(NoiseError, match="held sink"):
        noise.figures_of(noise.sampled_figures(tmp_path, core, core), noise.sink_figures(tmp_path, core, core))
