# Towlo model fit

import math

import numpy as np

CODES = tuple(range(8))


# Readers

def read_table(path, columns):
    """Rows of an ngspice wrdata file with exactly `columns` columns."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable table ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise ValueError(f"{path}: expected {columns} columns and some rows, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: table holds a value that is not a number")
    return data


# Fundamentals

def fundamental(time, signal, freq, periods):
    """Complex amplitude at freq over the last whole periods of a record."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    span = periods / freq
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise ValueError(f"record of {time[-1] - time[0]:.3g} s is shorter than {periods} periods")

    # Resample the last periods evenly, since the simulator's steps are not
    uniform = np.linspace(time[-1] - span, time[-1], 64 * periods, endpoint=False)
    values = np.interp(uniform, time, signal)
    phasor = np.exp(-2j * math.pi * freq * uniform)
    return 2 * np.mean(values * phasor)


def admittance(time, voltage, current, freq, periods=8):
    """Fundamental current into a port over the fundamental voltage across it."""
    volts = fundamental(time, voltage, freq, periods)
    if abs(volts) == 0:
        raise ValueError("no drive voltage at the fundamental")
    return fundamental(time, current, freq, periods) / volts


# Coil

def fit_coil(freqs, y_diff, band=(2.0e9, 2.8e9)):
    """Series L and R with a shunt C across them, from the coil's differential admittance.

    C is the shunt that leaves L flattest over the band; R is kept against frequency.
    """
    freqs = np.asarray(freqs, dtype=float)
    y_diff = np.asarray(y_diff, dtype=complex)
    inside = (freqs >= band[0]) & (freqs <= band[1])
    if inside.sum() < 3:
        raise ValueError("fewer than three coil points inside the band")
    omega = 2 * math.pi * freqs[inside]

    # Search the shunt capacitance on a 0.1 fF grid
    trials = np.arange(0, 1e-12, 1e-16)
    series = 1 / (y_diff[inside][None, :] - 1j * omega[None, :] * trials[:, None])
    inductance = series.imag / omega[None, :]
    spread = inductance.std(axis=1) / np.abs(inductance.mean(axis=1))
    best = int(np.argmin(spread))

    series = 1 / (y_diff - 1j * 2 * math.pi * freqs * trials[best])
    return {
        "l_coil": float(inductance[best].mean()),
        "c_coil": float(trials[best]),
        "r_freqs": freqs,
        "r_values": series.real,
    }


def coil_resistance(coil, freq):
    return float(np.interp(freq, coil["r_freqs"], coil["r_values"]))


# Core describing function

def tanh_conductance(amplitude, g_core, i_lim, points=64):
    """Fundamental conductance of i = -i_lim tanh(g_core v / i_lim) for v = A sin(theta)."""
    amplitude = np.asarray(amplitude, dtype=float)
    theta = (np.arange(points) + 0.5) * math.pi / points
    sine = np.sin(theta)
    current = -i_lim * np.tanh(np.multiply.outer(g_core * amplitude / i_lim, sine))
    return 2 * np.mean(current * sine, axis=-1) / amplitude


def fit_core(amplitudes, conductances):
    """g_active, g_core and i_lim of G(A) = g_active + tanh describing function."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    conductances = np.asarray(conductances, dtype=float)
    if amplitudes.size < 4 or amplitudes.size != conductances.size:
        raise ValueError("the core fit needs four or more amplitudes with one conductance each")

    def search(g_values, v_values):
        best = None
        for g_core in g_values:
            for v_sat in v_values:
                shape = tanh_conductance(amplitudes, g_core, g_core * v_sat)
                offset = np.mean(conductances - shape)
                error = np.sum((conductances - shape - offset) ** 2)
                if best is None or error < best[0]:
                    best = (error, g_core, v_sat, offset)
        return best

    # Search coarse, then fine around the best
    _, g_core, v_sat, _ = search(np.geomspace(1e-3, 0.2, 60), np.geomspace(0.02, 3, 60))
    error, g_core, v_sat, offset = search(np.linspace(0.9 * g_core, 1.1 * g_core, 41),
                                          np.linspace(0.9 * v_sat, 1.1 * v_sat, 41))
    return {"g_active": float(offset), "g_core": float(g_core), "i_lim": float(g_core * v_sat),
            "core_rms_error": float(math.sqrt(error / amplitudes.size))}


def fit_capacitance(amplitudes, capacitances):
    """c0, c2, c4 of C(v) = c0 + c2 v^2 + c4 v^4 from its fundamental capacitance.

    Driven at v = A sin(theta), that capacitance reads c0 + c2 A^2 / 4 + c4 A^4 / 8.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    capacitances = np.asarray(capacitances, dtype=float)
    if amplitudes.size < 3 or amplitudes.size != capacitances.size:
        raise ValueError("the capacitance fit needs three or more amplitudes")
    basis = np.column_stack([np.ones_like(amplitudes), amplitudes ** 2 / 4, amplitudes ** 4 / 8])
    (c0, c2, c4), *_ = np.linalg.lstsq(basis, capacitances, rcond=None)
    return {"c_active": float(c0), "c_active2": float(c2), "c_active4": float(c4)}


def active_capacitance(params, amplitude):
    return params["c_active"] + params["c_active2"] * amplitude ** 2 / 4 \
        + params["c_active4"] * amplitude ** 4 / 8


# Bank

def fit_bank(codes, capacitances, conductances):
    """Binary-weighted bank: C = c_bank + code c_unit, G = g_bank + code g_unit."""
    codes = np.asarray(codes, dtype=float)
    if codes.size < 2 or len(capacitances) != codes.size or len(conductances) != codes.size:
        raise ValueError("the bank fit needs two or more codes with one reading each")
    basis = np.column_stack([np.ones_like(codes), codes])
    (c_bank, c_unit), *_ = np.linalg.lstsq(basis, np.asarray(capacitances, dtype=float), rcond=None)
    (g_bank, g_unit), *_ = np.linalg.lstsq(basis, np.asarray(conductances, dtype=float), rcond=None)
    return {"c_bank": float(c_bank), "c_unit": float(c_unit),
            "g_bank": float(g_bank), "g_unit": float(g_unit)}


# Steady state

def steady_state(params, coil, code, iterations=30):
    """Tank frequency and amplitude that the describing function gives at one code."""
    freq = 2.4e9
    amplitude = 1.0
    for _ in range(iterations):
        r_coil = coil_resistance(coil, freq)
        omega = 2 * math.pi * freq
        g_coil = r_coil / (r_coil ** 2 + (omega * params["l_coil"]) ** 2)
        g_tank = g_coil + params["g_bank"] + code * params["g_unit"] + params["g_active"]

        # Amplitude where the core cancels the tank's loss
        low, high = 1e-4, 10.0
        if tanh_conductance(high, params["g_core"], params["i_lim"]) + g_tank < 0:
            raise ValueError("the core out-gains the tank at every amplitude")
        if tanh_conductance(low, params["g_core"], params["i_lim"]) + g_tank > 0:
            return {"freq": 0.0, "amplitude": 0.0}
        for _ in range(60):
            middle = 0.5 * (low + high)
            if tanh_conductance(middle, params["g_core"], params["i_lim"]) + g_tank < 0:
                low = middle
            else:
                high = middle
        amplitude = 0.5 * (low + high)

        # Zero-phase frequency of the lossy coil across the tank's capacitance
        capacitance = params["c_coil"] + active_capacitance(params, amplitude) \
            + params["c_bank"] + code * params["c_unit"]
        omega_sq = 1 / (params["l_coil"] * capacitance) - (r_coil / params["l_coil"]) ** 2
        if omega_sq <= 0:
            return {"freq": 0.0, "amplitude": amplitude}
        freq = math.sqrt(omega_sq) / (2 * math.pi)
    return {"freq": freq, "amplitude": amplitude, "r_coil": coil_resistance(coil, freq)}


# Comparison

def error_pct(model, transistors):
    if transistors <= 0:
        raise ValueError("the transistors gave no frequency")
    return 100 * (model - transistors) / transistors
