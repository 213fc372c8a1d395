#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure import InputError, UndecidedError  # noqa: E402
from measure.bias import bias_ratio  # noqa: E402
from measure.ngspice import check_log, read_wrdata  # noqa: E402
from measure.settle import settle_time  # noqa: E402

BENCH = Path(__file__).resolve().with_name("bias_tb.sp")
BIAS = ROOT / "circuits" / "bias.sp"
LIMITS = ROOT / "signoff" / "lna.limits.toml"

# xrb, rppd w=2u l=22.95u at res_typ and 27 C
REF_RESISTOR_OHM = 3000.0

# ref is v(vres) over the nominal resistor, branch the current of xmn1 itself
NOMINAL_A = {"ref": 50e-6, "branch": 50e-6, "m1": 5.0e-3, "m3": 3.0e-3, "sink": 1.0e-3}
CURRENT_TOLERANCE = 0.20
PD_LIMIT_A = 0.3e-6
PD_CORNER = "ff_hot"
WAKE_CORNER = "ss_cold"
MARGIN_CORNER = "ss_cold"
WAKE_EVENT_S = 50e-9
WAKE_DISABLE_S = 300e-9
WAKE_LIMIT_S = 100e-9
WAKE_HOLD_S = 100e-9
EDGE_WINDOW_S = (250e-9, 300e-9)
RAMP_WINDOW_S = (11e-6, 12e-6)
EDGE_LIMIT_S = 1e-9
STARTUP_RANGE = (0.95, 1.05)
OUTPUTS = ("vb1", "vb3", "vbs")

# a 1% band on a positive voltage, as the symmetric dB band of measure.settle
SETTLE_TOL_DB = 20.0 * math.log10(1.01)

# devices meant to stay in saturation; the others are switches, logic, pull-downs,
# dummies, and xsd, which holds kick low in triode
SATURATED = (
    "xmp1", "xmn1", "xmp2", "xmn2", "xsu", "xmp3", "xm1c", "xm1r", "xmp4", "xmh",
    "xmx", "xmy", "xmz", "xmp5", "xm3r", "xmp6", "xmsr",
)

DC_CONTROL = """\
.control
set num_threads=1
op
echo @@ enabled
print v(xbias.vres) i(vm1) i(vm3) i(vsink) i(vblock) v(vb1) v(vb3) v(vbs) v(enh)
{device_prints}
alter ven dc=0
op
echo @@ powerdown
print i(vblock) v(vb1) v(vb3) v(vbs) v(enh)
.endc
"""

RAMP_CONTROL = """\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xbias.vres)
tran 5n 12u 0 5n
wrdata ramp.dat v(xbias.vres)
.endc
"""

WAKE_CONTROL = """\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vb1) v(vb3) v(vbs) v(enh) v(xbias.vres) i(vm1)
tran 0.05n 400n 0 0.05n
wrdata wake.dat v(vb1) v(vb3) v(vbs) v(enh) v(xbias.vres) i(vm1)
.endc
"""


# corners

def read_corners(path=LIMITS):
    try:
        table = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise InputError(f"{path}: no such file") from None
    corners = {}
    for entry in table.get("corner", []):
        try:
            corners[entry["name"]] = {
                "process": entry["process"],
                "vdd": float(entry["vdd"]),
                "temp": float(entry["temp"]),
                "res": entry.get("res", "typ"),
                "cap": entry.get("cap", "typ"),
            }
        except KeyError as missing:
            raise InputError(f"{path}: corner entry without {missing}") from None
    if not corners:
        raise InputError(f"{path}: no [[corner]] entries")
    return corners


# decks

def device_names(path=BIAS):
    names = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            names.append((fields[0].lower(), fields[5]))
    if not names:
        raise InputError(f"{path}: no mos devices found")
    return names


def replace_once(text, pattern, replacement):
    new, count = re.subn(pattern, lambda _: replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise InputError(f"bench: pattern {pattern!r} matched {count} times, expected once")
    return new


def make_deck(bench_text, corner, control, bias_path=BIAS, ramp=False, wake=False):
    text = bench_text
    text = replace_once(text, r"^\.lib cornerMOSlv\.lib \S+$", f".lib cornerMOSlv.lib mos_{corner['process']}")
    text = replace_once(text, r"^\.lib cornerRES\.lib \S+$", f".lib cornerRES.lib res_{corner['res']}")
    text = replace_once(text, r"^\.lib cornerCAP\.lib \S+$", f".lib cornerCAP.lib cap_{corner['cap']}")
    text = replace_once(text, r"^\.include \S*bias\.sp$", f".include {bias_path}")
    text = replace_once(text, r"^\.param vsup=\S+$", f".param vsup={corner['vdd']}")
    text = replace_once(text, r"^\.temp \S+$", f".temp {corner['temp']}")
    if ramp:
        text = replace_once(text, r"^vdd vdd 0 .*$", "vdd vdd 0 dc {vsup} pwl(0 0 10u {vsup})")
        text = replace_once(text, r"^ven enable 0 .*$", "ven enable 0 dc {vsup} pwl(0 0 10u {vsup})")
    if wake:
        text = replace_once(
            text, r"^ven enable 0 .*$",
            "ven enable 0 dc 0 pwl(0 0 50n 0 50.1n {vsup} 300n {vsup} 300.1n 0)",
        )
    text = replace_once(text, r"^\.control$(?:.|\n)*?^\.endc$\n?", control)
    return text


def dc_control(devices):
    lines = []
    for name, model in devices:
        instance = f"@n.xbias.{name}.n{model}"
        lines.append(f"print {instance}[vds] {instance}[vdss] {instance}[ids]")
    return DC_CONTROL.format(device_prints="\n".join(lines))


def run_deck(text, folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise InputError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise InputError(f"{spiceinit}: no such file")
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    # the streams are kept apart, as notes on stderr can land inside a printed line
    done = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True,
    )
    (folder / "run.log").write_text(done.stdout)
    (folder / "run.err").write_text(done.stderr)
    check_log(done.stdout + "\n" + done.stderr)
    if done.returncode != 0:
        raise InputError(f"{folder}: ngspice exited with {done.returncode}")
    return done.stdout


# reading

def printed_sections(log):
    """Values printed after each '@@ name' marker, as {section: {vector: value}}."""
    sections = {}
    current = None
    for line in log.splitlines():
        marker = re.match(r"^@@ (\w+)\s*$", line)
        if marker:
            current = sections.setdefault(marker.group(1), {})
            continue
        value = re.match(r"^(\S+) = (\S+)$", line.strip())
        if value and current is not None:
            try:
                number = float(value.group(2))
            except ValueError:
                raise InputError(f"printed value not a number: {line.strip()!r}") from None
            if not math.isfinite(number):
                raise InputError(f"printed value not finite: {line.strip()!r}")
            current[value.group(1).lower()] = number
    return sections


def need(values, name):
    try:
        return values[name.lower()]
    except KeyError:
        raise InputError(f"{name}: not in the ngspice output") from None


def window_mean(t, v, start, stop):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.shape != v.shape:
        raise InputError("window_mean: time and value must be equal arrays of 2 or more")
    if start < t[0] or stop > t[-1] or not start < stop:
        raise UndecidedError(f"window {start:g} .. {stop:g} s is not inside {t[0]:g} .. {t[-1]:g} s")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise UndecidedError(f"fewer than 2 points in {start:g} .. {stop:g} s")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def edge_time(t, v, first_level, second_level, t_from):
    """Time from the first crossing of first_level after t_from to the next crossing of second_level.

    A rising edge has first_level below second_level, a falling edge above it.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.shape != v.shape:
        raise InputError("edge_time: time and value must be equal arrays of 2 or more")
    if first_level == second_level:
        raise InputError("edge_time: the two levels must differ")
    rising = second_level > first_level

    def crossing(level, start):
        above = v >= level if rising else v <= level
        candidates = np.flatnonzero(above & (t > start))
        if candidates.size == 0 or candidates[0] == 0:
            raise UndecidedError(f"no crossing of {level:g} after {start:g} s")
        k = int(candidates[0])
        fraction = (level - v[k - 1]) / (v[k] - v[k - 1])
        return t[k - 1] + fraction * (t[k] - t[k - 1])

    start = crossing(first_level, t_from)
    return float(crossing(second_level, start) - start)


def worst(values):
    """The (key, value) with the least value; refuses an empty or non-finite table."""
    if not values:
        raise InputError("worst: no values")
    for key, value in values.items():
        if not math.isfinite(value):
            raise InputError(f"worst: {key} is not finite")
    key = min(values, key=values.get)
    return key, values[key]


def deviation(value, nominal):
    if nominal <= 0:
        raise InputError("deviation: the nominal must be positive")
    return value / nominal - 1.0


# runs

def measure_dc(log, devices):
    sections = printed_sections(log)
    for name in ("enabled", "powerdown"):
        if name not in sections:
            raise InputError(f"dc run: no '@@ {name}' section in the log")
    on, off = sections["enabled"], sections["powerdown"]
    result = {
        "ref": need(on, "v(xbias.vres)") / REF_RESISTOR_OHM,
        "vres": need(on, "v(xbias.vres)"),
        "branch": abs(need(on, "@n.xbias.xmn1.nsg13_lv_nmos[ids]")),
        "m1": need(on, "i(vm1)"),
        "m3": -need(on, "i(vm3)"),
        "sink": -need(on, "i(vsink)"),
        "block": need(on, "i(vblock)"),
        "pd": need(off, "i(vblock)"),
        "final": {node: need(on, f"v({node})") for node in OUTPUTS},
        "margin": {},
    }
    for name, model in devices:
        instance = f"@n.xbias.{name}.n{model}"
        vds = need(on, f"{instance}[vds]")
        vdss = need(on, f"{instance}[vdss]")
        ids = need(on, f"{instance}[ids]")
        result["margin"][name] = (abs(vds) - abs(vdss), abs(vds), abs(vdss), abs(ids))
    return result


def measure_ramp(folder):
    data = read_wrdata(Path(folder) / "ramp.dat")
    vres = data["v(xbias.vres)"]
    return window_mean(data["time"], vres, *RAMP_WINDOW_S) / REF_RESISTOR_OHM


def measure_wake(folder, final, vdd):
    data = read_wrdata(Path(folder) / "wake.dat")
    t = data["time"]
    enabled = t <= WAKE_DISABLE_S
    result = {}
    for node in OUTPUTS:
        # settle_time takes amplitudes, so the few microvolts below vss in power-down
        # are clipped to 0, which lies outside the band as they do
        voltage = np.clip(data[f"v({node})"][enabled], 0.0, None)
        result[node] = settle_time(
            t[enabled], voltage, final[node], WAKE_EVENT_S,
            tol_db=SETTLE_TOL_DB, hold=WAKE_HOLD_S,
        )
    enh = data["v(enh)"]
    result["rise"] = edge_time(t, enh, 0.1 * vdd, 0.9 * vdd, WAKE_EVENT_S)
    result["fall"] = edge_time(t, enh, 0.9 * vdd, 0.1 * vdd, WAKE_DISABLE_S)
    result["edge_ref"] = window_mean(t, data["v(xbias.vres)"], *EDGE_WINDOW_S) / REF_RESISTOR_OHM
    return result


def run_corner(name, corner, bench_text, devices, workdir):
    folder = Path(workdir) / name
    dc_log = run_deck(make_deck(bench_text, corner, dc_control(devices)), folder / "dc")
    dc = measure_dc(dc_log, devices)
    run_deck(make_deck(bench_text, corner, RAMP_CONTROL, ramp=True), folder / "ramp")
    ramp_ref = measure_ramp(folder / "ramp")
    run_deck(make_deck(bench_text, corner, WAKE_CONTROL, wake=True), folder / "wake")
    wake = measure_wake(folder / "wake", dc["final"], corner["vdd"])
    ratio = bias_ratio(dc["ref"], ramp_ref, wake["edge_ref"], 0.5 * NOMINAL_A["ref"])
    return {"dc": dc, "ramp_ref": ramp_ref, "wake": wake, "ratio": ratio}


# report

def report(results, corners):
    failures = []

    def check(ok, text):
        if not ok:
            failures.append(text)

    print("## Currents (enabled)\n")
    print("| corner | I_ref uA | xmn1 uA | M1 mA | M3 mA | sink mA | block mA |")
    print("|---|---|---|---|---|---|---|")
    spread = {key: {} for key in NOMINAL_A}
    for name in corners:
        dc = results[name]["dc"]
        cells = []
        for key in NOMINAL_A:
            dev = deviation(dc[key], NOMINAL_A[key])
            spread[key][name] = dev
            scale = 1e6 if key in ("ref", "branch") else 1e3
            cells.append(f"{dc[key] * scale:.3f} ({dev * 100:+.1f}%)")
            check(abs(dev) <= CURRENT_TOLERANCE, f"{name}: {key} off by {dev * 100:+.1f}%")
        print(f"| {name} | " + " | ".join(cells) + f" | {dc['block'] * 1e3:.3f} |")
    print("\n| current | least | greatest |")
    print("|---|---|---|")
    for key, table in spread.items():
        low = worst(table)
        high = worst({corner: -value for corner, value in table.items()})
        print(f"| {key} | {low[1] * 100:+.1f}% ({low[0]}) | {-high[1] * 100:+.1f}% ({high[0]}) |")

    print("\n## Power-down and start-up\n")
    print("| corner | block in power-down nA | I_ref nodeset uA | after ramp uA | after en edge uA | ratio |")
    print("|---|---|---|---|---|---|")
    for name in corners:
        item = results[name]
        print(
            f"| {name} | {item['dc']['pd'] * 1e9:.1f} | {item['dc']['ref'] * 1e6:.2f} | "
            f"{item['ramp_ref'] * 1e6:.2f} | {item['wake']['edge_ref'] * 1e6:.2f} | {item['ratio']:.4f} |"
        )
        check(STARTUP_RANGE[0] <= item["ratio"] <= STARTUP_RANGE[1], f"{name}: start-up ratio {item['ratio']:.4f}")
    if PD_CORNER in results:
        pd = results[PD_CORNER]["dc"]["pd"]
        check(pd <= PD_LIMIT_A, f"{PD_CORNER}: power-down current {pd * 1e9:.1f} nA")

    print("\n## Wake-up after en rises (1% of the operating point)\n")
    print("| corner | vb1 ns | vb3 ns | vbs ns | enh rise ns | enh fall ns |")
    print("|---|---|---|---|---|---|")
    for name in corners:
        wake = results[name]["wake"]
        print(
            f"| {name} | " + " | ".join(f"{wake[node] * 1e9:.1f}" for node in OUTPUTS)
            + f" | {wake['rise'] * 1e9:.3f} | {wake['fall'] * 1e9:.3f} |"
        )
        check(max(wake["rise"], wake["fall"]) <= EDGE_LIMIT_S, f"{name}: enh edge above 1 ns")
        if name == WAKE_CORNER:
            for node in OUTPUTS:
                check(wake[node] <= WAKE_LIMIT_S, f"{name}: {node} settles in {wake[node] * 1e9:.1f} ns")

    if MARGIN_CORNER in results:
        margins = results[MARGIN_CORNER]["dc"]["margin"]
        print(f"\n## V_DS - V_DSsat at {MARGIN_CORNER}\n")
        print("| device | role | V_DS V | V_DSsat V | margin V | worst corner margin V | I_D uA |")
        print("|---|---|---|---|---|---|---|")
        for device, (margin, vds, vdss, ids) in margins.items():
            role = "saturated" if device in SATURATED else "switch or logic"
            over = {name: results[name]["dc"]["margin"][device][0] for name in corners}
            low = worst(over)
            print(
                f"| {device} | {role} | {vds:.3f} | {vdss:.3f} | {margin:+.3f} | "
                f"{low[1]:+.3f} ({low[0]}) | {ids * 1e6:.2f} |"
            )
            if device in SATURATED:
                check(margin >= 0.0, f"{MARGIN_CORNER}: {device} out of saturation by {-margin:.3f} V")
        device, margin = worst({device: margins[device][0] for device in SATURATED})
        print(f"\nleast margin of the saturated devices: {device} {margin:+.3f} V")

    print()
    for text in failures:
        print(f"FAIL {text}")
    print(f"{'FAIL' if failures else 'PASS'}: {len(failures)} of the checks failed")
    return not failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bias block bench over the signoff corners.")
    parser.add_argument("--corners", nargs="*", help="corner names, all by default")
    parser.add_argument("--workdir", default=str(Path(tempfile.gettempdir()) / "bias_tb"))
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args(argv)

    corners = read_corners()
    names = args.corners or list(corners)
    for name in names:
        if name not in corners:
            raise InputError(f"unknown corner {name!r}, known: {', '.join(corners)}")
    bench_text = BENCH.read_text()
    devices = device_names()
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = {
            name: pool.submit(run_corner, name, corners[name], bench_text, devices, args.workdir)
            for name in names
        }
        results = {name: future.result() for name, future in futures.items()}
    return 0 if report(results, names) else 1


# tests: python3 -m pytest benches/blocks/bias_tb.py

def test_edge_time_known_ramps():
    t = np.linspace(0.0, 10e-9, 1001)
    rising = np.clip((t - 2e-9) / 2e-9, 0.0, 1.0)
    assert abs(edge_time(t, rising, 0.1, 0.9, 0.0) - 1.6e-9) < 1e-12
    falling = 1.0 - np.clip((t - 5e-9) / 1e-9, 0.0, 1.0)
    assert abs(edge_time(t, falling, 0.9, 0.1, 4e-9) - 0.8e-9) < 1e-12


def test_edge_time_without_crossing_is_undecided():
    t = np.linspace(0.0, 1e-9, 11)
    try:
        edge_time(t, np.zeros_like(t), 0.1, 0.9, 0.0)
    except UndecidedError:
        return
    raise AssertionError("a flat record must not give an edge time")


def test_worst_in_both_orders():
    assert worst({"a": 0.2, "b": -0.1}) == ("b", -0.1)
    assert worst({"b": -0.1, "a": 0.2}) == ("b", -0.1)
    for bad in ({}, {"a": float("nan")}):
        try:
            worst(bad)
        except InputError:
            continue
        raise AssertionError(f"worst accepted {bad}")


def test_deviation_sign():
    assert abs(deviation(6.0e-3, 5.0e-3) - 0.2) < 1e-12
    assert abs(deviation(4.0e-3, 5.0e-3) + 0.2) < 1e-12


def test_window_mean_of_a_ramp():
    t = np.linspace(0.0, 1.0, 101)
    assert abs(window_mean(t, 2.0 * t, 0.5, 1.0) - 1.5) < 1e-9
    try:
        window_mean(t, t, 0.5, 2.0)
    except UndecidedError:
        return
    raise AssertionError("a window past the record must be undecided")


def test_printed_sections_and_missing_values():
    log = "noise\n@@ enabled\nv(a) = 1.5e-01\ni(b) = -2e-3\n@@ powerdown\ni(b) = 3e-9\n"
    sections = printed_sections(log)
    assert sections["enabled"]["v(a)"] == 0.15
    assert sections["powerdown"]["i(b)"] == 3e-9
    for bad in ("@@ enabled\nv(a) = nan\n", "@@ enabled\nv(a) = abc\n"):
        try:
            printed_sections(bad)
        except InputError:
            continue
        raise AssertionError(f"accepted {bad!r}")
    try:
        need(sections["enabled"], "v(c)")
    except InputError:
        return
    raise AssertionError("a missing value must raise")


def test_make_deck_refuses_a_garbled_bench():
    corner = {"process": "ss", "vdd": 1.08, "temp": -20.0, "res": "wcs", "cap": "wcs"}
    text = make_deck(BENCH.read_text(), corner, ".control\n.endc\n")
    assert ".lib cornerMOSlv.lib mos_ss" in text and ".temp -20.0" in text
    assert ".param vsup=1.08" in text and "res_wcs" in text and "cap_wcs" in text
    try:
        make_deck(BENCH.read_text().replace(".temp 27", ""), corner, ".control\n.endc\n")
    except InputError:
        return
    raise AssertionError("a bench without .temp must be refused")


def test_read_corners_refuses_missing_or_empty(tmp_path):
    corners = read_corners()
    assert corners["ss_cold"]["vdd"] == 1.08 and corners["ss_cold"]["res"] == "wcs"
    assert corners["tt"]["res"] == "typ"
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "models"\n')
    for path in (tmp_path / "none.toml", empty):
        try:
            read_corners(path)
        except InputError:
            continue
        raise AssertionError(f"{path} was accepted")


if __name__ == "__main__":
    sys.exit(main())
