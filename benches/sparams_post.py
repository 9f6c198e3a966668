"""Post script of the sparams bench.

    SIGNOFF_DIR=RUN_DIR python3 benches/sparams_post.py      (or: ... sparams_post.py RUN_DIR)

Reads RUN_DIR/sparams.raw (for each state 0..31: an operating point with word, vdd
and the 32 gate voltages; an AC plot with port 1 driven; one with port 2 driven),
checks the run and every gate against the configuration rule, and prints the
figures as `name = number`, then notes naming the picks. Writes state_WW.s2p per
state and phase_error.csv (e_w in deg, per frequency) into RUN_DIR.

Prints gate_failures = N first, the figure of the row sparams_gates. When a gate
differs from the rule it prints every differing gate and that count, and no RF
figure (so every RF row of the run goes unmeasured and the gate row fails), with
exit status 0. Exit status 2 on any other error (message on stderr, no figure).
The work is in okameas.
"""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from okameas.post import main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)))
