import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from measure import DeadBiasError, InputError
from measure.ngspice import read_printed
from measure.settle import settle_to_percent, time_mean

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "post"

spec = importlib.util.spec_from_file_location("post", ROOT / "benches" / "post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def test_read_printed_values():
    values = read_printed(CASES / "op_alive.txt")
    assert values == {"idd": pytest.approx(12.5e-3), "vb1": pytest.approx(0.56)}


@pytest.mark.parametrize("name", ["op_garbled.txt", "missing.txt"])
def test_read_printed_refuses(name):
    with pytest.raises(InputError):
        read_printed(CASES / name)


def test_alive_refuses_dead_bias(tmp_path):
    (tmp_path / "op.txt").write_text((CASES / "op_dead.txt").read_text())
    with pytest.raises(DeadBiasError):
        post.alive(tmp_path)
    (tmp_path / "op.txt").write_text((CASES / "op_alive.txt").read_text())
    assert post.alive(tmp_path)["idd"] == pytest.approx(12.5e-3)


def test_time_mean_of_known_ramp():
    t = np.array([0.0, 1e-9, 3e-9, 10e-9])
    y = 2.0 * t / 1e-9
    # mean of 2t over 2..6 ns is 8
    assert time_mean(t, y, 2e-9, 6e-9) == pytest.approx(8.0, rel=1e-6)


def test_time_mean_weights_time_not_samples():
    t = np.concatenate([np.linspace(0, 1e-9, 1000), [10e-9]])
    y = np.zeros_like(t)
    y[-1] = 9.0
    # linear from 0 at 1 ns to 9 at 10 ns: mean over 1..10 ns is 4.5
    assert time_mean(t, y, 1e-9, 10e-9) == pytest.approx(4.5, rel=1e-3)


@pytest.mark.parametrize("window", [(-1e-9, 5e-9), (2e-9, 11e-9), (5e-9, 5e-9)])
def test_time_mean_refuses_window_outside(window):
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(InputError):
        time_mean(t, t, *window)


def test_settle_to_percent_known_exponential():
    t = np.linspace(0, 400e-9, 40001)
    v = 0.6 * (1 - np.exp(-np.clip(t - 20e-9, 0, None) / 10e-9))
    # 1% of final after 10 ns * ln(100) = 46.05 ns
    assert settle_to_percent(t, v, 0.6, 20e-9) * 1e9 == pytest.approx(46.05, abs=0.05)


def test_settle_to_percent_uses_given_final_not_last_sample():
    t = np.linspace(0, 400e-9, 4001)
    v = np.full_like(t, 0.59)
    with pytest.raises(InputError):
        settle_to_percent(t, v, 0.6, 20e-9, percent=1.0 / 1.2)


def write_tone(path, t, amp):
    out = amp * np.sin(2 * np.pi * 7.25e9 * t)
    with open(path, "w") as file:
        file.write(" time out\n")
        for row in zip(t, out):
            file.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def write_wake_run(folder, error_db):
    """A wake record: tone on 5 ns after enable, with a bias error of error_db(t)."""
    gain = 6.0
    emf = post.WAKE_EMF_V
    settled = gain * emf
    t = np.arange(0.0, 400e-9, 1.0 / (7.25e9 * 100))
    amp = np.where(t < post.WAKE_EVENT_S + 5e-9, 0.0, settled * 10 ** (-error_db(t) / 20))
    out = amp * np.sin(2 * np.pi * 7.25e9 * t)
    bias = np.where(t < post.WAKE_EVENT_S, 0.0, 0.6)
    with open(folder / "wake.dat", "w") as file:
        file.write(" time out vb1 vb3 vbs enh\n")
        for row in zip(t, out, bias, bias, bias, bias):
            file.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    (folder / "ac.dat").write_text(
        " frequency gain_ac gain_ac\n 7.250000e+09 %.9e 0.000000e+00\n" % gain
    )
    (folder / "op.txt").write_text("idd = 1.3e-02\nvb1 = 0.6\nvb3 = 0.6\nvbs = 0.6\n")


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_wake_clean_step(tmp_path, capsys):
    write_wake_run(tmp_path, lambda t: np.zeros_like(t))
    post.post_wake(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["settle_ns"] == pytest.approx(5.0, abs=0.5)
    assert found["gain_db"] == pytest.approx(20 * np.log10(12.0), abs=0.05)
    assert found["tail_error_db"] < 0.05


def test_wake_drifting_tail_is_timed_against_the_reference(tmp_path, capsys):
    # 2 dB low at 100 ns, recovering with 300 ns: within 1 dB at 308 ns, 0.79 dB low at the end
    write_wake_run(tmp_path, lambda t: np.where(t < 100e-9, 2.0, 2.0 * np.exp(-(t - 100e-9) / 300e-9)))
    post.post_wake(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["settle_ns"] == pytest.approx(308.0 - post.WAKE_EVENT_S * 1e9, abs=3.0)
    assert found["tail_error_db"] == pytest.approx(0.79, abs=0.03)


def write_rewake_run(folder, short_on_s, edge_on_s):
    """Both rewake records, each with the tone back at full amplitude from the given time."""
    gain = 6.0
    settled = gain * post.WAKE_EMF_V
    for name, end, on in (("short.dat", 305e-9, short_on_s), ("edge.dat", 335e-9, edge_on_s)):
        t = np.arange(0.0, end, 1.0 / (7.25e9 * 100))
        write_tone(folder / name, t, np.where(t < on, 0.0, settled))
    (folder / "ac.dat").write_text(" frequency gain_ac gain_ac\n 7.250000e+09 %.9e 0.000000e+00\n" % gain)
    (folder / "op.txt").write_text("idd = 1.3e-02\n")


@pytest.mark.parametrize("short_on, edge_on", [(120e-9, 180e-9), (180e-9, 120e-9)])
def test_rewake_times_each_record_from_its_last_edge(tmp_path, capsys, short_on, edge_on):
    write_rewake_run(tmp_path, short_on, edge_on)
    post.post_rewake_short(tmp_path)
    short = figures(capsys.readouterr().out)["settle_ns"]
    post.post_rewake_edge(tmp_path)
    edge = figures(capsys.readouterr().out)["settle_ns"]
    # the envelope is sampled at period centres, so an entry reads up to one period late
    assert short == pytest.approx((short_on - post.REWAKE_SHORT_EVENT_S) * 1e9, abs=0.3)
    assert edge == pytest.approx((edge_on - post.REWAKE_EDGE_EVENT_S) * 1e9, abs=0.3)


@pytest.mark.parametrize("post_function, record", [("post_rewake_short", "short.dat"), ("post_rewake_edge", "edge.dat")])
def test_rewake_refuses_a_missing_record(tmp_path, post_function, record):
    write_rewake_run(tmp_path, 120e-9, 180e-9)
    (tmp_path / record).unlink()
    with pytest.raises(InputError):
        getattr(post, post_function)(tmp_path)


def write_bias_run(folder, im1, headroom):
    (folder / "currents.txt").write_text(
        f"iref = 5.0e-05\nim1 = {im1:.6e}\nim1r = 3.0e-04\nim3 = 3.0e-03\nisink = 3.0e-03\nidd = 1.3e-02\n")
    (folder / "headroom.txt").write_text("".join(f"{name} = {value}\n" for name, value in headroom.items()))


@pytest.mark.parametrize("order", [("bias_m1c", "gain_m3"), ("gain_m3", "bias_m1c")])
def test_bias_figures(tmp_path, capsys, order):
    values = {"bias_m1c": 0.062, "gain_m3": 0.240}
    write_bias_run(tmp_path, 19.0 * 1.02 * 3.0e-4, {name: values[name] for name in order})
    post.post_bias(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["headroom_min_mv"] == pytest.approx(62.0)
    assert found["iref_ua"] == pytest.approx(50.0)
    assert found["m1_replica_error_pct"] == pytest.approx(2.0, abs=1e-6)


def test_bias_replica_error_sign(tmp_path, capsys):
    write_bias_run(tmp_path, 19.0 * 0.97 * 3.0e-4, {"gain_m3": 0.24})
    post.post_bias(tmp_path)
    assert figures(capsys.readouterr().out)["m1_replica_error_pct"] == pytest.approx(-3.0, abs=1e-6)


@pytest.mark.parametrize("garble", ["missing", "empty", "text"])
def test_bias_refuses_a_bad_headroom_table(tmp_path, garble):
    write_bias_run(tmp_path, 5.7e-3, {"gain_m3": 0.24})
    if garble == "missing":
        (tmp_path / "headroom.txt").unlink()
    elif garble == "empty":
        (tmp_path / "headroom.txt").write_text("")
    else:
        (tmp_path / "headroom.txt").write_text("gain_m3 = low\n")
    with pytest.raises(InputError):
        post.post_bias(tmp_path)


CORE = "n.xdut.xmacro.xcore."
M1_DEVICE = CORE + "xinput.xm1_1.nsg13_lv_nmos"
SMALL_DEVICES = [CORE + name for name in ("xinput.xm2.nsg13_lv_nmos", "xinput.xrf.nr1", "xinput.xrl1.nr1",
                                          "xgain.xm3_1.nsg13_lv_nmos", "xgain.xm4a.nsg13_lv_nmos", "xgain.xrl2.nr1",
                                          "xbuffer.xm5.nsg13_lv_nmos", "xbias.xmp1.nsg13_lv_pmos")]
SMALL_DEVICES += ["r.xl_pad.r1", "d.xesd_vdd.diodevdd_2kv"]
LIN_DEVICE = "r.xdut.xmacro.xinductors.xl_in.r1"
M1C_DEVICE = CORE + "xinput.xm1c.nsg13_lv_nmos"
REST_DEVICE = "r.xdut.xmacro.xinductors.xl_d1.r1"
THERMAL_50 = np.sqrt(4.0 * 1.380649e-23 * 290.0 * 50.0)


def write_noise_terms_run(folder, lin_center, m1c_center):
    """Output noise shares of F - 1 per device, F = 2 at 7.25 GHz and 5 at the band edges."""
    shares = {M1_DEVICE: np.array([0.2, 0.4, 0.3]), LIN_DEVICE: np.array([0.3, lin_center, 0.1]),
              M1C_DEVICE: np.array([0.1, m1c_center, 0.3])}
    shares |= {name: np.full(3, 0.01) for name in SMALL_DEVICES}
    shares[REST_DEVICE] = 1.0 - sum(shares.values())
    total = 1e-16
    vectors = {"frequency": np.array([6.0e9, 7.25e9, 8.5e9]),
               "inoise_spectrum": THERMAL_50 * np.array([2.0, 1.0, 2.0])}
    for name, share in shares.items():
        vectors["onoise_" + name] = np.sqrt(share * total)
    for source, fraction in (("idid", 0.6), ("igig", 0.3), ("rgate", 0.08)):
        vectors[f"onoise_{M1_DEVICE}_{source}"] = np.sqrt(fraction * shares[M1_DEVICE] * total)
    vectors["onoise_spectrum"] = np.full(3, np.sqrt(total))

    names = list(vectors)
    lines = ["Title: * noise terms", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 3", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(3):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
    (folder / "noise_terms.raw").write_text("\n".join(lines) + "\n")

    s_id = 4.0 * 1.380649e-23 * 300.0 * 0.8 * 0.065
    (folder / "op.txt").write_text(f"idd = 1.3e-02\nm1_gm = 0.065\nm1_sid = {s_id:.9e}\nm1_cigid = 0.5\n"
                                   "m1_kelvin = 300.0\nm2_gm = 0.01\nm2_sid = 1.5e-22\nsink_sid = 1.7e-22\n"
                                   "rf_ohm = 200.0\nrl1_ohm = 150.0\n")


@pytest.mark.parametrize("lin_center, m1c_center", [(0.25, 0.15), (0.15, 0.25)])
def test_noise_terms_figures(tmp_path, capsys, lin_center, m1c_center):
    write_noise_terms_run(tmp_path, lin_center, m1c_center)
    post.post_noise_terms(tmp_path)
    out = capsys.readouterr().out
    found = figures(out)
    assert found["nf_center_db"] == pytest.approx(3.0103, abs=1e-4)
    largest = {name: value for name, value in found.items() if name.startswith("f_")}
    assert largest == {"f_m1": pytest.approx(0.4), "f_lin": pytest.approx(lin_center), "f_m1c": pytest.approx(m1c_center)}
    assert "L_in loss" in out and "M1 channel (idid)" in out


def test_noise_terms_channel_references(tmp_path, capsys):
    write_noise_terms_run(tmp_path, 0.25, 0.15)
    post.post_noise_terms(tmp_path)
    found = figures(capsys.readouterr().out)
    open_loop = 300.0 / 290.0 * 0.8 * 0.75 / (0.065 * 50.0)
    assert found["m1_channel_closed"] == pytest.approx(0.6 * 0.4)
    assert found["m1_gamma"] == pytest.approx(0.8)
    assert found["r_feedback_ohm"] == pytest.approx(300.0)
    assert found["m1_channel_open"] == pytest.approx(open_loop, rel=1e-5)
    assert found["m1_channel_equation"] == pytest.approx(open_loop * (1.0 + 50.0 / 300.0) ** 2, rel=1e-5)


@pytest.mark.parametrize("garble", ["no raw", "no cigid", "renamed l_in", "dead bias"])
def test_noise_terms_refuse(tmp_path, garble):
    write_noise_terms_run(tmp_path, 0.25, 0.15)
    op = tmp_path / "op.txt"
    raw = tmp_path / "noise_terms.raw"
    if garble == "no raw":
        raw.unlink()
    elif garble == "no cigid":
        op.write_text("".join(line + "\n" for line in op.read_text().splitlines() if "cigid" not in line))
    elif garble == "renamed l_in":
        raw.write_text(raw.read_text().replace("xl_in", "xl_input"))
    else:
        op.write_text(op.read_text().replace("idd = 1.3e-02", "idd = 1.0e-05"))
    with pytest.raises((InputError, DeadBiasError)):
        post.post_noise_terms(tmp_path)


def write_code_change_run(folder, first_on_s, second_on_s):
    """The code change record: 2 mV from the start, then the first code's level and the second's,
    each reached only at the given time."""
    levels = {"00": 0.5e-3, "10": 2e-3}
    t = np.arange(0.0, 125e-9, 1.0 / (7.25e9 * 100))
    amp = np.where(t < 5e-9, 4e-3, np.where(t < first_on_s, 4e-3, levels["00"]))
    amp = np.where(t < 65e-9, amp, np.where(t < second_on_s, levels["00"], levels["10"]))
    write_tone(folder / "code_change.dat", t, amp)
    for code, level in levels.items():
        (folder / f"ac_{code}.dat").write_text(
            " frequency gain_ac gain_ac\n 7.250000e+09 %.9e 0.000000e+00\n" % (level / post.WAKE_EMF_V))
    (folder / "op.txt").write_text("idd = 1.3e-02\n")


@pytest.mark.parametrize("first_on, second_on, worst", [(15e-9, 70e-9, 10.0), (8e-9, 90e-9, 25.0)])
def test_code_change_times_each_edge_against_its_code(tmp_path, capsys, first_on, second_on, worst):
    write_code_change_run(tmp_path, first_on, second_on)
    post.post_code_change(tmp_path)
    assert figures(capsys.readouterr().out)["settle_ns"] == pytest.approx(worst, abs=0.3)


def test_code_change_refuses_a_level_that_never_settles(tmp_path):
    write_code_change_run(tmp_path, 15e-9, 70e-9)
    (tmp_path / "ac_10.dat").write_text(" frequency gain_ac gain_ac\n 7.250000e+09 %.9e 0.000000e+00\n" % 1.0)
    with pytest.raises(Exception):
        post.post_code_change(tmp_path)


def write_steps_run(folder, levels, currents=(13.3e-3,) * 4, delays=(180e-12,) * 4):
    f = np.linspace(6e9, 8.5e9, 51)
    for code, level, current, delay in zip(post.CODES, levels, currents, delays):
        s21 = level * np.exp(-2j * np.pi * f * delay)
        s11 = np.full(len(f), 0.1 + 0j)
        with open(folder / f"sp_{code}.dat", "w") as file:
            file.write(" frequency S_1_1 S_1_1 S_2_1 S_2_1\n")
            for row in zip(f, s11.real, s11.imag, s21.real, s21.imag):
                file.write(" ".join(f"{value:.9e}" for value in row) + "\n")
        (folder / f"op_{code}.txt").write_text(f"idd = {current:.6e}\n")


def test_steps_of_halving_gains(tmp_path, capsys):
    write_steps_run(tmp_path, (8.0, 4.0, 2.0, 1.0), currents=(13.3e-3, 13.3e-3, 13.5e-3, 13.3e-3),
                    delays=(180e-12, 185e-12, 178e-12, 181e-12))
    post.post_steps(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["step_11_10_db"] == pytest.approx(6.0206, abs=1e-3)
    assert found["step_error_db"] == pytest.approx(0.0206, abs=1e-3)
    assert found["band_step_error_db"] == pytest.approx(0.0206, abs=1e-3)
    assert found["delay_change_ps"] == pytest.approx(7.0, abs=0.01)
    assert found["supply_change_pct"] == pytest.approx(1.504, abs=0.01)


@pytest.mark.parametrize("levels, error", [((8.0, 4.0, 1.0, 0.5), 6.04), ((8.0, 2.0, 1.0, 0.5), 6.04),
                                           ((1.0, 2.0, 4.0, 8.0), 12.02)])
def test_steps_find_the_wrong_step(tmp_path, capsys, levels, error):
    write_steps_run(tmp_path, levels)
    post.post_steps(tmp_path)
    assert figures(capsys.readouterr().out)["step_error_db"] == pytest.approx(error, abs=0.01)


def test_steps_refuse_a_dead_code_or_a_missing_sweep(tmp_path):
    write_steps_run(tmp_path, (8.0, 4.0, 2.0, 1.0), currents=(13.3e-3, 13.3e-3, 1e-6, 13.3e-3))
    with pytest.raises(DeadBiasError):
        post.post_steps(tmp_path)
    write_steps_run(tmp_path, (8.0, 4.0, 2.0, 1.0))
    (tmp_path / "sp_01.dat").unlink()
    with pytest.raises(InputError):
        post.post_steps(tmp_path)


def write_compression_run(folder, knee_dbm, levels=(-40, -34, -30, -27, -24, -21, -18, -15, -12, -9)):
    """Records of a 10 dB amplifier whose gain falls 1 dB at knee_dbm."""
    t = np.arange(0.0, 25e-9, 1.0 / (7.25e9 * 40))
    for level in levels:
        emf = 2.0 * np.sqrt(2.0 * 50.0 * 10 ** ((level - 30.0) / 10.0))
        ratio = 10 ** ((level - knee_dbm) / 10)
        gain = 10 ** (10 / 20) * (1 - (1 - 10 ** (-1 / 20)) * ratio)
        write_tone(folder / f"level_{level}.dat", t, gain * emf / 2.0)
    (folder / "op.txt").write_text("idd = 1.3e-02\n")


@pytest.mark.parametrize("knee", [-26.0, -16.0])
def test_compression_of_a_known_knee(tmp_path, capsys, knee):
    write_compression_run(tmp_path, knee)
    post.post_compression(tmp_path)
    found = figures(capsys.readouterr().out)
    lowest = 10.0 + 20 * np.log10(1 - (1 - 10 ** (-1 / 20)) * 10 ** ((-40 - knee) / 10))
    assert found["gain_db"] == pytest.approx(lowest, abs=0.03)
    assert found["p1db_dbm"] == pytest.approx(knee, abs=0.4)


def test_compression_refuses_too_few_or_misnamed_records(tmp_path):
    write_compression_run(tmp_path, -20.0, levels=(-40, -34))
    with pytest.raises(InputError):
        post.post_compression(tmp_path)
    write_compression_run(tmp_path, -20.0)
    (tmp_path / "level_-40.dat").rename(tmp_path / "level_low.dat")
    with pytest.raises(InputError):
        post.post_compression(tmp_path)
