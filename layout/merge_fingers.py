"""Extracted MOS fingers merged"""

import re
import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dobgain.spice import joined  # noqa: E402

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
AREAS = ("ad", "as", "pd", "ps")


def mos(line):
    """The words of a kit MOS instance line, or None for any other line."""
    words = line.split()
    if len(words) > 6 and words[0][0] in "Xx" and MOS.fullmatch(words[5]):
        return words
    return None


def merge(lines):
    """The lines with each set of parallel MOS fingers written as one device of m=N mult=N.

    Fingers are parallel when they share model, nets, w and l; drain and source may be
    exchanged. The junction areas are averaged, so that m=N keeps their total.
    """
    groups = {}
    out = []
    for line in joined(lines):
        words = mos(line)
        if not words:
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


def subcircuits(paths):
    """Each subcircuit of the schematic files: its ports and its instance lines."""
    cells = {}
    for path in paths:
        cell = None
        for line in joined(Path(path).read_text().splitlines()):
            words = line.split()
            if words and words[0].lower() == ".subckt":
                cell = cells[words[1]] = (words[2:], [])
            elif words and words[0].lower() == ".ends":
                cell = None
            elif cell and words and words[0][0] in "Xx":
                cell[1].append(words)
    return cells


def schematic_mos(cells, name, nets=None, path=""):
    """Each MOS device below a cell, flattened: (name, nets, model, w, l, m).

    A device inside an instance is named by the instance path joined with dots, as
    ngspice names it when it expands the schematic (xmixin.XM5); a net inside an
    instance takes the instance path joined with _, as the extraction names it.
    """
    ports, lines = cells[name]
    nets = nets or {port: port for port in ports}
    local = lambda net: nets.get(net, path.replace(".", "_") + net)
    for words in lines:
        if mos(" ".join(words)):
            values = dict(word.split("=", 1) for word in words[6:])
            fingers = int(values.get("m", 1)) * int(values.get("nf", 1))
            width = float(values["w"]) / int(values.get("nf", 1))
            yield (path + words[0], [local(n) for n in words[1:5]], words[5],
                   width, float(values["l"]), fingers)
        elif words[-1] in cells:
            inner = cells[words[-1]][0]
            yield from schematic_mos(cells, words[-1],
                                     dict(zip(inner, map(local, words[1:-1]))),
                                     path + words[0] + ".")


def named(lines, cell, schematics):
    """The merged lines with each MOS device that matches one schematic device, and no
    other device matches (nets, model, w, l and finger count), under that device's name
    and with its drain where the schematic has it, so that a probe or a cut written for
    the schematic reaches it."""
    def key(nets, model, w, l, m):
        drain, gate, source, body = (n.lower() for n in nets)
        return (frozenset((drain, source)), gate, body, model, round(w, 4), round(l, 4), m)

    def line_key(words):
        values = dict(word.split("=", 1) for word in words[6:])
        return key(words[1:5], words[5], float(values["w"]), float(values["l"]),
                   int(values.get("m", 1)))

    found = {}
    for name, nets, model, w, l, m in schematic_mos(subcircuits(schematics), cell):
        found.setdefault(key(nets, model, w, l, m), []).append((name, nets[0].lower()))
    drawn = Counter(line_key(mos(line)) for line in lines if mos(line))
    out = []
    for line in lines:
        words = mos(line)
        if words:
            names = found.get(line_key(words), [])
            if len(names) == 1 and drawn[line_key(words)] == 1:
                name, drain = names[0]
                line = " ".join([name] + oriented(words, drain)[1:])
        out.append(line)
    return out


def oriented(words, drain):
    """The words of a MOS line with its drain on the named net, as its schematic has it:
    a bench that picks a device's source by position then finds it on the drawn cell."""
    if words[1].lower() == drain or words[3].lower() != drain:
        return words
    swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
    values = []
    for word in words[6:]:
        name, value = word.split("=", 1)
        values.append(f"{swap.get(name, name)}={value}")
    return [words[0], words[3], words[2], words[1], words[4], words[5]] + values


def spelled(lines, cell, schematics):
    """The lines with each net of the cell's own level spelled as its schematic spells it
    (the extraction writes X as x), so that a bench that looks a net up by its name finds it."""
    ports, instances = subcircuits(schematics)[cell]
    nets = {net for words in instances for net in words[1:-1] if "=" not in net}
    spelling = {net.lower(): net for net in [*ports, *nets] if net != net.lower()}
    out = []
    for line in lines:
        words = line.split()
        if words and words[0][0] not in "*.+" and any(w in spelling for w in words[1:]):
            line = " ".join([words[0]] + [spelling.get(w, w) for w in words[1:]])
        out.append(line)
    return out


def main(source, target, schematics):
    lines = Path(source).read_text().splitlines()
    merged = merge(lines)
    cell = next(line.split()[1] for line in merged if line.lower().startswith(".subckt"))
    renamed = spelled(named(merged, cell, schematics), cell, schematics)
    Path(target).write_text("\n".join(renamed) + "\n")
    before = sum(1 for line in joined(lines) if mos(line))
    after = sum(1 for line in renamed if mos(line))
    kept = sum(1 for old, new in zip(merged, renamed) if old.split()[:1] != new.split()[:1])
    print(f"merge_fingers: {Path(source).name}: {before} MOS devices to {after}, "
          f"{kept} under their schematic names")


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice SCHEMATIC.sp ...")
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
