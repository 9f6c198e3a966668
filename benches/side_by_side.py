import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from okameas.ngspice import NgspiceError, side_by_side  # noqa: E402

BENCHES = {
    # States 0 and 31 side by side, so that the longest run of the sign-off is one state's levels and
    # not both. State 0 alone takes about 12 minutes at tt.
    "p1db": dict(line="foreach st 0 31", runs={"state_0": "foreach st 0", "state_31": "foreach st 31"},
                 raw_name="p1db.raw", minutes=40),
    # One run a strobe, each from its own operating point: from reset into 31, and from 31 into 0.
    # Each takes about 4 minutes at tt.
    "settle": dict(line=".param settle_to = 31",
                   runs={"into_31": ".param settle_to = 31", "into_0": ".param settle_to = 0"},
                   raw_name="settle.raw", minutes=30),
}


def main(argv: list[str]) -> int:
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: side_by_side.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    name = argv[1]
    try:
        return side_by_side(ROOT / "benches" / f"{name}.sp", ROOT / "benches" / f"{name}_post.py", ROOT,
                            **BENCHES[name])
    except (NgspiceError, KeyError, OSError) as exc:
        print(f"{name}: failed: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
