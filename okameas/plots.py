from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .bench import BenchError, load_run  # noqa: E402
from .gates import GateError  # noqa: E402
from .rawfile import RawFileError  # noqa: E402
from .sparams import band_select, figures, phase_stats, stack_networks, STEP_DEG, F0  # noqa: E402

SIZE_IN, DPI = (8.0, 5.0), 100


def _save(fig, path: Path) -> None:
    """Write a palette PNG (128 colours) to keep each plot well under 100 kB."""
    from PIL import Image  # installed with matplotlib

    fig.set_dpi(DPI)
    fig.canvas.draw()
    rgba = np.asarray(fig.canvas.buffer_rgba())
    plt.close(fig)
    img = Image.fromarray(rgba[:, :, :3]).quantize(colors=128, method=Image.Quantize.MEDIANCUT)
    img.save(path, optimize=True)


def make_plots(run_dir, out_dir, label: str = "") -> list[Path]:
    run = load_run(Path(run_dir) / "sparams.raw")
    if run.gate_failures:
        raise GateError("gate check failed, no plot made:\n  " + "\n  ".join(run.gate_failures))
    figs = figures(run.networks)
    f_all, s = stack_networks(run.networks)
    idx = band_select(f_all)
    f, s = f_all[idx], s[:, idx]
    s21 = s[:, :, 1, 0]
    st = phase_stats(s21, f)
    ghz = f / 1e9
    n = s21.shape[0]
    colors = plt.cm.viridis(np.linspace(0, 1, n))
    tag = f" ({label})" if label else ""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)

    # Phase.
    rel = np.mod(-np.angle(s21 / s21[0], deg=True), 360.0)
    rel[0] = 0.0
    fig, (a1, a2) = plt.subplots(1, 2, figsize=SIZE_IN)
    for w in range(n):
        a1.plot(ghz, rel[w], color=colors[w], lw=0.9)
    a1.set_xlabel("frequency (GHz)")
    a1.set_ylabel("phase relative to state 0 (deg)")
    a1.set_ylim(-5, 365)
    a1.set_yticks(range(0, 361, 45))
    a1.set_title("insertion phase, states 0 (purple) to 31 (yellow)", fontsize=9)
    a1.grid(alpha=0.3)
    w = np.arange(n)
    for k, mk in ((0, "v"), (len(f) // 2, "o"), (len(f) - 1, "^")):
        a2.plot(w, st["dev"][:, k], marker=mk, ms=3, lw=0.8, label=f"{ghz[k]:.3f} GHz")
    a2.axhline(0, color="k", lw=0.5)
    a2.set_xlabel("state")
    a2.set_ylabel("phase error about the mean (deg)")
    a2.set_title(f"rms {figs['phase_rms_deg']:.2f} deg (worst), ramp "
                 f"{figs['phase_ramp_pct']:+.2f} %", fontsize=9)
    a2.legend(fontsize=7)
    a2.grid(alpha=0.3)
    fig.suptitle(f"okaphase phase vs ideal {STEP_DEG} deg x f / {F0 / 1e9:.2f} GHz{tag}", fontsize=10)
    fig.tight_layout()
    p_phase = out_dir / "sparams_phase.png"
    _save(fig, p_phase)

    # Loss and match.
    g = 20 * np.log10(np.abs(s21))
    r11 = 20 * np.log10(np.maximum(np.abs(s[:, :, 0, 0]), 1e-15)).max(axis=0)
    r22 = 20 * np.log10(np.maximum(np.abs(s[:, :, 1, 1]), 1e-15)).max(axis=0)
    fig, (b1, b2) = plt.subplots(1, 2, figsize=SIZE_IN)
    for k in range(n):
        b1.plot(ghz, g[k], color=colors[k], lw=0.9)
    b1.set_xlabel("frequency (GHz)")
    b1.set_ylabel("|S21| (dB)")
    b1.set_title(f"|S21|, states 0 (purple) to 31 (yellow)\naverage IL {figs['il_avg_db']:.2f} dB, "
                 f"rms gain error {figs['gain_rms_db']:.2f} dB", fontsize=8)
    b1.grid(alpha=0.3)
    b2.plot(ghz, r11, label="S11, worst state")
    b2.plot(ghz, r22, "--", label="S22, worst state")
    b2.axhline(-10, color="r", lw=0.8, label="limit -10 dB")
    b2.set_xlabel("frequency (GHz)")
    b2.set_ylabel("dB")
    b2.set_title(f"worst S11 {figs['s11_db']:.1f} dB (state {figs['s11_state']}), "
                 f"S22 {figs['s22_db']:.1f} dB (state {figs['s22_state']})", fontsize=8)
    b2.legend(fontsize=7)
    b2.grid(alpha=0.3)
    fig.suptitle(f"okaphase insertion loss and match{tag}", fontsize=10)
    fig.tight_layout()
    p_il = out_dir / "sparams_il.png"
    _save(fig, p_il)
    return [p_phase, p_il]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="PNG plots of a sparams run")
    ap.add_argument("run_dir")
    ap.add_argument("out_dir")
    ap.add_argument("--label", default="", help='what made the run, e.g. "sparams, tt, schematic"')
    args = ap.parse_args(argv)
    try:
        for p in make_plots(args.run_dir, args.out_dir, args.label):
            print(p)
    except (RawFileError, BenchError, GateError, ValueError, OSError) as exc:
        print(f"okameas.plots: error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
