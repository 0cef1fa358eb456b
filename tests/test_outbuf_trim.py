import numpy as np
import pytest

import outbuf_trim
from devmeasure import MeasureError


def test_code_bits_sign_and_magnitude():
    assert outbuf_trim.code_bits(5) == dict(T0=1, T1=0, T2=1, T3=0, T4=0, T5=1)
    assert outbuf_trim.code_bits(-16) == dict(T0=0, T1=0, T2=0, T3=0, T4=1, T5=0)
    assert outbuf_trim.code_bits(0)["T5"] == 0
    with pytest.raises(ValueError):
        outbuf_trim.code_bits(32)


def test_parse_codes():
    assert outbuf_trim.parse_codes("-2:1,5") == [-2, -1, 0, 1, 5]
    with pytest.raises(ValueError):
        outbuf_trim.parse_codes("-40:0")
    with pytest.raises(ValueError):
        outbuf_trim.parse_codes("one")


def linear_table(step=0.35, center=50.2):
    return {code: center + step * code for code in range(-31, 32)}


def test_summary_of_a_linear_table():
    figures = outbuf_trim.summary(linear_table())
    assert figures["untrimmed_pct"] == pytest.approx(50.2)
    assert figures["range_neg_pct"] == pytest.approx(-31 * 0.35)
    assert figures["range_pos_pct"] == pytest.approx(31 * 0.35)
    assert figures["largest_step_pct"] == pytest.approx(0.35)
    assert figures["monotonic"] == 1


def test_summary_finds_the_largest_step_either_way():
    for code, bump in ((15, 0.3), (-16, 0.3)):
        table = linear_table()
        for c in table:
            if c > code:
                table[c] += bump
        figures = outbuf_trim.summary(table)
        assert figures["largest_step_pct"] == pytest.approx(0.65)
        assert figures["largest_step_from"] == code


def test_summary_flags_a_step_the_wrong_way():
    table = linear_table()
    table[16] = table[15] - 0.2
    figures = outbuf_trim.summary(table)
    assert figures["monotonic"] == 0
    assert figures["smallest_step_pct"] == pytest.approx(-0.2)
    # a table whose duty falls with the code, as with swapped stages, is not monotonic either
    assert outbuf_trim.summary({c: 50 - 0.35 * c for c in range(-3, 4)})["monotonic"] == 0


def test_summary_refuses_a_table_without_code_0_or_with_nan():
    with pytest.raises(MeasureError):
        outbuf_trim.summary({1: 50.0, 2: 50.3})
    with pytest.raises(MeasureError):
        outbuf_trim.summary({0: 50.0, 1: float("nan")})
    with pytest.raises(MeasureError):
        outbuf_trim.summary({0: 50.0})


def test_balance_interpolates_the_zero_crossing():
    # an ideal detector reads (2D - 1) VDD, so it balances at 50 %; this one is offset to 49.8 %
    duties = [47.0, 49.5, 50.1, 53.0]
    differences = [2 * (d - 49.8) for d in duties]
    assert outbuf_trim.balance(duties, differences) == pytest.approx(49.8)
    assert outbuf_trim.balance(duties[::-1], differences[::-1]) == pytest.approx(49.8)
    # a detector with the opposite sign still balances where it crosses
    assert outbuf_trim.balance(duties, [-x for x in differences]) == pytest.approx(49.8)


def test_balance_refuses_no_crossing_or_garbled_input():
    with pytest.raises(MeasureError):
        outbuf_trim.balance([49.0, 51.0], [0.5, 1.5])
    with pytest.raises(MeasureError):
        outbuf_trim.balance([49.0, 51.0], [0.5])
    with pytest.raises(MeasureError):
        outbuf_trim.balance([49.0, np.nan], [-0.5, 0.5])
