from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from .gates import ATT_MAX, GATE_NAMES, J_DEFAULT, GateError, attenuation_code, check_gates
from .rawfile import Plot, read_raw
from .sparams import BAND, N_STATES, band_select, two_port

__all__ = ["BenchError", "Run", "load_run", "SP_PLOT", "OP_PLOT", "S_NAMES"]

# RAW-FILE CONTRACT
# Each state writes two plots, in any order: the sp analysis and the operating point it kept
# (.option keepopinfo). Both carry the state as the vector that the run sweeps: word (the phase
# state) or att (the attenuation pins, at one word). The operating point also carries the pins ATT
# and EQ as att and eqpin (eq is an operator in ngspice's expressions), which the gate check reads (0 where a plot has none, as before the gain
# control; a run that sweeps att must write them).
SP_PLOT = "SP Analysis"                  # frequency, the swept vector, s_1_1, s_2_1, s_1_2, s_2_2
OP_PLOT = "AC Operating Point"           # word, vdd and every gate of GATE_NAMES, one point
SWEEPS = {"word": 32, "att": ATT_MAX + 1}
S_NAMES = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")


class BenchError(ValueError):
    """The raw file does not hold a complete, consistent sparams run."""


@dataclass
class Run:
    freq_hz: np.ndarray                      # the shared sp grid, as written
    networks: list                           # skrf.Network per state, index = state
    vdd: dict[int, float]
    gates: dict[int, dict[str, float]]
    gate_failures: list[str] = field(default_factory=list)
    sweep: str = "word"                      # the vector that indexes the states
    word: dict[int, int] = field(default_factory=dict)     # each state's pins, from its operating point
    att: dict[int, int] = field(default_factory=dict)
    eq: dict[int, int] = field(default_factory=dict)
    code: dict[int, int] = field(default_factory=dict)     # the attenuation code the rule latches


def _where(plot: Plot) -> str:
    return f"plot {plot.index} ({plot.name!r}, line {plot.line})"


def _const(plot: Plot, name: str, what: str) -> float:
    key = plot.find(name)
    if key is None:
        raise BenchError(f"{_where(plot)}: no vector {name!r}")
    v = np.asarray(plot.vectors[key])
    if v.size == 0:
        raise BenchError(f"{_where(plot)}: vector {name!r} is empty")
    if np.iscomplexobj(v):
        if np.any(v.imag != 0):
            raise BenchError(f"{_where(plot)}: {what} {name!r} has an imaginary part")
        v = v.real
    if not np.all(np.isfinite(v)) or np.any(v != v[0]):
        raise BenchError(f"{_where(plot)}: {what} {name!r} is not one finite constant: {v[:4]}")
    return float(v[0])


def _int_const(plot: Plot, name: str, lo: int, hi: int) -> int:
    x = _const(plot, name, "vector")
    if x != round(x) or not lo <= x <= hi:
        raise BenchError(f"{_where(plot)}: {name} = {x}, expected an integer {lo}..{hi}")
    return int(round(x))


def _sp_plot(p: Plot, sweep: str) -> None:
    if p.variables[0][0].lower() != "frequency" or not p.is_complex:
        raise BenchError(f"{_where(p)}: an sp plot must be complex with frequency as its scale")
    missing = [name for name in (sweep,) + S_NAMES if p.find(name) is None]
    if missing:
        raise BenchError(f"{_where(p)}: no vector {', '.join(missing)}")


def _op_plot(p: Plot, sweep: str) -> None:
    if p.npoints != 1 or p.is_complex:
        raise BenchError(f"{_where(p)}: an operating-point plot must be real with one point, "
                         f"got {p.npoints} point(s)")
    need = ("word", "vdd") + (("att", "eqpin") if sweep != "word" else ())
    missing = [name for name in need if p.find(name) is None]
    if missing:
        raise BenchError(f"{_where(p)}: no vector {', '.join(missing)}")


def load_run(path, j: int = J_DEFAULT, band=BAND, n_states: int | None = None, sweep: str = "word",
             eq_table=None) -> Run:
    """The states of an sp run, each checked against the gate rule; sweep names the vector that
    indexes them (SWEEPS), n_states their count (by default the sweep's). eq_table: E(w) for the
    gate rule under EQ (default: the generated table)."""
    if sweep not in SWEEPS:
        raise BenchError(f"sweep must be one of {', '.join(SWEEPS)}, got {sweep!r}")
    n_states = SWEEPS[sweep] if n_states is None else n_states
    plots = read_raw(path)
    ops: dict[int, Plot] = {}
    sps: dict[int, Plot] = {}
    for p in plots:
        if p.name == SP_PLOT:
            _sp_plot(p, sweep)
            table = sps
        elif p.name == OP_PLOT:
            _op_plot(p, sweep)
            table = ops
        else:
            raise BenchError(f"{_where(p)} is neither {SP_PLOT!r} (frequency, word, "
                             f"{', '.join(S_NAMES)}) nor the operating point that the sp analysis "
                             f"kept, {OP_PLOT!r} (word, vdd, gates)")
        w = _int_const(p, sweep, 0, n_states - 1)
        if w in table:
            raise BenchError(f"plot {p.index} (line {p.line}): a second {p.name!r} plot for state "
                             f"{w} (first: plot {table[w].index})")
        table[w] = p
    missing = [f"state {w}: {name}" for w in range(n_states)
               for name, table in ((OP_PLOT, ops), (SP_PLOT, sps)) if w not in table]
    if missing:
        raise BenchError(f"{path}: {len(missing)} plot(s) missing: " + "; ".join(missing))

    # SHARED FREQUENCY GRID
    grid = None
    for w, p in sorted(sps.items()):
        f = np.asarray(p.scale)
        if np.any(f.imag != 0):
            raise BenchError(f"{_where(p)}: frequency has an imaginary part")
        f = f.real.astype(float)
        if grid is None:
            grid = f
        elif f.shape != grid.shape or np.any(f != grid):
            raise BenchError(f"{_where(p)}, state {w}: frequency grid differs from that of plot "
                             f"{sps[0].index}")
    if np.any(np.diff(grid) <= 0):
        raise BenchError("the sp frequency grid is not strictly ascending")
    try:
        band_select(grid, band)
    except ValueError as exc:
        raise BenchError(f"sp plots: {exc}") from None

    # GATE CHECK
    failures: list[str] = []
    vdds: dict[int, float] = {}
    gates: dict[int, dict[str, float]] = {}
    pins = {"word": {}, "att": {}, "eq": {}, "code": {}}
    for w in range(n_states):
        p = ops[w]
        vdd = _const(p, "vdd", "supply")
        word = _int_const(p, "word", 0, 31)
        att = _int_const(p, "att", 0, ATT_MAX) if p.find("att") is not None else 0
        eq = _int_const(p, "eqpin", 0, 1) if p.find("eqpin") is not None else 0
        try:
            code = attenuation_code(word, att, eq, eq_table)
        except (GateError, OSError, ValueError) as exc:
            raise BenchError(f"{_where(p)}: the attenuation code: {exc}") from None
        values = {}
        for g in GATE_NAMES:
            key = p.find(g)
            if key is not None:
                values[g] = float(p.vectors[key][0])
        vdds[w], gates[w] = vdd, values
        for name, value in (("word", word), ("att", att), ("eq", eq), ("code", code)):
            pins[name][w] = value
        failures.extend(check_gates(word, values, vdd, j, code))
    if failures:
        # No figure may come from a run whose switches are not where the rule puts them.
        return Run(freq_hz=grid, networks=[], vdd=vdds, gates=gates, gate_failures=failures, sweep=sweep,
                   **pins)

    # TWO-PORTS
    nets = []
    for w in range(n_states):
        p = sps[w]
        try:
            net = two_port(grid, *(p.get(name) for name in S_NAMES))
        except ValueError as exc:
            raise BenchError(f"state {w}, {_where(p)}: {exc}") from None
        net.name = f"state_{w:02d}"
        nets.append(net)
    return Run(freq_hz=grid, networks=nets, vdd=vdds, gates=gates, gate_failures=failures, sweep=sweep,
               **pins)
