#!/usr/bin/env python3
"""Towlo coil generator"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from substrate import (KIT_RESISTIVITY_OHM_CM, SUBSTRATE_THICKNESS_UM,  # noqa: E402
                       effective_thickness)

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
EPS_OX = 3.9
EPS_SI = 11.7
F_OSC = 2.4e9
EDDY_LIMIT = 0.1
DISTRIBUTED_LIMIT = 3 * F_OSC

# Distribution-effects frequency, square spiral (reference Eq. 9)
FC_BETA, FC_ALPHA_LENGTH, FC_ALPHA_RHO = 1284.7, -0.86, 0.35

# Eddy-current area factor (reference Eq. 12)
EDDY_AREA_FACTOR = 1.42

# Metal heights and thickness come from Magic's sky130A.tech (extract section)
# and the parameter names from the PDK's resistor models. The tt values serve
# the generator's own report only.
METALS = {
    "met5": dict(thickness_um=1.26, height_um=5.3711, underpass_gap_um=0.505,
                 rs="sw_sky130_fd_pr__res_generic_m5_rs",
                 tc1="tc1sky130_fd_pr__res_generic_m5",
                 tc2="tc2sky130_fd_pr__res_generic_m5",
                 rs_tt=0.0275, tc1_tt=3.5e-3, tc2_tt=-7.5e-7),
}

# The PDK's metal resistor models give tref = 30, which ngspice ignores, so the
# coil's own resistor model sets tnom = 30 instead
KIT_TREF = 30.0

REQUIRED = {
    "turns": (int, float),
    "width_um": (int, float),
    "spacing_um": (int, float),
    "outer_um": (int, float),
    "metal": (str,),
    "substrate_resistivity": (str, int, float),
    "substrate_thickness_um": (int, float),
    "oxide_height_um": (int, float),
}


class CoilError(Exception):
    pass


def load_geometry(path):
    path = Path(path)
    if not path.is_file():
        raise CoilError(f"geometry file not found: {path}")
    try:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise CoilError(f"{path}: not valid TOML: {error}") from error

    geometry = data.get("coil")
    if not isinstance(geometry, dict):
        raise CoilError(f"{path}: no [coil] table")

    for key, types in REQUIRED.items():
        if key not in geometry:
            raise CoilError(f"{path}: [coil] is missing the required key '{key}'")
        if not isinstance(geometry[key], types) or isinstance(geometry[key], bool):
            raise CoilError(f"{path}: [coil] {key} has the wrong type")
    unknown = set(geometry) - set(REQUIRED)
    if unknown:
        raise CoilError(f"{path}: [coil] has unknown keys: {', '.join(sorted(unknown))}")

    if geometry["metal"] not in METALS:
        raise CoilError(f"{path}: metal '{geometry['metal']}' is not supported "
                        f"(known: {', '.join(METALS)})")
    for key in ("turns", "width_um", "spacing_um", "outer_um",
                "substrate_thickness_um", "oxide_height_um"):
        if not geometry[key] > 0:
            raise CoilError(f"{path}: [coil] {key} must be positive")
    if geometry["turns"] < 1:
        raise CoilError(f"{path}: [coil] turns must be 1 or more")

    resistivity = geometry["substrate_resistivity"]
    if isinstance(resistivity, str):
        if resistivity != "kit":
            raise CoilError(f"{path}: substrate_resistivity must be 'kit' or a number in Ohm-cm")
        if geometry["substrate_thickness_um"] != SUBSTRATE_THICKNESS_UM:
            raise CoilError(f"{path}: the 'kit' resistivity was fitted for a "
                            f"{SUBSTRATE_THICKNESS_UM:g} um substrate; give a number for "
                            f"another thickness")
    elif not resistivity > 0:
        raise CoilError(f"{path}: substrate_resistivity must be positive")
    return dict(geometry)


def distribution_frequency(length_um, rho_ohm_cm):
    """f_c in Hz from the spiral length in um and rho in Ohm-cm (reference Eq. 9)."""
    return FC_BETA * length_um ** FC_ALPHA_LENGTH * rho_ohm_cm ** FC_ALPHA_RHO * 1e9


def l_and_q(y11, frequency):
    """Inductance and quality factor from Y11 (reference Eqs. 18 and 19)."""
    # Take Im(1/Y11): the printed Eq. 18 has Im(-1/Y11), which is negative for an inductor
    inductance = (1 / y11).imag / (2 * math.pi * frequency)
    quality = -y11.imag / y11.real
    return inductance, quality


def skin_factor(metal, frequency):
    # Ratio of AC to DC resistance after Yue and Wong (the eddy reference's [7])
    rho_metal = metal["rs_tt"] * metal["thickness_um"] * 1e-6
    skin = math.sqrt(2 * rho_metal / (2 * math.pi * frequency * MU0))
    ratio = metal["thickness_um"] * 1e-6 / skin
    return ratio / (1 - math.exp(-ratio))


def ladder_impedance(ladder, omega):
    r0, r1, l0, l1 = ladder["r0"], ladder["r1"], ladder["l0"], ladder["l1"]
    branch = r1 + 1j * omega * l1
    return 1j * omega * l0 + r0 * branch / (r0 + branch)


def fit_ladder(r_dc, inductance, factor_low, factor_high, omega):
    """R0, R1, L0, L1 of the skin ladder: R_dc at DC, the skin factors at omega and 3 omega."""

    def series_reactance(r0, r1, target):
        total = r0 + r1
        return math.sqrt(total * (target * total - r0 * r1) / (r0 - target))

    def high_error(ratio):
        r0 = ratio * r_dc
        r1 = r0 / (ratio - 1)
        reactance = series_reactance(r0, r1, factor_low * r_dc)
        l1 = reactance / omega
        ladder = dict(r0=r0, r1=r1, l0=0.0, l1=l1)
        return ladder_impedance(ladder, 3 * omega).real - factor_high * r_dc, ladder

    # Bisect on R0 / R_dc, since a larger R0 lifts the high-frequency end
    low, high = factor_low * 1.0001, 1000.0
    if high_error(low)[0] > 0 or high_error(high)[0] < 0:
        raise CoilError("the skin-effect ladder cannot match both frequencies")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if high_error(middle)[0] > 0:
            high = middle
        else:
            low = middle
    ladder = high_error(math.sqrt(low * high))[1]

    # Set L0 for L_s at omega
    r0, r1, l1 = ladder["r0"], ladder["r1"], ladder["l1"]
    total = r0 + r1
    ladder["l0"] = inductance - l1 * r0 ** 2 / (total ** 2 + (omega * l1) ** 2)
    return ladder


def eddy_loop(length_m, width_m, d_avg_m, rho_ohm_m, t_sub_m, inductance, frequency):
    """R_sub, L_sub, M_sub and k of the eddy loop (reference Eqs. 12 to 17)."""
    omega = 2 * math.pi * frequency
    t_eff = effective_thickness(rho_ohm_m, t_sub_m, frequency)
    r_sub = length_m * rho_ohm_m / (EDDY_AREA_FACTOR * width_m * t_eff)
    height = 0.5 * t_eff
    k = (d_avg_m ** 2 / (d_avg_m ** 2 + height ** 2)) ** 1.5

    # Solve Eq. 15 with Eq. 17 substituted for L_sub, by bisection in log space.
    # The loop adds little loss here: Eq. 7 takes R_sub far above omega L_sub,
    # while Eq. 15 puts omega L_sub near 17 R_sub for this coil, so the loop
    # reflects about 0.02 ohm into the winding's 2.3 ohm at 2.4 GHz.
    def balance(l_sub):
        return (k ** 2 * omega ** 2 * l_sub ** 2.5 * math.sqrt(inductance)
                - inductance * (r_sub ** 2 + (omega * l_sub) ** 2))

    low, high = 1e-15, 1e-15
    for _ in range(200):
        if balance(high) > 0:
            break
        high *= 10
    else:
        raise CoilError("no eddy-loop inductance satisfies Eq. 15")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if balance(middle) > 0:
            high = middle
        else:
            low = middle
    l_sub = math.sqrt(low * high)
    m_sub = k * math.sqrt(l_sub * inductance)
    return dict(r_sub=r_sub, l_sub=l_sub, m_sub=m_sub, k=k, t_eff=t_eff)


def design(geometry, source="coil.toml"):
    metal = METALS[geometry["metal"]]
    turns = geometry["turns"]
    width = geometry["width_um"]
    spacing = geometry["spacing_um"]
    outer = geometry["outer_um"]
    d_in = outer - 2 * turns * width - 2 * (turns - 1) * spacing
    if d_in <= 0:
        raise CoilError(f"the turns do not fit: inner size {d_in:.1f} um")

    resistivity = geometry["substrate_resistivity"]
    rho_ohm_cm = KIT_RESISTIVITY_OHM_CM if resistivity == "kit" else float(resistivity)
    rho = rho_ohm_cm / 100
    t_sub = geometry["substrate_thickness_um"] * 1e-6
    t_ox = geometry["oxide_height_um"] * 1e-6

    # Size the square spiral (modified Wheeler formula)
    d_avg = (outer + d_in) / 2
    fill = (outer - d_in) / (outer + d_in)
    length = 4 * turns * d_avg
    inductance = 2.34 * MU0 * turns ** 2 * d_avg * 1e-6 / (1 + 2.75 * fill)
    area = length * width * 1e-12

    # Fit the skin ladder
    omega = 2 * math.pi * F_OSC
    squares = length / width
    r_dc = squares * metal["rs_tt"]
    ladder = fit_ladder(r_dc, inductance, skin_factor(metal, F_OSC),
                        skin_factor(metal, 3 * F_OSC), omega)

    # Form the shunts and the underpass capacitance
    t_eff = effective_thickness(rho, t_sub, F_OSC)
    c_ox = EPS0 * EPS_OX * area / t_ox
    c_si = EPS0 * EPS_SI * area / t_eff
    g_si = area / (rho * t_eff)
    c_s = math.ceil(turns - 1e-9) * (width * 1e-6) ** 2 * EPS0 * EPS_OX / (metal["underpass_gap_um"] * 1e-6)

    # Choose the model form at f_c (reference Section 2)
    f_c = distribution_frequency(length, rho_ohm_cm)
    ladder_c = ladder_impedance(ladder, 2 * math.pi * f_c)
    eddy_c = eddy_loop(length * 1e-6, width * 1e-6, d_avg * 1e-6, rho, t_sub,
                       ladder_c.imag / (2 * math.pi * f_c), f_c)
    theta = 1 / (1 + ladder_c.real * eddy_c["r_sub"] / ((2 * math.pi * f_c * eddy_c["m_sub"]) ** 2))
    with_eddy = theta > EDDY_LIMIT
    sections = 2 if f_c < DISTRIBUTED_LIMIT else 1

    eddy = None
    if with_eddy:
        eddy = eddy_loop(length * 1e-6, width * 1e-6, d_avg * 1e-6, rho, t_sub,
                         inductance, F_OSC)

    form = ("2-Pi" if sections == 2 else "single-Pi") + (" with eddy loop" if with_eddy else "")
    return dict(source=source, geometry=geometry, metal=metal, d_in_um=d_in, d_avg_um=d_avg,
                length_um=length, inductance=inductance, r_dc=r_dc, squares=squares,
                ladder=ladder, c_ox=c_ox, c_si=c_si, g_si=g_si, c_s=c_s, t_eff=t_eff,
                rho_ohm_cm=rho_ohm_cm, f_c=f_c, theta_eddy=theta, eddy=eddy,
                sections=sections, form=form)


def metal_resistor(name, a, b, ohms, model):
    squares = ohms / model["metal"]["rs_tt"]
    return f"{name} {a} {b} towlo_coil_{model['geometry']['metal']} r={{{squares:.6g}*{model['metal']['rs']}}}"


def subckt_lines(model, shunts=True):
    """Lines of the towlo_coil subcircuit."""
    metal = model["metal"]
    ladder = model["ladder"]
    sections = model["sections"]
    lines = [".subckt towlo_coil A B SUB",
             f".model towlo_coil_{model['geometry']['metal']} r tc1={{{metal['tc1']}}} "
             f"tc2={{{metal['tc2']}}} tnom={KIT_TREF:g}"]

    # Write the series sections
    nodes = ["A"] + [f"m{index}" for index in range(1, sections)] + ["B"]
    for index in range(sections):
        left, right = nodes[index], nodes[index + 1]
        tag = f"{index + 1}"
        lines += [
            f"L0_{tag} {left} s{tag} {ladder['l0'] / sections:.6g}",
            metal_resistor(f"R0_{tag}", f"s{tag}", right, ladder["r0"] / sections, model),
            f"L1_{tag} s{tag} t{tag} {ladder['l1'] / sections:.6g}",
            metal_resistor(f"R1_{tag}", f"t{tag}", right, ladder["r1"] / sections, model),
        ]

    # Couple one eddy loop to the L0 of every section
    eddy = model["eddy"]
    if eddy:
        coupling = eddy["m_sub"] / sections / math.sqrt(ladder["l0"] / sections * eddy["l_sub"])
        lines += [f"Lsub SUB e1 {eddy['l_sub']:.6g}",
                  f"Rsub e1 SUB {eddy['r_sub']:.6g}"]
        lines += [f"Ksub_{index + 1} L0_{index + 1} Lsub {coupling:.6g}" for index in range(sections)]

    # Add the oxide and substrate shunts, half of them at the middle node of a 2-Pi
    if shunts:
        weights = [0.5, 0.5] if sections == 1 else [0.25, 0.5, 0.25]
        for node, weight in zip(nodes, weights):
            lines += [f"Cox_{node} {node} x{node} {model['c_ox'] * weight:.6g}",
                      f"Rsi_{node} x{node} SUB {1 / (model['g_si'] * weight):.6g}",
                      f"Csi_{node} x{node} SUB {model['c_si'] * weight:.6g}"]
        lines.append(f"Cs A B {model['c_s']:.6g}")
    lines.append(".ends towlo_coil")
    return lines


def netlist(model, shunts=True):
    title = (f"* towlo_coil: generated by coil/coilgen.py from {model['source']}; "
             "do not edit")
    geometry = model["geometry"]
    notes = [
        f"* {geometry['turns']:g} turns, {geometry['width_um']:g} um wide, "
        f"{geometry['spacing_um']:g} um apart, {geometry['outer_um']:g} um outside, "
        f"{geometry['metal']}",
        f"* {model['form']}; f_c = {model['f_c'] / 1e9:.3g} GHz, "
        f"theta_eddy = {model['theta_eddy']:.3g}, rho = {model['rho_ohm_cm']:.3g} Ohm-cm",
        f"* Needs {model['metal']['rs']}, {model['metal']['tc1']} and {model['metal']['tc2']} "
        "from the PDK",
    ]
    return "\n".join([title] + notes + subckt_lines(model, shunts)) + "\n"


def run_ngspice(deck, names):
    """Run a deck in batch mode and return the figures printed as 'name = value'."""
    if shutil.which("ngspice") is None:
        raise CoilError("ngspice is not on PATH")
    with tempfile.TemporaryDirectory(prefix="coilgen_") as folder:
        path = Path(folder) / "deck.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                                text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if result.returncode != 0 or missing:
        raise CoilError(f"ngspice failed (exit {result.returncode}, missing {missing}):\n"
                        + result.stdout[-2000:] + result.stderr[-2000:])
    return figures


def kit_parameters(metal):
    return (f".param {metal['rs']}={metal['rs_tt']} {metal['tc1']}={metal['tc1_tt']} "
            f"{metal['tc2']}={metal['tc2_tt']}")


def measure(model, temperature=27.0):
    """L and Q at f_osc, single-ended (B and SUB grounded) and differential (SUB grounded)."""
    deck = "\n".join([
        "* towlo_coil report deck",
        kit_parameters(model["metal"]),
        *subckt_lines(model),
        f".temp {temperature:g}",
        "Vs a 0 dc 0 ac 1",
        "Xs a 0 0 towlo_coil",
        "Vp p 0 dc 0 ac 0.5",
        "Vn n 0 dc 0 ac 0.5 180",
        "Xd p n 0 towlo_coil",
        ".control",
        f"ac lin 1 {F_OSC:g} {F_OSC:g}",
        "let ys = -i(vs)",
        "let yd = (i(vn) - i(vp)) / 2",
        "let ys_re = real(ys)", "let ys_im = imag(ys)",
        "let yd_re = real(yd)", "let yd_im = imag(yd)",
        'echo "ys_re = $&ys_re"', 'echo "ys_im = $&ys_im"',
        'echo "yd_re = $&yd_re"', 'echo "yd_im = $&yd_im"',
        ".endc",
        ".end",
    ]) + "\n"
    figures = run_ngspice(deck, ["ys_re", "ys_im", "yd_re", "yd_im"])
    l11, q11 = l_and_q(complex(figures["ys_re"], figures["ys_im"]), F_OSC)
    l_diff, q_diff = l_and_q(complex(figures["yd_re"], figures["yd_im"]), F_OSC)
    return dict(l11_nh=l11 * 1e9, q11=q11, l_diff_nh=l_diff * 1e9, q_diff=q_diff,
                r_p_diff_ohm=q_diff * 2 * math.pi * F_OSC * l_diff)


def eddy_resistance(model, frequency):
    """Series resistance that the eddy loop reflects into the winding."""
    eddy = model["eddy"]
    if eddy is None:
        return 0.0
    omega = 2 * math.pi * frequency
    return ((omega * eddy["m_sub"]) ** 2 * eddy["r_sub"]
            / (eddy["r_sub"] ** 2 + (omega * eddy["l_sub"]) ** 2))


def report(model, figures):
    eddy = model["eddy"]
    omega = 2 * math.pi * F_OSC
    return {
        "form": model["form"],
        "f_osc_ghz": F_OSC / 1e9,
        "l11_nh": round(figures["l11_nh"], 4),
        "q11": round(figures["q11"], 3),
        "l_diff_nh": round(figures["l_diff_nh"], 4),
        "q_diff": round(figures["q_diff"], 3),
        "r_p_diff_ohm": round(figures["r_p_diff_ohm"], 1),
        "f_c_ghz": round(model["f_c"] / 1e9, 3),
        "theta_eddy": round(model["theta_eddy"], 4),
        "rho_ohm_cm": model["rho_ohm_cm"],
        "rho_source": ("PDK inductor models (coil/substrate.py)"
                       if model["geometry"]["substrate_resistivity"] == "kit" else "geometry file"),
        "length_um": round(model["length_um"], 1),
        "inner_um": round(model["d_in_um"], 2),
        "l_s_nh": round(model["inductance"] * 1e9, 4),
        "r_dc_ohm_tt": round(model["r_dc"], 4),
        "r_s_ohm": round(ladder_impedance(model["ladder"], omega).real, 4),
        "r_eddy_ohm": round(eddy_resistance(model, F_OSC), 4),
        "c_ox_ff": round(model["c_ox"] * 1e15, 2),
        "r_si_ohm": round(2 / model["g_si"], 1),
        "c_s_ff": round(model["c_s"] * 1e15, 2),
        "eddy_loop": None if eddy is None else {
            "r_sub_ohm": eddy["r_sub"], "l_sub_h": eddy["l_sub"],
            "m_sub_h": eddy["m_sub"], "k": eddy["k"]},
        "conditions": "tt metal, 27 C; single-ended with B and SUB grounded (Eqs. 18, 19), "
                      "differential with SUB grounded",
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the towlo_coil subcircuit.")
    parser.add_argument("geometry", help="geometry file (TOML, a [coil] table)")
    parser.add_argument("-o", "--output", required=True, help="netlist to write")
    arguments = parser.parse_args(argv)

    try:
        geometry = load_geometry(arguments.geometry)
        root = Path(__file__).resolve().parent.parent
        source = Path(arguments.geometry).resolve()
        name = os.path.relpath(source, root) if source.is_relative_to(root) else str(source)
        model = design(geometry, name)
        figures = measure(model)
        summary = report(model, figures)

        # Write the netlist and its report
        output = Path(arguments.output)
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(netlist(model))
        output.with_suffix(".json").write_text(json.dumps(summary, indent=2) + "\n")
    except (CoilError, OSError) as error:
        print(f"coilgen: error: {error}", file=sys.stderr)
        return 1

    for key in ("form", "l11_nh", "q11", "l_diff_nh", "q_diff", "r_p_diff_ohm", "f_c_ghz",
                "theta_eddy", "rho_ohm_cm", "r_s_ohm", "r_eddy_ohm"):
        print(f"{key} = {summary[key]}")
    print(f"wrote {output} and {output.with_suffix('.json')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
