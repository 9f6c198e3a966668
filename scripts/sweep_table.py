#!/usr/bin/env python3
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path


def figures(post_log: Path) -> dict[str, str]:
    return dict(re.findall(r"(?m)^(\w+) = (\S+)\s*$", post_log.read_text()))


def table(run_folder: Path, bench: str, corners: list[str], names: list[str]) -> list[str]:
    """One row a corner of a signoff sim run folder, the named figures of the bench's post."""
    rows = [f"| corner | {' | '.join(names)} |", "|---" * (len(names) + 1) + "|"]
    missing = []
    for corner in corners:
        log = run_folder / "spec" / bench / corner / "post.log"
        found = figures(log) if log.is_file() else {}
        missing += [f"{corner}: {name}" for name in names if name not in found]
        rows.append(f"| {corner} | " + " | ".join(found.get(name, "missing") for name in names) + " |")
    if missing:
        raise LookupError("no figure for " + ", ".join(missing))
    return rows


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="sweep_table.py")
    parser.add_argument("run_folder", type=Path)
    parser.add_argument("bench")
    parser.add_argument("corners", help="comma-separated")
    parser.add_argument("names", help="comma-separated figure names")
    args = parser.parse_args(argv[1:])
    try:
        rows = table(args.run_folder, args.bench, args.corners.split(","), args.names.split(","))
    except (LookupError, OSError) as exc:
        print(f"sweep_table: {exc}", file=sys.stderr)
        return 1
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
