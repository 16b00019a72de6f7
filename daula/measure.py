"""Bench measurements"""

import numpy as np
import skrf

BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0


def _finite(values, what):
    array = np.asarray(values)
    if array.size == 0:
        raise ValueError(f"{what}: no values")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what}: values are not all finite")
    return array


def worst(values, limit):
    """The worst of several values for a lower limit ("min": the smallest)
    or an upper limit ("max": the largest)."""
    array = _finite(values, "worst").astype(float).ravel()
    if limit == "min":
        return float(array.min())
    if limit == "max":
        return float(array.max())
    raise ValueError(f"worst: limit must be 'min' or 'max', not {limit!r}")


def noise_figure_db(inoise, resistance=50.0):
    """NF from the input-referred noise density (V/sqrt(Hz)) at the source,
    against the source resistance's own noise at 290 K."""
    density = _finite(inoise, "noise figure").astype(float)
    if np.any(density <= 0):
        raise ValueError("noise figure: input noise must be positive")
    return 10 * np.log10(density**2 / (4 * BOLTZMANN * REFERENCE_TEMPERATURE * resistance))


def noise_temperature(onoise_device, onoise_total, inoise_total, resistance):
    """Noise temperature (K) of a resistor at the input, from its share of
    the output noise and the input-referred total."""
    share = (np.asarray(onoise_device) / np.asarray(onoise_total)) ** 2
    return share * np.asarray(inoise_total) ** 2 / (4 * BOLTZMANN * resistance)


def noise_groups(densities):
    """Sum the output noise power of each innermost instance from the
    per-generator densities of an ngspice noise summary. Keys are the
    vector names (onoise_r.x1.r2, onoise.m.x1.m3.id, ...); component
    vectors extend a device total by '.' or '_' and are left out."""
    names = [name for name in densities
             if name.startswith("onoise") and name != "onoise_spectrum"]
    present = set(names)
    totals = [name for name in names
              if not any(name[:cut] in present for cut, mark in enumerate(name) if mark in "._")]

    groups = {}
    for name in totals:
        path = name[len("onoise") + 1:].split(".")
        if len(path) > 1:
            path = path[1:]
        if len(path) > 1:
            path = path[:-1]
        key = ".".join(path)
        groups[key] = groups.get(key, 0.0) + float(np.asarray(densities[name]).ravel()[0]) ** 2
    return groups


def rollett(s):
    """Rollett's K and |Delta| of two-port S-parameters, shape (2, 2) or
    (n, 2, 2)."""
    s = np.asarray(s, dtype=complex)
    if s.ndim == 2:
        s = s[np.newaxis]
    if s.shape[1:] != (2, 2):
        raise ValueError(f"rollett: expected two-port S-parameters, got shape {s.shape}")
    _finite(s, "rollett")

    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = np.abs(s11 * s22 - s12 * s21)
    with np.errstate(divide="ignore"):
        k = (1 - np.abs(s11)**2 - np.abs(s22)**2 + delta**2) / (2 * np.abs(s12 * s21))
    return k, delta


def single_to_differential(frequency, s, z0=50.0):
    """Reduce a three-port (ports RFIN, OUTP, OUTN, each z0) to the two-port
    with RFIN as port 1 (z0) and OUTP-OUTN as port 2 (2 z0). The common
    mode stays terminated in z0/2."""
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (3, 3) or len(s) != len(frequency):
        raise ValueError(f"single_to_differential: expected ({len(frequency)}, 3, 3), got {s.shape}")

    # put the pair first, as se2gmm expects
    order = [1, 2, 0]
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                           s=s[:, order][:, :, order], z0=z0)
    network.se2gmm(p=1)

    # keep the single-ended input and the differential mode
    keep = [2, 0]
    return network.s[:, keep][:, :, keep]


def balance(outp, outn):
    """Amplitude imbalance (dB) and phase error from 180 degrees of two
    output phasors."""
    outp = _finite(outp, "balance").astype(complex)
    outn = _finite(outn, "balance").astype(complex)
    if np.any(outn == 0):
        raise ValueError("balance: OUTN phasor is zero")
    ratio = outp / outn
    amplitude_db = 20 * np.log10(np.abs(ratio))
    phase_error_deg = 180.0 - np.abs(np.degrees(np.angle(ratio)))
    return amplitude_db, phase_error_deg


def tone(time, values, frequency, start, stop, step=1e-12):
    """Complex peak amplitude of one tone in a transient, taken from the
    window start to stop, which must hold a whole number of its cycles."""
    time = _finite(time, "tone").astype(float)
    values = _finite(values, "tone").astype(float)
    if len(time) != len(values):
        raise ValueError("tone: time and values differ in length")
    if np.any(np.diff(time) <= 0):
        raise ValueError("tone: time does not increase")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"tone: window {start:g} to {stop:g} s is outside the run")
    cycles = frequency * (stop - start)
    if abs(cycles - round(cycles)) > 1e-6:
        raise ValueError(f"tone: {cycles:.4f} cycles of {frequency:g} Hz in the window")

    # resample and project onto the tone
    count = int(round((stop - start) / step))
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, time, values)
    return 2.0 / count * np.sum(samples * np.exp(-2j * np.pi * frequency * grid))


def available_dbm(peak, resistance=50.0):
    """Available power (dBm) of a source with an open-circuit peak amplitude
    (V) behind a resistance."""
    peak = _finite(np.abs(peak), "available power").astype(float)
    if np.any(peak <= 0):
        raise ValueError("available power: source amplitude must be positive")
    return 10 * np.log10(peak**2 / (8 * resistance) / 1e-3)


def intercept_dbm(input_dbm, fundamentals, products):
    """Worst input third-order intercept (dBm) over each fundamental and
    each IM3 product: Pin + (Pfund - PIM3)/2. input_dbm holds each
    fundamental's input power, fundamentals and products the output
    amplitudes."""
    input_dbm = _finite(input_dbm, "intercept").astype(float).ravel()
    fundamentals = _finite(np.abs(fundamentals), "intercept").astype(float).ravel()
    products = _finite(np.abs(products), "intercept").astype(float).ravel()
    if len(input_dbm) != len(fundamentals):
        raise ValueError("intercept: one input power is needed for each fundamental")
    if np.any(fundamentals <= 0) or np.any(products <= 0):
        raise ValueError("intercept: output amplitudes must be positive")
    ratio_db = 20 * np.log10(fundamentals[:, np.newaxis] / products[np.newaxis, :])
    return worst(input_dbm[:, np.newaxis] + ratio_db / 2, "min")
