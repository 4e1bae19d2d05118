"""The charge model on parameters and block-run outputs written by the tests themselves."""

from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from bucbal import model
from bucbal.model import ModelError

I_FULL = 63.5e-6
GM = 74e-6
STEP = 44e-9
C_DL = 15e-9
R_FARADAIC = 10e6


def parameters(**changes):
    """A full-scale pulse with round figures; every term is zero unless a test sets its parameter."""
    base = dict(
        temperature=300.0, vdd=5.0, sampled=I_FULL, hold=1.75, pedestal=0.0, snk_sampled=1.6, src_acquire=1.66,
        src_sampled=1.66, src_slope=0.0, ea_slope=0.0, make=0.0, ea_phase1=3.0, ea_phase2=3.7, gm=GM, sink_vref=I_FULL, sink_sampled=I_FULL,
        source_conductance=0.0, c_src=0.1e-12, c_hold=5e-12, c_int=20e-12, c_ea=1e-12, c_drain=0.03e-12,
        phase2_current=I_FULL, snk_gap=1.65, drain_gap=4.8, drain_phase2=4.8, leak=0.0,
        trim={code: code * STEP for code in model.TRIM_CODES}, length1=0.0, length2=0.0, offset=0.0,
    )
    base.update(changes)
    return model.Parameters(**base)


# closed forms

def test_kt_over_c():
    # 28.78 uV rms on 5 pF at 300 K, times 74 uS and 32 us
    assert model.kt_over_c(parameters()) == pytest.approx(6.815e-14, rel=1e-3)
    assert model.kt_over_c(parameters(c_hold=20e-12)) == pytest.approx(6.815e-14 / 2, rel=1e-3)


def test_droop_from_a_known_leakage():
    # 1 pA on 5 pF is 0.2 V/s; phase 2 starts 6 us after the sample edge and lasts 32 us
    assert model.droop(parameters(leak=1e-12)) == pytest.approx(GM * 0.2 * (32e-6 * 6e-6 + 32e-6**2 / 2), rel=1e-9)
    assert model.droop(parameters(leak=1e-12)) == pytest.approx(1.0419e-14, rel=1e-3)
    # the calibration's window starts later, so it sees more of the same droop
    later = model.droop_charge(GM, 1e-12, 5e-12, model.CAL_HOLD_TO_INTEGRATE, model.PHASE)
    assert later == pytest.approx(GM * 0.2 * (32e-6 * 34e-6 + 32e-6**2 / 2), rel=1e-9)


def test_injection_and_skew_closed_forms():
    assert model.injection(parameters(pedestal=0.2e-3)) == pytest.approx(-GM * 0.2e-3 * 32e-6)
    assert model.skew(parameters(length1=1e-9, length2=-1e-9)) == pytest.approx(I_FULL * 2e-9)


def test_drift_closed_form():
    # 150 nS and a 4.2 V/ms ramp, sampled 2 us before the end of a 32 us phase
    found = model.source_drift(parameters(source_conductance=150e-9, src_slope=4.2e3))
    assert found == pytest.approx(150e-9 * 4.2e3 * (30e-6 * 32e-6 - 32e-6**2 / 2), rel=1e-9)


def test_ramp_closed_form():
    # 0.3 pF on SRC and 1.1 pF on EA ramping at 4.2 V/ms take 5.88 nA, which phase 2 returns short for 32 us
    p = parameters(c_src=0.3e-12, c_ea=1.1e-12, ea_slope=4.2e3)
    assert model.ramp(p) == pytest.approx(1.4e-12 * 4.2e3 * 32e-6, rel=1e-9)
    assert model.ramp(p) == pytest.approx(1.8816e-13, rel=1e-4)
    # a second picofarad of pad adds 0.134 pC
    doubled = replace(p, c_ea=2.1e-12)
    assert model.ramp(doubled) - model.ramp(p) == pytest.approx(1e-12 * 4.2e3 * 32e-6, rel=1e-9)


# signs

@pytest.mark.parametrize("term, changes, sign", [
    (model.injection, dict(pedestal=0.2e-3), -1),
    (model.droop, dict(leak=1e-12), +1),
    (model.finite_gain, dict(sink_vref=I_FULL + 1e-9), -1),
    (model.sink_phase2, dict(phase2_current=I_FULL + 10e-9), -1),
    (model.make_loss, dict(make=-0.6e-12), -1),
    (model.src_node, dict(src_sampled=3.1), -1),
    (model.source_drift, dict(source_conductance=150e-9, src_slope=4.2e3), +1),
    (model.drain, dict(drain_phase2=3.4), +1),
    (model.ramp, dict(ea_slope=4.2e3), +1),
    (model.ramp, dict(ea_slope=-4.2e3), -1),
    (model.skew, dict(length1=1e-9), +1),
])
def test_term_signs(term, changes, sign):
    assert np.sign(term(parameters(**changes))) == sign
    assert term(parameters()) == pytest.approx(0, abs=1e-20)


def test_trim_signs_and_missing_code():
    p = parameters()
    assert model.trim_charge(p, 3) == pytest.approx(-3 * STEP * 32e-6)
    assert model.trim_charge(p, -3) == pytest.approx(3 * STEP * 32e-6)
    with pytest.raises(ModelError):
        model.trim_charge(p, 16)


def test_untrimmed_is_the_sum():
    p = parameters(pedestal=0.1e-3, make=-0.5e-12, drain_phase2=3.4, length1=1e-9)
    assert model.untrimmed(p) == pytest.approx(sum(model.terms(p).values()))
    assert model.untrimmed(p) == pytest.approx(-GM * 0.1e-3 * 32e-6 - 0.5e-12 + 0.03e-12 * 1.4 + I_FULL * 1e-9)


# search

@pytest.mark.parametrize("seen, code", [(-5e-12, -3), (5e-12, 3), (-0.39e-12, 0), (0.39e-12, 0), (-30e-12, -15), (30e-12, 15)])
def test_search_of_both_signs(seen, code):
    # one step is 1.408 pC: 5 pC needs three steps, and the search stops short of crossing zero
    assert model.search(parameters(), seen) == code


def test_search_every_magnitude():
    p = parameters()
    step = STEP * 32e-6
    for magnitude in range(16):
        seen = (magnitude + 0.5) * step
        assert model.search(p, seen) == magnitude
        assert model.search(p, -seen) == -magnitude


def test_search_with_comparator_offset():
    # 30 mV on 20 pF is 0.6 pC: a residual of +0.5 pC then reads low
    assert model.search(parameters(offset=30e-3), 0.5e-12) == 0
    assert model.search(parameters(offset=-30e-3), -0.5e-12) == 0
    assert model.search(parameters(offset=30e-3), 2.5e-12) == 1


def test_calibrated_charge_applies_the_found_trim():
    # a pedestal of 2.1 mV is -4.97 pC: calibration sees it and removes three steps
    p = parameters(pedestal=2.1e-3)
    assert model.search(p) == -3
    assert model.calibrated(p) == pytest.approx(model.untrimmed(p) + 3 * STEP * 32e-6)


def test_range_share():
    # the trim spans +-21.1 pC about its centre; -4.2 pC is a fifth of that
    p = parameters(make=-0.2 * 15 * STEP * 32e-6)
    assert model.range_share(p) == pytest.approx(20.0)
    with pytest.raises(ModelError):
        model.range_share(parameters(trim={code: 0.0 for code in model.TRIM_CODES}))


# block-run outputs

EDGE = 2e-9


def pulse(time, on, off, high=5.0, low=0.0):
    """A control that goes from low to high at on and back at off, with 2 ns edges that start there."""
    points = [0.0, on, on + EDGE, off, off + EDGE, 1.0]
    return np.interp(time, points, [low, low, high, high, low, low])


def double_layer(time, current):
    """The double layer's voltage under a series current, stepped with the trapezoidal rule, so that its
    charge over any span equals the trapezoidal integral of the current."""
    layer = np.zeros_like(time)
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        leak = step / (2 * R_FARADAIC * C_DL)
        layer[index] = (layer[index - 1] * (1 - leak) + step * (current[index] + current[index - 1]) / (2 * C_DL)) / (1 + leak)
    return layer


def phase1_wave(deficit=10e-9, pedestal=0.2e-3, slope=0.0, charging=1.4e-12, late1=0.9e-9, late2=-0.7e-9):
    """Acquire, a make at 4 us after which the electrode gets nothing for `deficit`, a sample edge at 34 us,
    the end of phase 1 at 36 us and a 3 us phase 2 from 40 us, with EA at 3.6 V there. SRC and EA ramp at
    `slope` in phase 1, which takes `charging` times it from the electrode current. SOURCE_TO_A's gate stays
    high `late1` longer than its drive, and A_TO_SINK's stays low `late2` longer."""
    time = np.linspace(0, 44e-6, 44001)
    make, sample = 4e-6, 34e-6
    rising = np.clip(time - make, 0.0, 32e-6) * slope
    current = np.where((time >= make + deficit) & (time < 36e-6), I_FULL - charging * slope, 0.0)
    hold = 1.75 + np.where(time > sample + 50e-9, pedestal, 0.0)
    ea = np.where(time > 40e-6, 3.6, 3.0 + rising)
    return {"time": time, "i_el": current, "v_dl": double_layer(time, current), "v_ea": ea, "v_src": 3.0 + rising, "v_snk": np.full_like(time, 1.6),
            "v_hold": hold, "m_p1": pulse(time, make, 36e-6 + late1), "m_sample": pulse(time, -1.0, sample),
            "m_p2": pulse(time, 40e-6, 43e-6), "g_a_to_sink_b": pulse(time, 40e-6, 43e-6 + late2, high=0.0, low=5.0),
            "d_p1": pulse(time, make, 36e-6, high=1.8), "d_p2": pulse(time, 40e-6, 43e-6, high=1.8)}


def test_phase1_make_and_pedestal():
    found = model.phase1_figures(phase1_wave(), c_src=0.3e-12, c_ea=1e-12, source_conductance=0.0)
    assert found["make"] == pytest.approx(-I_FULL * 10e-9, rel=0.02)
    assert found["pedestal"] == pytest.approx(0.2e-3)
    assert found["sampled"] == pytest.approx(I_FULL)
    # EA read 2.5 us into phase 2, moved to the phase's middle along the double layer's ramp
    assert found["ea_phase2"] == pytest.approx(3.6 + I_FULL * (2.5e-6 - 16e-6) / 15e-9)
    doubled = model.phase1_figures(phase1_wave(deficit=20e-9), c_src=0.3e-12, c_ea=1e-12, source_conductance=0.0)
    assert doubled["make"] == pytest.approx(2 * found["make"], rel=0.02)


def test_make_leaves_the_ramp_to_its_own_term():
    # SRC and EA (1.4 pF) ramping at 0.42 V/us take 0.59 uA, 0.59 pC over the make's first microsecond,
    # which the sampled current lacks as well; the make keeps only the 10 ns that the electrode missed
    found = model.phase1_figures(phase1_wave(slope=4.2e5), c_src=0.3e-12, c_ea=1.1e-12, source_conductance=0.0)
    assert found["src_slope"] == pytest.approx(4.2e5, rel=1e-6)
    assert found["ea_slope"] == pytest.approx(4.2e5, rel=1e-6)
    assert found["sampled"] == pytest.approx(I_FULL - 1.4e-12 * 4.2e5)
    assert found["make"] == pytest.approx(-found["sampled"] * 10e-9, rel=0.02)


def test_electrode_charge_from_the_double_layer():
    # 63.5 uA for 32 us into 15 nF beside 10 Mohm: V_dl = I R (1 - exp(-t / RC)), and the charge is I T
    time = np.linspace(0.0, 40e-6, 4001)
    on = np.clip(time - 4e-6, 0.0, None)
    layer = I_FULL * R_FARADAIC * (1 - np.exp(-on / (R_FARADAIC * C_DL)))
    assert model.electrode_charge(time, layer, 4e-6, 36e-6) == pytest.approx(I_FULL * 32e-6, rel=1e-4)
    assert model.electrode_charge(time, -layer, 4e-6, 36e-6) == pytest.approx(-I_FULL * 32e-6, rel=1e-4)
    assert model.electrode_charge(time, layer, 4e-6, 20e-6) == pytest.approx(I_FULL * 16e-6, rel=1e-4)
    # a double layer held at 0.1 V passes its Faradaic 10 nA alone, 0.4 pC in 40 us
    assert model.electrode_charge(time, np.full_like(time, 0.1), 0.0, 40e-6) == pytest.approx(0.4e-12, rel=1e-9)
    with pytest.raises(model.WaveformError):
        model.electrode_charge(time, layer, 36e-6, 4e-6)
    with pytest.raises(model.TermError):
        model.electrode_charge(time, layer, 4e-6, 41e-6)


def test_make_follows_the_double_layer():
    # a 1 pC spike in the series current that the double layer never saw, as a coarse step leaves at the
    # make, moves nothing; 1 pC more lost from the double layer moves the make by -1 pC
    clean = model.phase1_figures(phase1_wave(), c_src=0.3e-12, c_ea=1e-12, source_conductance=0.0)
    wave = phase1_wave()
    spike = (wave["time"] > 4.1e-6) & (wave["time"] < 4.1e-6 + 2.5e-9)
    wave["i_el"] = np.where(spike, wave["i_el"] + 1e-12 / 2e-9, wave["i_el"])
    spiked = model.phase1_figures(wave, c_src=0.3e-12, c_ea=1e-12, source_conductance=0.0)
    assert spiked["make"] == pytest.approx(clean["make"], abs=1e-16)
    wave = phase1_wave()
    wave["v_dl"] = np.where(wave["time"] > 4.5e-6, wave["v_dl"] - 1e-12 / C_DL, wave["v_dl"])
    lost = model.phase1_figures(wave, c_src=0.3e-12, c_ea=1e-12, source_conductance=0.0)
    assert lost["make"] - clean["make"] == pytest.approx(-1e-12, rel=1e-3)


def pulse_wave(series_error=0.0):
    """One pulse of +2 nC and -2 nC less 1 pC inside controls that switch at 4, 40 and 76 us; series_error is a
    charge that the series current shows in phase 1 and the double layer does not."""
    time = np.linspace(0.0, 78e-6, 7801)
    current = np.where((time > 4.1e-6) & (time < 36.1e-6), I_FULL, 0.0) - np.where((time > 40.1e-6) & (time < 72.1e-6), I_FULL - 1e-12 / 32e-6, 0.0)
    wave = {"time": time, "i_el": current, "v_dl": double_layer(time, current), "m_p1": pulse(time, 4e-6, 36e-6),
            "m_p2": pulse(time, 40e-6, 72e-6), "m_short": pulse(time, 2e-6, 76e-6)}
    wave["i_el"] = np.where((time > 10e-6) & (time < 20e-6), current + series_error / 10e-6, current)
    return wave


def test_transistor_pulse_from_the_double_layer():
    net, check = model.pulse_figures(pulse_wave())
    assert net == pytest.approx(1e-12, rel=1e-3)
    assert check == pytest.approx(0.0, abs=1e-16)
    net, check = model.pulse_figures(pulse_wave(series_error=0.1e-12))
    assert net == pytest.approx(1e-12, rel=1e-3)
    assert check == pytest.approx(0.1e-12, rel=1e-3)
    net, check = model.pulse_figures(pulse_wave(series_error=-0.1e-12))
    assert check == pytest.approx(-0.1e-12, rel=1e-3)
    wave = pulse_wave()
    del wave["v_dl"]
    with pytest.raises(model.WaveformError):
        model.pulse_figures(wave)
    wave = pulse_wave()
    wave["m_p2"] = np.zeros_like(wave["time"])
    with pytest.raises(model.WaveformError):
        model.pulse_figures(wave)


def test_ramp_is_read_clear_of_the_make():
    # EA settles by 50 mV over the first 2 us of phase 1; the ramp at the sample edge leaves that out,
    # while SRC's slope from the make's end to the sample edge takes part of it
    wave = phase1_wave(slope=4.2e3)
    settling = 0.05 * (1 - np.exp(-np.clip(wave["time"] - 4e-6, 0.0, None) / 2e-6))
    wave["v_ea"] = np.where(wave["time"] < 40e-6, wave["v_ea"] + settling, wave["v_ea"])
    wave["v_src"] = wave["v_src"] + settling
    found = model.phase1_figures(wave, c_src=0.3e-12, c_ea=1.1e-12, source_conductance=0.0)
    assert found["ea_slope"] == pytest.approx(4.2e3, rel=1e-3)
    assert found["src_slope"] > 1.02 * 4.2e3


def test_switch_lengths():
    found = model.phase1_figures(phase1_wave(), c_src=0.3e-12, c_ea=1e-12, source_conductance=0.0)
    assert found["length1"] == pytest.approx(0.9e-9, abs=0.02e-9)
    assert found["length2"] == pytest.approx(-0.7e-9, abs=0.02e-9)
    swapped = model.phase1_figures(phase1_wave(late1=-0.7e-9, late2=0.9e-9), c_src=0.3e-12, c_ea=1e-12, source_conductance=0.0)
    assert swapped["length1"] == pytest.approx(-0.7e-9, abs=0.02e-9)
    assert swapped["length2"] == pytest.approx(0.9e-9, abs=0.02e-9)
    assert model.skew(model.replace(parameters(), **{k: found[k] for k in ("length1", "length2")})) == pytest.approx(I_FULL * 1.6e-9, rel=0.03)


def test_switch_lengths_need_their_edges():
    wave = phase1_wave()
    wave["g_a_to_sink_b"] = 5.0 - wave["g_a_to_sink_b"]  # an NMOS gate in its place: high while on
    with pytest.raises(ModelError):
        model.phase1_figures(wave, 0.3e-12, 1e-12, 0.0)
    wave = phase1_wave()
    wave["d_p2"] = np.zeros_like(wave["time"])  # drive never moves
    with pytest.raises(ModelError):
        model.phase1_figures(wave, 0.3e-12, 1e-12, 0.0)
    wave = phase1_wave()
    del wave["d_p1"]
    with pytest.raises(model.WaveformError):
        model.phase1_figures(wave, 0.3e-12, 1e-12, 0.0)


def test_phase1_needs_its_edges():
    wave = phase1_wave()
    wave["m_sample"] = 5.0 - wave["m_sample"]  # sample rises instead of falling
    with pytest.raises(ModelError):
        model.phase1_figures(wave, 0.3e-12, 1e-12, 0.0)
    wave = phase1_wave()
    wave["m_p2"] = np.zeros_like(wave["time"])  # no phase 2
    with pytest.raises(ModelError):
        model.phase1_figures(wave, 0.3e-12, 1e-12, 0.0)
    wave = phase1_wave()
    del wave["v_hold"]
    with pytest.raises(model.WaveformError):
        model.phase1_figures(wave, 0.3e-12, 1e-12, 0.0)
    wave = phase1_wave()
    del wave["v_dl"]
    with pytest.raises(model.WaveformError):
        model.phase1_figures(wave, 0.3e-12, 1e-12, 0.0)


def node_log(**changes):
    omega = 2 * np.pi * 1e5
    values = dict(i_sink=-I_FULL, i_src=I_FULL, i_sink_up=-(I_FULL + GM * 1e-3), i_sink_vref=-(I_FULL + 0.3e-9),
                  i_src_up=I_FULL - 30e-9, y_src=-0.3e-12 * omega, y_hold=-5e-12 * 2 * np.pi * 1e3,
                  y_int=-20e-12 * omega, y_ea=-1.1e-12 * omega, i_snk_gap=-2e-9, drain_gap=4.82, i_ea=-(I_FULL + 1e-9),
                  i_snk_phase2=-3e-9, drain_phase2=3.45, y_ea_drain=-1.14e-12 * omega)
    values.update(changes)
    lines = [f"model_nodes {name} {value:.10g}" for name, value in values.items() if value is not None]
    lines += [f"model_trim {code} {-(I_FULL + 1e-9 + code * STEP):.10g} {-3e-9:.10g}" for code in model.TRIM_CODES]
    return "\n".join(lines) + "\n"


def test_node_figures():
    found = model.node_figures(node_log())
    assert found["gm"] == pytest.approx(GM, rel=1e-6)
    # HOLD is read at 1 kHz, the other nodes at 100 kHz
    assert found["c_hold"] == pytest.approx(5e-12)
    assert found["c_src"] == pytest.approx(0.3e-12)
    assert found["c_drain"] == pytest.approx(0.04e-12, rel=1e-6)
    assert found["source_conductance"] == pytest.approx(150e-9)
    assert found["phase2_current"] == pytest.approx(I_FULL + 4e-9)
    assert found["trim"][5] == pytest.approx(5 * STEP, rel=1e-6)
    assert found["trim"][-5] == pytest.approx(-5 * STEP, rel=1e-6)


@pytest.mark.parametrize("log", [
    node_log(y_hold=None),
    node_log().replace("model_nodes c", "model_nodes c").replace("i_src_up", "i_src_up garbled"),
    node_log().replace("model_trim 7 ", "model_trim_ 7 "),
    node_log(i_snk_gap=8e-6),
    node_log(y_hold=+1e-7),
    node_log().replace("model_nodes drain_gap 4.82", "model_nodes drain_gap nan"),
    "",
])
def test_node_figures_refuse_bad_logs(log):
    with pytest.raises(ModelError):
        model.node_figures(log)


def test_leak_line():
    assert model.leak_figure("model_leak i_hold -5.9e-15\n") == pytest.approx(5.9e-15)
    for log in ("", "model_leak i_hold -5.9e-15\nmodel_leak i_hold 1e-15\n", "model_leak i_hold inf\n"):
        with pytest.raises(ModelError):
            model.leak_figure(log)


def test_offset_line():
    assert model.offset_figure("offset_mv = 1.75\n") == pytest.approx(1.75e-3)
    for log in ("", "offset_mv = 1.75\noffset_mv = 2\n", "offset_mv = nan\n"):
        with pytest.raises(ModelError):
            model.offset_figure(log)


# Monte Carlo

def mismatch_log(copies=5, spread=0.02, comparators=4):
    generator = np.random.default_rng(3)
    lines = ["model_mismatch trim 0 " + " ".join("1e-12" for _ in range(copies))]
    for code in model.TRIM_BITS:
        lines.append(f"model_mismatch trim {code} " + " ".join(f"{1e-12 + code * STEP * (1 + spread * generator.standard_normal()):.10g}"
                                                              for _ in range(copies)))
    lines.append("model_mismatch comparator offset " + " ".join(f"{value:.6g}" for value in 3e-3 * generator.standard_normal(comparators)))
    return "\n".join(lines) + "\n"


def copy_figures(copies=5, spread=0.02):
    """Phase-1 figures of copies about the round-figure pulse."""
    generator = np.random.default_rng(4)
    base = parameters(pedestal=0.15e-3, make=-0.3e-12, src_acquire=1.7, src_sampled=3.1, src_slope=4.2e3, ea_slope=4.25e3)
    return [{"sampled": I_FULL * (1 + spread * generator.standard_normal()), "pedestal": 0.15e-3 + 20e-6 * generator.standard_normal(),
             "make": -0.3e-12 * (1 + 0.1 * generator.standard_normal()), "src_acquire": 1.7, "src_sampled": 3.1 + 0.01 * generator.standard_normal(),
             "src_slope": 4.2e3, "ea_slope": 4.25e3 + 10 * generator.standard_normal(), "length1": 0.9e-9 + 0.05e-9 * generator.standard_normal(), "length2": -0.7e-9}
            for _ in range(copies)], base


def test_mismatch_samples_build_codes_from_bits():
    samples = model.mismatch_samples(mismatch_log(), 5, 4)
    assert samples["trim"].shape == (5, 31) and samples["offset"].shape == (4,)
    lines = dict((line.rsplit(" ", 5)[0], np.array(line.split()[3:], dtype=float)) for line in mismatch_log().splitlines())
    bit = {code: lines[f"model_mismatch trim {code}"] - 1e-12 for code in model.TRIM_BITS}
    assert samples["trim"][:, model.TRIM_CODES.index(11)] == pytest.approx(bit[8] + bit[2] + bit[1])
    assert samples["trim"][:, model.TRIM_CODES.index(-6)] == pytest.approx(bit[-4] + bit[-2])
    assert np.all(samples["trim"][:, model.TRIM_CODES.index(0)] == 0)
    with pytest.raises(ModelError):
        model.mismatch_samples(mismatch_log().replace("comparator offset", "comparator offsets"), 5, 4)
    with pytest.raises(ModelError):
        model.mismatch_samples(mismatch_log(), 6, 4)
    with pytest.raises(ModelError):
        model.mismatch_samples(mismatch_log(), 5, 5)
    with pytest.raises(ModelError):
        model.mismatch_samples(mismatch_log().replace("model_mismatch trim -4 ", "model_mismatch trim -4x "), 5, 4)
    garbled = [line.replace(line.split()[3], "garbled") if line.startswith("model_mismatch trim 2 ") else line
               for line in mismatch_log().splitlines()]
    with pytest.raises(ModelError):
        model.mismatch_samples("\n".join(garbled), 5, 4)


def test_copy_parameters():
    copies, base = copy_figures()
    figures = copies[0]
    own = model.copy_parameters(base, figures)
    assert own.pedestal == figures["pedestal"]
    assert own.source_conductance == base.source_conductance
    centre = {name: np.mean([copy[name] for copy in copies]) for name in model.COPY_FIGURES}
    moved = model.copy_parameters(replace(base, source_conductance=150e-9), figures, centre)
    assert moved.pedestal == pytest.approx(base.pedestal + figures["pedestal"] - centre["pedestal"])
    assert moved.make == pytest.approx(base.make + figures["make"] - centre["make"])
    # the source's conductance follows its current
    ratio = (base.sampled + figures["sampled"] - centre["sampled"]) / base.sampled
    assert moved.source_conductance == pytest.approx(150e-9 * ratio)


def test_copy_header():
    header = "* tt\n.param MC_MM_SWITCH=0\n.param mismatch_factor=1\n.option seed=1 reltol=1e-3 method=gear\n.temp 27\n"
    copy = model.copy_header(header, 17)
    assert ".param MC_MM_SWITCH=1\n" in copy
    assert ".option seed=17 reltol=1e-3 method=gear\n" in copy
    assert "mismatch_factor=1" in copy
    for broken in (header.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"), header.replace("seed=1 ", ""),
                   header + ".option seed=2\n", ""):
        with pytest.raises(ModelError):
            model.copy_header(broken, 3)


def test_run_copies_fails_on_a_broken_copy(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1\n")
    written = []

    def fake(name, folder, header_path, netlist, params=()):
        written.append(Path(header_path).read_text())
        wave = phase1_wave()
        if "seed=2" in written[-1]:
            del wave["v_hold"]
        names = list(wave)
        np.savetxt(folder / "phase1.txt", np.column_stack([wave[n] for n in names]), header=" ".join(names), comments="")
        return ""

    monkeypatch.setattr(model, "simulate", fake)
    base = parameters()
    found = model.run_copies(tmp_path / "one", header, tmp_path / "netlist.spice", 1, base)
    assert found[0]["pedestal"] == pytest.approx(0.2e-3)
    assert "seed=1" in written[0] and "MC_MM_SWITCH=1" in written[0]
    with pytest.raises((ModelError, model.WaveformError)):
        model.run_copies(tmp_path / "two", header, tmp_path / "netlist.spice", 2, base)
    assert "seed=2" in written[-1]

    def failed(*args, **kwargs):
        raise ModelError("ngspice ended with code 1")

    monkeypatch.setattr(model, "simulate", failed)
    with pytest.raises(ModelError):
        model.run_copies(tmp_path / "three", header, tmp_path / "netlist.spice", 3, base)


def test_montecarlo_yield():
    samples = model.mismatch_samples(mismatch_log(), 5, 4)
    copies, base = copy_figures()
    results, share = model.montecarlo(base, copies, samples, 200, seed=1)
    assert results.shape == (200, 4)
    assert share == 100.0
    # centred on the run's own figures
    assert np.mean(results[:, 0]) == pytest.approx(model.untrimmed(base), abs=0.02e-12)
    # a make loss of 12 pC that calibration cannot see fails every sample
    results, share = model.montecarlo(replace(base, make=-12e-12), copies, samples, 200, seed=1)
    assert share == 0.0
    again, _ = model.montecarlo(replace(base, make=-12e-12), copies, samples, 200, seed=1)
    assert np.array_equal(results, again)
    with pytest.raises(ModelError):
        model.montecarlo(base, [], samples, 10, seed=1)


def test_montecarlo_spread_follows_the_copies():
    samples = model.mismatch_samples(mismatch_log(copies=8), 8, 4)
    copies, base = copy_figures(copies=8)
    results, _ = model.montecarlo(base, copies, samples, 4000, seed=2)
    own = [model.untrimmed(model.copy_parameters(base, figures)) for figures in copies]
    assert np.std(results[:, 0]) == pytest.approx(np.std(own, ddof=1), rel=0.1)
    # twice the pedestal spread in the copies gives a wider spread
    wider = [dict(figures, pedestal=2 * figures["pedestal"] - 0.15e-3) for figures in copies]
    wide, _ = model.montecarlo(base, wider, samples, 4000, seed=2)
    assert np.std(wide[:, 0]) > 1.3 * np.std(results[:, 0])


def test_draw_needs_copies():
    with pytest.raises(ModelError):
        model.draw([np.ones((2, 3))], 10, seed=1)
    with pytest.raises(ModelError):
        model.draw([np.ones(5)], 10, seed=1)


def test_draw_follows_the_copies_spread():
    generator = np.random.default_rng(5)
    first = generator.standard_normal((8, 2)) * [1.0, 3.0]
    second = generator.standard_normal((8, 1)) * 0.5 + 7.0
    one, two = model.draw([first, second], 20000, seed=2)
    assert one.shape == (20000, 2) and two.shape == (20000, 1)
    assert np.std(one, axis=0) == pytest.approx(np.std(first, axis=0, ddof=1), rel=0.05)
    assert np.mean(two) == pytest.approx(7.0 + np.mean(second - 7.0), abs=0.02)
    assert np.std(two) == pytest.approx(np.std(second, ddof=1), rel=0.05)
    # the groups are drawn apart
    assert abs(np.corrcoef(one[:, 0], two[:, 0])[0, 1]) < 0.05


def test_spread():
    assert model.spread([3.0, -1.0, 2.0]) == pytest.approx((-1.0, 3.0, np.std([3.0, -1.0, 2.0], ddof=1)))
    assert model.spread([-1.0, 2.0, 3.0])[:2] == (-1.0, 3.0)
    with pytest.raises(ModelError):
        model.spread([1.0])
