import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import swing  # noqa: E402
from fukal.measure import MeasureError  # noqa: E402


def sine(amplitude, offset=0.9, frequency=4e9, phase=0.0):
    time_axis = np.linspace(0, 10e-9, 4001)
    return time_axis, offset + amplitude * np.sin(2 * np.pi * frequency * time_axis + phase)


def test_swing_is_the_differential_peak():
    # 0.4 V a side in antiphase is 0.8 V of differential peak, not 0.4 or 1.6
    time_axis, tankp = sine(0.4)
    _, tankn = sine(0.4, phase=np.pi)
    assert swing.tank_swing(time_axis, tankp, tankn, 2e-9) == pytest.approx(0.8, rel=1e-3)
    assert swing.tank_swing(time_axis, tankn, tankp, 2e-9) == pytest.approx(0.8, rel=1e-3)


def test_swing_reads_only_after_start():
    time_axis, tankp = sine(0.4)
    _, tankn = sine(0.4, phase=np.pi)
    growing = np.where(time_axis < 5e-9, 0.5, 1.0)
    assert swing.tank_swing(time_axis, 0.9 + (tankp - 0.9) * growing, 0.9 + (tankn - 0.9) * growing,
                            6e-9) == pytest.approx(0.8, rel=1e-3)
    assert swing.tank_swing(time_axis, 0.9 + (tankp - 0.9) * growing[::-1],
                            0.9 + (tankn - 0.9) * growing[::-1], 6e-9) == pytest.approx(0.4, rel=1e-3)


def test_smallest_in_both_orders():
    points = [(0.92, 0, 0.35), (0.71, 15, 0.35)]
    assert swing.smallest(points) == (0.71, 15, 0.35)
    assert swing.smallest(points[::-1]) == (0.71, 15, 0.35)


def test_missing_or_garbled_input_fails():
    time_axis, tankp = sine(0.4)
    with pytest.raises(MeasureError):
        swing.smallest([])
    with pytest.raises(MeasureError):
        swing.tank_swing(time_axis, tankp[:-1], tankp[:-1], 0)
    garbled = tankp.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        swing.tank_swing(time_axis, garbled, tankp, 0)
    with pytest.raises(MeasureError):
        swing.tank_swing(time_axis, tankp, tankp, 20e-9)


def test_loads_are_added_only_where_missing(tmp_path):
    (tmp_path / "spice").mkdir()
    for name in swing.LOADS:
        (tmp_path / "spice" / f"{name}.spice").write_text(f".subckt {name} a b\n.ends {name}\n")
    text = swing.with_loads(".subckt lf x y\nR1 x y 1k\n.ends lf\n", tmp_path)
    assert text.count(".subckt lf") == 1
    for name in ("bias", "vco_buf", "prescaler", "out_buf"):
        assert f".subckt {name} " in text
    with pytest.raises(FileNotFoundError):
        swing.with_loads("", tmp_path / "none")


def level_at(pwl, at):
    values = [float(word) for word in pwl[pwl.index("(") + 1:-1].split()]
    times, levels = values[0::2], values[1::2]
    return float(np.interp(at, times, levels))


def test_band_sources_step_through_the_order():
    sources = swing.band_sources(1.8)
    ends = swing.slot_ends()
    assert len(set(swing.ORDER)) == 16
    for index, band in enumerate(swing.ORDER):
        middle = ends[index] - swing.READ / 2
        code = sum(1 << bit for bit, source in zip((3, 2, 1, 0), sources) if level_at(source, middle) > 0.9)
        assert code == band
    # one bit moves at each step
    for before, after in zip(swing.ORDER, swing.ORDER[1:]):
        assert bin(before ^ after).count("1") == 1
