"""Post script of the idle bench: is the macro in the state it was strobed to?

    SIGNOFF_DIR=RUN_DIR python3 benches/idle_post.py      (or: ... idle_post.py RUN_DIR)

Reads RUN_DIR/idle.raw (one transient plot: word, vdd and the 32 gate-driver outputs) and compares
each gate, at the last time point, with the rail the configuration rule gives for the strobed word
(risk R2). Exit status 0 when every gate agrees (it prints one note); 1 when any differs (each printed);
2 when the file can't be read. It prints no figure: the deck prints idd_ua, and a failed post voids it.
"""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from okameas.gates import GATE_NAMES, GateError, check_gates  # noqa: E402
from okameas.rawfile import RawFileError, read_raw  # noqa: E402


def main(run_dir) -> int:
    if not run_dir:
        print("idle_post: no run folder (set SIGNOFF_DIR or give it as the argument)", file=sys.stderr)
        return 2
    try:
        plots = read_raw(Path(run_dir) / "idle.raw")
        if len(plots) != 1:
            raise RawFileError(f"expected one transient plot, found {len(plots)}")
        plot = plots[0]
        word = int(round(float(plot.get("word")[-1].real)))
        vdd = float(plot.get("vdd")[-1].real)
        values = {name: float(plot.get(name)[-1].real) for name in GATE_NAMES}
        bad = check_gates(word, values, vdd)
    except (RawFileError, GateError, KeyError, ValueError) as err:
        print(f"idle_post: {err}", file=sys.stderr)
        return 2
    if bad:
        for line in bad:
            print(f"gate differs: {line}")
        print(f"idle_post: {len(bad)} gate(s) differ from the rule for word {word}: the current is no figure")
        return 1
    print(f"note: at the end of the run all 32 gates sit at the rails the rule gives for word {word}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)))
