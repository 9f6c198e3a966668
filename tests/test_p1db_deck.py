import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("p1db_bench", ROOT / "benches" / "p1db.py")
p1db_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(p1db_bench)


@pytest.mark.parametrize("state", [0, 31])
def test_one_state_a_deck(tmp_path, state):
    deck = p1db_bench.write_deck(tmp_path / f"state_{state}", Path("/h.spice"), Path("/n.spice"), state)
    lines = deck.read_text().splitlines()
    assert lines[0].startswith("* p1db")
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    loops = [line.strip() for line in lines if line.strip().startswith("foreach st ")]
    assert loops == [f"foreach st {state}"]
    includes = [line.split()[1] for line in lines[3:] if line.lower().startswith(".include")]
    assert includes and all(Path(path).is_absolute() and Path(path).is_file() for path in includes)


def test_deck_without_the_state_loop_fails(tmp_path, monkeypatch):
    deck = tmp_path / "p1db.sp"
    deck.write_text("* p1db\n.control\nforeach st 0 7\n.endc\n.end\n")
    monkeypatch.setattr(p1db_bench, "DECK", deck)
    with pytest.raises(p1db_bench.DeckError, match="0 lines"):
        p1db_bench.write_deck(tmp_path / "run", Path("/h.spice"), Path("/n.spice"), 0)


def test_deck_with_two_state_loops_fails(tmp_path, monkeypatch):
    deck = tmp_path / "p1db.sp"
    deck.write_text("* p1db\nforeach st 0 31\nforeach st 0 31\n.end\n")
    monkeypatch.setattr(p1db_bench, "DECK", deck)
    with pytest.raises(p1db_bench.DeckError, match="2 lines"):
        p1db_bench.write_deck(tmp_path / "run", Path("/h.spice"), Path("/n.spice"), 31)
