# Model fit tests

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import towlo_fit as fit  # noqa: E402
from towlo_post import worst_signed  # noqa: E402


def sine_record(freq, amplitude, phase, periods=10, points=400):
    time = np.linspace(0, periods / freq, periods * points + 1)
    return time, amplitude * np.sin(2 * math.pi * freq * time + phase)


# Fundamentals

def test_fundamental_reads_amplitude_and_phase():
    time, signal = sine_record(2.4e9, 0.7, 0.3)
    value = fit.fundamental(time, signal, 2.4e9, 8)
    assert abs(value) == pytest.approx(0.7, rel=1e-3)
    assert np.angle(value * 1j) == pytest.approx(0.3, abs=1e-3)


def test_fundamental_refuses_a_short_record():
    time, signal = sine_record(2.4e9, 1.0, 0.0, periods=4)
    with pytest.raises(ValueError):
        fit.fundamental(time, signal, 2.4e9, 8)


def test_admittance_of_resistor_and_capacitor():
    freq, resistance, capacitance = 2.4e9, 200.0, 300e-15
    time = np.linspace(0, 10 / freq, 4001)
    voltage = np.sin(2 * math.pi * freq * time)
    current = voltage / resistance + capacitance * 2 * math.pi * freq * np.cos(2 * math.pi * freq * time)
    value = fit.admittance(time, voltage, current, freq)
    assert value.real == pytest.approx(1 / resistance, rel=1e-3)
    assert value.imag / (2 * math.pi * freq) == pytest.approx(capacitance, rel=1e-3)


def test_admittance_of_negative_conductance_keeps_its_sign():
    freq = 2.4e9
    time = np.linspace(0, 10 / freq, 4001)
    voltage = np.sin(2 * math.pi * freq * time)
    value = fit.admittance(time, voltage, -5e-3 * voltage, freq)
    assert value.real == pytest.approx(-5e-3, rel=1e-3)


# Coil

def test_coil_fit_recovers_series_and_shunt():
    freqs = np.linspace(1.6e9, 3.2e9, 33)
    omega = 2 * math.pi * freqs
    y_diff = 1 / (2.4 + 1j * omega * 1.8e-9) + 1j * omega * 240e-15
    coil = fit.fit_coil(freqs, y_diff)
    assert coil["l_coil"] == pytest.approx(1.8e-9, rel=1e-3)
    assert coil["c_coil"] == pytest.approx(240e-15, abs=0.5e-15)
    assert fit.coil_resistance(coil, 2.4e9) == pytest.approx(2.4, rel=1e-2)


def test_coil_fit_needs_points_in_band():
    with pytest.raises(ValueError):
        fit.fit_coil([1e9, 1.1e9], [1j, 1j])


# Core and capacitance

def test_tanh_conductance_limits():
    g_core, i_lim = 20e-3, 4e-3
    small = fit.tanh_conductance(np.array([1e-4]), g_core, i_lim)[0]
    large = fit.tanh_conductance(np.array([20.0]), g_core, i_lim)[0]
    assert small == pytest.approx(-g_core, rel=1e-3)
    assert large == pytest.approx(-4 * i_lim / (math.pi * 20.0), rel=2e-2)


def test_core_fit_recovers_known_parameters():
    amplitudes = np.array([0.4, 0.65, 0.9, 1.15, 1.4, 1.65])
    conductances = 3e-3 + fit.tanh_conductance(amplitudes, 16e-3, 6e-3)
    core = fit.fit_core(amplitudes, conductances)
    assert core["g_active"] == pytest.approx(3e-3, rel=0.03)
    assert core["g_core"] == pytest.approx(16e-3, rel=0.03)
    assert core["i_lim"] == pytest.approx(6e-3, rel=0.03)


def test_core_fit_refuses_too_few_points():
    with pytest.raises(ValueError):
        fit.fit_core([0.5, 1.0], [-1e-3, -0.5e-3])


def test_capacitance_fit_is_exact_on_its_own_form():
    amplitudes = np.array([0.4, 0.8, 1.2, 1.6])
    caps = 600e-15 + 300e-15 * amplitudes ** 2 / 4 + 50e-15 * amplitudes ** 4 / 8
    params = fit.fit_capacitance(amplitudes, caps)
    assert params["c_active"] == pytest.approx(600e-15, rel=1e-6)
    assert params["c_active2"] == pytest.approx(300e-15, rel=1e-6)
    assert fit.active_capacitance(params, 1.0) == pytest.approx(600e-15 + 75e-15 + 6.25e-15, rel=1e-6)


# Bank

def test_bank_fit_reads_unit_and_offset():
    caps = [980e-15 + 136e-15 * code for code in fit.CODES]
    conds = [0.1e-3 + 0.05e-3 * code for code in fit.CODES]
    bank = fit.fit_bank(fit.CODES, caps, conds)
    assert bank["c_bank"] == pytest.approx(980e-15, rel=1e-6)
    assert bank["c_unit"] == pytest.approx(136e-15, rel=1e-6)
    assert bank["g_unit"] == pytest.approx(0.05e-3, rel=1e-6)


def test_bank_fit_refuses_mismatched_lengths():
    with pytest.raises(ValueError):
        fit.fit_bank(fit.CODES, [1e-12] * 7, [1e-4] * 8)


# Steady state

def steady_params():
    return {"l_coil": 1.8e-9, "c_coil": 240e-15, "c_bank": 1e-12, "c_unit": 136e-15,
            "g_bank": 0.0, "g_unit": 0.0, "c_active": 700e-15, "c_active2": 0.0, "c_active4": 0.0,
            "g_active": 0.0, "g_core": 20e-3, "i_lim": 4e-3}


def flat_coil(resistance):
    return {"l_coil": 1.8e-9, "c_coil": 240e-15, "r_freqs": np.array([1e9, 4e9]),
            "r_values": np.array([resistance, resistance])}


def test_steady_state_frequency_and_amplitude():
    params = steady_params()
    state = fit.steady_state(params, flat_coil(0.5), 3)
    capacitance = 240e-15 + 1e-12 + 3 * 136e-15 + 700e-15
    ideal = 1 / (2 * math.pi * math.sqrt(1.8e-9 * capacitance))
    assert state["freq"] == pytest.approx(ideal, rel=1e-3)

    # Current-limited amplitude, (4 / pi) i_lim over the coil's parallel loss
    g_tank = 0.5 / (2 * math.pi * state["freq"] * 1.8e-9) ** 2
    assert state["amplitude"] == pytest.approx(4 * 4e-3 / (math.pi * g_tank), rel=0.05)


def test_steady_state_code_lowers_frequency():
    params = steady_params()
    low = fit.steady_state(params, flat_coil(0.5), 0)["freq"]
    high = fit.steady_state(params, flat_coil(0.5), 7)["freq"]
    assert high < low


def test_steady_state_without_gain_is_silent():
    params = dict(steady_params(), g_core=1e-6, i_lim=1e-9)
    assert fit.steady_state(params, flat_coil(2.0), 0)["freq"] == 0.0


# Comparison

def test_error_sign_and_worst_in_both_orders():
    assert fit.error_pct(2.42e9, 2.40e9) == pytest.approx(0.8333, rel=1e-3)
    assert fit.error_pct(2.38e9, 2.40e9) < 0
    assert worst_signed({0: 0.4, 1: -0.9, 2: 0.6}) == -0.9
    assert worst_signed({0: -0.4, 1: 0.9, 2: -0.6}) == 0.9


def test_error_needs_a_transistor_frequency():
    with pytest.raises(ValueError):
        fit.error_pct(2.4e9, 0.0)


# Readers and the bench's own failures

def test_read_table_rejects_garbled_and_missing(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("1 2 3\n4 5 6\n")
    assert fit.read_table(good, 3).shape == (2, 3)
    with pytest.raises(ValueError):
        fit.read_table(good, 4)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2 x\n4 5 6\n")
    with pytest.raises(ValueError):
        fit.read_table(garbled, 3)
    with pytest.raises(ValueError):
        fit.read_table(tmp_path / "missing.txt", 3)


def test_bench_fails_without_its_environment():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")],
                            env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "not set" in result.stderr
