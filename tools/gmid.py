#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[1]
DEFAULT_OUT = REPO / "build" / "gmid"
DEFAULT_PDK = "ihp-sg13g2"

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

WIDTH_UM = 10.0
FINGERS = 2
LENGTHS_UM = (0.13, 0.25, 0.5, 1.0)
VGS_START = 0.0
VGS_STEP = 0.025
GM_ID_MIN = 3.0
GM_ID_MAX = 25.0
NOISE_START = 1e6
NOISE_STOP = 2.2e9
NOISE_POINTS_PER_DECADE = 3
IOFF_VDS = 1.32
MIN_TABLE_ROWS = 5
NOISE_EXCESS_MAX = 1.3


@dataclass(frozen=True)
class Device:
    subckt: str
    sign: int


@dataclass(frozen=True)
class Corner:
    section: str
    vdd: float
    temp: float


DEVICES = {
    "nmos": Device("sg13_lv_nmos", 1),
    "pmos": Device("sg13_lv_pmos", -1),
}

CORNERS = {
    "tt": Corner("mos_tt", 1.2, 27.0),
    "ss_cold": Corner("mos_ss", 1.08, -20.0),
    "ss_hot": Corner("mos_ss", 1.08, 85.0),
    "ff_cold": Corner("mos_ff", 1.32, -20.0),
    "ff_hot": Corner("mos_ff", 1.32, 85.0),
}

# off current at vgs = 0 and |vds| = 1.32 V, in the leakage corner and at tt for comparison
IOFF_CORNER = "ff_hot"
IOFF_REFERENCE_CORNER = "tt"

# vgs and vdsat in V, id_per_w in uA/um, cgg_per_w in fF/um. cgg is the model's
# intrinsic cgg plus the overlap capacitances cgsol and cgdol, the total an AC probe on
# the gate sees. vdsat is the model's own saturation voltage (PSP op variable vdss).
# gamma is S_id / (4 k T gm) with S_id the lowest drain noise density between 1 MHz and
# 2.2 GHz, taken with gate and drain held by ideal sources, so it also holds the thermal
# noise of the model's gate and series resistances. The drain noise current is copied by
# a unity-gain CCCS into a 1 ohm resistor with noisy=0, whose voltage is the .noise output.
COLUMNS = ("vgs", "id_per_w", "gm_id", "ft_ghz", "gm_gds", "cgg_per_w", "gamma", "vdsat")
POINT_COLUMNS = ("vgs", "id_per_w", "ft_ghz", "gm_gds", "cgg_per_w", "gamma", "vdsat")

OP_VARIABLES = ("ide", "gm", "gds", "cgg", "cgsol", "cgdol", "vdss", "vgs", "vds", "sid")


def noise_frequencies():
    decades = math.log10(NOISE_STOP / NOISE_START)
    count = int(math.floor(decades * NOISE_POINTS_PER_DECADE + 1e-9)) + 1
    return [NOISE_START * 10 ** (index / NOISE_POINTS_PER_DECADE) for index in range(count)]


RECORD_FIELDS = {
    "gmid_point": ("vgs_applied",) + OP_VARIABLES,
    "gmid_frequency": tuple(f"f{index}" for index in range(len(noise_frequencies()))),
    "gmid_noise": tuple(f"s{index}" for index in range(len(noise_frequencies()))),
    "gmid_ioff": ("vds_applied", "ide", "source_current"),
}

# ngspice goes on after many failures and still exits 0, so its log is searched for them
FAILURE_PATTERN = re.compile(
    r"error|fail|abort|interrupted|too small|singular|no convergence|iteration limit|"
    r"transient op|not found|unknown|could not|can't|cannot|no such|klu",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    pass


class TableError(ValueError):
    pass


def table_name(device, corner, length_um):
    return f"{device}_{corner}_l{round(length_um * 1000)}"


def vgs_grid(vdd):
    count = int(math.floor((vdd - VGS_START) / VGS_STEP + 1e-9)) + 1
    return [round(VGS_START + index * VGS_STEP, 6) for index in range(count)]


# deck

def make_deck(device, corner, length_um, ioff_vds=None):
    sign = device.sign
    vds = corner.vdd / 2
    instance = f"@n.xdut.n{device.subckt}"
    fields = " ".join(f"$&{instance}[{name}]" for name in OP_VARIABLES)
    sweep = " ".join(f"{sign * vgs:.4f}" for vgs in vgs_grid(corner.vdd))

    lines = [
        f"* gm/ID sweep {device.subckt} {corner.section} {corner.temp:g} C l={length_um:g}u",
        f".lib cornerMOSlv.lib {corner.section}",
        ".option sparse method=gear reltol=1e-4",
        f".temp {corner.temp:g}",
        "",
        f"xdut d g 0 0 {device.subckt} w={WIDTH_UM:g}u l={length_um:g}u ng={FINGERS}",
        "vg g 0 dc 0 ac 1",
        f"vd d 0 dc {sign * vds:.4f}",
        "",
        "* drain noise current copied by a unity-gain cccs into a noiseless 1 ohm load",
        "fprobe 0 out vd 1",
        "rprobe out 0 1 noisy=0",
        "",
        ".control",
        "set num_threads=1",
        f"foreach v {sweep}",
        "  alter vg dc = $v",
        f"  noise v(out) vg dec {NOISE_POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}",
        f"  echo \"gmid_point $v {fields}\"",
        # a multi-point noise run leaves its integrated plot current, the spectrum is one back
        "  setplot previous",
        "  echo \"gmid_frequency $&frequency\"",
        "  echo \"gmid_noise $&onoise_spectrum\"",
        "end",
    ]
    if ioff_vds is not None:
        lines += [
            "alter vg dc = 0",
            f"alter vd dc = {sign * ioff_vds:.4f}",
            "op",
            f"echo \"gmid_ioff {sign * ioff_vds:.4f} $&{instance}[ide] $&@vd[i]\"",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ngspice output

def log_failures(text):
    return [line.strip() for line in text.splitlines() if FAILURE_PATTERN.search(line)]


def check_log(text):
    failures = log_failures(text)
    if failures:
        raise SimulationError("ngspice reported: " + " | ".join(failures[:5]))
    if "Using SPARSE" not in text:
        raise SimulationError("ngspice log names no sparse solver, the run did not start")


def parse_records(text):
    records = {tag: [] for tag in RECORD_FIELDS}
    for number, line in enumerate(text.splitlines(), 1):
        # echo quotes its whole line when a vector of several values is expanded in it
        words = line.strip().removeprefix('"').removesuffix('"').split()
        if not words or words[0] not in RECORD_FIELDS:
            continue
        names = RECORD_FIELDS[words[0]]
        if len(words) != len(names) + 1:
            raise SimulationError(f"line {number}: expected {len(names)} values: {line!r}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise SimulationError(f"line {number}: not a number: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise SimulationError(f"line {number}: non-finite value: {line!r}")
        records[words[0]].append(dict(zip(names, values)))
    return records


# table rows

def white_noise(frequency_record, noise_record):
    # lowest density on the grid: flicker noise lifts the low end, and in long devices
    # the model's drain noise climbs again near fT, well below 2 GHz
    frequencies = np.array(list(frequency_record.values()))
    expected = np.array(noise_frequencies())
    if frequencies.shape != expected.shape or np.any(np.abs(frequencies / expected - 1) > 1e-3):
        raise SimulationError(f"noise grid is not the requested one: {frequencies}")
    return float(np.min(np.array(list(noise_record.values())) ** 2))


def point_row(record, noise_density, corner):
    vgs = abs(record["vgs_applied"])
    current = abs(record["ide"])
    gm = abs(record["gm"])
    gds = abs(record["gds"])
    cgg = record["cgg"] + record["cgsol"] + record["cgdol"]
    kelvin = corner.temp + KELVIN

    if abs(abs(record["vgs"]) - vgs) > 1e-4 or abs(abs(record["vds"]) - corner.vdd / 2) > 1e-4:
        raise SimulationError(
            f"operating point at vgs={vgs} is off bias: vgs={record['vgs']} vds={record['vds']}")
    if min(current, gm, gds, cgg, noise_density) <= 0:
        raise SimulationError(f"non-physical operating point at vgs={vgs}: {record}")

    return {
        "vgs": vgs,
        "id_per_w": current * 1e6 / WIDTH_UM,
        "gm_id": gm / current,
        "ft_ghz": gm / (2 * math.pi * cgg) / 1e9,
        "gm_gds": gm / gds,
        "cgg_per_w": cgg * 1e15 / WIDTH_UM,
        "gamma": noise_density / (4 * BOLTZMANN * kelvin * gm),
        "vdsat": abs(record["vdss"]),
    }


def check_transconductance(rows):
    # op gm against the slope of ln(id) over the sweep, which catches a wrong op variable
    vgs = np.array([row["vgs"] for row in rows])
    current = np.array([row["id_per_w"] for row in rows])
    gm_id = np.array([row["gm_id"] for row in rows])
    slope = np.gradient(np.log(current), vgs)[1:-1]
    error = np.abs(slope / gm_id[1:-1] - 1)
    if error.size == 0 or error.max() > 0.1:
        worst = error.max() if error.size else float("nan")
        raise SimulationError(f"op gm disagrees with the swept current by {worst:.1%}")


def table_rows(records, device, corner):
    expected = [round(device.sign * vgs, 4) for vgs in vgs_grid(corner.vdd)]
    points = records["gmid_point"]
    applied = [round(record["vgs_applied"], 4) for record in points]
    if applied != expected:
        raise SimulationError(f"sweep returned {len(applied)} of {len(expected)} points")
    if not len(points) == len(records["gmid_frequency"]) == len(records["gmid_noise"]):
        raise SimulationError("noise spectra do not match the operating points")

    sweep = []
    for record, frequency_record, noise_record in zip(
            points, records["gmid_frequency"], records["gmid_noise"]):
        density = white_noise(frequency_record, noise_record)
        row = point_row(record, density, corner)
        row["noise_excess"] = density / record["sid"]
        sweep.append(row)

    # below the gm/ID peak the drain current is mostly junction and gate leakage
    peak = int(np.argmax([row["gm_id"] for row in sweep]))
    sweep = sweep[peak:]
    check_transconductance(sweep)

    rows = [row for row in sweep if GM_ID_MIN <= row["gm_id"] <= GM_ID_MAX]
    if len(rows) < MIN_TABLE_ROWS:
        raise SimulationError(f"only {len(rows)} points with gm/ID in {GM_ID_MIN}..{GM_ID_MAX}")
    if any(later["gm_id"] >= earlier["gm_id"] for earlier, later in zip(rows, rows[1:])):
        raise SimulationError("gm/ID does not fall steadily with vgs")

    # .noise against the model's own white channel noise catches a broken probe, the
    # excess is the thermal noise of the gate and series resistances
    for row in rows:
        if not 0.95 <= row["noise_excess"] <= NOISE_EXCESS_MAX:
            raise SimulationError(
                f"drain noise at vgs={row['vgs']} is {row['noise_excess']:.3g} times the "
                "model's channel noise")
    return rows


def off_current(records):
    if len(records["gmid_ioff"]) != 1:
        raise SimulationError("off-current operating point missing")
    record = records["gmid_ioff"][0]
    drain, source = abs(record["ide"]), abs(record["source_current"])
    if drain <= 0 or abs(drain - source) > 0.01 * drain:
        raise SimulationError(f"off current does not add up: model {drain}, source {source}")
    return drain * 1e9 / WIDTH_UM


def build_table(device_name, corner_name, length_um, run_dir, pdk_root, pdk=DEFAULT_PDK,
                device=None, with_ioff=False):
    device = device or DEVICES[device_name]
    corner = CORNERS[corner_name]
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)

    spiceinit = Path(pdk_root) / pdk / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SimulationError(f"no ngspice setup for kit {pdk}: {spiceinit} is missing")
    shutil.copyfile(spiceinit, run_dir / ".spiceinit")

    deck = run_dir / "sweep.cir"
    deck.write_text(make_deck(device, corner, length_um, IOFF_VDS if with_ioff else None))

    environment = dict(os.environ, PDK_ROOT=str(pdk_root), PDK=pdk)
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=run_dir, env=environment,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = result.stdout
    (run_dir / "ngspice.log").write_text(log)

    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}: "
                              + " | ".join(log_failures(log)[:3]))
    check_log(log)
    records = parse_records(log)

    rows = table_rows(records, device, corner)
    ioff = off_current(records) if with_ioff else None
    return rows, ioff


# table files

def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow(f"{row[column]:.6g}" for column in COLUMNS)


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no table {path}")
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def column_values(rows, column):
    values = []
    for number, row in enumerate(rows, 1):
        if column not in row or row[column] is None:
            raise TableError(f"row {number} has no column {column!r}")
        try:
            value = float(row[column])
        except (TypeError, ValueError):
            raise TableError(f"row {number}: {column}={row[column]!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"row {number}: {column}={row[column]!r} is not finite")
        values.append(value)
    return np.array(values)


def lookup(table_path_or_rows, gm_id, column):
    if isinstance(table_path_or_rows, (str, Path)):
        rows = read_table(table_path_or_rows)
    else:
        rows = list(table_path_or_rows)
    if len(rows) < 2:
        raise TableError("a table needs at least two rows")

    x = column_values(rows, "gm_id")
    y = column_values(rows, column)

    # gm/ID falls with vgs, so keep the branch from its peak upwards in vgs
    if all("vgs" in row for row in rows):
        order = np.argsort(column_values(rows, "vgs"), kind="stable")
        x, y = x[order], y[order]
        peak = int(np.argmax(x))
        x, y = x[peak:][::-1], y[peak:][::-1]
        if np.any(np.diff(x) <= 0):
            raise TableError("gm/ID does not fall steadily with vgs")
    else:
        order = np.argsort(x, kind="stable")
        x, y = x[order], y[order]
        if np.any(np.diff(x) <= 0):
            raise TableError("repeated gm/ID values")

    if len(x) < 2:
        raise TableError("fewer than two usable rows")
    if not x[0] <= gm_id <= x[-1]:
        raise TableError(f"gm/ID {gm_id} is outside the table range {x[0]:g}..{x[-1]:g}")
    return float(np.interp(gm_id, x, y))


# command line

def build_all(out_dir, pdk_root, pdk, jobs):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    tasks = [(device, corner, length)
             for device in DEVICES for corner in CORNERS for length in LENGTHS_UM]
    ioff = {}
    failed = []

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {}
        for device, corner, length in tasks:
            name = table_name(device, corner, length)
            with_ioff = corner in (IOFF_CORNER, IOFF_REFERENCE_CORNER)
            futures[pool.submit(build_table, device, corner, length, out_dir / "runs" / name,
                                pdk_root, pdk, None, with_ioff)] = (device, corner, length)
        for future in concurrent.futures.as_completed(futures):
            device, corner, length = futures[future]
            path = out_dir / f"{table_name(device, corner, length)}.csv"
            try:
                rows, leakage = future.result()
            except (SimulationError, OSError) as error:
                failed.append(path.name)
                path.unlink(missing_ok=True)
                print(f"gmid: {path.name}: {error}", file=sys.stderr)
                continue
            write_table(path, rows)
            if leakage is not None:
                ioff[(device, corner, length)] = leakage

    ioff_path = out_dir / "ioff.csv"
    if failed:
        ioff_path.unlink(missing_ok=True)
        print(f"gmid: {len(failed)} of {len(tasks)} tables failed", file=sys.stderr)
        return 1

    with open(ioff_path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("device", "l_um", "ioff_na_per_um", "ioff_tt_27c_na_per_um"))
        for device in DEVICES:
            for length in LENGTHS_UM:
                writer.writerow((device, f"{length:g}",
                                 f"{ioff[(device, IOFF_CORNER, length)]:.4g}",
                                 f"{ioff[(device, IOFF_REFERENCE_CORNER, length)]:.4g}"))
    print(f"gmid: wrote {len(tasks)} tables and ioff.csv to {out_dir}")
    return 0


def print_point(out_dir, device, corner, length_um, gm_id):
    if device not in DEVICES or corner not in CORNERS:
        raise TableError(f"unknown device or corner: {device} {corner}")
    path = Path(out_dir) / f"{table_name(device, corner, length_um)}.csv"
    rows = read_table(path)
    values = " ".join(f"{column}={lookup(rows, gm_id, column):.4g}" for column in POINT_COLUMNS)
    print(f"{device} {corner} l={length_um:g}um gm_id={gm_id:g} {values}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="gm/ID tables of sg13_lv_nmos and sg13_lv_pmos (W=10 um, ng=2)")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT, help="table folder")
    parser.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs (1 or 2)")
    parser.add_argument("--pdk", default=DEFAULT_PDK, help="kit name below PDK_ROOT")
    parser.add_argument("--pdk-root", type=Path, default=os.environ.get("PDK_ROOT"))
    parser.add_argument("--point", nargs=4, metavar=("DEVICE", "CORNER", "L", "GM_ID"),
                        help="print one interpolated row of an existing table, L in um")
    args = parser.parse_args(argv)

    if args.point:
        device, corner, length, gm_id = args.point
        try:
            print_point(args.out, device, corner, float(length), float(gm_id))
        except ValueError as error:
            print(f"gmid: {error}", file=sys.stderr)
            return 1
        return 0

    if not 1 <= args.jobs <= 2:
        parser.error("--jobs must be 1 or 2 on this shared machine")
    if args.pdk_root is None:
        parser.error("PDK_ROOT is not set and --pdk-root is not given")
    kit = args.pdk_root / args.pdk
    if not kit.is_dir():
        print(f"gmid: kit {args.pdk} not found under {args.pdk_root}", file=sys.stderr)
        return 1
    return build_all(args.out, args.pdk_root, args.pdk, args.jobs)


if __name__ == "__main__":
    sys.exit(main())
