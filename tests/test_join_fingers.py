import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import join_fingers  # noqa: E402
from measure.errors import InputError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "join" / "fingers.spice"


def joined():
    return join_fingers.join(CASE.read_text().splitlines(keepends=True))


def instance(lines, name):
    (line,) = [line for line in lines if line.split()[0] == name]
    return line.split()


def names(lines):
    return [line.split()[0] for line in lines if line.strip()]


# fingers that join
def test_swapped_finger_joins_with_areas_exchanged():
    words = instance(joined(), "X0")
    assert words[1:6] == ["a", "g", "vss", "vss", "sg13_lv_nmos"]
    assert "ad=0.95p" in words and "as=1.7p" in words
    assert "pd=5.38u" in words and "ps=10.68u" in words
    assert words[-1] == "m=2"
    assert "X1" not in names(joined())


def test_identical_fingers_count_their_m():
    assert instance(joined(), "X2")[-1] == "m=4"
    assert "X3" not in names(joined()) and "X9" not in names(joined())


# fingers that stay apart
def test_other_length_net_or_model_stays_apart():
    lines = joined()
    assert instance(lines, "X4")[-1] == "m=1" and "l=0.18u" in instance(lines, "X4")
    assert instance(lines, "X5")[1] == "b"
    assert instance(lines, "X6")[5] == "sg13_lv_pmos"


def test_unequal_areas_in_one_order_stay_apart():
    lines = join_fingers.join([
        "X0 a g vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u\n",
        "X1 a g vss vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u\n",
    ])
    assert [line.split()[-1] for line in lines] == ["m=1", "m=1"]


def test_first_finger_of_a_class_is_kept_in_either_order():
    forward = join_fingers.join(CASE.read_text().splitlines(keepends=True))
    reverse = join_fingers.join(CASE.read_text().splitlines(keepends=True)[::-1])
    assert "X1" in names(reverse) and "X0" not in names(reverse)
    assert sorted(line.split()[-1] for line in forward if "sg13_lv" in line) == \
        sorted(line.split()[-1] for line in reverse if "sg13_lv" in line)


# other lines
def test_other_lines_pass_unchanged_in_order():
    source = CASE.read_text().splitlines(keepends=True)
    kept = [line for line in source if "sg13_lv" not in line]
    assert [line for line in joined() if "sg13_lv" not in line] == kept


def test_fingers_are_kept_in_all():
    total = sum(int(line.split()[-1][2:]) for line in joined() if "sg13_lv" in line)
    assert total == 9


# lines that cannot be read
@pytest.mark.parametrize("line", [
    "X0 a g vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u\n",
    "X0 a g vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u\n",
    "X0 a g vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=\n",
    "X0 a g vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u stray\n",
    "X0 a g vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u m=1.5\n",
    "X0 a g vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u l=0.18u\n",
])
def test_garbled_device_line_fails(line):
    with pytest.raises(InputError):
        join_fingers.join([line])


def test_command_writes_and_refuses(tmp_path):
    out = tmp_path / "joined.spice"
    done = subprocess.run([sys.executable, "tools/join_fingers.py", str(CASE), str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "9 mos fingers in 5 instances" in out.read_text().splitlines()[0]

    garbled = tmp_path / "garbled.spice"
    garbled.write_text("X0 a g vss sg13_lv_nmos w=5u l=0.13u\n")
    refused = subprocess.run([sys.executable, "tools/join_fingers.py", str(garbled), str(out)],
                             cwd=ROOT, capture_output=True, text=True)
    assert refused.returncode != 0

    missing = subprocess.run([sys.executable, "tools/join_fingers.py", str(tmp_path / "none"), str(out)],
                             cwd=ROOT, capture_output=True, text=True)
    assert missing.returncode != 0
