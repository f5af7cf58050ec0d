import ctypes
import importlib.util
import subprocess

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
CONSTANTS = bench.firmware_constants()
CODES = CONSTANTS["codes"]
TIMEOUT = CONSTANTS["timeout_polls"]

CTRL, BAND, STATUS, COUNT, ID = 0x00, 0x04, 0x08, 0x0C, 0x10
START, NSEL, AUTO_RECAL, ICP_SHIFT, BAND_FORCE = 0x01, 0x02, 0x04, 3, 0x20
CAL_DONE, CAL_FAIL, LOCKED, LOL, REF_LOST = 0x08, 0x10, 0x20, 0x40, 0x80
OFF, BIAS, VCO, SEARCH, CLOSE, LOCKED_STATE, FAIL = range(7)
IDENTIFIER = 0x464B4C01

READ = ctypes.CFUNCTYPE(ctypes.c_uint32, ctypes.c_void_p, ctypes.c_uint32)
WRITE = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32, ctypes.c_uint32)
WAIT = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32)


class Hal(ctypes.Structure):
    _fields_ = [("read", READ), ("write", WRITE), ("wait_us", WAIT), ("context", ctypes.c_void_p)]


class Config(ctypes.Structure):
    _fields_ = [("n", ctypes.c_uint), ("icp", ctypes.c_uint), ("auto_recal", ctypes.c_uint)]


@pytest.fixture(scope="module")
def routine(tmp_path_factory):
    folder = tmp_path_factory.mktemp("firmware")
    library = folder / "libfukal.so"
    result = subprocess.run(
        ["gcc", *startup.FIRMWARE_FLAGS, "-shared", "-o", str(library),
         str(ROOT / "firmware" / "fukal_bringup.c")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    loaded = ctypes.CDLL(str(library))
    loaded.fukal_bring_up.restype = ctypes.c_int
    loaded.fukal_bring_up.argtypes = [ctypes.POINTER(Hal), ctypes.POINTER(Config)]
    return loaded


class Macro:
    """Register block of the macro as firmware sees it, on a clock of HAL waits.

    A run started at time 0 of its own goes through BIAS, VCO and SEARCH, then
    CLOSE until lock_at (us) and LOCKED after it, or FAIL from fail_at. After a
    write that restarts or stops the sequencer, the next stale_reads STATUS
    reads still carry the old snapshot, with locked, cal_done and cal_fail
    cleared when hide is set, as the register block does, and left in place
    when it is not.
    """

    def __init__(self, lock_at=17.4, fail_at=None, ref_lost_at=None, stale_reads=2, hide=True,
                 ctrl=NSEL, started=None, identifier=IDENTIFIER):
        self.time = 0.0
        self.ctrl = ctrl
        self.started = started
        self.lock_at, self.fail_at, self.ref_lost_at = lock_at, fail_at, ref_lost_at
        self.stale_reads, self.hide = stale_reads, hide
        self.stale, self.old = 0, 0
        self.identifier = identifier
        self.trace = []
        self.hal = Hal(READ(self.read), WRITE(self.write), WAIT(self.wait), None)

    def snapshot(self):
        if not self.ctrl & START or self.started is None:
            return OFF
        age = self.time - self.started
        if self.fail_at is not None and age >= self.fail_at:
            return FAIL | CAL_FAIL
        for state, until in ((BIAS, 0.5), (VCO, 1.6), (SEARCH, 13.0)):
            if age < until:
                return state
        if self.lock_at is None or age < self.lock_at:
            return CLOSE | CAL_DONE
        return LOCKED_STATE | CAL_DONE | LOCKED

    def status(self):
        word = self.snapshot()
        if self.stale:
            self.stale -= 1
            word = self.old & ~(LOCKED | CAL_DONE | CAL_FAIL) if self.hide else self.old
        if self.ref_lost_at is not None and self.time >= self.ref_lost_at:
            word = (word & ~LOCKED) | REF_LOST
        return word

    def read(self, context, offset):
        value = {CTRL: self.ctrl, STATUS: None, ID: self.identifier}.get(offset, 0)
        if offset == STATUS:
            value = self.status()
        self.trace.append(("read", self.time, offset, value))
        return value

    def write(self, context, offset, value):
        self.trace.append(("write", self.time, offset, value))
        if offset != CTRL:
            return
        fields = START | NSEL | (3 << ICP_SHIFT) | BAND_FORCE
        restart = value & START and (not self.ctrl & START or (self.ctrl ^ value) & fields)
        if restart or not value & START:
            self.old, self.stale = self.snapshot(), self.stale_reads
        if restart:
            self.started = self.time
        self.ctrl = value

    def wait(self, context, microseconds):
        self.trace.append(("wait", self.time, microseconds))
        self.time += microseconds

    def ctrl_writes(self):
        return [value for kind, _, offset, *rest in self.trace if kind == "write" and offset == CTRL
                for value in rest]

    def waits(self):
        return sum(1 for entry in self.trace if entry[0] == "wait")


def bring_up(routine, macro, n=32, icp=0, auto_recal=0):
    config = Config(n, icp, auto_recal)
    code = routine.fukal_bring_up(ctypes.byref(macro.hal), ctypes.byref(config))
    names = {value: name for name, value in CODES.items()}
    return names[code]


# known answers on the fake register block

def test_lock_from_reset_known_answer(routine):
    macro = Macro(lock_at=17.4)
    assert bring_up(routine, macro, n=32) == "OK"
    assert macro.ctrl_writes() == [START | NSEL]
    # one wait of 1 us a poll, so the first read at or after 17.4 us is at 18 us
    assert macro.waits() == 18
    assert macro.time == pytest.approx(18.0)


@pytest.mark.parametrize("n, icp, auto_recal, word", [
    (31, 0, 0, START),
    (32, 2, 0, START | NSEL | (2 << ICP_SHIFT)),
    (31, 1, 1, START | AUTO_RECAL | (1 << ICP_SHIFT)),
])
def test_ctrl_word_follows_the_request(routine, n, icp, auto_recal, word):
    macro = Macro(lock_at=15.1)
    assert bring_up(routine, macro, n=n, icp=icp, auto_recal=auto_recal) == "OK"
    assert macro.ctrl_writes() == [word]
    assert macro.waits() == 16


def test_cal_fail_known_answer(routine):
    macro = Macro(fail_at=11.2)
    assert bring_up(routine, macro) == "ERROR_CAL_FAIL"
    assert macro.waits() == 12


def test_ref_lost_during_the_search(routine):
    macro = Macro(ref_lost_at=5.3)
    assert bring_up(routine, macro) == "ERROR_REF_LOST"
    assert macro.waits() == 6


def test_ref_lost_before_start_writes_nothing(routine):
    macro = Macro(ref_lost_at=0.0)
    assert bring_up(routine, macro) == "ERROR_REF_LOST"
    assert not [entry for entry in macro.trace if entry[0] == "write"]


def test_timeout_counted_in_waits(routine):
    macro = Macro(lock_at=None)
    assert bring_up(routine, macro) == "ERROR_TIMEOUT"
    assert macro.waits() == TIMEOUT == 25


@pytest.mark.parametrize("lock_at, result, waits", [
    (24.5, "OK", 25),
    (25.5, "ERROR_TIMEOUT", 25),
])
def test_timeout_edge(routine, lock_at, result, waits):
    macro = Macro(lock_at=lock_at)
    assert bring_up(routine, macro) == result
    assert macro.waits() == waits


def test_wrong_identifier_touches_nothing(routine):
    macro = Macro(identifier=0x464B4C02)
    assert bring_up(routine, macro) == "ERROR_NO_DEVICE"
    assert not [entry for entry in macro.trace if entry[0] != "read"]


@pytest.mark.parametrize("n, icp", [(30, 0), (33, 0), (32, 4)])
def test_bad_request_touches_nothing(routine, n, icp):
    macro = Macro()
    assert bring_up(routine, macro, n=n, icp=icp) == "ERROR_ARGUMENT"
    assert macro.trace == []


# switch of N while locked

@pytest.mark.parametrize("hide", [True, False])
@pytest.mark.parametrize("stale_reads", [1, 3])
def test_switch_never_takes_the_old_lock(routine, hide, stale_reads):
    # locked at N = 32 long ago; the new lock comes 16.6 us after the write
    macro = Macro(lock_at=16.6, ctrl=START | NSEL, started=-100.0, stale_reads=stale_reads,
                  hide=hide)
    assert macro.status() & LOCKED
    assert bring_up(routine, macro, n=31) == "OK"
    assert macro.ctrl_writes() == [START]
    assert macro.waits() == 17


def test_stale_lock_without_a_restart_is_not_awaited(routine):
    # the same word again does not restart the sequencer, so the lock stands
    macro = Macro(ctrl=START | NSEL, started=-100.0)
    assert bring_up(routine, macro, n=32) == "OK"
    assert macro.waits() == 0


def test_failed_search_is_stopped_before_a_retry(routine):
    # FAIL with the same word: the routine writes start to 0, sees OFF, and starts again
    failed = Macro(fail_at=0.0, ctrl=START | NSEL, started=-100.0)

    def clear_fail_on_stop(context, offset, value, original=failed.write):
        original(context, offset, value)
        if offset == CTRL and not value & START:
            failed.fail_at = None

    failed.hal.write = WRITE(clear_fail_on_stop)
    assert bring_up(routine, failed, n=32) == "OK"
    assert failed.ctrl_writes() == [NSEL, START | NSEL]
    assert failed.waits() == 2 + 18


# the bench's reading of the routine's results

def test_constants_from_the_header_and_a_garbled_header(tmp_path):
    assert CODES["OK"] == 0 and len(set(CODES.values())) == len(CODES)
    text = (ROOT / "firmware" / "fukal_bringup.h").read_text()
    for garbled in (text.replace("FUKAL_LOCK_TIMEOUT_POLLS", "FUKAL_LOCK_POLLS"),
                    text.replace("FUKAL_ERROR_TIMEOUT = 3", "FUKAL_ERROR_TIMEOUT = 2"),
                    text.replace("FUKAL_ERROR_REF_LOST", "FUKAL_ERROR_REFERENCE")):
        header = tmp_path / "fukal_bringup.h"
        header.write_text(garbled)
        with pytest.raises(RuntimeError):
            bench.firmware_constants(header)
    with pytest.raises(RuntimeError):
        bench.firmware_constants(tmp_path / "missing.h")


def test_calls_read_from_a_known_log():
    log = startup.read_log(ROOT / "tests" / "cases" / "firmware_controller.log")
    calls = bench.firmware_calls(log, CODES)
    assert [call["result"] for call in calls] == ["OK", "ERROR_TIMEOUT"]
    assert [call["n"] for call in calls] == [32, 31]
    assert bench.ctrl_writes(calls[0]) == [(pytest.approx(510e-9), 0x03)]
    assert bench.ctrl_writes(calls[1]) == [(pytest.approx(4110e-9), 0x01)]
    assert bench.waits_after_start(calls[0]) == 3
    assert bench.waits_after_start(calls[1]) == 2
    assert calls[1]["returned"] == pytest.approx(6290e-9)


@pytest.mark.parametrize("edit", [
    lambda lines: [line for line in lines if not line.startswith("firmware_done")],
    lambda lines: [line for line in lines if not line.startswith("firmware_call")],
    lambda lines: [line.replace("firmware_done 6290.000 3", "firmware_done 6290.000 9")
                   for line in lines],
    lambda lines: [line.replace("firmware_wait 570.000 1", "firmware_wait 570.000")
                   for line in lines],
    lambda lines: lines[:12] + ["firmware_bad_address 600.000 00000024"] + lines[12:],
    lambda lines: [line for line in lines if not line.startswith("firmware")],
])
def test_missing_or_garbled_results_fail(tmp_path, edit):
    lines = (ROOT / "tests" / "cases" / "firmware_controller.log").read_text().splitlines()
    path = tmp_path / "controller.log"
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(RuntimeError):
        bench.firmware_calls(startup.read_log(path), CODES)


def test_run_seen_between_a_call_and_its_return():
    ref = 8e-9 * np.arange(100)
    times = 1e-9 * np.arange(800)
    result = {
        "ref_edges": ref, "phase_error": 1e-12 * np.arange(100),
        "vtune": {"time": times, "value": times * 1e6},
        "frequency": {"time": times, "value": 4e9 + times * 1e12},
        "pump_scale": {"time": times, "value": np.ones(800)},
        "statuses": [(t * 1e-9, startup.status_fields(word)) for t, word in
                     ((100, 0x2d), (300, 0x05), (400, 0x03), (600, 0x2d), (700, 0x2d))],
        "states": [(350e-9, "SEARCH"), (590e-9, "LOCKED")],
        "locked_at": 100e-9,
    }
    cut = bench.between(result, 204e-9, 650e-9)
    # edges 26 to 81, counted from the write at 204 ns
    assert cut["ref_edges"][0] == pytest.approx(4e-9)
    assert cut["ref_edges"][-1] == pytest.approx(444e-9)
    assert cut["phase_error"][0] == pytest.approx(26e-12)
    assert cut["vtune"]["value"][-1] == pytest.approx(650e-9 * 1e6)
    # the lock read before the write belongs to the old run
    assert cut["locked_at"] == pytest.approx(396e-9)
    assert cut["status"]["state"] == "LOCKED"
    assert cut["states"] == [(pytest.approx(146e-9), "SEARCH"), (pytest.approx(386e-9), "LOCKED")]
    later = bench.between(result, 0.0, 350e-9)
    assert later["locked_at"] == pytest.approx(100e-9) and later["status"]["state"] == "LOCKED"
    with pytest.raises(RuntimeError):
        bench.between(result, 710e-9, 720e-9)


def test_unreadable_result_line_fails(tmp_path):
    path = tmp_path / "controller.log"
    path.write_text("firmware_call 210.000 20 0 0\nfirmware_done 3750.000 zz\n")
    with pytest.raises(SimulationError):
        startup.read_log(path)


def test_a_firmware_case_that_cannot_run_fails_the_bench(tmp_path, monkeypatch, capsys):
    def broken(*args, **kwargs):
        raise SimulationError("no run")

    monkeypatch.setattr(bench, "paths", lambda: (tmp_path / "h", tmp_path / "n", tmp_path))
    monkeypatch.setattr(bench, "reset_test", lambda folder: (0, 0x02, "00"))
    monkeypatch.setattr(bench.startup, "run", broken)
    assert bench.main(["firmware_n31"]) == 1
    printed = capsys.readouterr().out
    assert "firmware_failures = 1" in printed
    assert "failures = 0" in printed


def test_vpi_driver_builds(tmp_path):
    module = startup.build_firmware(tmp_path)
    assert module.exists()


def test_a_routine_still_running_fails_its_case_without_breaking_the_run(tmp_path):
    lines = (ROOT / "tests" / "cases" / "firmware_controller.log").read_text().splitlines()
    last_done = max(index for index, line in enumerate(lines) if line.startswith("firmware_done"))
    path = tmp_path / "controller.log"
    path.write_text("\n".join(lines[:last_done] + lines[last_done + 1:]) + "\n")
    log = startup.read_log(path)
    with pytest.raises(bench.StillRunning):
        bench.firmware_calls(log, CODES)
    found = bench.firmware_case_timeout()["checks"]({"log": log})
    assert len(found) == 1
    assert found[0][:2] == ("routine returned before the run ended", False)
    assert "never returned" in found[0][2]

