"""Regulator figures: ring load, loop gain, transfer functions and output noise."""

import os
import sys

import numpy as np

from fracn.measure import MeasureError, _series, crossings


def ring_load(t, ring, vring, branch, modulation, start):
    """Mean current, frequency and small-signal admittance of a ring on a modulated supply.

    vring carries a sine of `modulation` Hz from `start` on; branch is the supply source's
    current as SPICE gives it (negative while it supplies). The admittance is taken at the
    sine's frequency over whole periods of it, as conductance and capacitance.
    """
    t, ring = _series(t, ring)
    _, vring = _series(t, vring)
    _, branch = _series(t, branch)
    if modulation <= 0:
        raise MeasureError("modulation frequency must be positive")
    periods = int(np.floor((t[-1] - start) * modulation + 1e-6))
    if start < t[0] or periods < 2:
        raise MeasureError("fewer than two periods of the supply sine in the run")
    stop = start + periods / modulation
    inside = (t >= start) & (t <= stop)
    t, ring, vring, current = t[inside], ring[inside], vring[inside], -branch[inside]
    span = t[-1] - t[0]

    swing = np.ptp(ring)
    supply = float(np.trapezoid(vring, t) / span)
    if supply <= 0 or swing < 0.5 * supply:
        raise MeasureError("ring does not oscillate")
    level = (ring.max() + ring.min()) / 2
    edges = crossings(t, ring, level, rising=True)
    if edges.size < 5:
        raise MeasureError("fewer than five ring cycles in the window")

    phasor = np.exp(-2j * np.pi * modulation * (t - start))
    voltage = 2 * np.trapezoid(vring * phasor, t) / span
    if abs(voltage) < 1e-4 * supply:
        raise MeasureError("no sine on the ring supply")
    admittance = 2 * np.trapezoid(current * phasor, t) / span / voltage
    return {
        "current_a": float(np.trapezoid(current, t) / span),
        "supply_v": supply,
        "freq_hz": float((edges.size - 1) / (edges[-1] - edges[0])),
        "conductance_s": float(admittance.real),
        "capacitance_f": float(admittance.imag / (2 * np.pi * modulation)),
    }


def loop_gain(v_return, v_forward, i_return, injected=1.0):
    """Return ratio by Middlebrook's two injections at one break (Tian's form).

    Voltage run: a series source between the return side (loop output) and the forward
    side (amplifier input), giving v_return and v_forward. Current run: the series source
    shorted and `injected` amperes into the forward side, of which i_return flows back
    into the return side. T is positive at DC for a negative feedback loop.
    """
    v_return, v_forward, i_return = (np.asarray(x, dtype=complex) for x in (v_return, v_forward, i_return))
    if not (v_return.shape == v_forward.shape == i_return.shape) or v_return.ndim != 1:
        raise MeasureError("injection runs must be equal 1-D series")
    if np.any(v_forward == 0) or np.any(i_return == injected):
        raise MeasureError("a probe side carries no signal")
    voltage = -v_return / v_forward
    current = i_return / (injected - i_return)
    return (voltage * current - 1) / (voltage + current + 2)


def _log_interpolate(frequency, values, at):
    if at < frequency[0] or at > frequency[-1]:
        raise MeasureError(f"{at:g} Hz is outside the sweep")
    return float(np.interp(np.log(at), np.log(frequency), values))


def _sweep(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 3:
        raise MeasureError("frequency and response must be equal 1-D series of three points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise MeasureError("sweep holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive and rise strictly")
    return frequency, response


def phase_margin(frequency, gain):
    """Least phase margin over every unity crossing of a loop gain, with the first crossing.

    The phase is unwrapped from the lowest frequency, where the loop gain must be above
    one and within 45 degrees of positive real.
    """
    frequency, gain = _sweep(frequency, gain)
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 0:
        raise MeasureError("loop gain is below one at the lowest frequency")
    if abs(phase[0]) > 45:
        raise MeasureError(f"loop gain starts at {phase[0]:.1f} degrees: not negative feedback")
    index = np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]
    if not index.size:
        raise MeasureError("loop gain never crosses unity in the sweep")
    margins = []
    crossing = []
    for k in index:
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        logf = np.log(frequency[k]) + share * (np.log(frequency[k + 1]) - np.log(frequency[k]))
        crossing.append(float(np.exp(logf)))
        margins.append(180.0 + phase[k] + share * (phase[k + 1] - phase[k]))
    return float(min(margins)), crossing[0]


def bandwidth(frequency, response):
    """First frequency where |response| falls 3 dB under its value at the lowest frequency."""
    frequency, response = _sweep(frequency, response)
    level = 20 * np.log10(np.abs(response) / np.abs(response[0])) + 3.0103
    below = np.nonzero(level < 0)[0]
    if not below.size:
        raise MeasureError("response never falls 3 dB in the sweep")
    k = below[0] - 1
    share = level[k] / (level[k] - level[k + 1])
    return float(np.exp(np.log(frequency[k]) + share * np.log(frequency[k + 1] / frequency[k])))


def peaking_db(frequency, response):
    frequency, response = _sweep(frequency, response)
    return float(20 * np.log10(np.max(np.abs(response)) / np.abs(response[0])))


def rejection_db(frequency, response, at):
    """Supply rejection in dB at one frequency; positive when the output moves less."""
    frequency, response = _sweep(frequency, response)
    return -_log_interpolate(frequency, 20 * np.log10(np.abs(response)), at)


def noise_figures(frequency, density, low=1e6, high=1e8):
    """Output noise in nV/sqrt(Hz) at 1, 10 and 100 MHz and the worst from low to high.

    density is in V/sqrt(Hz), as ngspice's onoise_spectrum.
    """
    frequency, density = _sweep(frequency, density)
    if np.any(density.imag != 0) or np.any(density.real < 0):
        raise MeasureError("noise density must be real and not negative")
    density = density.real * 1e9
    inside = (frequency > low) & (frequency < high)
    edges = [_log_interpolate(frequency, density, f) for f in (low, high)]
    return {
        "noise_1m_nv_rthz": _log_interpolate(frequency, density, 1e6),
        "noise_10m_nv_rthz": _log_interpolate(frequency, density, 1e7),
        "noise_100m_nv_rthz": _log_interpolate(frequency, density, 1e8),
        "noise_nv_rthz": float(max(edges + list(density[inside]))),
    }


def sine_ratio(t, drive, response, frequency, start):
    """Complex ratio of response to drive at one frequency, from samples after start.

    Each signal is fitted with an offset, a slope and the sine and cosine over the whole
    periods in the window, so a slow settling drift does not leak into the ratio.
    """
    t, drive = _series(t, drive)
    _, response = _series(t, response)
    periods = int(np.floor((t[-1] - start) * frequency + 1e-6))
    if start < t[0] or periods < 1:
        raise MeasureError("less than one period of the drive in the run")
    inside = (t >= start) & (t <= start + periods / frequency)
    t, drive, response = t[inside], drive[inside], response[inside]
    weight = np.sqrt(np.gradient(t))
    phase = 2 * np.pi * frequency * (t - start)
    basis = np.column_stack([np.ones_like(t), t - start, np.cos(phase), np.sin(phase)]) * weight[:, None]
    phasors = []
    for signal in (drive, response):
        coefficients = np.linalg.lstsq(basis, signal * weight, rcond=None)[0]
        phasors.append(coefficients[3] + 1j * coefficients[2])
    if abs(phasors[0]) < 1e-6:
        raise MeasureError("no sine on the drive")
    return phasors[1] / phasors[0]


def table_at(path, frequency):
    """Complex value of a freq_hz,re,im table at one frequency, interpolated in log f."""
    try:
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[1] != 3 or data.shape[0] < 3:
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected 3")
    sweep, values = _sweep(data[:, 0], data[:, 1] + 1j * data[:, 2])
    return (_log_interpolate(sweep, values.real, frequency)
            + 1j * _log_interpolate(sweep, values.imag, frequency))


def read_complex(path, count):
    """wrdata of `count` complex vectors: frequency, then real and imaginary parts of each."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[1] != 1 + 2 * count or data.shape[0] < 3:
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {1 + 2 * count}")
    frequency = data[:, 0]
    return frequency, [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(count)]


def read_real(path):
    """wrdata of one real vector against frequency, as .noise writes its spectrum."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[1] != 2 or data.shape[0] < 3:
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected 2")
    return data[:, 0], data[:, 1]


def write_csv(path, header, columns):
    rows = np.column_stack(columns)
    np.savetxt(path, rows, delimiter=",", header=header, comments="", fmt="%.9e")


def regulator(ac_file, noise_file, folder):
    """Figures from the AC and noise runs; writes the transfer tables into folder.

    ac_file holds five vectors: vdd_ring with vc driven, vdd_ring with vdd driven, and
    the return side, forward side and return current of the two injection runs.
    """
    frequency, (closed, supply, v_return, v_forward, i_return) = read_complex(ac_file, 5)
    gain = loop_gain(v_return, v_forward, i_return)
    noise_frequency, density = read_real(noise_file)
    margin, crossing = phase_margin(frequency, gain)
    figures = {
        "bw_mhz": bandwidth(frequency, closed) / 1e6,
        "peaking_db": peaking_db(frequency, closed),
        "loop_pm_deg": margin,
        "loop_ugf_mhz": crossing / 1e6,
        "loop_dc_db": float(20 * np.log10(np.abs(gain[0]))),
        "psrr_100k_db": rejection_db(frequency, supply, 1e5),
        "psrr_10m_db": rejection_db(frequency, supply, 1e7),
    }
    figures.update(noise_figures(noise_frequency, density))

    os.makedirs(folder, exist_ok=True)
    write_csv(os.path.join(folder, "vc_to_ring.csv"), "freq_hz,re,im",
              [frequency, closed.real, closed.imag])
    write_csv(os.path.join(folder, "vdd_to_ring.csv"), "freq_hz,re,im",
              [frequency, supply.real, supply.imag])
    write_csv(os.path.join(folder, "loop_gain.csv"), "freq_hz,re,im",
              [frequency, gain.real, gain.imag])
    write_csv(os.path.join(folder, "ring_noise.csv"), "freq_hz,v2_per_hz",
              [noise_frequency, density ** 2])
    return figures


def main(argv):
    usage = ("usage: python3 -m fracn.vreg load FILE MODULATION START"
             " | regulator AC_FILE NOISE_FILE FOLDER | check FILE FREQUENCY START TABLE")
    if len(argv) == 4 and argv[0] == "load":
        # wrdata file with one time column, then ring node, vdd_ring and the supply branch
        try:
            data = np.loadtxt(argv[1], ndmin=2)
        except (OSError, ValueError) as error:
            raise MeasureError(f"{argv[1]}: {error}") from error
        if data.shape[1] != 4:
            raise MeasureError(f"{argv[1]}: {data.shape[1]} columns, expected 4")
        figures = ring_load(*data.T, float(argv[2]), float(argv[3]))
    elif len(argv) == 4 and argv[0] == "regulator":
        figures = regulator(*argv[1:])
    elif len(argv) == 5 and argv[0] == "check":
        # wrdata file of vc and vdd_ring against time, the sine's frequency and start, and
        # the AC table of vdd_ring/vc to compare with
        try:
            data = np.loadtxt(argv[1], ndmin=2)
        except (OSError, ValueError) as error:
            raise MeasureError(f"{argv[1]}: {error}") from error
        if data.shape[1] != 3:
            raise MeasureError(f"{argv[1]}: {data.shape[1]} columns, expected 3")
        frequency = float(argv[2])
        measured = sine_ratio(data[:, 0], data[:, 1], data[:, 2], frequency, float(argv[3]))
        predicted = table_at(argv[4], frequency)
        figures = {
            "check_gain_pct": float(100 * (abs(measured) / abs(predicted) - 1)),
            "check_phase_deg": float(np.degrees(np.angle(measured / predicted))),
        }
    else:
        raise SystemExit(usage)
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")


if __name__ == "__main__":
    main(sys.argv[1:])
