import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import TROMBONE, ModelError, build_model, corner_inputs, ladder_run, write_ladder  # noqa: E402
from okameas.bench import BenchError  # noqa: E402
from okameas.model import FitError  # noqa: E402
from okameas.rawfile import RawFileError  # noqa: E402
from okameas.sparams import figures, phase_stats, stack_networks  # noqa: E402

SWEEP = {"sparams_start_hz": 2.0e9, "sparams_stop_hz": 2.9e9, "sparams_points": 181}
PHASE_LIMIT = 6.0        # deg, the specification's rms phase error
RETURN_LIMIT = -10.0     # dB, the specification's S11 and S22


def per_frequency(networks):
    freq, s = stack_networks(networks)
    order = np.argsort(freq)
    freq, s = freq[order], s[:, order]
    s21 = s[:, :, 1, 0]
    gain = 20 * np.log10(np.abs(s21))
    return {
        "freq_hz": freq,
        "phase_rms_deg": phase_stats(s21, freq)["rms"],
        "gain_rms_db": gain.std(axis=0),
        "il_avg_db": -gain.mean(axis=0),
        "s11_db": (20 * np.log10(np.abs(s[:, :, 0, 0]))).max(axis=0),
        "s22_db": (20 * np.log10(np.abs(s[:, :, 1, 1]))).max(axis=0),
    }


def span_around(freq, ok, centre=2.45e9):
    """(low, high) of the unbroken run of ok points that holds the centre frequency."""
    k = int(np.argmin(np.abs(freq - centre)))
    if not ok[k]:
        return None
    low = high = k
    while low > 0 and ok[low - 1]:
        low -= 1
    while high < freq.size - 1 and ok[high + 1]:
        high += 1
    return freq[low], freq[high]


def plot(path, table, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = table["freq_hz"] / 1e9
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    top.plot(f, table["phase_rms_deg"], label="rms phase error")
    top.axhline(PHASE_LIMIT, color="k", linestyle=":", label="specification")
    top.set_ylabel("deg")
    top.legend()
    bottom.plot(f, table["s11_db"], label="worst S11")
    bottom.plot(f, table["s22_db"], label="worst S22")
    bottom.plot(f, -table["il_avg_db"], label="mean S21")
    bottom.axhline(RETURN_LIMIT, color="k", linestyle=":")
    bottom.set_ylabel("dB")
    bottom.set_xlabel("GHz")
    bottom.legend()
    for axis in (top, bottom):
        axis.axvspan(2.40, 2.50, color="0.9")
        axis.grid(True)
    top.set_title(label)
    fig.tight_layout()
    fig.savefig(path, dpi=120)
    plt.close(fig)


def main():
    run_dir, header, netlist, vdd = corner_inputs()
    started = time.monotonic()

    osdi, fit, model_array, model_trombone = build_model(run_dir, header, netlist, vdd)
    deck = write_ladder(run_dir / "model", header, netlist, model_trombone, extra=[model_array], osdi=osdi,
                        band=SWEEP)
    networks = ladder_run(deck).networks
    band = figures(networks)
    table = per_frequency(networks)
    for name, values in table.items():
        if not np.all(np.isfinite(values)):
            raise ModelError(f"{name} is not finite over the sweep")

    names = list(table)
    with open(run_dir / "sweep.csv", "w") as stream:
        stream.write(",".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            stream.write(",".join(f"{value:.6g}" for value in row) + "\n")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    plot(run_dir / "sweep.png", table, f"model ladder, 32 states, {corner}")

    phase_span = span_around(table["freq_hz"], table["phase_rms_deg"] <= PHASE_LIMIT)
    match_span = span_around(table["freq_hz"], np.maximum(table["s11_db"], table["s22_db"]) <= RETURN_LIMIT)
    results = {name: band[name] for name in ("phase_rms_deg", "gain_rms_db", "il_avg_db", "s11_db", "s22_db")}
    results["sweep_phase_rms_max_deg"] = float(table["phase_rms_deg"].max())
    edges = []
    for label, span in (("phase", phase_span), ("match", match_span)):
        if span is None:
            raise ModelError(f"the {label} limit is not met at 2.45 GHz")
        results[f"{label}_low_ghz"], results[f"{label}_high_ghz"] = span[0] / 1e9, span[1] / 1e9
        edges += [f"{label} {edge / 1e9:.3f} GHz" for edge in span if edge in (table["freq_hz"][0], table["freq_hz"][-1])]
    results["sweep_s"] = time.monotonic() - started
    for name, value in results.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
        print(f"{name} = {value + 0.0:.6f}")
    if edges:
        print(f"note: the sweep ends inside the span at {', '.join(edges)}")
    print(f"note: model fitted at this corner, SW1 {fit.sw1.ron:.3f} ohm, SW2 {fit.sw2.ron:.3f} ohm; "
          f"{table['freq_hz'].size} points, {TROMBONE.name} with the model array")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, FitError, BenchError, RawFileError, KeyError, OSError, ValueError) as exc:
        print(f"model_sweep: failed: {exc}", file=sys.stderr)
        sys.exit(1)
