import os
from pathlib import Path

from measure.errors import InputError
from measure.ngspice import read_lines

from .circuit import ROOT, inductors

PORTS = ("rf_in", "x", "fb", "vb1", "a", "pk1", "pk2", "b", "rf_out", "vdd")
RF_SWEEP = "lin 12 1.5e9 12.5e9"
LOW_SWEEP = "dec 10 1e5 2.5e9"
BAND_SWEEP = "lin 11 6e9 8.5e9"
SUPPLY_SWEEP = "dec 50 1e6 1e9"

# the corner's diode library holds the esd pair, so the fixture's own include is left out
ESD_LIBRARY = "sg13g2_esd.lib"
ESD_SOURCES = {"pad": "vesd_pad", "vdd": "vesd_vdd"}
KIT_FILES = {"sg13g2_stdcell.spice": "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"}

# noise currents of the shorted ports, x and fb summed as the amplifier joins them
NOISE_PORTS = {
    "xfb": ("x", "fb"),
    "rf_in": ("rf_in",),
    "vb1": ("vb1",),
    "a": ("a",),
    "pk1": ("pk1",),
    "pk2": ("pk2",),
    "b": ("b",),
    "rf_out": ("rf_out",),
    "vdd": ("vdd",),
}
NOISE_PAIRS = (("xfb", "a"), ("xfb", "rf_in"), ("a", "pk1"), ("pk2", "b"), ("b", "rf_out"))
QUADRATURE_H = 21.952e-12  # omega l = 1 at 7.25 ghz

CODES = ("11", "10", "01", "00")

CONTROL = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]


def source(port):
    return "vvdd" if port == "vdd" else f"vport_{port}"


def code_bits(code):
    """Levels of g1 and g0 for a gain code such as "10"."""
    if code not in CODES:
        raise InputError(f"gain code {code!r} is not one of {', '.join(CODES)}")
    return [int(bit) for bit in code]


def code_pins(code):
    """The nets that g1 and g0 are tied to in the shorted core."""
    return ["vdd" if bit else "0" for bit in code_bits(code)]


def shorted_core(header, netlist, code):
    """The core with every port held at ac ground, dc fed as in the amplifier."""
    g1, g0 = code_pins(code)
    lines = [
        f".include {header}",
        f".include {netlist}",
        f"xcore rf_in rf_out vdd {g1} {g0} vdd 0 x fb vb1 a pk1 pk2 b lna_core",
        "",
        "* dc feeds open at every frequency swept, each with its inductor's loss",
    ]
    for inductor in inductors():
        n = "0" if inductor.n == "vss" else inductor.n
        lines.append(f"lfeed{inductor.name} {inductor.p} feed{inductor.name} 1")
        lines.append(f"rfeed{inductor.name} feed{inductor.name} {n} {inductor.resistance:.6g}")
    lines += ["lfeedrf rf_in 0 1", "lfeedfb fb x 1", "", "* ports shorted through large capacitors"]
    for port in PORTS[:-1]:
        lines.append(f"cport_{port} {port} node_{port} 1")
        lines.append(f"vport_{port} node_{port} 0 dc 0 ac 0")
    lines.append("vvdd vdd 0 dc {vdd} ac 0")
    return lines


def operating_point():
    return ["op", "let idd = -i(vvdd)", "print idd v(x) v(a) v(b) > op.txt"]


def admittance_deck(header, netlist, code):
    currents = " ".join(f"i({source(port)})" for port in PORTS)
    lines = ["port admittances of lna_core", *shorted_core(header, netlist, code), *CONTROL, *operating_point()]
    for port in PORTS:
        lines += [
            f"alter {source(port)} ac = 1",
            f"ac {RF_SWEEP}",
            f"wrdata y_{port}_rf.dat {currents}",
            f"ac {LOW_SWEEP}",
            f"wrdata y_{port}_low.dat {currents}",
            f"alter {source(port)} ac = 0",
        ]
    return lines + [".endc", ".end"]


def _sum(name, ports, signs=None):
    signs = signs or [1] * len(ports)
    sources = " ".join(source(port) for port in ports)
    gains = " ".join(str(sign) for sign in signs)
    if len(ports) == 1:
        return [f"h{name} {name} 0 {sources} {signs[0]}"]
    return [f"h{name} {name} 0 poly({len(ports)}) {sources} 0 {gains}"]


def noise_deck(header, netlist, code):
    """Short-circuit noise current of each port, and the sums that give the cross spectra."""
    lines = ["noise currents of lna_core", *shorted_core(header, netlist, code), ""]
    outputs = []
    for name, ports in NOISE_PORTS.items():
        lines += _sum(f"noise_{name}", ports)
        outputs.append(f"noise_{name}")
    for first, second in NOISE_PAIRS:
        pair = f"{first}_{second}"
        lines += _sum(f"sum_{pair}", NOISE_PORTS[first] + NOISE_PORTS[second])
        # the quadrature output adds the second port's current through an inductor
        lines += [
            f"fq_{pair} turn_{pair} 0 {source(NOISE_PORTS[second][0])} 1",
            *(f"fq_{pair}_{k} turn_{pair} 0 {source(port)} 1"
              for k, port in enumerate(NOISE_PORTS[second][1:])),
            f"lq_{pair} turn_{pair} 0 {QUADRATURE_H}",
            f"equad_{pair} quad_{pair} 0 poly(2) noise_{first} 0 turn_{pair} 0 0 1 1",
        ]
        outputs += [f"sum_{pair}", f"quad_{pair}"]
    lines += [*CONTROL, *operating_point()]
    for k, output in enumerate(outputs):
        lines += [
            f"noise v({output}) vport_a {BAND_SWEEP}",
            f"setplot noise{2 * k + 1}",
            f"wrdata n_{output}.dat onoise_spectrum",
            "setplot const",
        ]
    return lines + [".endc", ".end"]


def reference_deck(header, netlist, kind, code):
    """The amplifier in its fixture on the same netlist, as benches sp, noise and psr hold it."""
    g1, g0 = code_bits(code)
    lines = [
        f"lna on transistors in its fixture, {kind}",
        f".include {header}",
        f".include {netlist}",
        *project_lines(ROOT / "circuits" / "lna.sp", dropped=("lna_core.sp",)),
        *project_lines(ROOT / "benches" / "fixture.sp", dropped=(ESD_LIBRARY,)),
        "xdut rf_in rf_out en g1 g0 vdd vss lna",
        "ven en_pwl 0 {vdd}",
        f"vg1 g1_pin 0 {{{g1}*vdd}}",
        f"vg0 g0_pin 0 {{{g0}*vdd}}",
    ]
    if kind == "sp":
        lines += [
            "vsupply vdd_board 0 {vdd}",
            "vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50",
            "vport2 rf_out vss dc 0 ac 0 portnum 2 z0 50",
        ]
        analysis = [f"sp {BAND_SWEEP}", "wrdata reference_sp.dat S_1_1 S_2_1"]
    elif kind == "noise":
        lines += [
            "vsupply vdd_board 0 {vdd}",
            "vsource source 0 dc 0 ac 1",
            "rsource source rf_in 50 noisy=0",
            "rmixer rf_out vss 50 noisy=0",
        ]
        analysis = [f"noise v(rf_out, vss) vsource {BAND_SWEEP}", "setplot noise1",
                    "wrdata reference_noise.dat inoise_spectrum"]
    elif kind == "psr":
        lines += [
            "vsupply vdd_board 0 dc {vdd} ac 1",
            "rsource rf_in 0 50",
            "rmixer rf_out vss 50",
        ]
        analysis = [f"ac {SUPPLY_SWEEP}", "let ripple_out = v(rf_out) - v(vss)",
                    "wrdata reference_psr.dat ripple_out"]
    else:
        raise ValueError(kind)
    return lines + [*CONTROL, "op", *analysis, ".endc", ".end"]


def esd_deck(header):
    """The fixture's esd pair alone, pad at 0 V and rails at the corner's vdd."""
    currents = " ".join(f"i({source})" for source in ESD_SOURCES.values())
    lines = [
        "esd pair at the pad",
        f".include {header}",
        *esd_lines(),
        "vvss vss 0 0",
        "vesd_pad rf_in vss dc 0 ac 0",
        "vesd_vdd vdd vss dc {vdd} ac 0",
        *CONTROL,
        "op",
    ]
    for port, source_name in ESD_SOURCES.items():
        lines += [
            f"alter {source_name} ac = 1",
            f"ac {RF_SWEEP}",
            f"wrdata esd_{port}_rf.dat {currents}",
            f"ac {LOW_SWEEP}",
            f"wrdata esd_{port}_low.dat {currents}",
            f"alter {source_name} ac = 0",
        ]
    return lines + [".endc", ".end"]


def esd_lines(path=ROOT / "benches" / "fixture.sp"):
    """The fixture's subcircuits at the pad, each of which must sit on the pad and the die rails."""
    found = []
    for line in read_lines(path):
        words = line.split(";")[0].split()
        if not words or not words[0].lower().startswith("x") or "rf_in" not in words[1:-1]:
            continue
        if not set(words[1:-1]) <= {"rf_in", "vdd", "vss"}:
            raise InputError(f"{path}: {words[0]} reaches beyond the pad and the die rails")
        found.append(" ".join(words))
    if not found:
        raise InputError(f"{path}: no esd device at rf_in")
    return found


def project_lines(path, dropped=()):
    """A circuit file's lines for a deck elsewhere, its includes made absolute or dropped."""
    lines = []
    for line in read_lines(path):
        words = line.split()
        if not words or words[0].lower() != ".include":
            lines.append(line)
            continue
        name = os.path.expandvars(words[1].strip("'\""))
        if Path(name).name in dropped:
            continue
        if name in KIT_FILES:
            target = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / KIT_FILES[name]
        else:
            target = Path(path).parent / name
        if not target.is_file():
            raise InputError(f"{path}: included file {name} not found")
        lines.append(f".include {target}")
    return lines


def write(path, lines):
    Path(path).write_text("\n".join(lines) + "\n")
