import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import bench

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402

RUN = ROOT / "tests" / "cases" / "plots_run"
SPEC = RUN / "fukal" / "spec"
PLOTS = ["step_response.png", "bands.png", "tuning.png", "phase_noise.png", "lock_transient.png"]


def copied_run(tmp_path):
    target = tmp_path / "signoff"
    shutil.copytree(RUN, target)
    return target


def run_plots(*words):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), *words],
                          capture_output=True, text=True, cwd=ROOT)


# known answers

def test_lock_time_is_the_first_edge_that_holds_the_band():
    table, lock = plots.read_lock(SPEC / "model" / "tt")
    # -25 ps at 112 ns breaks the hold, so a reading without the magnitude would give 104 ns
    assert lock == pytest.approx(120e-9, abs=1e-12)
    assert table.shape == (48, 4)
    assert table[3, 1] == 4 and np.isnan(table[0, 3])


def test_bands_read_in_hz():
    table = plots.read_bands(SPEC / "osc" / "tt")
    assert table[2, 2] == pytest.approx(4.26e9)
    assert table[3, 1] == pytest.approx(4.05e9)


def test_tuning_reads_the_band_and_its_slope_in_hz_per_volt():
    band, runs, curve = plots.read_tuning(SPEC / "model" / "tt")
    assert band == 5
    assert runs[2].tolist() == pytest.approx([0.8, 4.0e9])
    assert curve[0, 2] == pytest.approx(120e6)


def test_step_reads_transistors_then_model():
    step = plots.read_step(SPEC / "loop" / "tt")
    assert step[1].tolist() == pytest.approx([-60e-12, -55e-12])


def test_every_plot_is_drawn_from_one_run(tmp_path):
    result = run_plots("all", str(RUN), "CI run of test", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    for name in PLOTS:
        assert (tmp_path / name).stat().st_size > 1000
    assert "not redrawn" in result.stdout


# missing and garbled inputs

@pytest.mark.parametrize("missing", ["loop/tt/step.csv", "osc/tt/bands.csv", "model/tt/tuning.csv",
                                     "noise/tt/phase_noise.csv", "model/tt/lock_n32.csv"])
def test_a_missing_input_fails_the_command(tmp_path, missing):
    run = copied_run(tmp_path)
    (run / "fukal" / "spec" / missing).unlink()
    result = run_plots("all", str(run), "CI run of test", "--out", str(tmp_path / "out"))
    assert result.returncode != 0
    assert "not drawn" in result.stderr
    drawn = [name for name in PLOTS if (tmp_path / "out" / name).exists()]
    assert len(drawn) == len(PLOTS) - 1


def test_a_missing_run_folder_fails(tmp_path):
    result = run_plots("all", str(tmp_path / "nothing"), "CI run of test", "--out", str(tmp_path))
    assert result.returncode != 0


def test_a_lock_time_off_the_bench_figure_fails(tmp_path):
    run = copied_run(tmp_path)
    log = run / "fukal" / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("lock_n32_us = 0.120", "lock_n32_us = 0.240"))
    with pytest.raises(plots.PlotError, match="printed"):
        plots.read_lock(log.parent)


def test_a_trace_that_never_locks_fails(tmp_path):
    run = copied_run(tmp_path)
    path = run / "fukal" / "spec" / "model" / "tt" / "lock_n32.csv"
    lines = path.read_text().splitlines()
    lines[30] = lines[30].rsplit(",", 1)[0] + ",3e-11"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError, match="never holds"):
        plots.read_lock(path.parent)


def test_garbled_or_renamed_columns_fail(tmp_path):
    run = copied_run(tmp_path)
    osc = run / "fukal" / "spec" / "osc" / "tt" / "bands.csv"
    osc.write_text(osc.read_text().replace("4.11e+09", "4.1le+09"))
    with pytest.raises(plots.PlotError, match="unreadable"):
        plots.read_bands(osc.parent)
    lock = run / "fukal" / "spec" / "model" / "tt" / "lock_n32.csv"
    lock.write_text(lock.read_text().replace("time_s,band,vtune_v", "time_s,vtune_v,band"))
    with pytest.raises(plots.PlotError, match="columns"):
        plots.read_lock(lock.parent)


def test_swapped_band_edges_fail(tmp_path):
    run = copied_run(tmp_path)
    path = run / "fukal" / "spec" / "osc" / "tt" / "bands.csv"
    path.write_text(path.read_text().replace("2,4.11e+09,4.26e+09", "2,4.26e+09,4.11e+09"))
    with pytest.raises(plots.PlotError, match="top"):
        plots.read_bands(path.parent)


def test_tuning_tables_of_two_bands_fail(tmp_path):
    run = copied_run(tmp_path)
    path = run / "fukal" / "spec" / "model" / "tt" / "tuning.csv"
    path.write_text(path.read_text().replace("5,1.3,", "6,1.3,"))
    with pytest.raises(plots.PlotError, match="bands"):
        plots.read_tuning(path.parent)


# the model bench's trace of the lock from reset

def start_up_result():
    time = np.arange(0, 101) * 1e-9
    return {
        "ref_edges": np.arange(1, 12) * 8e-9,
        "phase_error": np.array([np.nan, 1e-9, -5e-10, 1e-10, 1e-11] + [0.0] * 6),
        "vtune": {"time": time, "value": 0.5 + time * 1e6},
        "band_code": {"time": time, "value": np.where(time < 40e-9, 8.0, 4.0)},
    }


def test_lock_trace_takes_band_and_vtune_at_the_reference_edges():
    table = bench.lock_trace(start_up_result())
    assert table.shape == (11, 4)
    assert table[3].tolist()[:3] == pytest.approx([32e-9, 8, 0.532])
    assert table[4, 1] == 4
    assert np.isnan(table[0, 3]) and table[2, 3] == pytest.approx(-5e-10)


def test_lock_trace_is_thinned_to_its_rows():
    table = bench.lock_trace(start_up_result(), rows=4)
    assert table[:, 0].tolist() == pytest.approx([8e-9, 32e-9, 56e-9, 80e-9])


def test_lock_trace_is_read_back_by_the_plot(tmp_path):
    bench.write_lock_trace(tmp_path / "lock_n32.csv", start_up_result())
    table = plots.read_csv(tmp_path / "lock_n32.csv", bench.TRACE_COLUMNS.split(","))
    assert table.shape == (11, 4)


def test_lock_trace_without_a_band_trace_fails():
    result = start_up_result()
    del result["band_code"]
    with pytest.raises(bench.BenchError):
        bench.lock_trace(result)
    result = start_up_result()
    result["vtune"]["time"] = result["vtune"]["time"][::-1]
    with pytest.raises(bench.BenchError):
        bench.lock_trace(result)


def test_tuning_tables_are_read_back_by_the_plot(tmp_path):
    from fukal.tuning import TuningCurve

    curve = TuningCurve([0.35, 0.55, 0.8, 1.05, 1.3], [3.95e9, 3.97e9, 4.0e9, 4.03e9, 4.06e9])
    bench.write_tuning(tmp_path, {"band": 5, "curve": curve})
    band, runs, spline = plots.read_tuning(tmp_path)
    assert band == 5
    assert runs[:, 1].tolist() == pytest.approx(curve.frequencies.tolist())
    assert spline[0, 0] == pytest.approx(0.35) and spline[-1, 0] == pytest.approx(1.3)
    assert spline[45, 2] == pytest.approx(curve.slope(spline[45, 0]), rel=1e-6)
