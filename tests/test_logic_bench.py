# Logic bench tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402
from towlo_post import MeasurementError  # noqa: E402


def probe_line(count, vdd=1.8, known=1.8, pass_early=0.0, pass_end=1.8):
    fields = [f"vdd={vdd}", f"known={known}", f"pass_early={pass_early}", f"pass={pass_end}"]
    fields += [f"count{bit}={vdd if (count >> bit) & 1 else 0.0}" for bit in range(17)]
    return "logic_probe " + " ".join(fields)


# Prediction and timing

def test_prediction_at_the_plan_point():
    print("test_logic_bench: 2.40 GHz gives 24 counts in 16 cycles")
    assert logic.predicted_count(2.40e9 / 16, 16) == pytest.approx(24.0)
    assert logic.predicted_count(2.40e9 / 16, 256) == pytest.approx(384.0)
    assert logic.predicted_count(2.18e9 / 16, 65536) == pytest.approx(89292.8)


def test_result_time_of_the_short_windows():
    assert logic.result_ns(16) == 460
    assert logic.result_ns(256) == 2860


# Deck text

def test_limit_pins_take_the_binary_value():
    lines = logic.limit_ties(5, 6)
    assert "rlo0 lo0 vdd 1k" in lines
    assert "rlo1 lo1 0 1k" in lines
    assert "rlo2 lo2 vdd 1k" in lines
    assert "rhi0 hi0 0 1k" in lines
    assert "rhi1 hi1 vdd 1k" in lines
    assert "rhi16 hi16 0 1k" in lines
    assert len(lines) == 34


def test_limits_out_of_range_fail():
    with pytest.raises(ValueError):
        logic.limit_ties(-1, 5)
    with pytest.raises(ValueError):
        logic.limit_ties(0, 2 ** 17)


def test_window_and_code_pins():
    assert logic.WINDOW_PINS[256] == (1, 0)
    assert logic.WINDOW_PINS[4096] == (0, 1)
    deck = logic.logic_deck(1.8, 6, 256, 390, 392)
    assert "rcode0 code0 0 1k" in deck
    assert "rcode1 code1 vdd 1k" in deck
    assert "rcode2 code2 vdd 1k" in deck
    assert "rwin0 win0 vdd 1k" in deck
    assert "rwin1 win1 0 1k" in deck
    assert "tran 100p 2900n 0 100p uic" in deck


# Levels and the probe line

def test_levels_near_each_rail_and_between():
    assert logic.logic_level(1.7, 1.8) == 1
    assert logic.logic_level(0.1, 1.8) == 0
    assert logic.logic_level(0.9, 1.8) is None
    with pytest.raises(MeasurementError):
        logic.logic_level(1.0, 0.0)


def test_probe_reads_the_count_in_bit_order():
    print("test_logic_bench: reading counts 25 and 65536")
    probe = logic.read_probe("noise line\n" + probe_line(25) + "\n")
    assert probe == {"known": 1, "pass_early": 0, "pass": 1, "count": 25}
    assert logic.read_probe(probe_line(1 << 16))["count"] == 65536
    assert logic.read_probe(probe_line(6))["count"] == 6


def test_probe_with_a_middle_level_is_unknown():
    text = probe_line(25).replace("count3=1.8", "count3=0.9")
    assert logic.read_probe(text)["count"] is None
    assert logic.read_probe(probe_line(25, known=0.9))["known"] is None
    assert logic.read_probe(probe_line(25, pass_end=0.0))["pass"] == 0


def test_missing_or_garbled_probe_fails():
    with pytest.raises(MeasurementError):
        logic.read_probe("error: logic not running\n")
    with pytest.raises(MeasurementError):
        logic.read_probe(probe_line(25).replace(" count16=0.0", ""))
    with pytest.raises(MeasurementError):
        logic.read_probe(probe_line(25).replace("pass=1.8", "pass=abc"))
    with pytest.raises(MeasurementError):
        logic.read_probe(probe_line(25) + "\n" + probe_line(24))


# Frequencies

def test_frequencies_by_code():
    log = ("divclk_hz_3 = 1.526231233540e+08\nfirst3 = 2.6e-08\n"
           "divclk_hz_0 = 1.667041728830e+08\ndivclk_hz_7 = 1.380874096448e+08\n")
    found = logic.read_frequencies(log, (0, 3, 7))
    assert found[3] == pytest.approx(152.6231233540e6, rel=1e-12)
    assert found[0] > found[3] > found[7]


def test_missing_or_garbled_frequency_fails():
    good = "divclk_hz_0 = 1.6e+08\ndivclk_hz_3 = 1.5e+08\n"
    with pytest.raises(MeasurementError):
        logic.read_frequencies(good, (0, 3, 7))
    with pytest.raises(MeasurementError):
        logic.read_frequencies(good + "divclk_hz_7 = 1.3e+0x8\n", (0, 3, 7))
    with pytest.raises(MeasurementError):
        logic.read_frequencies(good + "divclk_hz_7 = -1.3e+08\n", (0, 3, 7))
    with pytest.raises(MeasurementError):
        logic.read_frequencies(good + "divclk_hz_3 = 1.5e+08\n", (0, 3))


# Checks against a stand-in for the logic

def stand_in(count, inclusive=True):
    """run_window replacement that answers as the logic would for a fixed count."""
    runs = []

    def run_window(folder, vdd, code, cycles, low, high, output_step="100p", tag="logic"):
        runs.append((low, high))
        inside = low <= count and (count <= high if inclusive else count < high)
        return {"known": 1, "pass_early": 0, "pass": int(inside), "count": count, "seconds": 0.0}

    return run_window, runs


def test_checks_pass_on_a_correct_compare(monkeypatch):
    run_window, runs = stand_in(25)
    monkeypatch.setattr(logic, "run_window", run_window)
    checks = logic.Checks()
    assert logic.check_case(None, 1.8, 3, 16, 152.6e6, checks) == 25
    print(f"test_logic_bench: {checks.total} checks, {checks.failed} failed")
    assert checks.failed == 0
    assert runs == [(24, 24), (25, 25), (26, logic.COUNT_MAX), (0, 24)]


def test_checks_catch_an_exclusive_upper_bound(monkeypatch):
    run_window, _ = stand_in(25, inclusive=False)
    monkeypatch.setattr(logic, "run_window", run_window)
    checks = logic.Checks()
    logic.check_case(None, 1.8, 3, 16, 152.6e6, checks)
    assert checks.failed == 1


def test_checks_catch_a_count_off_by_two(monkeypatch):
    run_window, _ = stand_in(27)
    monkeypatch.setattr(logic, "run_window", run_window)
    checks = logic.Checks()
    logic.check_case(None, 1.8, 3, 16, 152.6e6, checks)
    assert checks.failed == 1


def test_checks_fail_an_unknown_count(monkeypatch):
    def unknown(*args, **kwargs):
        return {"known": None, "pass_early": 0, "pass": None, "count": None, "seconds": 0.0}

    monkeypatch.setattr(logic, "run_window", unknown)
    checks = logic.Checks()
    assert logic.check_case(None, 1.8, 3, 16, 152.6e6, checks) is None
    assert checks.failed == 2
