import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from okameas.ngspice import NgspiceError, run_all  # noqa: E402

DECK = ROOT / "benches" / "p1db.sp"
POST = ROOT / "benches" / "p1db_post.py"
STATE_LOOP = "foreach st 0 31"
STATES = (0, 31)
MINUTES = 40            # time-out of one state's run; state 0 alone takes about 12 minutes at tt


class DeckError(RuntimeError):
    pass


def write_deck(folder: Path, header: Path, netlist: Path, state: int) -> Path:
    """benches/p1db.sp for one state, with signoff's header and cells and the project's own includes."""
    folder.mkdir(exist_ok=True)
    lines = DECK.read_text().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    loops = 0
    for line in lines[1:]:
        match = re.match(r"(?i)\.include\s+(\S+)\s*$", line)
        target = match[1].strip("\"'") if match else ""
        if target and not target.startswith("/"):
            line = f".include {ROOT / target}"
        if line.strip() == STATE_LOOP:
            line, loops = line.replace(STATE_LOOP, f"foreach st {state}"), loops + 1
        out.append(line)
    if loops != 1:
        raise DeckError(f"{DECK}: {loops} lines '{STATE_LOOP}', 1 expected")
    deck = folder / "p1db.sp"
    deck.write_text("\n".join(out) + "\n")
    (folder / "p1db.raw").unlink(missing_ok=True)
    return deck


def main() -> int:
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])

    # The two states run side by side, one thread each, so that the longest run of the sign-off is one
    # state's levels and not both.
    decks = [write_deck(run_dir / f"state_{state}", header, netlist, state) for state in STATES]
    run_all(decks, MINUTES)

    # ngspice appends plots to an ascii raw file, so the two files joined are one run's file
    raw = run_dir / "p1db.raw"
    raw.write_text("".join((deck.parent / "p1db.raw").read_text() for deck in decks))
    post = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=os.environ | {"SIGNOFF_DIR": str(run_dir)},
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    sys.stdout.write(post.stdout)
    sys.stderr.write(post.stderr)
    return post.returncode


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DeckError, NgspiceError, KeyError, OSError) as exc:
        print(f"p1db: failed: {exc}", file=sys.stderr)
        sys.exit(1)
