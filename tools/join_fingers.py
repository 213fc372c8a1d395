"""Join the identical MOS fingers of a flat extracted netlist into one instance with m."""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.errors import InputError  # noqa: E402
from model.circuit import spice_number  # noqa: E402

MOS = re.compile(r"sg13_(lv|hv)_[np]mos")
SIZES = ("w", "l", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class Finger:
    def __init__(self, line, number):
        words = line.split()
        nets = [word for word in words[1:] if "=" not in word]
        if len(nets) != 5 or any("=" not in word for word in words[6:]):
            raise InputError(f"line {number}: not a MOS device with four nets: {line.strip()}")
        self.name = words[0]
        self.drain, self.gate, self.source, self.bulk, self.model = nets
        self.text = {}
        for word in words[6:]:
            key, _, value = word.partition("=")
            if not key or not value or key.lower() in self.text:
                raise InputError(f"line {number}: unreadable parameter {word!r}")
            self.text[key.lower()] = value
        missing = [key for key in SIZES if key not in self.text]
        if missing:
            raise InputError(f"line {number}: {self.name} has no {', '.join(missing)}")
        self.values = {}
        for key, value in self.text.items():
            try:
                self.values[key] = spice_number(value)
            except InputError:
                self.values[key] = value.lower()
        self.count = self.values.pop("m", 1.0)
        self.text.pop("m", None)
        if not isinstance(self.count, float) or self.count != int(self.count) or self.count < 1:
            raise InputError(f"line {number}: {self.name} has m={self.text.get('m')}, not a count")

    # a finger read source first is the same device with its junction areas exchanged
    def key(self, swapped=False):
        drain, source = (self.source, self.drain) if swapped else (self.drain, self.source)
        values = {SWAPPED.get(name, name) if swapped else name: value for name, value in self.values.items()}
        return (self.model, self.gate, self.bulk, drain, source, tuple(sorted(values.items(), key=str)))

    def line(self, count):
        sizes = " ".join(f"{key}={value}" for key, value in self.text.items())
        return f"{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} {sizes} m={count}\n"


def join(lines):
    """The netlist's lines with each class of identical fingers as one instance."""
    classes = {}
    order = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if words and words[0][0] in "xX" and any(MOS.fullmatch(word) for word in words[1:6]):
            finger = Finger(line, number)
            key = finger.key()
            if key not in classes and finger.key(swapped=True) in classes:
                key = finger.key(swapped=True)
            if key in classes:
                classes[key][1] += int(finger.count)
                continue
            classes[key] = [finger, int(finger.count)]
            order.append(key)
        else:
            order.append(line)
    return [classes[item][0].line(classes[item][1]) if isinstance(item, tuple) else item for item in order]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path)
    parser.add_argument("joined", type=Path)
    arguments = parser.parse_args()

    lines = arguments.extracted.read_text().splitlines(keepends=True)
    if not lines:
        raise SystemExit(f"{arguments.extracted}: empty")
    try:
        joined = join(lines)
    except InputError as error:
        raise SystemExit(f"{arguments.extracted}: {error}")
    counts = [int(line.rsplit("m=", 1)[1]) for line in joined if line[:1] in "xX" and MOS.search(line)]
    fingers, instances = sum(counts), len(counts)
    arguments.joined.parent.mkdir(parents=True, exist_ok=True)
    with arguments.joined.open("w") as out:
        out.write(f"* written by tools/join_fingers.py from {arguments.extracted}: "
                  f"{fingers} mos fingers in {instances} instances\n")
        out.writelines(joined)
    print(f"join_fingers: {fingers} mos fingers in {instances} instances, {arguments.joined}")


if __name__ == "__main__":
    main()
