from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from .gates import GATE_NAMES, J_DEFAULT, check_gates
from .rawfile import Plot, read_raw
from .sparams import BAND, N_STATES, band_select, two_port

__all__ = ["BenchError", "Run", "load_run", "PORT_NODES"]

PORT_NODES = ("s1", "p1", "s2", "p2")


class BenchError(ValueError):
    """The raw file does not hold a complete, consistent sparams run."""


@dataclass
class Run:
    freq_hz: np.ndarray                      # the shared AC grid, as written
    networks: list                           # skrf.Network per state, index = state
    vdd: dict[int, float]
    gates: dict[int, dict[str, float]]
    gate_failures: list[str] = field(default_factory=list)


def _const(plot: Plot, name: str, what: str) -> float:
    key = plot.find(name)
    if key is None:
        raise BenchError(f"plot {plot.index} ({plot.name!r}, line {plot.line}): no vector {name!r}")
    v = np.asarray(plot.vectors[key])
    if v.size == 0:
        raise BenchError(f"plot {plot.index}: vector {name!r} is empty")
    if np.iscomplexobj(v):
        if np.any(v.imag != 0):
            raise BenchError(f"plot {plot.index}: {what} {name!r} has an imaginary part")
        v = v.real
    if not np.all(np.isfinite(v)) or np.any(v != v[0]):
        raise BenchError(f"plot {plot.index} ({plot.name!r}, line {plot.line}): {what} {name!r} "
                         f"is not one finite constant: {v[:4]}")
    return float(v[0])


def _int_const(plot: Plot, name: str, lo: int, hi: int) -> int:
    x = _const(plot, name, "vector")
    if x != round(x) or not lo <= x <= hi:
        raise BenchError(f"plot {plot.index} ({plot.name!r}, line {plot.line}): {name} = {x}, "
                         f"expected an integer {lo}..{hi}")
    return int(round(x))


def load_run(path, j: int = J_DEFAULT, band=BAND, n_states: int = N_STATES) -> Run:
    plots = read_raw(path)
    ops: dict[int, Plot] = {}
    acs: dict[tuple[int, int], Plot] = {}
    for p in plots:
        has_freq = p.variables[0][0].lower() == "frequency"
        if has_freq:
            if p.find("drive") is None or p.find("word") is None:
                raise BenchError(f"plot {p.index} ({p.name!r}, line {p.line}): an AC plot needs "
                                 f"vectors word and drive")
            w = _int_const(p, "word", 0, n_states - 1)
            d = _int_const(p, "drive", 1, 2)
            if (w, d) in acs:
                raise BenchError(f"plot {p.index} (line {p.line}): a second AC plot for state {w}, "
                                 f"drive {d} (first: plot {acs[(w, d)].index})")
            acs[(w, d)] = p
        elif p.find("word") is not None and p.find("vdd") is not None:
            if p.npoints != 1:
                raise BenchError(f"plot {p.index} ({p.name!r}, line {p.line}): an operating-point "
                                 f"plot has {p.npoints} points, 1 expected")
            w = _int_const(p, "word", 0, n_states - 1)
            if w in ops:
                raise BenchError(f"plot {p.index} (line {p.line}): a second operating point for "
                                 f"state {w} (first: plot {ops[w].index})")
            ops[w] = p
        else:
            raise BenchError(f"plot {p.index} ({p.name!r}, line {p.line}) is neither an operating "
                             f"point (word, vdd, gates) nor an AC plot (frequency, word, drive)")
    missing = []
    for w in range(n_states):
        for what, ok in (("operating point", w in ops), ("AC drive 1", (w, 1) in acs),
                         ("AC drive 2", (w, 2) in acs)):
            if not ok:
                missing.append(f"state {w}: {what}")
    if missing:
        raise BenchError(f"{path}: {len(missing)} plot(s) missing: " + "; ".join(missing))

    # One frequency grid, covering the band.
    first = acs[(0, 1)]
    grid = None
    for (w, d), p in sorted(acs.items()):
        f = np.asarray(p.scale)
        if np.iscomplexobj(f):
            if np.any(f.imag != 0):
                raise BenchError(f"plot {p.index}: frequency has an imaginary part")
            f = f.real
        if grid is None:
            grid = f.astype(float)
        elif f.shape != grid.shape or np.any(f != grid):
            raise BenchError(f"plot {p.index} (state {w}, drive {d}, line {p.line}): frequency grid "
                             f"differs from that of plot {first.index}")
    if np.any(np.diff(grid) <= 0):
        raise BenchError("the AC frequency grid is not strictly ascending")
    try:
        band_select(grid, band)
    except ValueError as exc:
        raise BenchError(f"AC plots: {exc}") from None

    # Gate check on every state.
    failures: list[str] = []
    vdds: dict[int, float] = {}
    gates: dict[int, dict[str, float]] = {}
    for w in range(n_states):
        p = ops[w]
        vdd = _const(p, "vdd", "supply")
        values = {}
        for g in GATE_NAMES:
            key = p.find(g)
            if key is not None:
                values[g] = float(np.real(p.vectors[key][0]))
        vdds[w], gates[w] = vdd, values
        failures.extend(check_gates(w, values, vdd, j))
    if failures:
        # No figure may come from a run whose switches are not where the rule puts them.
        return Run(freq_hz=grid, networks=[], vdd=vdds, gates=gates, gate_failures=failures)

    # Two-ports.
    nets = []
    for w in range(n_states):
        runs = []
        for d in (1, 2):
            p = acs[(w, d)]
            run = {}
            for node in PORT_NODES:
                if p.find(node) is None:
                    raise BenchError(f"plot {p.index} (state {w}, drive {d}, line {p.line}): no "
                                     f"node voltage {node!r}")
                run[node] = np.asarray(p.get(node), dtype=complex)
            runs.append(run)
        try:
            net = two_port(grid, runs[0], runs[1])
        except ValueError as exc:
            raise BenchError(f"state {w}: {exc}") from None
        net.name = f"state_{w:02d}"
        nets.append(net)
    return Run(freq_hz=grid, networks=nets, vdd=vdds, gates=gates, gate_failures=failures)
