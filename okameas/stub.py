from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

from .bench import BenchError, load_run
from .gates import GateError, stub_length
from .rawfile import RawFileError
from .sparams import band_select, figures, stack_networks

COLUMNS = ("J", "stub (deg)", "worst S11 (dB)", "worst S22 (dB)", "rms phase error (deg)",
           "average IL (dB)", "rms gain error (dB)", "run folder")


def study_run(j: int, run_dir) -> dict:
    run_dir = Path(run_dir)
    raw = run_dir / "sparams.raw"
    if not raw.is_file():
        raise BenchError(f"J = {j}: {raw} not found")
    run = load_run(raw, j)
    if run.gate_failures:
        raise GateError(f"J = {j}: {len(run.gate_failures)} gate(s) differ from the rule at this J, "
                        f"first: {run.gate_failures[0]}")
    figs = figures(run.networks)
    freq, s = stack_networks(run.networks)
    idx = band_select(freq)
    with np.errstate(divide="ignore"):
        s11_db = 20 * np.log10(np.abs(s[:, idx, 0, 0]))
    return {"j": j, "run_dir": run_dir, "figures": figs, "freq_hz": freq[idx], "s11_db": s11_db}


def table_text(results) -> str:
    # J propagating cells span J + 1 sections
    rows = [COLUMNS]
    for r in results:
        f = r["figures"]
        rows.append((str(r["j"]), f"{22.5 * (r['j'] + 1):.1f}",
                     f"{f['s11_db']:.2f} (state {f['s11_state']}, {f['s11_freq_hz'] / 1e9:.2f} GHz)",
                     f"{f['s22_db']:.2f} (state {f['s22_state']}, {f['s22_freq_hz'] / 1e9:.2f} GHz)",
                     f"{f['phase_rms_deg']:.2f}", f"{f['il_avg_db']:.2f}", f"{f['gain_rms_db']:.2f}",
                     str(r["run_dir"])))
    lines = ["| " + " | ".join(row) + " |" for row in rows]
    lines.insert(1, "|" + "---|" * len(COLUMNS))
    return "\n".join(lines) + "\n"


def plot(results, path, label: str = "") -> Path:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from .plots import SIZE_IN, _save

    fig, (left, right) = plt.subplots(1, 2, figsize=SIZE_IN)
    for r, style in zip(results, ("-o", "-s", "-^", "-v")):
        ghz = r["freq_hz"] / 1e9
        left.plot(ghz, r["s11_db"].max(axis=0), style, ms=3, lw=1.0, label=f"J = {r['j']}")
        right.plot(np.arange(r["s11_db"].shape[0]), r["s11_db"].max(axis=1), style, ms=3, lw=0.8,
                   label=f"J = {r['j']}")
    for axes in (left, right):
        axes.axhline(-10, color="r", lw=0.8, label="limit -10 dB")
        axes.set_ylabel("S11 (dB)")
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    left.set_xlabel("frequency (GHz)")
    left.set_title("worst state at each frequency", fontsize=9)
    right.set_xlabel("state")
    right.set_title("worst over 2.40 to 2.50 GHz, each state", fontsize=9)
    right.set_xticks(range(0, 32, 4))
    tag = f" ({label})" if label else ""
    fig.suptitle(f"okaphase S11 against the stub length J{tag}", fontsize=10)
    fig.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    _save(fig, path)
    return path


def _pair(text: str) -> tuple[int, str]:
    j, sep, run_dir = text.partition("=")
    if not sep or not run_dir:
        raise argparse.ArgumentTypeError(f"expected J=RUN_DIR, got {text!r}")
    try:
        return stub_length(j), run_dir
    except GateError as exc:
        raise argparse.ArgumentTypeError(str(exc)) from None


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="table and S11 picture of the stub-length study")
    ap.add_argument("runs", nargs="+", type=_pair, metavar="J=RUN_DIR")
    ap.add_argument("--out", required=True, help="table file (Markdown)")
    ap.add_argument("--png", help="picture of S11 against frequency and state")
    ap.add_argument("--label", default="sparams bench, tt, extracted switch array")
    args = ap.parse_args(argv)
    try:
        results = [study_run(j, run_dir) for j, run_dir in sorted(args.runs)]
        text = table_text(results)
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        print(text, end="")
        if args.png:
            print(plot(results, args.png, args.label))
    except (RawFileError, BenchError, GateError, ValueError, OSError) as exc:
        print(f"okameas.stub: error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
