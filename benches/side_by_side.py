import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from okameas.ngspice import NgspiceError, side_by_side  # noqa: E402

# the line of benches/sparams.sp that says what it sweeps
SPARAMS_LINE = ".param sparams_eq = 0 sparams_sweep = 0 sparams_word = 0 sparams_srcstep = 0"

BENCHES = {
    # States 0 and 31 side by side, so that the longest run of the sign-off is one state's levels and
    # not both. State 0 alone takes about 12 minutes at tt.
    "p1db": dict(line="foreach st 0 31", runs={"state_0": "foreach st 0", "state_31": "foreach st 31"},
                 raw_name="p1db.raw", minutes=40),
    # One run a strobe, each from its own operating point: from reset into 31, and from 31 into 0, with
    # EQ low; and from 31 into 0 with EQ high, where the attenuator moves too, from E(31) to E(0), the
    # largest code (from reset into 31 it would move from 0 to E(31), the lossiest state's code, 0 in
    # the table). Each takes about 4 minutes at tt.
    "settle": dict(line=".param settle_to = 31 settle_eq = 0",
                   runs={"into_31": ".param settle_to = 31 settle_eq = 0",
                         "into_0": ".param settle_to = 0 settle_eq = 0",
                         "into_0_eq": ".param settle_to = 0 settle_eq = 1"},
                   raw_name="settle.raw", minutes=30),
    # The sparams deck with its sweep line changed: the 16 attenuation states at WORD = 0, and the 32
    # phase states with EQ high. One run each, about as long as a sparams run.
    "atten": dict(deck="sparams", line=SPARAMS_LINE,
                  runs={"att": ".param sparams_eq = 0 sparams_sweep = 1 sparams_word = 0 sparams_srcstep = 0"},
                  raw_name="sparams.raw", minutes=20),
    # At the ff process (SIGNOFF_PROCESS) the EQ run finds its operating points by source stepping
    # (design note 24).
    "sparams_eq": dict(deck="sparams", post="sparams", line=SPARAMS_LINE,
                       runs={"eq": ".param sparams_eq = 1 sparams_sweep = 0 sparams_word = 0 sparams_srcstep = 0"},
                       by_process={"ff": {"eq": ".param sparams_eq = 1 sparams_sweep = 0 sparams_word = 0 "
                                                "sparams_srcstep = 1"}},
                       raw_name="sparams.raw", minutes=30),
}


def main(argv: list[str]) -> int:
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: side_by_side.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    name = argv[1]
    bench = dict(BENCHES[name])
    deck, post = bench.pop("deck", name), bench.pop("post", name)
    by_process = bench.pop("by_process", {})
    bench["runs"] = by_process.get(os.environ.get("SIGNOFF_PROCESS", ""), bench["runs"])
    try:
        return side_by_side(ROOT / "benches" / f"{deck}.sp", ROOT / "benches" / f"{post}_post.py", ROOT, **bench)
    except (NgspiceError, KeyError, OSError) as exc:
        print(f"{name}: failed: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
