import importlib.util
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from fukal.corners import ROOT
from fukal.ngspice import SimulationError
from model import startup


def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()
PERIOD = 8e-9


# phase error per reference edge

def test_phase_error_known_answer_and_sign():
    ref = PERIOD * np.arange(10)
    lagging = startup.phase_errors(ref, ref + 100e-12)
    leading = startup.phase_errors(ref, ref - 250e-12)
    assert lagging == pytest.approx(np.full(10, 100e-12), abs=1e-15)
    assert leading == pytest.approx(np.full(10, -250e-12), abs=1e-15)


def test_phase_error_is_nan_where_no_feedback_edge_is_near():
    ref = PERIOD * np.arange(6)
    fb = np.array([0.0, PERIOD, 2 * PERIOD]) + 50e-12
    errors = startup.phase_errors(ref, fb)
    assert errors[:3] == pytest.approx(np.full(3, 50e-12), abs=1e-15)
    assert np.all(np.isnan(errors[3:]))
    assert np.all(np.isnan(startup.phase_errors(ref, [])))


@pytest.mark.parametrize("ref, fb", [
    ([0.0], [0.0]),
    ([0.0, PERIOD, 0.5 * PERIOD], [0.0]),
    ([0.0, np.nan, 2 * PERIOD], [0.0]),
    ([0.0, PERIOD], [[0.0, 1.0]]),
])
def test_phase_error_refuses_garbled_edges(ref, fb):
    with pytest.raises(startup.StartupError):
        startup.phase_errors(ref, fb)


# settling time

def test_settled_at_takes_the_first_long_enough_run():
    ref = PERIOD * np.arange(100)
    errors = np.full(100, 1e-9)
    errors[10:20] = 5e-12       # too short a run
    errors[40:] = -15e-12       # the run that counts
    assert startup.settled_at(ref, errors, 20e-12, 32) == pytest.approx(40 * PERIOD)


def test_settled_at_in_both_orders_of_a_short_and_a_long_run():
    ref = PERIOD * np.arange(100)
    first = np.full(100, 1e-9)
    first[5:45] = 0.0
    first[60:70] = 0.0
    second = np.full(100, 1e-9)
    second[5:15] = 0.0
    second[50:90] = 0.0
    assert startup.settled_at(ref, first, 20e-12, 32) == pytest.approx(5 * PERIOD)
    assert startup.settled_at(ref, second, 20e-12, 32) == pytest.approx(50 * PERIOD)


def test_settled_at_never_counts_a_missing_edge_or_a_factor_of_two():
    ref = PERIOD * np.arange(50)
    errors = np.full(50, 10e-12)
    errors[20] = np.nan
    assert startup.settled_at(ref, errors, 20e-12, 32) is None
    assert startup.settled_at(ref, np.full(50, 40e-12), 20e-12, 32) is None
    assert startup.settled_at(ref, np.full(50, 19e-12), 20e-12, 32) == 0.0


def test_settled_at_refuses_garbled_input():
    with pytest.raises(startup.StartupError):
        startup.settled_at(np.arange(5), np.zeros(4))
    with pytest.raises(startup.StartupError):
        startup.settled_at(np.arange(5), np.zeros(5), band=0)


# the bench's lock-bit window check

def test_window_entry_is_the_start_of_the_last_run_inside():
    ref = PERIOD * np.arange(20)
    errors = np.full(20, 0.1e-9)
    errors[:5] = 2e-9
    errors[8] = -0.9e-9
    assert bench.window_entry(ref, errors, 15 * PERIOD) == pytest.approx(9 * PERIOD)
    assert bench.window_entry(ref, errors, 8 * PERIOD) is None
    assert bench.window_entry(ref, errors, None) is None


# model parameters and logs

def test_band_law_known_answer():
    params = dict(bench.NOMINAL)
    assert startup.band_frequency(params, 7, 0.8) == pytest.approx(4.0e9)
    assert startup.band_frequency(params, 7, 0.9) == pytest.approx(4.012e9)
    # one band step is about 58 MHz at 4 GHz, band 0 the highest
    step = 0.5 * (startup.band_frequency(params, 6, 0.8) - startup.band_frequency(params, 8, 0.8))
    assert step == pytest.approx(58e6, rel=0.01)
    assert startup.band_frequency(params, 8, 0.8) < 4.0e9


def test_band_placed_by_the_bench():
    params = bench.with_band_at(15, 4.1e9)
    assert startup.band_frequency(params, 15, 0.8) == pytest.approx(4.1e9)
    # Kvco near the target stays about 120 MHz/V at 4 GHz, scaled by f cubed
    slope = (startup.band_frequency(params, 15, 0.81) - startup.band_frequency(params, 15, 0.79)) / 0.02
    assert slope == pytest.approx(120e6 * (4.1 / 4.0) ** 3, rel=0.01)
    middle = bench.with_band_at(7.5, 4.0e9)
    upper, lower = (startup.band_frequency(middle, band, 0.8) for band in (7, 8))
    assert upper > 4.0e9 > lower


def test_params_must_be_complete():
    params = dict(bench.NOMINAL)
    del params["icp_up"]
    with pytest.raises(startup.StartupError, match="icp_up"):
        startup.check(params)
    with pytest.raises(startup.StartupError):
        startup.check(dict(bench.NOMINAL, coeffs=[4e9, 1e8]))
    with pytest.raises(startup.StartupError):
        startup.check(dict(bench.NOMINAL, reset_s="short"))


def test_unknown_scenario_is_refused():
    with pytest.raises(startup.StartupError):
        startup.scenario_text("no_such_case", 1)
    assert "32'h00000003" in startup.scenario_text(None, 1)
    assert "32'h00000001" in startup.scenario_text("start", 0)


def test_status_fields_known_answer():
    fields = startup.status_fields(0xcd)
    assert fields == {"state": "LOCKED", "cal_done": 1, "cal_fail": 0, "locked": 0, "lol": 1,
                      "ref_lost": 1}


def test_log_reading_refuses_unknown_bits_and_garbage(tmp_path):
    good = tmp_path / "good.log"
    good.write_text("state 2.0 3\nstatus 330.000 0000002d\n")
    entries = startup.read_log(good)
    assert entries[1] == ("status", pytest.approx(330e-9), [0x2d])
    unknown = tmp_path / "unknown.log"
    unknown.write_text("status 330.000 0000x02d\n")
    with pytest.raises(SimulationError, match="unknown"):
        startup.read_log(unknown)
    garbled = tmp_path / "garbled.log"
    garbled.write_text("status\n")
    with pytest.raises(SimulationError):
        startup.read_log(garbled)
    with pytest.raises(SimulationError):
        startup.read_log(tmp_path / "missing.log")


# reset test

def test_reset_output_is_parsed_and_garbage_refused():
    text = "running ctrl 00000002 icp 00\nunknown_outputs 3\n"
    assert bench.parse_reset(text) == (3, 2, "00")
    with pytest.raises(RuntimeError):
        bench.parse_reset("running ctrl 00000002 icp 00\n")
    with pytest.raises(RuntimeError):
        bench.parse_reset("")


needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="no iverilog")


@needs_icarus
def test_reset_test_passes_the_controller(tmp_path):
    unknown, ctrl, pins = bench.reset_test(tmp_path)
    assert unknown == 0
    assert (ctrl >> 3) & 3 == 0 and pins == "00"


@needs_icarus
def test_reset_test_catches_a_missing_reset(tmp_path, monkeypatch):
    copy = tmp_path / "root"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    shutil.copytree(ROOT / "tests" / "cases", copy / "tests" / "cases")
    sequencer = copy / "rtl" / "fukal_sequencer.sv"
    text = sequencer.read_text()
    assert "            band <= 4'd0;\n" in text
    sequencer.write_text(text.replace("            band <= 4'd0;\n", "", 1))
    monkeypatch.setattr(bench, "ROOT", copy)
    unknown, _, _ = bench.reset_test(tmp_path / "run")
    assert unknown > 0


@needs_icarus
def test_rtl_compiles_without_warnings_that_matter(tmp_path):
    sources = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(tmp_path / "x.vvp"),
                             *sources], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stderr.splitlines()
             if "warning" in line.lower() and "sorry" not in line.lower()]
    assert not lines, lines


def test_netlist_without_lf_is_told_apart(tmp_path):
    with_lf = tmp_path / "with.spice"
    with_lf.write_text("* cells\n.SUBCKT lf vss cp_out vtune vmid preset\n.ends lf\n")
    without = tmp_path / "without.spice"
    without.write_text("* The cells of bench logic\n.subckt lfx a b\n.ends\n")
    assert bench.defines_lf(with_lf)
    assert not bench.defines_lf(without)
    with pytest.raises(RuntimeError):
        bench.defines_lf(tmp_path / "missing.spice")


# lock detector, one inwin value a reference cycle

LOCK_BENCH = ROOT / "tests" / "cases" / "lock_detector_tb.sv"
LOCK_SOURCES = ("fukal_sync.sv", "fukal_reset_sync.sv", "fukal_lock.sv")
FIRST_WINDOW_LOCK = 530  # all clean from the start: lock at the end of the first count window


def parse_detector(text, cycles):
    """Changes of locked as (reference cycle, value) from the lock testbench's output."""
    changes, finished = [], None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "error:":
            raise RuntimeError(line)
        if words[0] == "locked" and len(words) == 3:
            if words[2] not in ("0", "1"):
                raise RuntimeError(f"locked is {words[2]} at cycle {words[1]}")
            changes.append((int(words[1]), int(words[2])))
        elif words[0] == "cycles" and len(words) == 2:
            finished = int(words[1])
    if finished != cycles:
        raise RuntimeError(f"the lock testbench ran {finished} of {cycles} cycles")
    return changes


def inwin_pattern(length, wide=(), every=None, start=0, stop=None):
    """inwin per reference cycle, clean except the wide cycles given and every nth in [start, stop)."""
    values = [1] * length
    if every:
        for cycle in range(start, length if stop is None else stop, every):
            values[cycle] = 0
    for cycle in wide:
        values[cycle] = 0
    return values


def rises(changes):
    return [cycle for cycle, value in changes if value == 1]


def falls(changes):
    return [cycle for cycle, value in changes[1:] if value == 0]


@pytest.fixture(scope="module")
def detector(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.skip("no iverilog")
    folder = tmp_path_factory.mktemp("lock")
    compiled = folder / "lock.vvp"
    sources = [str(ROOT / "rtl" / name) for name in LOCK_SOURCES] + [str(LOCK_BENCH)]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *sources],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    runs = iter(range(1000))

    def run(values, late=False, extra_every=0, lost_at=None, lost_for=0):
        pattern = folder / f"pattern_{next(runs)}.txt"
        pattern.write_text("".join(f"{value}\n" for value in values))
        arguments = [f"+pattern={pattern}", f"+cycles={len(values)}", f"+late={int(late)}",
                     f"+extra_every={extra_every}"]
        if lost_at is not None:
            arguments += [f"+lost_at={lost_at}", f"+lost_for={lost_for}"]
        result = subprocess.run(["vvp", "-n", str(compiled), *arguments], cwd=folder,
                                capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stderr
        return parse_detector(result.stdout, len(values))
    return run


def test_detector_output_is_parsed_and_garbage_refused():
    text = "locked 0 0\nlocked 530 1\nlocked 836 0\ncycles 1000\n"
    assert parse_detector(text, 1000) == [(0, 0), (530, 1), (836, 0)]
    with pytest.raises(RuntimeError):
        parse_detector("locked 0 0\nlocked 530 1\n", 1000)
    with pytest.raises(RuntimeError):
        parse_detector("locked 0 0\nlocked 12 x\ncycles 1000\n", 1000)
    with pytest.raises(RuntimeError):
        parse_detector("error: pattern entry 3 is not 0 or 1\ncycles 1000\n", 1000)
    with pytest.raises(RuntimeError):
        parse_detector("", 1000)


def test_detector_refuses_a_garbled_pattern(detector):
    with pytest.raises(RuntimeError, match="pattern entry"):
        detector([1] * 10 + [2] * 10)


@pytest.mark.parametrize("late", [False, True])
def test_lock_on_clean_cycles_from_the_start(detector, late):
    assert rises(detector(inwin_pattern(1000), late=late)) == [FIRST_WINDOW_LOCK]


@pytest.mark.parametrize("late", [False, True])
@pytest.mark.parametrize("start", [700, 701])
@pytest.mark.parametrize("run", [127, 128])
def test_lock_needs_exactly_128_clean_reference_cycles(detector, late, start, run):
    # a wide cycle every 64 before and after keeps any other run short
    values = inwin_pattern(start + run + 300, every=64, stop=start)
    values[start] = 0
    values[start + run + 1:] = inwin_pattern(300 - 1, every=64)
    values[start + run + 1] = 0
    locks = rises(detector(values, late=late))
    if run == 127:
        assert locks == []
    else:
        last_clean = start + run
        assert len(locks) == 1 and last_clean + 3 <= locks[0] <= last_clean + 5, locks


@pytest.mark.parametrize("late", [False, True])
@pytest.mark.parametrize("wide", [450, 451])
def test_one_wide_cycle_on_either_clk_ctl_edge_restarts_the_run(detector, late, wide):
    # Without it the detector locks at the first window end (cycle 530). A sampler
    # on the rising edge alone never sees one of the two parities.
    locks = rises(detector(inwin_pattern(1000, wide=[wide]), late=late))
    assert len(locks) == 1 and wide + 128 + 3 <= locks[0] <= wide + 128 + 5, locks


@pytest.mark.parametrize("late", [False, True])
@pytest.mark.parametrize("first", [800, 801])
def test_four_wide_cycles_in_32_clear_lock(detector, late, first):
    # only even or only odd cycles, so one parity falls between rising edges
    wide = [first, first + 10, first + 20, first + 30]
    changes = detector(inwin_pattern(1000, wide=wide), late=late)
    assert rises(changes)[0] == FIRST_WINDOW_LOCK
    assert falls(changes) and wide[-1] + 5 <= falls(changes)[0] <= wide[-1] + 7, changes


@pytest.mark.parametrize("late", [False, True])
@pytest.mark.parametrize("first", [800, 801])
def test_four_wide_cycles_spanning_exactly_32_clear_lock(detector, late, first):
    wide = [first, first + 10, first + 20, first + 31]
    changes = detector(inwin_pattern(1000, wide=wide), late=late)
    assert falls(changes) and wide[-1] + 5 <= falls(changes)[0] <= wide[-1] + 7, changes


@pytest.mark.parametrize("late", [False, True])
@pytest.mark.parametrize("first", [800, 801])
@pytest.mark.parametrize("wide", [(0, 10, 20), (0, 10, 20, 32)], ids=["three", "four_in_33"])
def test_three_wide_cycles_or_four_over_33_keep_lock(detector, late, first, wide):
    changes = detector(inwin_pattern(1000, wide=[first + offset for offset in wide]), late=late)
    assert changes == [(0, 0), (FIRST_WINDOW_LOCK, 1)]


def test_ref_lost_clears_lock_at_once(detector):
    # the clock stops at 800 and ref_lost follows at 804 until 844
    changes = detector(inwin_pattern(1500), lost_at=800, lost_for=40)
    assert rises(changes)[0] == FIRST_WINDOW_LOCK
    assert falls(changes) == [804]
    assert all(cycle > 844 + 128 for cycle in rises(changes)[1:])


@pytest.mark.parametrize("extra_every, locks", [(512, [FIRST_WINDOW_LOCK]), (256, [])])
def test_count_one_off_locks_and_two_off_does_not(detector, extra_every, locks):
    assert rises(detector(inwin_pattern(2000), extra_every=extra_every)) == locks


# pump enable ahead of CLOSE

def controls(enable, preset):
    """Result fields of a run from (times, levels) of en_cp and preset, in us, with no up or dn."""
    def changes(pairs):
        return (np.array([when * 1e-6 for when, _ in pairs]), np.array([level for _, level in pairs]))
    return {"controls": {"en_cp": changes(enable), "preset": changes(preset)},
            "up_edges": np.array([]), "dn_edges": np.array([])}


def failed(checks):
    return [name for name, passed, _ in checks if not passed]


def test_pump_lead_known_answer():
    # en_cp with preset at 1.0 us, CLOSE at 1.6 us (0.6 us lead) or at 1.4 us (0.4 us)
    preset_early = [(0, 0), (1.0, 1), (1.6, 0)]
    assert failed(bench.pump_checks(controls([(0, 0), (1.0, 1)], preset_early), 1)) == []
    short = bench.pump_checks(controls([(0, 0), (1.0, 1)], [(0, 0), (1.0, 1), (1.4, 0)]), 1)
    assert failed(short) == ["en_cp high 0.5 us before every CLOSE"]
    assert "0.400 us" in [detail for name, _, detail in short if "before every" in name][0]


def test_pump_raised_at_close_fails_twice():
    # as the sequencer did before: en_cp rises in the cycle that preset falls
    checks = bench.pump_checks(controls([(0, 0), (1.6, 1)], [(0, 0), (1.0, 1), (1.6, 0)]), 1)
    assert failed(checks) == ["en_cp high 0.5 us before every CLOSE", "en_cp rises only with preset high"]


def test_pump_lead_counts_from_the_last_rise_in_both_orders():
    # a drop of en_cp during the preset restarts the lead; the worst CLOSE decides
    dropped = controls([(0, 0), (1.0, 1), (1.3, 0), (1.4, 1)], [(0, 0), (1.0, 1), (1.6, 0)])
    assert "en_cp high 0.5 us before every CLOSE" in failed(bench.pump_checks(dropped, 1))
    preset = [(0, 0), (1.0, 1), (2.0, 0), (3.0, 1), (3.2, 0)]
    late_short = controls([(0, 0), (1.0, 1), (2.5, 0), (3.0, 1)], preset)
    preset_first = [(0, 0), (1.0, 1), (1.2, 0), (3.0, 1), (4.0, 0)]
    first_short = controls([(0, 0), (1.0, 1), (1.1, 0), (1.1, 1)], preset_first)
    for run in (late_short, first_short):
        assert failed(bench.pump_checks(run, 2)) == ["en_cp high 0.5 us before every CLOSE"]
    # en_cp low at a preset fall, after a rise long before
    off = controls([(0, 0), (0.5, 1), (1.5, 0)], [(0, 0), (1.0, 1), (2.0, 0)])
    assert "en_cp high 0.5 us before every CLOSE" in failed(bench.pump_checks(off, 1))


def test_pump_pulse_under_preset_and_missing_close_fail():
    run = controls([(0, 0), (1.0, 1)], [(0, 0), (1.0, 1), (2.0, 0)])
    run["up_edges"] = np.array([1.5e-6])
    assert failed(bench.pump_checks(run, 1)) == ["no pump pulse before CLOSE"]
    run["up_edges"] = np.array([0.5e-6, 2.5e-6])
    run["dn_edges"] = np.array([2.6e-6])
    assert failed(bench.pump_checks(run, 1)) == []
    assert failed(bench.pump_checks(run, 2)) == ["at least 2 CLOSE entries"]


@pytest.mark.parametrize("broken", [
    {},
    {"controls": {"en_cp": (np.array([0.0]), np.array([0]))}},
    {"controls": {"en_cp": (np.array([]), np.array([])), "preset": (np.array([0.0]), np.array([0]))}},
    {"controls": {"en_cp": (np.array([0.0, 1e-6]), np.array([0, 2])),
                  "preset": (np.array([0.0]), np.array([0]))}},
    {"controls": {"en_cp": (np.array([1e-6, 0.0]), np.array([0, 1])),
                  "preset": (np.array([0.0]), np.array([0]))}},
])
def test_pump_checks_refuse_a_missing_or_garbled_trace(broken):
    with pytest.raises(RuntimeError):
        bench.pump_checks(dict(broken, up_edges=np.array([]), dn_edges=np.array([])), 0)


CASES = Path(__file__).resolve().parent / "cases"


def test_control_levels_known_answer():
    levels = startup.read_levels(CASES / "startup_controls_edges.txt", startup.EVENTS, startup.CONTROLS)
    times, values = levels["en_cp"]
    assert times == pytest.approx([0.0, 1.052e-6, 3.0e-6])
    assert list(values) == [0, 1, 0]
    times, values = levels["preset"]
    assert times == pytest.approx([0.0, 1.052e-6, 2.212e-6])
    assert list(values) == [0, 1, 0]
    # en_cp with preset at VCO, CLOSE 1.160 us later
    run = {"controls": levels, "up_edges": np.array([2.221e-6]), "dn_edges": np.array([])}
    checks = bench.pump_checks(run, 1)
    assert failed(checks) == []
    assert "1.160" in checks[1][2]


@pytest.mark.parametrize("name", ["startup_controls_unknown.txt", "startup_controls_short.txt",
                                  "missing_controls.txt"])
def test_control_levels_refuse_unknown_short_or_missing(name):
    with pytest.raises(SimulationError):
        startup.read_levels(CASES / name, startup.EVENTS, startup.CONTROLS)


def test_control_levels_refuse_an_unlisted_node():
    with pytest.raises(startup.StartupError):
        startup.read_levels(CASES / "startup_controls_edges.txt", startup.EVENTS, ("en_vco",))


def test_pump_lead_is_not_judged_where_the_wrapper_takes_the_pump_away():
    run = controls([(0, 0), (1.0, 1), (1.6, 0)], [(0, 0), (1.0, 1), (1.6, 0)])
    assert failed(bench.pump_checks(run, 1)) == ["en_cp high 0.5 us before every CLOSE"]
    assert failed(bench.pump_checks(run, 1, taken_away=True)) == []
    run["up_edges"] = np.array([1.2e-6])
    assert failed(bench.pump_checks(run, 1, taken_away=True)) == ["no pump pulse before CLOSE"]
