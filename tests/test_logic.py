# Self-test logic bench in Icarus

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "logic" / "tb_towlo_selftest.sv"
RTL = ROOT / "rtl" / "towlo_selftest.sv"
CLOSING = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


def cell_models():
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    folder = pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]


def parse_closing(text):
    """Return (passed, failed) from the bench's closing line."""
    found = CLOSING.findall(text)
    if not found:
        raise ValueError("the bench printed no closing line")
    passed, failed = found[-1]
    return int(passed), int(failed)


def run_bench(workdir):
    """Compile and run the bench; return (passed, failed, exit code, log)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    compiled = workdir / "tb_towlo_selftest.vvp"

    # Compile the bench, the logic and the kit's gate models
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=",
               "-s", "tb_towlo_selftest", "-o", str(compiled),
               str(BENCH), str(RTL)]
    for library in cell_models():
        command += ["-l", str(library)]
    print("test_logic: compiling", BENCH.name, flush=True)
    build = subprocess.run(command, capture_output=True, text=True)
    if build.returncode != 0:
        raise RuntimeError("iverilog failed:\n" + build.stdout + build.stderr)

    # Run it, echoing each line as it comes
    print("test_logic: running", compiled.name, flush=True)
    lines = []
    with subprocess.Popen(["vvp", "-n", str(compiled)], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as run:
        for line in run.stdout:
            print(line, end="", flush=True)
            lines.append(line)
    log = "".join(lines)
    (workdir / "tb_towlo_selftest.log").write_text(log)
    passed, failed = parse_closing(log)
    return passed, failed, run.returncode, log


def test_parse_closing_reads_the_last_line():
    assert parse_closing("3 passed, 1 failed\n40 passed, 0 failed\n") == (40, 0)


def test_parse_closing_rejects_a_missing_line():
    with pytest.raises(ValueError):
        parse_closing("FAIL: time-out, the bench hung\n")


def test_logic_bench(tmp_path):
    passed, failed, code, _ = run_bench(tmp_path)
    print(f"test_logic: {passed} passed, {failed} failed, exit code {code}")
    assert failed == 0
    assert passed > 0
    assert code == 0


# Print the failed checks as a figure
if __name__ == "__main__":
    out = ROOT / "build" / "tests" / "logic"
    try:
        passed, failed, code, _ = run_bench(out)
    except (RuntimeError, ValueError) as error:
        print(f"error: {error}")
        sys.exit(1)
    print(f"{passed} passed, {failed} failed")
    print(f"failures = {failed}")
    sys.exit(0 if code == 0 or failed > 0 else 1)
