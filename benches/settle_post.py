#!/usr/bin/env python3
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from okameas.gates import GATE_NAMES  # noqa: E402
from okameas.transient_post import PostError, constant, gates_at, run, vector  # noqa: E402
from okameas.settle import SETTLE_DELAY_S, WINDOW_CYCLES, droop, gate_latency, routed_sta, settle_errors  # noqa: E402

F0 = 2.45e9  # carrier, Hz
# each run strobes once, into state 31 (from reset) or into state 0 (from 31), with EQ low; and into 0
# with EQ high, when the attenuator moves from E(31) to E(0) as well
TRANSITIONS = {31: "0_to_31", 0: "31_to_0"}
RUNS = ((31, 0), (0, 0), (0, 1))
# The slowest node is the fine bits' bleed node (fine_bit XRbl, 10 kohm, with Cs and M2's drain):
# about 5.4 ns at tt and 7 ns at slow, scaled from the 22 ns read at tt with 41 kohm. The clean-clone
# CI run bears it out: after the 31 to 0 strobe the phase is 0.012 deg (tt) and 0.024 deg (slow) off
# its final value 10 ns on, and under 0.002 deg from 20 ns on. The gates and bodies take 2 ns. The varactor wells (140 ns) see no DC step on a strobe, so they do not
# count.
TAU_MAX_S = 7e-9
N_TAU = 10
# the routed control logic's STA figures (make ctrl-wires), printed beside the simulated latency (E7)
ROUTED = Path(__file__).resolve().parent.parent / "flow" / "ctrl" / "routed_wires.txt"


def run_name(into: int, eq: int) -> str:
    return TRANSITIONS[into] + ("_eq" if eq else "")


def transition(plot):
    """((state strobed into, EQ), its Transition, VDD droop, gate notes, gate latency) of one run's plot."""
    if not str(plot.name).lower().startswith("transient"):
        raise PostError(f"a plot is '{plot.name}', not a transient analysis")
    into = constant(plot, "state_to")
    if into not in TRANSITIONS:
        raise PostError(f"a run strobes into state {into:g}; the runs strobe into 31 and into 0")
    into = int(into)
    eq = constant(plot, "eqpin")
    if eq not in (0, 1):
        raise PostError(f"a run has EQ at {eq:g}, not 0 or 1")
    eq = int(eq)
    t = vector(plot, "time")
    (tr,) = settle_errors(t, vector(plot, "vs"), vector(plot, "vout"), vector(plot, "strobe"),
                          constant(plot, "vdd"), F0, SETTLE_DELAY_S, WINDOW_CYCLES, n_edges=1,
                          final_after=N_TAU * TAU_MAX_S)
    notes = []
    if into == 0:
        # Risk R2: state 31 still held just before the strobe, WORD having gone to 0 while STROBE was low
        notes.append(gates_at(plot, 31, int(np.searchsorted(t, tr.edge_s - 1e-9)) - 1, eq=eq))
    notes.append(gates_at(plot, into, eq=eq))
    latency = gate_latency(t, {name: vector(plot, name) for name in GATE_NAMES}, constant(plot, "vdd"), tr.edge_s)
    return (into, eq), tr, droop(t, vector(plot, "vdd"), tr.edge_s, tr.next_s), notes, latency


def analyse(plots) -> list[str]:
    """Output lines (figures, then notes); raises PostError or MeasurementError."""
    runs = {}
    for plot in plots:
        key, *rest = transition(plot)
        if key in runs:
            raise PostError(f"two runs strobe into state {key[0]} with EQ = {key[1]}")
        runs[key] = rest
    if sorted(runs) != sorted(RUNS):
        raise PostError(f"expected one run into each of states 31 and 0 with EQ low, and one into 0 with "
                        f"EQ high, found {len(plots)} plot(s)")
    order = RUNS
    worst = max(abs(runs[key][0].err_deg) for key in order)
    lines = [f"phase_err_5ns_deg = {worst:.3f}"]
    lines += [f"settle_err_{run_name(*key)}_deg = {runs[key][0].err_deg:.3f}" for key in order]
    lines += [f"settle_vdd_droop_{run_name(*key)}_v = {runs[key][1][0]:.4f}" for key in order]
    lat = {key: runs[key][3] for key in order}
    slowest = max(order, key=lambda key: lat[key][0])
    lines.append(f"strobe_to_gate_ns = {lat[slowest][0] * 1e9:.3f}")
    for key in order:
        tr, (d, at), _, _ = runs[key]
        final_from = tr.next_s - WINDOW_CYCLES / F0 - tr.edge_s
        lines.append(f"note: {run_name(*key).replace('_', ' ')}: STROBE rises at {tr.edge_s * 1e9:.3f} ns; "
                     f"phase {tr.phase_delayed_deg:+.3f} deg from {SETTLE_DELAY_S * 1e9:g} ns after it, "
                     f"final {tr.phase_final_deg:+.3f} deg from {final_from * 1e9:.1f} ns after it; "
                     f"VDD pin lowest {d * 1e3:.1f} mV below its level at the edge, "
                     f"{(at - tr.edge_s) * 1e9:.2f} ns after it")
    sta = routed_sta(ROUTED)
    try:
        routed = "; ".join(f"{corner} {sta[(corner, 'strobe_to_output_ns')][0]:.3f} ns" for corner in ("slow", "fast"))
    except KeyError as exc:
        raise PostError(f"{ROUTED}: no STA row {exc}") from None
    lines.append(f"note: STROBE to the gate-driver outputs, simulated: {lat[slowest][0] * 1e9:.3f} ns "
                 f"({run_name(*slowest).replace('_', ' ')}); the routed STA from STROBE to the drivers' inputs "
                 f"(flow/ctrl/routed_wires.txt, the STROBE clock tree included, which the simulated control "
                 f"netlist does not hold): {routed}")
    for key in order:
        value, gate, n = lat[key]
        lines.append(f"note: {run_name(*key).replace('_', ' ')}: {n} gate-driver outputs change; the last, {gate}, "
                     f"crosses vdd/2 {value * 1e9:.3f} ns after STROBE crosses vdd/2")
    return lines + [note for key in order for note in runs[key][2]]


def main(argv: list[str]) -> int:
    return run("settle_post", "settle.raw", analyse, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
