#!/usr/bin/env python3
"""Datasheet curves"""

import argparse
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "coil"))
import towlo_post as post  # noqa: E402
from substrate import KIT_RESISTIVITY_OHM_CM  # noqa: E402
from towlo_post import MeasurementError  # noqa: E402

CONFIG = "signoff/towlo.toml"
LIMITS = ROOT / "signoff" / "towlo.limits.toml"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot"]
WAKE_CORNERS = ["tt", "ss_hot"]
TUNE_CODES = range(8)
DET_CODES = (0, 3, 7)
WAKE_CODES = (0, 7)
F_OSC = 2.4e9

COIL_DECK = ROOT / "benches" / "coil_ac.sp"
COIL_NETLIST = ROOT / "build" / "coil" / "towlo_coil.spice"
COIL_GEOMETRY = ROOT / "coil" / "towlo_coil.toml"
COIL_POINTS = 951

IMAGES = ROOT / "doc" / "img"
FIGURE_SIZE = (6.4, 4.0)
DPI = 100
MAX_IMAGE_BYTES = 100_000
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_hot": "tab:green"}
PLOTS = ("tune", "wake", "det", "coil")


class PlotError(Exception):
    pass


# Readers of bench output

def tune_points(text):
    """Frequency and swing of every code from a tune run's log."""
    points = post.parse_points(text, "tune_point")
    post.require(points, ["code", "freq_hz", "swing_vpp"])
    table = post.by_code(points, TUNE_CODES)
    for code, point in table.items():
        if point["freq_hz"] <= 0:
            raise MeasurementError(f"code {code} did not oscillate")
    return {code: (table[code]["freq_hz"], table[code]["swing_vpp"]) for code in TUNE_CODES}


def det_points(text):
    """Amplitude, scaled reading and error at each detector code."""
    points = post.parse_points(text, "det_point")
    post.require(points, ["code", "amp_v", "vdetp", "vdetn"])
    table = post.by_code(points, DET_CODES)
    errors = post.detector_errors(points)
    return {code: (table[code]["amp_v"],
                   post.DETECTOR_SCALE * (table[code]["vdetp"] - table[code]["vdetn"]),
                   errors[code])
            for code in DET_CODES}


def wake_edges(text):
    """Enable time of each wake code from a wake run's log."""
    points = post.parse_points(text, "wake_point")
    post.require(points, ["code", "ten_s"])
    table = post.by_code(points, WAKE_CODES)
    return {code: table[code]["ten_s"] for code in WAKE_CODES}


def cycle_envelope(times, values):
    """Peak |v| of each cycle between rising zero crossings, at the peak's time."""
    if len(times) != len(values) or len(times) < 3:
        raise MeasurementError("waveform too short or its columns differ in length")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasurementError("waveform times do not increase")
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError("waveform holds a non-finite value")
    rising = [index for index in range(1, len(values)) if values[index - 1] < 0 <= values[index]]
    if len(rising) < 2:
        raise MeasurementError("no full cycle in the waveform")
    envelope = []
    for start, end in zip(rising, rising[1:]):
        best = max(range(start, end), key=lambda index: abs(values[index]))
        envelope.append((times[best], abs(values[best])))
    return envelope


def read_impedance(path):
    """Frequency, Re(Z) and Im(Z) columns of the coil bench's wrdata file."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["frequency", "z_re", "z_im"]:
        raise MeasurementError(f"{path} lacks its 'frequency z_re z_im' header")
    columns = ([], [], [])
    for fields in lines[1:]:
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"unreadable line in {path}: {' '.join(fields)}") from None
        if len(numbers) != 3 or not all(math.isfinite(number) for number in numbers):
            raise MeasurementError(f"unreadable line in {path}: {' '.join(fields)}")
        for column, number in zip(columns, numbers):
            column.append(number)
    freqs = columns[0]
    if len(freqs) < 2 or any(later <= earlier for earlier, later in zip(freqs, freqs[1:])):
        raise MeasurementError(f"{path} holds no rising frequency sweep")
    return columns


def inductance_and_q(freqs, z_re, z_im):
    """L = Im(Z) / omega and Q = Im(Z) / Re(Z) at every point."""
    inductance = [imag / (2 * math.pi * freq) for freq, imag in zip(freqs, z_im)]
    quality = [imag / real if real > 0 else math.nan for real, imag in zip(z_re, z_im)]
    return inductance, quality


def coil_figures(freqs, z_re, z_im, at=F_OSC):
    """L and Q at one frequency, and the first fall of Im(Z) through zero."""
    if not freqs[0] <= at <= freqs[-1]:
        raise MeasurementError(f"{at / 1e9:g} GHz lies outside the sweep")
    index = next(index for index in range(1, len(freqs)) if freqs[index] >= at)
    fraction = (at - freqs[index - 1]) / (freqs[index] - freqs[index - 1])
    real = z_re[index - 1] + fraction * (z_re[index] - z_re[index - 1])
    imag = z_im[index - 1] + fraction * (z_im[index] - z_im[index - 1])
    if real <= 0:
        raise MeasurementError(f"Re(Z) is not positive at {at / 1e9:g} GHz")
    resonance = None
    for index in range(1, len(freqs)):
        low, high = z_im[index - 1], z_im[index]
        if low > 0 >= high:
            fraction = low / (low - high)
            resonance = freqs[index - 1] + fraction * (freqs[index] - freqs[index - 1])
            break
    return imag / (2 * math.pi * at), imag / real, resonance


def run_conditions(run):
    """Corner words and the source of each cell, from a signoff run folder."""
    deck = (run / "run.sp").read_text().splitlines()
    if not deck or not deck[0].startswith("* run at "):
        raise MeasurementError(f"{run / 'run.sp'} does not begin with its '* run at' line")
    extracted, schematic = [], []
    for line in (run / "cells.spice").read_text().splitlines():
        words = line[1:].strip().split(",") if line.startswith("* towlo_") else None
        if words is None:
            continue
        name = words[0].strip()
        if len(words) == 1:
            schematic.append(name)
        elif words[1].strip() == "extracted by Magic":
            extracted.append(name)
        else:
            raise MeasurementError(f"unreadable cell line in {run / 'cells.spice'}: {line}")
    if not extracted and not schematic:
        raise MeasurementError(f"no cells listed in {run / 'cells.spice'}")
    return deck[0][len("* run at "):].strip(), extracted, schematic


def caption_sources(runs):
    """One line naming the extracted and schematic cells, the same in every run."""
    sources = {tuple(tuple(sorted(names)) for names in run_conditions(run)[1:]) for run in runs}
    if len(sources) != 1:
        raise MeasurementError("the runs of one plot used different cell netlists")
    extracted, schematic = sources.pop()
    return (f"extracted layout: {', '.join(extracted) or 'none'}; "
            f"schematic: {', '.join(schematic) or 'none'}")


# Simulations

SUMMARY_WORD = re.compile(r"\w+=\S+")
ROW_STATUS = re.compile(r"row (\w+), (met|missed|measured)( on the schematic)?: ")


def check_sim_output(text, bench, corner, code):
    """Raise unless signoff sim ran the bench; a missed row alone is no failure of the run."""
    tag = f"{bench} {corner}: "
    summaries = [line[len(tag):] for line in text.splitlines() if line.startswith(tag)]
    if len(summaries) != 1:
        raise PlotError(f"signoff sim printed no '{tag.strip()}' line (exit {code})")
    if not all(SUMMARY_WORD.fullmatch(word) for word in summaries[0].split(", ")):
        raise PlotError(f"{bench} at {corner} failed: {summaries[0]}")
    rows = [line for line in text.splitlines() if line.startswith("row ")]
    matches = [ROW_STATUS.match(line) for line in rows]
    if not all(matches):
        raise PlotError(f"unreadable row line: {rows[matches.index(None)]}")
    missed = [match.group(1) for match in matches if match.group(2) == "missed"]
    if code and not missed:
        raise PlotError(f"signoff sim {bench} at {corner} exited {code} with no missed row")
    return missed


def simulate(bench, corner, out):
    """One signoff sim of a bench at a corner, in its own folder."""
    folder = out / f"{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder), "-j", "1"]

    # Leave the detector's mismatch rows out
    if bench == "det":
        command += ["--samples", "0"]
    print(f"plots: {bench} at {corner} started", flush=True)
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise PlotError(f"signoff sim {bench} at {corner} did not start: {error}") from None
    log = out / f"{bench}_{corner}.log"
    log.write_text(result.stdout + result.stderr)
    minutes = (time.monotonic() - start) / 60
    run = folder / "spec" / bench / corner
    try:
        missed = check_sim_output(result.stdout, bench, corner, result.returncode)
    except PlotError as error:
        raise PlotError(f"{error} (see {log})") from None
    if not (run / "run.log").is_file():
        raise PlotError(f"signoff sim {bench} at {corner} left no {run / 'run.log'}")
    print(f"plots: {bench} at {corner} done in {minutes:.1f} min"
          + (f", rows missed: {', '.join(missed)}" if missed else ""), flush=True)
    return run


def run_coil(out):
    """The coil's ac deck in plain ngspice, in its own folder."""
    if not COIL_NETLIST.is_file():
        raise PlotError(f"no coil model at {COIL_NETLIST} (make coil)")
    folder = out / "coil_ac"
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / "coil_z.data"
    data.unlink(missing_ok=True)
    print("plots: coil ac run started", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", str(COIL_DECK)], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise PlotError(f"ngspice did not start: {error}") from None
    text = result.stdout + result.stderr
    (folder / "run.log").write_text(text)
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode or errors:
        raise PlotError(f"ngspice failed on {COIL_DECK.name}: "
                        f"{errors[0] if errors else 'exit ' + str(result.returncode)}")
    if not data.is_file():
        raise PlotError(f"ngspice wrote no {data}")
    return data


def coil_resistivity():
    """Substrate resistivity that the generator used, from its inputs and the netlist."""
    geometry = tomllib.loads(COIL_GEOMETRY.read_text())["coil"]
    setting = geometry["substrate_resistivity"]
    chosen = KIT_RESISTIVITY_OHM_CM if setting == "kit" else float(setting)
    header = "\n".join(line for line in COIL_NETLIST.read_text().splitlines() if line.startswith("*"))
    marker = "rho = "
    if marker not in header:
        raise MeasurementError(f"{COIL_NETLIST} states no substrate resistivity")
    stated = float(header.split(marker, 1)[1].split()[0])
    if abs(stated / chosen - 1) > 0.01:
        raise MeasurementError(f"the netlist states {stated} Ohm-cm, the generator's inputs give {chosen}")
    source = "fitted to the kit's inductor models" if setting == "kit" else "set in the geometry file"
    return chosen, source


# Drawing

def new_figure():
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.grid(True, color="0.85", linewidth=0.6)
    return figure, axes


def save(figure, name):
    path = IMAGES / f"datasheet_{name}.png"
    IMAGES.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_IMAGE_BYTES:
        raise PlotError(f"{path.name} is {size} bytes, over {MAX_IMAGE_BYTES}")
    print(f"plots: wrote {path.relative_to(ROOT)} ({size // 1000} kB)", flush=True)
    return path


def draw_tune(runs):
    sources = caption_sources(runs.values())
    figure, axes = new_figure()
    for corner, run in runs.items():
        table = tune_points((run / "run.log").read_text())
        conditions = f"{corner} ({run_conditions(run)[0]})"
        freqs = [table[code][0] for code in TUNE_CODES]
        axes.plot(list(TUNE_CODES), [freq / 1e9 for freq in freqs], marker="o", markersize=4,
                  color=COLOURS[corner], label=corner)
        print(f"tune {conditions}: " + ", ".join(
            f"code {code} {freqs[code] / 1e9:.4f} GHz" for code in (0, 3, 7)), flush=True)
        print(f"tune {corner}: codes 0 to 7 at " + " ".join(f"{freq / 1e9:.4f}" for freq in freqs)
              + " GHz", flush=True)

    # Mark the target
    axes.axhline(post.TARGET_HZ / 1e9, color="0.4", linestyle="--", linewidth=1)
    axes.annotate(f"target {post.TARGET_HZ / 1e9:.2f} GHz", (7, post.TARGET_HZ / 1e9),
                  xytext=(0, 4), textcoords="offset points", ha="right", fontsize=8, color="0.3")
    axes.set_xticks(list(TUNE_CODES))
    axes.set_xlabel("Tuning code")
    axes.set_ylabel("Tank frequency (GHz)")
    axes.set_title("Frequency against code", fontsize=10)
    axes.legend(fontsize=8, title="corner", title_fontsize=8)
    path = save(figure, "tune")
    print(f"caption {path.name}: tune bench through signoff sim at {', '.join(runs)}; "
          f"{sources}", flush=True)


def draw_wake(runs):
    sources = caption_sources(runs.values())
    figure, axes = new_figure()
    styles = {0: "-", 7: "--"}
    slowest = 0.0
    for corner, run in runs.items():
        edges = wake_edges((run / "run.log").read_text())
        conditions = f"{corner} ({run_conditions(run)[0]})"
        for code in WAKE_CODES:
            times, values = post.read_waveform(run / f"wake_code{code}")
            envelope = cycle_envelope(times, values)
            wake, final = post.wake_time(times, values, edges[code], 10e-9)
            slowest = max(slowest, wake)
            shown = [(moment - edges[code], peak) for moment, peak in envelope if moment >= edges[code]]
            axes.plot([moment * 1e9 for moment, _ in shown], [peak for _, peak in shown],
                      color=COLOURS[corner], linestyle=styles[code], linewidth=1.2,
                      label=f"{corner}, code {code}")
            axes.plot([wake * 1e9], [0.9 * final], marker="o", markersize=4, color=COLOURS[corner])
            print(f"wake {conditions}, code {code}: 90 % of {final:.3f} V at {wake * 1e9:.2f} ns "
                  f"after the enable edge, {len(envelope)} cycles", flush=True)
    axes.set_xlabel("Time from the enable edge (ns)")
    axes.set_ylabel("Differential peak, V(TP) - V(TN) (V)")
    axes.set_title("Wake-up envelope (dots at 90 % of the settled peak)", fontsize=10)

    # Show the start and some settled cycles, in steps of 5 ns
    axes.set_xlim(0, 5e-9 * math.ceil(3 * slowest / 5e-9) * 1e9)
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=8)
    path = save(figure, "wake")
    print(f"caption {path.name}: wake bench through signoff sim at {', '.join(runs)}, peak of "
          f"each cycle; {sources}", flush=True)


def detector_limits():
    rows = tomllib.loads(LIMITS.read_text()).get("spec", [])
    row = next((row for row in rows if row.get("name") == "det_corners"), None)
    if row is None or "min" not in row or "max" not in row:
        raise MeasurementError(f"{LIMITS} has no det_corners row with min and max")
    return row["min"], row["max"]


def draw_det(runs):
    sources = caption_sources(runs.values())
    figure, axes = new_figure()
    low, high = detector_limits()
    smallest, largest = math.inf, 0.0
    for corner, run in runs.items():
        table = det_points((run / "run.log").read_text())
        conditions = f"{corner} ({run_conditions(run)[0]})"
        amplitudes = [table[code][0] for code in DET_CODES]
        readings = [table[code][1] for code in DET_CODES]
        smallest = min(smallest, *amplitudes, *readings)
        largest = max(largest, *amplitudes, *readings)
        axes.plot(amplitudes, readings, marker="o", markersize=5, linestyle="none",
                  color=COLOURS[corner], label=corner)
        for code in DET_CODES:
            amplitude, reading, error = table[code]
            print(f"det {conditions}, code {code}: amplitude {amplitude:.4f} V, "
                  f"reading {reading:.4f} V, error {error:+.2f} %", flush=True)

    # Draw the ideal line and the specification's band
    span = [0.1 * math.floor(8 * smallest), 0.1 * math.ceil(11 * largest)]
    axes.plot(span, span, color="0.3", linewidth=1, label="ideal")
    axes.plot(span, [value * (1 + high / 100) for value in span], color="0.6", linestyle=":",
              linewidth=1, label=f"limits, {low:+g} % and {high:+g} %")
    axes.plot(span, [value * (1 + low / 100) for value in span], color="0.6", linestyle=":",
              linewidth=1)
    axes.set_xlim(span)
    axes.set_ylim(span)
    axes.set_xlabel("Tank differential peak amplitude (V)")
    axes.set_ylabel(f"Detector reading, {post.DETECTOR_SCALE} (VDETP - VDETN) (V)")
    axes.set_title("Detector reading at codes 0, 3 and 7", fontsize=10)
    axes.legend(fontsize=8)
    path = save(figure, "det")
    print(f"caption {path.name}: det bench through signoff sim at {', '.join(runs)}, "
          f"mismatch samples left out, scale {post.DETECTOR_SCALE}; "
          f"{sources}", flush=True)


def draw_coil(data):
    freqs, z_re, z_im = read_impedance(data)
    if len(freqs) != COIL_POINTS:
        raise MeasurementError(f"{data} holds {len(freqs)} points, {COIL_POINTS} expected")
    inductance, quality, resonance = coil_figures(freqs, z_re, z_im)
    rho, source = coil_resistivity()
    inductances, qualities = inductance_and_q(freqs, z_re, z_im)
    print(f"coil: L {inductance * 1e9:.4f} nH and Q {quality:.2f} at {F_OSC / 1e9:.1f} GHz", flush=True)
    if resonance is None:
        print(f"coil: no self-resonance below {freqs[-1] / 1e9:g} GHz", flush=True)
    else:
        print(f"coil: self-resonance at {resonance / 1e9:.3f} GHz", flush=True)
    print(f"coil: substrate resistivity {rho:g} Ohm-cm, {source}", flush=True)

    # Drop L and Q above the self-resonance, where the coil is a capacitor
    if resonance is not None:
        inductances = [value if freq < resonance else math.nan for freq, value in zip(freqs, inductances)]
        qualities = [value if freq < resonance else math.nan for freq, value in zip(freqs, qualities)]

    # L on the left, Q on the right
    figure, axes = new_figure()
    ghz = [freq / 1e9 for freq in freqs]
    axes.plot(ghz, [value * 1e9 for value in inductances], color="tab:blue", label="L")
    axes.set_ylim(0, 3 * inductance * 1e9)
    axes.set_xlim(ghz[0], ghz[-1])
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Differential inductance (nH)", color="tab:blue")
    right = axes.twinx()
    right.plot(ghz, qualities, color="tab:red", label="Q")
    right.set_ylim(0, 1.5 * max(value for value in qualities if math.isfinite(value)))
    right.set_ylabel("Q", color="tab:red")
    axes.axvline(F_OSC / 1e9, color="0.4", linestyle="--", linewidth=1)
    axes.annotate(f"{F_OSC / 1e9:.1f} GHz: {inductance * 1e9:.2f} nH, Q {quality:.1f}",
                  (F_OSC / 1e9, 0.05 * 3 * inductance * 1e9), xytext=(4, 0),
                  textcoords="offset points", fontsize=8, color="0.3")
    if resonance is not None:
        axes.axvline(resonance / 1e9, color="0.4", linestyle=":", linewidth=1)
        axes.annotate(f"self-resonance\n{resonance / 1e9:.2f} GHz",
                      (resonance / 1e9, 0.85 * 3 * inductance * 1e9), xytext=(4, 0),
                      textcoords="offset points", fontsize=8, color="0.3")
    axes.set_title("Tank coil, A to B with SUB grounded", fontsize=10)
    path = save(figure, "coil")
    print(f"caption {path.name}: generated coil model ({COIL_NETLIST.relative_to(ROOT)}), "
          f"plain ngspice ac run of {COIL_DECK.relative_to(ROOT)}, kit typical met5 resistance, "
          f"27 C, substrate {rho:g} Ohm-cm", flush=True)


# Main

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the datasheet's simulations and draw its curves")
    parser.add_argument("plots", nargs="*", choices=[*PLOTS, "all"], default=["all"])
    parser.add_argument("--out", default="build/plots")
    parser.add_argument("--jobs", type=int, default=3)
    arguments = parser.parse_args(argv)
    chosen = PLOTS if "all" in arguments.plots else tuple(dict.fromkeys(arguments.plots))
    out = (ROOT / arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()

    # Run the coil first, since it takes seconds
    failures = []
    drawn = 0
    if "coil" in chosen:
        try:
            draw_coil(run_coil(out))
            drawn += 1
        except (PlotError, MeasurementError, OSError, KeyError, ValueError) as error:
            failures.append(f"coil: {error}")

    # Run the benches, the longest first, one core each
    jobs = [("wake", corner) for corner in WAKE_CORNERS if "wake" in chosen]
    jobs += [("tune", corner) for corner in CORNERS if "tune" in chosen]
    jobs += [("det", corner) for corner in CORNERS if "det" in chosen]
    with ThreadPoolExecutor(max(1, min(arguments.jobs, 3))) as pool:
        futures = {job: pool.submit(simulate, *job, out) for job in jobs}
    runs = {}
    for (bench, corner), future in futures.items():
        try:
            runs.setdefault(bench, {})[corner] = future.result()
        except (PlotError, OSError) as error:
            failures.append(str(error))

    # Draw each plot whose runs all finished
    drawers = {"tune": draw_tune, "wake": draw_wake, "det": draw_det}
    for bench, drawer in drawers.items():
        if bench not in chosen:
            continue
        expected = WAKE_CORNERS if bench == "wake" else CORNERS
        if sorted(runs.get(bench, {})) != sorted(expected):
            failures.append(f"{bench}: not drawn, a run failed")
            continue
        try:
            drawer({corner: runs[bench][corner] for corner in expected})
            drawn += 1
        except (PlotError, MeasurementError, OSError) as error:
            failures.append(f"{bench}: {error}")

    minutes = (time.monotonic() - start) / 60
    for failure in failures:
        print(f"plots: FAILED {failure}", file=sys.stderr, flush=True)
    print(f"plots: {drawn} of {len(chosen)} plots drawn in {minutes:.1f} min",
          flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
