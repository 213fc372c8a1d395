import re
from dataclasses import dataclass
from pathlib import Path

from measure.errors import InputError
from measure.ngspice import read_lines

ROOT = Path(__file__).resolve().parent.parent
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
FIXTURE_ELEMENTS = ("lbond", "rbond", "lpaddle", "rpaddle", "cpad")


def spice_number(text):
    match = re.fullmatch(r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise InputError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


@dataclass(frozen=True)
class Inductor:
    name: str
    p: str
    n: str
    inductance: float
    resistance: float


@dataclass(frozen=True)
class Fixture:
    bond_l: float
    bond_r: float
    paddle_l: float
    paddle_r: float
    pad_c: float


def _bodies(path):
    """Each subcircuit's lines, comments dropped, by subcircuit name."""
    bodies = {}
    body = None
    for line in read_lines(path):
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            body = words[1]
            bodies[body] = [words]
        elif words[0].lower() == ".ends":
            body = None
        elif body is not None:
            bodies[body].append(words)
    return bodies


def _inductor(path, words, loss):
    if len(words) != 5 or words[3] != "inductor" or not words[4].startswith("l="):
        raise InputError(f"{path}: unread inductor line {' '.join(words)!r}")
    inductance = spice_number(words[4][2:])
    return Inductor(words[0], words[1], words[2], inductance, loss * inductance)


def inductor_loss(path=ROOT / "circuits" / "inductor.sp"):
    """Series resistance per henry of subcircuit inductor."""
    for words in _bodies(path).get("inductor", [])[1:]:
        if words[0].lower() == "r1":
            match = re.fullmatch(r"\{([0-9.eE+-]+)\*l\}", words[3]) if len(words) == 4 else None
            if not match:
                raise InputError(f"{path}: loss of the inductor is not {{K*l}}: {' '.join(words)!r}")
            return float(match.group(1))
    raise InputError(f"{path}: no loss resistor r1 in subcircuit inductor")


def inductors(path=ROOT / "circuits" / "inductor.sp"):
    """The five inductors of subcircuit inductors, with the series loss of subcircuit inductor."""
    loss = inductor_loss(path)
    found = [
        _inductor(path, words, loss)
        for words in _bodies(path).get("inductors", [])[1:]
        if words[0].lower().startswith("x")
    ]
    if len(found) != 5:
        raise InputError(f"{path}: expected five inductors, found {len(found)}")
    return found


def pad_inductor(path=ROOT / "circuits" / "lna.sp", inductor_path=ROOT / "circuits" / "inductor.sp"):
    """The inductor of lna_open between the pad and the core's rf_in, as nodes pad and rf_in."""
    body = _bodies(path).get("lna_open")
    if body is None:
        raise InputError(f"{path}: no subcircuit lna_open")
    pad = body[0][2]
    loss = inductor_loss(inductor_path)
    found = [
        _inductor(path, words, loss)
        for words in body[1:]
        if words[0].lower().startswith("x") and "inductor" in words
    ]
    cores = [words for words in body[1:] if words[-1] == "lna_core"]
    if len(found) != 1 or len(cores) != 1:
        raise InputError(f"{path}: expected one pad inductor and one lna_core in lna_open, "
                         f"found {len(found)} and {len(cores)}")
    inductor, core_in = found[0], cores[0][1]
    if {inductor.p, inductor.n} != {pad, core_in} or pad == core_in:
        raise InputError(f"{path}: {inductor.name} does not join the pad {pad} to the core's rf_in {core_in}")
    return Inductor(inductor.name, "pad", "rf_in", inductor.inductance, inductor.resistance)


def fixture(path=ROOT / "benches" / "fixture.sp"):
    """Bond wire, paddle and pad of the test fixture, the pad with its extra capacitance."""
    values = {}
    params = {}
    extra = None
    for line in read_lines(path):
        words = line.split(";")[0].split()
        if len(words) >= 4 and words[0] in FIXTURE_ELEMENTS:
            values[words[0]] = spice_number(words[3])
        elif len(words) >= 4 and words[0] == "cpad_extra":
            extra = words[3]
        elif words and words[0].lower() == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s=]+)", " ".join(words[1:])):
                params[name] = value
    missing = set(FIXTURE_ELEMENTS) - set(values)
    if missing:
        raise InputError(f"{path}: no {', '.join(sorted(missing))}")
    if extra is not None:
        match = re.fullmatch(r"\{(\w+)\}", extra)
        if match and match.group(1) not in params:
            raise InputError(f"{path}: cpad_extra names {extra}, which no .param sets")
        values["cpad"] += spice_number(params[match.group(1)] if match else extra)
    return Fixture(values["lbond"], values["rbond"], values["lpaddle"], values["rpaddle"], values["cpad"])
