#!/usr/bin/env python3
"""Substrate resistivity fit"""

# The PDK states no substrate resistivity. The value below is fitted to the
# substrate branches of the PDK's own inductor models
# (libs.ref/sky130_fd_pr/spice/sky130_fd_pr__ind_*.model.spice). Each model
# carries, per side, the oxide capacitance in series with a resistance to SUB.
# Treating that resistance as the vertical path under half the coil gives
#
#     R_side = rho * t_eff / (l * w / 2)
#
# with t_eff the substrate's effective thickness at 2.4 GHz (the eddy reference,
# Eqs. 13 and 14). The generator forms R_si = 2 rho t_eff / (l w) the same way,
# so the coil's own R_si does not depend on the assumed thickness.
#
# Assumptions:
# - The models match the PDK's test-coil layouts (libs.ref/sky130_fd_pr/mag,
#   sky130_fd_pr__rf_test_coil1 to 3) by turns and inner diameter (ind_TT_DDD).
#   The PDK does not state this pairing. The geometry below was measured from
#   those layouts (octagonal, metal3). Their inductance by the modified Wheeler
#   formula (1.63, 6.1 and 11.0 nH) agrees with the models (1.52, 5.79 and
#   9.92 nH) to within 5 to 11 %.
# - The substrate is 725 um thick, the standard thickness of a 200 mm wafer. The
#   PDK states none. The fitted rho scales with this thickness.
# - ind_03_90 is left out. Its 21.6 Ohm in series with 53.8 fF has its corner
#   near 140 GHz, so that branch is a bare oxide capacitance to ground and
#   would imply about 0.05 Ohm-cm, a degenerate substrate. The two 5-turn
#   coils (9.2 and 24 Ohm-cm) agree within a factor of 2.6, and their
#   geometric mean is used.

import math
import os
import re
import sys
from pathlib import Path

MU0 = 4e-7 * math.pi
F_OSC = 2.4e9
SUBSTRATE_THICKNESS_UM = 725.0

# Fitted result, in Ohm-cm, for SUBSTRATE_THICKNESS_UM (rerun this file to check)
KIT_RESISTIVITY_OHM_CM = 14.8

# Geometry of the test-coil layouts: turns, width, spacing, outer and inner
# across-flats size in um
KIT_COILS = {
    "sky130_fd_pr__ind_03_90": dict(turns=3, width=7.5, spacing=2.51, outer=145.04, inner=90.0),
    "sky130_fd_pr__ind_05_125": dict(turns=5, width=10.0, spacing=5.0, outer=265.0, inner=125.0),
    "sky130_fd_pr__ind_05_220": dict(turns=5, width=12.5, spacing=2.51, outer=365.08, inner=220.0),
}
FITTED = ("sky130_fd_pr__ind_05_125", "sky130_fd_pr__ind_05_220")


def effective_thickness(rho_ohm_m, thickness_m, frequency):
    """Substrate effective thickness, reference Eqs. 13 and 14."""
    omega = 2 * math.pi * frequency
    skin = math.sqrt(2 * rho_ohm_m / (omega * MU0))
    return skin * (1 - math.exp(-thickness_m / skin))


def octagon_length_um(coil):
    # Sum the mid-line perimeters of the turns, 8 d tan(pi/8) each
    pitch = coil["width"] + coil["spacing"]
    first = coil["outer"] - coil["width"]
    return sum(8 * (first - 2 * pitch * turn) * math.tan(math.pi / 8)
               for turn in range(coil["turns"]))


def read_branch(path):
    """Oxide capacitance and substrate resistance on one side of a PDK inductor."""
    text = Path(path).read_text()
    elements = {}
    for line in text.splitlines():
        match = re.match(r"\s*([RC]\w*)\s+(\S+)\s+(\S+)\s+[rc]='([^']+)'", line)
        if match:
            name, a, b, value = match.groups()
            elements[name] = (a.lower(), b.lower(), float(value))

    # Find the resistor to sub, then the capacitor on its other node
    for name, (a, b, value) in elements.items():
        if name.startswith("R") and "sub" in (a, b):
            node = b if a == "sub" else a
            for other, (c, d, cap) in elements.items():
                if other.startswith("C") and node in (c, d):
                    return cap, value
    raise ValueError(f"no substrate branch found in {path}")


def fit(pdk_root):
    spice = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_pr/spice"
    results = {}
    for name, coil in KIT_COILS.items():
        cap, resistance = read_branch(spice / f"{name}.model.spice")
        length = octagon_length_um(coil) * 1e-6
        half_area = length * coil["width"] * 1e-6 / 2

        # Iterate because t_eff depends weakly on rho
        rho = 0.1
        for _ in range(20):
            t_eff = effective_thickness(rho, SUBSTRATE_THICKNESS_UM * 1e-6, F_OSC)
            rho = resistance * half_area / t_eff
        results[name] = dict(length_um=length * 1e6, c_ox_f=cap, r_side_ohm=resistance,
                             rho_ohm_cm=rho * 100)

    fitted = math.exp(sum(math.log(results[name]["rho_ohm_cm"]) for name in FITTED) / len(FITTED))
    return results, fitted


def main():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    try:
        results, fitted = fit(pdk_root)
    except (OSError, ValueError) as error:
        print(f"substrate: error: {error}", file=sys.stderr)
        return 1

    for name, row in results.items():
        used = "fitted" if name in FITTED else "left out"
        print(f"{name}: l = {row['length_um']:.0f} um, C_ox = {row['c_ox_f'] * 1e15:.1f} fF, "
              f"R = {row['r_side_ohm']:.4g} Ohm, rho = {row['rho_ohm_cm']:.3g} Ohm-cm ({used})")
    print(f"rho_ohm_cm = {fitted:.3g}")
    print(f"stored_ohm_cm = {KIT_RESISTIVITY_OHM_CM}")
    if abs(fitted / KIT_RESISTIVITY_OHM_CM - 1) > 0.01:
        print("substrate: error: the stored value differs from the fit by more than 1 %",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
