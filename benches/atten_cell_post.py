"""atten_cell post: the attenuator's rows from atten_cell.raw, worst over 2.40 to 2.50 GHz.

Attenuation of state a (architecture A2): |S21| of state 0 less |S21| of state a, in dB. Its error is
that less a x 0.5 dB, and the rms is over the 15 attenuated states (the reference state is the
physical ATT = 0), as "RMS Phase and Amplitude Errors" (Microwaves101) defines it for attenuators.
The insertion-phase change is arg S21 of state a less that of state 0, rms over the same 15 states.
The scale is the least-squares slope of the attenuation against a x 0.5 dB, less 1: one signed
figure a corner (design review P4).
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from okameas.rawfile import read_raw  # noqa: E402

N_STATES = 16
STEP_DB = 0.5
BAND_HZ = (2.40e9, 2.50e9)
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
    band = (f >= BAND_HZ[0] * (1 - 1e-9)) & (f <= BAND_HZ[1] * (1 + 1e-9))
    if band.sum() < 2 or f[band].min() > BAND_HZ[0] * 1.001 or f[band].max() < BAND_HZ[1] * 0.999:
        fail("the sp grid does not cover 2.40 to 2.50 GHz")
    for st in range(N_STATES):
        if np.any(np.real(np.asarray(sp[st].scale)) != f):
            fail(f"state {st}: frequency grid differs from state 0's")
    s = {n: np.array([np.asarray(sp[st].get(n))[band] for st in range(N_STATES)])
         for n in ("s_1_1", "s_2_1", "s_2_2")}
    fb = f[band]

    mag = 20 * np.log10(np.abs(s["s_2_1"]))               # [state, freq]
    att = mag[0] - mag                                     # attenuation of each state
    nominal = STEP_DB * np.arange(N_STATES)[:, None]
    err = att[1:] - nominal[1:]
    err_rms = np.sqrt(np.mean(err ** 2, axis=0))
    steps = np.diff(att, axis=0)
    dphi = np.degrees(np.angle(s["s_2_1"][1:] / s["s_2_1"][0]))
    phase_rms = np.sqrt(np.mean(dphi ** 2, axis=0))
    scale = np.sum(att[1:] * nominal[1:], axis=0) / np.sum(nominal[1:] ** 2, axis=0) - 1
    s11 = 20 * np.log10(np.abs(s["s_1_1"]))
    s22 = 20 * np.log10(np.abs(s["s_2_2"]))
    mid = int(np.argmin(np.abs(fb - 0.5 * sum(BAND_HZ))))

    print(f"gate_failures = {failures}")
    if failures:
        return 0
    print(f"att_err_rms_db = {err_rms.max():.4f}")
    print(f"att_step_min_db = {steps.min():.4f}")
    print(f"att_phase_rms_deg = {phase_rms.max():.4f}")
    print(f"att_s11_db = {s11.max():.3f}")
    print(f"att_s22_db = {s22.max():.3f}")
    print(f"ref_loss_db = {-mag[0].min():.4f}")
    print(f"att_scale_pct = {100 * scale[mid]:.3f}")
    # NOTES, for the datasheet and the designer: where each worst sits, and each bit at 2.45 GHz
    st11, fi11 = np.unravel_index(np.argmax(s11), s11.shape)
    st22, fi22 = np.unravel_index(np.argmax(s22), s22.shape)
    print(f"note: scale (fitted attenuation / nominal - 1) {100 * scale.min():+.3f} to "
          f"{100 * scale.max():+.3f} % over the band, {100 * scale[mid]:+.3f} % at "
          f"{fb[mid] / 1e9:.2f} GHz")
    print(f"note: worst S11 in state {st11} at {fb[fi11] / 1e9:.2f} GHz, worst S22 in state {st22} "
          f"at {fb[fi22] / 1e9:.2f} GHz; least step {steps.min():.4f} dB from state "
          f"{np.unravel_index(np.argmin(steps), steps.shape)[0]}")
    bits = ", ".join(f"bit {x} {att[1 << x, mid]:.4f} dB {dphi[(1 << x) - 1, mid]:+.2f} deg"
                     for x in range(4))
    print(f"note: at {fb[mid] / 1e9:.2f} GHz {bits}; state 15 {att[15, mid]:.4f} dB, "
          f"its phase {dphi[14, mid]:+.3f} deg")
    return 0


if __name__ == "__main__":
    where = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not where:
        fail("no run folder (SIGNOFF_DIR or the first argument)")
    sys.exit(main(Path(where)))
