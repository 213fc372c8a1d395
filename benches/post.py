#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import DeadBiasError  # noqa: E402
from measure import bias, intercept, loop, noise, settle, sparam  # noqa: E402
from measure.ngspice import check_log, read_printed, read_wrdata  # noqa: E402
from measure.settle import settle_to_percent, time_mean  # noqa: E402
from measure.report import print_figure  # noqa: E402

BAND = (6.0e9, 8.5e9)
CENTER_HZ = 7.25e9
SOURCE_OHM = 50.0

# -40 dbm available from 50 ohm
WAKE_EMF_V = 6.3246e-3
WAKE_EVENT_S = 20e-9
WAKE_HOLD_S = 60e-9

# last enable edge of each rewake record
REWAKE_SHORT_EVENT_S = 50e-9
REWAKE_EDGE_EVENT_S = 80e-9

# two tones each, 5 dB apart and low enough for a 3:1 slope
TONE_LEVELS_DBM = {"low.dat": -45.0, "high.dat": -40.0}
TONE_WINDOW_S = (30e-9, 50e-9)

IDD_DESIGN_A = 13.3e-3
M1_REPLICA_RATIO = 19.0
IREF_DESIGN_A = 50e-6
REF_RESISTOR_OHM = 3000.0


def alive(run, minimum_a=0.5 * IDD_DESIGN_A):
    """The enabled operating point's printed values, refused when its supply current is dead."""
    op = read_printed(run / "op.txt")
    idd = op["idd"]
    if idd < minimum_a:
        raise DeadBiasError(f"enabled supply current {idd * 1e3:.3f} mA is below {minimum_a * 1e3:.2f} mA")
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


def post_noise(run):
    alive(run)
    data = read_wrdata(run / "noise.dat")
    f = data["frequency"].real
    print_figure("nf_max_db", noise.band_max_nf_db(f, data["inoise_spectrum"].real, SOURCE_OHM, *BAND))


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


def post_rewake(run):
    alive(run)
    settled = settled_amplitude(run)
    for figure, name, event_s in (("short_settle_ns", "short.dat", REWAKE_SHORT_EVENT_S),
                                  ("edge_settle_ns", "edge.dat", REWAKE_EDGE_EVENT_S)):
        print_figure(figure, tone_settle(run, name, event_s, settled)[3] * 1e9)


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
    print_figure("bias_ratio", bias.bias_ratio(op["vref"], ramp, edge, 0.5 * IREF_DESIGN_A * REF_RESISTOR_OHM))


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


POSTS = {name[5:]: function for name, function in globals().items() if name.startswith("post_")}


def main(argv):
    if len(argv) != 2 or argv[1] not in POSTS:
        sys.exit(f"usage: post.py {{{','.join(sorted(POSTS))}}}")
    run = Path(os.environ["SIGNOFF_DIR"])
    check_log((run / "run.log").read_text())
    POSTS[argv[1]](run)


if __name__ == "__main__":
    main(sys.argv)
