import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import sparam
from measure.errors import InputError, MeasureError, SimulationError
from measure.ngspice import check_log, read_printed, read_wrdata
from measure.noise import noise_figure_db
from measure.report import print_figure

from . import decks
from .circuit import fixture, inductors, pad_inductor
from .lna import CENTER_HZ, CoreData, Lna

BAND = (6.0e9, 8.5e9)
SHOWN_HZ = (6.0e9, CENTER_HZ, 8.5e9)
SUPPLY_BAND = (1e6, 1e9)
SOURCE_OHM = 50.0


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise InputError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names} | {"code": gain_code(os.environ)}


def gain_code(environ):
    """The gain code from the row's g1 and g0, full gain (11) where a row sets neither."""
    bits = []
    for pin in ("SIGNOFF_G1", "SIGNOFF_G0"):
        text = environ.get(pin, "1")
        try:
            level = float(text)
        except ValueError:
            raise InputError(f"{pin} = {text!r} is not a number") from None
        if level not in (0.0, 1.0):
            raise InputError(f"{pin} = {text!r}: a code pin is 0 or 1")
        bits.append(str(int(level)))
    return "".join(bits)


def ngspice(folder, name, lines):
    deck = folder / f"{name}.sp"
    decks.write(deck, lines)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck}")
    check_log(log)


def alive(folder, name):
    op = read_printed(folder / name)
    if op["idd"] < 5e-3:
        raise SimulationError(f"{name}: supply current {op['idd'] * 1e3:.2f} mA, the bias is not running")
    return op


def admittances(folder, kind, prefix="y", sources=None):
    sources = sources or {port: decks.source(port) for port in decks.PORTS}
    matrix = None
    for column, port in enumerate(sources):
        name = f"{prefix}_{port}_{kind}.dat"
        data = read_wrdata(folder / name)
        f = data["frequency"].real
        if matrix is None:
            scale = f
            matrix = np.zeros((len(f), len(sources), len(sources)), complex)
        elif not np.array_equal(f, scale):
            raise InputError(f"{name}: frequencies differ from the first port's")
        for row, source in enumerate(sources.values()):
            # current into the block at each port
            matrix[:, row, column] = -data[f"i({source})"]
    return scale, matrix


def esd_admittances(folder, kind, f_core):
    f, matrix = admittances(folder, kind, "esd", decks.ESD_SOURCES)
    if not np.array_equal(f, f_core):
        raise InputError(f"esd admittances ({kind}) and the core's differ in frequency")
    return matrix


def noise_currents(folder):
    spectra = {}
    for name in decks.NOISE_PORTS:
        data = read_wrdata(folder / f"n_noise_{name}.dat")
        spectra[name] = data["onoise_spectrum"].real ** 2
    f = data["frequency"].real
    beta = 2 * np.pi * f * decks.QUADRATURE_H
    cross = {}
    for first, second in decks.NOISE_PAIRS:
        pair = f"{first}_{second}"
        total = read_wrdata(folder / f"n_sum_{pair}.dat")["onoise_spectrum"].real ** 2
        quadrature = read_wrdata(folder / f"n_quad_{pair}.dat")["onoise_spectrum"].real ** 2
        s1, s2 = spectra[first], spectra[second]
        real = (total - s1 - s2) / 2
        imaginary = (s1 + beta**2 * s2 - quadrature) / (2 * beta)
        bound = np.sqrt(s1 * s2) * 1.001
        if np.any(np.abs(real + 1j * imaginary) > bound):
            raise InputError(f"cross spectrum of {first} and {second} exceeds the bound of its two spectra")
        cross[(first, second)] = real + 1j * imaginary
    return f, spectra, cross


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]

    # block simulations
    code = env["code"]
    print(f"gain code {code}")
    ngspice(folder, "admittance", decks.admittance_deck(header, netlist, code))
    alive(folder, "op.txt")
    f_rf, y_rf = admittances(folder, "rf")
    f_low, y_low = admittances(folder, "low")
    ngspice(folder, "noise_currents", decks.noise_deck(header, netlist, code))
    f_noise, spectra, cross = noise_currents(folder)
    ngspice(folder, "esd", decks.esd_deck(header))
    esd_rf = esd_admittances(folder, "rf", f_rf)
    esd_low = esd_admittances(folder, "low", f_low)

    model = Lna(CoreData(
        f_rf=f_rf, y_rf=y_rf, f_low=f_low, y_low=y_low, f_noise=f_noise, noise=spectra,
        cross=cross, temperature_k=float(env["SIGNOFF_TEMP"]) + 273.15,
        inductors=[*inductors(), pad_inductor()], fixture=fixture(), esd_rf=esd_rf, esd_low=esd_low,
    ))
    (folder / "model.json").write_text(model.to_json())

    # the same netlist on transistors
    for kind in ("sp", "noise", "psr"):
        ngspice(folder, f"reference_{kind}", decks.reference_deck(header, netlist, kind, code))
    ref_sp = read_wrdata(folder / "reference_sp.dat")
    ref_noise = read_wrdata(folder / "reference_noise.dat")
    ref_psr = read_wrdata(folder / "reference_psr.dat")
    f_band = ref_sp["frequency"].real
    f_supply = ref_psr["frequency"].real

    # the model over the same frequencies
    s11, s21 = np.array([model.s_parameters(f) for f in f_band]).T
    nf = np.array([model.nf_db(f) for f in f_band])
    supply = np.array([model.supply_gain(f) for f in f_supply])
    nf_ref = noise_figure_db(ref_noise["inoise_spectrum"].real, SOURCE_OHM)
    if not np.array_equal(ref_noise["frequency"].real, f_band):
        raise InputError("reference noise and s-parameters differ in frequency")

    stage = model.input_stage()
    print(
        f"input stage at 7.25 GHz: g_m1 {stage['gm1_ms']:.1f} mS, A_1 {stage['a1']:.2f}, "
        f"a_2 {stage['a2']:.2f}, R_F' {stage['rf_prime_ohm']:.0f} ohm, "
        f"R_in = Re Z_F'/(1 - a_2 A_1) {stage['r_in_ohm']:.1f} ohm"
    )
    terms = model.noise_terms(CENTER_HZ)
    shown = ", ".join(f"{name} {value:.3f}" for name, value in sorted(terms.items(), key=lambda item: -abs(item[1]))[:8])
    print(f"noise terms at 7.25 GHz (F - 1 = {sum(terms.values()):.3f}): {shown}")
    for f in SHOWN_HZ:
        k = int(np.argmin(np.abs(f_band - f)))
        print(
            f"{f / 1e9:.2f} GHz: S21 {sparam.db20(s21[k]):.2f} dB (transistors {sparam.db20(ref_sp['S_2_1'][k]):.2f}), "
            f"S11 {sparam.db20(s11[k]):.2f} dB ({sparam.db20(ref_sp['S_1_1'][k]):.2f}), "
            f"NF {nf[k]:.2f} dB ({nf_ref[k]:.2f})"
        )

    center = sparam.value_at(f_band, s21, CENTER_HZ)
    center_ref = sparam.value_at(f_band, ref_sp["S_2_1"], CENTER_HZ)
    print_figure("s21_error_db", abs(sparam.db20(center) - sparam.db20(center_ref)))
    print_figure("s21_band_error_db", float(np.max(np.abs(sparam.db20(s21) - sparam.db20(ref_sp["S_2_1"])))))
    print_figure("s11_error_db", float(np.max(np.abs(sparam.db20(s11) - sparam.db20(ref_sp["S_1_1"])))))
    print_figure("nf_error_db", float(np.max(np.abs(nf - nf_ref))))
    print_figure("s21_min_db", sparam.band_min_db(f_band, s21, *BAND))
    print_figure("s11_max_db", sparam.band_max_db(f_band, s11, *BAND))
    print_figure("nf_max_db", float(np.max(nf)))
    print_figure("supply_gain_max_db", sparam.band_max_db(f_supply, supply, *SUPPLY_BAND))
    print_figure("supply_gain_error_db", abs(
        sparam.band_max_db(f_supply, supply, *SUPPLY_BAND)
        - sparam.band_max_db(f_supply, ref_psr["ripple_out"], *SUPPLY_BAND)
    ))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
