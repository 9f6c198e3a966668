from pathlib import Path

import pytest

from okameas.ngspice import NgspiceError, join_raws, log_errors, write_deck

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("template, line, state", [
    ("p1db.sp", "foreach st 0 31", "foreach st 0"),
    ("p1db.sp", "foreach st 0 31", "foreach st 31"),
    ("settle.sp", ".param settle_to = 31 settle_eq = 0", ".param settle_to = 0 settle_eq = 0"),
    ("settle.sp", ".param settle_to = 31 settle_eq = 0", ".param settle_to = 31 settle_eq = 1"),
    ("sparams.sp", ".param sparams_eq = 0 sparams_sweep = 0 sparams_word = 0 sparams_srcstep = 0",
     ".param sparams_eq = 0 sparams_sweep = 1 sparams_word = 0 sparams_srcstep = 0"),
])
def test_one_run_a_deck(tmp_path, template, line, state):
    deck = write_deck(ROOT / "benches" / template, tmp_path / "run", Path("/h.spice"), Path("/n.spice"), ROOT,
                      line, state, "x.raw")
    lines = deck.read_text().splitlines()
    assert lines[0].startswith("* " + template.split(".")[0])
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert [text for text in lines if text.strip() == state] == [state]
    if line != state:
        assert line not in lines
    includes = [text.split()[1] for text in lines[3:] if text.lower().startswith(".include")]
    assert includes and all(Path(path).is_absolute() and Path(path).is_file() for path in includes)


@pytest.mark.parametrize("body, found", [("foreach st 0 7\n", 0), ("foreach st 0 31\nforeach st 0 31\n", 2)])
def test_the_line_must_stand_once(tmp_path, body, found):
    template = tmp_path / "p1db.sp"
    template.write_text("* p1db\n.control\n" + body + ".endc\n.end\n")
    with pytest.raises(NgspiceError, match=f"{found} lines"):
        write_deck(template, tmp_path / "run", Path("/h.spice"), Path("/n.spice"), ROOT,
                   "foreach st 0 31", "foreach st 0", "x.raw")


def test_raw_files_join_in_order(tmp_path):
    decks = []
    for name, text in (("a", "Title: one\n"), ("b", "Title: two\n")):
        (tmp_path / name).mkdir()
        (tmp_path / name / "x.raw").write_text(text)
        decks.append(tmp_path / name / "deck.sp")
    join_raws(decks, "x.raw", tmp_path / "x.raw")
    assert (tmp_path / "x.raw").read_text() == "Title: one\nTitle: two\n"
    with pytest.raises(OSError):
        join_raws([tmp_path / "c" / "deck.sp"], "x.raw", tmp_path / "y.raw")


def test_log_errors():
    assert log_errors("Doing analysis at TEMP = 27\nNo. of Data Rows : 11\n") == []
    assert log_errors("doAnalyses: TRAN: Timestep too small; time = 1e-9\n")


def test_side_by_side_names_its_benches(capsys):
    import importlib.util
    spec = importlib.util.spec_from_file_location("side_by_side", ROOT / "benches" / "side_by_side.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    assert bench.main(["side_by_side.py"]) == 2
    assert bench.main(["side_by_side.py", "sparams"]) == 2
    assert "usage" in capsys.readouterr().err
    for name, entry in bench.BENCHES.items():
        # each run's replacement turns the template's line into a deck of its own, and none is the line
        # itself unless the bench has one run
        text = (ROOT / "benches" / f"{entry.get('deck', name)}.sp").read_text()
        assert [line for line in text.splitlines() if line.strip() == entry["line"]] == [entry["line"]]
        assert len(set(entry["runs"].values())) == len(entry["runs"]) >= 1
        assert entry["line"] not in entry["runs"].values() or len(entry["runs"]) > 1
        assert (ROOT / "benches" / f"{entry.get('post', name)}_post.py").is_file()
        # a process's own runs stand in for the bench's, folder for folder
        for runs in entry.get("by_process", {}).values():
            assert set(runs) == set(entry["runs"]) and entry["line"] not in runs.values()
