#!/usr/bin/env python3
from __future__ import annotations

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from okameas.p1db import source_peak_v, source_power_dbm  # noqa: E402
from okameas.p1db_run import VGW_BOUNDS, LevelRun, bound_flag, measure_plot  # noqa: E402
from okameas.rawfile import RawFileError, read_raw  # noqa: E402
from okameas.transient_post import PostError, constant, run  # noqa: E402

BOUND_V, BOUND_NAME = VGW_BOUNDS[0]
STATES = tuple(range(32))
CHECK_TOL_DB = 0.1  # the third level's crossing must agree with the two-level one within this


def level_tag(level_dbm: float) -> str:
    """A level as a figure name can hold it: 6 for +6 dBm, 7p5 for +7.5, m3 for -3."""
    return f"{level_dbm:g}".replace("-", "m").replace(".", "p")


def crossing_dbm(pair: list[LevelRun], bound: float = BOUND_V) -> float:
    """Available input power where vgw_min reaches bound, linear in source amplitude through two levels.

    The gate-to-well minimum is close to -vb - k x amplitude, so two levels fix vb and k; a crossing
    outside the pair is extrapolated along the same line."""
    low, high = sorted(pair, key=lambda r: r.level_dbm)
    a_low, a_high = source_peak_v(low.level_dbm), source_peak_v(high.level_dbm)
    slope = (high.vgw_min_v - low.vgw_min_v) / (a_high - a_low)
    if not slope < 0:
        raise PostError(f"state {low.state}: vgw_min does not fall with level ({low.vgw_min_v:.3f} V at "
                        f"{low.level_dbm:+.2f} dBm, {high.vgw_min_v:.3f} V at {high.level_dbm:+.2f} dBm)")
    amplitude = a_low + (bound - low.vgw_min_v) / slope
    if amplitude <= 0:
        raise PostError(f"state {low.state}: the line through the two levels reaches {bound:.3f} V "
                        f"with no carrier")
    return source_power_dbm(amplitude)


def analyse(plots) -> list[str]:
    if not plots:
        raise PostError("the raw file holds no plot")
    runs, counts = [], set()
    for index, plot in enumerate(plots, 1):
        runs.append(measure_plot(plot, index, STATES))
        try:
            counts.add(constant(plot, "n_levels"))
        except PostError as e:
            raise PostError(f"plot {index}: {e}") from e
    states = {r.state for r in runs}
    if len(states) != 1:
        raise PostError(f"one state a run, but the raw file holds states {sorted(states)}")
    state = states.pop()
    runs.sort(key=lambda r: r.level_dbm)
    if len(counts) != 1 or abs(counts.pop() - len(runs)) > 1e-6:
        raise PostError(f"state {state}: {len(runs)} plots, but the deck's n_levels disagrees")
    if len(runs) < 2:
        raise PostError(f"state {state}: a crossing needs two levels")
    if any(b.level_dbm - a.level_dbm < 1e-6 for a, b in zip(runs, runs[1:])):
        raise PostError(f"state {state}: a level appears twice")

    outer = [runs[0], runs[-1]]
    rating = crossing_dbm(outer)
    inside = outer[0].level_dbm <= rating <= outer[1].level_dbm
    lines = [f"rating_state = {state}", f"rating_in_dbm = {rating:.3f}"]
    lines += [f"rating_vgw_min_{level_tag(r.level_dbm)}dbm_v = {r.vgw_min_v:.4f}" for r in outer]
    lines += [f"rating_driver_offset_v = {max(abs(r.driver_offset_v) for r in runs):.3f}"]
    if len(runs) > 2:
        middle = runs[1:-1]
        pairs = [(a, b, crossing_dbm([a, b])) for a, b in zip(runs, runs[1:])]
        around = [x for a, b, x in pairs if a.level_dbm <= x <= b.level_dbm]
        near = around[0] if around else min((x for _, _, x in pairs), key=lambda x: abs(x - rating))
        a0, a1 = source_peak_v(outer[0].level_dbm), source_peak_v(outer[1].level_dbm)
        errors = []
        for r in middle:
            line = outer[0].vgw_min_v + (outer[1].vgw_min_v - outer[0].vgw_min_v) * (
                source_peak_v(r.level_dbm) - a0) / (a1 - a0)
            errors.append(r.vgw_min_v - line)
        lines.append(f"rating_check_vgw_error_v = {max(errors, key=abs):.4f}")
        lines.append(f"rating_check_shift_db = {near - rating:.3f}")
        if abs(near - rating) > CHECK_TOL_DB:
            raise PostError(f"state {state}: with the third level the crossing moves by {near - rating:+.3f} dB "
                            f"(more than {CHECK_TOL_DB} dB), so two levels are not enough")
    lines.append(f"note: state {state}: vgw_min reaches {BOUND_NAME} ({BOUND_V:.3f} V) at {rating:+.2f} dBm, "
                 + ("interpolated" if inside else "extrapolated") + " in source amplitude between "
                 f"{outer[0].level_dbm:+.2f} and {outer[1].level_dbm:+.2f} dBm")
    for r in runs:
        lines.append(f"note: state {state} level {r.level_dbm:+.2f} dBm: gain {r.gain_db:+.3f} dB, vgw min "
                     f"{r.vgw_min_v:.3f} V (node {r.vgw_node}, {bound_flag(r.vgw_min_v)}), gate excursion "
                     f"{r.gate_excursion_v:.3f} V ({r.gate_name}), on-gate drivers "
                     f"{r.driver_offset_least_v:.3f} to {abs(r.driver_offset_v):.3f} V off vdd on average "
                     f"(largest {r.driver_offset_gate})")
    if len(runs) > 2:
        lines.append(f"note: state {state}: the middle level's vgw_min lies {max(errors, key=abs) * 1e3:+.1f} mV "
                     f"from the line through the outer two, and the crossing from the levels around it is "
                     f"{near:+.3f} dBm")
    return lines


def summary(folder: Path) -> list[str]:
    """Every state's crossing from the run folders under folder; any state missing or failing raises."""
    found: dict[int, list[str]] = {}
    for raw in sorted(folder.glob("*/rating.raw")):
        try:
            lines = analyse(read_raw(str(raw)))
        except RawFileError as e:
            raise PostError(f"{raw}: {e}") from e
        except PostError as e:
            raise PostError(f"{raw.parent}: {e}") from e
        figures = dict(line.split(" = ") for line in lines if not line.startswith("note:"))
        state = int(figures["rating_state"])
        if state in found:
            raise PostError(f"state {state} appears in two run folders")
        found[state] = lines
    missing = [s for s in STATES if s not in found]
    if missing:
        raise PostError(f"no finished run for state(s) {', '.join(map(str, missing))} under {folder}")

    def figure(state, name):
        return next(float(line.split(" = ")[1]) for line in found[state] if line.startswith(name + " = "))

    rows = [(s, figure(s, "rating_in_dbm")) for s in STATES]
    worst_state, worst = min(rows, key=lambda row: row[1])
    def vgw_lines(state):
        return [line.split(" = ") for line in found[state] if line.startswith("rating_vgw_min_")]

    tags = {tuple(name for name, _ in vgw_lines(s)) for s in STATES}
    if len(tags) != 1:
        raise PostError("the states were not run at the same two levels")
    low, high = (name.removeprefix("rating_vgw_min_").removesuffix("dbm_v").replace("m", "-").replace("p", ".")
                 for name in tags.pop())
    table = [f"| state | input at -2.071 V (dBm) | vgw min at {float(low):+g} dBm (V) | vgw min at "
             f"{float(high):+g} dBm (V) | largest driver offset (V) |", "|---|---|---|---|---|"]
    for s, level in rows:
        vgw = [value for _, value in vgw_lines(s)]
        table.append(f"| {s} | {level:+.2f} | {vgw[0]} | {vgw[-1]} | "
                     f"{figure(s, 'rating_driver_offset_v'):.3f} |")
    checks = [line for s in STATES for line in found[s] if "middle level" in line]
    return [f"rating_worst_in_dbm = {worst:.3f}", f"rating_worst_state = {worst_state}", "", *table, "",
            *[line.removeprefix("note: ") for line in checks]]


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--summary", type=Path)
    known, rest = parser.parse_known_args(argv[1:])
    if known.summary is None:
        return run("rating_post", "rating.raw", analyse, [argv[0], *rest])
    try:
        lines = summary(known.summary)
    except PostError as e:
        print(f"rating_post: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
