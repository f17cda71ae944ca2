"""meas.settle: settling waveforms with known settling times."""
import numpy as np
import pytest

from meas.settle import settling_time, time_in_band, SettleError

TAU, T0 = 1e-9, 2e-9
T = np.linspace(0, 30e-9, 30001)  # 1 ps steps


def step(t=T, up=True, v0=0.0, v1=1.0):
    e = np.where(t < T0, 1.0, np.exp(-(t - T0) / TAU))
    return v1 - (v1 - v0) * e if up else v0 + (v1 - v0) * e


@pytest.mark.parametrize("up", [True, False])
def test_exponential(up):
    v = step(up=up)
    final = 1.0 if up else 0.0
    ts = settling_time(T, v, T0, final, 1e-3)
    assert ts == pytest.approx(TAU * np.log(1000), rel=1e-4)


def test_late_glitch_counts():
    """The last exit from the band counts: a glitch at 20-21 ns sets t_s = 21 ns - t0."""
    v = step()
    g = (T >= 20e-9) & (T <= 21e-9)
    v[g] += 5e-3 * np.sin(np.pi * (T[g] - 20e-9) / 1e-9)
    ts = settling_time(T, v, T0, 1.0, 1e-3)
    # sin falls back to 1e-3/5e-3 at 21 ns - asin(0.2)/pi ns
    want = 21e-9 - np.arcsin(0.2) / np.pi * 1e-9 - T0
    assert ts == pytest.approx(want, rel=1e-4)


def test_ringing_both_signs():
    """Ringing whose last excursion is above, then below, the final value."""
    for sign in (1, -1):
        w = 2 * np.pi * 1e9
        v = 1 + sign * np.where(T < T0, -1, np.exp(-(T - T0) / 3e-9) * np.cos(w * (T - T0)))
        ts = settling_time(T, v, T0, 1.0, 1e-2)
        after = T >= T0 + ts + 1e-12
        assert np.all(np.abs(v[after] - 1) <= 1e-2)
        assert abs(v[np.searchsorted(T, T0 + ts) - 2] - 1) > 1e-2 - 1e-4
        assert ts == pytest.approx(3e-9 * np.log(100), rel=0.1)


def test_planted_errors():
    v = step()
    good = settling_time(T, v, T0, 1.0, 1e-3)
    # factor of 2 in the band, or in the time axis: beyond 1%
    assert abs(settling_time(T, v, T0, 1.0, 2e-3) / good - 1) > 0.01
    assert abs(settling_time(2 * T, v, 2 * T0, 1.0, 1e-3) / good - 1) > 0.01
    # flipped sign of the final value, or the other edge (a falling step against
    # the rising final): it never settles, and says so
    with pytest.raises(SettleError, match="not settled"):
        settling_time(T, v, T0, -1.0, 1e-3)
    with pytest.raises(SettleError, match="not settled"):
        settling_time(T, step(up=False), T0, 1.0, 1e-3)


def test_already_settled_and_bad_inputs():
    v = step()
    assert settling_time(T, v, 25e-9, 1.0, 1e-3) == 0.0
    with pytest.raises(ValueError, match="outside the record"):
        settling_time(T, v, 40e-9, 1.0, 1e-3)
    with pytest.raises(ValueError, match="band"):
        settling_time(T, v, T0, 1.0, -1e-3)
    with pytest.raises(ValueError, match="fall"):
        settling_time(T[::-1], v, T0, 1.0, 1e-3)


def test_time_in_band_ramp():
    """A ramp of 1 V/ns leaving 0.5 V +- 1 mV: out 1 ns + 1 ps after it passed 0.5 V."""
    v = np.where(T < 10e-9, 0.5, 0.5 + (T - 10e-9) * 1e9)
    got = time_in_band(T, v, 9e-9, 0.5, 1e-3, 20e-9)
    assert got == pytest.approx(1e-9 + 1e-12, rel=1e-6)


def test_time_in_band_stays():
    """A value that stays in the band up to t_end gives t_end - t0."""
    v = np.full_like(T, 0.3)
    assert time_in_band(T, v, 5e-9, 0.3, 1e-3, 12e-9) == pytest.approx(7e-9)


def test_time_in_band_out_at_start():
    """Outside the band at t0: zero."""
    v = np.full_like(T, 0.3)
    assert time_in_band(T, v, 5e-9, 0.31, 1e-3, 12e-9) == 0.0


def test_time_in_band_falling_exit():
    """A fall below the band counts as well: 2 V/ns down from 1 V, band 2 mV, out 1 ps
    after the fall starts."""
    v = np.where(T < 4e-9, 1.0, 1.0 - (T - 4e-9) * 2e9)
    assert time_in_band(T, v, 1e-9, 1.0, 2e-3, 8e-9) == pytest.approx(3e-9 + 1e-12, rel=1e-6)


def test_time_in_band_interval_outside_record():
    with pytest.raises(ValueError):
        time_in_band(T, step(), 25e-9, 1.0, 1e-3, 31e-9)
