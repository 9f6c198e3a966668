from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np

from .bench import BenchError, load_run
from .gates import J_DEFAULT, GateError
from .rawfile import RawFileError
from .sparams import band_select, figures, phase_errors, stack_networks

RAW_NAME = "sparams.raw"

# Judged figures first, then those printed for information (design review DR7).
JUDGED = ("phase_rms_deg", "gain_rms_db", "il_avg_db", "s11_db", "s22_db")
INFO = ("phase_rms_ref0_deg", "phase_ramp_pct", "phase_residual_rms_deg")
# where the match sits in the band, for each port: the worst-state envelope's least value and its
# frequency (GHz), and the envelope at the band's two edges (design review E2)
MATCH = tuple(f"{port}_{key}" for port in ("s11", "s22") for key in ("least_db", "low_edge_db", "high_edge_db"))
CENTRES = ("s11_centre_hz", "s22_centre_hz")


def _err(msg: str) -> None:
    print(f"sparams_post: error: {msg}", file=sys.stderr)


def _ghz(f: float) -> str:
    return f"{f / 1e9:.3f} GHz"


def write_outputs(run_dir: Path, networks, freq_hz) -> None:
    """phase_error.csv (deg; rows: frequency, columns: state). make s2p writes the Touchstone files."""
    f, s = stack_networks(networks)
    idx = band_select(f)
    e = phase_errors(s[:, idx, 1, 0], f[idx])
    with open(run_dir / "phase_error.csv", "w") as fh:
        fh.write("freq_hz," + ",".join(f"e_{w:02d}_deg" for w in range(e.shape[0])) + "\n")
        for k, fk in enumerate(np.sort(f[idx])):
            fh.write(f"{fk:.1f}," + ",".join(f"{x:.6f}" for x in e[:, k]) + "\n")


def format_figure(name: str, value: float) -> str:
    # Fixed point: no exponent, no negative zero.
    return f"{name} = {value + 0.0:.6f}"


def checked_run(run_dir, j: int, err=_err, sweep: str = "word"):
    """(run, None) when run_dir's sparams.raw loads and every gate sits where the rule puts it; else
    (None, the post's exit status), the reason printed: 2 for a run that cannot be read, 0 for one
    whose gates differ, after printing each differing gate and the gate_failures figure."""
    if not run_dir:
        err("no run folder: set SIGNOFF_DIR or give it as the first argument")
        return None, 2
    raw = Path(run_dir) / RAW_NAME
    if not raw.is_file():
        err(f"{raw} not found")
        return None, 2
    try:
        run = load_run(raw, j, sweep=sweep)
    except (RawFileError, BenchError, GateError) as exc:
        err(str(exc))
        return None, 2
    if run.gate_failures:
        # The count is the figure of its own row (sparams_gates); no RF figure is printed, so every
        # RF row of this run is unmeasured, and the gate row fails.
        for line in run.gate_failures:
            print(f"gate check: {line}")
        print(format_figure("gate_failures", len(run.gate_failures)))
        err(f"{len(run.gate_failures)} gate(s) differ from the configuration rule; no RF figure printed")
        return None, 0
    return run, None


def main(run_dir, j: int = J_DEFAULT) -> int:
    run, status = checked_run(run_dir, j)
    if run is None:
        return status
    run_dir = Path(run_dir)
    try:
        figs = figures(run.networks)
    except ValueError as exc:
        _err(str(exc))
        return 2
    for name in JUDGED + INFO + MATCH + CENTRES + ("phase_residual_worst_deg",):
        if not math.isfinite(figs[name]):
            _err(f"{name} is not finite ({figs[name]})")
            return 2
    try:
        write_outputs(run_dir, run.networks, run.freq_hz)
    except (OSError, ValueError) as exc:
        _err(f"writing results into {run_dir}: {exc}")
        return 2

    print(format_figure("gate_failures", 0))
    for name in JUDGED + INFO + MATCH:
        print(format_figure(name, figs[name]))
    for name in CENTRES:
        print(format_figure(name.replace("_hz", "_ghz"), figs[name] / 1e9))
    print(f"note: worst rms phase error at {_ghz(figs['phase_rms_freq_hz'])}; largest deviation "
          f"there in state {figs['phase_worst_state']}; ramp {figs['phase_ramp_pct'] + 0.0:.3f} % "
          f"of delay, residual {figs['phase_residual_rms_deg']:.3f} deg rms")
    print(f"note: worst residual after the ramp {figs['phase_residual_worst_deg']:.3f} deg rms at "
          f"{_ghz(figs['phase_residual_worst_freq_hz'])}")
    print(f"note: worst state-0-referred rms phase error at {_ghz(figs['phase_rms_ref0_freq_hz'])}")
    print(f"note: worst rms gain error at {_ghz(figs['gain_rms_freq_hz'])}")
    print(f"note: worst average insertion loss at {_ghz(figs['il_avg_freq_hz'])}")
    print(f"note: worst S11 in state {figs['s11_state']} at {_ghz(figs['s11_freq_hz'])}")
    print(f"note: worst S22 in state {figs['s22_state']} at {_ghz(figs['s22_freq_hz'])}")
    print("note: ties go to the lowest state, then the lowest frequency")
    print(f"note: gates checked against the configuration rule with a stub of {j} cells (J)")
    return 0
