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
# the attenuation states of a run that sweeps ATT at WORD = 0 (the sparams deck with sparams_sweep = 1)
ATT_PREFIX = "okaphase_att_"


class RunFolderError(ValueError):
    """The run folder does not say how the run was made."""


# Drawn cells simulated as their schematics with their extracted wiring written beside them, by the
# subcircuit that carries the wiring (spice/trombone.spice, spice/lmatch.spice)
WIRED_BY = {"line_node": "trombone_node_load", "line_node_half": "trombone_node_half_load",
            "lmatch_cap": "lmatch_cap_load"}


@dataclass(frozen=True)
class Provenance:
    bench: str
    corner: str
    conditions: str           # as signoff writes it, e.g. "tt, 1.8 V, 27 C"
    extracted: tuple[str, ...]
    wired: tuple[str, ...]
    run_dir: str
    command: str = ""

    def netlist(self) -> str:
        parts = []
        if self.extracted:
            its = "its" if len(self.extracted) == 1 else "their"
            parts.append(f"{' and '.join(self.extracted)} as {its} C-only extraction")
        if len(self.wired) == 1:
            parts.append(f"{self.wired[0]} as its schematic with its extracted wiring beside it")
        elif self.wired:
            parts.append(f"{' and '.join(self.wired)} as their schematics with their extracted wiring "
                         f"beside them")
        parts.append("every other block as its schematic" if parts else "every block as its schematic")
        return "; ".join(parts)

    def comment_lines(self, word: int, j: int, freq_hz, att: int | None = None) -> list[str]:
        if att is None:
            state = (f" okaphase, state {word} (WORD = {word}, ATT = 0, EQ = 0), nominal phase {word * 11.25:.2f} deg "
                     f"at 2.45 GHz against state 0")
        else:
            state = (f" okaphase, attenuation state {att} (ATT = {att}, WORD = {word}, EQ = 0), nominal attenuation "
                     f"{att * 0.5:.1f} dB against ATT = 0")
        return [
            state,
            " Generated file: do not edit. Made by okameas.touchstone (make s2p) from the raw file",
            f" of the {self.bench} bench, through okameas.bench.load_run and okameas.sparams.two_port.",
            f" Corner: {self.corner} ({self.conditions}), {freq_hz[0] / 1e9:.3f} to {freq_hz[-1] / 1e9:.3f} GHz "
            f"in {len(freq_hz)} points.",
            f" Run: {self.command or 'not recorded'}",
            f" Run folder: {self.run_dir}",
            f" Netlist: {self.netlist()}.",
            f" Gates checked against the configuration rule (J = {j}) in every state.",
            " Ports: 1 = RF1, 2 = RF2, both 50 ohm.",
        ]


def provenance(run_dir, command: str = "") -> Provenance:
    run_dir = Path(run_dir)
    deck, cells = run_dir / "run.sp", run_dir / "cells.spice"
    for path in (deck, cells):
        if not path.is_file():
            raise RunFolderError(f"{path} not found: not a run folder that signoff left")
    deck_text = deck.read_text(errors="replace")
    first = deck_text.splitlines()[:1]
    match = re.match(r"\*\s*run at\s+(.+)$", first[0].strip()) if first else None
    if not match:
        raise RunFolderError(f"{deck}: first line is not signoff's '* run at CORNER, VDD, TEMP'")
    conditions = match.group(1).strip()
    # signoff heads each cell with "* NAME"; an extracted one with "* NAME, extracted by ..." above it
    extracted, listed = [], set()
    for line in cells.read_text(errors="replace").splitlines():
        cell = re.match(r"\*\s*(\S+), extracted by\b", line)
        if cell and cell.group(1) not in extracted:
            extracted.append(cell.group(1))
        cell = re.match(r"\*\s*(\w+)\s*$", line)
        if cell:
            listed.add(cell.group(1))
    wired = tuple(cell for cell, load in WIRED_BY.items()
                  if cell in listed and re.search(rf"(?im)^\.subckt\s+{load}\s", deck_text))
    return Provenance(bench=run_dir.parent.name, corner=run_dir.name, conditions=conditions,
                      extracted=tuple(extracted), wired=wired, run_dir=str(run_dir), command=command)


def write_states(run_dir, out_dir, j: int = J_DEFAULT, command: str = "", sweep: str = "word") -> list[Path]:
    """One Touchstone file a state of a sparams run: the phase states (sweep = "word"), or the attenuation
    states of a run over ATT (sweep = "att"), each checked against the gate rule first."""
    run_dir, out_dir = Path(run_dir), Path(out_dir)
    if not run_dir.is_dir():
        raise RunFolderError(f"run folder {run_dir} not found")
    raw = run_dir / "sparams.raw"
    if not raw.is_file():
        raise RunFolderError(f"{raw} not found")
    origin = provenance(run_dir, command)
    run = load_run(raw, j, sweep=sweep)
    prefix = PREFIX if sweep == "word" else ATT_PREFIX
    if run.gate_failures:
        raise GateError(f"{len(run.gate_failures)} gate(s) differ from the configuration rule, first: "
                        f"{run.gate_failures[0]}")

    # Written in a scratch folder and then moved, so that a failed write leaves OUT_DIR as it was
    out_dir.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix=".s2p_", dir=out_dir))
    try:
        for state, network in enumerate(run.networks):
            att = None if sweep == "word" else run.att[state]
            network.comments = "\n".join(origin.comment_lines(run.word[state], j, run.freq_hz, att))
            network.write_touchstone(filename=f"{prefix}{state:02d}", dir=str(scratch),
                                     skrf_comment=True, form="ri")
        written = []
        for path in sorted(scratch.glob(f"{prefix}*.s2p")):
            target = out_dir / path.name
            os.replace(path, target)
            written.append(target)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    return written


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Touchstone files of the states of a sparams run")
    ap.add_argument("run_dir")
    ap.add_argument("out_dir")
    ap.add_argument("--sweep", choices=("word", "att"), default="word",
                    help="the run's states: the 32 phase states, or the 16 attenuation states at WORD = 0")
    ap.add_argument("--j", type=int, default=J_DEFAULT, help="stub length of the run's decoder")
    ap.add_argument("--command", default="", help="the signoff command that made the run")
    args = ap.parse_args(argv)
    try:
        written = write_states(args.run_dir, args.out_dir, args.j, args.command, args.sweep)
    except (RunFolderError, RawFileError, BenchError, GateError, ValueError, OSError) as exc:
        print(f"okameas.touchstone: error: {exc}", file=sys.stderr)
        return 2
    print(f"okameas.touchstone: wrote {len(written)} files, {written[0]} to {written[-1].name}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
