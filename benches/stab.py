#!/usr/bin/env python3
"""Loop stability"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dobgain.loopgain import crossing_margins, middlebrook  # noqa: E402
from dobgain.spice import joined  # noqa: E402
from dobgain.wrdata import read_ac  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
STEPS = (3, 2, 1, 0)

# Each loop is broken on a net that the drawn V-to-I stage keeps (a port, or one of the
# labelled nets ssfo, X, g5 and gb), so the same cuts hold on its flat extracted cell. A cut
# moves the terminals that a rule picks on that net to a new node, and Middlebrook's double
# injection across the two is exact wherever the break sits in the loop. Rules:
#   gate: MOS gates on the net, of devices whose source is on the named net if one is named
#   source: MOS sources and bodies on the net, of devices whose gate is on the named net
#   resistor: resistor ends on the net
#   coupling: capacitor ends on the net whose other end drives MOS gates
# A hold moves the picked terminals to a node fed the same DC through a large inductor and
# held in AC by a large capacitor, so the other amplifier's drive stops while it still runs
# as in operation. Several cuts in one loop are driven together (common mode).
LOOPS = {
    # follower output, at the follower's source
    "ssf": {"cell": "vtoi", "cuts": [("ssfo", "source", "ifg")], "hold": []},
    # M5 gate drive, branch-b drive held
    "cascode": {"cell": "vtoi", "cuts": [("g5", "gate", None)],
                "hold": [("gb", "coupling", None)]},
    # branch-b drive, M5 gate held
    "diode": {"cell": "vtoi", "cuts": [("gb", "coupling", None)],
              "hold": [("g5", "gate", None)]},
    # both branch loops at once, at the op-amp's input on X, in operation and with the
    # branch-b gates tied to the reference diode as at start-up
    "joint": {"cell": "vtoi", "cuts": [("X", "gate", None)], "hold": []},
    "joint_tie": {"cell": "vtoi", "cuts": [("X", "gate", None)], "hold": [], "tie": True},
    # op-amp output common mode, at its sense resistors
    "cm": {"cell": "vtoi", "cuts": [("g5", "resistor", None), ("gb", "resistor", None)],
           "hold": []},
    # replica follower of vref, at its source, and the follower under the vlob stack
    "vref": {"cell": "bias", "cuts": [("vref", "source", "vrin")], "hold": []},
    # A follower's source conducts like 1/gm, so no loop passes a break there and the double
    # injection reads zero; its own feedback, which rings with a reactive load, is the return
    # ratio of its gm, gm Z(load), read from the voltage injection alone.
    "vlob": {"cell": "bias", "cuts": [("vrq", "source", "vrin")], "hold": [],
             "voltage_only": True},
    "outbuf": {"cell": "outbuf", "cuts": [("g", "gate", None)], "hold": []},
}

SCOPE = {"vtoi": "xvtoi", "bias": "xbias", "outbuf": "xoutbuf"}

# the V-to-I stage's leaves, flattened into one cell as it is drawn
LEAVES = ("ssf", "ladder", "mixin", "opamp")

BODY = """
* supplies and pins
vdd VDD 0 {vdd}
ven EN 0 {vdd}
ventie ENV 0 {vdd*enable}
vg1 G1 0 {vdd*gain1}
vg0 G0 0 {vdd*gain0}
vlo0 LOS 0 0
rlop LOS LOP 50
rlon LOS LON 50
vclr clr 0 0
vset set 0 {vdd}
vif ifs 0 0
rif ifs IFIN 50

* transmit path with the quad static
xbias EN ib_ssf ib_mix ib_op ib_dac vifb vref vcas vlob ready VDD 0 bias
xifin IFIN ifg vifb clr 0 ifin
xvtoi ifg a b G1 G0 vref vcas ib_ssf ib_mix ib_op ENV VDD 0 vtoi
xquad a b lgp lgn outp outn 0 quad
xlobias LOP LON lgp lgn clr vlob VDD 0 lobias
xcombiner outp outn VDD combiner
xoutbuf outn RFOUT VDD 0 outbuf
rload RFOUT 0 50
xtrimdac set clr clr clr clr clr clr clr clr ib_dac a b VDD 0 trimdac
xsense a b clr clr clr sp sn VDD 0 sense
"""


def split_subcircuits(text):
    """Map each subcircuit name to its lines."""
    blocks, current = {}, None
    for line in joined(text.splitlines()):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            blocks[current] = []
        if current is not None:
            blocks[current].append(line)
        if words and words[0].lower() == ".ends":
            current = None
    return blocks


def element(line):
    """Name, nodes and model of an element line, or None for anything else."""
    words = line.split()
    if not words or words[0][0] in "*.+" or words[0][0].lower() not in "xrcl":
        return None
    if words[0][0].lower() in "rcl":
        return words[0], words[1:3], words[0][0].lower()
    names = [k for k, word in enumerate(words) if "=" in word]
    end = names[0] - 1 if names else len(words) - 1
    return words[0], words[1:end], words[end]


def flatten(parent, leaves):
    """The V-to-I stage as one cell: each leaf's devices inlined, its inner nets prefixed
    with the instance name as an extractor names them."""
    header, *body = parent
    flat = [header]
    for line in body:
        parsed = element(line)
        if parsed is None or parsed[2] not in leaves:
            flat.append(line)
            continue
        name, nodes, cell = parsed
        ports = leaves[cell][0].split()[2:]
        if len(ports) != len(nodes):
            raise SystemExit(f"stab: {name} has {len(nodes)} nodes, {cell} {len(ports)} ports")
        mapping = dict(zip(ports, nodes))
        for inner in leaves[cell][1:-1]:
            inner_parsed = element(inner)
            if inner_parsed is None:
                continue
            words = inner.split()
            inner_name, inner_nodes, _ = inner_parsed
            renamed = [mapping.get(node, f"{name}_{node}") for node in inner_nodes]
            prefix = inner_name[0] + f"{name}_"
            flat.append(" ".join([prefix + inner_name[1:], *renamed,
                                  *words[1 + len(inner_nodes):]]))
    return flat


class Netlist:
    """Element lines of one cell, with the MOS gate of every device."""

    def __init__(self, lines):
        self.lines = lines

    def elements(self):
        for number, line in enumerate(self.lines):
            parsed = element(line)
            if parsed is not None:
                yield number, parsed

    def gate_nets(self):
        return {nodes[1] for _, (_, nodes, model) in self.elements() if "fet" in model}

    def picked(self, net, rule, gate_on):
        """(line, node index) of each terminal on the net that the rule picks."""
        # SPICE names are case-insensitive
        net = net.lower()
        gate_on = gate_on.lower() if gate_on else None
        gates = {gate.lower() for gate in self.gate_nets()}
        found = []
        for number, (_, nodes, model) in self.elements():
            nodes = [node.lower() for node in nodes]
            for index, node in enumerate(nodes):
                if node != net:
                    continue
                if (rule == "gate" and "fet" in model and index == 1
                        and gate_on in (None, nodes[2])):
                    found.append((number, index))
                elif (rule == "source" and "fet" in model and index in (2, 3)
                      and nodes[1] == gate_on):
                    found.append((number, index))
                elif rule == "resistor" and "res_" in model and index in (0, 1):
                    found.append((number, index))
                elif (rule == "coupling" and "cap_" in model and len(nodes) == 2
                      and nodes[1 - index] in gates):
                    found.append((number, index))
        if not found:
            raise SystemExit(f"stab: no {rule} terminal on net {net}")
        return found

    def move(self, terminals, node):
        for number, index in terminals:
            words = self.lines[number].split()
            words[1 + index] = node
            self.lines[number] = " ".join(words)

    def add(self, lines):
        self.lines[-1:-1] = lines


def deck_for(loop, cells, parents):
    blocks = split_subcircuits(cells)
    parent_blocks = split_subcircuits(parents)
    # the schematic stage is its leaves under ip/vtoi.sp, or a cell that instances them
    # when the configuration lists vtoi; the extracted one is flat already
    hierarchical = "vtoi" in blocks and any(
        parsed[2] in LEAVES for parsed in map(element, blocks["vtoi"][1:]) if parsed)
    if "vtoi" not in blocks or hierarchical:
        leaves = {name: blocks[name] for name in LEAVES if name in blocks}
        if len(leaves) != len(LEAVES):
            raise SystemExit("stab: the V-to-I stage's leaves are not all in the netlist")
        parent = blocks["vtoi"] if hierarchical else parent_blocks["vtoi"]
        blocks["vtoi"] = flatten(parent, leaves)
    spec = LOOPS[loop]
    if spec["cell"] not in blocks:
        raise SystemExit(f"stab: no subcircuit {spec['cell']} to cut")
    cell = Netlist(blocks[spec["cell"]])

    # pick every terminal first, so that a cut does not hide another rule's terminals
    cuts = [(net, cell.picked(net, rule, gate_on)) for net, rule, gate_on in spec["cuts"]]
    holds = [(net, cell.picked(net, rule, gate_on)) for net, rule, gate_on in spec["hold"]]
    for tag, (net, terminals) in enumerate(cuts):
        cell.move(terminals, f"brk{tag}")
        cell.add([f"vbrk{tag} brk{tag} {net} dc 0 ac {{vinj}}",
                  f"ibrk{tag} 0 {net} dc 0 ac {{iinj}}"])
    for tag, (net, terminals) in enumerate(holds):
        cell.move(terminals, f"hold{tag}")
        cell.add([f"lhold{tag} hold{tag} {net} 1e6", f"chold{tag} hold{tag} 0 1"])
    netlist = "\n".join("\n".join(lines) for lines in blocks.values())
    return netlist, [net for net, _ in cuts], blocks[spec["cell"]][0].split()[2:]


def probe(scope, ports, net):
    """Name of a cell's net in the deck: a port is the net that the instance connects."""
    if net in ports:
        for line in BODY.splitlines():
            words = line.split()
            if words and words[0] == scope:
                return words[1 + ports.index(net)]
    return f"{scope}.{net}"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    parents = (ROOT / "ip" / "vtoi.sp").read_text()
    figures = {}
    for loop, spec in LOOPS.items():
        netlist, nets, ports = deck_for(loop, cells, parents)
        scope = SCOPE[spec["cell"]]
        count = len(nets)
        # common mode of the cuts: sums over the break points
        returned = " + ".join(f"v({probe(scope, ports, net)})" for net in nets)
        injected = " + ".join(f"v({scope}.brk{tag})" for tag in range(count))
        through = " + ".join(f"i(v.{scope}.vbrk{tag})" for tag in range(count))
        control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
        for step in STEPS:
            control += [
                f"alterparam gain1 = {step >> 1}", f"alterparam gain0 = {step & 1}",
                "alterparam vinj = 1", "alterparam iinj = 0", "reset",
                "ac dec 40 1e4 20e9",
                f"let tv = -({returned})/({injected})",
                f"wrdata {loop}_v{step}.txt tv", "destroy all",
                "alterparam vinj = 0", "alterparam iinj = 1", "reset",
                "ac dec 40 1e4 20e9",
                f"let ti = ({count} + {through})/(-({through}))",
                f"wrdata {loop}_i{step}.txt ti", "destroy all",
            ]
        enable = 0 if spec.get("tie") else 1
        deck = "\n".join([f"stability of the {loop} loop", header, netlist,
                          f".param gain1=1 gain0=1 vinj=1 iinj=0 enable={enable}", BODY,
                          ".control", *control, ".endc", ".end", ""])
        path = folder / f"stab_{loop}.sp"
        path.write_text(deck)
        print(f"stab: {loop} loop, cut at {', '.join(nets)} in {spec['cell']}",
              file=sys.stderr, flush=True)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                capture_output=True, text=True)
        (folder / f"stab_{loop}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
            raise SystemExit(f"stab: ngspice failed on the {loop} loop, see stab_{loop}.log")
        figures[loop] = [margin(folder, loop, step, spec.get("voltage_only", False))
                         for step in STEPS]

    # Each branch loop is also judged by the return ratio at X with both loops closed.
    for name, values in figures.items():
        if name in ("cascode", "diode"):
            values = [min(own, both) for own, both in zip(values, figures["joint"])]
        for value in values:
            print(f"pm_{name}_deg = {value:.2f}")


def margin(folder, loop, step, voltage_only=False):
    """Least phase margin over the unity-gain crossings, Middlebrook's combination of Tv and Ti."""
    frequency, tv = read_ac(folder / f"{loop}_v{step}.txt")
    _, ti = read_ac(folder / f"{loop}_i{step}.txt")
    loop_gain = tv if voltage_only else middlebrook(tv, ti)
    found = crossing_margins(loop_gain)
    if not found:
        raise SystemExit(f"stab: {loop} loop at step {step} has no unity-gain crossing")
    crossings = [k for k, _ in found]
    margins = [value for _, value in found]
    print(f"stab: {loop} step {step}: crossings near "
          + ", ".join(f"{frequency[k] / 1e6:.3g} MHz" for k in crossings), file=sys.stderr)
    return min(margins)


if __name__ == "__main__":
    main()
