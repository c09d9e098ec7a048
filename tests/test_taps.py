"""Towlo tap supply check tests"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "taps.py"
CASES = ROOT / "tests" / "cases"


def draw(path, taps, cell="taps"):
    """Write a GDS of taps: (x, kind, net), a 4 um p+ ring or an n+ strip in n-well"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    layer = {name: layout.layer(*spec) for name, spec in {
        "nwell": (64, 20), "tap": (65, 44), "licon": (66, 44), "li": (67, 20),
        "li_label": (67, 5)}.items()}

    def box(name, x0, y0, x1, y1):
        top.shapes(layer[name]).insert(db.DBox(x0, y0, x1, y1))

    # A net of None leaves the tap without a contact
    for x, kind, net in taps:
        if kind == "p":
            for x0, y0, x1, y1 in [(0, 0, 4, 0.3), (0, 3.7, 4, 4), (0, 0, 0.3, 4), (3.7, 0, 4, 4)]:
                box("tap", x + x0, y0, x + x1, y1)
        else:
            box("nwell", x - 0.5, -0.5, x + 4.5, 1.0)
            box("tap", x, 0, x + 4, 0.3)
        if net is not None:
            box("licon", x + 1.0, 0.065, x + 1.17, 0.235)
            box("li", x + 0.9, 0.0, x + 1.3, 0.3)
            top.shapes(layer["li_label"]).insert(db.DText(net, db.DTrans(db.DVector(x + 1.1, 0.15))))
    layout.write(str(path))
    return path


def run(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stdout, result.stderr)
    return result


def off_supply(text):
    for line in text.splitlines():
        if line.startswith("taps_off_supply = "):
            return int(line.split(" = ")[1])
    raise AssertionError("no taps_off_supply figure")


def test_taps_on_their_supplies_pass(tmp_path):
    gds = draw(tmp_path / "taps.gds", [(0, "p", "VSS"), (10, "n", "VDD")])
    result = run(gds)
    assert result.returncode == 0
    assert off_supply(result.stdout) == 0


@pytest.mark.parametrize("taps, count", [
    ([(0, "p", None), (10, "n", "VDD")], 1),
    ([(0, "p", "VSS"), (10, "n", None)], 1),
    ([(0, "p", None), (10, "p", None), (20, "n", "VDD")], 2),
    ([(0, "p", "VDD"), (10, "n", "VDD")], 1),
    ([(0, "p", "VSS"), (10, "n", "VSS")], 1),
    ([(0, "p", "TP"), (10, "n", "VDD")], 1),
])
def test_taps_off_their_supply_fail(tmp_path, taps, count):
    result = run(draw(tmp_path / "taps.gds", taps))
    assert result.returncode == 1
    assert off_supply(result.stdout) == count


def test_figures_only_leaves_the_verdict(tmp_path):
    result = run(draw(tmp_path / "taps.gds", [(0, "p", None)]), "--figures-only")
    assert result.returncode == 0
    assert off_supply(result.stdout) == 1


def test_supply_must_be_a_port(tmp_path):
    gds = draw(tmp_path / "taps.gds", [(0, "p", "VSS"), (10, "n", "VDD")], cell="pairs")
    netlist = CASES / "centroid_pairs.spice"
    result = run(gds, "--cell", "pairs", "--netlist", netlist, "--ground", "S", "--supply", "GB")
    assert result.returncode == 1
    result = run(gds, "--cell", "pairs", "--netlist", netlist)
    assert result.returncode == 2
    assert "VSS VDD is no port of pairs" in result.stdout


@pytest.mark.parametrize("name", ["garbled", "missing", "no_cell", "no_taps"])
def test_bad_input_fails(tmp_path, name):
    if name == "garbled":
        gds = CASES / "centroid_garbled_layout.txt"
    elif name == "missing":
        gds = tmp_path / "none.gds"
    elif name == "no_cell":
        gds = draw(tmp_path / "taps.gds", [(0, "p", "VSS")], cell="other")
    else:
        gds = draw(tmp_path / "taps.gds", [])
    result = run(gds, "--cell", "taps")
    assert result.returncode == 2
    assert "ERROR" in result.stdout
