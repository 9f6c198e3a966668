import math

import numpy as np
import pytest

from okameas.model import (MODES, SW1_ON, SW2_ON, FitError, SwitchFit, branches, fit_branch, fit_cell,
                           log_errors)

FREQ = np.linspace(2.40e9, 2.50e9, 11)
SW1 = SwitchFit(ron=3.9, coff=94e-15, cj=29e-15)
SW2 = SwitchFit(ron=2.6, coff=138e-15, cj=138e-15 * 29 / 94)   # in SW1's ratio cj / coff


def stamp(y3, i, j, y):
    y3[:, i, i] += y
    if j is not None:
        y3[:, j, j] += y
        y3[:, i, j] -= y
        y3[:, j, i] -= y


def cell_admittance(sw1=SW1, sw2=SW2, freq=FREQ):
    """Y[f, 3, 3] of the model cell, ports A, B, M, in each mode."""
    omega = 2 * math.pi * np.asarray(freq)
    out = {}
    for mode in MODES:
        y3 = np.zeros((omega.size, 3, 3), complex)
        series = 1 / sw1.ron if SW1_ON[mode] else 1j * omega * sw1.coff
        stamp(y3, 0, 2, series)
        stamp(y3, 1, 2, series)
        stamp(y3, 0, None, 1j * omega * sw1.cj)
        stamp(y3, 1, None, 1j * omega * sw1.cj)
        stamp(y3, 2, None, 1j * omega * (2 * sw1.cj + sw2.cj))
        stamp(y3, 2, None, 1 / sw2.ron if SW2_ON[mode] else 1j * omega * sw2.coff)
        out[mode] = y3
    return out


def assert_close(fit, truth, tol=0.01):
    for name in ("ron", "coff", "cj"):
        assert getattr(fit, name) == pytest.approx(getattr(truth, name), rel=tol), name


# KNOWN CELLS
def test_known_cell_comes_back():
    fit = fit_cell(FREQ, cell_admittance())
    assert_close(fit.sw1, SW1)
    assert_close(fit.sw2, SW2)


def test_factor_of_two_is_seen():
    doubled = SwitchFit(ron=2 * SW1.ron, coff=SW1.coff, cj=2 * SW1.cj)
    fit = fit_cell(FREQ, cell_admittance(sw1=doubled, sw2=SW2))
    assert fit.sw1.ron == pytest.approx(2 * SW1.ron, rel=0.01)
    assert fit.sw1.cj == pytest.approx(2 * SW1.cj, rel=0.01)
    assert fit.sw1.coff == pytest.approx(SW1.coff, rel=0.01)


def test_sw2_sum_is_kept_when_its_split_differs():
    other = SwitchFit(ron=2.6, coff=100e-15, cj=60e-15)
    fit = fit_cell(FREQ, cell_admittance(sw2=other))
    assert fit.sw2.coff + fit.sw2.cj == pytest.approx(160e-15, rel=1e-6)
    assert fit.sw2.cj / fit.sw2.coff == pytest.approx(SW1.cj / SW1.coff, rel=1e-6)


def test_off_loss_within_the_residual_is_accepted():
    y = cell_admittance()
    y["connection"][:, 2, 2] += 3e-4
    fit = fit_cell(FREQ, y)
    assert_close(fit.sw2, SW2)


def test_branch_fit():
    omega = 2 * math.pi * FREQ
    branch = fit_branch(FREQ, 0.25 + 1j * omega * 100e-15)
    assert branch.conductance == pytest.approx(0.25)
    assert branch.capacitance == pytest.approx(100e-15)
    assert branch.residual < 1e-9


def test_branches_of_a_known_matrix():
    y = cell_admittance()["propagation"]
    parts = branches(y)
    omega = 2 * math.pi * FREQ
    assert np.allclose(parts["am"], 1j * omega * SW1.coff)
    assert np.allclose(parts["a"], 1j * omega * SW1.cj)
    assert np.allclose(parts["ab"], 0)


# SWAPPED OR GARBLED INPUT
def test_swapped_modes_raise():
    y = cell_admittance()
    y["connection"], y["propagation"] = y["propagation"], y["connection"]
    with pytest.raises(FitError, match="should be"):
        fit_cell(FREQ, y)


def test_swapped_ports_raise():
    y = {mode: a[:, [2, 1, 0]][:, :, [2, 1, 0]] for mode, a in cell_admittance().items()}
    with pytest.raises(FitError):
        fit_cell(FREQ, y)


def test_missing_frequency_raises():
    y = cell_admittance()
    with pytest.raises(FitError):
        fit_cell(None, y)
    with pytest.raises(FitError):
        fit_cell(FREQ[:-1], y)
    with pytest.raises(FitError):
        fit_cell(FREQ[:1], {mode: a[:1] for mode, a in y.items()})


def test_missing_mode_raises():
    y = cell_admittance()
    del y["short"]
    with pytest.raises(FitError, match="short"):
        fit_cell(FREQ, y)


def test_nan_raises():
    y = cell_admittance()
    y["short"][4, 0, 0] = np.nan
    with pytest.raises(FitError, match="not finite"):
        fit_cell(FREQ, y)
    bad = FREQ.copy()
    bad[3] = np.nan
    with pytest.raises(FitError):
        fit_cell(bad, cell_admittance())


def test_wrong_shape_raises():
    y = {mode: a[:, :2, :2] for mode, a in cell_admittance().items()}
    with pytest.raises(FitError, match="shape"):
        fit_cell(FREQ, y)
    with pytest.raises(FitError, match="shape"):
        fit_branch(FREQ, np.ones((11, 2)))


def test_non_reciprocal_raises():
    y = cell_admittance()
    y["connection"][:, 0, 2] *= 1.5
    with pytest.raises(FitError, match="reciprocal"):
        fit_cell(FREQ, y)


# NON-PHYSICAL CELLS
def test_negative_capacitance_raises():
    with pytest.raises(FitError, match="not physical"):
        fit_cell(FREQ, cell_admittance(sw1=SwitchFit(ron=3.9, coff=94e-15, cj=-29e-15)))


def test_large_residual_raises():
    omega = 2 * math.pi * FREQ
    # an inductive branch: its susceptance falls with frequency, which G + j omega C cannot follow
    with pytest.raises(FitError, match="residual"):
        fit_branch(FREQ, 1 / (1j * omega * 1e-9) + 1j * omega * 1e-15 * (FREQ / 2.45e9) ** 40)


def test_modes_that_disagree_raise():
    y = cell_admittance()
    y["short"] = cell_admittance(sw1=SwitchFit(ron=8.0, coff=94e-15, cj=29e-15))["short"]
    with pytest.raises(FitError, match="SW1 Ron"):
        fit_cell(FREQ, y)


# SIMULATOR LOGS
def test_log_errors():
    assert log_errors("Doing analysis at TEMP = 27\nNo. of Data Rows : 11\n") == []
    assert log_errors("Error: no such vector ia\n")
    assert log_errors("Warning: Transient op finished successfully\n")
    assert log_errors("doAnalyses: TRAN:  Timestep too small\n")


# EXTRACTED AGAINST SCHEMATIC
def _ladder(extra_deg):
    """s21[w, f] of an ideal delay line with extra_deg(w, f) more phase lag."""
    from okameas.sparams import F0, STEP_DEG
    w = np.arange(32)[:, None]
    lag = w * STEP_DEG * FREQ[None, :] / F0 + extra_deg(w, FREQ[None, :])
    return np.exp(-1j * np.deg2rad(lag)) * np.ones((32, FREQ.size))


def test_phase_shift_rms_of_a_ramp():
    from okameas.sparams import phase_shift_rms
    ramp = 0.5
    got = phase_shift_rms(_ladder(lambda w, f: ramp * w * f / 2.45e9), _ladder(lambda w, f: 0 * w * f), FREQ)
    expect = ramp * 2.50 / 2.45 * math.sqrt(np.mean(np.arange(32) ** 2))
    assert got.value == pytest.approx(expect, rel=1e-9)
    assert got.freq_hz == pytest.approx(2.50e9)


def test_phase_shift_rms_is_symmetric_and_zero_for_equal_ladders():
    from okameas.sparams import phase_shift_rms
    a = _ladder(lambda w, f: 0.3 * w * (w % 3) + 0 * f)
    b = _ladder(lambda w, f: 0 * w * f)
    assert phase_shift_rms(a, b, FREQ).value == pytest.approx(phase_shift_rms(b, a, FREQ).value)
    assert phase_shift_rms(a, a, FREQ).value == pytest.approx(0, abs=1e-9)


def test_phase_shift_rms_refuses_unequal_shapes():
    from okameas.sparams import phase_shift_rms
    with pytest.raises(ValueError):
        phase_shift_rms(_ladder(lambda w, f: 0 * w * f)[:31], _ladder(lambda w, f: 0 * w * f), FREQ)
