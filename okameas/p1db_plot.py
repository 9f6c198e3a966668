from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

from .p1db import MeasurementError, p1db
from .p1db_run import STATES, VGW_BOUNDS, measure_plot
from .rawfile import RawFileError, read_raw
from .transient_post import PostError

VGW_LONG_TERM_V = VGW_BOUNDS[0][0]


def bound_crossing(levels, vgw, bound: float = VGW_LONG_TERM_V) -> float | None:
    """Input level where the most negative gate-to-well voltage first reaches bound,
    linear between the two levels around it; None if no level reaches it."""
    levels, vgw = np.asarray(levels, float), np.asarray(vgw, float)
    order = np.argsort(levels)
    levels, vgw = levels[order], vgw[order]
    below = np.flatnonzero(vgw <= bound)
    if below.size == 0:
        return None
    k = int(below[0])
    if k == 0:
        return float(levels[0])
    return float(np.interp(bound, [vgw[k], vgw[k - 1]], [levels[k], levels[k - 1]]))


def sweep(run_dir) -> dict[int, dict]:
    raw = Path(run_dir) / "p1db.raw"
    if not raw.is_file():
        raise RawFileError(f"{raw} not found")
    plots = read_raw(raw)
    if not plots:
        raise RawFileError(f"{raw} holds no plot")
    runs = [measure_plot(plot, index) for index, plot in enumerate(plots, 1)]
    out = {}
    for state in STATES:
        mine = sorted((r for r in runs if r.state == state), key=lambda r: r.level_dbm)
        if len(mine) < 2:
            raise MeasurementError(f"state {state}: {len(mine)} level(s) in {raw}")
        levels = np.array([r.level_dbm for r in mine])
        gains = np.array([r.gain_db for r in mine])
        vgw = np.array([r.vgw_min_v for r in mine])
        result = p1db(levels, gains, [r.change_db for r in mine])
        out[state] = {"levels": levels, "gains": gains, "vgw": vgw, "result": result,
                      "bound_dbm": bound_crossing(levels, vgw)}
    return out


def make_plot(data: dict[int, dict], path, label: str = "") -> Path:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from .plots import SIZE_IN, _save

    fig, (left, right) = plt.subplots(1, 2, figsize=SIZE_IN)
    for (state, d), color in zip(sorted(data.items()), ("tab:blue", "tab:orange")):
        r = d["result"]
        pin = d["levels"]
        left.plot(pin, pin + d["gains"], "-o", ms=3, color=color, label=f"state {state}")
        left.plot(pin, pin + r.small_signal_gain_db, ":", lw=0.8, color=color)
        right.plot(pin, d["gains"] - r.small_signal_gain_db, "-o", ms=3, color=color,
                   label=f"state {state}: P1dB {r.p1db_dbm:+.1f} dBm")
        for axes in (left, right):
            axes.axvline(r.p1db_dbm, color=color, lw=0.8, ls="--")
        if d["bound_dbm"] is not None:
            right.axvline(d["bound_dbm"], color=color, lw=0.8, ls="-.",
                          label=f"state {state}: varactor bound {d['bound_dbm']:+.1f} dBm")
    left.set_xlabel("available input power (dBm)")
    left.set_ylabel("output power into 50 ohm (dBm)")
    left.set_title("output power (dotted: small-signal gain, dashed: P1dB)", fontsize=8)
    right.axhline(-1, color="r", lw=0.8)
    right.set_xlabel("available input power (dBm)")
    right.set_ylabel("gain less small-signal gain (dB)")
    right.set_title("gain compression (dash-dot: vgw reaches -2.071 V)", fontsize=8)
    for axes in (left, right):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    tag = f" ({label})" if label else ""
    fig.suptitle(f"okaphase compression at 2.45 GHz{tag}", fontsize=10)
    fig.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    _save(fig, path)
    return path


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="P1dB picture of a p1db run")
    ap.add_argument("run_dir")
    ap.add_argument("out_png")
    ap.add_argument("--label", default="")
    args = ap.parse_args(argv)
    try:
        data = sweep(args.run_dir)
        print(make_plot(data, args.out_png, args.label))
        for state, d in sorted(data.items()):
            bound = "not reached" if d["bound_dbm"] is None else f"{d['bound_dbm']:+.2f} dBm"
            print(f"state {state}: P1dB {d['result'].p1db_dbm:+.2f} dBm, small-signal gain "
                  f"{d['result'].small_signal_gain_db:+.3f} dB, varactor long-term bound {bound}")
    except (PostError, MeasurementError, RawFileError, ValueError, OSError) as exc:
        print(f"okameas.p1db_plot: error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
