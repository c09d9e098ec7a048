"""Coil generator tests"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "coil"))
import coilgen  # noqa: E402

FREQUENCY = 2.4e9
OMEGA = 2 * math.pi * FREQUENCY


def admittance(lines, instance, temperature):
    """Y11 at 2.4 GHz of an instance driven at node a."""
    metal = coilgen.METALS["met5"]
    deck = "\n".join([
        "* test deck",
        coilgen.kit_parameters(metal),
        *lines,
        f".temp {temperature}",
        "Vs a 0 dc 0 ac 1",
        instance,
        ".control",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "let y = -i(vs)",
        "let y_re = real(y)", "let y_im = imag(y)",
        'echo "y_re = $&y_re"', 'echo "y_im = $&y_im"',
        ".endc", ".end",
    ]) + "\n"
    figures = coilgen.run_ngspice(deck, ["y_re", "y_im"])
    return complex(figures["y_re"], figures["y_im"])


def test_distribution_frequency_of_reference_coil():
    f_c = coilgen.distribution_frequency(3060, 1000)
    print(f"f_c = {f_c / 1e9:.3f} GHz (reference 14.5 GHz)")
    assert f_c == pytest.approx(14.5e9, rel=0.01)


def test_l_and_q_of_series_rl():
    resistance, inductance = 3.0, 2.0e-9
    y11 = admittance([".subckt dut A B", f"R1 A m {resistance}", f"L1 m B {inductance}",
                      ".ends dut"], "Xd a 0 dut", 27)
    l11, q11 = coilgen.l_and_q(y11, FREQUENCY)
    print(f"L = {l11 * 1e9:.4f} nH, Q = {q11:.3f} (expected 2.0000 nH, "
          f"{OMEGA * inductance / resistance:.3f})")
    assert l11 == pytest.approx(inductance, rel=0.01)
    assert q11 == pytest.approx(OMEGA * inductance / resistance, rel=0.01)


def test_eddy_loop_matches_coupled_loop_formula():
    geometry = coilgen.load_geometry(ROOT / "coil/towlo_coil.toml")
    model = coilgen.design(geometry)
    assert model["eddy"] is not None, "the product coil should carry an eddy loop"

    # Series branch only, at the PDK's reference temperature so every metal resistor is nominal
    lines = coilgen.subckt_lines(model, shunts=False)
    y11 = admittance(lines, "Xd a 0 0 towlo_coil", coilgen.KIT_TREF)
    z = 1 / y11

    # Coupled-loop formula, reference Eqs. 4 and 5
    ladder = coilgen.ladder_impedance(model["ladder"], OMEGA)
    eddy = model["eddy"]
    share = OMEGA ** 2 * eddy["m_sub"] ** 2 / (eddy["r_sub"] ** 2 + (OMEGA * eddy["l_sub"]) ** 2)
    r_eff = ladder.real + eddy["r_sub"] * share
    l_eff = ladder.imag / OMEGA - eddy["l_sub"] * share
    print(f"R_eff = {z.real:.4f} Ohm (formula {r_eff:.4f}), "
          f"L_eff = {z.imag / OMEGA * 1e9:.4f} nH (formula {l_eff * 1e9:.4f})")
    assert z.real == pytest.approx(r_eff, rel=0.01)
    assert z.imag / OMEGA == pytest.approx(l_eff, rel=0.01)


def test_eddy_resistance_of_known_loop():
    # omega M = 10 ohm, R_sub = omega L_sub = 100 ohm: 100 * 100 / 20000 = 0.5 ohm
    eddy = dict(m_sub=10 / OMEGA, l_sub=100 / OMEGA, r_sub=100.0)
    reflected = coilgen.eddy_resistance({"eddy": eddy}, FREQUENCY)
    print(f"reflected {reflected:.4f} Ohm (expected 0.5000)")
    assert reflected == pytest.approx(0.5, rel=0.01)
    assert coilgen.eddy_resistance({"eddy": None}, FREQUENCY) == 0.0

    # A loop ten times more resistive than reactive reflects ten times less
    eddy["r_sub"] = 1000.0
    eddy["l_sub"] = 10 / OMEGA
    reflected = coilgen.eddy_resistance({"eddy": eddy}, FREQUENCY)
    print(f"reflected {reflected:.4f} Ohm (expected {100 * 1000 / (1000 ** 2 + 100):.4f})")
    assert reflected == pytest.approx(100 * 1000 / (1000 ** 2 + 100), rel=0.01)


@pytest.mark.parametrize("case", ["missing file", "missing key"])
def test_missing_geometry_fails_clearly(tmp_path, case):
    path = tmp_path / "coil.toml"
    if case == "missing key":
        text = (ROOT / "coil/towlo_coil.toml").read_text()
        path.write_text("\n".join(line for line in text.splitlines()
                                  if not line.startswith("width_um")))
        expected = "missing the required key 'width_um'"
    else:
        expected = "geometry file not found"

    with pytest.raises(coilgen.CoilError, match=expected):
        coilgen.load_geometry(path)
    assert coilgen.main([str(path), "-o", str(tmp_path / "coil.spice")]) != 0
    assert not (tmp_path / "coil.spice").exists()
    print(f"{case}: refused with '{expected}'")
