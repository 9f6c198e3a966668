#!/usr/bin/env python3
"""Write the routed wire load of each net of ctrl, and the routed STA delays, from a flow run.

    python3 scripts/ctrl_wires.py --flow-run RUN/flow --mapped rtl/gen/okaphase_ctrl_mapped.v \
        --out flow/ctrl/routed_wires.txt

RUN/flow is the folder that benches/flow.sh leaves (`make flow FLOW_RUN=RUN`): the routed block's
parasitics (results/sky130hd/ctrl/base/6_final.spef), its netlist (6_final.v) and the STA figures of
each corner (sta_slow.txt, sta_fast.txt, written by flow/ctrl/report.tcl). Each routed net is matched
to the mapped netlist's net by the cell pins and ports it connects, so the flow's renamed tie nets
are found; a net that exists on one side only is written with its reason, and any other difference
(a resized, added or missing cell) is an error: then the routed block is not the netlist that
spice/ctrl.spice simulates.
"""
import argparse
import hashlib
import os
import re
import sys
import tempfile
from pathlib import Path

CORNERS = ("slow", "fast")
TIE_CELL = "sky130_fd_sc_hd__conb_1"
# Cells that clock-tree synthesis adds: the buffers of STROBE's tree and its dummy loads
CTS_NAME = re.compile(r"^(clkbuf_\d+(_\d+)*_\S+|clkload\d+)$")
UNIT_PF = {"PF": 1.0, "FF": 1e-3, "NF": 1e3}
MODULE = "okaphase_ctrl"


class WireError(ValueError):
    pass


def netlist_digest(text: str) -> str:
    """sha256 of a mapped netlist from its module line on: its header comments do not count."""
    at = text.find(f"module {MODULE}")
    if at < 0:
        raise WireError(f"no 'module {MODULE}' in the mapped netlist")
    return hashlib.sha256(text[at:].encode()).hexdigest()


# ---------------------------------------------------------------- netlists
INST = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", re.S | re.M)
PIN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")


def read_verilog(path: Path):
    """{instance: (cell, {pin: net})}, the port bits, and the assigns (port bit -> net) of a
    flat gate-level netlist as Yosys and OpenROAD write it."""
    text = path.read_text()
    if f"module {MODULE}" not in text:
        raise WireError(f"{path}: no module {MODULE}")
    insts = {}
    for m in INST.finditer(text):
        cell, name, body = m.group(1), m.group(2).lstrip("\\"), m.group(3)
        pins = {p: n.lstrip("\\").strip() for p, n in PIN.findall(body)}
        if name in insts:
            raise WireError(f"{path}: instance {name} twice")
        insts[name] = (cell, {p: n for p, n in pins.items() if n})
    ports = []
    for m in re.finditer(r"^\s*(input|output)\s+(\[(\d+):(\d+)\]\s*)?(\w+)\s*;", text, re.M):
        if m.group(2):
            hi, lo = int(m.group(3)), int(m.group(4))
            ports += [f"{m.group(5)}[{i}]" for i in range(min(hi, lo), max(hi, lo) + 1)]
        else:
            ports.append(m.group(5))
    assigns = {}
    for m in re.finditer(r"^\s*assign\s+(\S+)\s*=\s*(\S+)\s*;", text, re.M):
        assigns[m.group(1).lstrip("\\")] = m.group(2).lstrip("\\")
    if not insts or not ports:
        raise WireError(f"{path}: no cells or no ports read")
    return insts, ports, assigns


def signatures(insts, ports, assigns, skip):
    """{net: frozenset of ('P', port) and ('I', instance, pin)}, leaving out the instances in skip."""
    sig = {}
    for name, (_cell, pins) in insts.items():
        if name in skip:
            continue
        for pin, net in pins.items():
            sig.setdefault(net, set()).add(("I", name, pin))
    for port in ports:
        sig.setdefault(assigns.get(port, port), set()).add(("P", port))
    return {n: frozenset(s) for n, s in sig.items()}


# ---------------------------------------------------------------- SPEF
def read_spef(path: Path):
    """{net: (total, ground, coupling)} in fF, and {net: set of instance names it touches}."""
    lines = path.read_text().splitlines()
    unit = None
    names = {}
    nets = {}
    touches = {}
    i = 0

    def name_of(tok):
        return names.get(tok, tok).replace("\\", "")

    while i < len(lines):
        tok = lines[i].split()
        if not tok:
            i += 1
            continue
        if tok[0] == "*C_UNIT":
            if len(tok) != 3 or tok[2].upper() not in UNIT_PF:
                raise WireError(f"{path}, line {i + 1}: unread *C_UNIT {lines[i]!r}")
            unit = float(tok[1]) * UNIT_PF[tok[2].upper()] * 1e3      # fF
        elif tok[0] == "*NAME_MAP":
            i += 1
            while i < len(lines) and lines[i].startswith("*") and re.match(r"^\*\d+\s", lines[i]):
                k, v = lines[i].split(None, 1)
                names[k] = v.strip().replace("\\", "")
                i += 1
            continue
        elif tok[0] == "*D_NET":
            if unit is None:
                raise WireError(f"{path}: *D_NET before *C_UNIT")
            net = name_of(tok[1])
            total = float(tok[2]) * unit
            ground = coupling = 0.0
            section = None
            inst = set()
            i += 1
            while i < len(lines) and not lines[i].startswith("*END"):
                t = lines[i].split()
                if t and t[0] in ("*CONN", "*CAP", "*RES"):
                    section = t[0]
                elif t and section == "*CONN" and t[0] == "*I":
                    inst.add(name_of(t[1].rsplit(":", 1)[0]))
                elif t and section == "*CAP":
                    if len(t) == 3:
                        ground += float(t[2]) * unit
                    elif len(t) == 4:
                        coupling += float(t[3]) * unit
                    else:
                        raise WireError(f"{path}, line {i + 1}: unread capacitor {lines[i]!r}")
                i += 1
            if i == len(lines):
                raise WireError(f"{path}: net {net} has no *END")
            if abs(ground + coupling - total) > max(1e-3, 1e-4 * total):      # 6 digits written
                raise WireError(f"{path}: net {net}: its capacitors sum to {ground + coupling:.6f} fF, "
                                f"its header says {total:.6f} fF")
            if net in nets:
                raise WireError(f"{path}: net {net} twice")
            nets[net] = (total, ground, coupling)
            touches[net] = inst
        i += 1
    if not nets:
        raise WireError(f"{path}: no *D_NET")
    return nets, touches


# ---------------------------------------------------------------- STA reports
def section(path: Path, name: str) -> str:
    text = path.read_text()
    m = re.search(rf"^@@ {re.escape(name)}\n(.*?)^@@ end$", text, re.S | re.M)
    if not m:
        raise WireError(f"{path}: no section {name}")
    return m.group(1)


def path_delay(text: str, ref: str, where: str):
    """(delay from the reference line's time to the first data arrival, startpoint, endpoint)."""
    start = arrival = None
    sp = ep = None
    for line in text.splitlines():
        if line.startswith("Startpoint: "):
            sp = line.split()[1]
        elif line.startswith("Endpoint: "):
            ep = line.split()[1]
        elif start is None and ref in line:
            start = float(line.split()[1])
        elif arrival is None and line.rstrip().endswith(" data arrival time"):
            arrival = float(line.split()[0])
    if None in (start, arrival, sp, ep):
        raise WireError(f"{where}: unread path report")
    return arrival - start, sp, ep


# ---------------------------------------------------------------- main
def build(flow_run: Path, mapped: Path, command: str):
    base = flow_run / "results" / "sky130hd" / "ctrl" / "base"
    spef, final_v, synth_v = base / "6_final.spef", base / "6_final.v", base / "1_2_yosys.v"
    for f in (spef, final_v, synth_v, mapped, *(flow_run / f"sta_{c}.txt" for c in CORNERS)):
        if not f.is_file():
            raise WireError(f"{f} not found")
    mapped_text = mapped.read_text()
    if synth_v.read_text() != mapped_text:
        raise WireError(f"the flow run did not start from {mapped}")

    m_insts, m_ports, m_assigns = read_verilog(mapped)
    r_insts, r_ports, r_assigns = read_verilog(final_v)
    if m_assigns:
        raise WireError(f"{mapped}: assign statements, not read here")
    if sorted(m_ports) != sorted(r_ports):
        raise WireError("the routed block's ports differ from the mapped netlist's")

    # The cells: the mapped ones, unchanged, plus the clock tree; the tie cells may be re-made
    cts = {n for n in r_insts if CTS_NAME.match(n)}
    m_ties = {n for n, (c, _p) in m_insts.items() if c == TIE_CELL}
    r_ties = {n for n, (c, _p) in r_insts.items() if c == TIE_CELL}
    if len(m_ties) != len(r_ties):
        raise WireError(f"{len(m_ties)} tie cells mapped, {len(r_ties)} routed")
    problems = []
    for n, (cell, _p) in m_insts.items():
        if n in m_ties:
            continue
        if n not in r_insts:
            problems.append(f"{n} ({cell}) is not in the routed block")
        elif r_insts[n][0] != cell:
            problems.append(f"{n} is {cell} mapped, {r_insts[n][0]} routed")
    for n, (cell, _p) in r_insts.items():
        if n not in m_insts and n not in cts and n not in r_ties:
            problems.append(f"{n} ({cell}) was added by the flow")
    if problems:
        raise WireError("the routed block's cells differ from the mapped netlist's: " + "; ".join(problems))

    m_sig = signatures(m_insts, m_ports, m_assigns, m_ties)
    r_sig = signatures(r_insts, r_ports, r_assigns, r_ties | cts)
    by_sig = {}
    for net, s in m_sig.items():
        if s in by_sig:
            raise WireError(f"mapped nets {by_sig[s]} and {net} connect the same pins")
        by_sig[s] = net

    caps, touches = read_spef(spef)
    rows, skips = [], []
    matched = set()
    # the clock tree's nets: every routed net on a CTS cell, and the mapped nets they replace
    cts_routed = {n for n, t in touches.items() if t & cts}
    for net in sorted(caps, key=natural_key):
        total, ground, coupling = caps[net]
        mnet = None if net in cts_routed else by_sig.get(r_sig.get(net))
        if mnet is None:
            if net in cts_routed:
                skips.append(("-", net, total, f"STROBE's clock tree ({', '.join(sorted(touches[net] & cts))}), "
                              "which spice/ctrl.spice does not hold"))
                continue
            raise WireError(f"routed net {net} matches no mapped net by its pins")
        matched.add(mnet)
        rows.append((mnet, net, total, ground, coupling))
    for mnet in sorted(set(m_sig) - matched, key=natural_key):
        pins = m_sig[mnet]
        r_pins = {p for p in pins if p[0] == "I"}
        if any(r_sig.get(r, frozenset()) & r_pins for r in cts_routed):
            skips.append((mnet, "-", None, "routed, its latch gates sit on the clock tree's leaf nets: "
                          "no one routed net is this net"))
            continue
        raise WireError(f"mapped net {mnet} has no routed net in {spef}")

    sta = []
    for corner in CORNERS:
        figs = flow_run / f"sta_{corner}.txt"
        d, sp, ep = path_delay(section(figs, "strobe_to_output"), "clock strobe (rise edge)",
                               f"{figs}, strobe_to_output")
        sta.append((corner, "strobe_to_output_ns", d, f"{sp} -> {ep}"))
        d, sp, ep = path_delay(section(figs, "input_to_latch"), "input external delay",
                               f"{figs}, input_to_latch")
        sta.append((corner, "input_to_latch_ns", d, f"{sp} -> {ep}"))

    n_cts = len(cts)
    lines = [
        "# GENERATED FILE: do not edit by hand.",
        f"# Generated by `{command}` (mk/flow.mk): scripts/ctrl_wires.py reads",
        "# the routed block of the flow bench (benches/flow.sh, `make flow`): its parasitics",
        "# (6_final.spef, OpenROAD's extraction), its netlist (6_final.v) and the STA figures that",
        "# flow/ctrl/report.tcl writes at slow (ss_100C_1v60) and fast (ff_n40C_1v95).",
        "# scripts/ctrl_netlist.py (`make ctrl`) writes the wire rows into spice/ctrl.spice.",
        f"# Mapped netlist: rtl/gen/okaphase_ctrl_mapped.v, sha256 {netlist_digest(mapped_text)}",
        "# (from its module line); the routed block holds its cells unchanged, its tie cells",
        f"# re-made by the flow (one for each constant output), and {n_cts} clock-tree cells.",
        "# Capacitance in fF: a net's total wire capacitance from the SPEF, ground plus coupling, the",
        "# coupling lumped to ground (the SPEF gives no pin capacitance: the cells' own is in their",
        "# transistors). Nets are matched by the cell pins and ports they connect.",
        f"# Totals: {sum(r[2] for r in rows):.3f} fF on {len(rows)} nets written,"
        f" {sum(s[2] for s in skips if s[2] is not None):.3f} fF on the clock tree's nets.",
        "#",
        "# sta CORNER FIGURE VALUE PATH: the worst routed path (report_checks -path_delay max):",
        "#   strobe_to_output_ns from STROBE's rise (its clock tree included) to an output,",
        "#   input_to_latch_ns from a WORD, ATT or EQ pin to a latch's D (the setup's logic).",
        "# wire MAPPED_NET ROUTED_NET C_TOTAL C_GROUND C_COUPLING",
        "# skip MAPPED_NET ROUTED_NET C_TOTAL REASON: a net on one side only ('-' on the other)",
    ]
    lines += [f"sta {c} {f} {v:.4f} {p}" for c, f, v, p in sta]
    lines += [f"wire {m} {r} {t:.4f} {g:.4f} {c:.4f}" for m, r, t, g, c in rows]
    lines += [f"skip {m} {r} {'-' if t is None else f'{t:.4f}'} {why}" for m, r, t, why in skips]
    return lines


def natural_key(name):
    return [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", name)]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--flow-run", required=True, type=Path, help="the flow bench's folder (FLOW_RUN/flow)")
    ap.add_argument("--mapped", required=True, type=Path)
    ap.add_argument("--out", required=True, type=Path)
    ap.add_argument("--command", default="make ctrl-wires", help="the command named in the header")
    a = ap.parse_args(argv)
    try:
        lines = build(a.flow_run, a.mapped, a.command)
    except (WireError, OSError, ValueError) as exc:
        print(f"ctrl_wires: error: {exc}", file=sys.stderr)
        return 1
    a.out.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{a.out.name}.", dir=a.out.parent)
    with os.fdopen(fd, "w") as f:
        f.write("\n".join(lines) + "\n")
    os.replace(tmp, a.out)
    n = sum(1 for line in lines if line.startswith("wire "))
    print(f"ctrl_wires: wrote {a.out}: {n} nets")
    return 0


if __name__ == "__main__":
    sys.exit(main())
