#!/usr/bin/env python3
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from okameas.transient_post import PostError, constant, gates_at, run, vector  # noqa: E402
from okameas.settle import SETTLE_DELAY_S, WINDOW_CYCLES, droop, settle_errors  # noqa: E402

F0 = 2.45e9  # carrier, Hz
TRANSITIONS = ("0_to_31", "31_to_0")  # the deck's order of strobes
# The slowest node is the fine bits' bleed node (fine_bit XRbl, 10 kohm, with Cs and M2's drain):
# about 5.4 ns at tt and 7 ns at slow, scaled from the 22 ns read at tt with 41 kohm. The clean-clone
# CI run bears it out: after the 31 to 0 strobe the phase is 0.012 deg (tt) and 0.024 deg (slow) off
# its final value 10 ns on, and under 0.002 deg from 20 ns on. The gates and bodies take 2 ns. The varactor wells (140 ns) see no DC step on a strobe, so they do not
# count.
TAU_MAX_S = 7e-9
N_TAU = 10


def analyse(plots) -> list[str]:
    """Output lines (figures, then notes); raises PostError or MeasurementError."""
    if len(plots) != 1:
        raise PostError(f"expected one transient plot, found {len(plots)} plots")
    plot = plots[0]
    if not str(plot.name).lower().startswith("transient"):
        raise PostError(f"the plot is '{plot.name}', not a transient analysis")
    t = vector(plot, "time")
    vdd = vector(plot, "vdd")
    trs = settle_errors(t, vector(plot, "vs"), vector(plot, "vout"), vector(plot, "strobe"),
                        constant(plot, "vdd"), F0, SETTLE_DELAY_S, WINDOW_CYCLES, n_edges=2,
                        final_after=N_TAU * TAU_MAX_S)
    droops = [droop(t, vdd, tr.edge_s, tr.next_s) for tr in trs]
    worst = max(abs(tr.err_deg) for tr in trs)
    # Risk R2: the gates in state 31 just before the second strobe (WORD went to 0 while STROBE was
    # low, so the latches must still hold 31), and in state 0 at the end.
    held = gates_at(plot, 31, int(np.searchsorted(t, trs[1].edge_s - 1e-9)) - 1)
    final = gates_at(plot, 0)
    lines = [f"phase_err_5ns_deg = {worst:.3f}"]
    lines += [f"settle_err_{name}_deg = {tr.err_deg:.3f}" for name, tr in zip(TRANSITIONS, trs)]
    lines += [f"settle_vdd_droop_{name}_v = {d:.4f}" for name, (d, _) in zip(TRANSITIONS, droops)]
    for name, tr, (d, at) in zip(TRANSITIONS, trs, droops):
        final_from = tr.next_s - WINDOW_CYCLES / F0 - tr.edge_s
        lines.append(f"note: {name.replace('_', ' ')}: STROBE rises at {tr.edge_s * 1e9:.3f} ns; "
                     f"phase {tr.phase_delayed_deg:+.3f} deg from {SETTLE_DELAY_S * 1e9:g} ns after it, "
                     f"final {tr.phase_final_deg:+.3f} deg from {final_from * 1e9:.1f} ns after it; "
                     f"VDD pin lowest {d * 1e3:.1f} mV below its level at the edge, "
                     f"{(at - tr.edge_s) * 1e9:.2f} ns after it")
    return lines + [held, final]


def main(argv: list[str]) -> int:
    return run("settle_post", "settle.raw", analyse, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
