import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from okameas.ngspice import NgspiceError, join_raws, run_all, run_post, write_deck  # noqa: E402

DECK = ROOT / "benches" / "p1db.sp"
POST = ROOT / "benches" / "p1db_post.py"
STATE_LOOP = "foreach st 0 31"
STATES = (0, 31)
MINUTES = 40            # time-out of one state's run; state 0 alone takes about 12 minutes at tt


def main() -> int:
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])

    # The two states run side by side, one thread each, so that the longest run of the sign-off is one
    # state's levels and not both.
    decks = [write_deck(DECK, run_dir / f"state_{state}", header, netlist, ROOT, STATE_LOOP, f"foreach st {state}",
                        "p1db.raw") for state in STATES]
    run_all(decks, MINUTES)
    join_raws(decks, "p1db.raw", run_dir / "p1db.raw")
    return run_post(POST, run_dir, ROOT)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NgspiceError, KeyError, OSError) as exc:
        print(f"p1db: failed: {exc}", file=sys.stderr)
        sys.exit(1)
