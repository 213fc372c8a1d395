import numpy as np
import pytest

from measure import InputError, UndecidedError
from measure.noise import (
    BOLTZMANN,
    band_max_nf_db,
    channel_gamma,
    device_noise_powers,
    excess_noise_terms,
    group_devices,
    noise_factor,
    noise_figure_db,
    open_loop_channel_term,
    read_noise_raw,
    shunt_feedback_channel_term,
    split_by_source,
    uncorrelated_drain_noise,
)

R_SOURCE = 50.0
THERMAL = np.sqrt(4.0 * BOLTZMANN * 290.0 * R_SOURCE)


def test_amplifier_as_noisy_as_the_source_is_3_db():
    assert noise_factor(THERMAL, R_SOURCE) == pytest.approx(2.0)
    assert noise_figure_db(THERMAL, R_SOURCE) == pytest.approx(3.0103, abs=1e-4)


def test_noiseless_amplifier_is_0_db():
    assert noise_figure_db(0.0, R_SOURCE) == 0.0


def test_source_resistance_scales_the_reference():
    # the same density against 200 ohm is a quarter of the excess noise
    assert noise_factor(THERMAL, 4 * R_SOURCE) == pytest.approx(1.25)


@pytest.mark.parametrize("worst_first", [True, False])
def test_band_max_in_both_orders(worst_first):
    freq = np.array([5e9, 6e9, 7e9, 8e9, 9e9])
    inside = [THERMAL * 2, THERMAL, THERMAL / 2]
    if not worst_first:
        inside.reverse()
    density = np.array([THERMAL * 10] + inside + [THERMAL * 10])
    assert band_max_nf_db(freq, density, R_SOURCE, 6e9, 8e9) == pytest.approx(10 * np.log10(5.0))


@pytest.mark.parametrize(
    "vn_in, r_source",
    [(-1e-9, 50.0), (np.nan, 50.0), (1e-9, 0.0), (1e-9, -50.0), (1e-9 + 1e-10j, 50.0), (None, 50.0)],
)
def test_noise_factor_refuses(vn_in, r_source):
    with pytest.raises(InputError):
        noise_factor(vn_in, r_source)


def test_band_too_narrow():
    freq = np.array([5e9, 6e9, 7e9, 8e9, 9e9])
    with pytest.raises(UndecidedError):
        band_max_nf_db(freq, np.full(5, THERMAL), R_SOURCE, 6.1e9, 7.9e9)


def write_raw(path, vectors, flags="real"):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: * test", "Date: today", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage-density'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n\n")


FREQ = np.array([6.0e9, 7.25e9, 8.5e9])
M1 = "n.x1.xm1.nsg13_lv_nmos"
RF = "n.x1.xrf.nr1"


def two_device_run(m1_density=3e-9, rf_density=1e-9, inoise=THERMAL):
    """M1 with two named sources, a resistor with a spaced source name, and the spectra."""
    m1 = np.full(3, m1_density)
    rf = np.full(3, rf_density)
    return {
        "frequency": FREQ,
        "inoise_spectrum": np.full(3, inoise),
        f"onoise_{M1}": m1,
        f"onoise_{M1}_idid": m1 * np.sqrt(0.64),
        f"onoise_{M1}_igig": m1 * np.sqrt(0.36),
        f"onoise_{RF}": rf,
        f"onoise_{RF}_body thermal noise": rf,
        "onoise_spectrum": np.sqrt(m1**2 + rf**2),
    }


def test_raw_reads_names_with_spaces(tmp_path):
    write_raw(tmp_path / "terms.raw", two_device_run())
    vectors = read_noise_raw(tmp_path / "terms.raw")
    assert vectors["frequency"] == pytest.approx(FREQ)
    assert vectors[f"onoise_{RF}_body thermal noise"] == pytest.approx(np.full(3, 1e-9))
    assert vectors["inoise_spectrum"] == pytest.approx(np.full(3, THERMAL))


def test_raw_merges_a_repeated_source_by_power(tmp_path):
    run = two_device_run()
    path = tmp_path / "terms.raw"
    write_raw(path, run)
    # psp writes its two flicker sources under one name
    text = path.read_text().replace(f"{M1}_igig", f"{M1}_flicker").replace(f"{M1}_idid", f"{M1}_flicker")
    path.write_text(text)
    vectors = read_noise_raw(path)
    assert vectors[f"onoise_{M1}_flicker"] == pytest.approx(np.full(3, 3e-9))


def garble(path, change):
    text = path.read_text()
    if change == "complex":
        text = text.replace("Flags: real", "Flags: complex")
    elif change == "short":
        text = "\n".join(text.splitlines()[:-4]) + "\n"
    elif change == "text":
        text = text.replace("\t1.000000000000000e-09", "\tnone", 1)
    elif change == "negative":
        text = text.replace("\t1.000000000000000e-09", "\t-1.000000000000000e-09", 1)
    elif change == "index":
        text = text.replace("\t2\tonoise_", "\t7\tonoise_", 1)
    elif change == "no spectrum":
        text = text.replace("onoise_spectrum", "onoise_total")
    elif change == "count":
        text = text.replace("No. Points: 3", "No. Points: 4")
    path.write_text(text)


@pytest.mark.parametrize("change", ["complex", "short", "text", "negative", "index", "no spectrum", "count"])
def test_raw_refuses_a_garbled_file(tmp_path, change):
    path = tmp_path / "terms.raw"
    write_raw(path, two_device_run())
    garble(path, change)
    with pytest.raises(InputError):
        read_noise_raw(path)


@pytest.mark.parametrize("text", [None, ""])
def test_raw_refuses_a_missing_or_empty_file(tmp_path, text):
    path = tmp_path / "terms.raw"
    if text is not None:
        path.write_text(text)
    with pytest.raises(InputError):
        read_noise_raw(path)


def test_device_powers_skip_the_sources():
    powers = device_noise_powers(two_device_run())
    assert set(powers) == {M1, RF}
    assert powers[M1] == pytest.approx(np.full(3, 9e-18))
    assert powers[RF] == pytest.approx(np.full(3, 1e-18))


def test_device_powers_refuse_a_missing_device():
    run = two_device_run()
    del run[f"onoise_{RF}"], run[f"onoise_{RF}_body thermal noise"]
    with pytest.raises(InputError):
        device_noise_powers(run)


def test_device_powers_refuse_a_run_without_device_vectors():
    run = {name: value for name, value in two_device_run().items() if not name.startswith("onoise_n.")}
    with pytest.raises(InputError):
        device_noise_powers(run)


def test_excess_terms_share_f_minus_one():
    # inoise of one source resistor makes F = 2, and M1 holds 90% of the output power
    run = two_device_run()
    terms = excess_noise_terms(run, device_noise_powers(run), R_SOURCE)
    assert terms[M1] == pytest.approx(np.full(3, 0.9))
    assert terms[RF] == pytest.approx(np.full(3, 0.1))


def test_excess_terms_follow_f():
    run = two_device_run(inoise=THERMAL * np.sqrt(3.0))
    terms = excess_noise_terms(run, device_noise_powers(run), R_SOURCE)
    assert terms[RF] == pytest.approx(np.full(3, 0.3))


def test_excess_terms_refuse_a_negative_power():
    run = two_device_run()
    with pytest.raises(InputError):
        excess_noise_terms(run, {"m1": -np.ones(3)}, R_SOURCE)


def test_split_by_source_keeps_the_remainder():
    parts = split_by_source(two_device_run(), [M1], ["idid"])
    assert parts["idid"] == pytest.approx(np.full(3, 0.64 * 9e-18))
    assert parts["other"] == pytest.approx(np.full(3, 0.36 * 9e-18))


def test_split_by_source_refuses_sources_above_the_device():
    run = two_device_run()
    run[f"onoise_{M1}_idid"] = run[f"onoise_{M1}"] * 1.1
    with pytest.raises(InputError):
        split_by_source(run, [M1], ["idid"])
    with pytest.raises(InputError):
        split_by_source(run, [M1], ["rgate"])


@pytest.mark.parametrize("names", [["n.x.xm1.n", "n.x.xm1c.n"], ["n.x.xm1c.n", "n.x.xm1.n"]])
def test_groups_take_the_first_match_in_either_order(names):
    members = group_devices(names + ["r.x.xl_d1.r1"], [("m1c", r"\.xm1c\."), ("m1", r"\.xm1")])
    assert members == {"m1c": ["n.x.xm1c.n"], "m1": ["n.x.xm1.n"], "rest": ["r.x.xl_d1.r1"]}


def test_groups_refuse_a_group_that_matches_nothing():
    with pytest.raises(InputError):
        group_devices(["n.x.xm1.n"], [("m1", r"\.xm1\."), ("m2", r"\.xm2\.")])


def test_channel_terms_known_answer():
    gm = 0.065
    temperature = 300.0
    s_id = 4.0 * BOLTZMANN * temperature * 0.8 * gm
    assert channel_gamma(s_id, gm, temperature) == pytest.approx(0.8)
    open_loop = open_loop_channel_term(s_id, gm, R_SOURCE)
    assert open_loop == pytest.approx(300.0 / 290.0 * 0.8 / (gm * R_SOURCE))
    assert shunt_feedback_channel_term(s_id, gm, R_SOURCE, 300.0) == pytest.approx(open_loop * (1 + 50 / 300) ** 2)
    assert uncorrelated_drain_noise(s_id, 0.5) == pytest.approx(0.75 * s_id)


@pytest.mark.parametrize("s_id, gm", [(0.0, 0.065), (-1e-22, 0.065), (1e-22, 0.0), (1e-22, -0.065), (np.nan, 0.065), (None, 0.065)])
def test_channel_terms_refuse(s_id, gm):
    with pytest.raises(InputError):
        channel_gamma(s_id, gm, 300.0)
    with pytest.raises(InputError):
        open_loop_channel_term(s_id, gm, R_SOURCE)


@pytest.mark.parametrize("c_igid", [1.0, -0.1, np.nan])
def test_uncorrelated_drain_noise_refuses(c_igid):
    with pytest.raises(InputError):
        uncorrelated_drain_noise(1e-22, c_igid)
