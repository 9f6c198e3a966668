#!/usr/bin/env python3
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from okameas.transient_post import PostError, constant, gates_at, run, vector  # noqa: E402
from okameas.settle import SETTLE_DELAY_S, WINDOW_CYCLES, droop, settle_errors  # noqa: E402

F0 = 2.45e9  # carrier, Hz
# each run strobes once, into state 31 (from reset) or into state 0 (from 31)
TRANSITIONS = {31: "0_to_31", 0: "31_to_0"}
# The slowest node is the fine bits' bleed node (fine_bit XRbl, 10 kohm, with Cs and M2's drain):
# about 5.4 ns at tt and 7 ns at slow, scaled from the 22 ns read at tt with 41 kohm. The clean-clone
# CI run bears it out: after the 31 to 0 strobe the phase is 0.012 deg (tt) and 0.024 deg (slow) off
# its final value 10 ns on, and under 0.002 deg from 20 ns on. The gates and bodies take 2 ns. The varactor wells (140 ns) see no DC step on a strobe, so they do not
# count.
TAU_MAX_S = 7e-9
N_TAU = 10


def transition(plot):
    """(state strobed into, its Transition, VDD droop, gate notes) of one run's plot."""
    if not str(plot.name).lower().startswith("transient"):
        raise PostError(f"a plot is '{plot.name}', not a transient analysis")
    into = constant(plot, "state_to")
    if into not in TRANSITIONS:
        raise PostError(f"a run strobes into state {into:g}; the runs strobe into 31 and into 0")
    into = int(into)
    t = vector(plot, "time")
    (tr,) = settle_errors(t, vector(plot, "vs"), vector(plot, "vout"), vector(plot, "strobe"),
                          constant(plot, "vdd"), F0, SETTLE_DELAY_S, WINDOW_CYCLES, n_edges=1,
                          final_after=N_TAU * TAU_MAX_S)
    notes = []
    if into == 0:
        # Risk R2: state 31 still held just before the strobe, WORD having gone to 0 while STROBE was low
        notes.append(gates_at(plot, 31, int(np.searchsorted(t, tr.edge_s - 1e-9)) - 1))
    notes.append(gates_at(plot, into))
    return into, tr, droop(t, vector(plot, "vdd"), tr.edge_s, tr.next_s), notes


def analyse(plots) -> list[str]:
    """Output lines (figures, then notes); raises PostError or MeasurementError."""
    runs = {}
    for plot in plots:
        into, *rest = transition(plot)
        if into in runs:
            raise PostError(f"two runs strobe into state {into}")
        runs[into] = rest
    if sorted(runs) != sorted(TRANSITIONS):
        raise PostError(f"expected one run into each of states 31 and 0, found {len(plots)} plot(s)")
    order = (31, 0)
    worst = max(abs(runs[into][0].err_deg) for into in order)
    lines = [f"phase_err_5ns_deg = {worst:.3f}"]
    lines += [f"settle_err_{TRANSITIONS[into]}_deg = {runs[into][0].err_deg:.3f}" for into in order]
    lines += [f"settle_vdd_droop_{TRANSITIONS[into]}_v = {runs[into][1][0]:.4f}" for into in order]
    for into in order:
        tr, (d, at), _ = runs[into]
        final_from = tr.next_s - WINDOW_CYCLES / F0 - tr.edge_s
        lines.append(f"note: {TRANSITIONS[into].replace('_', ' ')}: STROBE rises at {tr.edge_s * 1e9:.3f} ns; "
                     f"phase {tr.phase_delayed_deg:+.3f} deg from {SETTLE_DELAY_S * 1e9:g} ns after it, "
                     f"final {tr.phase_final_deg:+.3f} deg from {final_from * 1e9:.1f} ns after it; "
                     f"VDD pin lowest {d * 1e3:.1f} mV below its level at the edge, "
                     f"{(at - tr.edge_s) * 1e9:.2f} ns after it")
    return lines + [note for into in order for note in runs[into][2]]


def main(argv: list[str]) -> int:
    return run("settle_post", "settle.raw", analyse, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
