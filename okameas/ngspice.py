from __future__ import annotations

import re
import subprocess
from pathlib import Path

__all__ = ["NgspiceError", "log_errors", "start", "finish", "run_all"]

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
