import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from okameas.bench import BenchError, load_run  # noqa: E402
from okameas.gates import RAIL_TOL, GateError  # noqa: E402
from okameas.model import MODES, SW1_ON, SW2_ON, FitError, fit_cell  # noqa: E402
from okameas.ngspice import NgspiceError, run_all  # noqa: E402
from okameas.rawfile import RawFileError, read_raw  # noqa: E402
from okameas.sparams import band_select, figures, phase_shift_rms, stack_networks  # noqa: E402

VERILOG_A = ROOT / "model" / "switch_cell.va"
CELL_DECK = ROOT / "benches" / "model_cell.sp"
LADDER_DECK = ROOT / "benches" / "sparams.sp"
TROMBONE = ROOT / "spice" / "trombone.spice"
SCHEMATIC_ARRAY = ROOT / "spice" / "switch_array.spice"
ARRAY_WIRING = ROOT / "spice" / "array_wiring.spice"
PROBE_CELL = 6          # a middle cell, with neighbours on both sides
N_CELLS = 14
MINUTES = 30            # time-out of one ngspice run: the transistor ladder took over 12 minutes at
                        # the fast corner in a clean-clone CI run with the gain control (design note 24)


class ModelError(RuntimeError):
    pass


def statements(text):
    """SPICE statements with their continuation lines joined, comments dropped."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            out.append(line.rstrip())
    return out


def run_ngspice(deck: Path, minutes=MINUTES):
    run_all([deck], minutes)


# VERILOG-A
def compile_model(run_dir: Path) -> Path:
    osdi = run_dir / "switch_cell.osdi"
    osdi.unlink(missing_ok=True)
    log = run_dir / "openvaf.log"
    with open(log, "w") as stream:
        done = subprocess.run(["openvaf", str(VERILOG_A), "-o", str(osdi)], cwd=run_dir, stdin=subprocess.DEVNULL,
                              stdout=stream, stderr=subprocess.STDOUT, timeout=120)
    if done.returncode != 0 or not osdi.is_file():
        raise ModelError(f"openvaf failed on {VERILOG_A} (exit {done.returncode}); see {log}")
    return osdi


# EXTRACTED ARRAY WITH THE MIDPOINT AS A PORT
def array_subckt(netlist_text):
    """(ports, body statements) of switch_array in the netlist."""
    lines = statements(netlist_text)
    start = [k for k, s in enumerate(lines) if re.match(r"(?i)\.subckt\s+switch_array\s", s)]
    if len(start) != 1:
        raise ModelError(f"the netlist holds {len(start)} definitions of switch_array, 1 expected")
    k = start[0]
    end = next((j for j in range(k + 1, len(lines)) if re.match(r"(?i)\.ends\b", lines[j])), None)
    if end is None:
        raise ModelError("switch_array has no .ends")
    ports = lines[k].split()[2:]
    return ports, lines[k + 1:end]


def midpoint(body, cell):
    """The net where SW1a, SW1b and SW2 of one cell meet, found from the transistors' terminals."""
    channels = []
    for statement in body:
        words = statement.split()
        if words[0][0] in "xX" and len(words) > 5 and "nfet" in words[5].lower():
            channels.append({words[1], words[3]})
    far_ends = [{net for channel in channels if node in channel for net in channel - {node}}
                for node in (f"A{cell}", f"B{cell}")]
    if len(far_ends[0]) != 1 or far_ends[0] != far_ends[1]:
        raise ModelError(f"cell {cell}: SW1a and SW1b do not meet at one net ({far_ends})")
    net = next(iter(far_ends[0]))
    if {net, "VSS"} not in channels:
        raise ModelError(f"cell {cell}: no SW2 between {net} and VSS")
    return net


def write_probe(run_dir, ports, body, net):
    text = [f".subckt switch_array_probe {' '.join(ports)} {net}", *body, ".ends switch_array_probe"]
    path = run_dir / "switch_array_probe.spice"
    path.write_text("\n".join(text) + "\n")
    return path


# CELL CHARACTERISATION
def characterise(run_dir, header, netlist, probe):
    folder = run_dir / "cell"
    folder.mkdir(exist_ok=True)
    line_a = " ".join("pa" if i == PROBE_CELL else "0" for i in range(N_CELLS))
    line_b = " ".join("pb" if i == PROBE_CELL else "0" for i in range(N_CELLS))
    gates = " ".join([f"g1_{i}" for i in range(N_CELLS)] + [f"g2_{i}" for i in range(N_CELLS)])
    drivers = "\n".join([f"Xd1_{i} n1 g1_{i} vdd 0 sw_driver" for i in range(N_CELLS)]
                        + [f"Xd2_{i} n2 g2_{i} vdd 0 sw_driver" for i in range(N_CELLS)])
    deck = CELL_DECK.read_text()
    for token, value in (("@HEADER@", header), ("@NETLIST@", netlist), ("@PROBE@", probe), ("@DRIVERS@", drivers),
                         ("@LINE_A@", line_a), ("@LINE_B@", line_b), ("@GATES@", gates), ("@CELL@", str(PROBE_CELL))):
        if token not in deck:
            raise ModelError(f"{CELL_DECK} has no {token}")
        deck = deck.replace(token, str(value))
    path = folder / "model_cell.sp"
    path.write_text(deck)
    run_ngspice(path)
    return read_cell(folder / "model_cell.raw")


def read_cell(raw):
    plots = read_raw(raw)
    admittance, freq = {}, None
    ops = {}
    columns = {}
    for p in plots:
        mode_index = int(round(float(np.real(p.get("mode")[0]))))
        if not 0 <= mode_index < len(MODES):
            raise ModelError(f"{raw}: plot {p.index} has mode {mode_index}")
        mode = MODES[mode_index]
        if p.variables[0][0].lower() != "frequency":
            ops[mode] = p
            continue
        drive = int(round(float(np.real(p.get("drive")[0]))))
        f = np.real(p.scale)
        if freq is None:
            freq = f
        elif f.shape != freq.shape or np.any(f != freq):
            raise ModelError(f"{raw}: plot {p.index} has another frequency grid")
        if (mode, drive) in columns:
            raise ModelError(f"{raw}: two plots for {mode}, drive {drive}")
        columns[mode, drive] = np.stack([current(p, name) for name in ("ia", "ib", "im")], axis=1)
    for mode in MODES:
        if mode not in ops:
            raise ModelError(f"{raw}: no operating point for {mode}")
        gate_check(mode, ops[mode])
        missing = [d for d in (1, 2, 3) if (mode, d) not in columns]
        if missing:
            raise ModelError(f"{raw}: {mode} lacks the AC run(s) driving port(s) {missing}")
        # column j of Y is the current into each port with port j driven at 1 V
        admittance[mode] = np.stack([columns[mode, d] for d in (1, 2, 3)], axis=2)
    return freq, admittance


def current(plot, name):
    # ngspice writes a vector computed from a branch current as i(name)
    key = f"i({name})"
    return plot.vectors[key] if key in plot.vectors else plot.get(name)


def gate_check(mode, plot):
    vdd = float(np.real(plot.get("vdd")[0]))
    for gate, on in (("gate1", SW1_ON[mode]), ("gate2", SW2_ON[mode])):
        v = float(np.real(plot.get(gate)[0]))
        target = vdd if on else 0.0
        if not (math.isfinite(v) and abs(v - target) <= RAIL_TOL * vdd):
            raise ModelError(f"cell bench, {mode}: {gate} at {v:.3f} V, the mode needs {target:.3f} V")


# MODEL LADDER
def write_model_array(path, ports, fit, vdd):
    expected = ([f"A{i}" for i in range(N_CELLS)] + [f"B{i}" for i in range(N_CELLS)]
                + [f"G1_{i}" for i in range(N_CELLS)] + [f"G2_{i}" for i in range(N_CELLS)]
                + [f"P{side}{i}" for side in "ABM" for i in range(N_CELLS)] + ["VDD", "VSS"])
    if ports != expected:
        raise ModelError("switch_array's ports are not A*, B*, G1_*, G2_*, PA*, PB*, PM*, VDD, VSS in order")
    lines = [f".model switch_sw1 switch_cell ron={fit.sw1.ron:.6g} coff={fit.sw1.coff:.6g} cj={fit.sw1.cj:.6g} vdd={vdd}",
             f".model switch_sw2 switch_cell ron={fit.sw2.ron:.6g} coff={fit.sw2.coff:.6g} cj={fit.sw2.cj:.6g} vdd={vdd}",
             f".subckt switch_array_model {' '.join(ports)}"]
    for i in range(N_CELLS):
        lines += [f"N1a_{i} A{i} M{i} G1_{i} VSS switch_sw1",
                  f"N1b_{i} M{i} B{i} G1_{i} VSS switch_sw1",
                  f"N2_{i} M{i} VSS G2_{i} VSS switch_sw2"]
    # The fitted Cj already holds the island junctions, so the islands of array_wells are tied to VSS.
    lines += [f"Vtie_{side}{i} P{side}{i} VSS 0" for side in "ABM" for i in range(N_CELLS)]
    lines.append(".ends switch_array_model")
    path.write_text("\n".join(lines) + "\n")


def write_trombone(path, array_name, wiring=False):
    lines = TROMBONE.read_text().splitlines()
    hits = [k for k, line in enumerate(lines) if not line.startswith("*") and re.search(r"\sswitch_array\s*$", line)]
    if len(hits) != 1:
        raise ModelError(f"{TROMBONE}: {len(hits)} instances of switch_array, 1 expected")
    lines[hits[0]] = re.sub(r"switch_array\s*$", array_name, lines[hits[0]])
    if wiring:
        nodes = [f"{side}{i}" for side in "AB" for i in range(N_CELLS)]
        lines.insert(hits[0] + 1, f"Xwiring {' '.join(nodes)} VSS array_wiring")
    path.write_text("\n".join(lines) + "\n")


# SCHEMATIC LADDER
# The schematic array under its own names, so that it sits beside the extraction that signoff gives.
def write_schematic_array(path):
    text = SCHEMATIC_ARRAY.read_text()
    names = ("switch_array", "switch_cell", "bulk_switch")
    for name in names:
        if not re.search(rf"(?im)^\.subckt\s+{name}\s", text):
            raise ModelError(f"{SCHEMATIC_ARRAY} defines no {name}")
    lines = []
    for line in text.splitlines():
        if not line.startswith("*"):
            for name in names:
                line = re.sub(rf"(?<![\w.]){name}(?![\w.])", f"{name}_schematic", line)
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")


# 32-STATE LADDERS
def write_ladder(folder, header, netlist, trombone, extra=(), osdi=None, band=None):
    folder.mkdir(exist_ok=True)
    lines = LADDER_DECK.read_text().splitlines()
    includes = 0
    given = []
    out = [lines[0]]
    if osdi:
        out += [".control", f"pre_osdi {osdi}", ".endc"]
    out += [f".include {header}", f".include {netlist}", *(f".include {path}" for path in extra)]
    for line in lines[1:]:
        match = re.match(r"(?i)\.include\s+(\S+)\s*$", line)
        if match:
            target = match[1].strip("\"'")
            if target == "spice/trombone.spice":
                line, includes = f".include {trombone}", includes + 1
            elif not target.startswith("/"):
                line = f".include {ROOT / target}"
        match = re.match(r"(?i)\.param\s+(\w+)\s*=", line)
        if band and match and match[1].lower() in band:
            line = f".param {match[1].lower()} = {band[match[1].lower()]}"
            given.append(match[1].lower())
        out.append(line)
    if includes != 1:
        raise ModelError(f"{LADDER_DECK}: {includes} includes of spice/trombone.spice, 1 expected")
    if band and sorted(given) != sorted(band):
        raise ModelError(f"{LADDER_DECK}: sets {', '.join(given) or 'none'} of the band parameters "
                         f"{', '.join(band)}, each once expected")
    deck = folder / "sparams.sp"
    deck.write_text("\n".join(out) + "\n")
    (folder / "sparams.raw").unlink(missing_ok=True)
    return deck


def ladder_result(deck):
    run = load_run(deck.parent / "sparams.raw")
    if run.gate_failures:
        raise ModelError(f"{deck.parent.name} ladder: {len(run.gate_failures)} gate(s) differ from the "
                         f"configuration rule, first: {run.gate_failures[0]}")
    return run


def ladder_run(deck):
    run_ngspice(deck)
    return ladder_result(deck)


def build_model(run_dir, header, netlist, vdd):
    """Compile the switch, fit it at this corner and write the model array and trombone."""
    osdi = compile_model(run_dir)
    ports, body = array_subckt(netlist.read_text())
    probe = write_probe(run_dir, ports, body, midpoint(body, PROBE_CELL))
    freq, admittance = characterise(run_dir, header, netlist, probe)
    fit = fit_cell(freq, admittance)

    model_array = run_dir / "switch_array_model.spice"
    write_model_array(model_array, ports, fit, vdd)
    model_trombone = run_dir / "trombone_model.spice"
    write_trombone(model_trombone, "switch_array_model")
    return osdi, fit, model_array, model_trombone


def corner_inputs():
    """The run folder, header, netlist and supply that signoff gives this corner's command."""
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
            Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]))


def main():
    run_dir, header, netlist, vdd = corner_inputs()
    started = time.monotonic()

    osdi, fit, model_array, model_trombone = build_model(run_dir, header, netlist, vdd)

    schematic_array = run_dir / "switch_array_schematic.spice"
    write_schematic_array(schematic_array)
    schematic_trombone = run_dir / "trombone_schematic.spice"
    # the extraction's wiring as a marked wire load a level above the schematic array
    write_trombone(schematic_trombone, "switch_array_schematic", wiring=True)

    # The ladders run side by side, one thread each: the transistor ladder alone took about 4.5
    # minutes at the fast corner before the gain control, and 8 at least with it.
    decks = [write_ladder(run_dir / "transistor", header, netlist, TROMBONE),
             write_ladder(run_dir / "model", header, netlist, model_trombone, extra=[model_array], osdi=osdi),
             write_ladder(run_dir / "schematic", header, netlist, schematic_trombone,
                          extra=[schematic_array, ARRAY_WIRING])]
    run_all(decks, MINUTES)
    runs = [ladder_result(deck).networks for deck in decks]
    transistor, model, schematic = (figures(networks) for networks in runs)
    (freq, s_extracted), (_, s_schematic) = stack_networks(runs[0]), stack_networks(runs[2])
    band = band_select(freq)
    shift = phase_shift_rms(s_extracted[:, band, 1, 0], s_schematic[:, band, 1, 0], freq[band])

    results = {
        "phase_rms_diff_deg": abs(model["phase_rms_deg"] - transistor["phase_rms_deg"]),
        "phase_rms_deg": model["phase_rms_deg"],
        "transistor_phase_rms_deg": transistor["phase_rms_deg"],
        "gain_rms_db": model["gain_rms_db"],
        "transistor_gain_rms_db": transistor["gain_rms_db"],
        "schematic_phase_rms_deg": schematic["phase_rms_deg"],
        "extraction_shift_rms_deg": shift.value,
    }
    for kind, switch in (("sw1", fit.sw1), ("sw2", fit.sw2)):
        results |= {f"{kind}_ron_ohm": switch.ron, f"{kind}_coff_ff": switch.coff * 1e15,
                    f"{kind}_cj_ff": switch.cj * 1e15}
    for name, value in results.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
    for name, value in results.items():
        print(f"{name} = {value + 0.0:.6f}")
    print(f"note: model ladder worst at {model['phase_rms_freq_hz'] / 1e9:.3f} GHz, transistor ladder at "
          f"{transistor['phase_rms_freq_hz'] / 1e9:.3f} GHz; {time.monotonic() - started:.0f} s in all")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, NgspiceError, FitError, BenchError, GateError, RawFileError, KeyError, OSError,
            ValueError) as exc:
        print(f"model: failed: {exc}", file=sys.stderr)
        sys.exit(1)
