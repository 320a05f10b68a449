import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import records_model as rm  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_at_swing_log_log_known_answer():
    # thd rising as the square of the swing: 0.04 % at 0.15 V, 0.16 % at 0.3 V, 0.64 % at 0.6 V
    swings, thds = [0.15, 0.3, 0.6], [0.04, 0.16, 0.64]
    assert rm.at_swing(swings, thds, 0.3) == pytest.approx(0.16)
    assert rm.at_swing(swings, thds, 0.45) == pytest.approx(0.16 * 1.5 ** 2, rel=1e-9)
    assert rm.at_swing(swings, [-40, -34, -28], 0.45, log_values=False) == pytest.approx(-34 + 6 * math.log(1.5) / math.log(2))


def test_at_swing_outside_or_falling_fails():
    with pytest.raises(MeasureError):
        rm.at_swing([0.15, 0.3], [0.04, 0.16], 0.7)
    with pytest.raises(MeasureError):
        rm.at_swing([0.3, 0.15], [0.16, 0.04], 0.2)
    with pytest.raises(MeasureError):
        rm.at_swing([0.15, 0.3], [0.0, 0.16], 0.2)


def test_compression_point_known_answer_after_a_rise():
    # the gain rises 0.5 dB, then falls: 0.5 dB down at 0.4 V in, 2 dB down at 0.8 V in; linear in dB against
    # log input, -1 dB lies a third of the way from 0.4 to 0.8 V, at 0.4 * 2^(1/3); the swings follow by 10
    inputs = [0.1, 0.2, 0.4, 0.8]
    gains = [0.0, 0.5, -0.5, -2.0]
    vin, vout = rm.compression_point(inputs, [10 * x for x in inputs], gains)
    assert vin == pytest.approx(0.4 * 2 ** (1 / 3), rel=1e-9)
    assert vout == pytest.approx(4 * 2 ** (1 / 3), rel=1e-9)
    # the first crossing, not a later one after a recovery
    vin, _ = rm.compression_point(inputs + [1.6, 3.2], [10 * x for x in inputs + [1.6, 3.2]], gains + [0.2, -3.0])
    assert vin == pytest.approx(0.4 * 2 ** (1 / 3), rel=1e-9)
    # another depth
    assert rm.compression_point(inputs, inputs, gains, drop=2.0)[0] == pytest.approx(0.8)


def test_compression_point_refuses_a_sweep_that_does_not_reach_it_or_is_garbled():
    with pytest.raises(MeasureError):
        rm.compression_point([0.1, 0.2, 0.4], [1, 2, 4], [0.0, -0.3, -0.9])
    with pytest.raises(MeasureError):
        rm.compression_point([0.4, 0.2, 0.1], [4, 2, 1], [-2.0, -0.5, 0.0])
    with pytest.raises(MeasureError):
        rm.compression_point([0.1, 0.2, 0.4], [1, 2, 4], [0.0, float("nan"), -2.0])
    with pytest.raises(MeasureError):
        rm.compression_point([0.1, 0.2], [1, 2, 4], [0.0, -2.0])
    with pytest.raises(MeasureError):
        # already 1 dB down at the smallest tone: no crossing inside the sweep
        rm.compression_point([0.1, 0.2], [1, 2], [-1.5, -2.0])


def test_db_apart_both_orders():
    assert rm.db_apart(0.2, 0.1, "%") == pytest.approx(20 * math.log10(2))
    assert rm.db_apart(0.1, 0.2, "%") == pytest.approx(-20 * math.log10(2))
    assert rm.db_apart(-35.0, -38.0, "dBc") == pytest.approx(3.0)
    assert rm.db_apart(-38.0, -35.0, "dBc") == pytest.approx(-3.0)
    with pytest.raises(MeasureError):
        rm.db_apart(0.1, 0.0, "%")
    with pytest.raises(MeasureError):
        rm.db_apart(0.1, 0.1, "V")


def test_transistor_points_read_and_garbled():
    points = rm.transistor_points(ROOT / "doc" / "records" / "transistor_tt.csv")
    assert points[("thd", "300")]["thd_pct"] > 0
    assert points[("im3", "300")]["im3_dbc"] < 0
    with pytest.raises(MeasureError):
        rm.transistor_points(CASES / "records_transistor_short.csv")
    with pytest.raises(MeasureError):
        rm.transistor_points(CASES / "no_such_records.csv")
