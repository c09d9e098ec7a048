#!/usr/bin/env python3
"""Towlo model bench"""

import json
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import towlo_fit as fit  # noqa: E402
from towlo_ngspice import BenchError, run_deck, spice_init  # noqa: E402
from towlo_post import MeasurementError, by_code, parse_points, require, worst_signed  # noqa: E402

OSDI = ROOT / "build" / "model" / "towlo_osc.osdi"
DRIVE_HZ = 2.4e9

# Differential peak amplitudes of the active part's drive. The tank swings
# between about 0.8 V peak (ss_hot, code 7) and 1.4 V (ss_cold, code 0). The
# capacitance is fitted over that range alone, because below it the active
# capacitance dips and a polynomial through every point misses the swing
# range by 15 fF.
AMPLITUDES = (0.4, 0.8, 1.0, 1.2, 1.4, 1.6)
CAPACITANCE_FROM = 0.75

# The transistors run at the band's ends and middle; the worst error has
# always fallen at code 0, where the active part's harmonics weigh most.
COMPARED_CODES = (0, 3, 7)

MODEL_KEYS = ("l_coil", "c_coil", "c_bank", "c_unit", "g_bank", "g_unit", "c_active",
              "c_active2", "c_active4", "g_active", "g_core", "i_lim")


def preamble(title, header, netlist=None):
    text = f"{title}\n.include {header}\n"
    return text + (f".include {netlist}\n" if netlist else "")


# Block runs

def coil_run(folder, header):
    text = preamble("Towlo model fit: coil", header) + """
va a 0 dc 0 ac 0.5
vb b 0 dc 0 ac 0.5 180
xcoil a b 0 towlo_coil
.control
ac lin 33 1.6g 3.2g
wrdata coil.txt i(va) i(vb)
.endc
.end
"""
    run_deck(folder, "coil", text, "model")
    data = fit.read_table(folder / "coil.txt", 6)
    current_a = -(data[:, 1] + 1j * data[:, 2])
    current_b = -(data[:, 4] + 1j * data[:, 5])
    return fit.fit_coil(data[:, 0], (current_a - current_b) / 2)


def active_run(folder, header, netlist):
    """Drive the active part without its tank at each amplitude."""
    lines = [preamble("Towlo model fit: active part driven", header, netlist),
             ".include spice/towlo_front.spice", "vdd vdd 0 {vdd}", "ven en 0 {vdd}", ""]
    columns = []
    for index, amplitude in enumerate(AMPLITUDES):
        half = amplitude / 2
        lines += [
            f"* differential drive of {amplitude} V peak, common mode left free",
            f"ibias{index} 0 ibias{index} 100u",
            f"xactive{index} vdd 0 ibias{index} en tp{index} tn{index} nb{index} kick{index} "
            f"clkp{index} clkn{index} vdetp{index} vdetn{index} tail{index} tail{index} towlo_active",
            f"vp{index} tp{index} cm{index} sin(0 {half} {DRIVE_HZ} 0 0 0)",
            f"vn{index} cm{index} tn{index} sin(0 {half} {DRIVE_HZ} 0 0 0)",
            f"cclkp{index} clkp{index} 0 50f",
            f"cclkn{index} clkn{index} 0 50f",
            f"cdetp{index} vdetp{index} 0 10p",
            f"rdetp{index} vdetp{index} 0 1meg",
            f"cdetn{index} vdetn{index} 0 10p",
            f"rdetn{index} vdetn{index} 0 1meg",
            "",
        ]
        columns += [f"v(tp{index},tn{index})", f"i(vp{index})", f"v(cm{index})"]

    # The divider on the clock outputs moved the active capacitance by less
    # than 1 fF at tt, so it is left out of this run.
    lines += [".control", "tran 2p 8n 0 2p", "wrdata active.txt " + " ".join(columns),
              ".endc", ".end", ""]
    run_deck(folder, "active", "\n".join(lines), "model")

    data = fit.read_table(folder / "active.txt", 6 * len(AMPLITUDES))
    time = data[:, 0]
    conductances, capacitances, common = [], [], []
    for index, amplitude in enumerate(AMPLITUDES):
        voltage = data[:, 6 * index + 1]
        current = -data[:, 6 * index + 3]
        admittance = fit.admittance(time, voltage, current, DRIVE_HZ)
        drive = abs(fit.fundamental(time, voltage, DRIVE_HZ, 8))
        if abs(drive - amplitude) > 0.01 * amplitude:
            raise BenchError(f"active run: drive of {drive:.4g} V where {amplitude} V was set")
        conductances.append(admittance.real)
        capacitances.append(admittance.imag / (2 * math.pi * DRIVE_HZ))
        common.append(float(np.mean(data[time >= time[-1] - 8 / DRIVE_HZ, 6 * index + 5])))
    return conductances, capacitances, common


def bank_run(folder, header, netlist, common_mode):
    """Small-signal admittance of the bank at each code, at the tank's common mode."""
    lines = [preamble("Towlo model fit: bank at every code", header, netlist),
             "vdd vdd 0 {vdd}", "ven en 0 {vdd}", f"vcm cm 0 {common_mode:.4f}", ""]
    columns = []
    for code in fit.CODES:
        bits = [(code >> bit) & 1 for bit in range(3)]
        lines += [
            f"xbank{code} vdd 0 en tp{code} tn{code} c0_{code} c1_{code} c2_{code} towlo_bank",
            f"vc0_{code} c0_{code} 0 {{vdd*{bits[0]}}}",
            f"vc1_{code} c1_{code} 0 {{vdd*{bits[1]}}}",
            f"vc2_{code} c2_{code} 0 {{vdd*{bits[2]}}}",
            f"vp{code} tp{code} cm dc 0 ac 0.5",
            f"vn{code} cm tn{code} dc 0 ac 0.5",
            "",
        ]
        columns.append(f"i(vp{code})")
    lines += [".control", f"ac lin 3 {DRIVE_HZ - 0.2e9} {DRIVE_HZ + 0.2e9}", "wrdata bank.txt " + " ".join(columns),
              ".endc", ".end", ""]
    run_deck(folder, "bank", "\n".join(lines), "model")

    data = fit.read_table(folder / "bank.txt", 3 * len(fit.CODES))
    row = int(np.argmin(np.abs(data[:, 0] - DRIVE_HZ)))
    omega = 2 * math.pi * data[row, 0]
    admittances = [-(data[row, 3 * code + 1] + 1j * data[row, 3 * code + 2]) for code in fit.CODES]
    return [y.imag / omega for y in admittances], [y.real for y in admittances]


# Model and transistor runs

def model_run(folder, params, r_coils, supply):
    lines = ["Towlo model bench: the fitted model at every code", ".control",
             f"pre_osdi {OSDI}", ".endc", f"vhigh high 0 {supply}", "vlow low 0 0", ""]
    shared = " ".join(f"{key}={params[key]:.6g}" for key in MODEL_KEYS)
    for code in fit.CODES:
        pins = " ".join("high" if (code >> bit) & 1 else "low" for bit in range(3))
        lines += [
            f".model tank{code} towlo_osc {shared} r_coil={r_coils[code]:.6g}",
            f"ntank{code} tp{code} tn{code} {pins} 0 tank{code}",
            f"rcm{code} tn{code} 0 1k",
            "* start the tank with a 100 ps current step, as KICK starts the transistors",
            f"ikick{code} tp{code} tn{code} pulse(0 1m 0 10p 10p 100p 1)",
            "",
        ]
    lines += [".control", "tran 1p 60n 0 1p"]
    for code in fit.CODES:
        lines += [
            f"let vd{code} = v(tp{code}) - v(tn{code})",
            f"meas tran first{code} when vd{code}=0 rise=1 td=40n",
            f"meas tran last{code} when vd{code}=0 rise=41 td=40n",
            f"meas tran swing{code} pp vd{code} from=40n to=60n",
            f"let freq{code} = 40 / (last{code} - first{code})",
            f'echo "model_point code={code} freq_hz=$&freq{code} swing_vpp=$&swing{code}"',
        ]
    lines += [".endc", ".end", ""]
    log = run_deck(folder, "model_runs", "\n".join(lines), "model")
    return by_code(checked(parse_points(log, "model_point")), fit.CODES)


def transistor_run(folder, header, netlist):
    """The tune bench's circuit at the compared codes, in this bench's own run."""
    tune = (ROOT / "benches" / "tune.sp").read_text()
    if ".control" not in tune:
        raise BenchError("benches/tune.sp has no .control block")
    circuit = tune.split(".control")[0].splitlines()[1:]
    lines = [preamble("Towlo model bench: the transistors at the compared codes", header, netlist)]
    lines += circuit
    lines += [".control", "foreach step " + " ".join(str(code) for code in COMPARED_CODES),
              "  alterparam code = $step", "  reset", "  save tp tn", "  tran 5p 60n 0 5p",
              "  let vdiff = v(tp) - v(tn)",
              "  meas tran swing pp vdiff from=45n to=60n",
              "  meas tran first when vdiff=0 rise=1 td=45n",
              "  meas tran last when vdiff=0 rise=21 td=45n",
              "  let freq = 20 / (last - first)",
              '  echo "tune_point code=$step freq_hz=$&freq swing_vpp=$&swing"',
              "  destroy all", "end", ".endc", ".end", ""]
    log = run_deck(folder, "transistors", "\n".join(lines), "model")
    return by_code(checked(parse_points(log, "tune_point")), COMPARED_CODES)


def checked(points):
    require(points, ["code", "freq_hz", "swing_vpp"])
    for point in points:
        if point["freq_hz"] <= 0:
            raise BenchError(f"code {int(point['code'])} gave no frequency")
    return points


# Bench

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    if not OSDI.is_file():
        raise BenchError(f"no compiled model at {OSDI} (make model)")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))


def main():
    header, netlist, folder, supply = environment()
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)

    # Fit the blocks
    coil = coil_run(folder, header)
    conductances, capacitances, common = active_run(folder, header, netlist)
    params = {"l_coil": coil["l_coil"], "c_coil": coil["c_coil"]}
    params.update(fit.fit_core(AMPLITUDES, conductances))
    swing = [index for index, amplitude in enumerate(AMPLITUDES) if amplitude >= CAPACITANCE_FROM]
    params.update(fit.fit_capacitance([AMPLITUDES[index] for index in swing],
                                      [capacitances[index] for index in swing]))
    bank_c, bank_g = bank_run(folder, header, netlist, float(np.mean(common)))
    params.update(fit.fit_bank(fit.CODES, bank_c, bank_g))

    # Take the coil's loss at each code's own frequency
    states = [fit.steady_state(params, coil, code) for code in fit.CODES]
    if min(state["freq"] for state in states) <= 0:
        raise BenchError("the fitted model does not oscillate at every code")
    r_coils = [state["r_coil"] for state in states]
    (folder / "model_params.json").write_text(json.dumps(dict(params, r_coil=r_coils), indent=1))
    print("model: fitted " + ", ".join(f"{key} {params[key]:.4g}" for key in MODEL_KEYS), flush=True)

    # Compare the model's oscillation with the transistors'
    model = model_run(folder, params, r_coils, supply)
    transistors = transistor_run(folder, header, netlist)
    errors = {}
    for code in COMPARED_CODES:
        errors[code] = fit.error_pct(model[code]["freq_hz"], transistors[code]["freq_hz"])
        print(f"model_code code={code} model_ghz={model[code]['freq_hz'] / 1e9:.4f} "
              f"transistors_ghz={transistors[code]['freq_hz'] / 1e9:.4f} error_pct={errors[code]:+.3f} "
              f"model_vpp={model[code]['swing_vpp']:.3f} transistors_vpp={transistors[code]['swing_vpp']:.3f}")
    print(f"freq_err_pct = {worst_signed(errors):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasurementError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
