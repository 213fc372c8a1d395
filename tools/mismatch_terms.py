"""Supply power terms of each MOS instance's mismatch, from one-sigma runs of the power bench."""
import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.errors import InputError, MeasureError, SimulationError  # noqa: E402
from measure.ngspice import check_log, read_lines, read_wrdata  # noqa: E402
from measure.settle import time_mean  # noqa: E402
from model.circuit import spice_number  # noqa: E402

MOS = re.compile(r"sg13_(lv|hv)_[np]mos")
WINDOW_S = (250e-9, 300e-9)

# kit mismatch at one sigma
SIGMA_LENGTH_M = 2e-9
SIGMA_WIDTH_M = 4e-9
THRESHOLD_V_UM = {"sg13_lv_nmos": 3.9e-3, "sg13_lv_pmos": 2.2e-3}
MOBILITY_UM = {"sg13_lv_nmos": 0.005, "sg13_lv_pmos": 0.0033}

TERMS = ("length", "width", "threshold", "mobility")

# the kit draws these once an instance whatever its m, so Magic's netlist draws them once a finger
PER_FINGER = ("length", "width")


@dataclass(frozen=True)
class Device:
    index: int
    name: str
    nets: tuple
    model: str
    m: float
    w: float
    l: float

    @property
    def root_area(self):
        return math.sqrt(self.m * self.w * self.l * 1e12)

    @property
    def sigma_threshold(self):
        return THRESHOLD_V_UM[self.model] / self.root_area

    @property
    def sigma_mobility(self):
        return MOBILITY_UM[self.model] / self.root_area


@dataclass
class Row:
    name: str
    nets: tuple
    model: str
    m: float
    w: float
    l: float
    terms: dict

    @property
    def variance(self):
        return sum(value * value for value in self.terms.values())


def read_device(line, index):
    words = line.split()
    nets = [word for word in words[1:] if "=" not in word]
    if len(nets) != 5 or any("=" not in word for word in words[6:]):
        raise InputError(f"line {index + 1}: not a MOS device with four nets: {line.strip()}")
    model = nets[4].lower()
    if model not in THRESHOLD_V_UM:
        raise InputError(f"line {index + 1}: no mismatch constants for {nets[4]}")
    parameters = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        if not key or not value or key.lower() in parameters:
            raise InputError(f"line {index + 1}: unreadable parameter {word!r}")
        parameters[key.lower()] = value
    if "w" not in parameters or "l" not in parameters:
        raise InputError(f"line {index + 1}: {words[0]} has no w or no l")
    try:
        w, l, m = (spice_number(parameters.get(key, "1")) for key in ("w", "l", "m"))
    except InputError as error:
        raise InputError(f"line {index + 1}: {words[0]}: {error}") from None
    if min(w, l, m) <= 0:
        raise InputError(f"line {index + 1}: {words[0]} has a size or m that is not positive")
    return Device(index, words[0], tuple(nets[:4]), model, m, w, l)


def read_devices(lines, cell):
    """The MOS instances inside the .subckt of cell."""
    start = next((index for index, line in enumerate(lines)
                  if line_starts(line, ".subckt") and line.split()[1:2] == [cell]), None)
    if start is None:
        raise InputError(f"no .subckt {cell}")
    end = next((index for index in range(start, len(lines)) if line_starts(lines[index], ".ends")), None)
    if end is None:
        raise InputError(f".subckt {cell} has no .ends")

    devices = []
    for index in range(start + 1, end):
        words = lines[index].split()
        if words and words[0][0] in "xX" and any(MOS.fullmatch(word.lower()) for word in words[1:6]):
            # a continued line would leave parameters unread
            if index + 1 < end and lines[index + 1].lstrip().startswith("+"):
                raise InputError(f"line {index + 2}: continuation of {words[0]} is not read")
            devices.append(read_device(lines[index], index))
    if not devices:
        raise InputError(f".subckt {cell} holds no MOS instance")
    return devices


def line_starts(line, keyword):
    words = line.split()
    return bool(words) and words[0].lower() == keyword


def resized(words, key, value):
    return [f"{word.partition('=')[0]}={value:.12g}" if word.partition("=")[0].lower() == key else word
            for word in words]


def variant(lines, device, term):
    """The cells' lines with one parameter of device moved by one sigma."""
    changed = list(lines)
    words = lines[device.index].split()
    if term == "length":
        words = resized(words, "l", device.l + SIGMA_LENGTH_M)
    elif term == "width":
        words = resized(words, "w", device.w + SIGMA_WIDTH_M)
    elif term == "mobility":
        # mobility stands in as width: both scale the drain current to first order
        words = resized(words, "w", device.w * (1.0 + device.sigma_mobility))
    elif term == "threshold":
        # the gate sits sigma_vt above its net: a lower threshold for nmos, a higher one for pmos
        gate = device.nets[1]
        shifted = f"{gate}_{device.name}_vt"
        source = f"v{device.name}_vt"
        taken = {word.lower() for line in lines for word in line.split()}
        if shifted.lower() in taken or source.lower() in taken:
            raise InputError(f"{shifted} or {source} is already in the cells")
        words[2] = shifted
        changed.insert(device.index + 1, f"{source} {shifted} {gate} dc {device.sigma_threshold:.12g}")
    else:
        raise ValueError(f"unknown term {term}")
    changed[device.index] = " ".join(words)
    return changed


def read_vdd(lines):
    values = set()
    for line in lines:
        match = re.match(r"\s*\.param\s+vdd\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match:
            values.add(spice_number(match.group(1)))
    if len(values) != 1:
        raise InputError(f"run.sp: {len(values)} values of .param vdd, one needed")
    return values.pop()


def check_includes(lines):
    # each run folder holds only run.sp and cells.spice
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() in (".include", ".inc", ".lib") \
                and not words[1].startswith("/") and words[1] != "cells.spice":
            raise InputError(f"run.sp reads {words[1]}, which the run folders would not hold")


def power(path, vdd):
    """Supply power in W over the settled window of a power.dat."""
    data = read_wrdata(path)
    if "time" not in data or "idd" not in data:
        raise InputError(f"{path}: no time or no idd column")
    current = time_mean(data["time"], data["idd"], *WINDOW_S)
    if not current > 0.0:
        raise InputError(f"{path}: supply current {current:.4g} A is not drawn")
    return vdd * current


def simulate(folder, deck, cells, environment, vdd):
    folder.mkdir(parents=True, exist_ok=True)

    # a stale power.dat would pass for the result of a run that wrote none
    for name in ("power.dat", "run.log"):
        (folder / name).unlink(missing_ok=True)
    shutil.copy(deck, folder / "run.sp")
    (folder / "cells.spice").write_text("\n".join(cells) + "\n")

    with (folder / "run.log").open("w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                  stdout=log, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise SimulationError("no ngspice on PATH") from None
    if done.returncode != 0:
        raise SimulationError(f"{folder}: ngspice exited with {done.returncode}")
    try:
        check_log("\n".join(read_lines(folder / "run.log")))
    except MeasureError as error:
        raise SimulationError(f"{folder}: {error}") from None
    return power(folder / "power.dat", vdd)


def run_all(runs, jobs, run):
    """Powers by tag, jobs runs at a time; the first failure stops those not yet started."""
    powers = {}
    with ThreadPoolExecutor(jobs) as pool:
        futures = {pool.submit(run, tag, cells): tag for tag, cells in runs}
        try:
            for count, future in enumerate(as_completed(futures), 1):
                powers[futures[future]] = future.result()
                if count % 50 == 0:
                    print(f"mismatch_terms: {count} of {len(futures)} runs", file=sys.stderr, flush=True)
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return powers


def tag(device, term):
    return f"{device.name}_{term}"


def runs_of(lines, devices):
    runs = [("nominal", list(lines))]
    runs += [(tag(device, term), variant(lines, device, term)) for device in devices for term in TERMS]
    return runs


def instance_rows(devices, powers):
    nominal = powers["nominal"]
    return [Row(device.name, device.nets, device.model, device.m, device.w, device.l,
                {term: powers[tag(device, term)] - nominal for term in TERMS})
            for device in devices]


def group_rows(rows):
    """One row a drawn device: instances on the same four nets, drain and source either way."""
    groups = {}
    for row in rows:
        drain, gate, source, bulk = row.nets
        groups.setdefault((tuple(sorted((drain, source))), gate, bulk), []).append(row)

    joined = []
    for members in groups.values():
        first = members[0]
        same = all((row.model, row.w, row.l) == (first.model, first.w, first.l) for row in members)
        joined.append(Row(" ".join(row.name for row in members), first.nets,
                          first.model if same else "-", sum(row.m for row in members),
                          first.w if same else math.nan, first.l if same else math.nan,
                          {term: math.sqrt(sum(row.terms[term] ** 2 for row in members)) for term in TERMS}))
    return joined


def totals(rows):
    """Root-sum-square of each term and of all, with one draw an instance and with one a finger."""
    instance = {term: math.sqrt(sum(row.terms[term] ** 2 for row in rows)) for term in TERMS}
    finger = {term: math.sqrt(sum(row.terms[term] ** 2 / (row.m if term in PER_FINGER else 1.0)
                                  for row in rows))
              for term in TERMS}
    for sums in (instance, finger):
        sums["total"] = math.sqrt(sum(sums[term] ** 2 for term in TERMS))
    return {"one draw an instance": instance, "one draw a finger": finger}


def by_variance(rows):
    return sorted(rows, key=lambda row: row.variance, reverse=True)


def print_summary(cell, vdd, nominal, rows, groups, sums, top):
    whole = sum(row.variance for row in rows) or 1.0
    print(f"{cell}: {len(rows)} mos instances, nominal power {nominal * 1e3:.4f} mW at vdd {vdd:g} V")
    print(f"one sigma each: length +{SIGMA_LENGTH_M * 1e9:g} nm, width +{SIGMA_WIDTH_M * 1e9:g} nm, "
          "threshold as the gate raised by sigma_vt, mobility as width scaled by 1 + sigma_u")
    print()
    print(f"{'sigma(P) in mW':<22}" + "".join(f"{term:>11}" for term in TERMS) + f"{'total':>11}{'of P':>8}")
    for label, sigma in sums.items():
        print(f"{label:<22}" + "".join(f"{sigma[term] * 1e3:>11.4f}" for term in TERMS)
              + f"{sigma['total'] * 1e3:>11.4f}{100 * sigma['total'] / nominal:>7.2f}%")

    for title, table, sign in (("groups, rss of their instances' terms", groups, ""),
                               ("instances, power at one sigma minus nominal", rows, "+")):
        print()
        print(f"{title} in uW, largest variance first ({min(top, len(table))} of {len(table)})")
        shown = by_variance(table)[:top]
        width = max(len("nets (d g s b)"), *(len(" ".join(row.nets)) for row in shown)) + 2
        print(f"{'nets (d g s b)':<{width}}{'model':<6}{'m':>4}{'w um':>7}{'l um':>6}"
              + "".join(f"{term:>11}" for term in TERMS) + f"{'share':>8}  name")
        for row in shown:
            print(f"{' '.join(row.nets):<{width}}{row.model[-4:]:<6}{row.m:>4g}{row.w * 1e6:>7g}{row.l * 1e6:>6g}"
                  + "".join(f"{row.terms[term] * 1e6:>{sign}11.1f}" for term in TERMS)
                  + f"{100 * row.variance / whole:>7.1f}%  {row.name}")


def write_csv(path, rows, groups, sums):
    with path.open("w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["kind", "name", "drain", "gate", "source", "bulk", "model", "m", "w_um", "l_um"]
                        + [f"{term}_uw" for term in TERMS] + ["total_uw"])
        for kind, table in (("instance", rows), ("group", groups)):
            for row in by_variance(table):
                writer.writerow([kind, row.name, *row.nets, row.model, f"{row.m:g}",
                                 f"{row.w * 1e6:g}", f"{row.l * 1e6:g}"]
                                + [f"{row.terms[term] * 1e6:.4f}" for term in TERMS]
                                + [f"{math.sqrt(row.variance) * 1e6:.4f}"])
        for label, sigma in sums.items():
            writer.writerow(["total", label, "", "", "", "", "", "", "", ""]
                            + [f"{sigma[term] * 1e6:.4f}" for term in TERMS] + [f"{sigma['total'] * 1e6:.4f}"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="finished run folder of the power bench (run.sp, cells.spice)")
    parser.add_argument("--spice-init", type=Path, required=True, help="folder holding the .spiceinit")
    parser.add_argument("--out", type=Path, required=True, help="one subfolder a run and terms.csv")
    parser.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs, one thread each")
    parser.add_argument("--cell", default="lna_core", help="subcircuit whose MOS instances move")
    parser.add_argument("--top", type=int, default=20, help="rows printed of each table")
    arguments = parser.parse_args()
    if arguments.jobs < 1 or arguments.top < 1:
        parser.error("--jobs and --top must be at least 1")

    try:
        deck = read_lines(arguments.run / "run.sp")
        cells = read_lines(arguments.run / "cells.spice")
        if not (arguments.spice_init / ".spiceinit").is_file():
            raise InputError(f"{arguments.spice_init}: no .spiceinit")
        vdd = read_vdd(deck)
        check_includes(deck)
        devices = read_devices(cells, arguments.cell)
        runs = runs_of(cells, devices)
    except InputError as error:
        raise SystemExit(f"mismatch_terms: {error}")

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(arguments.spice_init.resolve()),
                       PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    print(f"mismatch_terms: {len(runs)} runs, {arguments.jobs} at a time", file=sys.stderr, flush=True)
    try:
        powers = run_all(runs, arguments.jobs, lambda name, lines: simulate(
            arguments.out / name, arguments.run / "run.sp", lines, environment, vdd))
    except MeasureError as error:
        raise SystemExit(f"mismatch_terms: {error}")

    rows = instance_rows(devices, powers)
    groups = group_rows(rows)
    sums = totals(rows)
    print_summary(arguments.cell, vdd, powers["nominal"], rows, groups, sums, arguments.top)
    write_csv(arguments.out / "terms.csv", rows, groups, sums)


if __name__ == "__main__":
    main()
