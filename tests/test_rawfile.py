import atexit
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np
import pytest

from okameas.rawfile import RawFileError, parse_raw, read_raw

DATA = Path(__file__).parent / "cases"


def _write_raw_files() -> Path:
    """Run tests/cases/rc.cir with the ngspice on PATH in a scratch folder; a missing ngspice or a
    failed run stops the module (no raw file is stored in the project)."""
    exe = shutil.which("ngspice")
    if not exe:
        raise RuntimeError("ngspice is not on PATH: the reader's tests read the files it writes")
    out = Path(tempfile.mkdtemp(prefix="okameas_rc_"))
    atexit.register(shutil.rmtree, out, True)
    shutil.copy(DATA / "rc.cir", out)
    res = subprocess.run([exe, "-b", "rc.cir"], cwd=out, capture_output=True, text=True, timeout=60)
    if res.returncode != 0:
        raise RuntimeError(f"ngspice failed on rc.cir:\n{res.stdout}{res.stderr}")
    return out


RUN = _write_raw_files()
ASCII = RUN / "rc_ascii.raw"
BINARY = RUN / "rc_binary.raw"
R, C = 1e3, 1e-12


def _rc(f):
    return 1 / (1 + 2j * np.pi * f * R * C)


def test_ascii_plots_as_ngspice_wrote_them():
    op, ac, tran = read_raw(ASCII)
    assert (op.name, ac.name) == ("Operating Point", "AC Analysis")
    assert tran.name.startswith("Transient Analysis")
    assert op.flags == ["real"] and ac.flags == ["complex"] and tran.flags == ["real"]
    assert (op.npoints, ac.npoints, tran.npoints) == (1, 3, 5)
    # The op plot carries its first vector, v(in), ahead of those written.
    assert [n for n, _ in op.variables] == ["v(in)", "v(out)", "i(v1)", "word"]
    assert op.get("word")[0] == 5.0 and op.vectors["v(out)"][0] == 1.0
    assert ac.is_complex and ac.vectors["frequency"].dtype == complex
    f = ac.scale.real
    assert np.allclose(f, [2.40e9, 2.45e9, 2.50e9], rtol=0, atol=1e-3)
    np.testing.assert_allclose(ac.get("out"), _rc(f), rtol=1e-12)
    # `let s1 = v(in)` keeps the type voltage and is written as v(s1).
    assert "v(s1)" in ac.vectors and np.all(ac.get("s1") == 1)
    assert tran.vectors["time"].dtype == float
    assert np.allclose(tran.scale, np.arange(5) * 0.5e-9)


def test_binary_matches_ascii():
    a, b = read_raw(ASCII), read_raw(BINARY)
    assert [p.name for p in a] == [p.name for p in b]
    assert [p.flags for p in a] == [p.flags for p in b]
    same = {"v(in)": "v(s1)"}            # the ASCII AC plot holds v(in) as s1
    for pa, pb in zip(a, b):
        for name in pb.vectors:
            key = name if name in pa.vectors else same[name]
            assert pb.vectors[name].dtype == pa.vectors[key].dtype
            np.testing.assert_allclose(pb.vectors[name], pa.vectors[key], rtol=1e-14, atol=0)


def test_duplicate_name_with_other_data_fails():
    text = ASCII.read_text().replace("\t1\tv(out)\tvoltage", "\t1\tv(in)\tvoltage", 1)
    text = text.replace(" 0\t1.000000000000000e+00\n\t1.000000000000000e+00\n\t0.0",
                        " 0\t1.000000000000000e+00\n\t2.000000000000000e+00\n\t0.0", 1)
    with pytest.raises(RawFileError, match="twice"):
        parse_raw(text.encode())


def test_get_names_the_plot_when_missing():
    op = read_raw(ASCII)[0]
    with pytest.raises(KeyError, match="Operating Point"):
        op.get("vdd")


# ---------------------------------------------------------------- malformed files
def test_empty_file(tmp_path):
    for body in (b"", b"\n \n"):
        p = tmp_path / "empty.raw"
        p.write_bytes(body)
        with pytest.raises(RawFileError, match="empty"):
            read_raw(p)


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "nothing.raw")


def test_missing_header_line():
    text = ASCII.read_text()
    second = text.index("Plotname: AC Analysis")
    bad = text[:second] + text[second:].replace("No. Points: 3\n", "", 1)
    with pytest.raises(RawFileError, match=r"plot 2 .*No\. Points|No\. Points.*plot 2|missing.*no\. points"):
        parse_raw(bad.encode())


def test_unparsable_number_names_line():
    text = ASCII.read_text()
    bad = text.replace("-6.602421018045405e-02", "-6.6024210x8045405e-02", 1)
    assert bad != text, "fixture changed: pick another number"
    lineno = bad.splitlines().index("\t4.378366422482293e-03,-6.6024210x8045405e-02") + 1
    with pytest.raises(RawFileError, match=rf"plot 2 'AC Analysis'.*line {lineno}:.*not a complex"):
        parse_raw(bad.encode())


def test_python_only_number_forms_rejected():
    text = ASCII.read_text()
    bad = text.replace(" 0\t1.000000000000000e+00\n", " 0\t1_0.0\n", 1)
    with pytest.raises(RawFileError, match="not a real number"):
        parse_raw(bad.encode())


def test_variable_count_not_filled():
    text = ASCII.read_text().replace("No. Variables: 4", "No. Variables: 5", 1)
    with pytest.raises(RawFileError, match="plot 1 'Operating Point'.*variable 4 of 5"):
        parse_raw(text.encode())


def test_point_count_not_filled():
    text = ASCII.read_text().replace("No. Points: 3", "No. Points: 4", 1)
    with pytest.raises(RawFileError, match="plot 2 'AC Analysis'.*missing point 3 of 4"):
        parse_raw(text.encode())


def test_more_data_than_declared():
    text = ASCII.read_text().replace("No. Points: 3", "No. Points: 2", 1)
    with pytest.raises(RawFileError, match="plot 2 'AC Analysis'.*beyond the 2 points"):
        parse_raw(text.encode())


def test_flags_must_say_real_or_complex():
    text = ASCII.read_text().replace("Flags: complex", "Flags: unpadded", 1)
    with pytest.raises(RawFileError, match="real or complex"):
        parse_raw(text.encode())


# ---------------------------------------------------------------- truncation
def test_truncated_mid_plot():
    text = ASCII.read_bytes()
    cut = text.index(b" 1\t2.450000000000000e+09")           # second point of the AC plot
    with pytest.raises(RawFileError, match=r"plot 2 'AC Analysis'.*missing point 1 of 3"):
        parse_raw(text[:cut])


def test_truncated_mid_number():
    text = ASCII.read_bytes()
    for cut in (len(text.rstrip()) - 5, text.index(b"6.468821971309986e-02") + 7):
        with pytest.raises(RawFileError, match=r"plot \d.*no end of line"):
            parse_raw(text[:cut])


def test_truncated_in_header():
    text = ASCII.read_bytes()
    second = text.index(b"Plotname: AC Analysis")
    cut = text.index(b"No. Variables", second)
    with pytest.raises(RawFileError, match=r"plot 2 .*header.*missing no\. variables, no\. points, variables"):
        parse_raw(text[:cut])
    with pytest.raises(RawFileError, match=r"plot 2 .*no end of line"):
        parse_raw(text[:cut + 8])                              # inside the line
    cut = text.index(b"\t2\tv(s1)", second)                     # inside the variable list
    with pytest.raises(RawFileError, match=r"plot 2 .*variable 2 of 4"):
        parse_raw(text[:cut])


def _plots_equal(a, b):
    return (a.name == b.name and a.variables == b.variables and a.npoints == b.npoints
            and all(np.array_equal(a.vectors[k], b.vectors[k]) for k in a.vectors))


@pytest.mark.parametrize("path", [ASCII, BINARY], ids=["ascii", "binary"])
def test_every_cut_fails_or_returns_whole_plots(path):
    """Cut at every line end and mid-line (ASCII) or every 8 bytes (binary): either a
    RawFileError, or only complete plots (a cut exactly between plots)."""
    data = path.read_bytes()
    full = parse_raw(data)
    if path is ASCII:
        ends = [i for i, c in enumerate(data) if c == 0x0A]
        cuts = sorted(set(ends + [e + 1 for e in ends] + [max(e - 3, 1) for e in ends]))
    else:
        cuts = list(range(1, len(data), 8)) + [len(data) - 1]
    whole = 0
    for cut in cuts:
        if cut >= len(data):
            continue
        try:
            plots = parse_raw(data[:cut])
        except RawFileError:
            continue
        for p, q in zip(plots, full):
            assert _plots_equal(p, q), f"cut at byte {cut} returned a short plot {p}"
        whole += 1
    # Only the cuts in the blank lines right after a plot parse.
    assert whole <= 2 * len(full)
