"""Extracted MOS fingers merged"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
AREAS = ("ad", "as", "pd", "ps")


def joined(lines):
    """The lines with SPICE continuation lines joined to the line they continue."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def merge(lines):
    """The lines with each set of parallel MOS fingers written as one device of m=N mult=N.

    Fingers are parallel when they share model, nets, w and l; drain and source may be
    exchanged. The junction areas are averaged, so that m=N keeps their total.
    """
    groups = {}
    out = []
    for line in joined(lines):
        words = line.split()
        if len(words) < 7 or words[0][0] not in "Xx" or not MOS.fullmatch(words[5]):
            out.append(line)
            continue
        name, drain, gate, source, body, model = words[:6]
        values = dict(word.split("=", 1) for word in words[6:])
        if {"m", "mult", "nf"} & values.keys():
            out.append(line)
            continue

        # drain and source in name order, so that a flipped finger joins
        if source < drain:
            drain, source = source, drain
            values["ad"], values["as"] = values.get("as", "0"), values.get("ad", "0")
            values["pd"], values["ps"] = values.get("ps", "0"), values.get("pd", "0")
        key = (drain, gate, source, body, model, values["w"], values["l"])
        if key not in groups:
            groups[key] = (name, len(out), [])
            out.append(None)
        groups[key][2].append(values)

    # each group where its first finger stood
    for (drain, gate, source, body, model, w, l), (name, at, fingers) in groups.items():
        count = len(fingers)
        mean = {a: sum(float(f.get(a, 0)) for f in fingers) / count for a in AREAS}
        line = f"{name} {drain} {gate} {source} {body} {model} w={w} l={l} " + " ".join(
            f"{a}={mean[a]:.6g}" for a in AREAS)
        if count > 1:
            line += f" m={count} mult={count}"
        out[at] = line
    return out


def main(source, target):
    lines = Path(source).read_text().splitlines()
    merged = merge(lines)
    Path(target).write_text("\n".join(merged) + "\n")
    before = sum(1 for line in lines if MOS.search(line))
    after = sum(1 for line in merged if MOS.search(line))
    print(f"merge_fingers: {Path(source).name}: {before} MOS lines to {after}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    main(sys.argv[1], sys.argv[2])
