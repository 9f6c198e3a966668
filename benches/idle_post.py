"""Post script of the idle bench: is the macro in the state it was strobed to?

    SIGNOFF_DIR=RUN_DIR python3 benches/idle_post.py      (or: ... idle_post.py RUN_DIR/idle.raw)

Reads idle.raw (one transient plot: word, vdd and the 32 gate-driver outputs) and compares each gate,
at the last time point, with the rail the configuration rule gives for the strobed word (risk R2).
It prints one note when every gate agrees; otherwise every differing gate on stderr and exit status 1,
which voids the run: the deck prints idd_ua, and a current taken in the wrong state is no figure.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from okameas.transient_post import PostError, gates_at, run, vector  # noqa: E402


def analyse(plots) -> list[str]:
    if len(plots) != 1:
        raise PostError(f"expected one transient plot, found {len(plots)}")
    return [gates_at(plots[0], int(round(vector(plots[0], "word")[-1])))]


def main(argv: list[str]) -> int:
    return run("idle_post", "idle.raw", analyse, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
