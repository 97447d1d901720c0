"""Figures computed from ngspice output for the didztc benches."""

import math
import re

import numpy as np

BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0


class MeasureError(ValueError):
    """Raised when the data cannot give the figure asked for."""


# INPUT FILES

def read_columns(path, names):
    """Read an ngspice wrdata file whose columns alternate x and value.

    names lists the vectors in the order they were written. Returns x and a
    dict of value arrays. Complex vectors are written as real and imaginary
    columns and come back complex when listed as 'name:complex'.
    """
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    widths = [3 if name.endswith(":complex") else 2 for name in names]
    if raw.shape[0] < 2 or raw.shape[1] != sum(widths):
        raise MeasureError(f"{path}: {raw.shape[1]} columns for {len(names)} vectors")
    values = {}
    column = 0
    for name, width in zip(names, widths):
        if width == 3:
            values[name.split(":")[0]] = raw[:, column + 1] + 1j * raw[:, column + 2]
        else:
            values[name] = raw[:, column + 1]
        column += width
    return raw[:, 0], values


def read_figures(text, names):
    """Pick 'name = value' lines out of an ngspice log; every name must be there."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([\w@.\[\]]+)\s*=\s*(\S*)", line)
        if not match or match.group(1).lower() not in names:
            continue
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError as error:
            raise MeasureError(f"garbled value in '{line.strip()}'") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("missing from the log: " + ", ".join(missing))
    return found


# EVENTS

def levels_at_rising_edges(time, edge, threshold, signals):
    """Value of each signal where edge first rises through threshold, edge by edge.

    Returns one dict a rising edge, in time order, with 'time' and one entry a
    signal, each interpolated at the crossing.
    """
    time = np.asarray(time, dtype=float)
    edge = np.asarray(edge, dtype=float)
    if time.size < 2 or edge.size != time.size or any(np.size(v) != time.size for v in signals.values()):
        raise MeasureError("edge and signals must be sampled on the same time points")
    above = edge > threshold
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    events = []
    for k in rising:
        fraction = (threshold - edge[k]) / (edge[k + 1] - edge[k])
        event = {"time": float(time[k] + fraction * (time[k + 1] - time[k]))}
        for name, value in signals.items():
            value = np.asarray(value, dtype=float)
            event[name] = float(value[k] + fraction * (value[k + 1] - value[k]))
        events.append(event)
    return events


# TONES

def tone_amplitude(time, value, frequency, start, stop):
    """Peak amplitude of one tone in a window, by least squares on the samples.

    The fit holds a cosine, a sine, an offset and a slope, so a slow drift of
    the operating point does not read as signal.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    periods = (stop - start) * frequency
    if periods < 2 or time[0] > start or time[-1] < stop:
        raise MeasureError("the window is shorter than two periods or outside the data")
    if np.count_nonzero(inside) < 8 * periods:
        raise MeasureError("fewer than eight samples a period in the window")
    t = time[inside]
    w = 2 * math.pi * frequency
    basis = np.column_stack([np.cos(w * t), np.sin(w * t), np.ones_like(t), t - t.mean()])
    coefficients, *_ = np.linalg.lstsq(basis, value[inside], rcond=None)
    return float(math.hypot(coefficients[0], coefficients[1]))


def gain_db(output_amplitude, source_amplitude):
    """Voltage gain referred to half the open-circuit source voltage."""
    if output_amplitude <= 0 or source_amplitude <= 0:
        raise MeasureError("amplitudes must be positive")
    return 20 * math.log10(output_amplitude / (source_amplitude / 2))


def source_amplitude(power_dbm, resistance=50.0):
    """Open-circuit peak voltage of a source that makes power_dbm available."""
    power = 1e-3 * 10 ** (power_dbm / 10)
    return 2 * math.sqrt(2 * resistance * power)


# COMPRESSION

def input_compression_dbm(power_dbm, gains_db):
    """Input 1 dB compression point from gain at rising input power.

    The gain at the lowest power is the small-signal gain. The point is
    interpolated between the two steps around the 1 dB drop.
    """
    power = np.asarray(power_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if power.size < 3 or power.size != gains.size or np.any(np.diff(power) <= 0):
        raise MeasureError("need three or more steps of rising power")
    drop = gains[0] - gains
    over = np.nonzero(drop >= 1.0)[0]
    if over.size == 0:
        raise MeasureError("the gain never fell by 1 dB over the sweep")
    k = over[0]
    fraction = (1.0 - drop[k - 1]) / (drop[k] - drop[k - 1])
    return float(power[k - 1] + fraction * (power[k] - power[k - 1]))


# NOISE AND S-PARAMETERS

def noise_figure_db(added_input_noise, source_resistance=50.0):
    """NF from the noise density (V/rtHz) that the circuit adds at a noiseless source.

    The source is taken at T0 = 290 K, as the definition of noise figure asks,
    whatever the temperature of the circuit.
    """
    if added_input_noise < 0 or source_resistance <= 0:
        raise MeasureError("noise and source resistance must be positive")
    source = 4 * BOLTZMANN * T0_KELVIN * source_resistance
    return 10 * math.log10(1 + added_input_noise ** 2 / source)


def worst_in_band_db(frequency, reflection, low, high):
    """Largest |S| in dB over [low, high]."""
    frequency = np.asarray(frequency, dtype=float)
    band = (frequency >= low) & (frequency <= high)
    if frequency.min() > low or frequency.max() < high or np.count_nonzero(band) < 2:
        raise MeasureError("the sweep does not cover the band")
    return float(20 * np.log10(np.abs(np.asarray(reflection)[band])).max())


def stability_mu(s11, s12, s21, s22):
    """Edwards-Sinsky mu factor of a two-port at each frequency."""
    s11, s12, s21, s22 = (np.asarray(s, dtype=complex) for s in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def window_db(gains_linear):
    """Lowest and highest of linear gains, in dB."""
    gains = np.asarray(gains_linear, dtype=float)
    if gains.size == 0 or np.any(gains <= 0):
        raise MeasureError("need one or more positive gains")
    return 20 * math.log10(gains.min()), 20 * math.log10(gains.max())


def temperature_coefficient_ppm(gains_linear, span_celsius):
    """(max - min) / (mean * span), in ppm per degree."""
    gains = np.asarray(gains_linear, dtype=float)
    if gains.size < 2 or span_celsius <= 0 or np.any(gains <= 0):
        raise MeasureError("need two or more positive gains and a positive span")
    return float((gains.max() - gains.min()) / (gains.mean() * span_celsius) * 1e6)
