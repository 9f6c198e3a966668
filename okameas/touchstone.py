from __future__ import annotations

import argparse
import os
import re
import shutil
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .bench import BenchError, load_run
from .gates import J_DEFAULT, GateError
from .rawfile import RawFileError

PREFIX = "okaphase_state_"


class RunFolderError(ValueError):
    """The run folder does not say how the run was made."""


@dataclass(frozen=True)
class Provenance:
    bench: str
    corner: str
    conditions: str           # as signoff writes it, e.g. "tt, 1.8 V, 27 C"
    extracted: tuple[str, ...]
    run_dir: str

    def comment_lines(self, word: int, j: int) -> list[str]:
        netlist = (", ".join(self.extracted) + " extracted (C-only), the other blocks schematic"
                   if self.extracted else "schematic (no block extracted)")
        return [
            f" okaphase, state {word} (WORD = {word}), nominal phase {word * 11.25:.2f} deg at 2.45 GHz against state 0",
            " Generated file: do not edit. Made by okameas.touchstone (make s2p) from the raw file",
            f" of the {self.bench} bench, through okameas.bench.load_run and okameas.sparams.two_port.",
            f" Corner: {self.corner} ({self.conditions}). Netlist: {netlist}.",
            f" Run folder: {self.run_dir}",
            f" Gates checked against the configuration rule (J = {j}) in every state.",
            " Ports: 1 = RF1, 2 = RF2, both 50 ohm.",
        ]


def provenance(run_dir) -> Provenance:
    run_dir = Path(run_dir)
    deck, cells = run_dir / "run.sp", run_dir / "cells.spice"
    for path in (deck, cells):
        if not path.is_file():
            raise RunFolderError(f"{path} not found: not a run folder that signoff left")
    first = deck.read_text(errors="replace").splitlines()[:1]
    match = re.match(r"\*\s*run at\s+(.+)$", first[0].strip()) if first else None
    if not match:
        raise RunFolderError(f"{deck}: first line is not signoff's '* run at CORNER, VDD, TEMP'")
    conditions = match.group(1).strip()
    extracted = []
    for line in cells.read_text(errors="replace").splitlines():
        if not line.startswith("*"):
            break
        cell = re.match(r"\*\s*(\S+), extracted\b", line)
        if cell:
            extracted.append(cell.group(1))
    return Provenance(bench=run_dir.parent.name, corner=run_dir.name, conditions=conditions,
                      extracted=tuple(extracted), run_dir=str(run_dir))


def write_states(run_dir, out_dir, j: int = J_DEFAULT) -> list[Path]:
    run_dir, out_dir = Path(run_dir), Path(out_dir)
    if not run_dir.is_dir():
        raise RunFolderError(f"run folder {run_dir} not found")
    raw = run_dir / "sparams.raw"
    if not raw.is_file():
        raise RunFolderError(f"{raw} not found")
    origin = provenance(run_dir)
    run = load_run(raw, j)
    if run.gate_failures:
        raise GateError(f"{len(run.gate_failures)} gate(s) differ from the configuration rule, first: "
                        f"{run.gate_failures[0]}")

    # Written in a scratch folder and then moved, so that a failed write leaves OUT_DIR as it was
    out_dir.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix=".s2p_", dir=out_dir))
    try:
        for word, network in enumerate(run.networks):
            network.comments = "\n".join(origin.comment_lines(word, j))
            network.write_touchstone(filename=f"{PREFIX}{word:02d}", dir=str(scratch),
                                     skrf_comment=True, form="ri")
        written = []
        for path in sorted(scratch.glob(f"{PREFIX}*.s2p")):
            target = out_dir / path.name
            os.replace(path, target)
            written.append(target)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    return written


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Touchstone files of the 32 states of a sparams run")
    ap.add_argument("run_dir")
    ap.add_argument("out_dir")
    ap.add_argument("--j", type=int, default=J_DEFAULT, help="stub length of the run's decoder")
    args = ap.parse_args(argv)
    try:
        written = write_states(args.run_dir, args.out_dir, args.j)
    except (RunFolderError, RawFileError, BenchError, GateError, ValueError, OSError) as exc:
        print(f"okameas.touchstone: error: {exc}", file=sys.stderr)
        return 2
    print(f"okameas.touchstone: wrote {len(written)} files, {written[0]} to {written[-1].name}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
