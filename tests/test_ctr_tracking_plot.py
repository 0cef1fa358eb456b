import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc" / "plots"))

import ctr_tracking  # noqa: E402

LOG = """# logic bench ctr_tracking
# time_us temp_c ctr vctrl_v lock
5.9 -40.00 128 0.3190 1
6.9 -39.59 127 0.2790 1
7.9 -39.17 126 0.2950 0
"""


def test_columns():
    data = ctr_tracking.read_log(LOG)
    assert data["time_us"] == [5.9, 6.9, 7.9]
    assert data["ctr"] == [128, 127, 126]
    assert data["vctrl_v"][1] == pytest.approx(0.279)
    assert data["lock"] == [1, 1, 0]
    assert data["temp_c"][0] == -40.0


@pytest.mark.parametrize("bad", ["6.9 -39.59 127 0.2790", "6.9 -39.59 127 0.2790 1 2",
                                 "6.9 -39.59 127 nan 1", "6.9 -39.59 x 0.2790 1",
                                 "6.9 -39.59 127 0.2790 2", "6.9 -39.59 300 0.2790 1",
                                 "5.0 -39.59 127 0.2790 1"])
def test_garbled_line_fails(bad):
    with pytest.raises(ValueError):
        ctr_tracking.read_log(LOG.replace("6.9 -39.59 127 0.2790 1", bad))


def test_empty_log_fails():
    with pytest.raises(ValueError):
        ctr_tracking.read_log("# time_us temp_c ctr vctrl_v lock\n")
