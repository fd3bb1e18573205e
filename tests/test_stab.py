"""Stability bench tests: cuts on nets, and the phase margin"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import stab  # noqa: E402

LEAF = """.subckt amp in out VDD VSS
XM1 d in s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM2 out d VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XRS s VSS VSS sky130_fd_pr__res_high_po_0p35 l=5
XCC out g sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCM out z sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRZ d z VSS sky130_fd_pr__res_high_po_0p35 l=1
XM3 VSS g VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMF VDD in2 out out sky130_fd_pr__nfet_01v8
+ w=1 l=0.15
.ends amp
"""

PARENT = """.subckt top a y VDD VSS
xa a n VDD VSS amp
xb n y VDD VSS amp
CW n VSS 10f
.ends top
"""


def flat():
    leaves = stab.split_subcircuits(LEAF)
    return stab.flatten(stab.split_subcircuits(PARENT)["top"], leaves)


def test_flatten_names_inner_nets_by_instance():
    lines = flat()
    assert "Xxa_M1 xa_d a xa_s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15" in lines
    assert "Xxb_M2 y xb_d VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15" in lines
    # continuation lines are joined before the nodes are read
    assert "Xxa_MF VDD xa_in2 n n sky130_fd_pr__nfet_01v8 w=1 l=0.15" in lines
    assert "CW n VSS 10f" in lines


def test_rules_pick_terminals_on_the_net():
    cell = stab.Netlist(flat())
    line = {number: cell.lines[number].split()[0] for number in range(len(cell.lines))}

    def names(net, rule, gate_on=None):
        return sorted((line[number], index) for number, index in cell.picked(net, rule, gate_on))

    assert names("n", "gate") == [("Xxb_M1", 1)]
    assert names("n", "source", "xa_in2") == [("Xxa_MF", 2), ("Xxa_MF", 3)]
    # the Miller cap's other end meets only its zero resistor, the coupling cap's drives a gate
    assert names("n", "coupling") == [("Xxa_CC", 0)]
    assert names("xa_s", "resistor") == [("Xxa_RS", 0)]


def test_missing_terminal_fails():
    cell = stab.Netlist(flat())
    with pytest.raises(SystemExit, match="no resistor terminal on net n"):
        cell.picked("n", "resistor", None)


def write_loop(folder, name, gain, poles, ti=1e12):
    frequency = np.logspace(3, 10, 701)
    s = 1j * frequency
    loop = gain * np.ones(len(frequency), complex)
    for pole in poles:
        loop = loop / (1 + s / pole)
    for kind, value in (("v", loop), ("i", ti * np.ones(len(frequency)))):
        data = np.column_stack([frequency, np.real(value), np.imag(value)])
        np.savetxt(folder / f"{name}_{kind}3.txt", data, fmt="%.12e",
                   header=f"frequency t{kind} t{kind}", comments=" ")


def two_pole_margin(gain, first, second):
    frequency = np.logspace(3, 10, 200001)
    loop = gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    k = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 - abs(np.degrees(np.angle(loop[k])))


@pytest.mark.parametrize("second", [50e6, 400e6])
def test_margin_of_two_poles(tmp_path, second):
    # both a narrow and a wide margin; the current injection sees an ideal break
    write_loop(tmp_path, "x", 1000, [1e5, second])
    assert stab.margin(tmp_path, "x", 3) == pytest.approx(
        two_pole_margin(1000, 1e5, second), abs=0.5)


def test_margin_from_voltage_alone(tmp_path):
    # a current injection of 1/T makes the double injection zero; the voltage alone is T
    write_loop(tmp_path, "x", 1000, [1e5, 400e6], ti=1e-12)
    assert stab.margin(tmp_path, "x", 3, voltage_only=True) == pytest.approx(
        two_pole_margin(1000, 1e5, 400e6), abs=0.5)


def test_no_crossing_fails(tmp_path):
    write_loop(tmp_path, "x", 0.5, [1e5])
    with pytest.raises(SystemExit, match="no unity-gain crossing"):
        stab.margin(tmp_path, "x", 3)


def test_missing_current_injection_fails(tmp_path):
    write_loop(tmp_path, "x", 1000, [1e5, 400e6])
    (tmp_path / "x_i3.txt").unlink()
    with pytest.raises(Exception, match="x_i3.txt"):
        stab.margin(tmp_path, "x", 3)


def test_net_names_match_in_any_case():
    # an extractor may spell a net in another case than the schematic
    cell = stab.Netlist(flat())
    assert cell.picked("N", "gate", None) == cell.picked("n", "gate", None)
    assert cell.picked("N", "source", "XA_IN2") == cell.picked("n", "source", "xa_in2")


def test_listed_schematic_stage_is_flattened(monkeypatch):
    # a configuration that lists the stage as a cell gives its schematic as a cell of
    # instances; the cuts need its leaves inlined as on the extracted cell
    monkeypatch.setattr(stab, "LEAVES", ("amp",))
    monkeypatch.setitem(stab.LOOPS, "t", {"cell": "vtoi", "cuts": [("n", "gate", None)],
                                          "hold": []})
    parent = PARENT.replace("top", "vtoi")
    netlist, nets, ports = stab.deck_for("t", LEAF + parent, parent)
    assert nets == ["n"]
    assert "Xxb_M1 xb_d brk0 xb_s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15" in netlist
    assert " amp" not in netlist.split(".ends amp")[1]
