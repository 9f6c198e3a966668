"""atten_cell post: the attenuator's rows from atten_cell.raw, worst over 2.40 to 2.50 GHz.

Attenuation of state a (architecture A2): |S21| of state 0 less |S21| of state a, in dB. Its error is
that less a x 0.5 dB, and the rms is over the 15 attenuated states (the reference state is the
physical ATT = 0), as "RMS Phase and Amplitude Errors" (Microwaves101) defines it for attenuators.
The insertion-phase change is arg S21 of state a less that of state 0, rms over the same 15 states.
The scale is the least-squares slope of the attenuation against a x 0.5 dB, less 1: one signed
figure a corner (design review P4). The figures are okameas.atten's, as the macro's atten bench's.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from okameas.atten import atten_figures, attenuations  # noqa: E402
from okameas.rawfile import read_raw  # noqa: E402
from okameas.sparams import two_port  # noqa: E402

N_STATES = 16
RAIL_TOL = 0.05            # a gate within 5 % of VDD of its rail is at that rail
BYPASS = ("g0b", "g1b", "g2b", "g3b")
SHUNT = ("g0s", "g1s", "g2s", "g3s")


def fail(msg: str) -> None:
    print(f"atten_cell_post: error: {msg}", file=sys.stderr)
    sys.exit(2)


def one(plot, name: str) -> float:
    v = np.real(np.asarray(plot.get(name)))
    if v.size == 0 or not np.all(np.isfinite(v)) or np.any(v != v[0]):
        fail(f"plot {plot.index}: {name} is not one finite constant")
    return float(v[0])


def main(folder: Path) -> int:
    sp: dict[int, object] = {}
    op: dict[int, object] = {}
    for p in read_raw(folder / "atten_cell.raw"):
        table = {"SP Analysis": sp, "AC Operating Point": op}.get(p.name)
        if table is None:
            fail(f"plot {p.index} ({p.name!r}) is neither the sp analysis nor its operating point")
        st = int(round(one(p, "state")))
        if st in table or not 0 <= st < N_STATES:
            fail(f"plot {p.index}: state {st} repeated or out of range")
        table[st] = p
    if sorted(sp) != list(range(N_STATES)) or sorted(op) != list(range(N_STATES)):
        fail("the raw file does not hold the sp analysis and the operating point of all 16 states")

    # GATE LEVELS: bit x high turns its bypass off and its shunt on
    failures = 0
    for st, p in sorted(op.items()):
        vdd = one(p, "vdd")
        for x in range(4):
            pad = (st >> x) & 1
            for gate, on in ((BYPASS[x], not pad), (SHUNT[x], bool(pad))):
                v = one(p, gate)
                if abs(v - (vdd if on else 0.0)) > RAIL_TOL * vdd:
                    print(f"state {st:2d}: gate {gate} at {v:.3f} V, expected {'VDD' if on else '0 V'}")
                    failures += 1

    f = np.real(np.asarray(sp[0].scale))
    for st in range(N_STATES):
        if np.any(np.real(np.asarray(sp[st].scale)) != f):
            fail(f"state {st}: frequency grid differs from state 0's")
    try:
        nets = [two_port(f, *(np.asarray(sp[st].get(n)) for n in ("s_1_1", "s_2_1", "s_1_2", "s_2_2")))
                for st in range(N_STATES)]
        figs = atten_figures(nets)
    except ValueError as exc:
        fail(str(exc))

    print(f"gate_failures = {failures}")
    if failures:
        return 0
    for name in ("att_err_rms_db", "att_step_min_db", "att_phase_rms_deg", "att_s11_db", "att_s22_db",
                 "ref_loss_db", "att_scale_pct"):
        print(f"{name} = {figs[name]:.4f}")
    # NOTES, for the datasheet and the designer: where each worst sits, and each bit at 2.45 GHz
    s21 = np.array([net.s[:, 1, 0] for net in nets])
    mid = int(np.argmin(np.abs(f - 2.45e9)))
    att = attenuations(s21)
    dphi = np.degrees(np.angle(s21 / s21[0]))
    print(f"note: scale (fitted attenuation / nominal - 1) {figs['att_scale_pct']:+.3f} % at "
          f"{figs['att_err_rms_freq_hz'] / 1e9:.2f} GHz, where the rms error is worst")
    print(f"note: worst S11 in state {figs['att_s11_state']}, worst S22 in state {figs['att_s22_state']}; "
          f"least step {figs['att_step_min_db']:.4f} dB into state {figs['att_step_min_state']}")
    bits = ", ".join(f"bit {x} {att[1 << x, mid]:.4f} dB {dphi[1 << x, mid]:+.2f} deg" for x in range(4))
    print(f"note: at {f[mid] / 1e9:.2f} GHz {bits}; state 15 {att[15, mid]:.4f} dB, "
          f"its phase {dphi[15, mid]:+.3f} deg")
    return 0


if __name__ == "__main__":
    where = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not where:
        fail("no run folder (SIGNOFF_DIR or the first argument)")
    sys.exit(main(Path(where)))
