#!/usr/bin/env python3
"""Write the equalising table E(w) of the gain control from a sparams run folder at tt.

    python3 scripts/eq_table.py --run RUN_DIR --out-svh rtl/gen/okaphase_eq_table.svh \
        --out-hex rtl/gen/okaphase_eq_table.hex

RUN_DIR is the sparams bench's run folder at tt as signoff leaves it (sparams.raw, run.sp,
cells.spice), e.g. build/signoff/okaphase.sim.sparams/spec/sparams/tt. Both files are written only
when the run reads completely, every gate at the rule's rail.
"""
import argparse
import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from okameas.bench import BenchError  # noqa: E402
from okameas.eq_table import EqTableError, codes, hex_lines, insertion_loss, project_of, svh_lines  # noqa: E402
from okameas.gates import J_DEFAULT, GateError  # noqa: E402
from okameas.rawfile import RawFileError  # noqa: E402
from okameas.touchstone import RunFolderError, provenance  # noqa: E402


def origin_of(run_dir: Path, j: int) -> dict:
    if not run_dir.is_dir():
        raise EqTableError(f"run folder {run_dir} not found")
    raw = run_dir / "sparams.raw"
    if not raw.is_file():
        raise EqTableError(f"{raw} not found")
    prov = provenance(run_dir)
    if prov.bench != "sparams" or prov.corner != "tt" or not prov.conditions.startswith("tt,"):
        raise EqTableError(f"{run_dir} is the {prov.bench} bench at {prov.corner} ({prov.conditions}); "
                           "the table comes from the sparams bench at tt")
    project = project_of(run_dir)
    return {"run_rel": os.path.relpath(run_dir.resolve(), project),
            "raw_rel": os.path.relpath(raw.resolve(), project),
            "conditions": prov.conditions, "j": j, "raw": raw}


def write_atomic(path: Path, lines) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    with os.fdopen(fd, "w") as f:
        f.write("\n".join(lines) + "\n")
    os.replace(tmp, path)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", required=True, type=Path, help="sparams run folder at tt")
    ap.add_argument("--out-svh", required=True, type=Path)
    ap.add_argument("--out-hex", required=True, type=Path)
    ap.add_argument("--j", type=int, default=J_DEFAULT, help="stub length of the run's gate check")
    a = ap.parse_args(argv)
    try:
        origin = origin_of(a.run, a.j)
        il, origin["points"] = insertion_loss(origin["raw"], a.j)
        e = codes(il)
    except (EqTableError, BenchError, GateError, RawFileError, RunFolderError, OSError) as exc:
        print(f"eq_table: error: {exc}", file=sys.stderr)
        return 1
    write_atomic(a.out_hex, hex_lines(origin, il, e))
    write_atomic(a.out_svh, svh_lines(origin, il, e))
    print(f"eq_table: wrote {a.out_svh} and {a.out_hex}: E = {' '.join(str(c) for c in e)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
