"""Towlo post-processing tests"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import towlo_post as post  # noqa: E402

FALLING = [2.62e9, 2.55e9, 2.49e9, 2.43e9, 2.37e9, 2.31e9, 2.25e9, 2.19e9]


def tune_log(freqs, swings):
    return "\n".join(f"tune_point code={code} freq_hz={freq} swing_vpp={swing}"
                     for code, (freq, swing) in enumerate(zip(freqs, swings)))


def test_tune_best_error_and_least_swing():
    swings = [1.4, 1.3, 1.25, 1.2, 1.1, 1.05, 0.95, 0.9]
    figures = post.tune_figures(post.parse_points(tune_log(FALLING, swings), "tune_point"))
    assert figures["best_err_pct"] == pytest.approx(0.03 / 2.40 * 100, rel=1e-6)
    assert figures["swing_min_vpp"] == pytest.approx(0.9)
    assert figures["steps_not_falling"] == 0

    # same least swing whichever code holds it
    reordered = list(reversed(swings))
    figures = post.tune_figures(post.parse_points(tune_log(FALLING, reordered), "tune_point"))
    assert figures["swing_min_vpp"] == pytest.approx(0.9)


def test_tune_swapped_bits_are_not_monotonic():
    swapped = [FALLING[index] for index in (0, 2, 1, 3, 4, 6, 5, 7)]
    figures = post.tune_figures(post.parse_points(tune_log(swapped, [1.0] * 8), "tune_point"))
    assert figures["steps_not_falling"] == 2


def test_tune_missing_or_garbled_input_fails():
    with pytest.raises(post.MeasurementError):
        post.tune_figures(post.parse_points(tune_log(FALLING[:7], [1.0] * 7), "tune_point"))
    with pytest.raises(post.MeasurementError):
        post.parse_points("tune_point code=0 freq_hz=abc swing_vpp=1", "tune_point")
    with pytest.raises(post.MeasurementError):
        post.parse_points("nothing here", "tune_point")


def test_detector_error_sign_and_worst():
    log = ("det_point code=0 amp_v=1.0 vdetp=0.75 vdetn=0.25\n"
           "det_point code=3 amp_v=0.8 vdetp=0.70 vdetn=0.25\n"
           "det_point code=7 amp_v=0.5 vdetp=0.45 vdetn=0.25\n")
    errors = post.detector_errors(post.parse_points(log, "det_point"), scale=2.0)
    assert errors[0] == pytest.approx(0.0, abs=1e-9)
    assert errors[3] == pytest.approx(12.5)
    assert errors[7] == pytest.approx(-20.0)
    assert post.worst_signed({0: 8.0, 3: -12.0}) == -12.0
    assert post.worst_signed({0: -12.0, 3: 8.0}) == -12.0
    assert post.worst_signed({0: 12.0, 3: -8.0}) == 12.0


def test_detector_missing_field_fails():
    with pytest.raises(post.MeasurementError):
        post.detector_errors(post.parse_points("det_point code=3 amp_v=1.0 vdetp=0.5", "det_point"))


def growing_sine(t_enable, tau, amplitude, stop=120e-9, step=2e-12, freq=2.4e9):
    times, values = [], []
    count = int(stop / step)
    for index in range(count):
        time = index * step
        envelope = 0.0 if time < t_enable else amplitude * (1 - math.exp(-(time - t_enable) / tau))
        times.append(time)
        values.append(envelope * math.sin(2 * math.pi * freq * time + 0.3))
    return times, values


def test_wake_known_envelope():
    times, values = growing_sine(10e-9, 8e-9, 1.2)
    wake, final = post.wake_time(times, values, 10e-9, 10e-9)
    assert final == pytest.approx(1.2, rel=0.01)
    assert wake == pytest.approx(8e-9 * math.log(10), abs=0.25e-9)


def test_wake_needs_a_steady_oscillation():
    times = [index * 1e-12 for index in range(1000)]
    with pytest.raises(post.MeasurementError):
        post.wake_time(times, [0.0] * 1000, 1e-10, 10e-9)

    # a tank that never starts, and one still growing at the end
    times, values = growing_sine(10e-9, 8e-9, 0.02)
    with pytest.raises(post.MeasurementError):
        post.wake_time(times, values, 10e-9, 10e-9)
    times, values = growing_sine(10e-9, 200e-9, 1.2)
    with pytest.raises(post.MeasurementError):
        post.wake_time(times, values, 10e-9, 10e-9)
    with pytest.raises(post.MeasurementError):
        post.wake_time([0.0, 1.0], [0.0], 0.0, 1.0)


def test_waveform_file_garbled(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0\n1e-12 nanx\n")
    with pytest.raises(post.MeasurementError):
        post.read_waveform(path)


def sine(freq, start, stop, step=5e-12, phase=0.0):
    count = int(round((stop - start) / step))
    times = [start + index * step for index in range(count + 1)]
    return times, [math.sin(2 * math.pi * freq * time + phase) for time in times]


def test_crossings_and_cycle_frequency_of_sine():
    times, values = sine(2.4e9, 0.0, 10e-9, phase=-0.5)
    rising = post.crossings(times, values)
    falling = post.crossings(times, values, rising=False)
    # first rising crossing where 2 pi f t = 0.5
    assert rising[0] == pytest.approx(0.5 / (2 * math.pi * 2.4e9), abs=0.2e-12)
    assert falling[0] == pytest.approx(rising[0] + 0.5 / 2.4e9, abs=0.2e-12)
    cycles = post.cycle_frequencies(rising)
    assert all(freq == pytest.approx(2.4e9, rel=1e-4) for _, freq in cycles)


def stepped_cycles(before, after, bump, step=100e-9, period_count=200):
    """Cycle list: `before` up to the step, `bump` for 3 ns, then `after`."""
    cycles = []
    time = step - 40e-9
    while time < step + 40e-9:
        if time < step:
            freq = before
        elif time < step + 3e-9:
            freq = bump
        else:
            freq = after
        cycles.append((time, freq))
        time += 1 / freq
    return cycles


def test_step_excursion_sign_and_size():
    # code up: frequency must fall; a 2 % rise first is 2 % the wrong way
    cycles = stepped_cycles(2.40e9, 2.34e9, 2.448e9)
    assert post.step_excursion(cycles, 100e-9, 3, 4) == pytest.approx(2.0, rel=1e-3)
    # the same dip on a step down in code is the right way
    assert post.step_excursion(cycles, 100e-9, 4, 3) == 100.0
    # code down: frequency must rise; a dip first is the wrong way
    cycles = stepped_cycles(2.34e9, 2.40e9, 2.2932e9)
    assert post.step_excursion(cycles, 100e-9, 4, 3) == pytest.approx(2.0, rel=1e-3)
    # a clean step has no excursion
    cycles = stepped_cycles(2.40e9, 2.34e9, 2.37e9)
    assert post.step_excursion(cycles, 100e-9, 3, 4) == 0.0


def test_step_excursion_needs_cycles_and_a_change():
    cycles = stepped_cycles(2.40e9, 2.34e9, 2.37e9)
    with pytest.raises(post.MeasurementError):
        post.step_excursion(cycles, 100e-9, 3, 3)
    with pytest.raises(post.MeasurementError):
        post.step_excursion(cycles[:5], 100e-9, 3, 4)


def test_divider_lost_cycles_ignores_drift_and_counts_slips():
    tank = [index * 0.4e-9 for index in range(1, 2000)]
    div = [tank[16 * index] + 0.2e-9 for index in range(1, 120)]
    assert post.divider_lost_cycles(tank, div, 0.0, 765e-9) == 0

    # latency drifting by 0.3 of a period over ten divided periods
    drift = [edge + 0.12e-9 * min(max(index - 50, 0), 10) / 10 for index, edge in enumerate(div)]
    assert post.divider_lost_cycles(tank, drift, 0.0, 765e-9) == 0

    # one tank cycle missed, then seven
    one = div[:60] + [edge + 0.4e-9 for edge in div[60:]]
    assert post.divider_lost_cycles(tank, one, 0.0, 765e-9) == 1
    seven = div[:60] + [edge + 2.8e-9 for edge in div[60:]]
    assert post.divider_lost_cycles(tank, seven, 0.0, 765e-9) == 7

    # an extra divided edge and a stop
    extra = sorted(div + [div[60] + 2.1e-9])
    assert post.divider_lost_cycles(tank, extra, 0.0, 765e-9) > 0
    assert post.divider_lost_cycles(tank, div[:60], 0.0, 765e-9) == 1
    with pytest.raises(post.MeasurementError):
        post.divider_lost_cycles(tank, div[:2], 0.0, 765e-9)


def test_mode_figures_missing_input_fails(tmp_path):
    log = "modes_enable t_s=50e-9 final_from_s=100e-9 final_to_s=120e-9\n"
    with pytest.raises(post.MeasurementError):
        post.mode_figures(log, tmp_path)
    log += ("modes_step t_s=120e-9 from=3 to=4\n"
            "modes_divider from_s=65e-9 to_s=500e-9\nmodes_pass from_s=5e-9 to_s=500e-9\n")
    with pytest.raises((post.MeasurementError, OSError)):
        post.mode_figures(log, tmp_path)


def det_log(codes):
    return "\n".join(f"det_point code={code} amp_v=1.0 vdetp=0.75 vdetn=0.25" for code in codes)


def test_detector_needs_codes_0_3_and_7():
    errors = post.detector_errors(post.parse_points(det_log([0, 3, 7]), "det_point"), scale=2.0)
    assert sorted(errors) == [0, 3, 7]
    for codes in ([0, 7], [3, 7], [0, 3], [0, 3, 7, 7], [0, 3, 5]):
        with pytest.raises(post.MeasurementError):
            post.detector_errors(post.parse_points(det_log(codes), "det_point"), scale=2.0)


def write_wake(folder, code, tau, amplitude=1.2, t_enable=5e-9):
    times, values = growing_sine(t_enable, tau, amplitude)
    (folder / f"wake_code{code}").write_text(
        "".join(f"{time:.6e} {value:.6e}\n" for time, value in zip(times, values)))
    return f"wake_point code={code} ten_s={t_enable}"


def test_wake_figures_take_the_slowest_code(tmp_path):
    log = "\n".join([write_wake(tmp_path, 0, 2e-9), write_wake(tmp_path, 7, 6e-9)])
    figures = post.wake_figures(post.parse_points(log, "wake_point"), tmp_path, (0, 7))
    assert figures["wake_ns"] == pytest.approx(6 * math.log(10), abs=0.25)

    # the same slowest figure with the codes' speeds swapped
    log = "\n".join([write_wake(tmp_path, 0, 6e-9), write_wake(tmp_path, 7, 2e-9)])
    figures = post.wake_figures(post.parse_points(log, "wake_point"), tmp_path, (0, 7))
    assert figures["wake_ns"] == pytest.approx(6 * math.log(10), abs=0.25)


def test_wake_figures_need_codes_0_and_7(tmp_path):
    log = write_wake(tmp_path, 7, 6e-9)
    with pytest.raises(post.MeasurementError):
        post.wake_figures(post.parse_points(log, "wake_point"), tmp_path, (0, 7))
    log = "\n".join([write_wake(tmp_path, 0, 2e-9), "wake_point code=7 ten_s=5e-9"])
    (tmp_path / "wake_code7").unlink()
    with pytest.raises((post.MeasurementError, OSError)):
        post.wake_figures(post.parse_points(log, "wake_point"), tmp_path, (0, 7))


def test_balanced_wake_prints_no_time_without_a_start(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text(write_wake(tmp_path, 7, 6e-9) + "\n")
    assert post.main(["towlo_post.py", "wake_balanced"]) == 0
    printed = capsys.readouterr().out
    assert "started = 1" in printed
    assert "wake_ns = 13.8" in printed

    # a tank that stays silent
    (tmp_path / "run.log").write_text(write_wake(tmp_path, 7, 6e-9, amplitude=0.01) + "\n")
    assert post.main(["towlo_post.py", "wake_balanced"]) == 0
    printed = capsys.readouterr().out
    assert "started = 0" in printed
    assert "wake_ns" not in printed
