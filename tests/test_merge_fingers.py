import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "scripts" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NET = """* switch_array, extracted by Magic
.subckt sw A M G P VSS
Cw0 A M 3.4e-14
X0 A gi M P sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X1 M gi A P sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X2 M gi A P sky130_fd_pr__nfet_01v8 ad=1.86 pd=12.62 as=0.99 ps=6.33 w=6 l=0.15
X3 G gi VSS sky130_fd_pr__res_high_po_0p35 l=3.28
.ends sw
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("Xm")]


def params(tokens):
    return dict(t.split("=", 1) for t in tokens[6:])


def test_three_fingers_become_one_device_times_three():
    out = merge_fingers.merge(NET)
    (dev,) = devices(out)
    p = params(dev)
    assert p["m"] == "3" and p["mult"] == "3" and p["w"] == "6"
    # A has 0.99 + 0.99 + 0.99 um2, M has 0.99 + 0.99 + 1.86: A, with less, is the drain
    assert dev[1:5] == ["A", "gi", "M", "P"]
    assert float(p["ad"]) == pytest.approx(0.99)
    assert float(p["as"]) == pytest.approx((0.99 + 0.99 + 1.86) / 3)
    assert float(p["ps"]) == pytest.approx((6.33 + 6.33 + 12.62) / 3)


def test_wiring_and_resistors_are_kept():
    out = merge_fingers.merge(NET)
    assert "Cw0 A M 3.4e-14" in out
    assert "X3 G gi VSS sky130_fd_pr__res_high_po_0p35 l=3.28" in out
    assert out.rstrip().endswith(".ends sw")


def test_fingers_on_other_gates_stay_apart():
    out = merge_fingers.merge(NET.replace("X2 M gi A", "X2 M gj A"))
    assert sorted(params(d)["m"] for d in devices(out)) == ["1", "2"]


def test_truncated_netlist_fails():
    with pytest.raises(merge_fingers.MergeError, match="truncated"):
        merge_fingers.merge(NET.replace(".ends sw\n", ""))


def test_garbled_parameter_fails():
    with pytest.raises(merge_fingers.MergeError, match="not a number"):
        merge_fingers.merge(NET.replace("ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6", "ad=0.99 pd=6.33 as=x ps=6.33 w=6", 1))


def test_missing_area_fails():
    with pytest.raises(merge_fingers.MergeError, match="has no ad"):
        merge_fingers.merge(NET.replace("X0 A gi M P sky130_fd_pr__nfet_01v8 ad=0.99 ", "X0 A gi M P sky130_fd_pr__nfet_01v8 "))


# WELL JUNCTIONS (design review E4)
WELLS = """* two islands in a deep n-well, extracted by Magic
.subckt sw A PA PB VDD VSS
Cw1 PA VDD 1.867e-14
Cw2 VDD PB 2.704e-14
Cw3 VDD VSS 1.756e-12
Cw4 A PA 1.44e-15
Cw5 A VSS 3.4e-16
.ends sw
"""


def caps(text):
    return {line.split()[0] for line in text.splitlines() if line.startswith("C")}


def test_junction_capacitors_are_dropped_in_either_order():
    text, dropped = merge_fingers.drop_junctions(WELLS, [("P[AB]*", "VDD"), ("VDD", "VSS")])
    assert caps(text) == {"Cw4", "Cw5"}
    assert len(dropped) == 3
    assert sum(float(line.split()[3]) for line in dropped) == pytest.approx(1.867e-14 + 2.704e-14 + 1.756e-12)


def test_wiring_to_a_well_is_kept():
    text, _ = merge_fingers.drop_junctions(WELLS, [("P*", "VDD")])
    assert "Cw4 A PA 1.44e-15" in text and "Cw3 VDD VSS 1.756e-12" in text


def test_junction_rule_that_matches_nothing_fails():
    with pytest.raises(merge_fingers.MergeError, match="no extracted capacitor between W:VSS"):
        merge_fingers.drop_junctions(WELLS, [("P*", "VDD"), ("W", "VSS")])


def test_dropped_capacitors_are_counted_in_the_header(tmp_path):
    source = tmp_path / "array.spice"
    source.write_text(NET.replace("Cw0 A M 3.4e-14", "Cw0 A M 3.4e-14\nCw9 P VSS 2.0e-14"))
    out = tmp_path / "out.spice"
    assert merge_fingers.main(["merge_fingers.py", "--junction", "P:VSS", str(source), str(out)]) == 0
    text = out.read_text()
    assert "Cw9" not in text and "Cw0 A M 3.4e-14" in text
    assert "1 well capacitor dropped (20.0 fF)" in text
    assert merge_fingers.main(["merge_fingers.py", "--junction", "W:VSS", str(source), str(out)]) == 1


def test_mim_plate_overlap_is_dropped_and_a_missing_one_fails(tmp_path):
    mim = "X9 X Y sky130_fd_pr__cap_mim_m3_1 l=9.84 w=9.84\nCw8 Y X 9.6e-15\nCw7 X VSS 8e-16"
    source = tmp_path / "bit.spice"
    source.write_text(NET.replace("Cw0 A M 3.4e-14", "Cw0 A M 3.4e-14\n" + mim))
    out = tmp_path / "out.spice"
    assert merge_fingers.main(["merge_fingers.py", "--mim-plates", str(source), str(out)]) == 0
    text = out.read_text()
    assert "Cw8" not in text and "Cw7 X VSS 8e-16" in text and "X9 X Y sky130_fd_pr__cap_mim_m3_1" in text
    assert "plate overlap beside each MIM dropped (9.6 fF)" in text
    source.write_text(NET.replace("Cw0 A M 3.4e-14", "Cw0 A M 3.4e-14\nX9 X Y sky130_fd_pr__cap_mim_m3_1 l=2 w=2"))
    assert merge_fingers.main(["merge_fingers.py", "--mim-plates", str(source), str(out)]) == 1
