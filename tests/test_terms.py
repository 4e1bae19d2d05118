"""Charge terms on waveforms of known terms, written by the tests themselves."""

import numpy as np
import pytest

from bucbal import terms
from bucbal.charge import WaveformError

EDGE = 2e-9
STEP = 10e-9
STARTS = (10e-6, 120e-6)
CURRENTS = (63.0e-6, 63.5e-6)
GM = 74e-6
HOLD = 1.75
C_EA = 1.1e-12
C_SRC = 0.15e-12
C_SNK = 0.3e-12
C_DRAIN = 0.2e-12
LEAK = 3e-9


def square(time, start, stop, high=5.0):
    rise = np.clip((time - start) / EDGE, 0, 1)
    fall = np.clip((time - stop) / EDGE, 0, 1)
    return high * (rise - fall)


def between(time, start, stop):
    return (time >= start) & (time < stop)


def ramp(time, start, stop, low, high):
    """Linear from low at start to high at stop, and flat outside."""
    return low + (high - low) * np.clip((time - start) / (stop - start), 0, 1)


def sweep(time, value, settings, level, capacitance, falling_first, clamp=np.inf):
    """Two constant-current ramps of a node from level, with a steady leak into it, the first held below clamp."""
    start, current, first, second = settings
    sign = -1 if falling_first else 1
    turn = start + first
    end = turn + second
    rate_first = (sign * current + LEAK) / capacitance
    rate_second = (-sign * current + LEAK) / capacitance
    turned = min(level + rate_first * first, clamp)
    rising = np.minimum(level + rate_first * (time - start), clamp)
    value = np.where(between(time, start, turn), rising, value)
    value = np.where(between(time, turn, end), turned + rate_second * (time - turn), value)
    return np.where(time >= end, turned + rate_second * second, value)


def synthetic(pedestal=-0.1e-3, droop_rate=2.0, skew=10e-9, drift=20e-9, ea_left=5e-3, snk_step=1e-3, missing=0.6e-12):
    """Two pulses and the three sweeps, with every term set by an argument or a constant above."""
    time = np.arange(0, 270e-6, STEP)
    wave = {name: np.zeros_like(time) for name in terms.SIGNALS + ["i_el"]}
    wave["time"] = time
    wave["v_ea"] += 1.6
    wave["v_src"] += 1.66
    wave["v_snk"] += 1.6
    wave["v_drain"] += 1.6
    wave["v_hold"] += HOLD

    for index, (start, current) in enumerate(zip(STARTS, CURRENTS)):
        make1, break1 = start + 16e-6, start + 48e-6 + (skew if index else 0)
        sample = start + 46e-6
        make2, break2 = start + 52e-6, start + 84e-6
        close = start + 88e-6
        wave["m_p1"] += square(time, make1, break1)
        wave["m_sample"] += square(time, start, sample)
        wave["m_a2s"] += square(time, make2, break2)
        wave["m_short"] += square(time, start + 14e-6, close)
        wave["v_gate_ss"] += square(time, start, make1 + 10e-9)

        held = HOLD + current / GM
        hold = np.where(time >= start, held, wave["v_hold"])
        hold = np.where(time >= sample + 0.2e-6, held + pedestal, hold)
        hold = np.where(time >= make2, held + pedestal + droop_rate * (time - make2), hold)
        hold = np.where(time >= break2, held + pedestal + droop_rate * (break2 - make2), hold)
        wave["v_hold"] = np.where(time >= start, hold, wave["v_hold"])

        # phase 1: the sampled current, higher by drift early on
        phase1 = between(time, make1, break1)
        wave["i_el"] = np.where(phase1, current, wave["i_el"])
        wave["i_el"] = np.where(between(time, make1, sample - 2e-6), current + drift, wave["i_el"])
        charging = C_SRC * (3.1 - 1.66) + C_EA * (2.9 - 1.6) + missing
        wave["i_el"] = np.where(between(time, make1 + 0.05e-6, make1 + 0.15e-6), current + drift - charging / 0.1e-6, wave["i_el"])
        wave["v_src"] = np.where(between(time, start, make1), 1.66, wave["v_src"])
        wave["v_src"] = np.where(between(time, make1, break1), 3.1, wave["v_src"])
        wave["v_src"] = np.where(time >= break1, 3.1, wave["v_src"])
        wave["v_ea"] = np.where(phase1, 2.9, wave["v_ea"])
        wave["v_ea"] = np.where(between(time, break1, make2), 2.4, wave["v_ea"])

        # phase 2: the held current with the pedestal and the drift of HOLD
        phase2 = between(time, make2, break2)
        wave["i_el"] = np.where(phase2, -(current + GM * (wave["v_hold"] - held)), wave["i_el"])
        wave["v_ea"] = np.where(phase2, 3.6, wave["v_ea"])
        wave["v_drain"] = np.where(between(time, break1, make2), 4.8, wave["v_drain"])
        wave["v_drain"] = np.where(phase2, 3.4, wave["v_drain"])
        wave["v_snk"] = np.where(between(time, break1, make2), 1.654, wave["v_snk"])
        wave["v_snk"] = np.where(phase2, ramp(time, make2, break2, 1.654, 1.654 + snk_step), wave["v_snk"])

        # cycle 21: EA's pad returns through the electrode within 1 us
        fall = between(time, break2, break2 + 1e-6)
        end = 1.6 + ea_left
        wave["v_ea"] = np.where(fall, ramp(time, break2, break2 + 1e-6, 3.6, end), wave["v_ea"])
        wave["v_ea"] = np.where(between(time, break2 + 1e-6, start + 110e-6), end, wave["v_ea"])
        wave["i_el"] = np.where(fall, C_EA * (3.6 - end) / 1e-6, wave["i_el"])

    wave["v_ea"] = np.where(time >= STARTS[1] + 88e-6, 1.6, wave["v_ea"])
    wave["v_src"] = sweep(time, wave["v_src"], terms.SWEEP_SRC, 3.75, C_SRC, True)
    wave["v_snk"] = sweep(time, wave["v_snk"], terms.SWEEP_SNK, 2.0, C_SNK, False)
    wave["v_drain"] = sweep(time, wave["v_drain"], terms.SWEEP_DRAIN, 2.0, C_DRAIN, False, clamp=5.6)
    return wave


def approx(expected, rel=1e-6):
    return pytest.approx(expected, rel=rel, abs=0)


def measured(**settings):
    return terms.terms(synthetic(**settings))


def test_sweep_charge_cancels_a_steady_leak():
    time = np.arange(0, 40e-6, STEP)
    value = sweep(time, np.zeros_like(time) + 3.0, (5e-6, 0.04e-6, 9e-6, 14e-6), 3.0, 0.15e-12, True)
    charge = terms.sweep_charge(time, value, (5e-6, 0.04e-6, 9e-6, 14e-6), 1.5, 2.5)
    assert charge == approx(0.15e-12 * 1.0, rel=1e-3)


def test_known_terms():
    found, figures = measured()
    length2 = 32e-6
    assert figures["gm_eff"] == approx(GM, rel=1e-3)
    assert found["src"] == approx(-C_SRC * (3.1 - 1.66), rel=2e-3)
    assert found["drain"] == approx(C_DRAIN * (4.8 - 3.4), rel=2e-3)
    assert found["injection"] == approx(GM * 0.1e-3 * length2, rel=2e-3)
    assert found["droop"] == approx(-GM * 2.0 * length2**2 / 2, rel=2e-3)
    assert found["skew"] == approx(CURRENTS[1] * 10e-9, rel=2e-2)
    assert found["drift"] == approx(20e-9 * (46e-6 - 2e-6 - 17e-6), rel=2e-3)
    assert found["make"] == approx(20e-9 * 1e-6 - 0.6e-12, rel=3e-2)
    assert figures["overlap"] == approx(10e-9, rel=0.1)
    assert figures["c_ea"] == approx(C_EA, rel=1e-2)
    assert found["pad"] == approx(-C_EA * 5e-3, rel=2e-2)
    assert figures["c_snk"] == approx(C_SNK, rel=1e-2)
    assert found["snk"] == approx(-C_SNK * 1e-3, rel=2e-2)


def test_sum_and_remainder():
    found, figures = measured()
    total, left = terms.explain(found, figures["net"])
    assert total == approx(sum(found.values()))
    assert left == approx(figures["net"] - total)
    with pytest.raises(terms.TermError):
        terms.explain({}, 1e-12)


@pytest.mark.parametrize(
    "setting, term, sign",
    [
        ({"pedestal": -0.1e-3}, "injection", 1),
        ({"pedestal": 0.1e-3}, "injection", -1),
        ({"droop_rate": 2.0}, "droop", -1),
        ({"droop_rate": -2.0}, "droop", 1),
        ({"skew": 10e-9}, "skew", 1),
        ({"skew": -10e-9}, "skew", -1),
        ({"drift": 20e-9}, "drift", 1),
        ({"drift": -20e-9}, "drift", -1),
        ({"ea_left": 5e-3}, "pad", -1),
        ({"ea_left": -5e-3}, "pad", 1),
        ({"snk_step": 1e-3}, "snk", -1),
        ({"missing": 0.6e-12}, "make", -1),
        ({"missing": -0.6e-12}, "make", 1),
        ({}, "src", -1),
        ({}, "drain", 1),
    ],
)
def test_signs(setting, term, sign):
    found, _ = measured(**setting)
    assert np.sign(found[term]) == sign


def test_missing_signal_fails():
    wave = synthetic()
    del wave["v_drain"]
    with pytest.raises(WaveformError):
        terms.terms(wave)


def test_missing_pulse_fails():
    wave = synthetic()
    wave["m_a2s"] = np.where(wave["time"] > 150e-6, 0.0, wave["m_a2s"])
    with pytest.raises(terms.TermError):
        terms.terms(wave)


def test_short_sweep_fails():
    wave = synthetic()
    wave["v_drain"] = np.where(wave["time"] > terms.SWEEP_DRAIN[0], 2.0, wave["v_drain"])
    with pytest.raises(terms.TermError):
        terms.terms(wave)


def test_not_finite_fails():
    wave = synthetic()
    wave["v_hold"][20000] = np.nan
    with pytest.raises((terms.TermError, WaveformError)):
        terms.terms(wave)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "tt_5v00_27c").mkdir()
    (tmp_path / "tt_5v00_27c" / "waveforms.txt").write_text("time i_el\n0 1\n1e-6 oops\n2e-6 3\n")
    assert terms.main(["--no-run", "--corners", "tt_5v00_27c", "--results", str(tmp_path)]) != 0


def test_missing_file_fails(tmp_path):
    assert terms.main(["--no-run", "--corners", "tt_5v00_27c", "--results", str(tmp_path)]) != 0


def test_failed_simulation_fails(monkeypatch):
    class Done:
        returncode = 1

    monkeypatch.setattr(terms.subprocess, "run", lambda *args, **kwargs: Done())
    assert terms.main(["--corners", "tt_5v00_27c"]) != 0


def test_table_prints_every_term():
    text = terms.table({"tt_5v00_27c": measured(), "ss_4v50_0c": measured(pedestal=0.1e-3)})
    for _, label in terms.ROWS:
        assert label in text
    assert "not explained" in text


def test_printed_charge(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: terms\nq_second_pc = -9.470000e-01\n")
    assert terms.printed_charge(log) == approx(-0.947e-12)
    log.write_text("Circuit: terms\nq_second_pc = nan\n")
    with pytest.raises(terms.TermError):
        terms.printed_charge(log)
    log.write_text("Circuit: terms\n")
    with pytest.raises(terms.TermError):
        terms.printed_charge(log)
    with pytest.raises(terms.TermError):
        terms.printed_charge(tmp_path / "missing.log")
