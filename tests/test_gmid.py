import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
sys.path.insert(0, str(TOOLS))

import gmid  # noqa: E402

CASES = Path(__file__).parent / "cases" / "gmid"
SCRIPT = TOOLS / "gmid.py"

# measured with this script on the kit's mos_tt models, nmos l=0.13 um at gm/ID = 10
NMOS_TT_L130_ID_PER_W_AT_10 = 23.4

TABLE = [
    {"vgs": "0.4", "gm_id": "20", "id_per_w": "2", "gamma": "0.7"},
    {"vgs": "0.5", "gm_id": "14", "id_per_w": "8", "gamma": "0.8"},
    {"vgs": "0.6", "gm_id": "10", "id_per_w": "26", "gamma": "0.84"},
    {"vgs": "0.7", "gm_id": "7", "id_per_w": "60", "gamma": "0.86"},
]


# lookup

def test_lookup_is_exact_at_a_row():
    assert gmid.lookup(TABLE, 14, "id_per_w") == 8
    assert gmid.lookup(TABLE, 7, "gamma") == pytest.approx(0.86)


def test_lookup_is_linear_between_rows():
    assert gmid.lookup(TABLE, 12, "id_per_w") == pytest.approx(17.0)
    assert gmid.lookup(TABLE, 11, "id_per_w") == pytest.approx(21.5)
    assert gmid.lookup(TABLE, 8.5, "gamma") == pytest.approx(0.85)


@pytest.mark.parametrize("gm_id", [6.99, 20.01, -3])
def test_lookup_outside_range_raises(gm_id):
    with pytest.raises(gmid.TableError):
        gmid.lookup(TABLE, gm_id, "id_per_w")


def test_lookup_missing_column_raises():
    with pytest.raises(gmid.TableError):
        gmid.lookup(TABLE, 10, "ft_ghz")
    rows = [{key: value for key, value in row.items() if key != "gm_id"} for row in TABLE]
    with pytest.raises(gmid.TableError):
        gmid.lookup(rows, 10, "id_per_w")


@pytest.mark.parametrize("value", ["abc", "", "nan", None])
def test_lookup_garbled_value_raises(value):
    rows = [dict(row) for row in TABLE]
    rows[2]["id_per_w"] = value
    with pytest.raises(gmid.TableError):
        gmid.lookup(rows, 12, "id_per_w")


def test_lookup_of_too_few_rows_raises():
    with pytest.raises(gmid.TableError):
        gmid.lookup(TABLE[:1], 14, "id_per_w")
    with pytest.raises(gmid.TableError):
        gmid.lookup([], 14, "id_per_w")


def test_lookup_sorts_rows_in_either_order():
    for rows in (TABLE[::-1], [TABLE[2], TABLE[0], TABLE[3], TABLE[1]]):
        assert gmid.lookup(rows, 11, "id_per_w") == pytest.approx(21.5)


def test_lookup_sorts_by_gm_id_without_vgs():
    rows = [{key: value for key, value in row.items() if key != "vgs"} for row in TABLE[::-1]]
    assert gmid.lookup(rows, 11, "id_per_w") == pytest.approx(21.5)
    rows.append(dict(rows[0]))
    with pytest.raises(gmid.TableError):
        gmid.lookup(rows, 11, "id_per_w")


def test_lookup_ignores_the_branch_below_the_gm_id_peak():
    # leakage at low vgs pulls gm/ID down again, that branch would give 0.06 uA/um at 14
    leakage = [{"vgs": "0.2", "gm_id": "12", "id_per_w": "0.02", "gamma": "3"},
               {"vgs": "0.3", "gm_id": "16", "id_per_w": "0.1", "gamma": "2"}]
    assert gmid.lookup(leakage + TABLE, 14, "id_per_w") == 8
    assert gmid.lookup(leakage + TABLE, 18, "id_per_w") == pytest.approx(4.0)


def test_lookup_rejects_a_wiggle_above_the_peak():
    rows = [dict(row) for row in TABLE]
    rows[2]["gm_id"] = "15"
    with pytest.raises(gmid.TableError):
        gmid.lookup(rows, 12, "id_per_w")


def test_lookup_reads_a_table_file():
    assert gmid.lookup(CASES / "nmos_tt_l130.csv", 11, "ft_ghz") == pytest.approx(24.25)
    assert gmid.lookup(str(CASES / "nmos_tt_l130.csv"), 10, "vdsat") == pytest.approx(0.19)


def test_lookup_of_missing_or_garbled_file_raises():
    with pytest.raises(gmid.TableError):
        gmid.lookup(CASES / "nmos_tt_l999.csv", 11, "ft_ghz")
    with pytest.raises(gmid.TableError):
        gmid.lookup(CASES / "garbled" / "nmos_tt_l130.csv", 11, "ft_ghz")


def test_point_mode_prints_the_interpolated_row(capsys):
    assert gmid.main(["--out", str(CASES), "--point", "nmos", "tt", "0.13", "11"]) == 0
    line = capsys.readouterr().out.strip()
    values = dict(word.split("=") for word in line.split() if "=" in word)
    assert float(values["id_per_w"]) == pytest.approx(21.5)
    assert float(values["ft_ghz"]) == pytest.approx(24.25)
    assert float(values["gm_gds"]) == pytest.approx(17.75)
    assert float(values["cgg_per_w"]) == pytest.approx(1.375)
    assert float(values["gamma"]) == pytest.approx(0.83)


@pytest.mark.parametrize("point", [
    ["nmos", "tt", "0.13", "30"],
    ["nmos", "tt", "0.25", "11"],
    ["nmos", "hot", "0.13", "11"],
    ["nmos", "tt", "0.13", "eleven"],
])
def test_point_mode_fails_on_bad_requests(point, capsys):
    assert gmid.main(["--out", str(CASES), "--point", *point]) != 0
    assert capsys.readouterr().out == ""


# ngspice output

LOG = """
Circuit: * gm/id sweep sg13_lv_nmos mos_tt 27 c l=0.13u

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

No. of Data Rows : 11
gmid_point 0.6000 0.000257328 0.00248576 0.000133262 3.7923E-15 5.31887E-15 5.05185E-15 0.193911 0.6 0.6 3.3261E-23
"gmid_frequency 1E+06 2.15443E+06 4.64159E+06 1E+07 2.15443E+07 4.64159E+07 1E+08 2.15443E+08 4.64159E+08 1E+09 2.15443E+09"
"gmid_noise 2.4E-11 1.6E-11 1.1E-11 8.2E-12 6.9E-12 6.3E-12 6.1E-12 6.0E-12 5.9E-12 5.8E-12 5.8E-12"
No. of Data Rows : 1
gmid_ioff 1.3200 4.92871E-10 -4.92871E-10
ngspice-45 done
"""


def test_parser_reads_the_known_numbers():
    records = gmid.parse_records(LOG)
    point, = records["gmid_point"]
    assert point["vgs_applied"] == 0.6
    assert point["ide"] == 0.000257328
    assert point["gm"] == 0.00248576
    assert point["cgdol"] == 5.05185e-15
    assert point["sid"] == 3.3261e-23
    frequency, = records["gmid_frequency"]
    assert list(frequency.values())[-1] == 2.15443e9
    noise, = records["gmid_noise"]
    assert list(noise.values())[0] == 2.4e-11
    ioff, = records["gmid_ioff"]
    assert ioff == {"vds_applied": 1.32, "ide": 4.92871e-10, "source_current": -4.92871e-10}
    gmid.check_log(LOG)


@pytest.mark.parametrize("line", [
    "gmid_point 0.6000 0.000257328 0.00248576",
    "gmid_point 0.6000 0.000257328 0.00248576 0.000133262 3.7923E-15 5.3l887E-15 "
    "5.05185E-15 0.193911 0.6 0.6 3.3261E-23",
    "gmid_point 0.6000 0.000257328 nan 0.000133262 3.7923E-15 5.31887E-15 "
    "5.05185E-15 0.193911 0.6 0.6 3.3261E-23",
    "gmid_ioff 1.3200 4.92871E-10",
    '"gmid_noise 2.4E-11 1.6E-11"',
])
def test_parser_garbled_line_raises(line):
    with pytest.raises(gmid.SimulationError):
        gmid.parse_records(LOG + line + "\n")


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xdut d g 0 0 nokit w=10u l=0.13u ng=2",
    "Warning: source stepping failed",
    "Note: Transient op started",
    "doAnalyses: DC:  iteration limit reached",
    "noise simulation(s) aborted",
    "Using KLU as Direct Linear Solver",
])
def test_log_with_a_failure_raises(line):
    with pytest.raises(gmid.SimulationError):
        gmid.check_log(LOG + line + "\n")


def test_log_without_a_run_raises():
    with pytest.raises(gmid.SimulationError):
        gmid.check_log("Note: No compatibility mode selected!\n")


# table rows

def test_lowest_noise_density_is_picked_in_either_order():
    frequency = dict(enumerate(gmid.noise_frequencies()))
    falling = [3e-12 - index * 1e-13 for index in range(len(frequency))]
    assert gmid.white_noise(frequency, dict(enumerate(falling))) == pytest.approx(falling[-1] ** 2)
    rising = dict(enumerate(falling[::-1]))
    assert gmid.white_noise(frequency, rising) == pytest.approx(falling[-1] ** 2)
    shifted = {key: value * 2 for key, value in frequency.items()}
    with pytest.raises(gmid.SimulationError):
        gmid.white_noise(shifted, dict(enumerate(falling)))


def operating_point(vgs_applied, sign=1, current=1e-4, gm=1e-3, gamma=0.8, kelvin=300.15):
    return {
        "vgs_applied": vgs_applied, "ide": sign * current, "gm": gm, "gds": 5e-5,
        "cgg": 2e-15, "cgsol": 1e-15, "cgdol": 1e-15, "vdss": 0.15,
        "vgs": abs(vgs_applied), "vds": 0.6,
        "sid": 4 * gmid.BOLTZMANN * kelvin * gm * gamma,
    }


@pytest.mark.parametrize("sign", [1, -1])
def test_point_row_known_answer(sign):
    record = operating_point(sign * 0.6, sign)
    row = gmid.point_row(record, record["sid"], gmid.CORNERS["tt"])
    assert row["vgs"] == pytest.approx(0.6)
    assert row["id_per_w"] == pytest.approx(10.0)
    assert row["gm_id"] == pytest.approx(10.0)
    assert row["gm_gds"] == pytest.approx(20.0)
    assert row["cgg_per_w"] == pytest.approx(0.4)
    assert row["ft_ghz"] == pytest.approx(1e-3 / (2 * math.pi * 4e-15) / 1e9)
    assert row["gamma"] == pytest.approx(0.8)


def test_point_row_off_bias_raises():
    record = operating_point(0.6)
    record["vds"] = 0.55
    with pytest.raises(gmid.SimulationError):
        gmid.point_row(record, record["sid"], gmid.CORNERS["tt"])


def synthetic_records(noise_gain=1.0, drop=None):
    # EKV-shaped drain current with a constant leakage, gamma 0.8 at 27 C
    corner = gmid.CORNERS["tt"]
    slope = 1.3 * 0.02587
    records = {tag: [] for tag in gmid.RECORD_FIELDS}
    for vgs in gmid.vgs_grid(corner.vdd):
        x = (vgs - 0.45) / slope
        root = math.log1p(math.exp(x / 2))
        current = 2e-5 * root ** 2 + 2e-10
        gm = 2e-5 / slope * root * math.exp(x / 2) / (1 + math.exp(x / 2))
        point = operating_point(vgs, current=current, gm=gm)
        density = point["sid"] * noise_gain
        records["gmid_point"].append(point)
        records["gmid_frequency"].append(dict(enumerate(gmid.noise_frequencies())))
        spectrum = [math.sqrt(density) * (1 + abs(index - 7) * 0.1)
                    for index in range(len(gmid.noise_frequencies()))]
        records["gmid_noise"].append(dict(enumerate(spectrum)))
    if drop is not None:
        del records["gmid_point"][drop]
    return records


def test_table_rows_from_a_synthetic_sweep():
    rows = gmid.table_rows(synthetic_records(), gmid.DEVICES["nmos"], gmid.CORNERS["tt"])
    gm_id = [row["gm_id"] for row in rows]
    assert 20 < gm_id[0] <= gmid.GM_ID_MAX
    assert gm_id[-1] >= gmid.GM_ID_MIN
    assert all(later < earlier for earlier, later in zip(gm_id, gm_id[1:]))
    assert all(row["gamma"] == pytest.approx(0.8) for row in rows)
    # the leakage branch below the peak must be gone
    assert rows[0]["vgs"] > 0.2


def test_table_rows_with_a_broken_noise_probe_raises():
    for gain in (0.5, 2.0):
        with pytest.raises(gmid.SimulationError):
            gmid.table_rows(synthetic_records(gain), gmid.DEVICES["nmos"], gmid.CORNERS["tt"])


def test_table_rows_with_a_missing_point_raises():
    with pytest.raises(gmid.SimulationError):
        gmid.table_rows(synthetic_records(drop=20), gmid.DEVICES["nmos"], gmid.CORNERS["tt"])


# ngspice runs

def test_nmos_tt_l130_from_ngspice(tmp_path):
    rows, ioff = gmid.build_table("nmos", "tt", 0.13, tmp_path, os.environ["PDK_ROOT"],
                                  with_ioff=True)
    id_per_w = gmid.lookup(rows, 10, "id_per_w")
    assert NMOS_TT_L130_ID_PER_W_AT_10 * 0.7 < id_per_w < NMOS_TT_L130_ID_PER_W_AT_10 * 1.3
    assert 0.5 < gmid.lookup(rows, 10, "gamma") < 3
    assert 5 < gmid.lookup(rows, 10, "ft_ghz") < 100
    assert 0 < ioff < 10


def test_unknown_model_fails(tmp_path):
    with pytest.raises(gmid.SimulationError):
        gmid.build_table("nmos", "tt", 0.13, tmp_path, os.environ["PDK_ROOT"],
                         device=gmid.Device("nokit", 1))


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(gmid.SimulationError):
        gmid.build_table("nmos", "tt", 0.13, tmp_path, os.environ["PDK_ROOT"], pdk="nokit")
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--pdk", "nokit", "--out", str(tmp_path / "tables")],
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert result.returncode != 0
    assert not list(tmp_path.glob("tables/*.csv"))


def test_one_failed_table_fails_the_build(tmp_path, monkeypatch):
    monkeypatch.setattr(gmid, "LENGTHS_UM", (0.13,))
    monkeypatch.setattr(gmid, "CORNERS", {name: gmid.CORNERS[name] for name in ("tt", "ff_hot")})
    monkeypatch.setattr(gmid, "DEVICES", {"nmos": gmid.DEVICES["nmos"],
                                          "nokit": gmid.Device("nokit", 1)})
    assert gmid.build_all(tmp_path, os.environ["PDK_ROOT"], gmid.DEFAULT_PDK, 2) != 0
    assert (tmp_path / "nmos_tt_l130.csv").is_file()
    assert not (tmp_path / "nokit_tt_l130.csv").exists()
    assert not (tmp_path / "ioff.csv").exists()
