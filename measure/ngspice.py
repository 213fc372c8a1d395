import re
from pathlib import Path

import numpy as np

from .errors import InputError, OperatingPointError, SimulationError


def read_lines(path):
    """The lines of a text file, or InputError where it is missing or unreadable."""
    path = Path(path)
    try:
        return path.read_text().splitlines()
    except FileNotFoundError:
        raise InputError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: unreadable ({error})") from None


def _parse_header(line, path):
    names = line.split()
    if not names:
        raise InputError(f"{path}: empty header line")
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise InputError(f"{path}: no header of vector names (set wr_vecnames)")
    return names


def _group_columns(names):
    # wrdata writes a complex vector as two columns under the same name
    scale = names[0]
    groups = []
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            groups.append((name, column, True))
            column += 2
        else:
            groups.append((name, column, False))
            column += 1
    return scale, groups


def _parse_rows(lines, width, path):
    rows = []
    for number, line in enumerate(lines, start=2):
        fields = line.split()
        if not fields:
            if any(rest.strip() for rest in lines[number - 1:]):
                raise InputError(f"{path}:{number}: blank line inside the data")
            break
        if len(fields) != width:
            raise InputError(
                f"{path}:{number}: {len(fields)} fields, header has {width} columns"
            )
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise InputError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
    if not rows:
        raise InputError(f"{path}: header but no data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise InputError(f"{path}: NaN or inf in the data")
    return data


def read_wrdata(path):
    """Read an ASCII file written by ngspice's wrdata command.

    The deck must have run `set wr_singlescale` and `set wr_vecnames`. The
    result maps each vector name to a numpy array, complex for vectors that
    wrdata wrote as a real and an imaginary column (ac), real otherwise (tran,
    dc, noise spectra). The scale is returned under its own name.
    """
    path = Path(path)
    lines = read_lines(path)
    if not lines or not lines[0].strip():
        raise InputError(f"{path}: empty file")

    names = _parse_header(lines[0], path)
    data = _parse_rows(lines[1:], len(names), path)
    scale, groups = _group_columns(names)
    if not groups:
        raise InputError(f"{path}: only the scale '{scale}', no vectors")
    vectors = {scale: data[:, 0]}

    for name, column, is_complex in groups:
        if is_complex:
            real = data[:, column]
            imaginary = data[:, column + 1]
            # a real vector listed twice looks exactly like a complex one
            if np.array_equal(real, imaginary) and np.any(real != 0.0):
                raise InputError(
                    f"{path}: '{name}' is written twice with equal columns, "
                    "so it cannot be told from a complex vector"
                )
            values = real + 1j * imaginary
        else:
            values = data[:, column]

        # without wr_singlescale, or when the scale is listed, it is repeated
        if name == scale:
            if not np.array_equal(np.real(values), vectors[scale]) or np.any(np.imag(values)):
                raise InputError(f"{path}: column '{name}' differs from the scale")
            continue
        if name in vectors:
            raise InputError(f"{path}: vector '{name}' appears more than once")
        vectors[name] = values

    return vectors


# messages of ngspice 45, checked in order, first match per line
# the transient-op lines mean that Newton, gmin and source stepping all failed
# and the operating point came from a pseudo-transient run instead
LOG_PATTERNS = (
    ("transient_op_started", r"Transient op started", OperatingPointError),
    ("transient_op_finished", r"Transient op finished successfully", OperatingPointError),
    ("transient_op_failed", r"Transient op failed", OperatingPointError),
    ("source_stepping_failed", r"source stepping failed", OperatingPointError),
    ("dc_solution_failed", r"DC solution failed", OperatingPointError),
    ("op_not_simulated", r"operating point could not be simulated", OperatingPointError),
    ("error", r"\b(?:Error|ERROR)\b", SimulationError),
    ("interrupted", r"(?i)simulation interrupted", SimulationError),
    ("aborted", r"simulation\(s\) aborted", SimulationError),
    ("timestep_too_small", r"(?i)timestep too small", SimulationError),
    ("do_analyses", r"doAnalyses", SimulationError),
)
_COMPILED = tuple((name, re.compile(pattern), kind) for name, pattern, kind in LOG_PATTERNS)


def log_findings(text):
    """(pattern name, exception class, line number, line) for each flagged line."""
    findings = []
    for number, line in enumerate(text.splitlines(), start=1):
        # the echoed deck title is free text
        if line.startswith("Circuit: "):
            continue
        for name, pattern, kind in _COMPILED:
            if pattern.search(line):
                findings.append((name, kind, number, line.strip()))
                break
    return findings


def check_log(text):
    """Raise if an ngspice log shows a failed run or a fallback operating point.

    ngspice prints the transient-op notes on stderr, so the log must hold
    both output streams (`ngspice -b deck.cir > run.log 2>&1`).
    """
    if text is None or not isinstance(text, str):
        raise InputError("ngspice log: no text")
    if not text.strip():
        raise InputError("ngspice log: empty")
    findings = log_findings(text)
    if not findings:
        return
    kinds = {finding[1] for finding in findings}
    kind = OperatingPointError if OperatingPointError in kinds else SimulationError
    shown = "; ".join(f"line {number}: {line}" for _, _, number, line in findings[:5])
    raise kind(f"ngspice log: {shown}")


def read_printed(path):
    """Values written by ngspice's `print NAME > FILE`, one 'name = value' a line."""
    path = Path(path)
    values = {}
    for number, line in enumerate(read_lines(path), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*([A-Za-z_][\w.()\[\]#,]*)\s*=\s*(\S+)\s*", line)
        if not match:
            raise InputError(f"{path}:{number}: not a 'name = value' line: {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise InputError(f"{path}:{number}: not a number: {line!r}") from None
        if not np.isfinite(value):
            raise InputError(f"{path}:{number}: not finite: {line!r}")
        values[match.group(1)] = value
    if not values:
        raise InputError(f"{path}: no values")
    return values
