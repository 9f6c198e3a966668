import numpy as np
import pytest

from okameas.supply import phase_change

F = np.linspace(2.40e9, 2.50e9, 11)
W = np.arange(32)


def delay_line(extra_deg=None):
    """S21 of an ideal 32-state shifter, each state lagging by extra_deg[w] more at every frequency."""
    phi = W[:, None] * 11.25 * F[None, :] / 2.45e9 + 30.0
    if extra_deg is not None:
        phi = phi + np.asarray(extra_deg, float)[:, None]
    return 0.5 * np.exp(-1j * np.radians(phi))


def test_known_change_and_its_sign():
    extra = 0.5 * W
    c = phase_change(delay_line(extra), delay_line(), F)
    assert np.allclose(c.per_state, extra)
    assert c.worst_state == 31 and c.worst_deg == pytest.approx(15.5)
    assert c.common_deg == pytest.approx(extra.mean())
    assert c.rms_deg == pytest.approx(np.sqrt(np.mean(extra ** 2)))
    assert c.rms_about_mean_deg == pytest.approx(np.std(extra))
    # the other way round the lag is a lead
    back = phase_change(delay_line(), delay_line(extra), F)
    assert back.common_deg == pytest.approx(-extra.mean())
    assert back.worst_deg == pytest.approx(15.5)


def test_common_change_is_no_spread():
    c = phase_change(delay_line(np.full(32, 2.0)), delay_line(), F)
    assert c.rms_deg == pytest.approx(2.0)
    assert c.rms_about_mean_deg == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(3, 20), (20, 3)])
def test_worst_state_in_both_orders(first, second):
    extra = np.zeros(32)
    extra[first] = 1.5
    extra[second] = -0.7
    c = phase_change(delay_line(extra), delay_line(), F)
    assert c.worst_state == first and c.worst_deg == pytest.approx(1.5)


def test_change_across_the_cut_wraps():
    before = delay_line(np.full(32, 179.0))
    after = delay_line(np.full(32, 181.0))
    assert phase_change(after, before, F).worst_deg == pytest.approx(2.0)


def test_worst_frequency_is_found():
    s = delay_line()
    t = s.copy()
    t[5, 7] *= np.exp(-1j * np.radians(4.0))
    c = phase_change(t, s, F)
    assert c.worst_state == 5 and c.worst_freq_hz == pytest.approx(F[7])


@pytest.mark.parametrize("bad", [
    lambda s: s[:31],
    lambda s: s[:, :10],
    lambda s: np.where(np.arange(32)[:, None] == 4, np.nan, s),
])
def test_mismatched_or_garbled_runs_fail(bad):
    s = delay_line()
    with pytest.raises(ValueError):
        phase_change(bad(s), s, F)


def test_grid_off_the_band_fails():
    f = np.linspace(2.0e9, 2.3e9, 11)
    with pytest.raises(ValueError, match="does not cover the band"):
        phase_change(delay_line(), delay_line(), f)
