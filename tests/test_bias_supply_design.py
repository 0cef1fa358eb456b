import numpy as np
import pytest

import bias
import bias_supply
import measure
import pll


def test_estimate_parts_add_up():
    fast, slow, both = bias_supply.estimate("ff", -0.275, 1.11)
    loop = bias.kick_loop(0.85, 0.9)
    times = np.arange(0, 60e-6, 5e-9)
    assert fast == pytest.approx(np.max(np.abs(pll.ramp_response(times, 0.00275, 0.0, loop))))
    assert slow == pytest.approx(np.max(np.abs(pll.ramp_response(times, 0.0111, 6.6e-6 * 0.765, loop))))
    # opposite signs partly cancel, the same sign adds
    assert both < fast
    assert bias_supply.estimate("ff", 0.275, 1.11)[2] > fast
    assert bias_supply.estimate("ff", 0.0, 1.11) == pytest.approx((0.0, slow, slow))
    # twice the pushing, twice the error
    assert bias_supply.estimate("ff", -0.55, 2.22)[2] == pytest.approx(2 * both)


@pytest.mark.parametrize("args", [("nokit", 0.1, 1.0), ("tt", float("nan"), 1.0), ("tt", 0.1, float("inf"))])
def test_estimate_garbled_input_fails(args):
    with pytest.raises(measure.MeasureError):
        bias_supply.estimate(*args)


def test_vctrl_deck_ties_or_holds_vctrl():
    tied = bias_supply.deck_for(0.735, -0.01, "vmid")
    assert "evctrl vctrl 0 vmid 0 1" in tied and "vvctrl" not in tied
    held = bias_supply.deck_for(0.735, -0.01, "0.28")
    assert "vvctrl vctrl 0 0.28" in held and "vvctrl vctrl 0 0.35" not in held
