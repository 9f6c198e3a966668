from __future__ import annotations

import argparse
from pathlib import Path

import numpy as np

from .bench import OP_PLOT, S_NAMES, SP_PLOT
from .gates import GATE_NAMES, J_DEFAULT, attenuation_code, gate_rule
from .sparams import F0, STEP_DEG

__all__ = ["plot_text", "state_plots", "sparams_raw_text", "write_sparams_raw", "shifter_s"]

TITLE = "* okaphase sparams bench (synthetic)"


def _fmt_real(x: float) -> str:
    return f"{x:.15e}"


def plot_text(plotname: str, variables: list[tuple[str, str]], columns: list[np.ndarray],
              complex_plot: bool, title: str = TITLE) -> str:
    """One plot in ngspice's ASCII raw layout."""
    n = len(columns[0])
    lines = [f"Title: {title}", "Date: Thu Jan  1 00:00:00  1970",
             "Command: okameas.synth", f"Plotname: {plotname}",
             f"Flags: {'complex' if complex_plot else 'real'}",
             f"No. Variables: {len(variables)}", f"No. Points: {n}", "Variables:"]
    for i, (name, vtype) in enumerate(variables):
        lines.append(f"\t{i}\t{name}\t{vtype}")
    lines.append("Values:")
    for p in range(n):
        for i, col in enumerate(columns):
            x = col[p]
            if complex_plot:
                x = complex(x)
                im = "0.0" if variables[i][1] == "notype" else _fmt_real(x.imag)
                val = f"{_fmt_real(x.real)},{im}"
            else:
                val = _fmt_real(float(np.real(x)))
            lines.append(f" {p}\t{val}" if i == 0 else f"\t{val}")
        lines.append("")
    return "\n".join(lines) + "\n"


def state_plots(word: int, freq: np.ndarray, s: np.ndarray, vdd: float = 1.8,
                gates: dict[str, float] | None = None, j: int = J_DEFAULT, att: int = 0, eq: int = 0,
                eq_table=None) -> list[str]:
    """The two plots of one state as the bench writes them: the sp analysis, then its operating point,
    at the pins WORD = word, ATT = att, EQ = eq.

    gates overrides gate voltages (a name mapped to None leaves it out);
    by default every gate sits at the rail the rule gives."""
    code = attenuation_code(word, att, eq, eq_table)
    volts = {g: (vdd if on else 0.0) for g, on in gate_rule(word, j, code).items()}
    for g, v in (gates or {}).items():
        if v is None:
            volts.pop(g, None)
        else:
            volts[g] = v
    n = len(freq)
    s = np.asarray(s, dtype=complex)
    variables = [("frequency", "frequency"), ("word", "notype"), ("att", "notype")]
    variables += [(name, "s-param") for name in S_NAMES]
    cols = [np.asarray(freq, float), np.full(n, float(word)), np.full(n, float(att))]
    cols += [s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1]]
    out = [plot_text(SP_PLOT, variables, cols, True)]
    names = [g for g in GATE_NAMES if g in volts]
    # ngspice puts the operating point's first node ahead of the vectors written.
    variables = [("v(vsup)", "voltage"), ("word", "notype"), ("att", "notype"), ("eqpin", "notype"),
                 ("v(vdd)", "voltage")]
    variables += [(f"v({g})", "voltage") for g in names]
    cols = [np.array([vdd]), np.array([float(word)]), np.array([float(att)]), np.array([float(eq)]),
            np.array([vdd])]
    cols += [np.array([volts[g]]) for g in names]
    out.append(plot_text(OP_PLOT, variables, cols, False))
    return out


def sparams_raw_text(freq, s_states, vdd: float = 1.8, gates: dict | None = None,
                     order=None, j: int = J_DEFAULT) -> str:
    """A whole sparams.raw: s_states [32, f, 2, 2]; gates {word: {gate: volts or None}};
    order: the sequence of states written (default 0..31)."""
    s_states = np.asarray(s_states, dtype=complex)
    order = range(s_states.shape[0]) if order is None else order
    parts = []
    for w in order:
        parts += state_plots(w, np.asarray(freq, float), s_states[w], vdd,
                             (gates or {}).get(w), j)
    return "".join(parts)


def write_sparams_raw(path, freq, s_states, **kw) -> Path:
    path = Path(path)
    path.write_text(sparams_raw_text(freq, s_states, **kw))
    return path


def shifter_s(freq, phase_err_deg=None, gain_db=None, s11=0.05, base_deg=120.0) -> np.ndarray:
    """S [32, f, 2, 2] of a made-up reciprocal shifter: S21_w = g_w exp(-j phi_w) with
    phi_w = base (f / F0) + w 11.25 deg f / F0 + phase_err_deg[w]; S11 = S22 = s11."""
    f = np.asarray(freq, float)
    w = np.arange(32)[:, None]
    err = np.zeros(32) if phase_err_deg is None else np.asarray(phase_err_deg, float)
    gdb = np.full(32, -5.0) if gain_db is None else np.asarray(gain_db, float)
    phi = np.deg2rad(base_deg * f / F0 + w * STEP_DEG * f / F0 + err[:, None])
    s21 = 10 ** (gdb[:, None] / 20) * np.exp(-1j * phi)
    s = np.zeros((32, f.size, 2, 2), complex)
    s[:, :, 0, 1] = s[:, :, 1, 0] = s21
    s[:, :, 0, 0] = s[:, :, 1, 1] = s11
    return s


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Write a synthetic sparams.raw of a made-up shifter, in the layout ngspice writes.")
    ap.add_argument("run_dir", help="folder to write sparams.raw into")
    args = ap.parse_args(argv)
    freq = np.linspace(2.40e9, 2.50e9, 11)
    w = np.arange(32)
    err = 2.0 * np.sin(2 * np.pi * w / 7.0) + 0.03 * w      # about 1.4 deg rms plus a ramp
    gain = -5.0 - 0.02 * w + 0.2 * np.cos(2 * np.pi * w / 5.0)
    s = shifter_s(freq, err, gain, s11=0.08)
    Path(args.run_dir).mkdir(parents=True, exist_ok=True)
    print(write_sparams_raw(Path(args.run_dir) / "sparams.raw", freq, s))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
