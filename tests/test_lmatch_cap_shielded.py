import importlib.util
from pathlib import Path

import pytest

from okameas.netlist import NetlistError

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("lmatch_cap_shielded", ROOT / "benches" / "lmatch_cap_shielded.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

EXTRACTED = """* lmatch_cap, extracted by Magic
.subckt other P50 PL VSS
Cx P50 PL 1e-15
.ends other
.subckt lmatch_cap P50 PL VSS
X0 P50 PL sky130_fd_pr__cap_mim_m3_1 l=31.9 w=31.9
Cw0 P50 PL 8.96023e-14
Cw1 P50 VSS 4.04795e-15
Cw2 PL VSS 2.14614e-14
Cw3 PL P50 1f
.ends lmatch_cap
"""


def test_only_the_plates_capacitors_of_the_cell_go():
    text, dropped = bench.drop_plate_overlap(EXTRACTED, bench.CELL)
    lines = text.splitlines()
    assert dropped == pytest.approx(89.6023e-15 + 1e-15)
    assert "Cw0 P50 PL 8.96023e-14" not in lines and "Cw3 PL P50 1f" not in lines
    # the strays to VSS, the device and the other cell stay as they were
    assert [line for line in lines if line.startswith(("Cw1", "Cw2", "X0", "Cx"))] == [
        "Cx P50 PL 1e-15", "X0 P50 PL sky130_fd_pr__cap_mim_m3_1 l=31.9 w=31.9",
        "Cw1 P50 VSS 4.04795e-15", "Cw2 PL VSS 2.14614e-14"]


@pytest.mark.parametrize("text, says", [
    (EXTRACTED.replace(".subckt lmatch_cap", ".subckt lmatch_cap_x"), "no subcircuit"),
    (EXTRACTED.replace("X0 P50 PL sky130_fd_pr__cap_mim_m3_1", "X0 P50 PL sky130_fd_pr__cap_mim_m3_2"),
     "holds no"),
    (EXTRACTED.replace("Cw0 P50 PL", "Cw0 P50 VSS").replace("Cw3 PL P50", "Cw3 PL VSS"), "no extracted capacitor"),
])
def test_a_changed_extraction_fails(text, says):
    with pytest.raises(NetlistError, match=says):
        bench.drop_plate_overlap(text, bench.CELL)


def test_figures_are_the_echoed_lines():
    log = "Doing analysis at TEMP = 27\nc_series_pf = 2.0544\nc_dev_pct = -6.4659e-02\nNo. of Data Rows : 1\n"
    assert bench.figures(log) == [("c_series_pf", "2.0544"), ("c_dev_pct", "-6.4659e-02")]
    with pytest.raises(NetlistError):
        bench.figures("c_dev_pct = nan\n")


def test_without_a_cell_the_whole_netlist_is_read():
    text, dropped = bench.drop_plate_overlap(EXTRACTED.replace("Cx P50 PL 1e-15", "Cx P50 VSS 1e-15"))
    assert dropped == pytest.approx(89.6023e-15 + 1e-15)
    assert "Cx P50 VSS 1e-15" in text.splitlines()


LEVEL_ABOVE = """.subckt lmatch P50 PL VSS
XCser P50 PL VSS lmatch_cap
Xw P50 PL VSS lmatch_cap_load
.ends lmatch
.subckt lmatch_cap_load P50 PL VSS
Cp P50 VSS 5.05f
Cl PL VSS 23.8f
Cbook PL VSS {lmatch_book * 1f * sw_cap_mim_ca / 2e-15}
.ends lmatch_cap_load
"""
DECK_FIGURES = [("c_series_pf", "2.0557"), ("c_p50_vss_ff", "5.0548"), ("c_pl_vss_ff", "23.805")]


def test_the_written_strays_against_the_decks():
    out = dict(bench.written_strays(DECK_FIGURES, LEVEL_ABOVE))
    assert out["cp_written_ff"] == pytest.approx(5.05)
    assert out["cl_written_ff"] == pytest.approx(23.8)
    assert out["cp_dev_pct"] == pytest.approx(100 * (1 - 5.05 / 5.0548))
    assert out["cl_dev_pct"] == pytest.approx(100 * (1 - 23.8 / 23.805))
    edited = dict(bench.written_strays(DECK_FIGURES, LEVEL_ABOVE.replace("Cl PL VSS 23.8f", "Cl PL VSS 26.1855f")))
    assert edited["cl_dev_pct"] == pytest.approx(10)


@pytest.mark.parametrize("old, new, says", [
    ("Cl PL VSS 23.8f\n", "", "missing"),
    ("Cl PL VSS 23.8f", "Cl PL VSS 23.8f\nCx P50 VSS 1f", "not known"),  # added unseen
    ("Cp P50 VSS", "Cp P50 PL", "not between p50 and vss"),
    ("Cl PL VSS 23.8f", "Cl PL VSS {cl}", "not a number"),
    (".subckt lmatch_cap_load P50 PL VSS", ".subckt lmatch_cap_load P50 VSS", "no port pl"),
    ("lmatch_cap_load P50 PL VSS\nCp", "lmatch_cap_load2 P50 PL VSS\nCp", "no subcircuit lmatch_cap_load"),
])
def test_a_bad_load_fails(old, new, says):
    with pytest.raises(NetlistError, match=says):
        bench.written_strays(DECK_FIGURES, LEVEL_ABOVE.replace(old, new))


def test_a_deck_without_its_strays_fails():
    with pytest.raises(bench.NgspiceError, match="c_pl_vss_ff"):
        bench.written_strays(DECK_FIGURES[:2], LEVEL_ABOVE)


def test_the_committed_load_reads():
    cp, cl = bench.written_lmatch_strays(bench.subcircuit(bench.read_subcircuits(
        (ROOT / "spice" / "lmatch.spice").read_text()), bench.LOAD))
    assert cp > 0 and cl > 0


def test_main_needs_the_level_above():
    assert bench.main(["lmatch_cap_shielded.py"]) == 2
