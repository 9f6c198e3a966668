from __future__ import annotations

import re
from dataclasses import dataclass, field

import numpy as np

__all__ = ["Plot", "RawFileError", "read_raw", "parse_raw"]


class RawFileError(ValueError):
    """A raw file that is not complete and well formed."""


@dataclass
class Plot:
    """One plot of a raw file.

    vectors maps the lower-case variable name to its data (complex in a complex
    plot, float otherwise); a name that appears twice with equal data is kept once.
    """
    title: str
    name: str
    flags: list[str]
    variables: list[tuple[str, str]]
    npoints: int
    vectors: dict[str, np.ndarray] = field(default_factory=dict)
    date: str = ""
    command: str = ""
    index: int = 0          # 1-based position of the plot in its file
    line: int = 0           # 1-based line of its first header line

    @property
    def is_complex(self) -> bool:
        return "complex" in self.flags

    @property
    def scale(self) -> np.ndarray:
        """The plot's first variable (frequency, time, ...)."""
        return self.vectors[self.variables[0][0].lower()]

    def find(self, name: str) -> str | None:
        """The key under which `name` is stored: `name` itself or `v(name)`."""
        key = name.lower()
        if key in self.vectors:
            return key
        if f"v({key})" in self.vectors:
            return f"v({key})"
        return None

    def get(self, name: str) -> np.ndarray:
        """Vector `name`, also found when ngspice wrote it as `v(name)`.

        Raises KeyError naming the plot when neither is there."""
        key = self.find(name)
        if key is None:
            raise KeyError(f"plot {self.index} ({self.name!r}, line {self.line}) has no vector "
                           f"{name!r} (nor v({name}))")
        return self.vectors[key]

    def __repr__(self) -> str:
        return (f"Plot(index={self.index}, name={self.name!r}, flags={self.flags}, "
                f"nvars={len(self.variables)}, npoints={self.npoints})")


# A number as ngspice writes it: sign, digits, optional fraction and exponent;
# nan and inf as the C library prints them. Nothing else (no underscores, no hex).
_NUM = r"[+-]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?|nan|inf|infinity)"
_REAL_RE = re.compile(rf"^{_NUM}$", re.IGNORECASE)
_COMPLEX_RE = re.compile(rf"^({_NUM}),({_NUM})$", re.IGNORECASE)
_INDEX_RE = re.compile(r"^\d+$")

_HEADER_KEYS = ("title", "date", "command", "plotname", "flags", "no. variables",
                "no. points", "dimensions", "option", "variables", "values", "binary")
_REQUIRED = ("title", "plotname", "flags", "no. variables", "no. points", "variables")


def read_raw(path) -> list[Plot]:
    """Read every plot of an ngspice raw file (ASCII or binary, one or many plots)."""
    try:
        with open(path, "rb") as fh:
            data = fh.read()
    except OSError as exc:
        raise RawFileError(f"{path}: cannot read: {exc}") from exc
    return parse_raw(data, str(path))


def parse_raw(data: bytes, source: str = "<raw>") -> list[Plot]:
    """Parse the bytes of a raw file; `source` names it in error messages."""
    if isinstance(data, str):
        data = data.encode("latin-1")
    if not data.strip():
        raise RawFileError(f"{source}: empty file, no plot")
    parser = _Parser(data, source)
    plots = []
    while not parser.at_end():
        plots.append(parser.plot(len(plots) + 1))
    if not plots:
        raise RawFileError(f"{source}: no plot found")
    return plots


class _Parser:
    def __init__(self, data: bytes, source: str):
        self.data = data
        self.src = source
        self.pos = 0          # byte offset of the next unread line
        self.lineno = 0       # number of the last line read (1-based)

    # -- line access -------------------------------------------------------
    def at_end(self) -> bool:
        # Blank lines between plots are allowed; anything else starts a plot.
        while self.pos < len(self.data):
            end = self.data.find(b"\n", self.pos)
            end = len(self.data) if end < 0 else end
            if self.data[self.pos:end].strip():
                return False
            self.pos = end + 1
            self.lineno += 1
        return True

    def peek_line(self) -> str | None:
        if self.pos >= len(self.data):
            return None
        end = self.data.find(b"\n", self.pos)
        end = len(self.data) if end < 0 else end
        return self.data[self.pos:end].decode("latin-1").rstrip("\r")

    def next_line(self, where: str) -> str:
        if self.pos >= len(self.data):
            raise RawFileError(f"{self.src}: {where}: file ends after line {self.lineno}")
        end = self.data.find(b"\n", self.pos)
        if end < 0:
            raise RawFileError(f"{self.src}: {where}: line {self.lineno + 1} has no end of line "
                               f"(file cut inside it): {self.data[self.pos:][:60]!r}")
        text = self.data[self.pos:end].decode("latin-1").rstrip("\r")
        self.pos = end + 1
        self.lineno += 1
        return text

    # -- one plot ----------------------------------------------------------
    def plot(self, index: int) -> Plot:
        first_line = self.lineno + 1
        where = f"plot {index} (from line {first_line})"
        head: dict[str, str] = {}
        while True:
            if self.pos >= len(self.data):
                missing = [k for k in _REQUIRED if k not in head]
                raise RawFileError(f"{self.src}: {where}: file ends after line {self.lineno} inside "
                                   f"the header; missing {', '.join(missing) or 'the variables'}")
            line = self.next_line(f"{where}: header")
            if not line.strip():
                raise RawFileError(f"{self.src}: {where}: blank line {self.lineno} inside the header")
            key, sep, value = line.partition(":")
            key = key.strip().lower()
            if not sep or key not in _HEADER_KEYS:
                raise RawFileError(f"{self.src}: {where}: line {self.lineno} is not a header line: "
                                   f"{line[:60]!r}")
            if key in head:
                missing = [k for k in _REQUIRED if k not in head]
                raise RawFileError(f"{self.src}: {where}: line {self.lineno} repeats {key!r} before "
                                   f"the data; missing {', '.join(missing) or 'the data block'}")
            head[key] = value.strip()
            if key == "variables":
                break
            if key in ("values", "binary"):
                raise RawFileError(f"{self.src}: {where}: line {self.lineno}: data block before "
                                   f"the 'Variables:' line")
        missing = [k for k in _REQUIRED if k not in head]
        if missing:
            raise RawFileError(f"{self.src}: {where}: header line(s) missing before line "
                               f"{self.lineno}: {', '.join(missing)}")
        name = head["plotname"]
        where = f"plot {index} {name!r} (from line {first_line})"
        flags = head["flags"].lower().split()
        if ("real" in flags) == ("complex" in flags):
            raise RawFileError(f"{self.src}: {where}: Flags {head['flags']!r} must say real or complex")
        nvars = self._count(head["no. variables"], "No. Variables", where)
        npoints = self._count(head["no. points"], "No. Points", where)
        if nvars < 1:
            raise RawFileError(f"{self.src}: {where}: No. Variables is {nvars}")
        if "dimensions" in head:
            raise RawFileError(f"{self.src}: {where}: multi-dimensional plots are not supported")

        variables = []
        for i in range(nvars):
            line = self.next_line(f"{where}: variable {i} of {nvars}")
            parts = line.split()
            if len(parts) < 3 or not _INDEX_RE.match(parts[0]):
                raise RawFileError(f"{self.src}: {where}: line {self.lineno}: expected variable {i} "
                                   f"of {nvars} as 'index name type', got {line[:60]!r}")
            if int(parts[0]) != i:
                raise RawFileError(f"{self.src}: {where}: line {self.lineno}: variable index "
                                   f"{parts[0]}, expected {i}")
            variables.append((parts[1], parts[2]))

        line = self.next_line(f"{where}: 'Values:' or 'Binary:' after {nvars} variables")
        key = line.partition(":")[0].strip().lower()
        if key == "values" and not line.partition(":")[2].strip():
            values = self._ascii(where, nvars, npoints, "complex" in flags)
        elif key == "binary" and not line.partition(":")[2].strip():
            values = self._binary(where, nvars, npoints, "complex" in flags)
        else:
            raise RawFileError(f"{self.src}: {where}: line {self.lineno}: expected 'Values:' or "
                               f"'Binary:' after {nvars} variables, got {line[:60]!r}")

        vectors: dict[str, np.ndarray] = {}
        for i, (vname, _vtype) in enumerate(variables):
            k = vname.lower()
            col = values[:, i].copy()
            if k in vectors:
                if not np.array_equal(vectors[k], col, equal_nan=True):
                    raise RawFileError(f"{self.src}: {where}: variable {vname!r} appears twice with "
                                       f"different data")
                continue
            vectors[k] = col
        return Plot(title=head["title"], name=name, flags=flags, variables=variables,
                    npoints=npoints, vectors=vectors, date=head.get("date", ""),
                    command=head.get("command", ""), index=index, line=first_line)

    def _count(self, text: str, what: str, where: str) -> int:
        if not _INDEX_RE.match(text):
            raise RawFileError(f"{self.src}: {where}: {what} is not a count: {text!r}")
        return int(text)

    def _ascii(self, where, nvars, npoints, is_complex) -> np.ndarray:
        out = np.empty((npoints, nvars), complex if is_complex else float)
        rx = _COMPLEX_RE if is_complex else _REAL_RE
        for p in range(npoints):
            for v in range(nvars):
                what = f"point {p} of {npoints}, variable {v} of {nvars}"
                line = self._data_line(where, what)
                parts = line.split()
                if v == 0:
                    if len(parts) != 2 or not _INDEX_RE.match(parts[0]):
                        raise RawFileError(f"{self.src}: {where}: line {self.lineno}: expected "
                                           f"'{p} value' ({what}), got {line[:60]!r}")
                    if int(parts[0]) != p:
                        raise RawFileError(f"{self.src}: {where}: line {self.lineno}: point index "
                                           f"{parts[0]}, expected {p}")
                    token = parts[1]
                else:
                    if len(parts) != 1:
                        raise RawFileError(f"{self.src}: {where}: line {self.lineno}: expected one "
                                           f"value ({what}), got {line[:60]!r}")
                    token = parts[0]
                m = rx.match(token)
                if not m:
                    kind = "complex 're,im'" if is_complex else "real"
                    raise RawFileError(f"{self.src}: {where}: line {self.lineno}: {token[:40]!r} is "
                                       f"not a {kind} number ({what})")
                out[p, v] = complex(float(m.group(1)), float(m.group(2))) if is_complex \
                    else float(token)
        # What follows must be blank lines, then the next plot's header or the end.
        pos, lineno = self.pos, self.lineno
        while pos < len(self.data):
            end = self.data.find(b"\n", pos)
            end = len(self.data) if end < 0 else end
            nxt = self.data[pos:end].decode("latin-1").strip()
            lineno += 1
            if nxt:
                if not _starts_header(nxt):
                    raise RawFileError(f"{self.src}: {where}: line {lineno}: data beyond the "
                                       f"{npoints} points the header gives: {nxt[:60]!r}")
                break
            pos = end + 1
        return out

    def _data_line(self, where: str, what: str) -> str:
        while True:
            if self.pos >= len(self.data):
                raise RawFileError(f"{self.src}: {where}: file ends after line {self.lineno}, "
                                   f"missing {what}")
            nxt = self.peek_line()
            if nxt is not None and _starts_header(nxt):
                raise RawFileError(f"{self.src}: {where}: line {self.lineno + 1} starts a new plot, "
                                   f"missing {what}")
            line = self.next_line(f"{where}: {what}")
            if line.strip():
                return line

    def _binary(self, where, nvars, npoints, is_complex) -> np.ndarray:
        width = 16 if is_complex else 8
        need = npoints * nvars * width
        have = len(self.data) - self.pos
        if have < need:
            raise RawFileError(f"{self.src}: {where}: binary block after line {self.lineno} has "
                               f"{have} bytes, {need} needed for {npoints} points x {nvars} "
                               f"variables; missing {need - have} bytes")
        raw = np.frombuffer(self.data, dtype="<f8", count=need // 8, offset=self.pos)
        self.lineno += self.data.count(b"\n", self.pos, self.pos + need)
        self.pos += need
        rest = self.data[self.pos:]
        if rest.strip() and not _starts_header(rest[:20].decode("latin-1")):
            raise RawFileError(f"{self.src}: {where}: {len(rest)} bytes after the binary block do "
                               f"not start a plot")
        if is_complex:
            return (raw[0::2] + 1j * raw[1::2]).reshape(npoints, nvars)
        return raw.reshape(npoints, nvars).astype(float)


def _starts_header(line: str) -> bool:
    key, sep, _ = line.partition(":")
    return bool(sep) and key.strip().lower() in ("title", "plotname")
