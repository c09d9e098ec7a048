#!/usr/bin/env python3
"""Towlo bench post-processing"""

import bisect
import math
import os
import sys
from pathlib import Path

TARGET_HZ = 2.40e9

# Least differential peak that counts as an oscillation, and the most that the
# envelope may still move over its last two windows to count as settled
MIN_AMPLITUDE_V = 0.1
SETTLED_FRACTION = 0.01

# Detector scale, fixed once from `signoff sim signoff/towlo.toml det --corner
# tt` (core, mirror and bank extracted, detector schematic) and never trimmed
# per part. It centres codes 7 and 0 there: 0.3763 V of VDETP - VDETN at
# 1.0341 V and 0.4816 V at 1.2403 V, so K = 2 / (0.3639 + 0.3883).
DETECTOR_SCALE = 2.659


class MeasurementError(Exception):
    pass


class NoStart(MeasurementError):
    pass


def parse_points(text, tag):
    """Collect 'tag key=value ...' lines as dictionaries of floats."""
    points = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        point = {}
        for word in words[1:]:
            key, sep, value = word.partition("=")
            if not sep or not key:
                raise MeasurementError(f"unreadable field '{word}' in: {line.strip()}")
            try:
                number = float(value)
            except ValueError:
                raise MeasurementError(f"non-numeric value '{value}' in: {line.strip()}") from None
            if not math.isfinite(number):
                raise MeasurementError(f"non-finite value in: {line.strip()}")
            point[key] = number
        points.append(point)
    if not points:
        raise MeasurementError(f"no '{tag}' lines found")
    return points


def require(points, keys):
    for point in points:
        missing = [key for key in keys if key not in point]
        if missing:
            raise MeasurementError(f"point {point} lacks {', '.join(missing)}")


def by_code(points, codes):
    """Index points by their code and insist on exactly the expected codes."""
    table = {}
    for point in points:
        code = int(point["code"])
        if code in table:
            raise MeasurementError(f"code {code} measured twice")
        table[code] = point
    if sorted(table) != sorted(codes):
        raise MeasurementError(f"codes {sorted(table)} measured, expected {sorted(codes)}")
    return table


def tune_figures(points):
    require(points, ["code", "freq_hz", "swing_vpp"])
    table = by_code(points, range(8))
    freqs = [table[code]["freq_hz"] for code in range(8)]
    if min(freqs) <= 0:
        raise MeasurementError("a code did not oscillate")
    errors = [abs(freq - TARGET_HZ) / TARGET_HZ * 100 for freq in freqs]
    rising = sum(1 for low, high in zip(freqs, freqs[1:]) if high >= low)
    return {
        "best_err_pct": min(errors),
        "swing_min_vpp": min(table[code]["swing_vpp"] for code in range(8)),
        "steps_not_falling": rising,
    }


DETECTOR_CODES = (0, 3, 7)
WAKE_CODES = (0, 7)
BALANCED_WAKE_CODES = (7,)


def detector_errors(points, scale=DETECTOR_SCALE, codes=DETECTOR_CODES):
    require(points, ["code", "amp_v", "vdetp", "vdetn"])
    by_code(points, codes)
    errors = {}
    for point in points:
        amplitude = point["amp_v"]
        if amplitude <= 0:
            raise MeasurementError(f"code {int(point['code'])} has no amplitude")
        reading = scale * (point["vdetp"] - point["vdetn"])
        errors[int(point["code"])] = 100 * (reading - amplitude) / amplitude
    return errors


def worst_signed(errors):
    """The signed error of largest magnitude."""
    return max(errors.values(), key=abs)


def half_cycle_peaks(times, values):
    """Peak |v| of each half cycle between zero crossings, at the peak's time."""
    peaks = []
    start = None
    for index in range(1, len(values)):
        if (values[index - 1] < 0) != (values[index] < 0):
            if start is not None:
                segment = range(start, index)
                best = max(segment, key=lambda i: abs(values[i]))
                peaks.append((times[best], abs(values[best])))
            start = index
    return peaks


def wake_time(times, values, enable_time, settle_window):
    """Enable edge to the envelope's first reaching 90 % of its final value."""
    if len(times) != len(values) or len(times) < 10:
        raise MeasurementError("waveform too short")
    peaks = half_cycle_peaks(times, values)
    end = times[-1]
    final = [amplitude for time, amplitude in peaks if time >= end - settle_window]
    if len(final) < 4:
        raise NoStart("no steady oscillation at the end of the run")
    final_amplitude = sum(final) / len(final)
    if final_amplitude < MIN_AMPLITUDE_V:
        raise NoStart(f"no oscillation: final peak {final_amplitude:.3g} V")
    before = [amplitude for time, amplitude in peaks
              if end - 2 * settle_window <= time < end - settle_window]
    if not before or abs(sum(before) / len(before) - final_amplitude) > SETTLED_FRACTION * final_amplitude:
        raise MeasurementError("envelope still moving at the end of the run")
    for time, amplitude in peaks:
        if time > enable_time and amplitude >= 0.9 * final_amplitude:
            return time - enable_time, final_amplitude
    raise MeasurementError("envelope never reached 90 % of its final value")


def wake_figures(points, folder, codes):
    """Slowest wake over the codes, each from its own waveform file."""
    require(points, ["code", "ten_s"])
    by_code(points, codes)
    slowest = None
    for point in points:
        code = int(point["code"])
        times, values = read_waveform(Path(folder) / f"wake_code{code}")
        wake, amplitude = wake_time(times, values, point["ten_s"], 10e-9)
        print(f"wake_code{code}: {wake * 1e9:.2f} ns to 90 % of {amplitude:.3f} V")
        slowest = wake if slowest is None else max(slowest, wake)
    return {"wake_ns": slowest * 1e9}


def crossings(times, values, rising=True):
    """Interpolated times where the signal crosses zero in one direction."""
    found = []
    for index in range(1, len(values)):
        low, high = values[index - 1], values[index]
        if (low < 0 <= high) if rising else (low >= 0 > high):
            fraction = -low / (high - low)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def cycle_frequencies(edges):
    """Frequency of each cycle between rising crossings, at the cycle's middle."""
    return [(0.5 * (start + end), 1 / (end - start)) for start, end in zip(edges, edges[1:])]


def mean_between(cycles, start, end):
    chosen = [freq for time, freq in cycles if start <= time < end]
    if len(chosen) < 4:
        raise MeasurementError(f"too few tank cycles between {start * 1e9:.1f} and {end * 1e9:.1f} ns")
    return sum(chosen) / len(chosen)


def step_excursion(cycles, step_time, from_code, to_code, settle=20e-9, span=30e-9, window=10e-9):
    """Largest move the wrong way after a code step, in % of the frequency before.

    A higher code adds capacitance, so the frequency must fall, and a lower
    code must raise it. A step that settles the wrong way counts as 100 %.
    """
    if from_code == to_code:
        raise MeasurementError(f"step at {step_time * 1e9:.1f} ns does not change the code")
    before = mean_between(cycles, step_time - window, step_time)
    after = mean_between(cycles, step_time + settle, step_time + span)
    expected = -1 if to_code > from_code else 1
    if (after - before) * expected <= 0:
        return 100.0
    during = [freq for time, freq in cycles if step_time <= time < step_time + span]
    worst = max((before - freq) * expected for freq in during)
    return max(0.0, 100 * worst / before)


def divider_lost_cycles(tank_edges, divider_edges, start, end, ratio=16):
    """Tank cycles that the divider lost or gained, plus one for a stop.

    Each divided edge k is timed against tank edge i0 + ratio k. A divider
    that counts right keeps that latency, apart from a slow drift as the
    swing and frequency move; a lost or extra count moves it by a whole
    tank period. Moves above three quarters of a period count as slips.
    """
    edges = [time for time in divider_edges if start <= time <= end]
    if len(edges) < 3:
        raise MeasurementError("fewer than three divided edges in the window")
    first = bisect.bisect_left(tank_edges, edges[0]) - 1
    if first < 0:
        raise MeasurementError("no tank edge before the first divided edge")
    lost = 0
    latency = None
    for count, edge in enumerate(edges):
        index = first + ratio * count
        if index + 1 >= len(tank_edges):
            raise MeasurementError("the divided clock runs past the tank's last edge")
        period = tank_edges[index + 1] - tank_edges[index]
        delay = edge - tank_edges[index]
        if latency is not None and abs(delay - latency) > 0.75 * period:
            lost += max(1, round(abs(delay - latency) / period))
        latency = delay
    periods = sorted(later - earlier for earlier, later in zip(edges, edges[1:]))
    if end - edges[-1] > 2 * periods[len(periods) // 2]:
        lost += 1
    return lost


def read_waveform(path):
    times, values = [], []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            times.append(float(fields[0]))
            values.append(float(fields[1]))
        except (ValueError, IndexError):
            raise MeasurementError(f"unreadable waveform line in {path}: {line.strip()}") from None
    return times, values


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def main(argv):
    if len(argv) != 2 or argv[1] not in ("tune", "det", "wake", "wake_balanced", "modes"):
        print("usage: towlo_post.py tune|det|wake|wake_balanced|modes", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = run_folder()
    log = (folder / "run.log").read_text()

    # tuning sweep
    if bench == "tune":
        for name, value in tune_figures(parse_points(log, "tune_point")).items():
            print(f"{name} = {value:.4g}")

    # detector against the tank
    if bench == "det":
        errors = detector_errors(parse_points(log, "det_point"))
        for code, error in sorted(errors.items()):
            print(f"det_code{code}: error {error:+.2f} %")
        print(f"err_pct = {worst_signed(errors):.4g}")

    # wake-up envelope
    if bench == "wake":
        for name, value in wake_figures(parse_points(log, "wake_point"), folder, WAKE_CODES).items():
            print(f"{name} = {value:.4g}")

    # balanced tank under mismatch: a sample that does not start prints no wake time
    if bench == "wake_balanced":
        try:
            figures = wake_figures(parse_points(log, "wake_point"), folder, BALANCED_WAKE_CODES)
        except NoStart as error:
            print(f"wake_balanced: no start, {error}")
            print("started = 0")
        else:
            print("started = 1")
            for name, value in figures.items():
                print(f"{name} = {value:.4g}")

    # mode changes
    if bench == "modes":
        for name, value in mode_figures(log, folder).items():
            print(f"{name} = {value:.4g}")
    return 0


def mode_figures(log, folder):
    """Rewake, code steps, divider and PASS over one mode-change run."""
    enable = parse_points(log, "modes_enable")
    steps = parse_points(log, "modes_step")
    divider = parse_points(log, "modes_divider")
    window = parse_points(log, "modes_pass")
    require(enable, ["t_s", "final_from_s", "final_to_s"])
    require(steps, ["t_s", "from", "to"])
    require(divider, ["from_s", "to_s"])
    require(window, ["from_s", "to_s"])
    tank_times, tank = read_waveform(folder / "modes_tank")
    div_times, div = read_waveform(folder / "modes_div")
    pass_times, pass_level = read_waveform(folder / "modes_pass")

    # Second wake, to 90 % of the envelope before the first step
    edge = enable[0]
    end = edge["final_to_s"]
    span = 0.5 * (end - edge["final_from_s"])
    chosen = [(time, value) for time, value in zip(tank_times, tank) if time <= end]
    rewake, amplitude = wake_time([time for time, _ in chosen], [value for _, value in chosen],
                                  edge["t_s"], span)
    print(f"modes: second wake {rewake * 1e9:.2f} ns to 90 % of {amplitude:.3f} V")

    # Code steps
    tank_edges = crossings(tank_times, tank)
    cycles = cycle_frequencies(tank_edges)
    worst = 0.0
    for step in steps:
        excursion = step_excursion(cycles, step["t_s"], int(step["from"]), int(step["to"]))
        print(f"modes: code {int(step['from'])} to {int(step['to'])} at {step['t_s'] * 1e9:.0f} ns, "
              f"{excursion:.2f} % the wrong way")
        worst = max(worst, excursion)

    # Divider through the steps and the dropped test mode
    lost = divider_lost_cycles(tank_edges, crossings(div_times, div),
                               divider[0]["from_s"], divider[0]["to_s"])
    print(f"modes: the divider lost or gained {lost} tank cycles")

    # PASS must stay low: EN and TM both restart the window before it ends
    start, stop = window[0]["from_s"], window[0]["to_s"]
    high = sum(1 for time, value in zip(pass_times, pass_level) if start <= time <= stop and value > 0)
    return {
        "mode_rewake_ns": rewake * 1e9,
        "mode_wrong_way_pct": worst,
        "mode_div_lost": lost,
        "mode_pass_high": 1 if high else 0,
    }


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (MeasurementError, OSError) as error:
        print(f"towlo_post: {error}", file=sys.stderr)
        sys.exit(1)
