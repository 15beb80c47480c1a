# ==============================================================================
# measure.py  waveform figures of the converter benches
# ==============================================================================

import math
import re
import struct

import numpy as np


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, written with 'set wr_singlescale'."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != len(names) + 1:
        raise MeasureError(f"{path}: expected {len(names) + 1} columns and rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not numbers")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, index + 1]
    return columns


def read_raw(path):
    """Vectors of an ngspice raw file, binary or ASCII, real data only."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error

    header = {}
    names = []
    position = 0
    binary = None
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: header ends early")
        line = blob[position:end].decode("latin-1")
        position = end + 1
        if line.startswith("Binary:"):
            binary = True
            break
        if line.startswith("Values:"):
            binary = False
            break
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "0"))
            for _ in range(count):
                end = blob.find(b"\n", position)
                fields = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise MeasureError(f"{path}: garbled variable line")
                names.append(fields[1].lower())
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()

    if "complex" in header.get("flags", ""):
        raise MeasureError(f"{path}: complex data")
    count = len(names)
    points = int(header.get("no. points", "0"))
    if count == 0 or points == 0:
        raise MeasureError(f"{path}: no data")

    if binary:
        needed = 8 * count * points
        if len(blob) - position < needed:
            raise MeasureError(f"{path}: data cut short")
        values = np.frombuffer(blob, dtype="<f8", count=count * points, offset=position)
        values = values.reshape(points, count)
    else:
        tokens = blob[position:].decode("latin-1").split()
        numbers = []
        for token in tokens:
            if "\t" in token:
                continue
            numbers.append(token)
        flat = []
        index = 0
        try:
            for _ in range(points):
                index += 1  # point number
                flat.extend(float(numbers[index + k]) for k in range(count))
                index += count
        except (IndexError, ValueError) as error:
            raise MeasureError(f"{path}: garbled values") from error
        values = np.array(flat).reshape(points, count)

    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: values that are not numbers")
    return {name: values[:, index] for index, name in enumerate(names)}


def figure(name, value, digits=4):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} has no finite value")
    return f"{name} = {value:.{digits}g}"


# ------------------------------------------------------------------------------
# Clock and packet average
# ------------------------------------------------------------------------------

def rising_edges(time, signal, level):
    """Times where signal crosses level going up, interpolated."""
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window_mean(time, signal, start, stop):
    """Time average of a sampled signal over [start, stop], trapezoidal."""
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return np.trapezoid(values, grid) / (stop - start)


def packet_average(time, signal, edges, per_packet=4):
    """Mean of signal over each run of per_packet clock periods, sliding by one edge."""
    if len(edges) < per_packet + 1:
        raise MeasureError(f"only {len(edges)} clock edges, fewer than a packet")
    centres = []
    means = []
    for index in range(len(edges) - per_packet):
        start, stop = edges[index], edges[index + per_packet]
        centres.append(0.5 * (start + stop))
        means.append(window_mean(time, signal, start, stop))
    return np.array(centres), np.array(means)


# ------------------------------------------------------------------------------
# Load-step figures
# ------------------------------------------------------------------------------

def droop(time, signal, t_step, before):
    """Largest fall of the instantaneous signal below its level before the step."""
    after = time >= t_step
    if not np.any(after):
        raise MeasureError("no samples after the step")
    return before - float(np.min(signal[after]))


def settle_time(centres, means, t_step, final, band):
    """Time after the step at which the averaged signal last enters final +- band."""
    after = centres >= t_step
    if not np.any(after):
        raise MeasureError("no packet averages after the step")
    centres, means = centres[after], means[after]
    outside = np.abs(means - final) > band
    if outside[-1]:
        raise MeasureError("the averaged output is outside the band at the end of the record")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(centres[last + 1] - t_step)


def ripple(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no samples in the ripple window")
    return float(np.max(signal[inside]) - np.min(signal[inside]))


def drift(centres, means, start, stop):
    """Change of the averaged signal from the first to the last third of [start, stop]."""
    inside = (centres >= start) & (centres <= stop)
    if np.count_nonzero(inside) < 6:
        raise MeasureError("too few packets to judge drift")
    values = means[inside]
    third = len(values) // 3
    return float(np.mean(values[-third:]) - np.mean(values[:third]))


# ------------------------------------------------------------------------------
# Device stress
# ------------------------------------------------------------------------------

KIT_MOS = {
    "sg13_lv_nmos": "lv",
    "sg13_lv_pmos": "lv",
    "sg13_hv_nmos": "hv",
    "sg13_hv_pmos": "hv",
}
KIT_POLARITY = {
    "sg13_lv_nmos": "n",
    "sg13_lv_pmos": "p",
    "sg13_hv_nmos": "n",
    "sg13_hv_pmos": "p",
}


def read_subcircuits(texts):
    """Subcircuit definitions from SPICE texts: name -> (ports, element lines)."""
    cells = {}
    for text in texts:
        lines = []
        for raw in text.splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        current = None
        for line in lines:
            stripped = line.split(";")[0].strip()
            if not stripped or stripped.startswith("*"):
                continue
            words = stripped.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                ports = [w.lower() for w in words[2:] if "=" not in w]
                current = (words[1].lower(), ports, [])
            elif keyword == ".ends":
                if current is None:
                    raise MeasureError(".ends without .subckt")
                cells[current[0]] = (current[1], current[2])
                current = None
            elif current is not None and keyword[0] == "x":
                current[2].append(stripped)
    return cells


def flatten_devices(cells, top, top_nodes, path="", polarity=None):
    """Kit MOS devices under a cell: (path, flavour, drain, gate, source, bulk) with global node names.

    A dict given as polarity receives "n" or "p" for each device path.
    """
    if top not in cells:
        raise MeasureError(f"subcircuit {top} is not defined")
    ports, elements = cells[top]
    if len(ports) != len(top_nodes):
        raise MeasureError(f"{top} has {len(ports)} ports, called with {len(top_nodes)}")
    mapping = dict(zip(ports, top_nodes))
    devices = []
    for line in elements:
        words = [w for w in re.split(r"\s+", line) if w]
        name = words[0].lower()
        nodes_and_model = [w.lower() for w in words[1:] if "=" not in w]
        model = nodes_and_model[-1]
        nodes = nodes_and_model[:-1]
        local = [mapping[n] if n in mapping else (n if n == "0" else f"{path}{n}") for n in nodes]
        if model in KIT_MOS:
            if len(local) != 4:
                raise MeasureError(f"{path}{name}: a MOS needs four nodes")
            devices.append((f"{path}{name}", KIT_MOS[model], *local))
            if polarity is not None:
                polarity[f"{path}{name}"] = KIT_POLARITY[model]
        elif model in cells:
            devices.extend(flatten_devices(cells, model, local, f"{path}{name}.", polarity))
    return devices


def device_peaks(devices, waves):
    """Largest |Vgs|, |Vgd|, |Vgb|, |Vds| of each device over the waves: name -> (flavour, volts)."""
    peaks = {}
    for name, flavour, drain, gate, source, bulk in devices:
        try:
            vd, vg, vs, vb = (waves[node] if node != "0" else 0.0 for node in (drain, gate, source, bulk))
        except KeyError as error:
            raise MeasureError(f"{name}: node {error} was not saved") from error
        worst = 0.0
        for a, b in ((vg, vs), (vg, vd), (vg, vb), (vd, vs)):
            worst = max(worst, float(np.max(np.abs(np.asarray(a) - np.asarray(b)))))
        peaks[name] = (flavour, worst)
    return peaks


def worst_by_flavour(peaks):
    """Worst device and its peak for each of 'hv' and 'lv'."""
    worst = {}
    for name, (flavour, volts) in peaks.items():
        if flavour not in worst or volts > worst[flavour][1]:
            worst[flavour] = (name, volts)
    for flavour in ("hv", "lv"):
        if flavour not in worst:
            raise MeasureError(f"no {flavour} device found")
    return worst
