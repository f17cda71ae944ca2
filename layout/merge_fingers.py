"""usage: python3 layout/merge_fingers.py EXTRACTED.spice MERGED.spice [KEPT_GATE ...]"""
import collections
import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:hv|lv)_[np]mos)\s+(.*)$", re.I)
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(text):
    found = {}
    for word in text.split():
        if "=" not in word:
            raise ValueError(f"unreadable parameter {word!r}")
        key, item = word.split("=", 1)
        found[key.lower()] = item
    return found


# KEPT_GATE fingers stay single: the kit's wrapper adds its 35 Ohm gate resistance rgo
# once a device, so the pair as one ng=16 device has 37.4 Ohm of gate resistance against
# 4.5 Ohm for its 16 drawn fingers (at pre_layout=0 nothing else differs), which moved
# the noise ratio from 0.503 to 0.552 at tt ("The pair's model form and offset")
def merge(lines, kept=()):
    """The netlist's lines with parallel fingers merged: (lines, fingers in, devices out).

    Fingers gated by a net in kept pass through as drawn."""
    groups = collections.OrderedDict()
    out, fingers = [], 0
    for line in lines:
        match = MOS.match(line)
        if not match:
            if line.lstrip().lower().startswith("x") and re.search(r"sg13_(hv|lv)_[np]mos", line, re.I):
                raise ValueError(f"unreadable MOS line: {line.strip()}")
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        if gate in kept:
            out.append(line)
            continue
        found = parameters(rest)
        if found.get("ng", "1") != "1" or "m" in found:
            raise ValueError(f"{name} is not a single finger: {line.strip()}")
        key = (gate, bulk, model, found["l"], frozenset((drain, source)))
        groups.setdefault(key, []).append((name, drain, source, found))
        fingers += 1
        if len(groups[key]) == 1:
            out.append(key)
    merged = []
    for item in out:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        members = groups[item]
        gate, bulk, model, length, _ = item
        orientation = collections.Counter((drain, source) for _, drain, source, _ in members)
        drain, source = orientation.most_common(1)[0][0]
        sums = {key: sum(value(found[key]) for *_, found in members) for key in SUMMED}
        extra = {key: found for key, found in members[0][3].items() if key not in SUMMED + ("l", "ng")}
        words = [f"{key}={sums[key]:.6g}" for key in SUMMED] + [f"l={length}", f"ng={len(members)}"]
        words += [f"{key}={item}" for key, item in extra.items()]
        merged.append(f"{members[0][0]} {drain} {gate} {source} {bulk} {model} {' '.join(words)}\n")
    return merged, fingers, len(groups)


def main(source, target, kept):
    with open(source) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"merge_fingers: {source} holds no subcircuit")
    try:
        merged, fingers, devices = merge(lines, set(kept))
    except (ValueError, KeyError) as error:
        sys.exit(f"merge_fingers: {source}: {error}")
    if fingers == 0:
        sys.exit(f"merge_fingers: {source} holds no MOS device")
    with open(target, "w") as handle:
        handle.write(f"* {source} with {fingers} MOS fingers merged into {devices} devices, the fingers"
                     f" gated by {' '.join(kept) or 'no net'} kept (written by layout/merge_fingers.py)\n")
        handle.writelines(merged)
    print(f"merge_fingers: {fingers} fingers -> {devices} devices")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
