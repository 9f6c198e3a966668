from __future__ import annotations

import math
from dataclasses import dataclass

from .gates import GATE_NAMES, gate_rule
from .p1db import MeasurementError, fundamental, read_level, source_power_dbm, window_mean
from .transient_post import PostError, constant, gates_mean, vector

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
    driver_offset_v: float  # largest mean offset of an on gate's driver from vdd, over both windows
    driver_offset_gate: str  # the gate where it occurs
    driver_offset_least_v: float  # smallest such offset over the on gates


def bounds_passed(vgw_min_v: float) -> list[str]:
    """The names of the card's bounds that a gate-to-well minimum lies past, mildest first."""
    return [name for bound, name in VGW_BOUNDS if vgw_min_v < bound]


def bound_flag(vgw_min_v: float) -> str:
    """The card's bounds that a gate-to-well minimum passes, in words for a level's note."""
    passed = [name.removeprefix("the ").removesuffix(" bound") for name in bounds_passed(vgw_min_v)]
    if not passed:
        return "within the card's bounds"
    listed = passed[0] if len(passed) == 1 else ", ".join(passed[:-1]) + " and " + passed[-1]
    return f"PAST the {listed} bound{'s' * (len(passed) > 1)}"


def driver_offsets(plot, word: int, t_start: float, t_stop: float) -> dict[str, float]:
    """Each on gate's mean distance below vdd over [t_start, t_stop], both averaged over the window.

    Design review E5: under a large carrier the on-gate drivers' outputs sit off their rails, because
    the RF on a gate is rectified through its resistor. gates_mean judges the same means against a
    10 % band; this gives their size."""
    t = vector(plot, "time")
    vdd = window_mean(t, vector(plot, "vdd"), t_start, t_stop)
    rule = gate_rule(word)
    return {name: vdd - window_mean(t, vector(plot, name), t_start, t_stop)
            for name in GATE_NAMES if rule[name]}


def node_name(index_f: float) -> str:
    index = int(round(index_f))
    if abs(index_f - index) > 1e-6 or not 0 <= index < 2 * N_NODES:
        raise PostError(f"vgw_node {index_f:g} is not a line node index 0..{2 * N_NODES - 1}")
    return f"a{index}" if index < N_NODES else f"b{index - N_NODES}"


def measure_plot(plot, index: int, states=STATES) -> LevelRun:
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
    if abs(state_f - state) > 1e-6 or state not in states:
        raise PostError(f"plot {index}: state {state_f:g} is not one of {tuple(states)}")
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
        offsets = driver_offsets(plot, state, first, t_end)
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
    offset_gate = max(offsets, key=lambda name: abs(offsets[name]))
    return LevelRun(state, level, gain, reading.change_db, p_src, vgw_min, vgw_node, excursion, gate,
                    offsets[offset_gate], offset_gate, min(abs(v) for v in offsets.values()))
