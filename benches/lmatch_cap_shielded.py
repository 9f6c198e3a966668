"""benches/lmatch_cap.sp on signoff's extraction of lmatch_cap with Magic's plate overlap dropped.

Magic's sky130 rules keep the MIM's dielectric (capm) in a plane of its own, outside the metal stack,
so the extraction writes the top plate's metal4 over the bottom plate's metal3 as a plain capacitor
beside the MIM device (84 aF/um2 and its edges, about 120 fF on the two 25.83 um plates). In silicon the
capm top plate lies between the two metals and ends that field, and the kit's card (2 fF/um2 on the
drawn plate) is the whole plate-to-plate capacitance, so the extraction counts it twice. This command
bench drops the plain capacitors between the two plates of each MIM in the cell, runs the same deck,
and prints its figures and the capacitance dropped (signoff/pending, lmatch_cap:spec:lmatch_cap_c).

The deck's strays to VSS (c_p50_vss_ff, c_pl_vss_ff) are the extraction's own: the dropped overlap
lies between the plates and touches neither. The benches simulate the cell's schematic with those
strays written beside it, as Cp and Cl of lmatch_cap_load in the level above (LMATCH.spice, the
argument): the bench prints each written value and its deviation from the extraction's."""
from __future__ import annotations

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from okameas.netlist import NetlistError, drop_plate_overlap, read_subcircuits, spice_number, subcircuit  # noqa: E402
from okameas.ngspice import NgspiceError, finish, start, write_deck  # noqa: E402
from okameas.node_wiring import deviation_pct  # noqa: E402
from okameas.port_side import written_lmatch_strays  # noqa: E402

CELL = "lmatch_cap"
LOAD = "lmatch_cap_load"
DECK = ROOT / "benches" / "lmatch_cap.sp"
_FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$", re.I)


def figures(log: str) -> list[tuple[str, str]]:
    """The 'name = number' lines that the deck echoes."""
    found = []
    for line in log.splitlines():
        match = _FIGURE.match(line.strip())
        if match:
            spice_number(match[2])
            found.append((match[1], match[2]))
    return found


def written_strays(found: list[tuple[str, str]], level_above: str) -> list[tuple[str, float]]:
    """Cp and Cl of the level above's load subcircuit (fF) and their deviations from the deck's strays (%)."""
    extracted = dict(found)
    cp, cl = written_lmatch_strays(subcircuit(read_subcircuits(level_above), LOAD))
    out = []
    for name, written, figure in (("cp", cp, "c_p50_vss_ff"), ("cl", cl, "c_pl_vss_ff")):
        if figure not in extracted:
            raise NgspiceError(f"no {figure} in the deck's log")
        out += [(f"{name}_written_ff", 1e15 * written),
                (f"{name}_dev_pct", deviation_pct(1e15 * written, spice_number(extracted[figure])))]
    return out


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print("usage: lmatch_cap_shielded.py LMATCH.spice (with SIGNOFF_DIR, SIGNOFF_HEADER and "
              "SIGNOFF_NETLIST set)", file=sys.stderr)
        return 2
    level_above = Path(argv[1]).read_text()
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    text, dropped = drop_plate_overlap(netlist.read_text(), CELL)
    shielded = run_dir / "cells_shielded.spice"
    shielded.write_text(text)
    deck = write_deck(DECK, run_dir, header, shielded, ROOT)
    finish(deck, start(deck), minutes=5)
    found = figures(deck.with_suffix(".log").read_text(errors="replace"))
    if not any(name == "c_dev_pct" for name, _ in found):
        raise NgspiceError(f"{deck}: no c_dev_pct in its log")
    for name, value in found:
        print(f"{name} = {value}")
    print(f"plate_overlap_dropped_ff = {dropped * 1e15:.4g}")
    for name, value in written_strays(found, level_above):
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (NgspiceError, NetlistError, KeyError, OSError) as exc:
        print(f"lmatch_cap_shielded: failed: {exc}", file=sys.stderr)
        sys.exit(1)
