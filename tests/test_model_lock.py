import numpy as np
import pytest

import lock
import pll


def nominal(gain=1.0):
    return pll.scaled(pll.Loop(40e-6, 150e6, 4), gain)


def test_residual_error_is_half_a_step_and_a_count():
    assert lock.residual_error(6.0, 5) == pytest.approx(0.03 + 1 / 160)
    with pytest.raises(lock.LockError):
        lock.residual_error(-1.0, 5)
    with pytest.raises(lock.LockError):
        lock.residual_error(float("nan"), 5)


def test_release_in_lock_stays_quiet():
    last, settle, widths = lock.release(nominal(), 0.0, 100e-12)
    assert last == 0 and settle == 0.0
    assert np.max(np.abs(widths)) < 1e-15


def test_release_sign_of_the_pulses():
    # a fast ring makes FB lead, so DN pulses (negative) come first
    _, _, fast = lock.release(nominal(), 0.02, 100e-12)
    _, _, slow = lock.release(nominal(), -0.02, 100e-12)
    first_fast = fast[np.nonzero(fast)[0][0]]
    first_slow = slow[np.nonzero(slow)[0][0]]
    assert first_fast < 0 < first_slow


def test_release_matches_the_linear_loop_for_a_small_error():
    # 0.2 % error: the peak phase error of the linear loop is about the integral of the error
    # response, and the tri-state detector stays inside one cycle
    loop = nominal()
    _, _, widths = lock.release(loop, 0.002, 1e-9)
    t = np.arange(1, widths.size + 1) * loop.tref
    linear = pll.ramp_response(t, 0.002, 0.0, loop)
    assert np.max(np.abs(widths)) == pytest.approx(np.max(np.abs(linear)), rel=0.1)


def test_larger_error_and_lower_gain_take_longer():
    t_small = lock.release(nominal(), 0.01, 80e-12)[1]
    t_large = lock.release(nominal(), 0.04, 80e-12)[1]
    t_low_gain = lock.release(nominal(0.8), 0.04, 80e-12)[1]
    assert t_small < t_large < t_low_gain


def test_sequence_adds_up():
    total, parts = lock.lock_time(nominal(), 4.0, 100e-12)
    assert parts["search"] == pytest.approx((3 * 16 + 2 * 32 + 5 * lock.DECISION_OVERHEAD) * 10e-9)
    assert parts["neighbour"] == pytest.approx((32 + lock.DECISION_OVERHEAD) * 10e-9)
    assert parts["flag"] == pytest.approx(320e-9)
    assert total == pytest.approx(sum(v for k, v in parts.items() if k != "error"))


@pytest.mark.parametrize("order", [(1, -1), (-1, 1)])
def test_lock_time_takes_the_worse_sign(monkeypatch, order):
    slow_sign = order[0]

    def fake_release(loop, error, threshold):
        return 0, (2e-6 if np.sign(error) == slow_sign else 1e-6), np.zeros(1)

    monkeypatch.setattr(lock, "release", fake_release)
    total, parts = lock.lock_time(nominal(), 4.0, 100e-12)
    assert parts["phase_lock"] == 2e-6
    assert np.sign(parts["error"]) == slow_sign


def test_no_lock_fails():
    with pytest.raises(lock.LockError):
        lock.release(nominal(), 0.04, 1e-15, max_cycles=200)
