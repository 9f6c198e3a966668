#!/usr/bin/env python3
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from okameas.transient_post import PostError, constant, run  # noqa: E402

from okameas.p1db import SETTLE_TOL_DB, MeasurementError, P1dBResult, p1db  # noqa: E402
from okameas.p1db_run import STATES, VGW_BOUNDS, LevelRun, bound_flag, measure_plot  # noqa: E402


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
    lines += [f"p1db_driver_offset_state{s}_v = {at_compression[s].driver_offset_v:.3f}" for s in STATES]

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
                         f"(node {r.vgw_node}, {bound_flag(r.vgw_min_v)}), gate excursion "
                         f"{r.gate_excursion_v:.3f} V ({r.gate_name}), on-gate drivers "
                         f"{r.driver_offset_least_v:.3f} to {abs(r.driver_offset_v):.3f} V off vdd on "
                         f"average (largest {r.driver_offset_gate}){tag}")
    lines.append("note: vgw is the varactor gate-to-well voltage, its minimum over both varactors of the 28 "
                 "line nodes' pairs and both read windows")
    lines.append(f"note: p1db_gate_excursion_v is the largest gate excursion from its rail in any read "
                 f"window (state {rippled.state}, {rippled.level_dbm:+.2f} dBm, {rippled.gate_name}); "
                 f"information only")
    lines.append("note: p1db_driver_offset_stateN_v is the largest mean offset from vdd of an on gate's driver "
                 "output, at the compression level (RF rectified through the gate resistors); "
                 "information only")
    lines.append("note: in every run each of the 32 gates, averaged over each read window, sat at the "
                 "rail the rule gives for its state")
    return lines


def main(argv: list[str]) -> int:
    return run("p1db_post", "p1db.raw", analyse, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
