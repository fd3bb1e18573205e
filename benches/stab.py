#!/usr/bin/env python3
"""Loop stability"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dobgain.wrdata import read_ac  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
STEPS = (3, 2, 1, 0)

# Each loop: where it is broken (subcircuit, instance, terminal index) and which other
# amplifier output is held in AC while it is measured.
LOOPS = {
    "ssf": {"cut": ("ssf", "XM2", 1), "hold": []},
    "cascode": {"cut": ("vtoi", "xmixin", 3), "hold": [("mixin", "ra")]},
    "diode": {"cut": ("mixin", "XCG", 0), "hold": [("vtoi", "g5")]},
    "outbuf": {"cut": ("outbuf", "XM1", 1), "hold": []},
    # both X loops at once: both amplifier inputs are moved off X
    "joint": {"cut": ("vtoi", "xopamp", 1), "hold": [], "also": ("mixin", "XMA1", 1)},
}

BODY = """
* supplies and pins
vdd VDD 0 {vdd}
ven EN 0 {vdd}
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
xbias EN ib_ssf ib_mix ib_op ib_dac vifb vref vcas vlob VDD 0 bias
xifin IFIN ifg vifb clr 0 ifin
xvtoi ifg a b G1 G0 vref vcas ib_ssf ib_mix ib_op VDD 0 vtoi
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
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            blocks[current] = []
        if current is not None:
            blocks[current].append(line)
        if words and words[0].lower() == ".ends":
            current = None
    return blocks


def cut_terminal(lines, instance, index, tag):
    """Move one terminal of an instance to a new node and add a Tian probe there."""
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == instance.lower():
            node = words[1 + index]
            words[1 + index] = f"brk{tag}"
            lines[number] = " ".join(words)
            probe = [f"vbrk{tag} brk{tag} {node} dc 0 ac {{vinj}}",
                     f"ibrk{tag} 0 {node} dc 0 ac {{iinj}}"]
            lines[-1:-1] = probe
            return node
    raise SystemExit(f"stab: no instance {instance} to cut")


def hold_node(lines, node):
    """Hold a node in AC with a large capacitor."""
    lines[-1:-1] = [f"chold_{node} {node} 0 1"]


def deck_for(loop, cells, parents):
    blocks = split_subcircuits(cells)
    blocks.update(split_subcircuits(parents))
    cell, instance, index = LOOPS[loop]["cut"]
    node = cut_terminal(blocks[cell], instance, index, "0")
    if "also" in LOOPS[loop]:
        # the regulating amplifier's input gets a port of its own, tied to the probe
        inner, inner_instance, inner_index = LOOPS[loop]["also"]
        lines = blocks[inner]
        for number, line in enumerate(lines):
            words = line.split()
            if words and words[0].lower() == inner_instance.lower():
                words[1 + inner_index] = "xamp"
                lines[number] = " ".join(words)
        lines[0] = lines[0].replace(f".subckt {inner} ", f".subckt {inner} xamp ")
        outer = blocks[cell]
        for number, line in enumerate(outer):
            words = line.split()
            if words and words[-1] == inner and words[0].lower().startswith("x"):
                outer[number] = " ".join([words[0], "brk0"] + words[1:])
    for hold_cell, hold in LOOPS[loop]["hold"]:
        hold_node(blocks[hold_cell], hold)
    netlist = "\n".join("\n".join(lines) for lines in blocks.values())
    return netlist, (cell, node)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    parents = (ROOT / "ip" / "vtoi.sp").read_text()
    figures = {}
    for loop in LOOPS:
        netlist, probe = deck_for(loop, cells, parents)
        control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
        for step in STEPS:
            control += [
                f"alterparam gain1 = {step >> 1}", f"alterparam gain0 = {step & 1}",
                "alterparam vinj = 1", "alterparam iinj = 0", "reset",
                "ac dec 40 1e4 20e9",
                f"let tv = -v({path_of(probe)})/v({path_of(probe, brk=True)})",
                f"wrdata {loop}_v{step}.txt tv", "destroy all",
                "alterparam vinj = 0", "alterparam iinj = 1", "reset",
                "ac dec 40 1e4 20e9",
                f"let ti = (1 + i({branch_of(probe)}))/(-i({branch_of(probe)}))",
                f"wrdata {loop}_i{step}.txt ti", "destroy all",
            ]
        deck = "\n".join([f"stability of the {loop} loop", header, netlist,
                          ".param gain1=1 gain0=1 vinj=1 iinj=0", BODY,
                          ".control", *control, ".endc", ".end", ""])
        path = folder / f"stab_{loop}.sp"
        path.write_text(deck)
        print(f"stab: {loop} loop", file=sys.stderr, flush=True)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                capture_output=True, text=True)
        (folder / f"stab_{loop}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
            raise SystemExit(f"stab: ngspice failed on the {loop} loop, see stab_{loop}.log")
        figures[loop] = [margin(folder, loop, step) for step in STEPS]
    # Each X loop is also judged by the return ratio at X with both loops closed.
    joint = figures.pop("joint")
    for name, values in figures.items():
        if name in ("cascode", "diode"):
            values = [min(own, both) for own, both in zip(values, joint)]
        for value in values:
            print(f"pm_{name}_deg = {value:.2f}")
    for value in joint:
        print(f"pm_joint_deg = {value:.2f}")


def path_of(probe, brk=False):
    cell, node = probe
    scope = {"ssf": "xvtoi.xssf", "mixin": "xvtoi.xmixin", "vtoi": "xvtoi",
             "outbuf": "xoutbuf"}[cell]
    return f"{scope}.brk0" if brk else f"{scope}.{node}"


def branch_of(probe):
    cell, _ = probe
    scope = {"ssf": "xvtoi.xssf", "mixin": "xvtoi.xmixin", "vtoi": "xvtoi",
             "outbuf": "xoutbuf"}[cell]
    return f"v.{scope}.vbrk0"


def margin(folder, loop, step):
    """Least phase margin over the unity-gain crossings, Middlebrook's combination of Tv and Ti."""
    frequency, tv = read_ac(folder / f"{loop}_v{step}.txt")
    _, ti = read_ac(folder / f"{loop}_i{step}.txt")
    loop_gain = (tv * ti - 1) / (tv + ti + 2)
    level = np.log(np.abs(loop_gain))
    crossings = np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
    if crossings.size == 0:
        raise SystemExit(f"stab: {loop} loop at step {step} has no unity-gain crossing")
    margins = []
    for k in crossings:
        fraction = level[k] / (level[k] - level[k + 1])
        # interpolate on the unit circle, then read the phase distance from -180 degrees
        point = loop_gain[k] * (loop_gain[k + 1] / loop_gain[k]) ** fraction
        margins.append(180.0 - abs(np.degrees(np.angle(point))))
    print(f"stab: {loop} step {step}: crossings near "
          + ", ".join(f"{frequency[k] / 1e6:.3g} MHz" for k in crossings), file=sys.stderr)
    return min(margins)


if __name__ == "__main__":
    main()
