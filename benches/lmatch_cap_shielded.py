"""benches/lmatch_cap.sp on signoff's extraction of lmatch_cap with Magic's plate overlap dropped.

Magic's sky130 rules keep the MIM's dielectric (capm) in a plane of its own, outside the metal stack,
so the extraction writes the top plate's metal4 over the bottom plate's metal3 as a plain capacitor
beside the MIM device (84 aF/um2 and its edges, about 90 fF on the 31.9 um plate). In silicon the
capm top plate lies between the two metals and ends that field, and the kit's card (2 fF/um2 on the
drawn plate) is the whole plate-to-plate capacitance, so the extraction counts it twice. This command
bench drops the plain capacitors between the two plates of each MIM in the cell, runs the same deck,
and prints its figures and the capacitance dropped (signoff/pending, lmatch_cap:spec:lmatch_cap_c)."""
from __future__ import annotations

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from okameas.netlist import NetlistError, spice_number  # noqa: E402
from okameas.ngspice import NgspiceError, finish, start  # noqa: E402

CELL = "lmatch_cap"
MIM = "sky130_fd_pr__cap_mim_m3_1"
DECK = ROOT / "benches" / "lmatch_cap.sp"
_FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$", re.I)


def drop_plate_overlap(text: str, cell: str = CELL) -> tuple[str, float]:
    """The netlist without the plain capacitors between the two plates of a MIM of cell, and their sum (F).

    Fails if the cell is missing, holds no MIM, or no capacitor stands between a MIM's plates: the
    layout or the extraction has changed."""
    lines = text.splitlines()
    body, inside = [], False
    for number, line in enumerate(lines):
        tokens = line.split()
        if tokens[:2] == [".subckt", cell]:
            inside = True
        elif inside and tokens[:1] == [".ends"]:
            break
        elif inside:
            body.append((number, tokens))
    else:
        if not inside:
            raise NetlistError(f"no subcircuit {cell}")
    plates = {frozenset(tokens[1:3]) for _, tokens in body
              if tokens and tokens[0][0] in "Xx" and len(tokens) > 3 and tokens[3] == MIM}
    if not plates:
        raise NetlistError(f"{cell} holds no {MIM}")
    drop, total = set(), 0.0
    for number, tokens in body:
        if len(tokens) >= 4 and tokens[0][0] in "Cc" and frozenset(tokens[1:3]) in plates:
            drop.add(number)
            total += spice_number(tokens[3])
    if not drop:
        raise NetlistError(f"{cell}: no extracted capacitor between the plates of a {MIM}")
    kept = [line for number, line in enumerate(lines) if number not in drop]
    return "\n".join(kept) + "\n", total


def figures(log: str) -> list[tuple[str, str]]:
    """The 'name = number' lines that the deck echoes."""
    found = []
    for line in log.splitlines():
        match = _FIGURE.match(line.strip())
        if match:
            spice_number(match[2])
            found.append((match[1], match[2]))
    return found


def main() -> int:
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    text, dropped = drop_plate_overlap(netlist.read_text())
    shielded = run_dir / "cells_shielded.spice"
    shielded.write_text(text)
    lines = DECK.read_text().splitlines()
    deck = run_dir / DECK.name
    deck.write_text("\n".join([lines[0], f".include {header}", f".include {shielded}", *lines[1:]]) + "\n")
    finish(deck, start(deck), minutes=5)
    found = figures(deck.with_suffix(".log").read_text(errors="replace"))
    if not any(name == "c_dev_pct" for name, _ in found):
        raise NgspiceError(f"{deck}: no c_dev_pct in its log")
    for name, value in found:
        print(f"{name} = {value}")
    print(f"plate_overlap_dropped_ff = {dropped * 1e15:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NgspiceError, NetlistError, KeyError, OSError) as exc:
        print(f"lmatch_cap_shielded: failed: {exc}", file=sys.stderr)
        sys.exit(1)
