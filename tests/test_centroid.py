"""Towlo centroid check tests"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "centroid.py"
CASES = ROOT / "tests" / "cases"
PAIRS = CASES / "centroid_pairs.toml"


def draw(path, devices, cell="pairs"):
    """Write a GDS of single-finger devices: (x, kind, gate, source, drain)"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    layer = {name: layout.layer(*spec) for name, spec in {
        "nwell": (64, 20), "diff": (65, 20), "poly": (66, 20), "licon": (66, 44),
        "li": (67, 20), "li_label": (67, 5)}.items()}

    def box(name, x0, y0, x1, y1):
        top.shapes(layer[name]).insert(db.DBox(x0, y0, x1, y1))

    def label(text, x, y):
        top.shapes(layer["li_label"]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    # Each device on its own diffusion; pfets in the upper row inside a well
    for x, kind, gate, source, drain in devices:
        y = 0.0 if kind == "nfet" else 5.0
        if kind == "pfet":
            box("nwell", x - 0.8, y - 1.2, x + 0.8, y + 1.4)
        box("diff", x - 0.4, y - 0.5, x + 0.4, y + 0.5)
        box("poly", x - 0.075, y - 0.8, x + 0.075, y + 1.0)
        box("licon", x - 0.075, y + 0.75, x + 0.075, y + 0.9)
        box("li", x - 0.1, y + 0.7, x + 0.1, y + 0.95)
        label(gate, x, y + 0.8)
        for side, net in ((-1, source), (1, drain)):
            centre = x + side * 0.3
            box("licon", centre - 0.06, y - 0.08, centre + 0.06, y + 0.08)
            box("li", centre - 0.08, y - 0.3, centre + 0.08, y + 0.3)
            if net != "*":
                label(net, centre, y)
    layout.write(str(path))
    return path


def run(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stdout, result.stderr)
    return result


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in text.splitlines() if " = " in line}


NMOS_A = ("nfet", "GA", "S", "DA")
NMOS_B = ("nfet", "GB", "S", "DB")
PMOS_A = ("pfet", "GA", "S", "*")
PMOS_B = ("pfet", "GB", "S", "GB")


def crossed(kind_a, kind_b):
    """ABBA at a 1 um pitch: both centroids at x = 1.5"""
    return [(0.0, *kind_a), (1.0, *kind_b), (2.0, *kind_b), (3.0, *kind_a)]


def uncrossed(kind_a, kind_b):
    """AABB at a 1 um pitch: centroids at 0.5 and 2.5, 2 um apart"""
    return [(0.0, *kind_a), (1.0, *kind_a), (2.0, *kind_b), (3.0, *kind_b)]


def test_crossed_pairs_pass(tmp_path):
    gds = draw(tmp_path / "pairs.gds", crossed(NMOS_A, NMOS_B) + crossed(PMOS_A, PMOS_B))
    result = run(gds, PAIRS)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["centroid_first_um"] == pytest.approx(0.0, abs=1e-3)
    assert values["centroid_second_um"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("order", ["first", "second"])
def test_uncrossed_pair_fails_in_either_place(tmp_path, order):
    if order == "first":
        devices = uncrossed(NMOS_A, NMOS_B) + crossed(PMOS_A, PMOS_B)
    else:
        devices = crossed(NMOS_A, NMOS_B) + uncrossed(PMOS_A, PMOS_B)
    result = run(draw(tmp_path / "pairs.gds", devices), PAIRS)
    assert result.returncode == 1
    values = figures(result.stdout)
    assert values[f"centroid_{order}_um"] == pytest.approx(2.0, rel=0.01)
    other = "second" if order == "first" else "first"
    assert values[f"centroid_{other}_um"] == pytest.approx(0.0, abs=1e-3)
    assert f"FAIL {order} " in result.stdout


def test_figures_only_leaves_the_verdict(tmp_path):
    devices = uncrossed(NMOS_A, NMOS_B) + crossed(PMOS_A, PMOS_B)
    result = run(draw(tmp_path / "pairs.gds", devices), PAIRS, "--figures-only")
    assert result.returncode == 0
    assert figures(result.stdout)["centroid_first_um"] == pytest.approx(2.0, rel=0.01)
    assert "FAIL first " in result.stdout


def test_swapped_gate_nets_are_caught(tmp_path):
    # Interleaved ABAB, as a wrong net table would draw it: 1 um apart
    devices = [(0.0, *NMOS_A), (1.0, *NMOS_B), (2.0, *NMOS_A), (3.0, *NMOS_B)]
    result = run(draw(tmp_path / "pairs.gds", devices + crossed(PMOS_A, PMOS_B)), PAIRS)
    assert result.returncode == 1
    assert figures(result.stdout)["centroid_first_um"] == pytest.approx(1.0, rel=0.01)


def test_netlist_widths_agree(tmp_path):
    gds = draw(tmp_path / "pairs.gds", crossed(NMOS_A, NMOS_B) + crossed(PMOS_A, PMOS_B))
    result = run(gds, PAIRS, "--netlist", CASES / "centroid_pairs.spice")
    assert result.returncode == 0
    assert "NB has 2 gates, 1.00 um wide" not in result.stdout
    assert "NB has 2 gates, 2.00 um wide" in result.stdout


def test_netlist_width_mismatch_fails(tmp_path):
    gds = draw(tmp_path / "pairs.gds", crossed(NMOS_A, NMOS_B) + crossed(PMOS_A, PMOS_B))
    result = run(gds, PAIRS, "--netlist", CASES / "centroid_pairs_short.spice")
    assert result.returncode == 2
    assert "NB is 2.00 um wide in the GDS but 1.00 um" in result.stdout


def test_missing_device_fails(tmp_path):
    devices = [(0.0, *NMOS_A), (3.0, *NMOS_A)] + crossed(PMOS_A, PMOS_B)
    result = run(draw(tmp_path / "pairs.gds", devices), PAIRS)
    assert result.returncode == 2
    assert "no gate of NB" in result.stdout


def test_missing_cell_fails(tmp_path):
    gds = draw(tmp_path / "pairs.gds", crossed(NMOS_A, NMOS_B) + crossed(PMOS_A, PMOS_B), cell="other")
    result = run(gds, PAIRS, "--cell", "pairs")
    assert result.returncode == 2
    assert "has no cell pairs" in result.stdout


@pytest.mark.parametrize("gds, table, netlist", [
    (CASES / "centroid_garbled_layout.txt", PAIRS, None),
    (CASES / "no_such_layout.gds", PAIRS, None),
    (None, CASES / "centroid_garbled.toml", None),
    (None, CASES / "no_such_table.toml", None),
    (None, PAIRS, CASES / "no_such_netlist.spice"),
    (None, PAIRS, CASES / "centroid_pairs.toml"),
])
def test_garbled_or_missing_input_fails(tmp_path, gds, table, netlist):
    if gds is None:
        gds = draw(tmp_path / "pairs.gds", crossed(NMOS_A, NMOS_B) + crossed(PMOS_A, PMOS_B))
    extra = ["--netlist", netlist] if netlist else []
    result = run(gds, table, "--cell", "pairs", *extra)
    assert result.returncode == 2
    assert "ERROR" in result.stdout
