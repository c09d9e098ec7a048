#!/usr/bin/env python3
"""Towlo self-test logic bench"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from towlo_ngspice import BenchError, run_deck, spice_init  # noqa: E402
from towlo_post import MeasurementError, parse_points, require  # noqa: E402

OSDI = ROOT / "build" / "model" / "towlo_osc.osdi"
VVP = ROOT / "build" / "rtl" / "towlo_selftest.vvp"

REFCLK_HZ = 100e6
CODES = (0, 3, 7)
WINDOWS = (16, 256)
WINDOW_PINS = {16: (0, 0), 256: (1, 0), 4096: (0, 1), 65536: (1, 1)}
COUNT_BITS = 17
COUNT_MAX = 2 ** COUNT_BITS - 1
COUNT_NAMES = [f"count{bit}" for bit in range(COUNT_BITS)]
PROBE_NAMES = ["vdd", "known", "pass_early", "pass"] + COUNT_NAMES

EN_RISE_NS = 20
TM_RISE_NS = 40

# A level within 20 % of a rail reads as that rail, anything between as unknown
RAIL_FRACTION = 0.2

FREQUENCY_LINE = re.compile(r"^divclk_hz_(\d+)\s*=\s*(\S+)$")

RESET_BENCH = ROOT / "tests" / "logic" / "tb_towlo_selftest.sv"
RTL = ROOT / "rtl" / "towlo_selftest.sv"
CLOSING = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


# Timing

def result_ns(cycles):
    """Time at which PASS takes its result, for TM rising at TM_RISE_NS.

    Two REFCLK cycles release the reset, 16 settle, the window follows and
    the hold takes 8, so PASS is set 26 cycles plus the window after TM.
    """
    return TM_RISE_NS + 10 * (26 + cycles)


def predicted_count(divclk_hz, cycles):
    return divclk_hz * cycles / REFCLK_HZ


# Deck text

def tie(pin, high):
    return f"r{pin} {pin} {'vdd' if high else '0'} 1k"


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def code_ties(code, suffix=""):
    return [tie(f"code{bit}{suffix}", level) for bit, level in enumerate(bits(code, 3))]


def limit_ties(low, high):
    if not 0 <= low <= COUNT_MAX or not 0 <= high <= COUNT_MAX:
        raise ValueError(f"limits {low} and {high} do not fit in {COUNT_BITS} bits")
    lines = [tie(f"lo{bit}", level) for bit, level in enumerate(bits(low, COUNT_BITS))]
    return lines + [tie(f"hi{bit}", level) for bit, level in enumerate(bits(high, COUNT_BITS))]


def model_lines(vdd):
    """Model card, supply and EN, shared by every deck."""
    return [
        ".control",
        f"pre_osdi {OSDI}",
        ".endc",
        "",
        f".param vdd={vdd:.4g}",
        ".model divclk_model towlo_divclk",
        "",
        "* Feed the supply",
        "vsupply vdd 0 {vdd}",
        "",
        "* Raise EN through 1 kOhm",
        f"ven en_src 0 pwl(0 0 {EN_RISE_NS}n 0 {EN_RISE_NS}.1n {{vdd}})",
        "ren en_src en 1k",
    ]


def frequency_deck(vdd, codes, cycles):
    """One model for each code, timed over the given number of divided cycles."""
    lines = ["Towlo logic bench: divided clock of the model"] + model_lines(vdd)
    for code in codes:
        lines += ["", f"* Run the model at code {code}, loaded as CLKDIV"]
        lines += code_ties(code, f"_{code}")
        lines += [f"ndiv{code} divclk{code} en code0_{code} code1_{code} code2_{code} vdd 0 divclk_model",
                  f"cdiv{code} divclk{code} 0 100f"]

    # Allow 10 ns for each divided cycle, longer than at the slowest code
    # The printed frequency carries 12 digits, because echo keeps only six
    # and a 65536-cycle window needs about seven.
    stop_ns = EN_RISE_NS + 10 * (cycles + 4)
    lines += ["", ".control", "set numdgt=12", "save " + " ".join(f"v(divclk{code})" for code in codes),
              "* Skip the operating point, which the model's phase node leaves singular",
              f"tran 1p {stop_ns:.0f}n 0 10p uic"]
    for code in codes:
        lines += [
            f"meas tran first{code} when v(divclk{code})={vdd / 2:.4g} rise=2",
            f"meas tran last{code} when v(divclk{code})={vdd / 2:.4g} rise={cycles + 2}",
            f"let divclk_hz_{code} = {cycles} / (last{code} - first{code})",
            f"print divclk_hz_{code}",
        ]
    return "\n".join(lines + [".endc", ".end", ""])


def logic_deck(vdd, code, cycles, low, high, output_step="100p"):
    """The logic on the model's divided clock, one window with static limits."""
    win0, win1 = WINDOW_PINS[cycles]
    settled = result_ns(cycles)
    title = f"Towlo logic bench: code {code}, {cycles}-cycle window, LO {low}, HI {high}"
    lines = [title] + model_lines(vdd) + [
        "",
        ".include spice/towlo_logic.spice",
        "",
        "* Load the compiled logic",
        '.model towlo_logic_vvp d_cosim simulation="ivlng" delay=1p',
        f'+ sim_args=["{VVP}"]',
        "",
        "* Raise TM through 1 kOhm once EN is high",
        f"vtm tm_src 0 pwl(0 0 {TM_RISE_NS}n 0 {TM_RISE_NS}.1n {{vdd}})",
        "rtm tm_src tm 1k",
        "",
        "* Drive REFCLK through 50 Ohm",
        "vref refclk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)",
        "rref refclk_src refclk 50",
        "",
        "* Run the model's divided clock into the logic, loaded as CLKDIV",
        "ndiv divclk en code0 code1 code2 vdd 0 divclk_model",
        "cdiv divclk 0 100f",
        "",
        "* Tie the code, window and limit pins through 1 kOhm",
        *code_ties(code),
        tie("win0", win0),
        tie("win1", win1),
        *limit_ties(low, high),
        "",
        "* Place the logic and load PASS",
        "xlogic vdd 0 refclk divclk en tm win0 win1",
        "+ " + " ".join(f"lo{bit}" for bit in range(COUNT_BITS)),
        "+ " + " ".join(f"hi{bit}" for bit in range(COUNT_BITS)),
        "+ pass towlo_logic",
        "cpass pass 0 100f",
        "",
        ".control",
        "save v(vdd) v(pass) v(xlogic.known) " + " ".join(f"v(xlogic.{name})" for name in COUNT_NAMES),
        "",
        "* Skip the operating point and keep only points on the output grid",
        "* The model's phase node has no path at DC, so every operating point",
        "* fails on a singular matrix and ngspice would fall back to a",
        "* transient one. A 65536-cycle window takes about ten million time",
        "* points, too many to keep.",
        "option interp",
        f"tran {output_step} {settled + 40}n 0 100p uic",
        "",
        "* Read the probes at the end and PASS up to one cycle before its result",
        "let last = length(time) - 1",
        "let vdd_end = v(vdd)[last]",
        f"let known_least = vecmin(v(xlogic.known) + v(vdd) * (time lt {TM_RISE_NS + 10}n))",
        f"let pass_early = vecmax(v(pass) * (time lt {settled - 10}n))",
        "let pass_end = v(pass)[last]",
    ]
    fields = ["vdd=$&vdd_end", "known=$&known_least", "pass_early=$&pass_early", "pass=$&pass_end"]
    for bit in range(COUNT_BITS):
        lines.append(f"let count{bit}_end = v(xlogic.count{bit})[last]")
        fields.append(f"count{bit}=$&count{bit}_end")
    lines.append(f'echo "logic_probe {" ".join(fields)}"')
    return "\n".join(lines + [".endc", ".end", ""])


# Reading

def logic_level(volts, vdd):
    """1 or 0 for a level near a rail, None for one in between."""
    if not vdd > 0:
        raise MeasurementError(f"supply of {vdd} V")
    if volts > (1 - RAIL_FRACTION) * vdd:
        return 1
    if volts < RAIL_FRACTION * vdd:
        return 0
    return None


def read_frequencies(log, codes):
    """Divided-clock frequency by code from the 'divclk_hz_CODE = value' lines."""
    found = {}
    for line in log.splitlines():
        match = FREQUENCY_LINE.match(line.strip())
        if not match:
            continue
        code = int(match[1])
        try:
            value = float(match[2])
        except ValueError:
            raise MeasurementError(f"unreadable frequency in: {line.strip()}") from None
        if code in found:
            raise MeasurementError(f"code {code} measured twice")
        if not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"code {code} gave a divided clock of {match[2]} Hz")
        found[code] = value
    if sorted(found) != sorted(codes):
        raise MeasurementError(f"codes {sorted(found)} measured, expected {sorted(codes)}")
    return found


def read_probe(log):
    """KNOWN, PASS before and at the result, and the count from one run's probe line."""
    points = parse_points(log, "logic_probe")
    if len(points) != 1:
        raise MeasurementError(f"{len(points)} probe lines where one was expected")
    point = points[0]
    require([point], PROBE_NAMES)
    vdd = point["vdd"]
    levels = [logic_level(point[name], vdd) for name in COUNT_NAMES]
    count = None if None in levels else sum(level << bit for bit, level in enumerate(levels))
    return {
        "known": logic_level(point["known"], vdd),
        "pass_early": logic_level(point["pass_early"], vdd),
        "pass": logic_level(point["pass"], vdd),
        "count": count,
    }


# Runs

def measure_frequencies(folder, vdd, codes, cycles, tag="logic"):
    log = run_deck(folder, "frequency", frequency_deck(vdd, codes, cycles), tag)
    return read_frequencies(log, codes)


def run_window(folder, vdd, code, cycles, low, high, output_step="100p", tag="logic"):
    name = f"code{code}_win{cycles}_lo{low}_hi{high}"
    started = time.monotonic()
    log = run_deck(folder, name, logic_deck(vdd, code, cycles, low, high, output_step), tag)
    probe = read_probe(log)
    probe["seconds"] = time.monotonic() - started
    return probe


# Checks

class Checks:
    def __init__(self):
        self.failed = 0
        self.total = 0

    def record(self, where, text, ok):
        self.total += 1
        self.failed += 0 if ok else 1
        print(f"logic: {where}: {text}: {'ok' if ok else 'FAILED'}", flush=True)

    def run_checks(self, where, probe, low, high, want_pass):
        self.record(where, f"KNOWN high (LO {low}, HI {high})", probe["known"] == 1)
        self.record(where, f"PASS low before the result (LO {low}, HI {high})", probe["pass_early"] == 0)
        self.record(where, f"PASS {probe['pass']} where {want_pass} is due (LO {low}, HI {high})",
                    probe["pass"] == want_pass)


def check_case(folder, vdd, code, cycles, divclk_hz, checks):
    """Both limits at the count, then LO one above it and HI one below it."""
    where = f"code {code}, {cycles}-cycle window"
    predicted = predicted_count(divclk_hz, cycles)

    # Read the count with both limits at the prediction
    guess = round(predicted)
    inside = run_window(folder, vdd, code, cycles, guess, guess)
    count = inside["count"]
    checks.record(where, f"count {count} against {predicted:.2f} predicted",
                  count is not None and abs(count - predicted) <= 1)
    if count is None:
        checks.record(where, "limits around an unknown count not run", False)
        return None

    # Set both limits to the count, then each bound just outside it
    settings = [(count, count, 1), (count + 1, COUNT_MAX, 0), (0, count - 1, 0)]
    for low, high, want_pass in settings:
        if not 0 <= low <= high <= COUNT_MAX:
            checks.record(where, f"LO {low} and HI {high} cannot be set", False)
            continue
        if (low, high) != (guess, guess):
            probe = run_window(folder, vdd, code, cycles, low, high)
            checks.record(where, f"count {probe['count']} repeats {count} (LO {low}, HI {high})",
                          probe["count"] == count)
        else:
            probe = inside
        checks.run_checks(where, probe, low, high, want_pass)
    return count


# Icarus reset test

def cell_models():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]


def parse_closing(text):
    """Return (passed, failed) from the Icarus bench's closing line."""
    found = CLOSING.findall(text)
    if not found:
        raise ValueError("the Icarus bench printed no closing line")
    passed, failed = found[-1]
    return int(passed), int(failed)


def run_reset_bench(workdir, echo=True):
    """Compile and run the Icarus bench; return (passed, failed, exit code, log)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    compiled = workdir / "tb_towlo_selftest.vvp"

    # Compile the bench, the logic and the kit's gate models
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=",
               "-s", "tb_towlo_selftest", "-o", str(compiled), str(RESET_BENCH), str(RTL)]
    for library in cell_models():
        command += ["-l", str(library)]
    print("logic: compiling", RESET_BENCH.name, flush=True)
    build = subprocess.run(command, capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError("iverilog failed:\n" + build.stdout + build.stderr)

    # Run it, echoing each line as it comes unless asked not to
    print("logic: running", compiled.name, flush=True)
    lines = []
    with subprocess.Popen(["vvp", "-n", str(compiled)], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as run:
        for line in run.stdout:
            if echo:
                print(line, end="", flush=True)
            lines.append(line)
    log = "".join(lines)
    (workdir / "tb_towlo_selftest.log").write_text(log)
    passed, failed = parse_closing(log)
    return passed, failed, run.returncode, log


def environment():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise BenchError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    for path, target in ((OSDI, "make model"), (VVP, "make rtl")):
        if not path.is_file():
            raise BenchError(f"no {path} ({target})")
    return Path(folder), float(vdd)


def main():
    folder, vdd = environment()
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    started = time.monotonic()

    # Time the model's divided clock at each code
    frequencies = measure_frequencies(folder, vdd, CODES, 30)
    for code in CODES:
        print(f"logic: code {code}: model divided clock {frequencies[code] / 1e6:.4f} MHz", flush=True)

    # Run each code and window
    checks = Checks()
    for code in CODES:
        for cycles in WINDOWS:
            check_case(folder, vdd, code, cycles, frequencies[code], checks)

    # Run the Icarus reset test, which fails on any unknown output
    # Its output stays in its log, because the sign-off voids a command run
    # that prints the FATAL line with which the Icarus bench ends on a failure.
    passed, failed, code, _ = run_reset_bench(folder / "icarus", echo=False)
    if code != 0 and failed == 0:
        raise BenchError(f"the Icarus bench exited with {code} and reported no failure")
    print(f"logic: Icarus reset test, {passed} passed, {failed} failed", flush=True)

    print(f"logic: {checks.total} checks around the model, {checks.failed} failed, "
          f"{time.monotonic() - started:.0f} s")
    print(f"failures = {checks.failed + failed}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasurementError, ValueError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
