"""The routed wire loads of ctrl: scripts/ctrl_wires.py (SPEF to the wire file) and the wire file's
reader in scripts/ctrl_netlist.py."""
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
spec = importlib.util.spec_from_file_location("ctrl_wires", ROOT / "scripts" / "ctrl_wires.py")
wires = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wires)

# A two-cell block: an inverter from A to the output Y, a tie cell on the output Z
MAPPED = """// header
module okaphase_ctrl(A, STROBE, Y, Z);
  input A;
  wire A;
  input STROBE;
  wire STROBE;
  output Y;
  wire Y;
  output Z;
  wire Z;
  wire _0_;
  sky130_fd_sc_hd__dlrtp_1 _1_ (
    .D(A),
    .GATE(STROBE),
    .Q(_0_),
    .RESET_B(A)
  );
  sky130_fd_sc_hd__inv_1 _2_ (
    .A(_0_),
    .Y(Y)
  );
  sky130_fd_sc_hd__conb_1 _3_ (
    .HI(),
    .LO(Z)
  );
endmodule
"""

FINAL = """module okaphase_ctrl (A, STROBE, Y, Z);
 input A;
 input STROBE;
 output Y;
 output Z;
 wire _0_;
 wire net1;
 wire clknet_0_STROBE;
 sky130_fd_sc_hd__dlrtp_1 _1_ (.D(A),
    .GATE(clknet_0_STROBE),
    .Q(_0_),
    .RESET_B(A));
 sky130_fd_sc_hd__{inv} _2_ (.A(_0_),
    .Y(Y));
 sky130_fd_sc_hd__clkbuf_8 clkbuf_0_STROBE (.A(STROBE),
    .X(clknet_0_STROBE));
 sky130_fd_sc_hd__conb_1 okaphase_ctrl_1 (.LO(net1));
 assign Z = net1;
endmodule
"""


def d_net(index, total, conn, caps):
    lines = [f"*D_NET *{index} {total}", "*CONN"] + conn + ["*CAP"]
    lines += [f"{i} {c}" for i, c in enumerate(caps, 1)]
    return lines + ["*END", ""]


def spef(drop=None):
    head = ["*SPEF \"ieee 1481-1999\"", "*C_UNIT 1 PF", "", "*NAME_MAP", "*1 A", "*2 STROBE", "*3 Y",
            "*4 Z", "*5 _0_", "*6 net1", "*7 clknet_0_STROBE", "*8 _1_", "*9 _2_", "*10 clkbuf_0_STROBE",
            "*11 okaphase_ctrl_1", ""]
    nets = {
        "A": d_net(1, 0.003, ["*P A I", "*I *8:D I", "*I *8:RESET_B I"], ["A 0.002", "A Y 0.001"]),
        "STROBE": d_net(2, 0.001, ["*P STROBE I", "*I *10:A I"], ["STROBE 0.001"]),
        "Y": d_net(3, 0.002, ["*P Y O", "*I *9:Y O"], ["Y 0.002"]),
        "_0_": d_net(5, 0.0015, ["*I *8:Q O", "*I *9:A I"], ["*5:1 0.0015"]),
        "net1": d_net(6, 0.0005, ["*P Z O", "*I *11:LO O"], ["Z 0.0005"]),
        "clk": d_net(7, 0.004, ["*I *10:X O", "*I *8:GATE I"], ["*7:1 0.004"]),
    }
    out = head
    for name, lines in nets.items():
        if name != drop:
            out += lines
    return "\n".join(out) + "\n"


def sta(corner):
    def path(ref, arrival):
        return (f"Startpoint: x\nEndpoint: y\n   0.0000   {ref}\n   {arrival}   data arrival time\n"
                f"  -{arrival}   data arrival time\n")
    return ("@@ strobe_to_output\n" + path("0.0000   clock strobe (rise edge)", "2.5000") + "@@ end\n"
            "@@ input_to_latch\n" + path("15.0000 v input external delay", "18.2500") + "@@ end\n")


def flow_run(tmp_path, inv="inv_1", drop=None):
    run = tmp_path / "flow"
    base = run / "results" / "sky130hd" / "ctrl" / "base"
    base.mkdir(parents=True)
    (tmp_path / "mapped.v").write_text(MAPPED)
    (base / "1_2_yosys.v").write_text(MAPPED)
    (base / "6_final.v").write_text(FINAL.replace("{inv}", inv))
    (base / "6_final.spef").write_text(spef(drop))
    for corner in ("slow", "fast"):
        (run / f"sta_{corner}.txt").write_text(sta(corner))
    return run


def generate(tmp_path, run):
    return wires.main(["--flow-run", str(run), "--mapped", str(tmp_path / "mapped.v"),
                       "--out", str(tmp_path / "wires.txt")])


def test_nets_matched_by_their_pins(tmp_path):
    assert generate(tmp_path, flow_run(tmp_path)) == 0
    rows = [line.split() for line in (tmp_path / "wires.txt").read_text().splitlines()
            if line and not line.startswith("#")]
    wire = {r[1]: (r[2], float(r[3]), float(r[4]), float(r[5])) for r in rows if r[0] == "wire"}
    assert wire["A"] == ("A", 3.0, 2.0, 1.0)                 # coupling lumped to ground, in fF
    assert wire["Z"] == ("net1", 0.5, 0.5, 0.0)               # the flow's re-made tie net
    assert set(wire) == {"A", "Y", "Z", "_0_"}
    skips = [r for r in rows if r[0] == "skip"]
    assert {r[2] for r in skips} == {"STROBE", "clknet_0_STROBE", "-"}
    sta_rows = {(r[1], r[2]): float(r[3]) for r in rows if r[0] == "sta"}
    assert sta_rows[("slow", "strobe_to_output_ns")] == pytest.approx(2.5)
    assert sta_rows[("fast", "input_to_latch_ns")] == pytest.approx(3.25)


def test_a_resized_cell_is_an_error(tmp_path, capsys):
    assert generate(tmp_path, flow_run(tmp_path, inv="inv_2")) == 1
    assert "_2_ is sky130_fd_sc_hd__inv_1 mapped, sky130_fd_sc_hd__inv_2 routed" in capsys.readouterr().err
    assert not (tmp_path / "wires.txt").exists()


def test_a_net_missing_from_the_spef_is_an_error(tmp_path, capsys):
    assert generate(tmp_path, flow_run(tmp_path, drop="_0_")) == 1
    assert "mapped net _0_ has no routed net" in capsys.readouterr().err


def test_another_mapped_netlist_is_an_error(tmp_path, capsys):
    run = flow_run(tmp_path)
    (tmp_path / "mapped.v").write_text(MAPPED.replace("// header", "// other"))
    assert generate(tmp_path, run) == 1
    assert "did not start from" in capsys.readouterr().err


# ---------------------------------------------------------------- the committed files
def test_committed_wire_file_fits_the_committed_netlist():
    """Every net of spice/ctrl.spice but STROBE carries its routed load, from a wire file written
    for the committed mapped netlist (make ctrl-check regenerates the capacitors themselves)."""
    text = (ROOT / "flow/ctrl/routed_wires.txt").read_text()
    mapped = (ROOT / "rtl/gen/okaphase_ctrl_mapped.v").read_text()
    assert f"sha256 {wires.netlist_digest(mapped)}" in text
    spice = (ROOT / "spice/ctrl.spice").read_text()
    body = spice[spice.index(".subckt ctrl"):]
    nodes = set()
    for line in body.splitlines():
        if line.startswith("X"):
            nodes.update(line.split()[1:-1])
    nodes -= {"VDD", "VSS"}
    nodes = {n for n in nodes if not n.startswith("nc_")}
    loaded = {line.split()[1] for line in body.splitlines() if line.startswith("Cw_")}
    assert nodes - loaded == {"STROBE"}
    assert loaded <= nodes


def make_ctrl(tmp_path, wire_text):
    (tmp_path / "wires.txt").write_text(wire_text)
    return subprocess.run(
        ["make", "--no-print-directory", "ctrl", f"CTRL_WIRES={tmp_path / 'wires.txt'}",
         f"CTRL_OUT_V={tmp_path / 'mapped.v'}", f"CTRL_OUT_SPICE={tmp_path / 'ctrl.spice'}"],
        cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("edit, message", [
    (lambda t: t + "wire no_such_net no_such_net 1.0 1.0 0.0\n", "net no_such_net is not in the mapped netlist"),
    (lambda t: "".join(line for line in t.splitlines(True) if not line.startswith("wire k[0] ")),
     "no wire row nor reason for the subcircuit's nets ['k_0']"),
    (lambda t: t + "wire A B\n", "unparsed line"),
    (lambda t: t.replace("sha256 ", "sha256 0"), "was written for another mapped netlist"),
])
def test_ctrl_netlist_refuses_a_wire_file_that_does_not_fit(tmp_path, edit, message):
    text = (ROOT / "flow/ctrl/routed_wires.txt").read_text()
    r = make_ctrl(tmp_path, edit(text))
    assert r.returncode != 0
    assert message in r.stderr
    assert not (tmp_path / "ctrl.spice").exists()
