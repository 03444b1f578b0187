# ==============================================================================
# merge_fingers.py  parallel fingers of an extraction as one device
# ==============================================================================
"""`python3 layout/merge_fingers.py IN OUT` copies a Magic extraction of
integ3 and writes every set of MOS fingers that share their nets, model and
length as one device with ng fingers. Widths, junction areas and perimeters
are summed on the net they touch, so the device is the same to the model,
and every capacitor and other element is kept as it is.
"""

import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MergeError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise MergeError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def mos(line):
    tokens = line.split()
    if len(tokens) < 6 or tokens[5] not in MOS_MODELS:
        return None
    params = dict(token.split("=", 1) for token in tokens[6:])
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"device without {key}: {line}")
    drain, gate, source, body = tokens[1:5]
    return {"name": tokens[0], "drain": drain, "gate": gate, "source": source, "body": body,
            "model": tokens[5], "params": params}


def merge(lines):
    """Lines of the netlist with each group of parallel fingers as one line."""
    groups = OrderedDict()
    out = []
    for line in lines:
        device = mos(line) if line[:1] in "Xx" else None
        if device is None:
            out.append(line)
            continue
        ends = tuple(sorted((device["drain"], device["source"])))
        key = (ends, device["gate"], device["body"], device["model"], device["params"]["l"])
        if key not in groups:
            groups[key] = []
            out.append(key)
        groups[key].append(device)
    return [line if isinstance(line, str) else merged(groups[line]) for line in out]


def merged(fingers):
    first = fingers[0]
    drain, source = first["drain"], first["source"]
    width = sum(value(f["params"]["w"]) for f in fingers)
    count = sum(int(f["params"].get("ng", "1")) for f in fingers)
    area = {drain: 0.0, source: 0.0}
    perimeter = {drain: 0.0, source: 0.0}
    for f in fingers:
        p = f["params"]
        area[f["drain"]] += value(p.get("ad", "0"))
        area[f["source"]] += value(p.get("as", "0"))
        perimeter[f["drain"]] += value(p.get("pd", "0"))
        perimeter[f["source"]] += value(p.get("ps", "0"))
    extra = [f"{k}={v}" for k, v in first["params"].items() if k not in ("w", "l", "ng", "ad", "as", "pd", "ps")]
    return " ".join([first["name"], drain, first["gate"], source, first["body"], first["model"],
                     f"w={width * 1e6:.6g}u", f"l={first['params']['l']}", f"ng={count}",
                     f"ad={area[drain] * 1e12:.6g}p", f"as={area[source] * 1e12:.6g}p" if drain != source else "as=0",
                     f"pd={perimeter[drain] * 1e6:.6g}u", f"ps={perimeter[source] * 1e6:.6g}u" if drain != source else "ps=0",
                     *extra])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 layout/merge_fingers.py IN OUT", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as handle:
            lines = handle.read().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise MergeError(f"{argv[0]} holds no subcircuit")
        result = merge(lines)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[1], "w") as handle:
        handle.write("\n".join(result) + "\n")
    before = sum(1 for line in lines if line[:1] in "Xx" and mos(line))
    after = sum(1 for line in result if line[:1] in "Xx" and mos(line))
    print(f"merge_fingers: {before} fingers as {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
