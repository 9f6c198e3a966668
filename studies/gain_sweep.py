"""make gain-sweep: every phase state at every attenuation state, 32 x 16, at one corner.

A command bench of studies/gain_sweep.toml. benches/sparams.sp runs once a phase state w with its sweep
line set to the 16 attenuation states at WORD = w, EQ = 0, GAIN_SWEEP_JOBS runs at a time (4 by
default), each run's gates checked against the rule. From the 512 states it writes, in $SIGNOFF_DIR:
- gain_sweep.csv: each phase state's attenuation figures (okameas.atten, worst over the band);
- gain_sweep_states.csv: every state's attenuation against ATT = 0 at its own WORD, its error, and
  its insertion-phase change, at 2.45 GHz;
- gain_sweep_eq.csv: for each ATT, the rms gain error over the 32 phase states with EQ high, the
  attenuator at min(15, ATT + E(w)) (the committed table), worst over the band: where EQ holds.
It prints the worst of each figure over the phase states. Not a sign-off bench: CI does not run it.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from okameas.atten import STEP_DB, atten_figures  # noqa: E402
from okameas.bench import BenchError, load_run  # noqa: E402
from okameas.eq_table import eq_codes  # noqa: E402
from okameas.gates import ATT_MAX, GateError, attenuation_code  # noqa: E402
from okameas.ngspice import NgspiceError, finish, start, write_deck  # noqa: E402
from okameas.rawfile import RawFileError  # noqa: E402
from okameas.sparams import BAND, F0, band_select, gain_rms  # noqa: E402

DECK = ROOT / "benches" / "sparams.sp"
LINE = ".param sparams_eq = 0 sparams_sweep = 0 sparams_word = 0 sparams_srcstep = 0"
WORDS = range(32)
FIGURES = ("att_err_rms_db", "att_step_min_db", "att_phase_rms_deg", "att_s11_db", "att_s22_db", "ref_loss_db",
           "att_scale_pct")
WORST = {"att_step_min_db": min}          # the rest: the largest is the worst
MINUTES = 20                               # one run of 16 states


def run_batches(decks: list[Path], jobs: int) -> None:
    """The decks, `jobs` at a time, one ngspice thread each; the first failure stops the rest."""
    waiting = list(decks)
    running: list[tuple[Path, object]] = []
    try:
        while waiting or running:
            while waiting and len(running) < jobs:
                deck = waiting.pop(0)
                running.append((deck, start(deck)))
            deck, process = running.pop(0)
            finish(deck, process, MINUTES)
    finally:
        for _, process in running:
            if process.poll() is None:
                process.kill()


def main() -> int:
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    jobs = int(os.environ.get("GAIN_SWEEP_JOBS", "4"))
    if jobs < 1:
        raise ValueError(f"GAIN_SWEEP_JOBS must be 1 or more, got {jobs}")
    # at the ff process the operating points by source stepping, as the sparams_eq bench's (design note 24)
    srcstep = 1 if os.environ.get("SIGNOFF_PROCESS") == "ff" else 0
    decks = [write_deck(DECK, run_dir / f"w{w:02d}", header, netlist, ROOT, LINE,
                        f".param sparams_eq = 0 sparams_sweep = 1 sparams_word = {w} sparams_srcstep = {srcstep}",
                        "sparams.raw")
             for w in WORDS]
    run_batches(decks, jobs)

    per_word, s21 = {}, {}
    failures = []
    for w, deck in zip(WORDS, decks):
        run = load_run(deck.parent / "sparams.raw", sweep="att")
        if run.gate_failures:
            failures += run.gate_failures
            continue
        if set(run.word.values()) != {w} or set(run.eq.values()) != {0}:
            raise BenchError(f"{deck.parent}: the run is not at WORD = {w}, EQ = 0")
        per_word[w] = atten_figures(run.networks)
        s21[w] = np.array([net.s[:, 1, 0] for net in run.networks])        # [att, f]
        freq = np.asarray(run.networks[0].f, float)
    print(f"gate_failures = {len(failures)}")
    for line in failures:
        print(f"gate check: {line}")
    if failures:
        return 0

    with open(run_dir / "gain_sweep.csv", "w") as fh:
        fh.write("word," + ",".join(FIGURES) + "\n")
        for w in WORDS:
            fh.write(f"{w}," + ",".join(f"{per_word[w][name]:.6f}" for name in FIGURES) + "\n")
    k0 = int(np.argmin(np.abs(freq - F0)))
    with open(run_dir / "gain_sweep_states.csv", "w") as fh:
        fh.write("word,att,attenuation_db,error_db,phase_change_deg\n")
        for w in WORDS:
            g = 20 * np.log10(np.abs(s21[w][:, k0]))
            dphi = np.degrees(np.angle(s21[w][:, k0] / s21[w][0, k0]))
            for a in range(ATT_MAX + 1):
                att = g[0] - g[a]
                fh.write(f"{w},{a},{att:.6f},{att - STEP_DB * a:.6f},{dphi[a]:.6f}\n")

    # EQ: state w takes the attenuator code min(15, ATT + E(w)); the gain error over the 32 states
    idx = band_select(freq, BAND)
    codes = eq_codes()
    eq_rows = []
    for att in range(ATT_MAX + 1):
        pick = np.array([s21[w][attenuation_code(w, att, 1, codes)] for w in WORDS])     # [w, f]
        worst = gain_rms(pick[:, idx], freq[idx])
        clamped = sum(1 for w in WORDS if att + codes[w] > ATT_MAX)
        eq_rows.append((att, worst.value, worst.freq_hz, clamped))
    with open(run_dir / "gain_sweep_eq.csv", "w") as fh:
        fh.write("att,gain_rms_eq_db,at_hz,states_clamped\n")
        for att, value, f_hz, clamped in eq_rows:
            fh.write(f"{att},{value:.6f},{f_hz:.1f},{clamped}\n")

    for name in FIGURES:
        pick = WORST.get(name, max)
        w = pick(WORDS, key=lambda x: per_word[x][name])
        print(f"sweep_{name} = {per_word[w][name]:.6f}")
        print(f"note: sweep_{name}: worst in phase state {w}")
    held = [att for att, value, _, clamped in eq_rows if clamped == 0]
    print(f"eq_held_max_att = {max(held) if held else -1}")
    for att, value, f_hz, clamped in eq_rows:
        print(f"note: EQ with ATT = {att:2d}: rms gain error {value:.3f} dB at {f_hz / 1e9:.2f} GHz, "
              f"{clamped} of 32 phase states clamped at {ATT_MAX}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NgspiceError, BenchError, GateError, RawFileError, ValueError, KeyError, OSError) as exc:
        print(f"gain_sweep: failed: {exc}", file=sys.stderr)
        sys.exit(1)
