"""The L-match's two elements over a grid, cascaded around the line side's network at each corner.

The line side (fine bits, trombone and every stray between l1 and l2, from the sparams bench with the
L-matches taken out, studies/match.toml) is read per state from its raw file. Each port's L-match is
put back as ABCD matrices: the top plate's stray at the port, the series capacitor, then at the line
side its stray, the booked load and the shunt inductor with the Q of spice/ind_q12.spice. The strays
and the booked load are read from spice/lmatch.spice; the capacitor's corner from the lmatch_cap
bench at each corner (the series capacitance over its typical value). For every pair (L, C) the
worst S11 and S22 over the states and the band at the three corners are printed, best first, with
the sparams figures of the cascade; the first line is the product's pair, for comparison."""
from __future__ import annotations

import argparse
import itertools
import re
import sys
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from okameas.bench import load_run  # noqa: E402
from okameas.netlist import read_subcircuits, spice_number, subcircuit  # noqa: E402
from okameas.sparams import figures  # noqa: E402

Z0 = 50.0
F_Q = 2.45e9          # ind_q12 sets its series R at omega0 L / Q
CORNERS = ("tt", "slow", "fast")


class StudyError(ValueError):
    """An input that the study cannot read."""


def abcd_from_s(s):
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    m = np.empty(s.shape, complex)
    m[..., 0, 0] = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    m[..., 0, 1] = Z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    m[..., 1, 0] = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21) / Z0
    m[..., 1, 1] = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    return m


def s_from_abcd(m):
    a, b, c, d = m[..., 0, 0], m[..., 0, 1], m[..., 1, 0], m[..., 1, 1]
    den = a + b / Z0 + c * Z0 + d
    s = np.empty(m.shape, complex)
    s[..., 0, 0] = (a + b / Z0 - c * Z0 - d) / den
    s[..., 0, 1] = 2 * (a * d - b * c) / den
    s[..., 1, 0] = 2 / den
    s[..., 1, 1] = (-a + b / Z0 - c * Z0 + d) / den
    return s


def _two_port(z=None, y=None, n=1):
    m = np.zeros((n, 2, 2), complex)
    m[:, 0, 0] = m[:, 1, 1] = 1
    if z is not None:
        m[:, 0, 1] = z
    if y is not None:
        m[:, 1, 0] = y
    return m


def lmatch_abcd(f, l_sh, c_ser, strays, q):
    """Port (50 ohm side) to line side: shunt Cp, series C, shunt (Cl + booked) in parallel with L."""
    w = 2 * np.pi * f
    z_l = 1j * w * l_sh + 2 * np.pi * F_Q * l_sh / q
    n = f.size
    return (_two_port(y=1j * w * strays["cp"], n=n) @ _two_port(z=1 / (1j * w * c_ser), n=n)
            @ _two_port(y=1j * w * strays["cl"] + 1 / z_l, n=n))


def cascade(f, s_inner, l_sh, c_ser, strays, q=12.0):
    m_in = lmatch_abcd(f, l_sh, c_ser, strays, q)
    m_out = m_in.copy()
    m_out[:, [0, 1], [0, 1]] = m_in[:, [1, 0], [1, 0]]          # the same network, reversed
    return s_from_abcd(m_in[None] @ abcd_from_s(s_inner) @ m_out[None])


def written_strays(lmatch_spice: Path, book_scale: float) -> dict:
    """Cp and Cl of lmatch_cap_load, and the booked load (lmatch_book fF, scaled by the MIM corner)."""
    text = lmatch_spice.read_text()
    load = subcircuit(read_subcircuits(text), "lmatch_cap_load")
    found = re.search(r"(?im)^\.param\s+lmatch_book\s*=\s*(\S+)", text)
    if not found:
        raise StudyError(f"{lmatch_spice} sets no lmatch_book")
    try:
        cp = spice_number(load.elements["cp"].terms[2])
        cl = spice_number(load.elements["cl"].terms[2])
    except KeyError as missing:
        raise StudyError(f"lmatch_cap_load has no {missing}") from None
    return {"cp": cp, "cl": cl + spice_number(found[1]) * 1e-15 * book_scale}


def product_pair(lmatch_spice: Path, c_tt: float) -> tuple[float, float]:
    found = re.search(r"(?im)^XLsh\s+PL\s+VSS\s+ind_q12\s+l=(\S+)", lmatch_spice.read_text())
    if not found:
        raise StudyError(f"{lmatch_spice}: no XLsh PL VSS ind_q12 l=...")
    return spice_number(found[1]), c_tt


def cap_series_pf(log: Path) -> float:
    found = re.search(r"c_series_pf=([-+0-9.eE]+)", log.read_text())
    if not found:
        raise StudyError(f"{log}: no c_series_pf")
    return float(found[1])


def inner_networks(run_root: Path, corner: str):
    run = load_run(run_root / "spec" / "sparams_inner" / corner / "sparams.raw")
    nets = run.networks
    f = nets[0].f
    return f, np.array([n.s for n in nets])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run_root", type=Path, help="the --out folder of the inner runs")
    ap.add_argument("cap_logs", type=Path, help="folder with lmatch_cap_{tt,slow,fast}.log")
    ap.add_argument("--top", type=int, default=10)
    args = ap.parse_args(argv)
    lmatch = ROOT / "spice" / "lmatch.spice"
    try:
        c = {corner: cap_series_pf(args.cap_logs / f"lmatch_cap_{corner}.log") * 1e-12 for corner in CORNERS}
        scale = {corner: c[corner] / c["tt"] for corner in CORNERS}
        strays = {corner: written_strays(lmatch, scale[corner]) for corner in CORNERS}
        inner = {corner: inner_networks(args.run_root, corner) for corner in CORNERS}
        product = product_pair(lmatch, c["tt"])
    except (OSError, StudyError, ValueError) as error:
        print(f"match_grid: {error}", file=sys.stderr)
        return 1
    print("match_grid: the L-match cascaded around the line side at tt, slow and fast")
    print(f"series capacitor at slow and fast: x {scale['slow']:.4f} and x {scale['fast']:.4f} of tt "
          "(lmatch_cap bench); booked load scaled alike")

    def score(l_sh, c_tt):
        per = {}
        for corner in CORNERS:
            f, s = inner[corner]
            s_full = cascade(f, s, l_sh, c_tt * scale[corner], strays[corner])
            nets = [skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=x, z0=Z0) for x in s_full]
            per[corner] = figures(nets)
        return max(max(p["s11_db"], p["s22_db"]) for p in per.values()), per

    grid = itertools.product(np.arange(4.0, 6.001, 0.1) * 1e-9, np.arange(1.8, 2.801, 0.05) * 1e-12)
    rows = sorted(((*score(l_sh, c_tt), l_sh, c_tt) for l_sh, c_tt in grid), key=lambda r: r[0])

    def line(worst, per, l_sh, c_tt, tag=""):
        parts = [f"{tag}L {l_sh * 1e9:.2f} nH, C {c_tt * 1e12:.2f} pF: worst {worst:.2f} dB"]
        for corner in CORNERS:
            p = per[corner]
            parts.append(f"{corner} S11 {p['s11_db']:.2f} S22 {p['s22_db']:.2f} (centre {p['s11_centre_hz'] / 1e9:.2f}"
                         f"/{p['s22_centre_hz'] / 1e9:.2f} GHz) phase {p['phase_rms_deg']:.2f} deg")
        return "; ".join(parts)

    print(line(*score(*product), *product, tag="product: "))
    for worst, per, l_sh, c_tt in rows[:args.top]:
        print(line(worst, per, l_sh, c_tt))
    return 0


if __name__ == "__main__":
    sys.exit(main())
