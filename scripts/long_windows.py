#!/usr/bin/env python3
"""Towlo long self-test windows"""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from towlo_post import MeasurementError  # noqa: E402

CODE = 3
WINDOWS = (4096, 65536)
VDD = 1.8
OUT = ROOT / "build" / "long_windows"

# Keep one output point a nanosecond, because the 65536-cycle window
# takes about ten million time points
OUTPUT_STEP = "1n"


def inside_limits(predicted):
    """Narrowest LO and HI that still hold every count within one of the prediction."""
    return math.ceil(predicted - 1), math.floor(predicted + 1)


def table(rows):
    lines = ["| Window (REFCLK cycles) | Predicted count | LO | HI | Count read | PASS | KNOWN | Run time (s) |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['cycles']} | {row['predicted']:.2f} | {row['low']} | {row['high']} | "
                     f"{row['count']} | {row['pass']} | {row['known']} | {row['seconds']:.0f} |")
    return "\n".join(lines)


def main():
    for path, target in ((logic.OSDI, "make model"), (logic.VVP, "make rtl")):
        if not path.is_file():
            raise logic.BenchError(f"no {path} ({target})")
    OUT.mkdir(parents=True, exist_ok=True)
    logic.spice_init(OUT)

    # Time the model's divided clock
    divclk_hz = logic.measure_frequencies(OUT, VDD, (CODE,), 30, tag="long_windows")[CODE]
    print(f"long_windows: code {CODE}: model divided clock {divclk_hz / 1e6:.6f} MHz", flush=True)

    # Run each window with the limits just inside the prediction
    rows = []
    for cycles in WINDOWS:
        predicted = logic.predicted_count(divclk_hz, cycles)
        low, high = inside_limits(predicted)
        print(f"long_windows: {cycles}-cycle window, {predicted:.2f} predicted, LO {low}, HI {high}", flush=True)
        probe = logic.run_window(OUT, VDD, CODE, cycles, low, high, OUTPUT_STEP, tag="long_windows")
        rows.append(dict(probe, cycles=cycles, predicted=predicted, low=low, high=high))
        print(f"long_windows: count {probe['count']}, PASS {probe['pass']}, KNOWN {probe['known']}, "
              f"{probe['seconds']:.0f} s", flush=True)

    # Record the table, failures too
    text = table(rows)
    (OUT / "table.md").write_text(text + "\n")
    print(text)
    missed = [row["cycles"] for row in rows
              if row["pass"] != 1 or row["known"] != 1 or row["count"] is None
              or abs(row["count"] - row["predicted"]) > 1]
    if missed:
        print("long_windows: missed at " + ", ".join(f"{cycles} cycles" for cycles in missed))
        return 1
    print(f"long_windows: every window passed; table in {OUT / 'table.md'}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (logic.BenchError, MeasurementError, ValueError, OSError) as error:
        print(f"long_windows: {error}", file=sys.stderr)
        sys.exit(1)
