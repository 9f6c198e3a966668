import numpy as np
import pytest
import skrf

from okameas import synth
from okameas.bench import BenchError
from okameas.gates import GateError, stub_length
from okameas.rawfile import RawFileError
from okameas.touchstone import RunFolderError, main, write_states

FREQ = np.linspace(2.40e9, 2.50e9, 11)
CELLS_HEADER = ("* The cells of bench sparams\n* switch_array, extracted by the project\n* switch_array\n"
                "* lmatch\n* line_node_half\n* line_node\n")
WIRING = ".subckt trombone_node_load N W VSS\nCnw N W 50.4f\n.ends trombone_node_load\n"


def shifter():
    w = np.arange(32)
    s = synth.shifter_s(FREQ, 1.5 * np.sin(w), -5.0 - 0.03 * w, s11=0.1)
    s[:, :, 1, 1] = 0.2 - 0.05j
    return s


def run_folder(root, text, corner="tt", j=3):
    folder = root / "spec" / "sparams" / corner
    folder.mkdir(parents=True)
    (folder / "sparams.raw").write_text(text)
    (folder / "run.sp").write_text(f"* run at {corner}, 1.8 V, 27 C\n.include cells.spice\n{WIRING}")
    (folder / "cells.spice").write_text(CELLS_HEADER)
    return folder


@pytest.fixture(scope="module")
def good_text():
    return synth.sparams_raw_text(FREQ, shifter())


# ---------------------------------------------------------------- written and read back
def test_known_two_port_round_trip(tmp_path, good_text):
    folder = run_folder(tmp_path / "run", good_text)
    written = write_states(folder, tmp_path / "s2p")
    assert [p.name for p in written] == [f"okaphase_state_{w:02d}.s2p" for w in range(32)]
    s = shifter()
    for w in (0, 1, 17, 31):
        net = skrf.Network(str(written[w]))
        assert net.nports == 2
        np.testing.assert_allclose(net.f, FREQ, rtol=1e-12)
        np.testing.assert_allclose(net.z0, 50.0)
        np.testing.assert_allclose(net.s, s[w], atol=1e-9)
    # state 31 lags state 0 by 348.75 deg at 2.45 GHz, not leads it
    n0, n31 = skrf.Network(str(written[0])), skrf.Network(str(written[31]))
    lag = np.angle(n0.s[5, 1, 0] / n31.s[5, 1, 0], deg=True) % 360
    assert lag == pytest.approx(31 * 11.25, abs=12)
    assert lag != pytest.approx(360 - 31 * 11.25, abs=12)


def test_comment_lines_name_the_run(tmp_path, good_text):
    folder = run_folder(tmp_path / "run", good_text)
    command = "signoff sim studies/s2p.toml sparams --corner tt_wide --samples 0 --out x"
    text = write_states(folder, tmp_path / "s2p", command=command)[7].read_text(encoding="latin-1")
    comments = "\n".join(line for line in text.splitlines() if line.startswith("!"))
    for needed in ("Generated file", "sparams bench", "Corner: tt (tt, 1.8 V, 27 C), 2.400 to 2.500 GHz in 11 points",
                   f"Run: {command}", f"Run folder: {folder}", "state 7", "78.75 deg",
                   "Netlist: switch_array as its C-only extraction; line_node as its schematic with its extracted "
                   "wiring beside it; every other block as its schematic."):
        assert needed in comments, needed
    assert "# hz s ri r 50" in text.lower()


def test_wide_band_run(tmp_path):
    """make s2p's runs cover 2.0 to 3.0 GHz; every point is written, and the band inside is checked."""
    freq = np.linspace(2.0e9, 3.0e9, 101)
    w = np.arange(32)
    s = synth.shifter_s(freq, 1.5 * np.sin(w), -5.0 - 0.03 * w, s11=0.1)
    folder = run_folder(tmp_path / "run", synth.sparams_raw_text(freq, s), corner="slow_wide")
    written = write_states(folder, tmp_path / "s2p")
    net = skrf.Network(str(written[9]))
    np.testing.assert_allclose(net.f, freq, rtol=1e-12)
    np.testing.assert_allclose(net.s, s[9], atol=1e-9)
    assert "2.000 to 3.000 GHz in 101 points" in written[9].read_text(encoding="latin-1")


def test_netlist_without_extraction_or_wiring(tmp_path, good_text):
    folder = run_folder(tmp_path / "run", good_text)
    (folder / "cells.spice").write_text("* The cells of bench sparams\n* switch_array\n* line_node\n")
    (folder / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.include cells.spice\n")
    text = write_states(folder, tmp_path / "s2p")[0].read_text(encoding="latin-1")
    assert "! Netlist: every block as its schematic." in text
    assert "! Run: not recorded" in text


# ---------------------------------------------------------------- inputs that must fail
def test_missing_run_folder_writes_nothing(tmp_path):
    out = tmp_path / "s2p"
    with pytest.raises(RunFolderError, match="not found"):
        write_states(tmp_path / "nowhere", out)
    assert not out.exists()
    assert main([str(tmp_path / "nowhere"), str(out)]) == 2


def test_missing_raw_writes_nothing(tmp_path, good_text):
    folder = run_folder(tmp_path / "run", good_text)
    (folder / "sparams.raw").unlink()
    with pytest.raises(RunFolderError, match="sparams.raw not found"):
        write_states(folder, tmp_path / "s2p")
    assert not (tmp_path / "s2p").exists()


@pytest.mark.parametrize("keep", [0.3, 0.5, 0.999])
def test_truncated_raw_fails_and_keeps_old_files(tmp_path, good_text, keep):
    out = tmp_path / "s2p"
    out.mkdir()
    (out / "okaphase_state_00.s2p").write_text("old\n")
    folder = run_folder(tmp_path / "run", good_text[:int(len(good_text) * keep)])
    with pytest.raises((RawFileError, BenchError)):
        write_states(folder, out)
    assert [p.name for p in out.iterdir()] == ["okaphase_state_00.s2p"]
    assert (out / "okaphase_state_00.s2p").read_text() == "old\n"


def test_garbled_number_fails(tmp_path, good_text):
    folder = run_folder(tmp_path / "run", good_text.replace("e-01", "e-0x", 1))
    with pytest.raises(RawFileError):
        write_states(folder, tmp_path / "s2p")


def test_run_folder_without_provenance_fails(tmp_path, good_text):
    folder = run_folder(tmp_path / "run", good_text)
    (folder / "run.sp").write_text("* some deck\n")
    with pytest.raises(RunFolderError, match="run at"):
        write_states(folder, tmp_path / "s2p")
    (folder / "cells.spice").unlink()
    with pytest.raises(RunFolderError, match="cells.spice"):
        write_states(folder, tmp_path / "s2p")


def test_gates_of_another_stub_length_fail(tmp_path):
    folder = run_folder(tmp_path / "run", synth.sparams_raw_text(FREQ, shifter(), j=2))
    with pytest.raises(GateError, match="differ"):
        write_states(folder, tmp_path / "s2p")
    assert len(write_states(folder, tmp_path / "s2p", j=2)) == 32


# ---------------------------------------------------------------- stub length from the corner
def test_stub_length_from_environment():
    assert stub_length(None) == 3
    assert stub_length("") == 3
    assert stub_length("2") == 2
    assert stub_length("4.0") == 4
    for bad in ("2.5", "three", "-1", "15", "nan"):
        with pytest.raises(GateError):
            stub_length(bad)


def test_every_extracted_cell_is_named_wherever_it_stands(tmp_path, good_text):
    folder = run_folder(tmp_path / "run", good_text)
    (folder / "cells.spice").write_text(
        "* The cells of bench sparams\n* fine_bit11_core, extracted by the project\n* fine_bit11_core\n"
        ".subckt fine_bit11_core P N\n* fine_bit11_core, extracted by Magic\n.ends fine_bit11_core\n"
        "* switch_array, extracted by the project\n* switch_array\n* lmatch_cap\n* line_node\n")
    (folder / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.include cells.spice\n"
                                   ".subckt lmatch_cap_load P50 PL VSS\n.ends lmatch_cap_load\n")
    text = write_states(folder, tmp_path / "s2p")[0].read_text(encoding="latin-1")
    assert ("! Netlist: fine_bit11_core and switch_array as their C-only extraction; lmatch_cap as its "
            "schematic with its extracted wiring beside it; every other block as its schematic.") in text


# ---------------------------------------------------------------- the attenuation states
def test_attenuation_states_are_written_with_their_pins(tmp_path):
    a = np.arange(16)
    s = np.zeros((16, FREQ.size, 2, 2), complex)
    s[:, :, 0, 1] = s[:, :, 1, 0] = (10 ** (-(1.3 + 0.5 * a) / 20))[:, None]
    s[:, :, 0, 0] = s[:, :, 1, 1] = 0.05
    text = "".join("".join(synth.state_plots(0, FREQ, s[k], att=k)) for k in range(16))
    folder = run_folder(tmp_path / "run", text)
    written = write_states(folder, tmp_path / "s2p", sweep="att")
    assert [p.name for p in written] == [f"okaphase_att_{k:02d}.s2p" for k in range(16)]
    np.testing.assert_allclose(skrf.Network(str(written[9])).s, s[9], atol=1e-9)
    head = written[9].read_text(encoding="latin-1")
    assert "attenuation state 9 (ATT = 9, WORD = 0, EQ = 0), nominal attenuation 4.5 dB" in head
    # the same raw file read as a run over the phase states is not one
    with pytest.raises(BenchError):
        write_states(folder, tmp_path / "s2p_word")
