#!/usr/bin/env python3
"""Loop stability"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dobgain.wrdata import read_ac  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
STEPS = (3, 2, 1, 0)

# Each loop: where it is broken (subcircuit, instance, terminal index) and which amplifier
# drives are held in AC while it is measured. The branch loops are broken at the input
# ports of mixin, the load of each op-amp output, and the other branch's drive is held
# there: its port is fed the same DC through a large inductor and held in AC by a large
# capacitor, so the op-amp and its common-mode loop run as in operation. These cuts are on
# instance ports in vtoi and hold for drawn blocks; the follower, common-mode and buffer
# loops close inside their leaves and are cut at a device of the schematic.
LOOPS = {
    "ssf": {"cut": ("ssf", "XM2", 1), "hold": []},
    # M5 gate drive, branch-b drive held
    "cascode": {"cut": ("vtoi", "xmixin", 3), "hold": [("vtoi", "xmixin", 4)]},
    # branch-b drive, M5 gate held
    "diode": {"cut": ("vtoi", "xmixin", 4), "hold": [("vtoi", "xmixin", 3)]},
    # both branch loops at once: the op-amp input is moved off X
    "joint": {"cut": ("vtoi", "xopamp", 1), "hold": []},
    # output common mode of the op-amp, at the sense input of its common-mode amplifier
    "cm": {"cut": ("opamp", "XMC1", 1), "hold": []},
    "outbuf": {"cut": ("outbuf", "XM1", 1), "hold": []},
}

SCOPE = {"ssf": "xvtoi.xssf", "vtoi": "xvtoi", "opamp": "xvtoi.xopamp", "outbuf": "xoutbuf"}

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


def cut_terminal(lines, instance, index):
    """Move one terminal of an instance to a new node and add a Tian probe there."""
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == instance.lower():
            node = words[1 + index]
            words[1 + index] = "brk0"
            lines[number] = " ".join(words)
            lines[-1:-1] = [f"vbrk0 brk0 {node} dc 0 ac {{vinj}}",
                            f"ibrk0 0 {node} dc 0 ac {{iinj}}"]
            return node
    raise SystemExit(f"stab: no instance {instance} to cut")


def hold_terminal(lines, instance, index, tag):
    """Feed one terminal of an instance its DC through an inductor and hold it in AC."""
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == instance.lower():
            node = words[1 + index]
            words[1 + index] = f"hold{tag}"
            lines[number] = " ".join(words)
            lines[-1:-1] = [f"lhold{tag} hold{tag} {node} 1e6", f"chold{tag} hold{tag} 0 1"]
            return
    raise SystemExit(f"stab: no instance {instance} to hold")


def deck_for(loop, cells, parents):
    blocks = split_subcircuits(cells)
    blocks.update(split_subcircuits(parents))
    cell, instance, index = LOOPS[loop]["cut"]
    if cell not in blocks:
        raise SystemExit(f"stab: no subcircuit {cell} to cut")
    node = cut_terminal(blocks[cell], instance, index)
    for tag, (hold_cell, hold_instance, hold_index) in enumerate(LOOPS[loop]["hold"]):
        hold_terminal(blocks[hold_cell], hold_instance, hold_index, tag)
    netlist = "\n".join("\n".join(lines) for lines in blocks.values())
    return netlist, (cell, node)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    parents = (ROOT / "ip" / "vtoi.sp").read_text()
    figures = {}
    for loop in LOOPS:
        netlist, (cell, node) = deck_for(loop, cells, parents)
        scope = SCOPE[cell]
        control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
        for step in STEPS:
            control += [
                f"alterparam gain1 = {step >> 1}", f"alterparam gain0 = {step & 1}",
                "alterparam vinj = 1", "alterparam iinj = 0", "reset",
                "ac dec 40 1e4 20e9",
                f"let tv = -v({scope}.{node})/v({scope}.brk0)",
                f"wrdata {loop}_v{step}.txt tv", "destroy all",
                "alterparam vinj = 0", "alterparam iinj = 1", "reset",
                "ac dec 40 1e4 20e9",
                f"let ti = (1 + i(v.{scope}.vbrk0))/(-i(v.{scope}.vbrk0))",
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

    # Each branch loop is also judged by the return ratio at X with both loops closed.
    joint = figures.pop("joint")
    for name, values in figures.items():
        if name in ("cascode", "diode"):
            values = [min(own, both) for own, both in zip(values, joint)]
        for value in values:
            print(f"pm_{name}_deg = {value:.2f}")
    for value in joint:
        print(f"pm_joint_deg = {value:.2f}")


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
