#!/usr/bin/env python3
"""Bench sweep over corners and mismatch"""

import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Benches of each sweep, the block each stands for, and its corners
CROSSINGS = ["ss_cold_rclow", "ss_hot_rclow", "ff_hot_rchigh", "ff_cold_rchigh", "ff_lowv_hot"]
SWEEPS = {
    "crossings": {
        "config": "signoff/crossings/towlo_crossings.toml",
        "title": "Crossings",
        "jobs": [(bench, corner, 0) for bench in
                 ("startup", "wake", "tune", "div", "buf", "det", "silent", "stress", "top")
                 for corner in CROSSINGS],
    },
    "mismatch": {
        "config": "signoff/towlo.toml",
        "title": "Mismatch",
        "jobs": [("det", "ff_hot", 20), ("wake", "ss_cold", 10)],
    },
}
BLOCKS = {
    "startup": "core and tank", "wake": "mirror and core", "tune": "bank and tank",
    "div": "divider", "buf": "buffers", "det": "detector", "silent": "divider, silent tank",
    "stress": "devices on the tank", "top": "whole circuit", "modes": "whole circuit",
}
EXTRA_FIGURES = {"startup": ["itail_ma"], "top": ["fosc_ghz"], "div": ["div_worst_ghz"]}


class SweepError(Exception):
    pass


def load_config(path):
    """A configuration with its includes, as one list of specs."""
    data = tomllib.loads((ROOT / path).read_text())
    specs = list(data.get("spec", []))
    if "include" in data:
        specs += load_config(data["include"])
    return specs


def figure_names(specs, bench):
    names = [spec["figure"].split(".", 1)[1] for spec in specs
             if spec["figure"].split(".", 1)[0] == bench]
    names += EXTRA_FIGURES.get(bench, [])
    return list(dict.fromkeys(names))


FIGURE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=([^,(]+)(\(sigma [^)]*\))?")


def parse_output(text, bench, corner, samples):
    """Figures and row verdicts from the output of one signoff sim."""
    figures, rows = {}, []
    tag = f"{bench} {corner}" + (" mismatch:" if samples else ":")
    found = False
    for line in text.splitlines():
        if line.startswith(tag):
            found = True
            for match in FIGURE.finditer(line[len(tag):]):
                figures[match.group(1)] = match.group(2).strip() + (" " + match.group(3) if match.group(3) else "")
        elif line.startswith("row "):
            name, _, verdict = line[4:].partition(",")
            if not verdict:
                raise SweepError(f"unreadable row line: {line}")
            rows.append((name.strip(), verdict.strip()))
    if not found:
        raise SweepError(f"no '{tag}' line in the output")
    return figures, rows


def run_job(config, bench, corner, samples, out, reuse=False):
    log = out.parent / f"{out.name}.log"
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(out),
               "--samples", str(samples), "-j", "2" if samples else "1"]
    if reuse and log.exists():
        print(f"sweep: {bench} at {corner} read from {log.relative_to(ROOT)}", flush=True)
        text = log.read_text()
    else:
        print(f"sweep: {bench} at {corner}" + (f", {samples} samples" if samples else ""), flush=True)
        log.with_suffix(".failed").unlink(missing_ok=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        text, code = result.stdout + result.stderr, result.returncode
        log.write_text(text)
        if code:
            log.with_suffix(".failed").write_text(f"exit {code}\n")
    try:
        figures, rows = parse_output(text, bench, corner, samples)
        failed = log.with_suffix(".failed")
        error = failed.read_text().strip() if failed.exists() else None
    except SweepError as problem:
        figures, rows = {}, []
        last = [line for line in text.splitlines() if line.strip()][-1:] or ["no output"]
        error = f"{problem}; last line: {last[0]}"
    print(f"sweep: {bench} at {corner} done" + (f" ({error})" if error else ""), flush=True)
    return figures, rows, error


def table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return lines + [rule]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a bench sweep and write its table")
    parser.add_argument("sweep", choices=sorted(SWEEPS))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/sweep")
    parser.add_argument("--reuse", action="store_true",
                        help="read the logs of runs that a stopped sweep finished")
    arguments = parser.parse_args(argv)
    sweep = SWEEPS[arguments.sweep]
    specs = load_config(sweep["config"])
    out = ROOT / arguments.out / arguments.sweep
    out.mkdir(parents=True, exist_ok=True)

    # Run every job, a folder each
    with ThreadPoolExecutor(arguments.jobs) as pool:
        futures = [(job, pool.submit(run_job, sweep["config"], *job, out / f"{job[0]}_{job[1]}",
                                         arguments.reuse))
                   for job in sweep["jobs"]]
        results = [(job, future.result()) for job, future in futures]

    # Write the table
    header = ["Bench", "Block", "Corner", "Samples", "Figures", "Rows"]
    lines = [header]
    failures = 0
    for (bench, corner, samples), (figures, rows, error) in results:
        names = figure_names(specs, bench)
        shown = ", ".join(f"{name} {figures[name]}" for name in names if name in figures)
        verdicts = ", ".join(f"{name} {'met' if verdict.startswith('met') else 'MISSED'}"
                             for name, verdict in rows)
        if error:
            verdicts = f"RUN FAILED: {error}"
        failures += bool(error) + sum(1 for _, verdict in rows if not verdict.startswith("met"))
        lines.append([bench, BLOCKS.get(bench, bench), corner, str(samples or "-"), shown or "-", verdicts or "-"])
    report = ROOT / "doc" / "sweeps" / f"{arguments.sweep}.rst"
    report.parent.mkdir(parents=True, exist_ok=True)
    stamp = datetime.date.today().isoformat()
    report.write_text("\n".join([f".. Written by scripts/sweep.py ({'make ' + arguments.sweep}); do not edit.",
                                 "", f"{sweep['title']} run of commit {commit()}, {stamp}.", ""]
                                + table(lines)) + "\n")
    print(f"sweep: wrote {report.relative_to(ROOT)}; {failures} runs or rows missed")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SweepError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        sys.exit(1)
