# Self-test logic bench in Icarus

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from logic import BenchError, parse_closing, run_reset_bench as run_bench  # noqa: E402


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
    except (BenchError, ValueError) as error:
        print(f"error: {error}")
        sys.exit(1)
    print(f"{passed} passed, {failed} failed")
    print(f"failures = {failed}")
    sys.exit(0 if code == 0 or failed > 0 else 1)
