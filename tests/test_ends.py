import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ends  # noqa: E402
from fukal import corners  # noqa: E402
from fukal.measure import MeasureError  # noqa: E402


# count error of the search's comparison

def test_one_count_is_a_256th_of_the_reference_times_n():
    # 15.625 MHz slow is one count at N = 32, not two or a half
    assert ends.count_error(4e9 - 15.625e6) == pytest.approx(-1.0)
    assert ends.count_error(4e9 + 2 * 15.625e6) == pytest.approx(2.0)
    assert ends.count_error(3.875e9 - 15.136719e6, target=3.875e9, ratio=31) == pytest.approx(-1.0, abs=1e-4)


def test_slow_band_reads_negative():
    assert ends.count_error(3.946e9) == pytest.approx(-3.456, abs=1e-3)
    assert ends.count_error(4.03e9) > 0


@pytest.mark.parametrize("frequency", [np.nan, np.inf, 0.0, -4e9])
def test_unusable_frequency_fails(frequency):
    with pytest.raises(MeasureError):
        ends.count_error(frequency)


# resistor and MIM corners set high

def test_high_passives_give_the_high_crossing():
    raised = corners.set_passives(corners.header("ff"), corners.high_end).splitlines()[1:]
    assert raised == corners.header("ff_passives_high").splitlines()[1:]
    assert corners.set_passives(corners.header("ss"), corners.high_end) == corners.header("ss")


def test_high_passives_at_typical():
    raised = corners.set_passives(corners.header("tt"), corners.high_end)
    assert "parameters_res_high.spice" in raised and "parameters_cap_high.spice" in raised
    assert "rescap/res_high__cap_high.spice" in raised and "rescap/res_high__cap_high__lin.spice" in raised
    assert "_nom" not in raised and "typical" not in raised


@pytest.mark.parametrize("change", [
    lambda text: "\n".join(line for line in text.splitlines() if "__lin" not in line),
    lambda text: text.replace(".include", "* .include"),
    lambda text: text + next(line for line in text.splitlines() if "parameters_cap_" in line) + "\n",
    lambda text: text.replace("parameters_res_nom", "parameters_res_mid"),
])
def test_high_passives_fail_on_missing_doubled_or_unknown_lines(change):
    with pytest.raises(ValueError):
        corners.set_passives(change(corners.header("tt")), corners.high_end)
