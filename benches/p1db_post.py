#!/usr/bin/env python3
"""Post script of the p1db bench: input P1dB of states 0 and 31 at 2.45 GHz.

Reads $SIGNOFF_DIR/p1db.raw (or, without SIGNOFF_DIR, the file named as the first
argument): one transient plot per (state, level), with vectors time, state,
level_dbm, vs (open-circuit source node), vout (output into the 50-ohm load),
t_end and n_cycles. Prints figures as "name = number" lines and notes as
"note: ..." lines; on any fault it prints a message to stderr, no figure, and
exits non-zero.

Design-review finding DR9 (transient lengths): a level is read only after ten
gate and body time constants (each at most 2 ns), and counts only when its last
two windows of n_cycles agree within 0.05 dB. Each window is at least one time
constant long, so that the agreement bounds the drift per time constant.
"""

from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from okameas.transient_post import PostError, constant, gates_at, run, vector  # noqa: E402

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


@dataclass(frozen=True)
class LevelRun:
    state: int
    level_dbm: float
    gain_db: float
    change_db: float  # output, later window against earlier, dB
    source_dbm: float  # available power measured from vs in the later window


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
    except PostError as e:
        raise PostError(f"plot {index}: {e}") from e
    state = int(round(state_f))
    if abs(state_f - state) > 1e-6 or state not in STATES:
        raise PostError(f"plot {index}: state {state_f:g} is not one of {STATES}")
    n = int(round(n_f))
    if abs(n_f - n) > 1e-6 or n < 1:
        raise PostError(f"plot {index}: n_cycles {n_f:g} is not a whole number >= 1")
    where = f"plot {index} (state {state}, level {level:+.2f} dBm)"
    try:
        gates_at(plot, state)  # risk R2: the state that the level was taken in
    except PostError as e:
        raise PostError(f"{where}: {e}") from e
    if n / F0 < MIN_WINDOW_S * (1 - 1e-9):
        raise PostError(
            f"{where}: windows of {n} cycles ({n / F0 * 1e9:.3f} ns) are shorter than a time "
            f"constant ({MIN_WINDOW_S * 1e9:g} ns): use n_cycles >= {math.ceil(MIN_WINDOW_S * F0)}")
    if t.size < 2:
        raise PostError(f"{where}: fewer than two time points")
    first = t_end - 2 * n / F0
    if first - t[0] < N_TAU * TAU_MAX_S * (1 - 1e-9):
        raise PostError(
            f"{where}: the first window starts {(first - t[0]) * 1e9:.3f} ns into the run, "
            f"before ten time constants ({N_TAU * TAU_MAX_S * 1e9:g} ns)")
    try:
        reading = read_level(t, vout, F0, t_end, n)
        a_s = abs(fundamental(t, vs, F0, t_end - n / F0, n))
    except MeasurementError as e:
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
    return LevelRun(state, level, gain, reading.change_db, p_src)


def analyse(plots) -> list[str]:
    """Output lines (figures, then notes) from the plots; raises PostError or MeasurementError."""
    if not plots:
        raise PostError("the raw file holds no plot")
    runs = [measure_plot(p, i) for i, p in enumerate(plots, 1)]
    by_state: dict[int, list[LevelRun]] = {s: [] for s in STATES}
    for r in runs:
        by_state[r.state].append(r)
    for s in STATES:
        if not by_state[s]:
            raise PostError(f"state {s}: no plot in the raw file")
        levels = sorted(r.level_dbm for r in by_state[s])
        for a, b in zip(levels, levels[1:]):
            if abs(b - a) < 1e-6:
                raise PostError(f"state {s}: level {a:+.2f} dBm appears twice")
    sets = {s: [r.level_dbm for r in sorted(by_state[s], key=lambda r: r.level_dbm)] for s in STATES}
    for s in STATES:
        for o in STATES:
            for lv in sets[s]:
                if not any(abs(lv - x) < 1e-6 for x in sets[o]):
                    raise PostError(f"state {o}: no plot for level {lv:+.2f} dBm (state {s} has one)")

    results: dict[int, P1dBResult] = {}
    for s in STATES:
        rs = by_state[s]
        try:
            results[s] = p1db([r.level_dbm for r in rs], [r.gain_db for r in rs],
                              [r.change_db for r in rs])
        except MeasurementError as e:
            raise PostError(f"state {s}: {e}") from e

    # the lower P1dB; on a tie, a measured one before a lower bound
    worst = min(STATES, key=lambda s: (results[s].p1db_dbm, results[s].lower_bound))
    lines = [f"p1db_in_dbm = {results[worst].p1db_dbm:.3f}"]
    lines += [f"p1db_state{s}_dbm = {results[s].p1db_dbm:.3f}" for s in STATES]
    lines += [f"p1db_window_change_state{s}_db = {abs(results[s].compression_change_db):.4f}"
              for s in STATES]
    if results[worst].lower_bound:
        lines.append(f"note: p1db_in_dbm is a lower bound: state {worst} did not compress by 1 dB "
                     f"up to the highest level run, {results[worst].p1db_dbm:+.2f} dBm")
    for s in STATES:
        r = results[s]
        if r.lower_bound:
            lines.append(f"note: state {s}: the gain never dropped by 1 dB; its P1dB is at least "
                         f"{r.p1db_dbm:+.2f} dBm (window change printed at that level)")
        else:
            lines.append(f"note: state {s}: small-signal gain {r.small_signal_gain_db:+.3f} dB, "
                         f"compressed by 1 dB first at {r.compression_level_dbm:+.2f} dBm "
                         f"(window change printed at that level)")
        if r.expanded:
            lines.append(f"note: state {s}: gain expansion of {r.expansion_db:.3f} dB above "
                         f"small-signal at {r.expansion_level_dbm:+.2f} dBm")
    for s in STATES:
        for run in sorted(by_state[s], key=lambda x: x.level_dbm):
            tag = "" if abs(run.change_db) <= SETTLE_TOL_DB else "  NOT SETTLED (above the bracket, not used)"
            lines.append(f"note: state {s} level {run.level_dbm:+.2f} dBm: gain {run.gain_db:+.3f} dB, "
                         f"window change {run.change_db:+.4f} dB{tag}")
    lines.append("note: every run's 32 gates sat, at its last point, at the rails the rule gives for its state")
    return lines


def main(argv: list[str]) -> int:
    return run("p1db_post", "p1db.raw", analyse, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
