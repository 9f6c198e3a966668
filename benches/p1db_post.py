#!/usr/bin/env python3
from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from okameas.transient_post import PostError, constant, gates_mean, run, vector  # noqa: E402

from okameas.p1db import (  # noqa: E402
    SETTLE_TOL_DB, MeasurementError, P1dBResult, fundamental, p1db, read_level, source_power_dbm)

F0 = 2.45e9  # carrier, Hz
STATES = (0, 31)  # the shortest and the longest state
TAU_MAX_S = 2e-9  # DR9: gate and body time constants are at most 2 ns
N_TAU = 10  # DR9: read a level only after ten time constants
# A window at least one time constant long (5 cycles at 2.45 GHz), so that windows
# agreeing within 0.05 dB bound the drift per time constant, not per fraction of one.
MIN_WINDOW_S = TAU_MAX_S
SOURCE_TOL_DB = 0.1  # the measured source must match level_dbm (catches a wrong amplitude)
N_NODES = 14  # line nodes a0..a13 and b0..b13 carry a varactor each
# cap_var_lvt's card: gate-to-well bounds (V) and how long each may be held (risk R6, review V1)
VGW_BOUNDS = ((-2.071, "the long-term bound"), (-2.161, "the 20 ns bound"),
              (-2.301, "the absolute bound"))


@dataclass(frozen=True)
class LevelRun:
    state: int
    level_dbm: float
    gain_db: float
    change_db: float  # output, later window against earlier, dB
    source_dbm: float  # available power measured from vs in the later window
    vgw_min_v: float  # most negative varactor gate-to-well voltage over both windows
    vgw_node: str  # the line node where it occurs
    gate_excursion_v: float  # largest gate excursion from its rail over both windows
    gate_name: str  # the gate where it occurs


def node_name(index_f: float) -> str:
    index = int(round(index_f))
    if abs(index_f - index) > 1e-6 or not 0 <= index < 2 * N_NODES:
        raise PostError(f"vgw_node {index_f:g} is not a line node index 0..{2 * N_NODES - 1}")
    return f"a{index}" if index < N_NODES else f"b{index - N_NODES}"


def measure_plot(plot, index: int) -> LevelRun:
    if not str(plot.name).lower().startswith("transient"):
        raise PostError(f"plot {index} is '{plot.name}', not a transient analysis")
    try:
        t = vector(plot, "time")
        vs = vector(plot, "vs")
        vout = vector(plot, "vout")
        state_f = constant(plot, "state")
        level = constant(plot, "level_dbm")
        t_end = constant(plot, "t_end")
        n_f = constant(plot, "n_cycles")
        vgw_min = constant(plot, "vgw_min")
        vgw_node = node_name(constant(plot, "vgw_node"))
    except PostError as e:
        raise PostError(f"plot {index}: {e}") from e
    state = int(round(state_f))
    if abs(state_f - state) > 1e-6 or state not in STATES:
        raise PostError(f"plot {index}: state {state_f:g} is not one of {STATES}")
    n = int(round(n_f))
    if abs(n_f - n) > 1e-6 or n < 1:
        raise PostError(f"plot {index}: n_cycles {n_f:g} is not a whole number >= 1")
    where = f"plot {index} (state {state}, level {level:+.2f} dBm)"
    if n / F0 < MIN_WINDOW_S * (1 - 1e-9):
        raise PostError(
            f"{where}: windows of {n} cycles ({n / F0 * 1e9:.3f} ns) are shorter than a time "
            f"constant ({MIN_WINDOW_S * 1e9:g} ns): use n_cycles >= {math.ceil(MIN_WINDOW_S * F0)}")
    if t.size < 2:
        raise PostError(f"{where}: fewer than two time points")
    if abs(t[-1] - t_end) > 1e-3 / F0:
        raise PostError(f"{where}: the run ends at {t[-1] * 1e9:.3f} ns, not at t_end ({t_end * 1e9:.3f} ns)")
    first = t_end - 2 * n / F0
    if first - t[0] < N_TAU * TAU_MAX_S * (1 - 1e-9):
        raise PostError(
            f"{where}: the first window starts {(first - t[0]) * 1e9:.3f} ns into the run, "
            f"before ten time constants ({N_TAU * TAU_MAX_S * 1e9:g} ns)")
    # the deck starts its search from 100 V, so a search that compared nothing stays there
    if not -10.0 < vgw_min < 10.0:
        raise PostError(f"{where}: vgw_min {vgw_min:g} V is no reading of the varactors")
    try:
        # risk R2: the state that the level was taken in, judged in each window
        excursions = [gates_mean(plot, state, lo, lo + n / F0) for lo in (first, first + n / F0)]
        reading = read_level(t, vout, F0, t_end, n)
        a_s = abs(fundamental(t, vs, F0, t_end - n / F0, n))
    except (PostError, MeasurementError) as e:
        raise PostError(f"{where}: {e}") from e
    if a_s <= 0:
        raise PostError(f"{where}: no carrier at the source")
    p_src = source_power_dbm(a_s)
    if abs(p_src - level) > SOURCE_TOL_DB:
        raise PostError(
            f"{where}: the source vs gives {p_src:+.3f} dBm available, not level_dbm "
            f"(check its amplitude: Vs_peak = sqrt(8 * 50 ohm * P))")
    # gain = P_load / P_avail = (|Vout|^2 / 100) / (|Vs|^2 / 400), both in the later window
    gain = 20.0 * math.log10(reading.late / a_s) + 10.0 * math.log10(4.0)
    excursion, gate = max(excursions)
    return LevelRun(state, level, gain, reading.change_db, p_src, vgw_min, vgw_node, excursion, gate)


def first_below(runs: list[LevelRun], bound: float) -> LevelRun | None:
    """The lowest level whose gate-to-well minimum is below bound, if any."""
    return next((r for r in sorted(runs, key=lambda x: x.level_dbm) if r.vgw_min_v < bound), None)


def analyse(plots) -> list[str]:
    """Output lines (figures, then notes) from the plots; raises PostError or MeasurementError."""
    if not plots:
        raise PostError("the raw file holds no plot")
    readings = []
    for i, p in enumerate(plots, 1):
        level_run = measure_plot(p, i)
        try:
            expected = constant(p, "n_levels")
        except PostError as e:
            raise PostError(f"plot {i}: {e}") from e
        readings.append((level_run, expected))
    by_state: dict[int, list[LevelRun]] = {s: [] for s in STATES}
    for r, _ in readings:
        by_state[r.state].append(r)
    for s in STATES:
        if not by_state[s]:
            raise PostError(f"state {s}: no plot in the raw file")
        levels = sorted(r.level_dbm for r in by_state[s])
        for a, b in zip(levels, levels[1:]):
            if abs(b - a) < 1e-6:
                raise PostError(f"state {s}: level {a:+.2f} dBm appears twice")
        # each state has its own level list, so a lost plot shows only in the count the deck gives
        counts = sorted({e for r, e in readings if r.state == s})
        if len(counts) != 1 or abs(counts[0] - len(levels)) > 1e-6:
            raise PostError(f"state {s}: {len(levels)} plots, but the deck's n_levels gives "
                            f"{' or '.join(f'{c:g}' for c in counts)}")

    results: dict[int, P1dBResult] = {}
    for s in STATES:
        rs = by_state[s]
        try:
            results[s] = p1db([r.level_dbm for r in rs], [r.gain_db for r in rs],
                              [r.change_db for r in rs])
        except MeasurementError as e:
            raise PostError(f"state {s}: {e}") from e
        if results[s].lower_bound:
            raise PostError(
                f"state {s}: the gain never dropped by 1 dB up to the highest level run, "
                f"{results[s].p1db_dbm:+.2f} dBm: add levels above it")

    at_compression = {s: next(r for r in by_state[s]
                              if abs(r.level_dbm - results[s].compression_level_dbm) < 1e-6)
                      for s in STATES}
    worst = min(STATES, key=lambda s: results[s].p1db_dbm)
    rippled = max((r for s in STATES for r in by_state[s]), key=lambda r: r.gate_excursion_v)
    lines = [f"p1db_in_dbm = {results[worst].p1db_dbm:.3f}"]
    lines += [f"p1db_state{s}_dbm = {results[s].p1db_dbm:.3f}" for s in STATES]
    lines += [f"p1db_window_change_state{s}_db = {abs(results[s].compression_change_db):.4f}"
              for s in STATES]
    lines += [f"p1db_vgw_min_state{s}_v = {at_compression[s].vgw_min_v:.3f}" for s in STATES]
    lines.append(f"p1db_gate_excursion_v = {rippled.gate_excursion_v:.3f}")

    for s in STATES:
        r = results[s]
        lines.append(f"note: state {s}: small-signal gain {r.small_signal_gain_db:+.3f} dB, "
                     f"compressed by 1 dB first at {r.compression_level_dbm:+.2f} dBm "
                     f"(window change and vgw minimum printed at that level)")
        if r.expanded:
            lines.append(f"note: state {s}: gain expansion of {r.expansion_db:.3f} dB above "
                         f"small-signal at {r.expansion_level_dbm:+.2f} dBm")
        for bound, name in VGW_BOUNDS:
            hit = first_below(by_state[s], bound)
            if hit is None:
                top = max(by_state[s], key=lambda x: x.level_dbm)
                lines.append(f"note: state {s}: vgw stays above {name} ({bound:.3f} V) up to "
                             f"{top.level_dbm:+.2f} dBm")
            else:
                lines.append(f"note: state {s}: vgw first below {name} ({bound:.3f} V) at "
                             f"{hit.level_dbm:+.2f} dBm ({hit.vgw_min_v:.3f} V at node {hit.vgw_node})")
    for s in STATES:
        for r in sorted(by_state[s], key=lambda x: x.level_dbm):
            tag = "" if abs(r.change_db) <= SETTLE_TOL_DB else "  NOT SETTLED (above the bracket, not used)"
            lines.append(f"note: state {s} level {r.level_dbm:+.2f} dBm: gain {r.gain_db:+.3f} dB, "
                         f"window change {r.change_db:+.4f} dB, vgw min {r.vgw_min_v:.3f} V "
                         f"(node {r.vgw_node}), gate excursion {r.gate_excursion_v:.3f} V "
                         f"({r.gate_name}){tag}")
    lines.append("note: vgw is the varactor gate-to-well voltage, its minimum over the 28 line nodes "
                 "and both read windows")
    lines.append(f"note: p1db_gate_excursion_v is the largest gate excursion from its rail in any read "
                 f"window (state {rippled.state}, {rippled.level_dbm:+.2f} dBm, {rippled.gate_name}); "
                 f"information only")
    lines.append("note: in every run each of the 32 gates, averaged over each read window, sat at the "
                 "rail the rule gives for its state")
    return lines


def main(argv: list[str]) -> int:
    return run("p1db_post", "p1db.raw", analyse, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
