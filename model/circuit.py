import re
from dataclasses import dataclass
from pathlib import Path

from measure.errors import InputError
from measure.ngspice import read_lines

ROOT = Path(__file__).resolve().parent.parent
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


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


def inductors(path=ROOT / "circuits" / "inductor.sp"):
    """The five inductors of subcircuit inductors, with the series loss of subcircuit inductor."""
    lines = [line.split(";")[0].strip() for line in read_lines(path)]
    loss = None
    found = []
    body = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            body = words[1]
            continue
        if words[0] == ".ends":
            body = None
            continue
        if body == "inductor" and words[0].lower() == "r1":
            match = re.fullmatch(r"\{([0-9.eE+-]+)\*l\}", words[3])
            if not match:
                raise InputError(f"{path}: loss of the inductor is not {{K*l}}: {line!r}")
            loss = float(match.group(1))
        if body == "inductors" and words[0].startswith("x"):
            if len(words) != 5 or words[3] != "inductor" or not words[4].startswith("l="):
                raise InputError(f"{path}: unread inductor line {line!r}")
            found.append((words[0], words[1], words[2], spice_number(words[4][2:])))
    if loss is None or len(found) != 5:
        raise InputError(f"{path}: expected the loss and five inductors, found {len(found)}")
    return [Inductor(name, p, n, l, loss * l) for name, p, n, l in found]


def fixture(path=ROOT / "benches" / "fixture.sp"):
    """Bond wire, paddle and pad of the test fixture."""
    values = {}
    for line in read_lines(path):
        words = line.split(";")[0].split()
        if len(words) >= 4 and words[0] in ("lbond", "rbond", "lpaddle", "rpaddle", "cpad"):
            values[words[0]] = spice_number(words[3])
    missing = {"lbond", "rbond", "lpaddle", "rpaddle", "cpad"} - set(values)
    if missing:
        raise InputError(f"{path}: no {', '.join(sorted(missing))}")
    return Fixture(values["lbond"], values["rbond"], values["lpaddle"], values["rpaddle"], values["cpad"])
