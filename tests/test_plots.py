"""Datasheet curve tests"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plots  # noqa: E402
from towlo_post import MeasurementError  # noqa: E402

FREQS = [2.62e9, 2.55e9, 2.49e9, 2.43e9, 2.37e9, 2.31e9, 2.25e9, 2.19e9]


def tune_log(order):
    lines = ["wake_code0 kick at 9.5 ns", "tune_pointer code=9"]
    lines += [f"tune_point code={code} freq_hz={FREQS[code]} swing_vpp={1.0 + 0.1 * code}"
              for code in order]
    return "\n".join(lines)


def growing_sine(amplitude, tau, freq=2.4e9, end=20e-9, steps_per_cycle=200):
    step = 1 / (freq * steps_per_cycle)
    times = [index * step for index in range(int(end / step))]
    values = [amplitude * math.exp(-time / tau) * math.sin(2 * math.pi * freq * time) for time in times]
    return times, values


def series_rl(freqs, inductance, resistance):
    impedances = [complex(resistance, 2 * math.pi * freq * inductance) for freq in freqs]
    return [z.real for z in impedances], [z.imag for z in impedances]


def parallel_rlc(freqs, inductance, resistance, capacitance):
    impedances = []
    for freq in freqs:
        omega = 2 * math.pi * freq
        branch = complex(resistance, omega * inductance)
        impedances.append(branch / (1 + 1j * omega * capacitance * branch))
    return [z.real for z in impedances], [z.imag for z in impedances]


def sweep(start=0.5e9, stop=10e9, points=951):
    return [start + (stop - start) * index / (points - 1) for index in range(points)]


# Tune lines

def test_tune_points_are_read_by_code_in_any_order():
    print("tune: codes in order and reversed")
    for order in (range(8), reversed(range(8))):
        table = plots.tune_points(tune_log(list(order)))
        assert table[0][0] == pytest.approx(2.62e9)
        assert table[7][0] == pytest.approx(2.19e9)
        assert table[3][1] == pytest.approx(1.3)


def test_tune_missing_garbled_or_dead_code_fails():
    print("tune: a missing code, a bad value, no lines, a zero frequency")
    with pytest.raises(MeasurementError):
        plots.tune_points(tune_log(range(7)))
    with pytest.raises(MeasurementError):
        plots.tune_points(tune_log(range(8)).replace(f"freq_hz={FREQS[3]}", "freq_hz=nan"))
    with pytest.raises(MeasurementError):
        plots.tune_points(tune_log(range(8)).replace(f"freq_hz={FREQS[2]}", "freq_hz="))
    with pytest.raises(MeasurementError):
        plots.tune_points("")
    with pytest.raises(MeasurementError):
        plots.tune_points(tune_log(range(8)).replace(f"freq_hz={FREQS[7]}", "freq_hz=0"))


# Detector lines

DET_LOG = """\
det_point code=0 amp_v=1.0 vdetp=0.9 vdetn=0.45
det_point code=3 amp_v=1.2 vdetp=1.0 vdetn=0.45
det_point code=7 amp_v=0.8 vdetp=0.7 vdetn=0.35
"""


def test_det_reading_and_error_follow_the_scale():
    print("det: reading is the scale times VDETP - VDETN")
    table = plots.det_points(DET_LOG)
    scale = plots.post.DETECTOR_SCALE
    assert table[0][1] == pytest.approx(scale * 0.45)
    assert table[0][2] == pytest.approx(100 * (scale * 0.45 - 1.0) / 1.0)
    assert table[7][0] == pytest.approx(0.8)


def test_det_swapped_outputs_read_negative():
    print("det: VDETP and VDETN swapped")
    swapped = DET_LOG.replace("vdetp=0.9 vdetn=0.45", "vdetp=0.45 vdetn=0.9")
    assert plots.det_points(swapped)[0][1] == pytest.approx(-plots.post.DETECTOR_SCALE * 0.45)


def test_det_missing_or_garbled_input_fails():
    print("det: a missing code, a missing field, a bad value")
    with pytest.raises(MeasurementError):
        plots.det_points("\n".join(DET_LOG.splitlines()[:2]))
    with pytest.raises(MeasurementError):
        plots.det_points(DET_LOG.replace(" vdetn=0.35", ""))
    with pytest.raises(MeasurementError):
        plots.det_points(DET_LOG.replace("amp_v=1.2", "amp_v=1,2"))


# Wake lines and envelope

def test_wake_edges_read_both_codes():
    print("wake: enable times of codes 0 and 7")
    edges = plots.wake_edges("wake_point code=7 ten_s=5.2e-09\nwake_point code=0 ten_s=5.1e-09\n")
    assert edges == {0: pytest.approx(5.1e-9), 7: pytest.approx(5.2e-9)}
    with pytest.raises(MeasurementError):
        plots.wake_edges("wake_point code=0 ten_s=5.1e-09\n")


def test_envelope_follows_a_growing_sine():
    print("envelope: a sine growing with a 3 ns time constant")
    times, values = growing_sine(0.05, -3e-9)
    envelope = plots.cycle_envelope(times, values)
    assert 40 <= len(envelope) <= 48
    for moment, peak in envelope:
        assert peak == pytest.approx(0.05 * math.exp(moment / 3e-9), rel=0.01)


def test_envelope_is_the_peak_not_peak_to_peak():
    print("envelope: a steady 0.8 V sine and its inverse")
    times, values = growing_sine(0.8, math.inf)
    for signal in (values, [-value for value in values]):
        peaks = [peak for _, peak in plots.cycle_envelope(times, signal)]
        assert min(peaks) == pytest.approx(0.8, rel=1e-3)
        assert max(peaks) == pytest.approx(0.8, rel=1e-3)


def test_envelope_of_a_bad_waveform_fails():
    print("envelope: no cycle, short, unequal columns, times out of order, nan")
    times, values = growing_sine(0.8, math.inf)
    with pytest.raises(MeasurementError):
        plots.cycle_envelope(times, [abs(value) + 0.1 for value in values])
    with pytest.raises(MeasurementError):
        plots.cycle_envelope(times[:2], values[:2])
    with pytest.raises(MeasurementError):
        plots.cycle_envelope(times, values[:-1])
    with pytest.raises(MeasurementError):
        plots.cycle_envelope(list(reversed(times)), values)
    with pytest.raises(MeasurementError):
        plots.cycle_envelope(times, values[:100] + [math.nan] + values[101:])


# Coil impedance

def test_coil_l_and_q_of_a_series_rl():
    print("coil: 2 nH with 2 ohm, off the sweep's grid")
    freqs = sweep(points=97)
    real, imag = series_rl(freqs, 2e-9, 2.0)
    inductance, quality, resonance = plots.coil_figures(freqs, real, imag)
    assert inductance == pytest.approx(2e-9, rel=1e-6)
    assert quality == pytest.approx(2 * math.pi * 2.4e9 * 2e-9 / 2.0, rel=1e-6)
    assert resonance is None


def test_coil_self_resonance_of_a_parallel_tank():
    print("coil: 2 nH with 2 ohm in parallel with 300 fF")
    freqs = sweep()
    real, imag = parallel_rlc(freqs, 2e-9, 2.0, 300e-15)
    expected = math.sqrt(1 / (2e-9 * 300e-15) - (2.0 / 2e-9) ** 2) / (2 * math.pi)
    _, _, resonance = plots.coil_figures(freqs, real, imag)
    assert resonance == pytest.approx(expected, rel=1e-3)

    # Low-frequency L is the coil's and Q falls at resonance
    inductances, qualities = plots.inductance_and_q(freqs, real, imag)
    assert inductances[0] == pytest.approx(2e-9 / (1 - (2 * math.pi * 0.5e9) ** 2 * 2e-9 * 300e-15),
                                           rel=0.01)
    assert qualities[-1] < 0


def test_coil_conjugate_impedance_reads_negative():
    print("coil: Im(Z) with the wrong sign")
    freqs = sweep(points=20)
    real, imag = series_rl(freqs, 2e-9, 2.0)
    inductance, quality, _ = plots.coil_figures(freqs, real, [-value for value in imag])
    assert inductance < 0 and quality < 0


def test_coil_file_missing_or_garbled_fails(tmp_path):
    print("coil: missing file, no header, a bad line, frequency out of range")
    good = tmp_path / "good.data"
    good.write_text(" frequency z_re z_im\n 5e8 1.7 5.8\n 1e9 1.8 11.7\n 1e10 2.5 -40\n")
    freqs, real, imag = plots.read_impedance(good)
    assert freqs == [5e8, 1e9, 1e10] and imag[2] == -40
    with pytest.raises(OSError):
        plots.read_impedance(tmp_path / "absent.data")
    headless = tmp_path / "headless.data"
    headless.write_text(" 5e8 1.7 5.8\n 1e9 1.8 11.7\n")
    with pytest.raises(MeasurementError):
        plots.read_impedance(headless)
    garbled = tmp_path / "garbled.data"
    garbled.write_text(" frequency z_re z_im\n 5e8 1.7 5.8\n 1e9 1.8\n")
    with pytest.raises(MeasurementError):
        plots.read_impedance(garbled)
    with pytest.raises(MeasurementError):
        plots.coil_figures([3e9, 4e9], [1.0, 1.0], [20.0, 25.0])


# Run folders

def test_run_conditions_name_each_cell_source(tmp_path):
    print("run folder: corner line and cell sources")
    (tmp_path / "run.sp").write_text("* run at ss_hot, 1.62 V, 85 C\n.param vdd=1.62\n")
    (tmp_path / "cells.spice").write_text("* The cells of bench tune\n* towlo_core, extracted by Magic\n"
                                          ".subckt towlo_core A B\n.ends\n* towlo_buf\n"
                                          ".subckt towlo_buf A B\n.ends\n")
    conditions, extracted, schematic = plots.run_conditions(tmp_path)
    assert conditions == "ss_hot, 1.62 V, 85 C"
    assert extracted == ["towlo_core"] and schematic == ["towlo_buf"]
    (tmp_path / "run.sp").write_text(".param vdd=1.62\n")
    with pytest.raises(MeasurementError):
        plots.run_conditions(tmp_path)


SIM_OUTPUT = """\
tune ss_hot: best_err_pct=1.2, swing_min_vpp=0.83, steps_not_falling=0
row tune_monotonic, met: 0 (at most 0) at ss_hot
row main_swing, missed: 0.83 Vpp (at least 1) at ss_hot
Not a sign-off. Schematic of towlo_buf; runs in build/plots/tune_ss_hot/spec
"""


def test_sim_output_with_a_missed_row_is_a_run():
    print("signoff sim: a missed row exits 1 and still counts as a run")
    assert plots.check_sim_output(SIM_OUTPUT, "tune", "ss_hot", 1) == ["main_swing"]
    met = SIM_OUTPUT.replace("main_swing, missed", "main_swing, met")
    assert plots.check_sim_output(met, "tune", "ss_hot", 0) == []


def test_sim_output_of_a_failed_run_fails():
    print("signoff sim: a fault, another corner, no rows missed but exit 1, a garbled row")
    fault = "tune ss_hot: ngspice: Error: no such vector vdiff; see build/plots/run.log\n"
    with pytest.raises(plots.PlotError):
        plots.check_sim_output(fault, "tune", "ss_hot", 1)
    with pytest.raises(plots.PlotError):
        plots.check_sim_output(SIM_OUTPUT, "tune", "tt", 1)
    with pytest.raises(plots.PlotError):
        plots.check_sim_output(SIM_OUTPUT.replace("main_swing, missed", "main_swing, met"),
                               "tune", "ss_hot", 1)
    with pytest.raises(plots.PlotError):
        plots.check_sim_output(SIM_OUTPUT.replace("main_swing, missed", "main_swing missed"),
                               "tune", "ss_hot", 1)
    with pytest.raises(plots.PlotError):
        plots.check_sim_output("", "tune", "ss_hot", 2)


# Coil run and its inputs

def test_coil_run_without_its_model_or_with_a_broken_deck_fails(tmp_path, monkeypatch):
    print("coil run: no model file, then a deck that ngspice rejects")
    monkeypatch.setattr(plots, "COIL_NETLIST", tmp_path / "absent.spice")
    with pytest.raises(plots.PlotError):
        plots.run_coil(tmp_path)
    model = tmp_path / "coil.spice"
    model.write_text(".subckt towlo_coil A B SUB\nL1 A B 2n\n.ends\n")
    deck = tmp_path / "broken.sp"
    deck.write_text("broken coil deck\n.include coil.spice\nvp a 0 ac 1\nxcoil a 0 0 nokit_coil\n"
                    ".control\nac lin 3 1g 3g\nwrdata coil_z.data v(a)\n.endc\n.end\n")
    monkeypatch.setattr(plots, "COIL_NETLIST", model)
    monkeypatch.setattr(plots, "COIL_DECK", deck)
    with pytest.raises(plots.PlotError):
        plots.run_coil(tmp_path)


def test_coil_resistivity_must_be_stated_and_agree(tmp_path, monkeypatch):
    print("coil resistivity: stated, missing, disagreeing")
    geometry = tmp_path / "coil.toml"
    geometry.write_text('[coil]\nsubstrate_resistivity = 10\n')
    netlist = tmp_path / "coil.spice"
    monkeypatch.setattr(plots, "COIL_GEOMETRY", geometry)
    monkeypatch.setattr(plots, "COIL_NETLIST", netlist)
    netlist.write_text("* towlo_coil\n* 2-Pi; rho = 10 Ohm-cm\n.subckt towlo_coil A B SUB\n.ends\n")
    assert plots.coil_resistivity() == (10.0, "set in the geometry file")
    netlist.write_text("* towlo_coil\n.subckt towlo_coil A B SUB\n.ends\n")
    with pytest.raises(MeasurementError):
        plots.coil_resistivity()
    netlist.write_text("* towlo_coil\n* 2-Pi; rho = 20 Ohm-cm\n.subckt towlo_coil A B SUB\n.ends\n")
    with pytest.raises(MeasurementError):
        plots.coil_resistivity()
