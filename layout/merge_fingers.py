"""Magic's extraction of a drawn block with its parallel fingers merged.

Usage: python3 -m layout.merge_fingers EXTRACTED.spice MERGED.spice

Magic writes each drawn finger as its own transistor. The blocks are extracted
with capacitance only, so the fingers of one device share their four nets
exactly, and a group with the same model, nets, w and l is one transistor with
m fingers: its junction areas and perimeters are the group's mean, and m
multiplies them back. A drain and source given the other way round are the same
device (the lv transistors are symmetric), so the pair is sorted and its
junctions follow. A dummy with all four terminals on one net carries no current
or charge and is dropped. Every other line, the wiring capacitors among them,
is copied as it stands.
"""

import re
import sys
from collections import OrderedDict

TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
JUNCTIONS = ("ad", "as", "pd", "ps")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def parse_transistor(line):
    """Return (name, [d, g, s, b], model, params) for a transistor line, else None."""
    tokens = line.split()
    if not tokens or tokens[0][0] not in "Xx":
        return None
    first_param = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    model = tokens[first_param - 1]
    if model not in TRANSISTORS:
        return None
    nets = tokens[1:first_param - 1]
    if len(nets) != 4:
        raise NetlistError(f"transistor without four nets: {line}")
    params = OrderedDict()
    for token in tokens[first_param:]:
        key, sep, text = token.partition("=")
        if not sep or not key or not text:
            raise NetlistError(f"unreadable parameter {token!r} in: {line}")
        params[key.lower()] = text
    for key in ("w", "l") + JUNCTIONS:
        if key not in params:
            raise NetlistError(f"transistor without {key}: {line}")
        value(params[key])
    if "m" in params or "ng" in params:
        raise NetlistError(f"transistor already multiplied: {line}")
    return tokens[0], nets, model, params


def merge(lines):
    """Return the merged netlist lines and (transistors read, transistors written, dummies dropped)."""
    if any(line.lstrip().startswith("+") for line in lines):
        raise NetlistError("continuation lines are not expected in Magic's output")
    groups = OrderedDict()
    slot = None
    out = []
    read = dropped = 0
    for line in lines:
        device = parse_transistor(line)
        if device is None:
            out.append(line.rstrip("\n"))
            continue
        read += 1
        if slot is None:
            slot = len(out)
        name, (drain, gate, source, bulk), model, params = device
        if drain == gate == source == bulk:
            dropped += 1
            continue
        junction = {key: value(params[key]) for key in JUNCTIONS}
        if source < drain:
            drain, source = source, drain
            junction = {"ad": junction["as"], "as": junction["ad"], "pd": junction["ps"], "ps": junction["pd"]}
        others = tuple((key, text) for key, text in params.items() if key not in JUNCTIONS)
        key = (model, drain, gate, source, bulk, others)
        group = groups.setdefault(key, {"count": 0, **{name: 0.0 for name in JUNCTIONS}})
        group["count"] += 1
        for part in JUNCTIONS:
            group[part] += junction[part]
    if read == 0:
        raise NetlistError("no transistor found")
    taken = {line.split()[0].lower() for line in out if line.split()}
    merged = []
    for index, ((model, drain, gate, source, bulk, others), group) in enumerate(groups.items()):
        count = group["count"]
        if f"xm{index}" in taken:
            raise NetlistError(f"Xm{index} is already a device name")
        fields = [f"Xm{index}", drain, gate, source, bulk, model]
        fields += [f"{part}={group[part] / count:.6g}" for part in JUNCTIONS]
        fields += [f"{key}={text}" for key, text in others]
        fields.append(f"m={count}")
        merged.append(" ".join(fields))
    return out[:slot] + merged + out[slot:], (read, len(groups), dropped)


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.splitlines()[2])
    try:
        with open(argv[1]) as handle:
            lines = handle.readlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{argv[1]} holds no subcircuit")
        merged, (read, written, dropped) = merge(lines)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    with open(argv[2], "w") as handle:
        handle.write("* written by layout/merge_fingers.py from " + argv[1] + "\n")
        handle.write("\n".join(merged) + "\n")
    print(f"{argv[2]}: {read} transistors read, {dropped} dummies dropped, {written} written")


if __name__ == "__main__":
    main(sys.argv)
