"""Charge measurement on waveforms of known charge, written by the tests themselves."""

import numpy as np
import pytest

from bucbal import charge

FULL_SCALE = 63.5e-6
PHASE = 32e-6
CYCLE = 4e-6
EDGE = 5e-9


def square(time, start, stop, high=5.0):
    """A control with 5 ns edges, high from start to stop."""
    rise = np.clip((time - start) / EDGE, 0, 1)
    fall = np.clip((time - stop) / EDGE, 0, 1)
    return high * (rise - fall)


def electrode(time, current):
    """Double-layer voltage of the Randles electrode, integrated on the same points by the trapezoid rule."""
    layer = np.zeros_like(time)
    for k in range(len(time) - 1):
        step = time[k + 1] - time[k]
        drive = 0.5 * (current[k] + current[k + 1]) - 0.5 * layer[k] / charge.R_FARADAIC
        layer[k + 1] = (layer[k] + step * drive / charge.C_DOUBLE_LAYER) / (1 + 0.5 * step / (charge.R_FARADAIC * charge.C_DOUBLE_LAYER))
    return layer


def pulse_train(starts, first, second, stop):
    """Biphasic pulses: phase 1 of `first` amps, a one-cycle gap, phase 2 of `second` amps drawn back."""
    time = np.unique(np.round(np.concatenate([np.linspace(0, stop, 20001)] + [
        start + np.array([0, EDGE, PHASE, PHASE + EDGE, PHASE + CYCLE, PHASE + CYCLE + EDGE,
                          2 * PHASE + CYCLE, 2 * PHASE + CYCLE + EDGE]) for start in starts]), 15))
    current = np.zeros_like(time)
    wave = {"m_p1": np.zeros_like(time), "m_p2": np.zeros_like(time), "m_short": np.zeros_like(time)}
    for start, one, two in zip(starts, first, second):
        phase2 = start + PHASE + CYCLE
        current += square(time, start, start + PHASE, one) - square(time, phase2, phase2 + PHASE, two)
        wave["m_p1"] += square(time, start, start + PHASE)
        wave["m_p2"] += square(time, phase2, phase2 + PHASE)
        wave["m_short"] += square(time, start - CYCLE / 2, phase2 + PHASE + CYCLE)
    wave.update(time=time, i_el=current, v_dl=electrode(time, current))
    return wave


def write(path, wave):
    names = ["time"] + [name for name in wave if name != "time"]
    rows = np.column_stack([wave[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.12e")
    return path


def balanced_second(net):
    """Phase-2 current that leaves `net` coulombs on the electrode after a full-scale phase 1."""
    return FULL_SCALE - net / PHASE


def test_known_net_and_first_phase_charge():
    wave = pulse_train([50e-6], [FULL_SCALE], [balanced_second(12e-12)], 200e-6)
    (pulse,) = charge.pulses(wave)
    net, first, error = charge.pulse_charges(wave, pulse)
    assert net == pytest.approx(12e-12, abs=0.05e-12)
    assert first == pytest.approx(FULL_SCALE * PHASE, abs=0.2e-12)
    assert abs(error) < 0.05e-12


def test_negative_residual_keeps_its_sign():
    wave = pulse_train([50e-6], [FULL_SCALE], [balanced_second(-7e-12)], 200e-6)
    net, first, _ = charge.pulse_charges(wave, charge.pulses(wave)[0])
    assert net == pytest.approx(-7e-12, abs=0.05e-12)
    assert first > 0


def test_marks_give_phase_edges():
    wave = pulse_train([50e-6], [FULL_SCALE], [FULL_SCALE], 200e-6)
    (pulse,) = charge.pulses(wave)
    assert pulse.start == pytest.approx(50e-6, abs=5e-9)
    assert pulse.phase2 == pytest.approx(50e-6 + PHASE + CYCLE, abs=5e-9)
    assert pulse.end == pytest.approx(50e-6 + 2 * PHASE + 2 * CYCLE, abs=5e-9)


def test_truncated_waveform_is_rejected():
    wave = pulse_train([50e-6], [FULL_SCALE], [FULL_SCALE], 200e-6)
    cut = wave["time"] < 50e-6 + PHASE + CYCLE + PHASE / 2
    short = {name: value[cut] for name, value in wave.items()}
    with pytest.raises(charge.WaveformError, match="truncated"):
        charge.pulses(short)


def test_window_past_the_data_is_rejected():
    wave = pulse_train([50e-6], [FULL_SCALE], [FULL_SCALE], 200e-6)
    with pytest.raises(charge.WaveformError):
        charge.mean_current(wave, 100e-6, 1e-3)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(charge.WaveformError, match="no such"):
        charge.read_waveforms(tmp_path / "absent.txt")
    good = write(tmp_path / "good.txt", pulse_train([50e-6], [FULL_SCALE], [FULL_SCALE], 200e-6))
    lines = good.read_text().splitlines()
    cases = {
        "header": ["volts i_el"] + lines[1:],
        "field": lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:],
        "count": lines[:5] + [lines[5] + " 1.0"] + lines[6:],
        "order": lines[:5] + [lines[6], lines[5]] + lines[7:],
        "empty": [],
    }
    for name, text in cases.items():
        path = tmp_path / f"{name}.txt"
        path.write_text("\n".join(text) + "\n")
        with pytest.raises(charge.WaveformError):
            charge.read_waveforms(path)
        assert charge.main(["pulses", str(path), "--names", "one"]) == 1


def test_missing_column_fails():
    wave = pulse_train([50e-6], [FULL_SCALE], [FULL_SCALE], 200e-6)
    del wave["v_dl"]
    with pytest.raises(charge.WaveformError, match="v_dl"):
        charge.pulse_charges(wave, charge.pulses(wave)[0])


def test_named_pulses_need_the_right_count(tmp_path, capsys):
    wave = pulse_train([50e-6, 250e-6], [FULL_SCALE, 0.5e-6], [balanced_second(3e-12), 0.5e-6], 450e-6)
    path = write(tmp_path / "two.txt", wave)
    assert charge.main(["pulses", str(path), "--names", "a,b,c"]) == 1
    assert charge.main(["pulses", str(path), "--names", "full,lsb"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["q_full_pc"]) == pytest.approx(3.0, abs=0.05)
    assert float(printed["q_phase1_lsb_pc"]) == pytest.approx(0.5e-6 * PHASE * 1e12, abs=0.05)


def test_mean_current_of_a_known_period():
    period = 400e-6
    wave = pulse_train([50e-6, 50e-6 + period], [FULL_SCALE] * 2, [balanced_second(4e-12)] * 2, 50e-6 + 2 * period + 10e-6)
    mean = charge.mean_current(wave, 50e-6 + period, period)
    # the 4 pC left by the pulse is all that crosses the electrode in the period
    assert mean == pytest.approx(4e-12 / period, rel=0.02)


def test_power_less_stimulation():
    wave = pulse_train([50e-6], [FULL_SCALE], [FULL_SCALE], 200e-6)
    ones = np.ones_like(wave["time"])
    # 10 uA of overhead from 5 V, 1 uA at 1.8 V, and the stimulation current on top from VDDA
    wave.update(vdda=5 * ones, i_vdda=10e-6 + np.abs(wave["i_el"]), vddl=1.8 * ones, i_vddl=1e-6 * ones,
                vref=1.6 * ones, i_vref=0 * ones)
    (pulse,) = charge.pulses(wave)
    assert charge.power(wave, 20e-6, 150e-6, [pulse]) == pytest.approx(51.8e-6, rel=1e-3)


ACQUIRE = 16e-6


def busy(time, starts):
    """BUSY at 1.8 V from each pulse's acquire to the end of its cycle 21."""
    return sum(square(time, start - ACQUIRE, start + 2 * PHASE + 2 * CYCLE, 1.8) for start in starts)


def acquire_current(time, starts):
    """The full-scale source current that VDDA gives the sink in each acquire."""
    return sum(square(time, start - ACQUIRE, start, FULL_SCALE) for start in starts)


def supplied(wave, starts, with_acquire=True):
    """5 V at 10 uA plus the stimulation current, 1.8 V at 1 uA, VREF at 1.6 V carrying nothing."""
    time = wave["time"]
    ones = np.ones_like(time)
    extra = acquire_current(time, starts) if with_acquire else 0 * ones
    wave.update(vdda=5 * ones, i_vdda=10e-6 + np.abs(wave["i_el"]) + extra, vddl=1.8 * ones,
                i_vddl=1e-6 * ones, vref=1.6 * ones, i_vref=0 * ones, m_busy=busy(time, starts))
    return wave


def test_power_period_starts_at_the_acquire():
    starts = [50e-6, 450e-6]
    wave = supplied(pulse_train(starts, [FULL_SCALE] * 2, [FULL_SCALE] * 2, 900e-6), starts)
    first, second = charge.pulses(wave)
    start = charge.acquire_start(wave, second)
    assert start == pytest.approx(450e-6 - ACQUIRE, abs=5e-9)
    period = second.start - first.start
    # 50 + 1.8 uW, and 63.5 uA at 5 V for 16 of the 400 us
    assert charge.power(wave, start, period, [second]) == pytest.approx(64.5e-6, rel=1e-3)
    # a window from the phase-1 make misses the acquire
    assert charge.power(wave, second.start, period, [second]) == pytest.approx(51.8e-6, rel=1e-3)


def test_acquire_start_needs_a_clean_busy():
    starts = [50e-6, 450e-6]
    wave = supplied(pulse_train(starts, [FULL_SCALE] * 2, [FULL_SCALE] * 2, 900e-6), starts)
    second = charge.pulses(wave)[1]
    time = wave["time"]
    late = dict(wave, m_busy=busy(time, [50e-6]))
    with pytest.raises(charge.WaveformError, match="falls"):
        charge.acquire_start(late, second)
    with pytest.raises(charge.WaveformError, match="never rises"):
        charge.acquire_start(dict(wave, m_busy=0 * time), second)
    broken = dict(wave, m_busy=busy(time, [50e-6]) + square(time, 450e-6 - ACQUIRE, 440e-6, 1.8))
    with pytest.raises(charge.WaveformError, match="falls"):
        charge.acquire_start(broken, second)
    del wave["m_busy"]
    with pytest.raises(charge.WaveformError, match="m_busy"):
        charge.acquire_start(wave, second)


STEP = 104e-6


def calibration(time, sag_start, begin=10e-6, vddl=1.8, low=1.3, sags=1):
    """A five-step calibration from begin, each step's integrate window from 64 to 96 us into it,
    and VDDL sagging to `low` for 1 us from sag_start (again 300 us later for a second sag)."""
    reset = 5.0 - sum(square(time, begin + 64e-6 + STEP * k, begin + 100e-6 + STEP * k) for k in range(5))
    integrate = sum(square(time, begin + 32e-6 + STEP * k, begin + 96e-6 + STEP * k) for k in range(5))
    supply = vddl * np.ones_like(time)
    for k in range(sags):
        at = sag_start + 300e-6 * k
        supply -= (vddl - low) * (np.clip((time - at) / 100e-9, 0, 1) - np.clip((time - at - 1.1e-6) / 100e-9, 0, 1))
    return {"time": time, "m_reset": reset, "m_integrate": integrate, "vddl": supply,
            "m_busy": square(time, begin, begin + 5 * STEP, 1.8)}


def test_sag_step_and_margin_in_both_orders():
    time = np.linspace(0, 600e-6, 600001)
    # step 1's window runs from 178 to 210 us; the sag is 1.1 us long at half depth
    step, margin = charge.sag_step(calibration(time, 185e-6))
    assert step == 1
    assert margin == pytest.approx(7.05e-6, abs=0.02e-6)
    step, margin = charge.sag_step(calibration(time, 205e-6))
    assert step == 1
    assert margin == pytest.approx(210e-6 - 206.15e-6, abs=0.02e-6)
    step, _ = charge.sag_step(calibration(time, 80e-6))
    assert step == 0
    step, _ = charge.sag_step(calibration(time, 400e-6, low=1.1))
    assert step == 3


def test_sag_outside_a_window():
    time = np.linspace(0, 600e-6, 600001)
    # across the opening of step 1's window, between windows, and across its closing
    for start in [177.5e-6, 150e-6, 209.5e-6]:
        assert charge.sag_step(calibration(time, start)) == (-1, 0.0)


def test_sag_must_be_there_once():
    time = np.linspace(0, 600e-6, 600001)
    with pytest.raises(charge.WaveformError, match="never sags"):
        charge.sag_step(calibration(time, 185e-6, low=1.8))
    with pytest.raises(charge.WaveformError, match="exactly once"):
        charge.sag_step(calibration(time, 185e-6, sags=2))
    late = calibration(time, 185e-6, begin=200e-6)
    with pytest.raises(charge.WaveformError, match="BUSY"):
        charge.sag_step(late)
    wave = calibration(time, 185e-6)
    del wave["vddl"]
    with pytest.raises(charge.WaveformError, match="vddl"):
        charge.sag_step(wave)


def test_least_headroom_in_both_orders():
    time = np.linspace(0, 10e-6, 1001)
    low_first = np.where(time < 5e-6, 3.0, 3.6)
    wave = {"time": time, "vdda": 4.5 * np.ones_like(time), "v_src": low_first}
    windows = [(1e-6, 4e-6), (6e-6, 9e-6)]
    assert charge.least_headroom(wave, windows) == pytest.approx(0.9)
    wave["v_src"] = low_first[::-1]
    assert charge.least_headroom(wave, windows) == pytest.approx(0.9)


def test_worst_keeps_sign_in_both_orders():
    assert charge.worst([3e-3, -8e-3, 5e-3]) == -8e-3
    assert charge.worst([5e-3, -8e-3, 3e-3][::-1]) == -8e-3
    assert charge.worst([-2e-3, 6e-3]) == 6e-3
    assert charge.worst([6e-3, -2e-3]) == 6e-3


def test_window_edges_measure_the_steps():
    time = np.linspace(0, 40e-6, 40001)
    reset = square(time, -1, 10e-6)
    integrate = square(time, -1, 30e-6)
    # held at 1.6 V, a 4 mV step as the reset opens, a 20 mV/us ramp, then -7 mV as integrate opens
    ramp = 1.6 + 0.004 + 20e3 * (time - 10e-6)
    value = np.where(time < 10e-6, 1.6, ramp)
    value = np.where(time < 30e-6, value, 1.6 + 0.004 + 20e3 * 20e-6 - 0.007)
    wave = {"time": time, "m_reset": reset, "m_integrate": integrate, "v_int": value}
    steps = charge.window_steps(wave)
    assert steps[0] == pytest.approx(0.004, abs=2e-4)
    assert steps[1] == pytest.approx(-0.007, abs=2e-4)


def test_residual_place_in_trim_range(tmp_path, capsys):
    # a first pulse of +9 pC; untrimmed +6 pC; the full removing trim gives +30 pC and the adding one -20 pC
    nets = [9e-12, 6e-12, 30e-12, -20e-12]
    starts = [50e-6, 200e-6, 350e-6, 500e-6]
    wave = pulse_train(starts, [FULL_SCALE] * 4, [balanced_second(net) for net in nets], 650e-6)
    path = write(tmp_path / "residual.txt", wave)
    assert charge.main(["residual", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["q_first_pc"]) == pytest.approx(9.0, abs=0.05)
    assert float(printed["q_untrimmed_pc"]) == pytest.approx(6.0, abs=0.05)
    # centre +5 pC, half range 25 pC
    assert float(printed["untrimmed_pct_of_range"]) == pytest.approx(20.0, abs=0.3)
    assert float(printed["trim_range_pc"]) == pytest.approx(50.0, abs=0.1)
    # +6 pC is nulled 6/26 of the way from code 0 to +15
    assert float(printed["nulling_code"]) == pytest.approx(15 * 6 / 26, abs=0.05)


def test_nulling_code_on_both_sides():
    # a negative residual is nulled by removing: -1 pC against +22.7 pC at -15
    assert charge.nulling_code(-1.0, 22.7, -24.5) == pytest.approx(-15 / 23.7, rel=1e-6)
    # the same magnitudes mirrored
    assert charge.nulling_code(1.0, 24.5, -22.7) == pytest.approx(15 / 23.7, rel=1e-6)
    # end codes that move the charge the wrong way are refused
    with pytest.raises(charge.WaveformError):
        charge.nulling_code(-1.0, -5.0, 20.0)
    with pytest.raises(charge.WaveformError):
        charge.nulling_code(2.0, -10.0, 8.0)


def test_stored_trim_error_against_nominal(tmp_path, capsys):
    # code 1 with an applied remove of 6 steps of 44 nA: phase 2 is 0.264 uA short, +8.448 pC, plus a
    # -2 pC residual; code 1 with an add of 15: phase 2 is 0.66 uA long, -21.12 pC, plus the same residual
    lsb, step = 0.5e-6, 44e-9
    seconds = [lsb - 6 * step + 2e-12 / PHASE, lsb + 15 * step + 2e-12 / PHASE]
    wave = pulse_train([50e-6, 200e-6], [lsb, lsb], seconds, 350e-6)
    path = write(tmp_path / "trims.txt", wave)
    assert charge.main(["pulses", str(path), "--names", "remove,add", "--trims", "remove:-6,add:15"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["q_remove_pc"]) == pytest.approx(6.448, abs=0.05)
    assert float(printed["q_add_pc"]) == pytest.approx(-23.12, abs=0.05)
    assert float(printed["q_remove_trim_error_pc"]) == pytest.approx(-2.0, abs=0.05)
    assert float(printed["q_add_trim_error_pc"]) == pytest.approx(-2.0, abs=0.05)
    # the same trims with their signs swapped miss by twice the nominal share
    assert charge.main(["pulses", str(path), "--names", "remove,add", "--trims", "remove:6,add:-15"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["q_remove_trim_error_pc"]) == pytest.approx(14.896, abs=0.05)
    assert float(printed["q_add_trim_error_pc"]) == pytest.approx(-44.24, abs=0.05)


def test_garbled_trims_fail(tmp_path):
    wave = pulse_train([50e-6], [FULL_SCALE], [FULL_SCALE], 200e-6)
    path = write(tmp_path / "one.txt", wave)
    for trims in ["one", "one:", "one:x", "one:16", "other:3", ":3"]:
        assert charge.main(["pulses", str(path), "--names", "one", "--trims", trims]) == 1


def test_until_leaves_out_a_cut_pulse(tmp_path, capsys):
    # a last pulse whose phase 2 never comes, as when the safe state ends it in phase 1
    wave = pulse_train([50e-6, 200e-6], [FULL_SCALE] * 2, [balanced_second(1e-12), FULL_SCALE], 350e-6)
    cut = wave["time"] > 200e-6 + PHASE / 2
    wave["m_p2"][cut] = 0.0
    wave["i_el"][cut] = 0.0
    path = write(tmp_path / "cut.txt", wave)
    assert charge.main(["pulses", str(path), "--names", "full"]) == 1
    assert charge.main(["pulses", str(path), "--names", "full", "--until", "150e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["q_full_pc"]) == pytest.approx(1.0, abs=0.05)


def test_channel_takes_two_periods_then_named_pulses(tmp_path, capsys):
    # two full-scale periods of 400 us, then a code-1 pulse with an applied remove of 6, and five
    # calibration steps of C_int ahead of them; a sixth step after the calibration's end is left out
    lsb = 0.5e-6
    starts = [100e-6, 500e-6, 950e-6]
    seconds = [balanced_second(-3e-12), balanced_second(-3e-12), lsb - 6 * 44e-9 + 2e-12 / PHASE]
    wave = pulse_train(starts, [FULL_SCALE, FULL_SCALE, lsb], seconds, 1100e-6)
    time = wave["time"]
    ones = np.ones_like(time)
    wave["m_reset"] = 5.0 - sum(square(time, 4e-6 + 15e-6 * k, 10e-6 + 15e-6 * k) for k in range(5))
    wave["m_reset"] -= square(time, 1040e-6, 1045e-6)
    wave["m_integrate"] = sum(square(time, 2e-6 + 15e-6 * k, 12e-6 + 15e-6 * k) for k in range(5))
    wave["m_integrate"] += square(time, 1030e-6, 1047e-6)
    wave["v_int"] = 1.6 * ones
    wave.update(vdda=5 * ones, i_vdda=10e-6 + np.abs(wave["i_el"]) + acquire_current(time, starts), vddl=1.8 * ones,
                i_vddl=1e-6 * ones, vref=1.6 * ones, i_vref=0 * ones, v_src=3.5 * ones, m_busy=busy(time, starts))
    path = write(tmp_path / "channel.txt", wave)
    arguments = ["channel", str(path), "--names", "code1_remove6", "--trims", "code1_remove6:-6"]
    assert charge.main(arguments + ["--calibration-end", "100e-6"]) == 0
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed.setdefault(name, []).append(float(value))
    assert printed["pulse_count"] == [3]
    assert printed["q_unbalanced_pc"] == pytest.approx([-3.0, -3.0], abs=0.05)
    assert printed["q_code1_remove6_pc"][0] == pytest.approx(6.448, abs=0.05)
    assert printed["q_code1_remove6_trim_error_pc"][0] == pytest.approx(-2.0, abs=0.05)
    assert printed["period_us"][0] == pytest.approx(400.0, abs=0.01)
    assert printed["acquire_us"][0] == pytest.approx(16.0, abs=0.05)
    # 50 uW at 5 V, 1.8 uW at 1.8 V and the second pulse's acquire, 63.5 uA at 5 V for 16 of 400 us
    assert printed["power_uw"][0] == pytest.approx(64.5, rel=1e-3)
    # without the calibration's end the sixth step is counted, and the run fails
    assert charge.main(arguments) == 1
    # a start after the first step leaves one step out, and the run fails too
    assert charge.main(arguments + ["--calibration-end", "100e-6", "--calibration-start", "8e-6"]) == 1
    assert charge.main(arguments + ["--calibration-end", "100e-6", "--calibration-start", "1e-6"]) == 0
    # a pulse too many or too few fails
    assert charge.main(arguments[:2] + ["--calibration-end", "100e-6"]) == 1


def test_charge_after_phase2_before_the_short_counts():
    # the pad charge that returns through the electrode in the gap after phase 2 lies in the window
    wave = pulse_train([50e-6], [FULL_SCALE], [FULL_SCALE], 200e-6)
    time = wave["time"]
    returned = 2e-12
    gap = 50e-6 + 2 * PHASE + CYCLE + 1e-6
    wave["i_el"] = wave["i_el"] + returned / 1e-6 * ((time >= gap) & (time < gap + 1e-6))
    (pulse,) = charge.pulses(wave)
    net, _, _ = charge.pulse_charges(wave, pulse)
    assert net == pytest.approx(returned, abs=0.05e-12)
