"""RF figures from Touchstone files and ngspice noise summaries."""

import math
import re
from pathlib import Path

import numpy as np

T0 = 290.0


BOLTZMANN = 1.380649e-23
T0 = 290.0


class MeasurementError(Exception):
    pass


def read_touchstone(path):
    """Two-port network from a Touchstone file, refusing anything incomplete."""
    import skrf

    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"{path}: unreadable Touchstone ({error})") from error
    if network.nports != 2 or len(network.f) == 0:
        raise MeasurementError(f"{path}: expected a two-port with data")
    if not np.all(np.isfinite(network.s)):
        raise MeasurementError(f"{path}: non-finite S-parameters")
    return network


def _check_inside(frequencies, frequency):
    low, high = np.min(frequencies), np.max(frequencies)
    if not low * (1 - 1e-9) <= frequency <= high * (1 + 1e-9):
        raise MeasurementError(f"{frequency:g} Hz is outside the sweep")


def _band(frequencies, start, stop):
    pick = (frequencies >= start * (1 - 1e-9)) & (frequencies <= stop * (1 + 1e-9))
    if not np.any(pick):
        raise MeasurementError(f"no point between {start:g} and {stop:g} Hz")
    return pick


def db20(values):
    return 20 * np.log10(np.abs(values))


def interpolate_db(frequencies, values, frequency):
    """|S| in dB at one frequency, linear between the two nearest points."""
    _check_inside(frequencies, frequency)
    order = np.argsort(frequencies)
    return float(np.interp(frequency, frequencies[order], db20(values)[order]))


def s21_db(frequencies, s, frequency):
    return interpolate_db(frequencies, s[:, 1, 0], frequency)


def worst_s11_db(frequencies, s, start, stop):
    """Largest |S11| in dB over a band (the worst match)."""
    return float(np.max(db20(s[_band(frequencies, start, stop), 0, 0])))


def worst_s22_db(frequencies, s, start, stop):
    """Largest |S22| in dB over a band."""
    return float(np.max(db20(s[_band(frequencies, start, stop), 1, 1])))


def rollett_k(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore"):
        k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (
            2 * np.abs(s12 * s21))
    return k


def least_k(frequencies, s, start, stop):
    """Smallest Rollett K over a band (the least stable point)."""
    k = rollett_k(s)[_band(frequencies, start, stop)]
    if np.any(np.isnan(k)):
        raise MeasurementError("Rollett K is undefined")
    return float(np.min(k))


def noise_figure_db(total, source):
    """NF from output noise: all sources against the 290 K source resistor alone."""
    if not (math.isfinite(total) and math.isfinite(source)) or source <= 0 or total <= 0:
        raise MeasurementError(f"bad noise powers: total {total}, source {source}")
    if total < source * (1 - 1e-9):
        raise MeasurementError("total noise below the source's own noise")
    return 10 * math.log10(total / source)


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_noise_table(path):
    """Output noise power of each source, from the 'name = value' lines of ngspice's print."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    table = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s*(\S.*?)\s+=\s+({NUMBER})\s*", line)
        if not match:
            raise MeasurementError(f"{path}: unreadable line {line!r}")
        table[match.group(1)] = float(match.group(2))
    if "onoise_total" not in table:
        raise MeasurementError(f"{path}: no onoise_total")
    return table


def read_nf_curve(path, source_ohms=50.0):
    """NF over frequency from an input-referred density with a noiseless source.

    The file holds ngspice's wrdata of inoise_spectrum (V^2/Hz with sqrnoise),
    a header line and two columns.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        with open(path) as stream:
            names = stream.readline().split()
            data = np.loadtxt(stream, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error
    if names != ["frequency", "inoise_spectrum"] or data.shape[1] != 2 or len(data) < 2:
        raise MeasurementError(f"{path}: expected frequency and inoise_spectrum columns")
    frequency, density = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(data)) and np.all(density >= 0) and np.all(np.diff(frequency) > 0)):
        raise MeasurementError(f"{path}: bad frequencies or densities")
    source = 4 * BOLTZMANN * T0 * source_ohms
    return frequency, 10 * np.log10(1 + density / source)


def device_totals(table, prefix="onoise_total_"):
    """Each device's output noise as the sum of the parts that ngspice lists beneath it.

    The entry that ngspice gives an OSDI device itself (r3_cmc, PSP) under its bare
    name does not hold its output noise, so the parts are summed instead. A device
    without parts keeps its own entry.
    """
    devices = {key[len(prefix):]: value for key, value in table.items()
               if key.startswith(prefix)}

    # Look up each name's heads (its text before a '_' or ' ') instead of testing
    # every pair of names, which took minutes on the 37,000 sources of an rc netlist.
    heads = {}
    for name in devices:
        heads[name] = [name[:i] for i, character in enumerate(name)
                       if character in "_ " and name[:i] in devices]
    parts = {name: [] for name, found in heads.items() if not found}
    for name, found in heads.items():
        for head in found:
            if head in parts:
                parts[head].append(devices[name])
    totals = {parent: sum(values) if values else devices[parent] for parent, values in parts.items()}
    total = table["onoise_total"]
    summed = sum(totals.values())
    if total <= 0 or abs(summed - total) > 0.01 * total:
        raise MeasurementError(f"device noise sums to {summed:g}, total is {total:g}")
    return totals


def group_noise(totals, groups):
    """Sum device totals by the first pattern that each name matches, 'others' last."""
    sums = {name: 0.0 for name, _ in groups}
    sums["others"] = 0.0
    for device, value in totals.items():
        for name, pattern in groups:
            if re.search(pattern, device):
                sums[name] += value
                break
        else:
            sums["others"] += value
    return sums
