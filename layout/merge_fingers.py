"""Merge the parallel fingers of an extracted netlist into one device each, for faster transient runs.

Magic writes every finger as a device of its own. Fingers of one type and length that share
gate, bulk and the same two diffusion nets become one device with nf fingers, the total width,
and the summed junction areas and perimeters, which is how the schematic gives them. Every
other line, the wiring capacitance among them, is kept as it is.

    python3 layout/merge_fingers.py EXTRACTED MERGED
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
SUMMED = ("w", "ad", "as", "pd", "ps")


def parameters(words):
    values = {}
    for word in words:
        name, _, value = word.partition("=")
        if not value:
            raise ValueError(f"{word!r} is not a parameter")
        values[name.lower()] = value
    return values


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merge(text):
    output, groups = [], OrderedDict()
    for line in joined_lines(text):
        words = line.split()
        model = next((index for index, word in enumerate(words) if MOS.fullmatch(word)), None)
        if not words or words[0][0].lower() != "x" or model != 5:
            if words and words[0].lower() == ".ends":
                output += [device for device in flush(groups)]
                groups.clear()
            output.append(line)
            continue
        name, drain, gate, source, bulk, cell = words[:6]
        values = parameters(words[6:])
        if set(values) - {"w", "l", "ad", "as", "pd", "ps", "nf", "m"} or values.get("m", "1") != "1" or values.get("nf", "1") != "1":
            raise ValueError(f"{name} has parameters that this merge does not handle: {' '.join(words[6:])}")
        if source < drain:
            drain, source = source, drain
            values["ad"], values["as"] = values.get("as", "0"), values.get("ad", "0")
            values["pd"], values["ps"] = values.get("ps", "0"), values.get("pd", "0")
        key = (cell, drain, gate, source, bulk, values["l"])
        group = groups.setdefault(key, {"name": name, "count": 0, **{field: 0.0 for field in SUMMED}})
        group["count"] += 1
        for field in SUMMED:
            group[field] += float(values.get(field, "0"))
    return "\n".join(output) + "\n"


def flush(groups):
    for (cell, drain, gate, source, bulk, length), group in groups.items():
        sums = " ".join(f"{field}={group[field]:.6g}" for field in SUMMED)
        yield f"{group['name']} {drain} {gate} {source} {bulk} {cell} l={length} nf={group['count']} {sums}"


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.split("\n\n")[-1].strip())
    source, target = map(Path, sys.argv[1:])
    merged = merge(source.read_text())
    before = sum(1 for line in joined_lines(source.read_text()) if MOS.search(line))
    after = sum(1 for line in merged.splitlines() if MOS.search(line))
    target.write_text(merged)
    print(f"{source}: {before} MOS fingers merged into {after} devices in {target}")


if __name__ == "__main__":
    main()
