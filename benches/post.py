#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import DeadBiasError  # noqa: E402
from measure import InputError  # noqa: E402
from measure import bias, compression, gain_steps, intercept, loop, noise, settle, sparam  # noqa: E402
from measure.ngspice import check_log, read_printed, read_wrdata  # noqa: E402
from measure.settle import settle_to_percent, time_mean  # noqa: E402
from measure.report import print_figure  # noqa: E402

BAND = (6.0e9, 8.5e9)
CENTER_HZ = 7.25e9
SOURCE_OHM = 50.0

# -40 dbm available from 50 ohm
WAKE_EMF_V = 6.3246e-3
WAKE_EVENT_S = 5e-9
WAKE_HOLD_S = 60e-9

# last enable edge of each rewake record
REWAKE_SHORT_EVENT_S = 35e-9
REWAKE_EDGE_EVENT_S = 65e-9

# code changes of the code_change record: edge, new code, end of its window (none for the record's end)
CODE_EDGES = ((5e-9, "00", 65e-9), (65e-9, "10", None))
CODE_HOLD_S = 10e-9

# two tones each, 5 dB apart and low enough for a 3:1 slope
TONE_LEVELS_DBM = {"low.dat": -50.0, "high.dat": -45.0}
TONE_WINDOW_S = (30e-9, 50e-9)

# gain codes from full gain down, each 6 db below the last
CODES = ("11", "10", "01", "00")
STEP_DB = 6.0

# the settled part of each compression record, to its end
COMPRESSION_START_S = 15e-9

IDD_DESIGN_A = 13.3e-3
M1_REPLICA_RATIO = 19.0
IREF_DESIGN_A = 50e-6
REF_RESISTOR_OHM = 3000.0


def alive(run, name="op.txt", minimum_a=0.5 * IDD_DESIGN_A):
    """The enabled operating point's printed values, refused when its supply current is dead."""
    op = read_printed(run / name)
    idd = op["idd"]
    if idd < minimum_a:
        raise DeadBiasError(f"{name}: enabled supply current {idd * 1e3:.3f} mA is below {minimum_a * 1e3:.2f} mA")
    return op


def post_sp(run):
    alive(run)
    data = read_wrdata(run / "sp.dat")
    f = data["frequency"].real
    s11, s12, s21, s22 = (data[name] for name in ("S_1_1", "S_1_2", "S_2_1", "S_2_2"))
    print_figure("s21_min_db", sparam.band_min_db(f, s21, *BAND))
    print_figure("s11_max_db", sparam.band_max_db(f, s11, *BAND))
    print_figure("s21_center_db", sparam.db20(sparam.value_at(f, s21, CENTER_HZ)))
    print_figure("mu_min", float(np.min(sparam.mu(s11, s12, s21, s22))))


def post_steps(run):
    currents = [alive(run, f"op_{code}.txt")["idd"] for code in CODES]
    sweeps = [read_wrdata(run / f"sp_{code}.dat") for code in CODES]
    f = sweeps[0]["frequency"].real
    if any(not np.array_equal(sweep["frequency"].real, f) for sweep in sweeps[1:]):
        raise InputError("the codes were swept at different frequencies")
    gains = [sweep["S_2_1"] for sweep in sweeps]

    centre = [sparam.value_at(f, gain, CENTER_HZ) for gain in gains]
    centre_steps = gain_steps.steps_db([CENTER_HZ], [[value] for value in centre])[:, 0]
    delays = [gain_steps.group_delay_s(f, gain, CENTER_HZ) for gain in gains]
    for code, value, delay, sweep in zip(CODES, centre, delays, sweeps):
        print(f"code {code}: S21 {sparam.db20(value):.3f} dB at 7.25 GHz, group delay {delay * 1e12:.2f} ps, "
              f"S11 {sparam.band_max_db(f, sweep['S_1_1'], *BAND):.2f} dB at most")
    for (high, low), step in zip(zip(CODES, CODES[1:]), centre_steps):
        print_figure(f"step_{high}_{low}_db", step)
    print_figure("step_error_db", gain_steps.step_error_db(centre_steps, STEP_DB))
    print_figure("band_step_error_db", gain_steps.step_error_db(gain_steps.band_steps_db(f, gains, *BAND), STEP_DB))
    print_figure("delay_change_ps", gain_steps.largest_change(delays) * 1e12)
    print_figure("supply_change_pct", gain_steps.change_from_first_pct(currents))


def post_noise(run):
    alive(run)
    data = read_wrdata(run / "noise.dat")
    f = data["frequency"].real
    print_figure("nf_max_db", noise.band_max_nf_db(f, data["inoise_spectrum"].real, SOURCE_OHM, *BAND))


NOISE_GROUPS = (
    ("m1", r"\.xinput\.xm1_\d+\.", "M1"),
    ("m1c", r"\.xinput\.xm1c\.", "M1C"),
    ("m2", r"\.xinput\.xm2[sf]?\.", "M2, sink and footer"),
    ("rf", r"\.xinput\.xrf\.", "R_F"),
    ("rl1", r"\.xinput\.xrl1\.", "R_L1"),
    ("lin", r"\.xinductors\.xl_in\.r1$", "L_in loss"),
    ("lpad", r"\.xl_pad\.r1$", "L_pad loss"),
    ("esd", r"\.xesd_v", "ESD pair"),
    ("m3", r"\.xgain\.xm3_\d+\.", "M3"),
    ("m4", r"\.xgain\.xm4[a-d]x?\.", "M4 and its twins"),
    ("rl2", r"\.xgain\.xrl2\.", "R_L2"),
    ("buffer", r"\.xbuffer\.", "buffer"),
    ("bias", r"\.xbias\.", "bias block"),
)
M1_SOURCES = {"idid": "M1 channel (idid)", "igig": "M1 induced gate (igig)", "rgate": "M1 gate resistance"}


def post_noise_terms(run):
    op = alive(run)
    needed = ("m1_gm", "m1_sid", "m1_cigid", "m1_kelvin", "m2_gm", "m2_sid", "sink_sid", "rf_ohm", "rl1_ohm")
    missing = [name for name in needed if name not in op]
    if missing:
        raise InputError(f"op.txt: no {', '.join(missing)}")
    vectors = noise.read_noise_raw(run / "noise_terms.raw")
    f = vectors["frequency"]
    powers = noise.device_noise_powers(vectors)
    members = noise.group_devices(powers, [(key, pattern) for key, pattern, _ in NOISE_GROUPS])
    grouped = {key: sum((powers[name] for name in names), np.zeros_like(f)) for key, names in members.items()}
    terms = noise.excess_noise_terms(vectors, grouped, SOURCE_OHM)
    m1_terms = noise.excess_noise_terms(vectors, noise.split_by_source(vectors, members["m1"], M1_SOURCES), SOURCE_OHM)

    labels = {key: label for key, _, label in NOISE_GROUPS} | {"rest": "rest"}
    m1_rows = [("  " + label, m1_terms[source]) for source, label in M1_SOURCES.items()]
    rows = [(labels["m1"], terms["m1"])] + m1_rows + [("  M1 other", m1_terms["other"])]
    rows += [(labels[key], terms[key]) for key in list(terms)[1:]]
    excess = noise.noise_factor(vectors["inoise_spectrum"], SOURCE_OHM) - 1.0
    print("terms of F - 1, each the share of the output noise power times F - 1")
    print(f"{'contributor':<26}" + "".join(f"{hz / 1e9:>15.2f} GHz" for hz in f))
    for label, term in rows:
        print(f"{label:<26}" + "".join(f"{value:>10.4f} {100 * value / whole:5.1f}%" for value, whole in zip(term, excess)))
    print(f"{'F - 1':<26}" + "".join(f"{value:>10.4f}{'':9}" for value in excess))
    nf_db = noise.noise_figure_db(vectors["inoise_spectrum"], SOURCE_OHM)
    print(f"{'NF (dB)':<26}" + "".join(f"{value:>10.3f}{'':9}" for value in nf_db))
    for key in ("bias", "rest"):
        if members[key]:
            largest = max(members[key], key=lambda name: sparam.value_at(f, powers[name], CENTER_HZ).real)
            print(f"largest in {labels[key]} at 7.25 GHz: {largest}")

    inoise_center = sparam.value_at(f, vectors["inoise_spectrum"], CENTER_HZ).real
    print_figure("nf_center_db", noise.noise_figure_db(inoise_center, SOURCE_OHM))
    center = {key: sparam.value_at(f, term, CENTER_HZ).real for key, term in terms.items()}
    for key in sorted(center, key=center.get, reverse=True)[:3]:
        print_figure(f"f_{key}", center[key])

    # m1 channel term with the loop closed, against a plain common-source stage at equal gm
    # psp's idid holds S_id (1 - cigid^2) only, so the references use that part too
    s_idid = noise.uncorrelated_drain_noise(op["m1_sid"], op["m1_cigid"])
    r_feedback = op["rf_ohm"] + 1.0 / op["m2_gm"]
    print(f"M1 gm {op['m1_gm'] * 1e3:.2f} mS at {op['m1_kelvin']:.2f} K, cigid {op['m1_cigid']:.3f}, "
          f"gamma of the idid part {noise.channel_gamma(s_idid, op['m1_gm'], op['m1_kelvin']):.3f}")
    print(f"R_F {op['rf_ohm']:.1f} ohm, R_L1 {op['rl1_ohm']:.1f} ohm, 1/gm2 {1.0 / op['m2_gm']:.1f} ohm, "
          f"S_id of M2 {op['m2_sid']:.4g} and of its sink {op['sink_sid']:.4g} A^2/Hz")
    print_figure("m1_gamma", noise.channel_gamma(op["m1_sid"], op["m1_gm"], op["m1_kelvin"]))
    print_figure("r_feedback_ohm", r_feedback)
    print_figure("m1_channel_closed", sparam.value_at(f, m1_terms["idid"], CENTER_HZ).real)
    print_figure("m1_channel_open", noise.open_loop_channel_term(s_idid, op["m1_gm"], SOURCE_OHM))
    print_figure("m1_channel_equation", noise.shunt_feedback_channel_term(s_idid, op["m1_gm"], SOURCE_OHM, r_feedback))


def post_psr(run):
    alive(run)
    data = read_wrdata(run / "psr.dat")
    f = data["frequency"].real
    print_figure("supply_gain_max_db", sparam.band_max_db(f, data["ripple_out"], 1e6, 1e9))
    print_figure("die_vdd_peak_db", sparam.band_max_db(f, data["die_rail"], 1e6, 1e9))


def tone_settle(run, name, event_s, settled):
    """Envelope of the 7.25 GHz tone in one wake record and its settling time after event_s."""
    data = read_wrdata(run / name)
    t = data["time"]
    t_env, amp = settle.tone_envelope(t, data["out"], CENTER_HZ, event_s, t[-1])
    settle_s = settle.settle_time(t_env, amp, settled, event_s, tol_db=1.0, hold=WAKE_HOLD_S)
    return data, t_env, amp, settle_s


def settled_amplitude(run):
    return abs(read_wrdata(run / "ac.dat")["gain_ac"][0]) * WAKE_EMF_V


def post_wake(run):
    op = alive(run)
    settled = settled_amplitude(run)
    data, t_env, amp, settle_s = tone_settle(run, "wake.dat", WAKE_EVENT_S, settled)
    t = data["time"]
    for node in ("vb1", "vb3", "vbs"):
        ns = settle_to_percent(t, data[node], op[node], WAKE_EVENT_S) * 1e9
        print(f"{node} within 1% of its operating point {ns:.1f} ns after enable")
    print_figure("settle_ns", settle_s * 1e9)
    late = float(np.mean(amp[t_env >= t[-1] - 30e-9]))
    print_figure("gain_db", settle.transducer_gain_db(late, WAKE_EMF_V))
    print_figure("tail_error_db", abs(sparam.db20(late / settled)))


def rewake(run, record, event_s):
    alive(run)
    print_figure("settle_ns", tone_settle(run, record, event_s, settled_amplitude(run))[3] * 1e9)


def post_rewake_short(run):
    rewake(run, "short.dat", REWAKE_SHORT_EVENT_S)


def post_rewake_edge(run):
    rewake(run, "edge.dat", REWAKE_EDGE_EVENT_S)


def post_code_change(run):
    alive(run)
    data = read_wrdata(run / "code_change.dat")
    t = data["time"]
    settles = []
    for event_s, code, end_s in CODE_EDGES:
        settled = abs(read_wrdata(run / f"ac_{code}.dat")["gain_ac"][0]) * WAKE_EMF_V
        t_env, amp = settle.tone_envelope(t, data["out"], CENTER_HZ, event_s, t[-1] if end_s is None else end_s)
        settles.append(settle.settle_time(t_env, amp, settled, event_s, tol_db=1.0, hold=CODE_HOLD_S))
        print(f"to code {code} at {event_s * 1e9:.0f} ns: within 1 dB of {settled * 1e3:.4f} mV "
              f"{settles[-1] * 1e9:.2f} ns after the edge")
    print_figure("settle_ns", max(settles) * 1e9)


def post_compression(run):
    alive(run)
    records = {}
    for path in run.glob("level_*.dat"):
        try:
            records[float(path.stem[len("level_"):])] = path
        except ValueError:
            raise InputError(f"{path.name}: no level in its name") from None
    if len(records) < 3:
        raise InputError(f"{run}: {len(records)} compression records, at least 3 needed")
    levels = sorted(records)
    gains = []
    for level in levels:
        data = read_wrdata(records[level])
        t = data["time"]
        t_env, amp = settle.tone_envelope(t, data["out"], CENTER_HZ, COMPRESSION_START_S, t[-1])
        emf = 2.0 * np.sqrt(2.0 * SOURCE_OHM * 10 ** ((level - 30.0) / 10.0))
        gains.append(settle.transducer_gain_db(float(np.mean(amp)), emf))
        print(f"{level:6.1f} dBm: gain {gains[-1]:.3f} dB")
    print_figure("gain_db", gains[0])
    print_figure("p1db_dbm", compression.input_compression_dbm(levels, gains))


def post_pd(run):
    data = read_wrdata(run / "pd.dat")
    print_figure("idd_ua", time_mean(data["time"], data["idd"], 200e-9, 300e-9) * 1e6)


def post_power(run):
    data = read_wrdata(run / "power.dat")
    t = data["time"]
    i_ref = time_mean(t, data["vref"], 250e-9, 300e-9) / REF_RESISTOR_OHM
    i_supply = time_mean(t, data["idd"], 250e-9, 300e-9)
    print(f"reference current {i_ref * 1e6:.2f} uA (design {IREF_DESIGN_A * 1e6:.0f} uA)")
    vdd = float(os.environ["SIGNOFF_VDD"])
    print_figure("p_mw", bias.power_mw(vdd, i_supply, i_ref, IREF_DESIGN_A))


def post_startup(run):
    op = read_printed(run / "op.txt")
    data = read_wrdata(run / "startup.dat")
    t = data["time"]
    ramp = time_mean(t, data["vref"], 11.5e-6, 12.0e-6)
    edge = time_mean(t, data["vref"], 13.5e-6, 14.0e-6)
    print(f"reference voltage: operating point {op['vref']:.4f} V, after ramp {ramp:.4f} V, after enable edge {edge:.4f} V")
    i_op, i_ramp, i_edge = (v / REF_RESISTOR_OHM for v in (op["vref"], ramp, edge))
    print_figure("bias_ratio", bias.bias_ratio(i_op, i_ramp, i_edge, IREF_DESIGN_A))


def post_bias(run):
    currents = read_printed(run / "currents.txt")
    headroom = read_printed(run / "headroom.txt")
    for name, value in sorted(headroom.items(), key=lambda item: item[1]):
        print(f"{name} v_ds - v_dsat {value * 1e3:.0f} mV")
    print_figure("headroom_min_mv", bias.least(headroom)[1] * 1e3)
    print_figure("iref_ua", currents["iref"] * 1e6)
    ratio = currents["im1"] / currents["im1r"]
    print_figure("m1_replica_error_pct", (ratio / M1_REPLICA_RATIO - 1.0) * 100.0)


def post_loop(run):
    alive(run)
    one = read_wrdata(run / "loop1.dat")
    two = read_wrdata(run / "loop2.dat")
    f = one["frequency"].real
    gain = loop.tian_loop_gain(one["v_break"], one["i_break"], two["v_break"], two["i_break"])
    print_figure("phase_margin_deg", loop.phase_margin_deg(f, gain))


def post_iip3(run):
    alive(run)
    for node, figure in (("out", "iip3_dbm"), ("node_b", "iip3_node_b_dbm")):
        levels = []
        for name, p_in_dbm in TONE_LEVELS_DBM.items():
            data = read_wrdata(run / name)
            levels += [p_in_dbm, intercept.tone_amplitudes(data["time"], data[node], 7.2e9, 7.3e9, *TONE_WINDOW_S)]
        print_figure(figure, intercept.iip3_two_level_dbm(*levels))


def post_sense_loop(run):
    post_loop(run)


def post_bias_offset(run):
    offsets = read_printed(run / "offsets.txt")
    names = ("offset_m1_pct", "offset_m3_pct", "offset_sink2_pct", "offset_sink6_pct", "offset_max_pct")
    missing = [name for name in names if name not in offsets]
    if missing:
        raise InputError(f"offsets.txt: no {', '.join(missing)}")
    shifts = read_printed(run / "shifts.txt")
    plain = read_printed(run / "plain.txt")
    for device in ("m1", "m3", "sink2", "sink6"):
        print(f"{device}: gate {shifts['shift_' + device] * 1e3:+.2f} mV from its bias net, "
              f"{plain[device + '_plain'] * 1e3:.3f} mA without the offsets")
    for name in names:
        print_figure(name, offsets[name])


POSTS = {name[5:]: function for name, function in globals().items() if name.startswith("post_")}


def main(argv):
    if len(argv) != 2 or argv[1] not in POSTS:
        sys.exit(f"usage: post.py {{{','.join(sorted(POSTS))}}}")
    run = Path(os.environ["SIGNOFF_DIR"])
    check_log((run / "run.log").read_text())
    POSTS[argv[1]](run)


if __name__ == "__main__":
    main(sys.argv)
