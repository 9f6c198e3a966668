"""Post of the atten bench: the 16 attenuation states at WORD = 0, EQ = 0 (benches/sparams.sp with
sparams_sweep = 1), each state's gates checked against the rule first."""
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from okameas.atten import atten_figures  # noqa: E402
from okameas.gates import GateError, stub_length  # noqa: E402
from okameas.post import checked_run, format_figure  # noqa: E402

JUDGED = ("att_err_rms_db", "att_step_min_db", "att_phase_rms_deg", "att_s11_db", "att_s22_db")
INFO = ("ref_loss_db", "att_range_db", "att_err_worst_db", "att_step_max_db", "att_phase_worst_deg",
        "att_scale_pct")


def _err(msg: str) -> None:
    print(f"atten_post: error: {msg}", file=sys.stderr)


def main(run_dir) -> int:
    try:
        j = stub_length(os.environ.get("SIGNOFF_STUB_J"))
    except GateError as exc:
        _err(str(exc))
        return 2
    run, status = checked_run(run_dir, j, _err, sweep="att")
    if run is None:
        return status
    odd = sorted({(run.word[a], run.eq[a]) for a in run.word} - {(0, 0)})
    if odd:
        _err(f"the attenuation states must be at WORD = 0, EQ = 0; found (WORD, EQ) {odd}")
        return 2
    try:
        figs = atten_figures(run.networks)
    except ValueError as exc:
        _err(str(exc))
        return 2
    for name in JUDGED + INFO:
        if not math.isfinite(figs[name]):
            _err(f"{name} is not finite ({figs[name]})")
            return 2
    print(format_figure("gate_failures", 0))
    for name in JUDGED + INFO:
        print(format_figure(name, figs[name]))
    ghz = lambda key: f"{figs[key] / 1e9:.3f} GHz"  # noqa: E731
    print(f"note: attenuation referred to the physical ATT = 0 at WORD = 0; worst rms error at "
          f"{ghz('att_err_rms_freq_hz')}, where the fitted scale is {figs['att_scale_pct']:+.2f} %; "
          f"largest error {figs['att_err_worst_db']:+.3f} dB in state {figs['att_err_worst_state']}")
    print(f"note: least step in state {figs['att_step_min_state']} (from the state below); "
          f"worst rms phase change at {ghz('att_phase_rms_freq_hz')}")
    print(f"note: worst S11 in state {figs['att_s11_state']}, worst S22 in state {figs['att_s22_state']}; "
          f"ref_loss_db is the whole macro's insertion loss at ATT = 0, WORD = 0")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)))
