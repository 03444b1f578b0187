# ==============================================================================
# parallel.py  identical kit transistors in parallel as one device
# ==============================================================================
"""A corner run's netlist with every set of identical sg13_hv transistors in
parallel written as one device with m. Within one subcircuit, devices whose
nets, model and parameters are the same token for token carry the same
currents and charges, and the kit's subcircuit hands m to the model as its
multiplier, so the circuit is the same to the simulator, which evaluates one
device where it evaluated several. The unit sources of ota_fc are the sets.
A mismatch sample keeps every device, since each draws its own mismatch.
"""

import re
from pathlib import Path

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")


class ParallelError(Exception):
    pass

# ------------------------------------------------------------------------------
# Merge
# ------------------------------------------------------------------------------


def code(line):
    """A line without its inline comment."""
    return re.split(r"\s[$;]", line, maxsplit=1)[0].rstrip()


def device_key(line):
    """Nets, model and parameters of a kit transistor line, or None for any other line."""
    tokens = code(line).split()
    if not tokens or tokens[0][0] not in "Xx" or len(tokens) < 6 or tokens[5] not in MOS_MODELS:
        return None
    params = tokens[6:]
    if not all("=" in token and not token.startswith("=") for token in params):
        raise ParallelError(f"unreadable device line: {line}")
    if any(token.split("=", 1)[0].lower() == "m" for token in params):
        return None
    return tuple(tokens[1:])


def statements(lines):
    """Each statement with its continuation lines, as (joined text, physical lines)."""
    groups = []
    for line in lines:
        if line.startswith("+"):
            if not groups:
                raise ParallelError("a continuation line opens the netlist")
            groups[-1][1].append(line)
        else:
            groups.append([line, [line]])
    return [(" ".join([code(group[0]), *(code(more)[1:] for more in group[1][1:])]), group[1]) for group in groups]


def merge(lines):
    """The netlist's lines with each set of identical parallel transistors as one line."""
    kept = []
    first = {}
    counts = {}
    for text, physical in statements(lines):
        word = text.split()[0].lower() if text.split() else ""
        if word in (".subckt", ".ends"):
            first = {}
        key = device_key(text)
        if key is not None and key in first:
            counts[first[key]] += 1
            continue
        if key is not None:
            first[key] = len(kept)
            counts[len(kept)] = 1
        kept.append((text, physical))
    out = []
    for index, (text, physical) in enumerate(kept):
        if counts.get(index, 1) > 1:
            out.append(f"{code(text)} m={counts[index]}")
        else:
            out.extend(physical)
    return out


def write(netlist, folder):
    """The merged copy of `netlist` in `folder`, and the count of devices saved."""
    lines = Path(netlist).read_text().splitlines()
    merged = merge(lines)
    path = Path(folder) / "merged.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(merged) + "\n")
    return path, len(statements(lines)) - len(statements(merged))
