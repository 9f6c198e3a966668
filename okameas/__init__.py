"""okameas: measurement code of okaphase.

rawfile  -- strict reader for ngspice raw files (ASCII and binary, many plots)
sparams  -- two-ports from .ac port data (scikit-rf) and the phase, gain and match figures
gates    -- the configuration rule and the gate check of the RF benches
bench    -- the sparams bench's raw file read into 32 two-ports, with its checks
post     -- the sparams post (benches/sparams_post.py calls okameas.post.main)
plots    -- PNGs of a sparams run: python3 -m okameas.plots RUN_DIR OUT_DIR
synth    -- synthetic sparams.raw files in ngspice's layout, for tests and dry runs
"""
from .rawfile import Plot, RawFileError, read_raw
from .gates import GateError, check_gates, gate_rule
from .sparams import figures, two_port

__all__ = ["Plot", "RawFileError", "read_raw", "GateError", "check_gates", "gate_rule",
           "figures", "two_port"]
