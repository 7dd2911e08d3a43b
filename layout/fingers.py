"""Merge parallel MOS fingers in an extracted netlist.

    python layout/fingers.py EXTRACTED.spice MERGED.spice

Magic writes every finger of a kit PCell as its own device, and ngspice then
spends most of a run on them: the doubler ran 20 times slower than with the
fingers merged, for the same figures. Fingers of one model, W and L, on one
gate, bulk and pair of channel nets become one device with m equal to their
count and the mean junction area and perimeter on each net. Lines that are
not such devices pass unchanged.
"""

import re
import sys

DEVICE = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos|sg13_hv_[np]mos) (.*)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
GEOMETRY = ("ad", "pd", "as", "ps")


class NetlistError(Exception):
    pass


def number(text):
    text = text.strip().lower()
    try:
        if text and text[-1] in SCALE:
            return float(text[:-1]) * SCALE[text[-1]]
        return float(text)
    except ValueError:
        raise NetlistError(f"'{text}' is not a number") from None


def merge(lines):
    groups = {}
    order = []
    for line in lines:
        found = DEVICE.match(line.rstrip("\n"))
        if not found:
            order.append(line.rstrip("\n"))
            continue
        name, drain, gate, source, bulk, model, rest = found.groups()
        params = {}
        for pair in rest.split():
            key, sep, value = pair.partition("=")
            if not sep:
                raise NetlistError(f"{name}: '{pair}' is not KEY=VALUE")
            params[key.lower()] = value
        if number(params.pop("m", "1")) != 1:
            raise NetlistError(f"{name} already carries m")
        if number(params.pop("ng", "1")) != 1:
            raise NetlistError(f"{name} has more than one finger in one device")
        for key in ("w", "l") + GEOMETRY:
            if key not in params:
                raise NetlistError(f"{name} has no {key}")
        key = (gate, bulk, model, params["w"], params["l"], params.get("pre_layout"),
               tuple(sorted((drain, source))))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((name, drain, source, params))

    merged = []
    for item in order:
        if isinstance(item, str):
            merged.append(item)
            continue
        gate, bulk, model, width, length, pre_layout, (first, second) = item
        fingers = groups[item]
        area = {first: 0.0, second: 0.0}
        perimeter = {first: 0.0, second: 0.0}
        for _, drain, source, params in fingers:
            area[drain] += number(params["ad"])
            perimeter[drain] += number(params["pd"])
            area[source] += number(params["as"])
            perimeter[source] += number(params["ps"])
        count = len(fingers)
        text = (f"{fingers[0][0]} {first} {gate} {second} {bulk} {model} w={width} l={length}"
                f" ad={area[first] / count:.9g} pd={perimeter[first] / count:.9g}"
                f" as={area[second] / count:.9g} ps={perimeter[second] / count:.9g} m={count}")
        if pre_layout is not None:
            text += f" pre_layout={pre_layout}"
        merged.append(text)
    return merged


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    source, target = argv
    try:
        with open(source) as stream:
            lines = stream.readlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError("no .subckt in the netlist")
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"fingers: {source}: {error}", file=sys.stderr)
        return 1
    devices = sum(1 for line in lines if DEVICE.match(line.rstrip("\n")))
    kept = sum(1 for line in merged if DEVICE.match(line))
    with open(target, "w") as stream:
        stream.write("\n".join(merged) + "\n")
    print(f"fingers: {source}: {devices} devices merged into {kept}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
