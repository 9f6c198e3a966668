#!/usr/bin/env python3
from __future__ import annotations

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from okameas.bench import BenchError, load_run  # noqa: E402
from okameas.sparams import stack_networks  # noqa: E402
from okameas.supply import phase_change  # noqa: E402


def s21(run_folder: Path, corner: str):
    run = load_run(run_folder / "spec" / "sparams" / corner / "sparams.raw")
    if run.gate_failures:
        raise BenchError(f"{corner}: {len(run.gate_failures)} gate(s) off their rails, no figure")
    freq, s = stack_networks(run.networks)
    return freq, s[:, :, 1, 0], run.vdd[0]


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="supply_table.py")
    parser.add_argument("run_folder", type=Path)
    parser.add_argument("pairs", nargs="+", help="TO:FROM corner pairs, e.g. tt_1v98:tt")
    args = parser.parse_args(argv[1:])
    rows = ["| supply step | worst state | largest change | common change | rms over the states | rms less the common change |",
            "|---|---|---|---|---|---|"]
    try:
        for pair in args.pairs:
            to, _, start = pair.partition(":")
            if not to or not start:
                raise ValueError(f"'{pair}' is not TO:FROM")
            freq, a, vdd_to = s21(args.run_folder, to)
            freq_b, b, vdd_from = s21(args.run_folder, start)
            if freq.shape != freq_b.shape or (freq != freq_b).any():
                raise ValueError(f"{to} and {start} have different frequency grids")
            c = phase_change(a, b, freq)
            rows.append(f"| {vdd_from:.2f} to {vdd_to:.2f} V | {c.worst_state} | {c.worst_deg:.3f} deg "
                        f"({c.worst_freq_hz / 1e9:.2f} GHz) | {c.common_deg:+.3f} deg | {c.rms_deg:.3f} deg | "
                        f"{c.rms_about_mean_deg:.3f} deg |")
    except (BenchError, ValueError, OSError) as exc:
        print(f"supply_table: error: {exc}", file=sys.stderr)
        return 1
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
