import klayout.db as kdb
import pytest

from okameas.gds import LayoutError, merged_figures
from okameas.netlist import NetlistError, capacitance_at, read_subcircuits, spice_number, subcircuit
from okameas.node_wiring import deviation_pct, extracted_wiring, written_load

TILE = """* tile, extracted by Magic
.subckt tile N VB W VSS
X0 N W VSS sky130_fd_pr__cap_var_lvt w=1 l=0.18
X1 N VSS sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Cw0 N VB 6e-18
Cw1 N VSS 1e-14
Cw2 W N 5e-14
Cw3 N W 1e-15
Cw4 N net_1 4e-18
Cw5 VSS W 1.17e-13
.ends tile
"""

LOAD = """.subckt node_load N W VSS
Xj VSS W well_ps2nw area=623.246 perim=99.96
Cnw N W 51f  $ gate bars
Cns N VSS 10.4f
Cbook N VSS {trombone_book * 1f * sw_cap_mim_ca / 2e-15}
.ends node_load
"""


def load_with(old, new):
    return subcircuit(read_subcircuits(LOAD.replace(old, new)), "node_load")


def test_spice_numbers():
    assert spice_number("50.4f") == pytest.approx(50.4e-15)
    assert spice_number("1.03707e-14") == pytest.approx(1.03707e-14)
    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("10fF") == pytest.approx(10e-15)
    assert spice_number("623.246") == pytest.approx(623.246)
    for garbled in ("fifty", "5x0", "{c}", ""):
        with pytest.raises(NetlistError):
            spice_number(garbled)


def test_extracted_wiring_sums_both_orders_and_keeps_the_junction_out():
    wiring = extracted_wiring(subcircuit(read_subcircuits(TILE), "tile"))
    assert wiring.n_w == pytest.approx(51e-15)  # W N and N W alike
    assert wiring.n_vss == pytest.approx(10e-15)
    assert wiring.other == pytest.approx(10e-18)


def test_capacitance_at_a_net():
    tile = subcircuit(read_subcircuits(TILE), "TILE")
    assert capacitance_at(tile, "W") == pytest.approx({"n": 51e-15, "vss": 1.17e-13})


def test_written_load():
    load = written_load(subcircuit(read_subcircuits(LOAD), "node_load"))
    assert load.wiring.n_w == pytest.approx(51e-15)
    assert load.wiring.n_vss == pytest.approx(10.4e-15)
    assert (load.well_area_um2, load.well_perimeter_um) == pytest.approx((623.246, 99.96))


@pytest.mark.parametrize("old, new", [
    ("Cnw N W 51f", ""),                        # missing
    ("Cnw N W 51f", "Cnw N W fifty"),           # garbled value
    ("Cnw N W 51f", "Cnw N VSS 51f"),           # wrong nodes
    ("Cns N VSS 10.4f", "Cns N VSS 10.4f\nCx N W 1f"),  # not accounted for
    ("Xj VSS W", "Xj W VSS"),                   # reversed junction
    ("perim=99.96", ""),
    ("area=623.246", "area=6x3"),
    (".ends node_load", ""),
])
def test_a_bad_load_fails(old, new):
    with pytest.raises(NetlistError):
        written_load(load_with(old, new))


def test_a_missing_subcircuit_or_port_fails():
    with pytest.raises(NetlistError):
        subcircuit(read_subcircuits(LOAD), "trombone_node_load")
    with pytest.raises(NetlistError):
        extracted_wiring(subcircuit(read_subcircuits(TILE.replace("N VB W VSS", "N VB VSS")), "tile"))


@pytest.mark.parametrize("old, new", [
    ("Cw1 N VSS 1e-14", "Cw1 N VSS"),           # unparsed line
    ("Cw1 N VSS 1e-14", "R1 N VSS 10"),         # neither capacitor nor device
    ("Cw1 N VSS 1e-14", ".param x = 1"),
    ("Cw2 W N 5e-14\nCw3 N W 1e-15\n", ""),    # no N to W left
])
def test_a_bad_extraction_fails(old, new):
    with pytest.raises(NetlistError):
        extracted_wiring(subcircuit(read_subcircuits(TILE.replace(old, new)), "tile"))


def test_deviation_is_against_the_reference():
    assert deviation_pct(110, 100) == pytest.approx(10)
    assert deviation_pct(100, 110) == pytest.approx(100 / 11)
    with pytest.raises(ValueError):
        deviation_pct(1, 0)


@pytest.fixture
def well_gds(tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    other = layout.create_cell("other")
    sub = layout.create_cell("sub")
    nwell = layout.layer(64, 20)
    # 10 x 4 um in the top cell and 4 x 10 um overlapping it from a subcell: an L of 64 um2, 40 um round
    top.shapes(nwell).insert(kdb.Box(0, 0, 10000, 4000))
    sub.shapes(nwell).insert(kdb.Box(0, 0, 4000, 10000))
    top.insert(kdb.CellInstArray(sub.cell_index(), kdb.Trans()))
    other.shapes(layout.layer(68, 20)).insert(kdb.Box(0, 0, 1000, 1000))
    path = tmp_path / "well.gds"
    layout.write(str(path))
    return path


def test_merged_well(well_gds):
    assert merged_figures(well_gds, "top") == pytest.approx((64.0, 40.0))


def test_a_missing_layout_cell_or_well_fails(well_gds, tmp_path):
    with pytest.raises(LayoutError):
        merged_figures(tmp_path / "none.gds", "top")
    with pytest.raises(LayoutError):
        merged_figures(well_gds, "line_node")
    with pytest.raises(LayoutError):
        merged_figures(well_gds, "other")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(LayoutError):
        merged_figures(garbled, "top")
