"""Laws of the real-number model fitted to block simulations, and reading their results."""

import re

import numpy as np

import measure

REFERENCE_TEMP = 27.0
REFERENCE_VDD = 1.8
LAW_TERMS = ("t1", "t2", "v1", "tv")


# BENCH FILES

def instance_values(text, pattern, key):
    """Value of parameter key on every instance line whose name matches pattern.

    A value {name} is taken from the default of name on a .subckt line of text.
    """
    defaults = {}
    for line in text.splitlines():
        fields = line.split(";")[0].split()
        if fields and fields[0].lower() == ".subckt":
            for field in fields[2:]:
                name, _, value = field.partition("=")
                if value:
                    defaults[name.lower()] = value
    values = {}
    for line in text.splitlines():
        fields = line.split(";")[0].split()
        if not fields or not re.fullmatch(pattern, fields[0], re.I):
            continue
        for field in fields[1:]:
            name, _, value = field.partition("=")
            if name.lower() == key and value:
                reference = re.fullmatch(r"\{(\w+)\}", value)
                if reference:
                    value = defaults.get(reference.group(1).lower(), value)
                values[fields[0]] = value
    return values


def wire_loads(text):
    """Estimated wire capacitance on each net of the assembled front end (Cw_NET NET vss C)."""
    loads = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 4 and re.fullmatch(r"Cw_\w+", fields[0]):
            loads[fields[1]] = fields[3]
    return loads


def read_complex(text, names):
    """Complex values printed as NAME_re and NAME_im lines."""
    parts = measure.read_figures(text, [f"{name}_{part}" for name in names for part in ("re", "im")])
    return {name: complex(parts[f"{name}_re"], parts[f"{name}_im"]) for name in names}


# LAWS

def law_value(coefficients, temp, vdd, relative=True):
    """p0*(1 + t1*dT + t2*dT^2 + v1*dV + tv*dT*dV), as the model computes it.

    With relative false the terms are added to p0 in its own unit.
    """
    dt = temp - REFERENCE_TEMP
    dv = vdd - REFERENCE_VDD
    c = coefficients
    terms = c["t1"] * dt + c["t2"] * dt * dt + c["v1"] * dv + c["tv"] * dt * dv
    return c["p0"] * (1 + terms) if relative else c["p0"] + terms


def fit_law(points, relative=True):
    """Least-squares law through (temp, vdd, value) points.

    Needs three temperatures and two supplies at least. A relative law is
    written about its value at 27 C and 1.8 V, so its value must keep one sign.
    """
    temps = {temp for temp, _, _ in points}
    supplies = {vdd for _, vdd, _ in points}
    if len(temps) < 3 or len(supplies) < 2 or len(points) < 5:
        raise measure.MeasureError("a law needs three temperatures and two supplies")
    data = np.array(points, dtype=float)
    if not np.all(np.isfinite(data)):
        raise measure.MeasureError("a block simulation gave a value that is not finite")
    dt = data[:, 0] - REFERENCE_TEMP
    dv = data[:, 1] - REFERENCE_VDD
    basis = np.column_stack([np.ones_like(dt), dt, dt * dt, dv, dt * dv])
    solution, *_ = np.linalg.lstsq(basis, data[:, 2], rcond=None)
    if not relative:
        return {"p0": float(solution[0]), **{term: float(value) for term, value in zip(LAW_TERMS, solution[1:])}}
    if solution[0] == 0 or np.any(np.sign(data[:, 2]) != np.sign(solution[0])):
        raise measure.MeasureError("a relative law's value changes sign over the range")
    coefficients = {"p0": float(solution[0])}
    coefficients.update({term: float(value / solution[0]) for term, value in zip(LAW_TERMS, solution[1:])})
    return coefficients


def worst_law_error(coefficients, points, relative=True):
    """Largest distance of the points from their law: relative, or in the value's unit."""
    if relative:
        return max(abs(law_value(coefficients, temp, vdd) / value - 1) for temp, vdd, value in points)
    return max(abs(law_value(coefficients, temp, vdd, False) - value) for temp, vdd, value in points)


def constant(values):
    """Mean of a quantity that the model holds constant, and its largest relative distance from it."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise measure.MeasureError("a constant needs positive finite values")
    mean = float(values.mean())
    return mean, float(np.max(np.abs(values / mean - 1)))


# TRIM LEGS

def fixed_share(current_code0, current_code31):
    """Share of the signal current at code 0, from the load current at codes 0 and 31.

    Code 31 puts every leg on the load, so its current is the whole; the binary
    law then gives the 31 units the rest in equal steps.
    """
    if current_code31 <= 0 or current_code0 <= 0 or current_code0 >= current_code31:
        raise measure.MeasureError("the load current must rise from code 0 to code 31")
    return current_code0 / current_code31


# FIGURES

def worst_error(model_db, transistor_db):
    """Largest absolute gain difference over matching codes."""
    if not model_db or set(model_db) != set(transistor_db):
        raise measure.MeasureError("model and transistor gains must cover the same codes")
    return max(abs(model_db[code] - transistor_db[code]) for code in model_db)
