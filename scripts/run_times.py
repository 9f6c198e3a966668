#!/usr/bin/env python3
from __future__ import annotations

import sys
from collections import defaultdict
from pathlib import Path


def tool_seconds(log: Path) -> float:
    """Elapsed time of one tool run: signoff writes LOG.cmd just before it starts the tool, and the
    tool writes LOG until it ends."""
    cmd = log.with_name(log.name + ".cmd")
    return log.stat().st_mtime - cmd.stat().st_mtime


def group(path: Path) -> str:
    """spec/BENCH/RUN/x.log counts under spec BENCH; any other folder under its first two parts."""
    parts = path.parts
    return " ".join(parts[:2]) if len(parts) > 2 else parts[0]


def times(run_folder: Path) -> dict[str, tuple[int, float]]:
    totals: dict[str, list] = defaultdict(lambda: [0, 0.0])
    for cmd in sorted(run_folder.rglob("*.log.cmd")):
        log = cmd.with_name(cmd.name[: -len(".cmd")])
        if not log.is_file():
            raise FileNotFoundError(f"{log} is missing beside its .cmd")
        entry = totals[group(cmd.relative_to(run_folder))]
        entry[0] += 1
        entry[1] += max(0.0, tool_seconds(log))
    return {key: (n, seconds) for key, (n, seconds) in totals.items()}


def main(argv: list[str]) -> int:
    if len(argv) < 2:
        print("usage: run_times.py SIGNOFF_RUN_FOLDER ...", file=sys.stderr)
        return 2
    for folder in map(Path, argv[1:]):
        if not folder.is_dir():
            print(f"run_times: {folder} is not a folder", file=sys.stderr)
            return 1
        try:
            rows = times(folder)
        except (OSError, FileNotFoundError) as exc:
            print(f"run_times: {exc}", file=sys.stderr)
            return 1
        if not rows:
            print(f"run_times: {folder} holds no tool run", file=sys.stderr)
            return 1
        print(f"{folder}: tool runs, summed elapsed seconds (one thread each)")
        for key, (n, seconds) in sorted(rows.items(), key=lambda item: -item[1][1]):
            print(f"  {key:<32} {n:4d} runs {seconds:9.0f} s")
        print(f"  {'total':<32} {sum(n for n, _ in rows.values()):4d} runs "
              f"{sum(s for _, s in rows.values()):9.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
