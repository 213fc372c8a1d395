#!/usr/bin/env python3
import argparse
import importlib.util
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import InputError, MeasureError, SimulationError, noise, settle, sparam  # noqa: E402
from measure.ngspice import check_log, read_lines, read_wrdata  # noqa: E402

# band, tone and wake timing as the benches' post step uses them
_spec = importlib.util.spec_from_file_location("post", ROOT / "benches" / "post.py")
post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(post)

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COLORS = dict(zip(CORNERS, ("black", "tab:blue", "tab:red", "tab:cyan", "tab:orange")))
# magic's own netlist, or the joined one that signoff/lna.toml names
EXTRACTED = ("* lna_core, extracted by Magic", "* lna_core, extracted by the project")

COMMANDS = {
    "corners": "signoff sim signoff/lna.toml sp noise psr pd power loop startup --samples 0",
    "wake": "signoff sim signoff/lna.toml wake --samples 0",
    "mismatch": "signoff sim signoff/lna.toml sp --corner tt --samples 20",
    "gain": "signoff sim signoff/lna.toml steps code_change --corner tt --samples 0",
}
CODE_COLORS = dict(zip(post.CODES, ("black", "tab:blue", "tab:green", "tab:red")))

SIZE_IN = (6.0, 3.5)
DPI = 100


def run_folder(run):
    run = Path(run)
    if not (run / "spec").is_dir():
        raise InputError(f"{run}: not a signoff sim run folder (no spec/)")
    return run


def bench_data(run, bench, where, name, columns):
    """The named columns of one data file of a run, from the extracted core only."""
    folder = run_folder(run) / "spec" / bench / where
    if not folder.is_dir():
        raise InputError(f"{folder}: no such folder ({bench} at {where} was not run)")

    # a schematic run would be mislabelled in every caption
    if not set(EXTRACTED) & set(read_lines(folder / "cells.spice")):
        raise InputError(f"{folder / 'cells.spice'}: lna_core is not the extracted layout")

    # make goes past a run that misses a row, so each log is judged here
    log = folder / "run.log"
    try:
        check_log("\n".join(read_lines(log)))
    except SimulationError as error:
        raise type(error)(f"{log}: {error}") from None

    data = read_wrdata(folder / name)
    missing = [column for column in columns if column not in data]
    if missing:
        raise InputError(f"{folder / name}: no column {', '.join(missing)}")
    return data


def figure(rows=1, columns=1):
    return plt.subplots(rows, columns, figsize=SIZE_IN, dpi=DPI)


def save(fig, path, title, run, command):
    fig.suptitle(f"{title}, extracted layout", fontsize=9)
    fig.text(0.01, 0.01, f"{command} --out {run}", fontsize=6.5, family="monospace")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    return path


def shade_band(ax):
    ax.axvspan(post.BAND[0] / 1e9, post.BAND[1] / 1e9, color="0.9", zorder=0)


def plot_sparameters(run, out):
    fig, (ax21, ax11) = figure(1, 2)
    for corner in CORNERS:
        data = bench_data(run, "sp", corner, "sp.dat", ("S_2_1", "S_1_1"))
        ghz = data["frequency"].real / 1e9
        ax21.plot(ghz, sparam.db20(data["S_2_1"]), color=COLORS[corner], lw=1, label=corner)
        ax11.plot(ghz, sparam.db20(data["S_1_1"]), color=COLORS[corner], lw=1, label=corner)

    band = np.array(post.BAND) / 1e9
    ax21.hlines(10, *band, colors="k", linestyles="--", lw=1)
    ax11.hlines(-8, *band, colors="k", linestyles="--", lw=1)
    for ax, name in ((ax21, "S21 (dB)"), (ax11, "S11 (dB)")):
        shade_band(ax)
        ax.set_xlim(1, 15)
        ax.set_xlabel("frequency (GHz)")
        ax.set_ylabel(name)
        ax.grid(alpha=0.3)
    ax21.legend(fontsize=7, loc="lower center")
    return save(fig, out / "lna_sparameters.png", "S21 and S11 at the five corners", run, COMMANDS["corners"])


def plot_noise_figure(run, out):
    fig, ax = figure()
    for corner in CORNERS:
        data = bench_data(run, "noise", corner, "noise.dat", ("inoise_spectrum",))
        nf = noise.noise_figure_db(data["inoise_spectrum"].real, post.SOURCE_OHM)
        ax.plot(data["frequency"].real / 1e9, nf, color=COLORS[corner], lw=1, marker=".", label=corner)

    ax.axhline(5.0, color="k", ls="--", lw=1, label="limit")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("noise figure (dB)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=3)
    return save(fig, out / "lna_noise_figure.png", "Noise figure at the five corners", run, COMMANDS["corners"])


def plot_supply_gain(run, out):
    fig, ax = figure()
    for corner in CORNERS:
        data = bench_data(run, "psr", corner, "psr.dat", ("ripple_out",))
        hz = data["frequency"].real
        ax.semilogx(hz, sparam.db20(data["ripple_out"]), color=COLORS[corner], lw=1, label=corner)

    ax.axhline(-15.0, color="k", ls="--", lw=1, label="limit")
    ax.set_xlim(1e6, 1e9)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("rf_out over board-side ripple (dB)")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7, ncol=3)
    return save(fig, out / "lna_supply_gain.png", "Supply gain at the five corners", run, COMMANDS["corners"])


def wake_record(run, corner):
    """Output, tone envelope, settled amplitude and settling time of one corner's wake run."""
    record = bench_data(run, "wake", corner, "wake.dat", ("out",))
    reference = bench_data(run, "wake", corner, "ac.dat", ("gain_ac",))
    settled = abs(reference["gain_ac"][0]) * post.WAKE_EMF_V
    t = record["time"]
    t_env, amp = settle.tone_envelope(t, record["out"], post.CENTER_HZ, post.WAKE_EVENT_S, t[-1])
    settle_s = settle.settle_time(t_env, amp, settled, post.WAKE_EVENT_S, tol_db=1.0, hold=post.WAKE_HOLD_S)
    return t, record["out"], t_env, amp, settled, settle_s


def plot_wake(run, out):
    records = {corner: wake_record(run, corner) for corner in CORNERS}
    slowest = max(records, key=lambda corner: records[corner][-1])
    t, v, t_env, amp, settled, settle_s = records[slowest]

    fig, ax = figure()
    ns = 1e9
    mv = 1e3
    ax.plot(t * ns, v * mv, color="0.6", lw=0.3, label="rf_out")
    ax.plot(t_env * ns, amp * mv, color="tab:blue", lw=1, label="tone envelope")
    low, high = settled * 10 ** (-1 / 20) * mv, settled * 10 ** (1 / 20) * mv
    ax.axhspan(low, high, color="tab:green", alpha=0.25, label="1 dB band")
    ax.axhspan(-high, -low, color="tab:green", alpha=0.25)
    ax.axvline(post.WAKE_EVENT_S * ns, color="k", ls="--", lw=1, label="en rises")
    ax.axvline((post.WAKE_EVENT_S + settle_s) * ns, color="tab:red", ls=":", lw=1.2,
               label=f"within 1 dB, {settle_s * ns:.1f} ns")
    ax.set_xlim(0, t[-1] * ns)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("rf_out (mV)")
    ax.legend(fontsize=7, loc="lower left", bbox_to_anchor=(0.0, 0.12))
    title = f"Wake-up at {slowest}, -40 dBm at 7.25 GHz"
    return save(fig, out / "lna_wake.png", title, run, COMMANDS["wake"])


def plot_mismatch(run, out, samples=20):
    values = []
    for sample in range(1, samples + 1):
        data = bench_data(run, "sp", f"tt_sample_{sample}", "sp.dat", ("S_2_1",))
        values.append(sparam.db20(sparam.value_at(data["frequency"].real, data["S_2_1"], post.CENTER_HZ)))
    values = np.array(values)
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))

    fig, ax = figure()
    ax.hist(values, bins=8, color="tab:blue", alpha=0.7, edgecolor="k")
    ax.axvline(mean, color="k", lw=1, label=f"mean {mean:.2f} dB")
    ax.axvline(mean - 3 * sigma, color="tab:red", ls="--", lw=1, label=f"mean less 3 sigma {mean - 3 * sigma:.2f} dB")
    ax.set_xlabel("S21 at 7.25 GHz (dB)")
    ax.set_ylabel("samples")
    ax.legend(fontsize=7)
    title = f"S21 at 7.25 GHz over {samples} mismatch samples at tt"
    return save(fig, out / "lna_mismatch_s21.png", title, run, COMMANDS["mismatch"])


def plot_codes(run, out):
    fig, (ax21, ax11) = figure(1, 2)
    for code in post.CODES:
        data = bench_data(run, "steps", "tt", f"sp_{code}.dat", ("S_2_1", "S_1_1"))
        ghz = data["frequency"].real / 1e9
        ax21.plot(ghz, sparam.db20(data["S_2_1"]), color=CODE_COLORS[code], lw=1, label=f"code {code}")
        ax11.plot(ghz, sparam.db20(data["S_1_1"]), color=CODE_COLORS[code], lw=1, label=f"code {code}")
    band = np.array(post.BAND) / 1e9
    ax11.hlines(-8, *band, colors="k", linestyles="--", lw=1)
    for ax, name in ((ax21, "S21 (dB)"), (ax11, "S11 (dB)")):
        ax.set_xlabel("frequency (GHz)")
        ax.set_ylabel(name)
        ax.grid(alpha=0.3)
    ax21.legend(fontsize=7, loc="lower right")
    return save(fig, out / "lna_gain_codes.png", "S21 and S11 at the four gain codes, tt", run, COMMANDS["gain"])


def plot_code_change(run, out):
    record = bench_data(run, "code_change", "tt", "code_change.dat", ("out",))
    t = record["time"]
    t_env, amp = settle.tone_envelope(t, record["out"], post.CENTER_HZ, 0.0, t[-1])

    fig, ax = figure()
    ns = 1e9
    mv = 1e3
    ax.plot(t * ns, record["out"] * mv, color="0.6", lw=0.3, label="rf_out")
    ax.plot(t_env * ns, amp * mv, color="tab:blue", lw=1, label="tone envelope")
    for event_s, code, end_s in post.CODE_EDGES:
        reference = bench_data(run, "code_change", "tt", f"ac_{code}.dat", ("gain_ac",))
        settled = abs(reference["gain_ac"][0]) * post.WAKE_EMF_V
        ax.axvline(event_s * ns, color="k", ls="--", lw=1)
        ax.text(event_s * ns + 1, 0.9 * amp.max() * mv, f"to {code}", fontsize=7)
        ax.hlines([settled * mv * 10 ** (-1 / 20), settled * mv * 10 ** (1 / 20)], event_s * ns,
                  (t[-1] if end_s is None else end_s) * ns, colors="tab:green", lw=0.8)
    ax.set_xlim(0, t[-1] * ns)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("rf_out (mV)")
    ax.legend(fontsize=7, loc="upper right")
    return save(fig, out / "lna_code_change.png", "Gain code 11 to 00 and 00 to 10 while enabled, tt, -40 dBm",
                run, COMMANDS["gain"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet figures from the signoff sim runs")
    parser.add_argument("--corners", default="build/datasheet/corners")
    parser.add_argument("--wake", default="build/datasheet/wake")
    parser.add_argument("--mismatch", default="build/datasheet/mismatch")
    parser.add_argument("--gain", default="build/datasheet/gain")
    parser.add_argument("--out", default="doc/img")
    args = parser.parse_args(argv)
    out = Path(args.out)

    # a missing run folder fails before any figure is replaced
    try:
        for run in (args.corners, args.wake, args.mismatch, args.gain):
            run_folder(run)
        written = [
            plot_sparameters(args.corners, out),
            plot_noise_figure(args.corners, out),
            plot_supply_gain(args.corners, out),
            plot_wake(args.wake, out),
            plot_mismatch(args.mismatch, out),
            plot_codes(args.gain, out),
            plot_code_change(args.gain, out),
        ]
    except MeasureError as error:
        sys.exit(f"plots: {error}")

    for path in written:
        print(f"{path} {path.stat().st_size / 1024:.0f} kB")


if __name__ == "__main__":
    main()
