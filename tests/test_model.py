"""The charge model on parameters and block-run outputs written by the tests themselves."""

from dataclasses import replace

import numpy as np
import pytest

from bucbal import model
from bucbal.model import ModelError

I_FULL = 63.5e-6
GM = 74e-6
STEP = 44e-9


def parameters(**changes):
    """A full-scale pulse with round figures; every term is zero unless a test sets its parameter."""
    base = dict(
        temperature=300.0, vdd=5.0, sampled=I_FULL, hold=1.75, pedestal=0.0, snk_sampled=1.6, src_acquire=1.66,
        src_sampled=1.66, src_slope=0.0, make=0.0, ea_phase1=3.0, ea_phase2=3.7, gm=GM, sink_vref=I_FULL, sink_sampled=I_FULL,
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


def test_pad_drains_back_in_cycle_21():
    # 20 kohm on 1 pF is 20 ns, so 4 us leaves nothing; a 200 nF pad would keep exp(-1)
    assert abs(model.pad(parameters())) < 1e-20
    slow = parameters(c_ea=0.2e-9)
    end = 3.7 - I_FULL * 32e-6 / (2 * 15e-9)
    assert model.pad(slow) == pytest.approx(-0.2e-9 * (end - 1.6) * np.exp(-1), rel=1e-6)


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

def phase1_wave(deficit=10e-9, pedestal=0.2e-3):
    """Acquire, a make at 4 us after which the electrode gets nothing for `deficit`, a sample edge at 34 us,
    the end of phase 1 at 36 us and phase 2 from 40 us, with EA at 3.6 V there."""
    time = np.linspace(0, 43e-6, 43001)
    make, sample = 4e-6, 34e-6
    current = np.where(time >= make + deficit, I_FULL, 0.0)
    hold = 1.75 + np.where(time > sample + 50e-9, pedestal, 0.0)
    control = np.where((time > make) & (time < 36e-6), 5.0, 0.0)
    sampling = np.where(time > sample, 0.0, 5.0)
    phase2 = np.where(time > 40e-6, 5.0, 0.0)
    ea = np.where(time > 40e-6, 3.6, 3.0)
    return {"time": time, "i_el": current, "v_ea": ea, "v_src": np.full_like(time, 3.0), "v_snk": np.full_like(time, 1.6),
            "v_hold": hold, "m_p1": control, "m_sample": sampling, "m_p2": phase2}


def test_phase1_make_and_pedestal():
    found = model.phase1_figures(phase1_wave(), c_src=0.3e-12, c_ea=1e-12, source_conductance=0.0)
    assert found["make"] == pytest.approx(-I_FULL * 10e-9, rel=0.02)
    assert found["pedestal"] == pytest.approx(0.2e-3)
    assert found["sampled"] == pytest.approx(I_FULL)
    # EA read 2.5 us into phase 2, moved to the phase's middle along the double layer's ramp
    assert found["ea_phase2"] == pytest.approx(3.6 + I_FULL * (2.5e-6 - 16e-6) / 15e-9)
    doubled = model.phase1_figures(phase1_wave(deficit=20e-9), c_src=0.3e-12, c_ea=1e-12, source_conductance=0.0)
    assert doubled["make"] == pytest.approx(2 * found["make"], rel=0.02)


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


def node_log(**changes):
    omega = 2 * np.pi * 1e5
    values = dict(i_sink=-I_FULL, i_src=I_FULL, i_sink_up=-(I_FULL + GM * 1e-3), i_sink_vref=-(I_FULL + 0.3e-9),
                  i_src_up=I_FULL - 30e-9, y_src=-0.3e-12 * omega, y_hold=-5e-12 * omega,
                  y_int=-20e-12 * omega, y_ea=-1.1e-12 * omega, i_snk_gap=-2e-9, drain_gap=4.82, i_ea=-(I_FULL + 1e-9),
                  i_snk_phase2=-3e-9, drain_phase2=3.45, y_ea_drain=-1.14e-12 * omega)
    values.update(changes)
    lines = [f"model_nodes {name} {value:.10g}" for name, value in values.items() if value is not None]
    lines += [f"model_trim {code} {-(I_FULL + 1e-9 + code * STEP):.10g} {-3e-9:.10g}" for code in model.TRIM_CODES]
    return "\n".join(lines) + "\n"


def test_node_figures():
    found = model.node_figures(node_log())
    assert found["gm"] == pytest.approx(GM, rel=1e-6)
    assert found["c_hold"] == pytest.approx(5e-12)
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


def test_edge_lengths():
    time = np.linspace(0, 8e-6, 80001)

    def square(on, off, rising=True):
        high = (time > on) & (time < off)
        return np.where(high if rising else ~high, 5.0, 0.0)

    wave = {"time": time, "d_p1": square(1e-6, 3e-6), "d_p2": square(5e-6, 7e-6),
            "g_b_to_sink": square(1.0009e-6, 3.0018e-6), "g_supply_to_b_b": square(5.0017e-6, 7.0010e-6, rising=False),
            "g_a_to_sink_b": square(5.0017e-6, 7.0010e-6, rising=False)}
    found = model.edge_figures(wave)
    assert found["length1"] == pytest.approx(0.9e-9, abs=0.15e-9)
    assert found["length2"] == pytest.approx(-0.7e-9, abs=0.15e-9)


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

def mismatch_log(copies=5, spread=0.02):
    generator = np.random.default_rng(3)
    source = I_FULL * (1 + spread * generator.standard_normal(copies))
    lines = ["model_mismatch source current " + " ".join(f"{-value:.10g}" for value in source)]
    lines.append("model_mismatch trim 0 " + " ".join("1e-12" for _ in range(copies)))
    for code in model.TRIM_BITS:
        lines.append(f"model_mismatch trim {code} " + " ".join(f"{1e-12 + code * STEP * (1 + spread * generator.standard_normal()):.10g}"
                                                              for _ in range(copies)))
    lines.append("model_mismatch comparator offset " + " ".join(f"{value:.6g}" for value in 3e-3 * generator.standard_normal(copies)))
    lines.append("model_mismatch hold pedestal " + " ".join(f"{value:.6g}" for value in 0.16e-3 + 20e-6 * generator.standard_normal(copies)))
    return "\n".join(lines) + "\n"


def test_mismatch_samples_build_codes_from_bits():
    samples = model.mismatch_samples(mismatch_log(), 5)
    column = model.TRIM_CODES.index(11)
    bits = model.mismatch_samples(mismatch_log(), 5)["trim"]
    assert samples["trim"][:, column] == pytest.approx(bits[:, model.TRIM_CODES.index(8)] + bits[:, model.TRIM_CODES.index(2)]
                                                       + bits[:, model.TRIM_CODES.index(1)])
    assert np.all(samples["source"] > 0)
    with pytest.raises(ModelError):
        model.mismatch_samples(mismatch_log().replace("comparator offset", "comparator offsets"), 5)
    with pytest.raises(ModelError):
        model.mismatch_samples(mismatch_log(), 6)
    with pytest.raises(ModelError):
        model.mismatch_samples(mismatch_log().replace("hold pedestal", "hold"), 5)


def test_montecarlo_yield():
    samples = model.mismatch_samples(mismatch_log(), 5)
    results, share = model.montecarlo(parameters(pedestal=0.1e-3), samples, 200, seed=1)
    assert results.shape == (200, 4)
    assert share == 100.0
    # a make loss of 12 pC that calibration cannot see fails every sample
    results, share = model.montecarlo(parameters(make=-12e-12), samples, 200, seed=1)
    assert share == 0.0
    again, _ = model.montecarlo(parameters(make=-12e-12), samples, 200, seed=1)
    assert np.array_equal(results, again)


def test_draw_needs_copies():
    samples = model.mismatch_samples(mismatch_log(copies=2), 2)
    with pytest.raises(ModelError):
        model.draw(samples, 10, seed=1)


def test_draw_follows_the_copies_spread():
    samples = model.mismatch_samples(mismatch_log(copies=8, spread=0.02), 8)
    source, trims, offsets, pedestals = model.draw(samples, 20000, seed=2)
    assert np.std(source) == pytest.approx(np.std(samples["source"], ddof=1), rel=0.05)
    assert np.mean(offsets) == pytest.approx(np.mean(samples["offset"]), abs=2e-4)
    assert np.std(pedestals) == pytest.approx(np.std(samples["pedestal"], ddof=1), rel=0.05)
