import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from okameas.ngspice import NgspiceError, join_raws, run_all, run_post, write_deck  # noqa: E402

DECK = ROOT / "benches" / "settle.sp"
POST = ROOT / "benches" / "settle_post.py"
TARGET = ".param settle_to = 31"
STATES = (31, 0)        # strobed into: from reset into 31, and from 31 into 0
MINUTES = 30            # time-out of one run; each takes about 4 minutes at tt


def main() -> int:
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])

    # The two strobes run side by side, one thread each, each from its own operating point.
    decks = [write_deck(DECK, run_dir / f"into_{state}", header, netlist, ROOT, TARGET, f".param settle_to = {state}",
                        "settle.raw") for state in STATES]
    run_all(decks, MINUTES)
    join_raws(decks, "settle.raw", run_dir / "settle.raw")
    return run_post(POST, run_dir, ROOT)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NgspiceError, KeyError, OSError) as exc:
        print(f"settle: failed: {exc}", file=sys.stderr)
        sys.exit(1)
