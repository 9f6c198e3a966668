from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

__all__ = ["NgspiceError", "log_errors", "start", "finish", "run_all", "write_deck", "join_raws", "run_post",
           "side_by_side"]

# Lines of an ngspice log that void its results.
_LOG_ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
                        r"no such command|unable to open|too (few|many) parameters|undefined parameter|"
                        r"transient op finished|can't find|could not find", re.I)


class NgspiceError(RuntimeError):
    """An ngspice run of a command bench failed, timed out or logged an error."""


def log_errors(text: str) -> list[str]:
    """The lines of an ngspice log that make its results worthless."""
    return [line.strip()[:200] for line in text.splitlines() if _LOG_ERROR.search(line)]


def start(deck: Path) -> subprocess.Popen:
    """ngspice in batch mode on the deck, in its folder, logging to DECK.log."""
    with open(deck.with_suffix(".log"), "w") as stream:
        return subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdin=subprocess.DEVNULL,
                                stdout=stream, stderr=subprocess.STDOUT)


def finish(deck: Path, process: subprocess.Popen, minutes: float) -> None:
    log = deck.with_suffix(".log")
    try:
        code = process.wait(timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        process.kill()
        raise NgspiceError(f"{deck}: ngspice had not finished after {minutes} minutes") from None
    if code != 0:
        raise NgspiceError(f"{deck}: ngspice exited with {code}; see {log}")
    bad = log_errors(log.read_text(errors="replace"))
    if bad:
        raise NgspiceError(f"{deck}: {bad[0]}; see {log}")


def run_all(decks: list[Path], minutes: float) -> None:
    """The decks side by side, one ngspice thread each; the first failure stops the rest."""
    processes = [start(deck) for deck in decks]
    try:
        for deck, process in zip(decks, processes):
            finish(deck, process, minutes)
    finally:
        for process in processes:
            if process.poll() is None:
                process.kill()


def write_deck(template: Path, folder: Path, header: Path, netlist: Path, root: Path,
               line: str | None = None, replacement: str = "", raw_name: str | None = None) -> Path:
    """A project deck as one run of a command bench.

    signoff's header and cells follow the title line, the project's own includes are made absolute
    from root, and, when `line` is given, the one line that equals it becomes `replacement`. A raw
    file named raw_name left in folder by an earlier run is removed."""
    folder.mkdir(exist_ok=True)
    lines = template.read_text().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    found = 0
    for text in lines[1:]:
        match = re.match(r"(?i)\.include\s+(\S+)\s*$", text)
        target = match[1].strip("\"'") if match else ""
        if target and not target.startswith("/"):
            text = f".include {root / target}"
        if line is not None and text.strip() == line:
            text, found = replacement, found + 1
        out.append(text)
    if line is not None and found != 1:
        raise NgspiceError(f"{template}: {found} lines '{line}', 1 expected")
    deck = folder / template.name
    deck.write_text("\n".join(out) + "\n")
    if raw_name:
        (folder / raw_name).unlink(missing_ok=True)
    return deck


def join_raws(decks: list[Path], raw_name: str, out: Path) -> None:
    """The runs' ascii raw files as one: ngspice appends plots to such a file in the same way."""
    out.write_text("".join((deck.parent / raw_name).read_text() for deck in decks))


def run_post(post: Path, run_dir: Path, root: Path) -> int:
    """A bench's post on the joined raw file in run_dir: its output passed on, its exit status returned."""
    done = subprocess.run([sys.executable, str(post)], cwd=root, env=os.environ | {"SIGNOFF_DIR": str(run_dir)},
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    return done.returncode


def side_by_side(deck: Path, post: Path, root: Path, line: str, runs: dict[str, str], raw_name: str,
                 minutes: float) -> int:
    """A command bench: one project deck as several runs side by side, one thread each, then its post.

    runs maps each run's folder under $SIGNOFF_DIR to the text that replaces `line` in its deck. The
    runs' raw files are joined in that order, and the post's exit status is returned."""
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    decks = [write_deck(deck, run_dir / folder, header, netlist, root, line, replacement, raw_name)
             for folder, replacement in runs.items()]
    run_all(decks, minutes)
    join_raws(decks, raw_name, run_dir / raw_name)
    return run_post(post, run_dir, root)
