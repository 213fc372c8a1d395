import numpy as np
import pytest

from measure.errors import InputError, UndecidedError
from model import bench, decks
from model.circuit import Fixture, Inductor, fixture, inductors, pad_inductor, spice_number
from model.lna import T0, CoreData, Lna
from model.network import Network, s_parameters

Z0 = 50.0


def pad(net, first, second, k=2.0):
    """Matched pi attenuator of voltage ratio k."""
    shunt = Z0 * (k + 1) / (k - 1)
    series = Z0 * (k * k - 1) / (2 * k)
    net.branch(first, "vss", 1 / shunt)
    net.branch(second, "vss", 1 / shunt)
    net.branch(first, second, 1 / series)


def terminated(nodes):
    net = Network(nodes)
    net.branch(nodes[0], "vss", 1 / Z0)
    net.branch(nodes[-1], "vss", 1 / Z0)
    return net


def test_matched_attenuator_chain():
    net = terminated(["in", "middle", "out"])
    pad(net, "in", "middle")
    pad(net, "middle", "out")
    s11, s21 = s_parameters(net, "in", "out", "vss")
    assert abs(s11) < 1e-12
    assert s21 == pytest.approx(0.25)


def line(net, first, second, z_line, theta):
    y11 = -1j / (z_line * np.tan(theta))
    y12 = 1j / (z_line * np.sin(theta))
    net.two_port(first, second, y11, y12, y12, y11)


def test_lossless_line_matched():
    net = terminated(["in", "out"])
    line(net, "in", "out", Z0, np.pi / 3)
    s11, s21 = s_parameters(net, "in", "out", "vss")
    assert abs(s11) < 1e-12
    assert s21 == pytest.approx(np.exp(-1j * np.pi / 3))


def test_quarter_wave_transformer():
    # 100 ohm, a quarter wave long, into 50 ohm: 200 ohm at the input
    net = terminated(["in", "out"])
    line(net, "in", "out", 100.0, np.pi / 2)
    s11, s21 = s_parameters(net, "in", "out", "vss")
    assert s11 == pytest.approx(0.6)
    assert abs(s21) ** 2 == pytest.approx(1 - 0.36)


def test_floating_node_refused():
    net = Network(["in", "island"])
    net.branch("in", "vss", 1 / Z0)
    with pytest.raises(InputError):
        net.solve({"in": 1.0})


def flat_core(gm=0.05, r_load=300.0, r_feedback=200.0, a2=0.9):
    """A core with hand-set admittances, flat in frequency, open inductors, a shorted pad
    inductor and no esd pair."""
    ports = decks.PORTS
    y = np.zeros((len(ports), len(ports)), complex)

    def at(row, column, value):
        y[ports.index(row), ports.index(column)] += value

    for port in ("vb1", "pk1", "pk2", "b", "rf_out"):
        at(port, port, 1e-3)
    for p, n in (("rf_in", "x"),):
        at(p, p, 1.0)
        at(n, n, 1.0)
        at(p, n, -1.0)
        at(n, p, -1.0)
    at("a", "a", 1 / r_load)
    at("a", "x", gm)
    at("fb", "fb", 1 / r_feedback)
    at("fb", "a", -a2 / r_feedback)
    at("vdd", "vdd", 1.0)
    f_rf = np.linspace(1.5e9, 12.5e9, 12)
    f_low = np.logspace(6, np.log10(2.5e9), 35)
    f_noise = np.linspace(6e9, 8.5e9, 11)
    return CoreData(
        f_rf=f_rf,
        y_rf=np.repeat(y[None], len(f_rf), axis=0),
        f_low=f_low,
        y_low=np.repeat(y[None], len(f_low), axis=0),
        f_noise=f_noise,
        noise={name: np.full(len(f_noise), 1e-24) for name in decks.NOISE_PORTS},
        cross={pair: np.zeros(len(f_noise), complex) for pair in decks.NOISE_PAIRS},
        temperature_k=300.0,
        inductors=[Inductor(f"xl{k}", p, n, 1.0, 0.0) for k, (p, n) in
                   enumerate((("x", "vb1"), ("a", "vdd"), ("pk1", "pk2"), ("b", "vdd"), ("rf_out", "vss")))]
        + [Inductor("xl_pad", "pad", "rf_in", 1e-15, 0.0)],
        fixture=Fixture(bond_l=1.0, bond_r=0.0, paddle_l=1e-18, paddle_r=1e-6, pad_c=0.0),
        esd_rf=np.zeros((len(f_rf), 2, 2), complex),
        esd_low=np.zeros((len(f_low), 2, 2), complex),
    )


def with_esd(data, pad_pad=lambda f: 0 * f, pad_vdd=lambda f: 0 * f):
    """The esd pair as a shunt from the pad to vss and a branch from the pad to vdd."""
    for f, matrix in ((data.f_rf, data.esd_rf), (data.f_low, data.esd_low)):
        shunt, branch = pad_pad(f), pad_vdd(f)
        matrix[:, 0, 0] = shunt + branch
        matrix[:, 0, 1] = matrix[:, 1, 0] = -branch
        matrix[:, 1, 1] = branch
    return data


def test_input_impedance_hand_case():
    model = Lna(flat_core())
    stage = model.input_stage()
    # A_1 = -g_m1 R_L = -15, R_in = R_F'/(1 + a_2 |A_1|) = 200/14.5
    assert stage["a1"] == pytest.approx(15.0, rel=1e-3)
    assert stage["a2"] == pytest.approx(0.9)
    assert stage["r_in_ohm"] == pytest.approx(200 / 14.5, rel=1e-3)
    s11, _ = model.s_parameters(7.25e9)
    r_in = 200 / 14.5 + 1.0  # and the 1-ohm coupling from rf_in
    assert s11.real == pytest.approx((r_in - Z0) / (r_in + Z0), rel=1e-3)


def test_input_impedance_follows_the_feedback_resistor():
    low = Lna(flat_core(r_feedback=200.0)).input_stage()["r_in_ohm"]
    high = Lna(flat_core(r_feedback=400.0)).input_stage()["r_in_ohm"]
    assert high == pytest.approx(2 * low, rel=1e-3)


def test_model_refuses_frequencies_it_has_not_seen():
    model = Lna(flat_core())
    with pytest.raises(UndecidedError):
        model.s_parameters(20e9)
    with pytest.raises(UndecidedError):
        model.nf_db(3e9)


def test_model_refuses_nan():
    data = flat_core()
    data.y_rf[3, 0, 0] = np.nan
    with pytest.raises(InputError):
        Lna(data)


def test_record_round_trip_and_garbled():
    model = Lna(flat_core())
    again = Lna.from_json(model.to_json())
    assert again.s_parameters(7.25e9)[1] == pytest.approx(model.s_parameters(7.25e9)[1])
    with pytest.raises(InputError):
        Lna.from_json('{"f_rf": [1, 2]}')


def write_spectrum(path, f, values):
    rows = "\n".join(f" {x:.10e}  {v:.10e}" for x, v in zip(f, values))
    path.write_text(f" frequency  onoise_spectrum\n{rows}\n")


def noise_folder(tmp_path, cross_value):
    f = np.linspace(6e9, 8.5e9, 5)
    spectra = {name: np.full(len(f), 4e-24) for name in decks.NOISE_PORTS}
    for name, values in spectra.items():
        write_spectrum(tmp_path / f"n_noise_{name}.dat", f, np.sqrt(values))
    beta = 2 * np.pi * f * decks.QUADRATURE_H
    for first, second in decks.NOISE_PAIRS:
        s1, s2 = spectra[first], spectra[second]
        total = s1 + s2 + 2 * cross_value.real
        quadrature = s1 + beta**2 * s2 - 2 * beta * cross_value.imag
        write_spectrum(tmp_path / f"n_sum_{first}_{second}.dat", f, np.sqrt(total))
        write_spectrum(tmp_path / f"n_quad_{first}_{second}.dat", f, np.sqrt(quadrature))
    return f


@pytest.mark.parametrize("cross", [1e-24 - 2e-24j, -1.5e-24 + 0.5e-24j])
def test_cross_spectrum_recovered(tmp_path, cross):
    noise_folder(tmp_path, cross)
    _, _, found = bench.noise_currents(tmp_path)
    for values in found.values():
        assert values == pytest.approx(np.full(len(values), cross), rel=1e-6)


def test_cross_spectrum_beyond_its_bound_refused(tmp_path):
    noise_folder(tmp_path, 5e-24 + 0j)
    with pytest.raises(InputError):
        bench.noise_currents(tmp_path)


def test_missing_noise_output_refused(tmp_path):
    noise_folder(tmp_path, 0j)
    (tmp_path / "n_noise_a.dat").unlink()
    with pytest.raises(InputError):
        bench.noise_currents(tmp_path)


def test_missing_admittance_output_refused(tmp_path):
    with pytest.raises(InputError):
        bench.admittances(tmp_path, "rf")


def test_garbled_admittance_output_refused(tmp_path):
    for port in decks.PORTS:
        (tmp_path / f"y_{port}_rf.dat").write_text(" frequency i(vport_x)\n 1e9 oops\n")
    with pytest.raises(InputError):
        bench.admittances(tmp_path, "rf")


def test_bench_needs_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(InputError):
        bench.environment()


def test_esd_capacitance_acts_as_pad_capacitance():
    capacitance = 55e-15
    on_pad = flat_core()
    on_pad.fixture = Fixture(bond_l=1.0, bond_r=0.0, paddle_l=1e-18, paddle_r=1e-6, pad_c=capacitance)
    as_esd = with_esd(flat_core(), pad_pad=lambda f: 2j * np.pi * f * capacitance)
    for f in (2e9, 7.25e9):
        expected = Lna(on_pad).s_parameters(f)
        found = Lna(as_esd).s_parameters(f)
        assert found[0] == pytest.approx(expected[0], rel=1e-9)
        assert found[1] == pytest.approx(expected[1], rel=1e-9)
    assert found[0] != pytest.approx(Lna(flat_core()).s_parameters(7.25e9)[0], rel=1e-3)


def with_forward_path(data, gm=0.05):
    """Transconductances from a to rf_out through a shorted peaking inductor."""
    for row, column in (("pk1", "a"), ("b", "pk2"), ("rf_out", "b")):
        for y in (data.y_rf, data.y_low):
            y[:, decks.PORTS.index(row), decks.PORTS.index(column)] = -gm
    data.inductors = [Inductor(i.name, i.p, i.n, 1e-15, 0.0) if i.p == "pk1" else i for i in data.inductors]
    return data


def test_esd_loss_is_noisy_and_its_rail_end_on_vdd():
    # 1 ms at the pad beside the 50-ohm source: its noise over the source's is g z0 t / t0
    lossy = Lna(with_esd(with_forward_path(flat_core()), pad_pad=lambda f: 1e-3 + 0 * f))
    assert lossy.noise_terms(7.25e9)["esd"] == pytest.approx(1e-3 * Z0 * 300.0 / T0, rel=1e-4)
    rail = Lna(with_esd(with_forward_path(flat_core()), pad_vdd=lambda f: 2j * np.pi * f * 1e-12))
    assert abs(rail.supply_gain(2e9)) > 10 * abs(Lna(with_forward_path(flat_core())).supply_gain(2e9))


def test_circuit_files_read():
    found = {inductor.name: inductor for inductor in inductors()}
    assert set(found) == {"xl_in", "xl_d1", "xl_pk", "xl_d2", "xl_out"}
    assert found["xl_in"].inductance == pytest.approx(1.2e-9)
    # q of 10 at 7.25 ghz
    assert found["xl_d1"].resistance == pytest.approx(2 * np.pi * 7.25e9 * 1.2e-9 / 10, rel=1e-3)
    pad = pad_inductor()
    assert (pad.p, pad.n) == ("pad", "rf_in")
    assert pad.inductance == pytest.approx(0.7e-9)
    assert pad.resistance == pytest.approx(2 * np.pi * 7.25e9 * 0.7e-9 / 10, rel=1e-3)
    board = fixture()
    assert board.bond_l == pytest.approx(1e-9)
    assert board.pad_c == pytest.approx(50e-15)


def test_garbled_circuit_files_refused(tmp_path):
    path = tmp_path / "inductor.sp"
    path.write_text(".subckt inductor p n l=1n\nr1 mid n {4.5553e9*l}\n.ends\n"
                    ".subckt inductors x vb1\nxl_in x vb1 inductor\n.ends\n")
    with pytest.raises(InputError, match="unread inductor line"):
        inductors(path)
    board = tmp_path / "fixture.sp"
    board.write_text("lbond vdd_board vdd_wire 1n\n")
    with pytest.raises(InputError):
        fixture(board)
    with pytest.raises(InputError):
        spice_number("1x")


LNA_OPEN = """.subckt lna_open rf_in rf_out en g1 g0 vdd vss x fb
{pad}
xcore core_in rf_out en g1 g0 vdd vss x fb vb1 a pk1 pk2 b lna_core
xinductors x vb1 a pk1 pk2 b rf_out vdd vss inductors
.ends lna_open
"""


def test_pad_inductor_read(tmp_path):
    path = tmp_path / "lna.sp"
    path.write_text(LNA_OPEN.format(pad="xl_pad rf_in core_in inductor l=0.45n ; comment"))
    pad = pad_inductor(path)
    assert pad.inductance == pytest.approx(0.45e-9)
    assert pad.resistance == pytest.approx(4.5553e9 * 0.45e-9)


@pytest.mark.parametrize("line", [
    "xl_pad rf_in core_in inductor 0.7n",
    "xl_pad rf_in core_in inductor l=0.7q",
    "xl_pad rf_in core_in inductr l=0.7n",
    "xl_pad rf_in x inductor l=0.7n",
    "* xl_pad rf_in core_in inductor l=0.7n",
])
def test_pad_inductor_garbled_or_missing_refused(tmp_path, line):
    path = tmp_path / "lna.sp"
    path.write_text(LNA_OPEN.format(pad=line))
    with pytest.raises(InputError):
        pad_inductor(path)


def test_fixture_extra_pad_capacitance(tmp_path):
    board = tmp_path / "fixture.sp"
    lines = ["lbond a b 1n", "rbond b c 0.1", "lpaddle vss p 0.1n", "rpaddle p 0 0.01", "cpad rf_in vss 50f"]
    board.write_text("\n".join([*lines, "cpad_extra rf_in vss {pad_extra}", ".param pad_extra = 20f"]) + "\n")
    assert fixture(board).pad_c == pytest.approx(70e-15)
    board.write_text("\n".join([*lines, "cpad_extra rf_in vss {other}"]) + "\n")
    with pytest.raises(InputError):
        fixture(board)


def test_reference_deck_holds_the_benches_amplifier(tmp_path, monkeypatch):
    cells = tmp_path / "ihp-sg13g2" / decks.KIT_FILES["sg13g2_stdcell.spice"]
    cells.parent.mkdir(parents=True)
    cells.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    for kind in ("sp", "noise", "psr"):
        lines = decks.reference_deck("header.spice", "cells.spice", kind, "11")
        bench = (decks.ROOT / "benches" / f"{kind}.sp").read_text().splitlines()
        assert [line for line in bench if line.startswith("xdut")][0] in lines
        names = [line.split()[0] for line in lines if line.split()]
        for name in ("xl_pad", "xcore", "cpad", "cpad_extra", "xesd_vdd", "xesd_vss", "xen_driver",
                     "xg1_driver", "xg0_driver"):
            assert name in names
        includes = [line for line in lines if line.startswith(".include")]
        assert not any(line.endswith(("lna_core.sp", decks.ESD_LIBRARY)) for line in includes)
        assert f".include {cells}" in includes


@pytest.mark.parametrize("code, g1, g0", [("11", "1", "1"), ("10", "1", "0"), ("01", "0", "1"), ("00", "0", "0")])
def test_code_reaches_every_deck(tmp_path, monkeypatch, code, g1, g0):
    cells = tmp_path / "ihp-sg13g2" / decks.KIT_FILES["sg13g2_stdcell.spice"]
    cells.parent.mkdir(parents=True)
    cells.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    reference = decks.reference_deck("header.spice", "cells.spice", "sp", code)
    assert f"vg1 g1_pin 0 {{{g1}*vdd}}" in reference
    assert f"vg0 g0_pin 0 {{{g0}*vdd}}" in reference
    pins = {"1": "vdd", "0": "0"}
    core = f"xcore rf_in rf_out vdd {pins[g1]} {pins[g0]} vdd 0 x fb vb1 a pk1 pk2 b lna_core"
    assert core in decks.admittance_deck("header.spice", "cells.spice", code)
    assert core in decks.noise_deck("header.spice", "cells.spice", code)


@pytest.mark.parametrize("code", ["", "1", "12", "110", "ab", None])
def test_unknown_code_refused(code):
    with pytest.raises(InputError):
        decks.code_bits(code)


def test_gain_code_from_the_rows_pins():
    assert bench.gain_code({}) == "11"
    assert bench.gain_code({"SIGNOFF_G1": "0.0", "SIGNOFF_G0": "1.0"}) == "01"
    assert bench.gain_code({"SIGNOFF_G1": "1", "SIGNOFF_G0": "0"}) == "10"
    for bad in ({"SIGNOFF_G1": "0.5"}, {"SIGNOFF_G0": "high"}, {"SIGNOFF_G1": "-1"}):
        with pytest.raises(InputError):
            bench.gain_code(bad)


def test_esd_deck_takes_the_fixtures_pair():
    lines = decks.esd_deck("header.spice")
    assert "xesd_vdd vdd rf_in vss diodevdd_2kv" in lines
    assert "xesd_vss vdd rf_in vss diodevss_2kv" in lines


def test_esd_beyond_the_rails_refused(tmp_path):
    board = tmp_path / "fixture.sp"
    board.write_text("xesd_vdd vdd_board rf_in vss diodevdd_2kv\n")
    with pytest.raises(InputError):
        decks.esd_lines(board)
    board.write_text("cpad rf_in vss 50f\n")
    with pytest.raises(InputError):
        decks.esd_lines(board)
