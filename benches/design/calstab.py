#!/usr/bin/env python3
"""Loop stability in the calibration state"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from dobgain.loopgain import crossing_margins, middlebrook  # noqa: E402
from dobgain.spice import joined  # noqa: E402
from dobgain.wrdata import read_ac  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]

# Each cut moves the gates on one net of one leaf to a new node brk and drives it from the
# net through a voltage source, with a current injected into the net: Middlebrook's double
# injection, exact wherever the break sits in the loop.
#   servo_a, servo_b: the sense's amplifier input on its branch node, so the loop holds the
#   amplifier, the gate switch, the common-gate device and the branch node
#   joint: the op-amp's input on X, both branch loops of the V-to-I stage at once
CUTS = {
    "servo_a": ("sense", "a", "XNA1", "a"),
    "servo_b": ("sense", "b", "XNB1", "b"),
    "joint": ("opamp", "inn", "XM2", "xvtoi.X"),
}
SCOPE = {"sense": "xsense", "opamp": "xvtoi.xopamp"}

# swap selects the common-gate pair; eq 0 is the sense integrating before a strobe, eq 1
# the high-gain node equalised
STATES = [(swap, eq) for swap in (0, 1) for eq in (0, 1)]

BODY = """
* supplies and pins: highest step, LO off, IF input quiet, IF bias shorted as until DONE
vdd VDD 0 {vdd}
ven EN 0 {vdd}
vg1 G1 0 {vdd}
vg0 G0 0 {vdd}
vlo0 LOS 0 0
rlop LOS LOP 50
rlon LOS LON 50
vif ifs 0 0
rif ifs IFIN 50
vfast fast 0 {vdd}

* logic levels of a search: quad held, sense connected, code 128 with half,
* strobe low (comparator precharged)
HOLD_SOURCE
vswap swap 0 {vdd*swap}
veq eq 0 {vdd*eq}
vstrobe strobe 0 0
vt7 t7 0 {vdd}
vt0 t0 0 0
vhalf half 0 {vdd}

xbias EN ib_ssf ib_mix ib_op ib_dac vifb vref vcas vlob ready VDD 0 bias
xifin IFIN ifg vifb fast 0 ifin
xvtoi ifg a b G1 G0 vref vcas ib_ssf ib_mix ib_op EN VDD 0 vtoi
xquad a b lgp lgn outp outn 0 quad
xlobias LOP LON lgp lgn hold vlob VDD 0 lobias
xcombiner outp outn VDD combiner
xoutbuf outn RFOUT VDD 0 outbuf
rload RFOUT 0 50
xtrimdac t7 t0 t0 t0 t0 t0 t0 t0 half ib_dac a b VDD 0 trimdac
xsense a b hold swap eq sp sn VDD 0 sense
xcmp sp sn strobe q VDD 0 cmp

* wire loads as in the whole circuit
cwi ifg 0 30f
cwl1 lgp 0 15f
cwl2 lgn 0 15f
cwp outp 0 20f
cwn outn 0 20f

* with eq low the high-gain node has no DC path: hold it at sn in DC only, as at a
* strobe near the final code
lsp sp sn 1e6
"""

# The target is a charge on ts: a short transient samples it (hold low, eq high) and
# lifts it (hold rising) as the sense does, and the AC decks hold ts at that voltage in
# DC only.
TARGET = """
.control
set num_threads=1
tran 0.5n 500n
meas tran vt find v(xsense.ts) at=500n
meas tran vt4 find v(xsense.ts) at=400n
meas tran va find v(a) at=500n
meas tran vb find v(b) at=500n
meas tran vs find v(xsense.ts) at=90n
meas tran vnb find v(xsense.nb) at=500n
let drift = vt - vt4
print vt drift va vb vs vnb
.endc
"""


def subcircuits(text):
    """Map each subcircuit name to its lines, continuations joined."""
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


def cut(block, device, net):
    """Move the device's gate on the net to brk and add the two injections."""
    found = 0
    for number, line in enumerate(block):
        words = line.split()
        if words and words[0] == device:
            if words[2] != net:
                raise SystemExit(f"calstab: {device} has no gate on {net}")
            words[2] = "brk"
            block[number] = " ".join(words)
            found += 1
    if found != 1:
        raise SystemExit(f"calstab: no device {device}")
    block[-1:-1] = [f"vbrk brk {net} dc 0 ac {{vinj}}", f"ibrk 0 {net} dc 0 ac {{iinj}}"]


def margin(tv, ti, frequency):
    """Least phase margin over the unity-gain crossings, and the frequency of each."""
    loop_gain = middlebrook(tv, ti)
    found = crossing_margins(loop_gain)
    if not found:
        raise SystemExit("calstab: no unity-gain crossing")
    k, least = min(found, key=lambda item: item[1])
    low = np.abs(loop_gain[0])
    return least, frequency[k], [frequency[j] for j, _ in found], low


def simulate(folder, name, deck):
    """Run one deck; its log, or an exit on any ngspice error."""
    path = folder / f"calstab_{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"calstab_{name}.log").write_text(log)
    if result.returncode != 0 or "error" in log.lower():
        raise SystemExit(f"calstab: ngspice failed on {name}, see calstab_{name}.log")
    return log


def printed(log, name):
    """The value that a print line gives the name."""
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise SystemExit(f"calstab: {name} not printed")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    parents = (ROOT / "ip" / "vtoi.sp").read_text()

    # the target as the sense makes it
    body = BODY.replace("HOLD_SOURCE", "vhold hold 0 pwl(0 0 100n 0 101n {vdd})")
    log = simulate(folder, "target", "\n".join([
        "calibration target", header, cells, parents, ".param swap=0 eq=1", body,
        TARGET, ".end", ""]))
    target, drift = printed(log, "vt"), printed(log, "drift")
    print(f"target_v = {target:.4f}")
    print(f"calstab: target {target:.4f} V, {1e3 * drift:.3f} mV in its last 100 ns, "
          f"a {printed(log, 'va'):.4f} V, b {printed(log, 'vb'):.4f} V, sampled "
          f"{printed(log, 'vs'):.4f} V, nb {printed(log, 'vnb'):.4f} V", file=sys.stderr)
    if abs(drift) > 1e-3:
        raise SystemExit("calstab: the target has not settled")

    body = BODY.replace("HOLD_SOURCE", "vhold hold 0 {vdd}")
    least = {}
    for loop, (cell, net, device, returned) in CUTS.items():
        blocks = subcircuits(cells)
        if cell not in blocks or "sense" not in blocks:
            raise SystemExit(f"calstab: no subcircuit {cell} or sense")
        cut(blocks[cell], device, net)
        blocks["sense"][-1:-1] = [f"lts ts tsdc 1e6", f"vts tsdc VSS {target:.6f}"]
        netlist = "\n".join("\n".join(lines) for lines in blocks.values())
        scope = SCOPE[cell]
        control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                   "set numdgt=12"]
        for swap, eq in STATES:
            tag = f"{loop}_s{swap}e{eq}"
            control += [
                f"alterparam swap = {swap}", f"alterparam eq = {eq}",
                "alterparam vinj = 1", "alterparam iinj = 0", "reset",
                "ac dec 40 1e3 20e9",
                f"let tv = -v({returned})/v({scope}.brk)",
                f"wrdata {tag}_v.txt tv", "destroy all",
                "alterparam vinj = 0", "alterparam iinj = 1", "reset",
                "ac dec 40 1e3 20e9",
                f"let ti = (1 + i(v.{scope}.vbrk))/(-i(v.{scope}.vbrk))",
                f"wrdata {tag}_i.txt ti", "destroy all",
                "op",
                "print v(a) v(b) v(sp) v(sn) v(xvtoi.X) v(xsense.oa) v(xsense.ob)",
                "destroy all",
            ]
        log = simulate(folder, loop, "\n".join([
            f"calibration-state stability, {loop}", header, netlist, parents,
            ".param swap=0 eq=0 vinj=1 iinj=0", body, ".control", *control, ".endc",
            ".end", ""]))
        for swap, eq in STATES:
            tag = f"{loop}_s{swap}e{eq}"
            frequency, tv = read_ac(folder / f"{tag}_v.txt")
            _, ti = read_ac(folder / f"{tag}_i.txt")
            pm, fc, all_fc, low = margin(tv, ti, frequency)
            print(f"calstab: {loop} swap {swap} eq {eq}: {pm:.1f} deg at {fc / 1e6:.3g} MHz, "
                  f"crossings {', '.join(f'{f / 1e6:.3g}' for f in all_fc)} MHz, "
                  f"{20 * np.log10(low):.1f} dB at 1 kHz", file=sys.stderr)
            print(f"pm_{tag}_deg = {pm:.2f}")
            print(f"fc_{tag}_mhz = {fc / 1e6:.4g}")
            least[loop] = min(least.get(loop, 180.0), pm)
        # operating point of the last state, so a wrong one shows
        print(f"calstab: {loop}: a {printed(log, 'v(a)'):.4f} V, b {printed(log, 'v(b)'):.4f} V, "
              f"sn {printed(log, 'v(sn)'):.4f} V, X {printed(log, 'v(xvtoi.x)'):.4f} V, "
              f"oa {printed(log, 'v(xsense.oa)'):.4f} V, ob {printed(log, 'v(xsense.ob)'):.4f} V",
              file=sys.stderr)
    for loop, value in least.items():
        print(f"pm_{loop}_deg = {value:.2f}")


if __name__ == "__main__":
    main()
