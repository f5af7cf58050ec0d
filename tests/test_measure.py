import numpy as np
import pytest

from fukal import measure


def square(frequency, stop, step=1e-12, delay=0.0, high=1.8):
    time = np.arange(0.0, stop, step)
    value = np.where(np.sin(2 * np.pi * frequency * (time - delay)) >= 0, high, 0.0)
    return time, value


def test_crossings_interpolates_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.crossings(time, value, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(time, value, 0.25, "fall") == pytest.approx([2.75])


def test_crossings_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")


def test_frequency_known_answer():
    time = np.linspace(0, 10e-9, 20001)
    value = np.sin(2 * np.pi * 4.0e9 * time)
    assert measure.frequency(time, value, 0.0) == pytest.approx(4.0e9, rel=1e-4)
    # half and double are both caught
    assert abs(measure.frequency(time, value, 0.0) / 2.0e9 - 1) > 0.5


def test_frequency_needs_edges():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, np.zeros_like(time), 0.5)


def test_ratio_counts_whole_cycles():
    fast = np.arange(0, 100) * 0.25e-9
    slow = fast[::32][:3]
    assert measure.ratio(slow, fast) == 32
    slow31 = fast[::31][:3]
    assert measure.ratio(slow31, fast) == 31


def test_ratio_rejects_unequal_periods_and_too_few_edges():
    fast = np.arange(0, 100) * 0.25e-9
    with pytest.raises(measure.MeasureError):
        measure.ratio(np.array([fast[0], fast[31], fast[63]]), fast)
    with pytest.raises(measure.MeasureError):
        measure.ratio(np.array([fast[0], fast[32]]), fast)


def test_phase_errors_sign_and_size():
    ref = np.arange(10) * 8e-9
    late = ref + 100e-12
    early = ref - 40e-12
    assert measure.phase_errors(ref, late) == pytest.approx(np.full(10, 100e-12))
    assert measure.phase_errors(ref, early) == pytest.approx(np.full(10, -40e-12))


def test_phase_errors_missing_edge_fails():
    ref = np.arange(10) * 8e-9
    fb = np.delete(ref, 5) + 10e-12
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(ref, fb)


def test_run_fails_on_a_missing_vector(tmp_path):
    from fukal.ngspice import SimulationError, run
    deck = """* missing vector
V1 a 0 1
R1 a 0 1k
.control
op
print v(nothere)
.endc
.end
"""
    with pytest.raises(SimulationError):
        run(deck, tmp_path, "missing")


def test_run_passes_a_clean_deck(tmp_path):
    from fukal.ngspice import run
    deck = """* clean
V1 a 0 1
R1 a 0 1k
.control
op
print v(a)
.endc
.end
"""
    assert "v(a) = 1" in run(deck, tmp_path, "clean")


def test_stall_only_at_the_end_is_recognised():
    from fukal.ngspice import stalled_at_end
    end = 'doAnalyses: TRAN:  Timestep too small; time = 5.4e-08, timestep = 5e-24: trouble with node "x"'
    assert stalled_at_end(end, 54e-9)
    assert not stalled_at_end(end, 60e-9)
    middle = end.replace("5.4e-08", "2.7e-08")
    assert not stalled_at_end(middle + "\n" + end, 54e-9)
    assert not stalled_at_end("all fine", 54e-9)


def test_stall_at_the_end_does_not_hide_other_errors(tmp_path, monkeypatch):
    import subprocess

    from fukal import ngspice

    class Finished:
        returncode = 1
        stdout = ('doAnalyses: TRAN:  Timestep too small; time = 5.4e-08, timestep = 5e-24\n'
                  'tran simulation(s) aborted\n')
        stderr = ""

    monkeypatch.setattr(subprocess, "run", lambda *a, **k: Finished())
    assert "Timestep" not in ngspice.run("* x\n.end\n", tmp_path, "stall", stop=54e-9)
    Finished.stdout += "Error: no such vector tank\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("* x\n.end\n", tmp_path, "stall", stop=54e-9)
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("* x\n.end\n", tmp_path, "stall", stop=60e-9)


def test_a_transient_operating_point_is_noted(tmp_path, monkeypatch, capsys):
    import subprocess

    from fukal import ngspice

    class Finished:
        returncode = 0
        stdout = "Note: Transient op started\nNote: Transient op finished successfully\n"
        stderr = ""

    monkeypatch.setattr(subprocess, "run", lambda *a, **k: Finished())
    ngspice.run("* x\n.end\n", tmp_path, "fallback")
    assert "fallback.sp took its operating point from ngspice's transient op" in capsys.readouterr().err
    Finished.stdout = "Note: Starting source stepping\nNote: Source stepping completed\n"
    ngspice.run("* x\n.end\n", tmp_path, "newton")
    assert "transient op" not in capsys.readouterr().err
