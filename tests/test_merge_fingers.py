"""Finger merge tests"""

import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "fingers.spice"
SCHEMATIC = Path(__file__).parent / "cases" / "fingers_schematic.sp"

spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def devices(lines):
    return {line.split()[0]: line for line in lines if line[:1] in "Xx"}


def values(line):
    return dict(word.split("=", 1) for word in line.split()[6:])


@pytest.fixture
def merged():
    return merge_fingers.merge(CASE.read_text().splitlines())


def test_parallel_fingers_join(merged):
    found = devices(merged)
    # X1 is X0 flipped, X3 continues on a second line; X5 differs in w
    assert sorted(found) == ["X0", "X2", "X4", "X5", "X6", "X7", "X8"]
    assert found["X0"].split()[1:6] == ["outp", "inp", "tail", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert values(found["X0"])["m"] == "2" and values(found["X0"])["mult"] == "2"
    assert values(found["X2"])["m"] == "2" and values(found["X2"])["mult"] == "2"


def test_junction_totals_kept(merged):
    # drain of X0 plus source of X1, both on outp
    x0 = values(devices(merged)["X0"])
    assert 2 * float(x0["ad"]) == pytest.approx(0.58 + 0.58)
    assert 2 * float(x0["as"]) == pytest.approx(0.29 + 0.29)
    assert 2 * float(x0["pd"]) == pytest.approx(4.58 + 4.58)


def test_single_and_multiplied_devices_kept(merged):
    found = devices(merged)
    assert "m" not in values(found["X4"]) and "m" not in values(found["X5"])
    assert found["X6"] == "X6 outn inn tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2"
    assert found["X7"] == "X7 outp outn sky130_fd_pr__cap_mim_m3_1 l=10 w=10"
    assert "Cw0 VSS tail 4.5e-15" in merged
    assert merged[0] == "* finger merge case" and merged[-1] == ".ends pair"


def test_schematic_names(merged):
    renamed = devices(merge_fingers.named(merged, "pair", [SCHEMATIC]))
    # the inner instance's devices by their path, an inner net through xin_
    assert renamed["xin.XM1"].split()[1:4] == ["outp", "inp", "tail"]
    assert renamed["xin.XM3"].split()[1:4] == ["outp", "inp", "tail"]
    # the merge puts XM4's drain last (name order); the name puts it back first,
    # its junction areas with it
    assert devices(merged)["X8"].split()[1:4] == ["VSS", "inp", "xin_mid"]
    assert renamed["xin.XM4"].split()[1:4] == ["xin_mid", "inp", "VSS"]
    assert values(renamed["xin.XM4"])["ad"] == "0.29"
    assert values(renamed["xin.XM4"])["ps"] == "2.7"
    # XM2 (nf=2) fits both X2 and X6, so neither takes its name; X4 is a dummy
    assert sorted(renamed) == ["X2", "X4", "X6", "X7", "xin.XM1", "xin.XM3", "xin.XM4"]


def test_schematic_spelling(tmp_path):
    # an inner net of the cell's own level back in its schematic's case; ports, names
    # and models as they were
    schematic = tmp_path / "top.sp"
    schematic.write_text(".subckt top a VSS\nxin a X VSS half\n.ends top\n")
    lines = ["X0 x a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15", "Cw0 x VSS 1e-15",
             "* x"]
    assert merge_fingers.spelled(lines, "top", [schematic]) == [
        "X0 X a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15", "Cw0 X VSS 1e-15", "* x"]


def operating_point(folder, netlist):
    # the case at tt, both inputs at 1 V, tail 0.2 V and drains 1.2 V: each drain current
    deck = folder / "op.sp"
    deck.write_text(f"""* finger merge operating point
.lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {netlist}
x1 inp inn outp outn tail 0 pair
vinp inp 0 1.0
vinn inn 0 1.0
vtail tail 0 0.2
vp p 0 1.2
vn n 0 1.2
vip p outp 0
vin n outn 0
.control
set num_threads=1
op
print i(vip) i(vin)
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                         text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    currents = {}
    for line in run.stdout.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0] in ("i(vip)", "i(vin)"):
            currents[words[0]] = float(words[1])
    assert sorted(currents) == ["i(vin)", "i(vip)"], run.stdout
    return currents


def test_merged_netlist_simulates_the_same(tmp_path):
    merged = tmp_path / "merged.spice"
    merge_fingers.main(CASE, merged, [SCHEMATIC])
    fingers = operating_point(tmp_path, CASE)
    joined = operating_point(tmp_path, merged)
    for name, current in fingers.items():
        assert abs(current) > 1e-5
        assert joined[name] == pytest.approx(current, rel=1e-6)
