"""The fine bits' junction rules (mk/fine_bit.mk) drop Magic's well capacitors and keep the port side's
wiring (design review E4)."""
import importlib.util
import re
import shlex
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "scripts" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

# the shape of a fine bit core's extraction (figures of fine_bit11_core, in F)
CORE = """* fine_bit11_core, extracted by Magic
.subckt fine_bit11_core P N X EN ENB B1 B2 VDD VSS
X0 P g1 N B1 sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X1 N g1 P B1 sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=1.05 ps=6.6 w=6 l=0.15
X2 y g2 VSS B2 sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=1.05 ps=6.6 w=6 l=0.15
X3 X y sky130_fd_pr__cap_mim_m3_1 l=9.84 w=9.84
Cw1 B1 VDD 3.37623e-14
Cw2 B2 VDD 1.49492e-14
Cw3 VDD VSS 8.03264e-14
Cw4 N P 6.42112e-14
Cw5 B1 N 4.6257e-15
Cw6 P VDD 2.29092e-15
Cw7 VSS X 8.2087e-16
Cw8 VSS y 3.01959e-14
.ends fine_bit11_core
"""


def rules():
    text = (ROOT / "mk" / "fine_bit.mk").read_text()
    match = re.search(r"^FB_JUNCTIONS\s*:=\s*(.+)$", text, re.M)
    assert match, "mk/fine_bit.mk has no FB_JUNCTIONS"
    words = shlex.split(match.group(1))
    assert words[0::2] == ["--junction"] * (len(words) // 2)
    return [merge_fingers.junction_pair(word) for word in words[1::2]]


def test_the_islands_and_the_deep_well_are_dropped_and_the_wiring_kept():
    text, dropped = merge_fingers.drop_junctions(CORE, rules())
    assert {line.split()[0] for line in dropped} == {"Cw1", "Cw2", "Cw3"}
    for kept in ("Cw4 N P", "Cw5 B1 N", "Cw6 P VDD", "Cw7 VSS X", "Cw8 VSS y"):
        assert kept in text


def test_each_rule_drops_a_capacitor_that_no_other_rule_drops():
    _, everything = merge_fingers.drop_junctions(CORE, rules())
    for rule in rules():
        _, by_others = merge_fingers.drop_junctions(CORE, [r for r in rules() if r != rule])
        assert set(everything) - set(by_others), f"rule {rule} drops nothing of its own"


def test_a_core_without_its_island_capacitors_fails():
    with pytest.raises(merge_fingers.MergeError, match="no extracted capacitor"):
        merge_fingers.drop_junctions(CORE.replace("Cw1 B1 VDD", "Cw1 B1 VDDX").replace("Cw2 B2 VDD", "Cw2 B2 VDDX"),
                                     rules())


def test_the_merged_core_has_one_device_a_switch():
    text, _ = merge_fingers.drop_junctions(CORE, rules())
    out = merge_fingers.merge(text)
    devices = [line.split() for line in out.splitlines() if line.startswith("Xm")]
    counts = sorted((d[2], dict(t.split("=", 1) for t in d[6:])["m"]) for d in devices)
    assert counts == [("g1", "2"), ("g2", "1")]
