"""The fine bits' written junctions against the drawn wells (benches/fine_bit_wells.py, okameas/port_side.py,
okameas/gds.py islands)."""
import importlib.util
from pathlib import Path

import klayout.db as kdb
import pytest

from okameas.gds import DIFF, DNWELL, NWELL, POLY, LayoutError, islands
from okameas.netlist import NetlistError, read_subcircuits, subcircuit
from okameas.port_side import doubled_junctions, switch_bodies, written_wells

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("fine_bit_wells", ROOT / "benches" / "fine_bit_wells.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

# A core as signoff supplies it: a 3-finger switch on B1 (merged by m), a 2-finger one on B2 (nf)
CORE = """* core, extracted
.subckt core P N X EN ENB B1 B2 VDD VSS
Xm0 P g1 N B1 sky130_fd_pr__nfet_01v8 l=0.15 w=6 m=3 mult=3
Xm1 y g2 VSS B2 sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2
X2 X y sky130_fd_pr__cap_mim_m3_1 l=9.84 w=9.84
Cw0 B1 N 1e-15
Cw1 VDD P 2e-15
.ends core
"""

# The level above, with net names of its own for the islands
BIT = """.subckt bit P N EN ENB VDD VSS l=1n
XL1 P X ind_q12 l={l}
XL2 X N ind_q12 l={l}
Xc P N X EN ENB isl1 isl2 VDD VSS core
XD1 isl1 VDD island_pw2dn area=48 perim=28
XD2 isl2 VDD island_pw2dn area=24 perim=20
XDnw VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=200 perim=60
Cbx X VSS {2 * book * 1f}
Cbp P VSS {book * 1f}
Cbn N VSS {book * 1f}
.ends bit
"""


def box(x0, y0, x1, y1):
    return kdb.Box(int(x0 * 1000), int(y0 * 1000), int(x1 * 1000), int(y1 * 1000))


def write_core(path, gates_a=3, gates_b=2, cross=False, nwell_everywhere=False, layers=(DNWELL, NWELL, DIFF, POLY)):
    """A deep n-well of 20 x 10 um with two islands: A (8 x 6 um, 48 um2, 28 um) and B (4 x 6, 24, 20),
    the rest n-well; gates_a and gates_b poly strips over a diffusion in each."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    sub = layout.create_cell("switch")
    index = {layer: layout.layer(*layer) for layer in layers}

    def put(cell, layer, shape):
        if layer in index:
            cell.shapes(index[layer]).insert(shape)

    put(top, DNWELL, box(0, 0, 20, 10))
    well = kdb.Region(box(0, 0, 20, 10))
    if not nwell_everywhere:
        well -= kdb.Region(box(2, 2, 10, 8)) + kdb.Region(box(12, 2, 16, 8))
    for polygon in well.each():
        put(top, NWELL, polygon)
    # island A's switch in a subcell, as the kit's generator draws it
    put(sub, DIFF, box(3, 3, 9, 7))
    for k in range(gates_a):
        put(sub, POLY, box(4 + 1.5 * k, 2.5, 4.2 + 1.5 * k, 7.5 if not (cross and k == 0) else 9))
    top.insert(kdb.CellInstArray(sub.cell_index(), kdb.Trans()))
    put(top, DIFF, box(12.5, 3, 15.5, 7))
    for k in range(gates_b):
        put(top, POLY, box(13 + k, 2.5, 13.2 + k, 7.5))
    if cross:
        put(top, DIFF, box(3, 7.5, 9, 8.5))  # across island A's upper edge
    layout.write(str(path))
    return path


@pytest.fixture
def gds(tmp_path):
    return write_core(tmp_path / "core.gds")


def core_with(old="", new=""):
    return subcircuit(read_subcircuits(CORE.replace(old, new)), "core")


def bit_with(old="", new=""):
    return subcircuit(read_subcircuits(BIT.replace(old, new)), "bit")


def test_islands_are_the_deep_well_less_the_n_well(gds):
    found = sorted(islands(gds, "core"), key=lambda island: -island.area_um2)
    assert [(i.area_um2, i.perimeter_um) for i in found] == [pytest.approx((48, 28)), pytest.approx((24, 20))]
    assert [i.gates for i in found] == [3, 2]


@pytest.mark.parametrize("kwargs, says", [
    ({"layers": (NWELL, DIFF, POLY)}, "no layer 64/18"),
    ({"layers": (DNWELL, NWELL, DIFF)}, "no layer 66/20"),
    ({"nwell_everywhere": True}, "no island"),
    ({"cross": True}, "crosses the edge"),
])
def test_a_layout_that_cannot_give_the_islands_fails(tmp_path, kwargs, says):
    path = write_core(tmp_path / "bad.gds", **kwargs)
    with pytest.raises(LayoutError, match=says):
        islands(path, "core")


def test_a_missing_cell_fails(gds):
    with pytest.raises(LayoutError, match="no cell"):
        islands(gds, "fine_bit11_core")


def test_switch_bodies_by_finger_count():
    assert switch_bodies(core_with()) == {3: "b1", 2: "b2"}


@pytest.mark.parametrize("old, new, says", [
    ("m=3 mult=3", "nf=2", "cannot be told apart"),
    ("N B1 sky130", "N net7 sky130", "not a port"),
    ("Xm0 P g1 N B1", "Xm0 P g1 N", "not d g s b"),
])
def test_switches_that_cannot_name_the_islands_fail(old, new, says):
    with pytest.raises(NetlistError, match=says):
        switch_bodies(core_with(old, new))


def test_written_wells_follow_the_core_ports():
    wells = written_wells(bit_with(), core_with())
    assert {port: (j.element, j.area_um2, j.perimeter_um) for port, j in wells.islands.items()} == {
        "b1": ("xd1", 48, 28), "b2": ("xd2", 24, 20)}
    assert (wells.deep_nwell.element, wells.deep_nwell.area_um2, wells.deep_nwell.perimeter_um) == ("xdnw", 200, 60)


@pytest.mark.parametrize("old, new, says", [
    ("Cbn N VSS {book * 1f}", "Cbn N VSS {book * 1f}\nCx isl1 VDD 1f", "not known"),  # added unseen
    ("XD2 isl2 VDD island_pw2dn area=24 perim=20\n", "", "missing"),
    ("XD2 isl2 VDD", "XD2 isl1 VDD", "same island"),
    ("XD1 isl1 VDD", "XD1 VDD isl1", "no island port of core"),
    ("XD1 isl1 VDD", "XD1 isl7 VDD", "no island port of core"),
    ("XD1 isl1 VDD island_pw2dn", "XD1 isl1 VSS island_pw2dn", "is not isl1 vdd island_pw2dn"),
    ("XDnw VSS VDD", "XDnw VDD VSS", "is not vss vdd"),
    ("XD1 isl1 VDD island_pw2dn area=48", "XD1 isl1 VDD island_pw2dn", "lacks area"),
    ("perim=20", "perim=2x0", "not a number"),
    ("VDD VSS core", "VDD VSS other_core", "not an instance of core"),
    ("Xc P N X EN ENB isl1 isl2 VDD VSS", "Xc P N X EN ENB isl1 isl1 VDD VSS", "joins two ports"),
    ("XL2 X N ind_q12", "XL2 X N ind_q13", "not an ind_q12"),
    ("Cbp P VSS", "Cbp P N", "not a booked capacitor"),
])
def test_a_bad_level_above_fails(old, new, says):
    with pytest.raises(NetlistError, match=says):
        written_wells(bit_with(old, new), core_with())


def test_a_well_capacitor_left_in_the_core_is_found():
    wells = written_wells(bit_with(), core_with())
    assert doubled_junctions(core_with(), wells) == []
    assert doubled_junctions(core_with("Cw1 VDD P", "Cw1 VDD B2"), wells) == ["cw1"]
    assert doubled_junctions(core_with("Cw1 VDD P", "Cw1 VSS VDD"), wells) == ["cw1"]


def test_bit_figures_compare_each_junction_with_its_island(gds):
    figures = bench.bit_figures(bit_with(), core_with(), gds)
    assert figures["xd1_gates"] == 3 and figures["xd2_gates"] == 2
    assert figures["xd1_area_drawn_um2"] == pytest.approx(48)
    assert figures["xd2_perimeter_drawn_um"] == pytest.approx(20)
    assert figures["xdnw_area_drawn_um2"] == pytest.approx(200)
    assert figures["xdnw_perimeter_drawn_um"] == pytest.approx(60)
    assert all(value == pytest.approx(0) for name, value in figures.items() if name.endswith("_dev_pct"))


def test_an_edited_or_swapped_junction_shows_its_deviation(gds):
    figures = bench.bit_figures(bit_with("area=24", "area=23.28"), core_with(), gds)
    assert figures["xd2_area_dev_pct"] == pytest.approx(3)
    assert figures["xd1_area_dev_pct"] == pytest.approx(0)
    # the junctions' nets exchanged: each is held to the other's island, not matched by its figures
    exchanged = BIT.replace("XD1 isl1", "XD1 isl2").replace("XD2 isl2", "XD2 isl1")
    swapped = bench.bit_figures(subcircuit(read_subcircuits(exchanged), "bit"), core_with(), gds)
    assert swapped["xd1_area_dev_pct"] == pytest.approx(100)  # 48 written on the 24 um2 island
    assert swapped["xd2_area_dev_pct"] == pytest.approx(50)  # 24 written on the 48 um2 island


@pytest.mark.parametrize("kwargs, core, says", [
    ({"gates_a": 4}, CORE, "holds 4 gates"),
    ({"gates_a": 2}, CORE.replace("m=3 mult=3", "m=2"), "cannot be told apart"),
    ({}, CORE.replace("Cw1 VDD P", "Cw1 VDD B1"), "counted twice"),
])
def test_a_bit_that_cannot_be_told_fails(tmp_path, kwargs, core, says):
    path = write_core(tmp_path / "bad.gds", **kwargs)
    with pytest.raises((LayoutError, NetlistError), match=says):
        bench.bit_figures(bit_with(), subcircuit(read_subcircuits(core), "core"), path)


def test_two_islands_of_one_count_fail(tmp_path):
    path = write_core(tmp_path / "even.gds", gates_a=2, gates_b=2)
    one_switch = core_with("Xm0 P g1 N B1 sky130_fd_pr__nfet_01v8 l=0.15 w=6 m=3 mult=3\n", "")
    with pytest.raises(LayoutError, match="two islands hold 2 gates"):
        bench.bit_figures(bit_with(), one_switch, path)


def test_main_needs_the_netlist(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert bench.main(["fine_bit_wells.py", "a.gds", "b.spice"]) == 2
    assert bench.main(["fine_bit_wells.py"]) == 2


def test_main_fails_on_a_missing_layout(monkeypatch, tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert bench.main(["fine_bit_wells.py", str(tmp_path / "none.gds"), str(ROOT / "spice" / "fine_bit.spice")]) == 1
    assert "fine_bit_wells:" in capsys.readouterr().err


def test_the_committed_level_above_reads_against_the_cores_schematics():
    """spice/fine_bit.spice as the bench reads it, each core's switches taken from its schematic."""
    bits = read_subcircuits((ROOT / "spice" / "fine_bit.spice").read_text())
    for bit, core_name in (("fine_bit11", "fine_bit11_core"), ("fine_bit22", "fine_bit22_core")):
        core = subcircuit(read_subcircuits((ROOT / "spice" / f"{core_name}.spice").read_text()), core_name)
        wells = written_wells(subcircuit(bits, bit), core)
        bodies = switch_bodies(core)
        assert set(bodies.values()) == set(wells.islands) == {"b1", "b2"}
        assert doubled_junctions(core, wells) == []
        # M1 (the most fingers) has the larger island
        m1, m2 = bodies[max(bodies)], bodies[min(bodies)]
        assert wells.islands[m1].area_um2 > wells.islands[m2].area_um2
