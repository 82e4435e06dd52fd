# ============================================================================
# noise.py                 integrated input-referred noise
# ============================================================================

import numpy

BAND = (20.0, 20e3)


class NoiseError(ValueError):
    """The spectrum cannot give the band's noise."""


def integrated_rms(frequency, density, band=BAND):
    """RMS over the band of a noise density in V/sqrt(Hz), integrated in power."""
    frequency = numpy.asarray(frequency, dtype=float).real
    density = numpy.abs(numpy.asarray(density))
    if frequency.shape != density.shape or frequency.size < 2 or not numpy.all(numpy.isfinite(density)):
        raise NoiseError("spectrum is empty, ragged or not finite")
    if numpy.any(numpy.diff(frequency) <= 0):
        raise NoiseError("frequencies do not rise")
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise NoiseError(f"spectrum {frequency[0]:g} to {frequency[-1]:g} Hz does not span {low:g} to {high:g} Hz")

    # power density is integrated on a log grid, where 1/f noise is smooth
    grid = numpy.logspace(numpy.log10(low), numpy.log10(high), 2001)
    power = numpy.exp(numpy.interp(numpy.log(grid), numpy.log(frequency), numpy.log(density ** 2 + 1e-300)))
    return float(numpy.sqrt(numpy.trapezoid(power, grid)))


# ----------------------------------------------------------------------------
# Contributors
# ----------------------------------------------------------------------------

OUTPUT_PREFIX = "onoise_"
OUTPUT_TOTAL = "onoise_spectrum"
INPUT_TOTAL = "inoise_spectrum"
# a device's own total agrees with the analysis total to this fraction
RSS_TOLERANCE = 0.01


def read_raw(path):
    """Vector names and a points-by-vectors array from an ASCII raw file."""
    lines = open(path).read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        stop = lines.index("Values:")
    except (StopIteration, ValueError) as error:
        raise NoiseError(f"{path}: not an ASCII raw file") from error
    names = [line.split("\t")[2] if line.count("\t") >= 2 else "" for line in lines[start:stop]]
    if len(names) != count or "" in names:
        raise NoiseError(f"{path}: {len(names)} vector names for {count} vectors")
    try:
        values = numpy.array([float(token) for line in lines[stop + 1:] for token in line.split()])
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from error
    if values.size != points * (count + 1):
        raise NoiseError(f"{path}: {values.size} numbers for {points} points of {count} vectors")
    values = values.reshape(points, count + 1)
    if not numpy.array_equal(values[:, 0], numpy.arange(points)):
        raise NoiseError(f"{path}: points are not numbered in order")
    return names, values[:, 1:]


# a node that moves at most this over the settling window has settled
SETTLED_SWING = 0.01


def settle_window(path, window=None):
    """Node names, their last values, and their time-weighted means and peak-to-peak swings over a window.

    window is (start, stop) in seconds, within the raw file's points; None
    takes all of them. Only node voltages count; names with '#' are the
    models' internal nodes, which a nodeset cannot name.
    """
    names, values = read_raw(path)
    if "time" not in names:
        raise NoiseError(f"{path}: no time vector")
    time = values[:, names.index("time")]
    nodes = [index for index, name in enumerate(names) if name.startswith("v(") and "#" not in name]
    if not nodes:
        raise NoiseError(f"{path}: no node voltages")
    columns = values[:, nodes]
    broken = [names[index] for index, column in zip(nodes, columns.T) if not numpy.all(numpy.isfinite(column))]
    if broken:
        raise NoiseError(f"{path}: {', '.join(broken[:3])} not finite")
    start, stop = (time[0], time[-1]) if window is None else window
    inside = (time >= start * (1 - 1e-9)) & (time <= stop * (1 + 1e-9))
    if inside.sum() < 2 or not time[inside][-1] > time[inside][0]:
        raise NoiseError(f"{path}: fewer than two points in time from {start:g} to {stop:g} s")
    span = columns[inside]
    mean = numpy.trapezoid(span, time[inside], axis=0) / (time[inside][-1] - time[inside][0])
    swing = span.max(axis=0) - span.min(axis=0)
    return [names[index] for index in nodes], columns[-1], mean, swing


def seed_lines(settled):
    """.nodeset lines from what settle_window returned.

    A node that settled within the window is seeded at its last value. One
    that still rings or oscillates there is seeded at its time-weighted mean
    over the window, the centre of its swing, where its operating point
    lies, rather than at one extreme of it.
    """
    names, last, mean, swing = settled
    seeds = numpy.where(swing <= SETTLED_SWING, last, mean)
    return [f".nodeset {name}={value:.9g}" for name, value in zip(names, seeds)]


def widest(settled):
    """The node with the largest peak-to-peak swing in what settle_window returned, and that swing in volts."""
    names, _, _, swing = settled
    index = int(numpy.argmax(swing))
    return names[index], float(swing[index])


def device_names(names):
    """Output vectors that total one device, i.e. those that have per-source children."""
    devices = [name for name in names if name.startswith(OUTPUT_PREFIX) and name != OUTPUT_TOTAL]
    return [name for name in dict.fromkeys(devices) if any(other.startswith(name + "_") for other in devices)]


def readable(name):
    """The instance path of a device vector, without the model's own element."""
    path = name[len(OUTPUT_PREFIX):] if name.startswith(OUTPUT_PREFIX) else name
    parts = path.split(".")
    if len(parts) > 2 and len(parts[0]) == 1:
        parts = parts[1:-1]
    return ".".join(parts)


def contributors(frequency, input_density, output_density, devices, band=BAND):
    """Every device's input-referred share over the band, largest first.

    devices maps a name to its output noise density. The input-referred
    density of a device is its output density over the gain that the total
    spectra imply, and the shares must add in power to the band total.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    input_density = numpy.abs(numpy.asarray(input_density, dtype=float))
    output_density = numpy.abs(numpy.asarray(output_density, dtype=float))
    if not devices:
        raise NoiseError("no device densities")
    if input_density.shape != frequency.shape or output_density.shape != frequency.shape:
        raise NoiseError("total spectra do not match the frequencies")
    if not numpy.all(output_density > 0):
        raise NoiseError("the output spectrum is not positive")
    gain = input_density / output_density
    shares = {}
    for name, density in devices.items():
        density = numpy.asarray(density, dtype=float)
        if density.shape != frequency.shape:
            raise NoiseError(f"{name}: density does not match the frequencies")
        shares[name] = integrated_rms(frequency, density * gain, band)
    total = integrated_rms(frequency, input_density, band)
    summed = numpy.sqrt(sum(share ** 2 for share in shares.values()))
    if abs(summed / total - 1) > RSS_TOLERANCE:
        raise NoiseError(f"device shares add to {summed:.4g} V against a total of {total:.4g} V")
    return sorted(shares.items(), key=lambda item: item[1], reverse=True)


def raw_contributors(path, band=BAND):
    """Band total and device shares, largest first, from the raw file of a .noise run."""
    names, values = read_raw(path)
    columns = dict(zip(names, values.T))
    missing = [name for name in ("frequency", INPUT_TOTAL, OUTPUT_TOTAL) if name not in columns]
    if missing:
        raise NoiseError(f"{path}: missing {', '.join(missing)}")
    devices = {readable(name): columns[name] for name in device_names(names)}
    frequency = columns["frequency"]
    total = integrated_rms(frequency, columns[INPUT_TOTAL], band)
    return total, contributors(frequency, columns[INPUT_TOTAL], columns[OUTPUT_TOTAL], devices, band)
