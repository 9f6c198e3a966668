from .rawfile import Plot, RawFileError, read_raw
from .gates import GateError, check_gates, gate_rule
from .sparams import figures, two_port

__all__ = ["Plot", "RawFileError", "read_raw", "GateError", "check_gates", "gate_rule",
           "figures", "two_port"]
