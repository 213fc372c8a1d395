import re
from pathlib import Path

import numpy as np

from .checks import band_mask, frequency_axis, positive_scalar, real_array, real_scalar, same_length
from .errors import InputError
from .ngspice import read_lines

BOLTZMANN = 1.380649e-23


def noise_factor(vn_in, r_source, t0=290.0):
    """Noise factor from ngspice's input-referred noise density.

    vn_in is the .noise input-referred density (V/sqrt(Hz)) at the source EMF,
    simulated with the source resistor made noiseless, so it holds the
    amplifier's own noise only.
    """
    scalar = np.ndim(vn_in) == 0
    density = real_array("vn_in", np.atleast_1d(vn_in))
    if np.any(density < 0.0):
        raise InputError("vn_in: a noise density cannot be negative")
    r_source = positive_scalar("r_source", r_source)
    t0 = positive_scalar("t0", t0)
    factor = 1.0 + density**2 / (4.0 * BOLTZMANN * t0 * r_source)
    return float(factor[0]) if scalar else factor


def noise_figure_db(vn_in, r_source, t0=290.0):
    return 10.0 * np.log10(noise_factor(vn_in, r_source, t0))


def band_max_nf_db(freq, vn_in, r_source, f_lo, f_hi, t0=290.0):
    freq = frequency_axis(freq)
    density = real_array("vn_in", vn_in)
    same_length(freq=freq, vn_in=density)
    mask = band_mask(freq, f_lo, f_hi)
    return float(np.max(noise_figure_db(density[mask], r_source, t0)))


def _raw_header(lines, path):
    fields = {}
    for number, line in enumerate(lines):
        if line.strip() == "Variables:":
            return fields, number + 1
        key, colon, value = line.partition(":")
        if not colon:
            raise InputError(f"{path}:{number + 1}: not a header line: {line!r}")
        fields[key.strip()] = value.strip()
    raise InputError(f"{path}: no 'Variables:' line")


def _raw_count(fields, key, path):
    try:
        count = int(fields[key])
    except KeyError:
        raise InputError(f"{path}: no '{key}' line") from None
    except ValueError:
        raise InputError(f"{path}: '{key}' is not a number: {fields[key]!r}") from None
    if count < 1:
        raise InputError(f"{path}: '{key}' is {count}")
    return count


def _raw_names(lines, start, count, path):
    names = []
    for index in range(count):
        number = start + index
        parts = lines[number].split("\t") if number < len(lines) else []
        # names may hold spaces (the kit's rppd sources), so only tabs separate fields
        if len(parts) < 4 or parts[0].strip() or parts[1].strip() != str(index):
            raise InputError(f"{path}:{number + 1}: variable {index} expected, got {lines[number:number + 1]!r}")
        names.append(parts[2])
    return names


def _raw_values(lines, start, count, points, path):
    if start >= len(lines) or lines[start].strip() != "Values:":
        raise InputError(f"{path}:{start + 1}: 'Values:' expected")
    rows = [line for line in lines[start + 1:] if line.strip()]
    if len(rows) != count * points:
        raise InputError(f"{path}: {len(rows)} values, {count} variables at {points} points need {count * points}")
    data = np.empty((points, count))
    for point in range(points):
        block = rows[point * count:(point + 1) * count]
        first = block[0].split()
        if len(first) != 2 or first[0] != str(point):
            raise InputError(f"{path}: point {point} does not start with its index: {block[0]!r}")
        fields = [first[1]] + [row.strip() for row in block[1:]]
        try:
            data[point] = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path}: non-numeric value at point {point}") from None
    if not np.all(np.isfinite(data)):
        raise InputError(f"{path}: NaN or inf in the data")
    return data


def read_noise_raw(path):
    """Noise densities from the ASCII rawfile that `write` makes of ngspice's noise1 plot.

    The result maps each vector name to its density over frequency, with the
    scale under 'frequency'. PSP names two sources of one device alike (both
    flicker terms), so vectors written under one name are merged by power.
    """
    path = Path(path)
    lines = read_lines(path)
    if not lines:
        raise InputError(f"{path}: empty file")

    fields, start = _raw_header(lines, path)
    if fields.get("Flags", "").split() != ["real"]:
        raise InputError(f"{path}: flags {fields.get('Flags')!r}, a real noise plot expected")
    count = _raw_count(fields, "No. Variables", path)
    points = _raw_count(fields, "No. Points", path)
    names = _raw_names(lines, start, count, path)
    data = _raw_values(lines, start + count, count, points, path)

    if names[0] != "frequency":
        raise InputError(f"{path}: scale '{names[0]}', 'frequency' expected")
    vectors = {"frequency": frequency_axis(data[:, 0])}
    for column, name in enumerate(names[1:], start=1):
        values = data[:, column]
        if np.any(values < 0.0):
            raise InputError(f"{path}: '{name}' has a negative noise density")
        if name not in vectors:
            vectors[name] = values
        elif name.startswith("onoise_") and name != "onoise_spectrum":
            vectors[name] = np.sqrt(vectors[name] ** 2 + values**2)
        else:
            raise InputError(f"{path}: vector '{name}' appears more than once")
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in vectors:
            raise InputError(f"{path}: no '{name}'")
    return vectors


def _noise_vector(vectors, name):
    if not isinstance(vectors, dict):
        raise InputError("noise vectors: not a mapping of names to densities")
    if name not in vectors:
        raise InputError(f"noise vectors: no '{name}'")
    return real_array(name, vectors[name])


def _output_power(vectors):
    total = _noise_vector(vectors, "onoise_spectrum") ** 2
    if np.any(total <= 0.0):
        raise InputError("onoise_spectrum: no output noise")
    return total


def device_noise_powers(vectors, rel_tol=1e-6):
    """Output noise power density (V^2/Hz) of each device, keyed by its ngspice name.

    A device's own vector is onoise_<device>, and its sources are
    onoise_<device>_<source>. The devices must add up to onoise_spectrum.
    """
    total = _output_power(vectors)
    candidates = {name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
    powers = {}
    for name in sorted(candidates):
        if any(name[:cut] in candidates for cut in range(len(name)) if name[cut] == "_"):
            continue
        density = _noise_vector(vectors, name)
        if len(density) != len(total):
            raise InputError(f"{name}: {len(density)} points, onoise_spectrum has {len(total)}")
        powers[name[len("onoise_"):]] = density**2
    if not powers:
        raise InputError("noise vectors: no device vectors (the .noise line needs its points-per-summary field)")
    covered = sum(powers.values()) / total
    if np.any(np.abs(covered - 1.0) > rel_tol):
        raise InputError(
            f"the devices hold {np.min(covered):.6g} to {np.max(covered):.6g} of the output noise power"
        )
    return powers


def source_noise_power(vectors, device, source):
    """Output noise power density of one named source of a device, such as idid."""
    return _noise_vector(vectors, f"onoise_{device}_{source}") ** 2


def group_devices(devices, groups, rest="rest"):
    """Devices sorted into ordered groups by regular expression, first match first.

    groups is a sequence of (key, pattern). Every group must match some device,
    so that a renamed instance fails instead of moving to the rest.
    """
    members = {key: [] for key, _ in groups}
    if rest in members:
        raise InputError(f"group key '{rest}' is taken by the rest")
    members[rest] = []
    compiled = [(key, re.compile(pattern)) for key, pattern in groups]
    for device in devices:
        key = next((key for key, pattern in compiled if pattern.search(device)), rest)
        members[key].append(device)
    empty = [key for key, _ in groups if not members[key]]
    if empty:
        raise InputError(f"no device matches the group(s) {', '.join(empty)}")
    return members


def excess_noise_terms(vectors, powers, r_source, t0=290.0):
    """Each part's term of F - 1: its share of the output noise power times F - 1.

    powers maps a part to its output noise power density (V^2/Hz), and F comes
    from inoise_spectrum as in noise_factor.
    """
    total = _output_power(vectors)
    excess = noise_factor(_noise_vector(vectors, "inoise_spectrum"), r_source, t0) - 1.0
    same_length(onoise_spectrum=total, inoise_spectrum=excess)
    terms = {}
    for part, power in powers.items():
        power = real_array(part, power)
        if len(power) != len(total):
            raise InputError(f"{part}: {len(power)} points, onoise_spectrum has {len(total)}")
        if np.any(power < 0.0):
            raise InputError(f"{part}: a noise power cannot be negative")
        terms[part] = power / total * excess
    return terms


def channel_gamma(s_id, gm, temperature):
    """Excess noise factor gamma from the drain noise S_id = 4 k T gamma gm."""
    s_id = positive_scalar("s_id", s_id)
    gm = positive_scalar("gm", gm)
    temperature = positive_scalar("temperature", temperature)
    return s_id / (4.0 * BOLTZMANN * temperature * gm)


def uncorrelated_drain_noise(s_id, c_igid):
    """The part of the drain noise S_id that PSP puts in its idid source, S_id (1 - c^2).

    The rest, c^2 S_id, is driven by the same source as the induced gate noise
    and shows in ngspice under igig.
    """
    s_id = positive_scalar("s_id", s_id)
    c_igid = real_scalar("c_igid", c_igid)
    if not 0.0 <= c_igid < 1.0:
        raise InputError(f"c_igid: {c_igid} lies outside 0 .. 1")
    return s_id * (1.0 - c_igid**2)


def open_loop_channel_term(s_id, gm, r_source, t0=290.0):
    """Term of F - 1 of a common-source device driven from r_source, without feedback.

    This is gamma / (gm r_source) scaled by T / t0 for a device at temperature T.
    """
    s_id = positive_scalar("s_id", s_id)
    gm = positive_scalar("gm", gm)
    r_source = positive_scalar("r_source", r_source)
    t0 = positive_scalar("t0", t0)
    return s_id / (4.0 * BOLTZMANN * t0 * gm**2 * r_source)


def shunt_feedback_channel_term(s_id, gm, r_source, r_feedback, t0=290.0):
    """The open-loop term times (1 + r_source / r_feedback)^2, r_feedback being R_F + 1/gm2."""
    r_feedback = positive_scalar("r_feedback", r_feedback)
    open_loop = open_loop_channel_term(s_id, gm, r_source, t0)
    return open_loop * (1.0 + r_source / r_feedback) ** 2


def split_by_source(vectors, devices, sources, rel_tol=1e-6):
    """Output noise power of a group of devices by named source, summed over the devices.

    The result holds each source and 'other', the devices' power that no named
    source holds (flicker, junction and gate leakage terms of a MOSFET).
    """
    if not devices:
        raise InputError("split_by_source: no devices")
    whole = sum(_noise_vector(vectors, f"onoise_{device}") ** 2 for device in devices)
    parts = {source: sum(source_noise_power(vectors, device, source) for device in devices) for source in sources}
    other = whole - sum(parts.values())
    if np.any(other < -rel_tol * whole):
        raise InputError(f"the named sources hold more than the devices' own noise ({', '.join(sources)})")
    parts["other"] = np.clip(other, 0.0, None)
    return parts
