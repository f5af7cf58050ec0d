#!/usr/bin/env python3
"""Logic bench: the controller RTL closed around the behavioural loop, and its reset test."""

import os
import re
import subprocess
import sys
import time
import traceback
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fukal.corners import header as corner_header  # noqa: E402
from fukal.ngspice import cells_text  # noqa: E402
from model import startup  # noqa: E402

# Fixed nominal model, typed in from the first loop's tt block runs: band 7 near
# 4.0 GHz at vmid, about 58 MHz a band step, Kvco about 120 MHz/V at 4 GHz, pump
# 247 uA each way, reset pulse 190 ps, divider delay about 0.3 ns, and 200 fF on
# cp_out and 350 fF on vtune from the blocks.
NOMINAL = {
    "fref": 125e6,
    "vmid": 0.8,
    "band_ref": 7,
    "coeffs": [4.0e9, 120e6, 0.0, 0.0],
    "inv_f2_per_band": 2 * 58e6 / 4.0e9 ** 3,
    "icp_up": 247e-6,
    "icp_dn": 247e-6,
    "reset_s": 190e-12,
    "div_delay_s": 0.3e-9,
    "c_cp_out": 200e-15,
    "c_vtune": 350e-15,
}

LOCK_LIMIT = 20e-6
PHASE_BAND = 20e-12
WINDOW = 0.7e-9
TUNING = (0.35, 1.30)
FREQUENCY_TOLERANCE = 100e-6
# The pump's dump node and replica amplifier need this long from en_cp to settle.
PUMP_LEAD = 0.5e-6
# scenarios whose wrapper takes the pump away as CLOSE begins
PUMP_TAKEN = ("pump_dead", "firmware_pump_dead")


def target(nsel):
    return (31 + nsel) * NOMINAL["fref"]


def with_band_at(band, frequency):
    """Nominal params with the range moved so that band (may be fractional) sits at frequency at vmid.

    The tuning slope of band_ref is scaled by the cube of the shift, so that
    Kvco near the target stays what it is in the nominal range, as it does when
    only the fixed capacitance of the tank moves.
    """
    params = dict(NOMINAL, coeffs=list(NOMINAL["coeffs"]))
    inverse = 1.0 / frequency ** 2 - (band - params["band_ref"]) * params["inv_f2_per_band"]
    shifted = 1.0 / np.sqrt(inverse)
    ratio = shifted / params["coeffs"][0]
    params["coeffs"] = [shifted] + [value * ratio ** 3 for value in params["coeffs"][1:]]
    return params


# checks shared by the cases

def final_value(trace):
    return float(trace["value"][-1])


def lock_checks(result, nsel):
    checks = []
    status = result["status"]
    checks.append(("locked at the end", status["locked"] == 1 and status["state"] == "LOCKED",
                   f"status {status}"))
    checks.append(("cal_done and no cal_fail", status["cal_done"] == 1 and status["cal_fail"] == 0,
                   f"status {status}"))
    ref, errors = result["ref_edges"], result["phase_error"]
    settled = startup.settled_at(ref, errors, PHASE_BAND, 32)
    checks.append((f"phase within 20 ps for 32 cycles by {LOCK_LIMIT * 1e6:g} us",
                   settled is not None and settled <= LOCK_LIMIT,
                   f"settled at {settled}"))
    locked_at = result["locked_at"]
    entered = window_entry(ref, errors, locked_at)
    checks.append(("lock bit not before the phase error enters the 0.7 ns window",
                   locked_at is not None and entered is not None and locked_at >= entered,
                   f"lock bit at {locked_at}, window entered at {entered}"))
    vtune = final_value(result["vtune"])
    checks.append(("lock vtune inside the tuning window", TUNING[0] <= vtune <= TUNING[1],
                   f"vtune {vtune:.3f} V"))
    frequency = final_value(result["frequency"])
    checks.append(("oscillator on target", abs(frequency / target(nsel) - 1) <= FREQUENCY_TOLERANCE,
                   f"{frequency / 1e9:.6f} GHz"))
    return checks


def window_entry(ref, errors, until):
    """Time of the reference edge from which the phase error stays inside 0.7 ns up to until."""
    if until is None:
        return None
    before = ref <= until
    inside = np.abs(errors[before]) <= WINDOW
    if inside.size == 0 or not inside[-1]:
        return None
    outside = np.nonzero(~inside)[0]
    first = outside[-1] + 1 if outside.size else 0
    return float(ref[before][first])


def level_at(changes, when):
    """Level of a node just after when, from its (times, levels) changes; None before the first."""
    times, levels = changes
    k = int(np.searchsorted(times, when, side="right")) - 1
    return int(levels[k]) if k >= 0 else None


def pump_leads(enable, rises, falls):
    """Time that en_cp has been high at each preset fall, 0 where it is low."""
    leads = []
    for fall in falls:
        if level_at(enable, fall) != 1:
            leads.append(0.0)
            continue
        earlier = np.concatenate([enable[0][:1][enable[1][:1] == 1], rises])
        earlier = earlier[earlier <= fall]
        leads.append(float(fall - earlier[-1]) if earlier.size else 0.0)
    return leads


def pump_checks(result, closes=0, taken_away=False):
    """The pump is enabled and idle ahead of every CLOSE.

    en_cp must rise only while preset is high, and be high for PUMP_LEAD
    before every fall of preset, of which there must be at least closes. No
    up or dn edge may come while preset holds the pfd clear with en_cp high,
    because that pulse would reach the filter before CLOSE. taken_away marks a
    run whose wrapper holds en_cp low from CLOSE on, where the lead is not judged.
    """
    controls = result.get("controls")
    if not controls or "en_cp" not in controls or "preset" not in controls:
        raise RuntimeError("the run traced no en_cp or preset")
    for name in ("en_cp", "preset"):
        times, levels = controls[name]
        if len(times) == 0 or len(times) != len(levels) or np.any(np.diff(times) < 0) \
                or not set(np.unique(levels)) <= {0, 1}:
            raise RuntimeError(f"garbled {name} trace")
    enable, preset = controls["en_cp"], controls["preset"]
    rises = enable[0][1:][enable[1][1:] == 1]
    falls = preset[0][1:][preset[1][1:] == 0]
    leads = pump_leads(enable, rises, falls)
    shortest = min(leads) if leads else None
    unguarded = [float(when) for when in rises if level_at(preset, when) != 1]
    pulses = [float(when) for name in ("up_edges", "dn_edges") for when in result[name]
              if level_at(preset, when) == 1 and level_at(enable, when) == 1]
    return [
        (f"at least {closes} CLOSE entries", len(falls) >= closes, f"preset falls at {list(falls)}"),
        (f"en_cp high {PUMP_LEAD * 1e6:g} us before every CLOSE",
         taken_away or all(lead >= PUMP_LEAD for lead in leads),
         f"leads {', '.join(f'{lead * 1e6:.3f}' for lead in leads)} us, shortest "
         f"{shortest * 1e6 if shortest is not None else float('nan'):.3f} us"),
        ("en_cp rises only with preset high", not unguarded, f"en_cp rises at {unguarded[:3]}"),
        ("no pump pulse before CLOSE", not pulses, f"up or dn at {pulses[:3]}"),
    ]


def reads_after(result, when):
    return [(time_read, fields) for time_read, fields in result["statuses"] if time_read > when]


def logged(result, kind):
    return [when for entry, when, _ in result["log"] if entry == kind]


# cases

def case_lock(nsel):
    def checks(result):
        return lock_checks(result, nsel)
    return {"nsel": nsel, "stop": 25e-6, "scenario": None, "params": NOMINAL, "checks": checks,
            "closes": 1}


def case_midpoint():
    def checks(result):
        return lock_checks(result, 1) + [
            ("band next to the midpoint", result["band"] in (7, 8), f"band {result['band']}")]
    params = with_band_at(7.5, target(1))
    return {"nsel": 1, "stop": 25e-6, "scenario": None, "params": params, "checks": checks}


def case_range_end():
    # band 15 runs 2.5 counts in 256 cycles fast at vmid, so the loop pulls it down
    def checks(result):
        return lock_checks(result, 1) + [
            ("end band chosen", result["band"] == 15, f"band {result['band']}")]
    params = with_band_at(15, target(1) * (1 + 2.5 / 256))
    return {"nsel": 1, "stop": 25e-6, "scenario": None, "params": params, "checks": checks}


def case_cal_fail():
    # every band at least 12 counts in 256 cycles fast, out of reach of vtune
    def checks(result):
        status = result["status"]
        scale = result["pump_scale"]["value"]
        return [
            ("FAIL with cal_fail", status["state"] == "FAIL" and status["cal_fail"] == 1
             and status["cal_done"] == 0, f"status {status}"),
            ("lowest band reported", result["band"] == 15, f"band {result['band']}"),
            ("lock bit never set", result["locked_at"] is None, f"lock bit at {result['locked_at']}"),
            ("pump off in FAIL", float(scale[-1]) < 0.01, f"pump scale {scale[-1]:.3f} at the end"),
        ]
    params = with_band_at(15, target(1) * (1 + 12 / 256))
    return {"nsel": 1, "stop": 15e-6, "scenario": None, "params": params, "checks": checks}


def case_pump_dead():
    def checks(result):
        status = result["status"]
        states = [state for _, state in result["states"]]
        return [
            ("calibration done", status["cal_done"] == 1 and status["cal_fail"] == 0,
             f"status {status}"),
            ("pump taken away after CLOSE", bool(logged(result, "pump_dead")), "no pump_dead entry"),
            ("lock bit never set", result["locked_at"] is None, f"lock bit at {result['locked_at']}"),
            ("never LOCKED", "LOCKED" not in states, f"states {states}"),
        ]
    return {"nsel": 1, "stop": 22e-6, "scenario": "pump_dead", "params": NOMINAL,
            "checks": checks}


def case_nsel_change():
    def checks(result):
        writes = [when for entry, when, fields in result["log"] if entry == "write"]
        retune = writes[-1] if len(writes) >= 2 else None
        found = []
        locked_before = result["locked_at"] is not None and retune is not None \
            and result["locked_at"] < retune
        found.append(("locked at N = 32 before the write", locked_before,
                      f"lock bit at {result['locked_at']}, write at {retune}"))
        after = reads_after(result, retune) if retune is not None else []
        first = after[0][1] if after else None
        found.append(("status cleared at the first read after the write",
                      first is not None and first["locked"] == 0 and first["cal_done"] == 0
                      and first["cal_fail"] == 0, f"first read {first}"))
        searched = [when for when, state in result["states"]
                    if state == "SEARCH" and retune is not None and when > retune]
        found.append(("SEARCH entered again", bool(searched), f"states {result['states']}"))
        relocked = [when for when, fields in after if fields["locked"] == 1]
        found.append(("locked again", bool(relocked), f"status {result['status']}"))
        frequency = final_value(result["frequency"])
        found.append(("oscillator on the N = 31 target",
                      abs(frequency / target(0) - 1) <= FREQUENCY_TOLERANCE,
                      f"{frequency / 1e9:.6f} GHz"))
        return found
    return {"nsel": 1, "stop": 36e-6, "scenario": "nsel_change", "params": NOMINAL,
            "checks": checks, "closes": 2}


def case_ref_lost():
    def checks(result):
        stopped = logged(result, "reference_stopped")
        found = [("reference stopped while locked", bool(stopped) and result["locked_at"] is not None
                  and result["locked_at"] < stopped[0], f"stopped {stopped}, lock bit at "
                  f"{result['locked_at']}")]
        after = reads_after(result, stopped[0]) if stopped else []
        seen = [when for when, fields in after
                if fields["ref_lost"] == 1 and fields["locked"] == 0 and fields["lol"] == 1]
        found.append(("ref_lost, lol and locked cleared within 2 us",
                      bool(seen) and seen[0] - stopped[0] <= 2e-6, f"reads {after[:4]}"))
        gated = [when for when, fields in result["statuses"]
                 if fields["ref_lost"] == 1 and fields["locked"] == 1]
        found.append(("locked never read with ref_lost", not gated, f"at {gated[:3]}"))
        return found
    return {"nsel": 1, "stop": 22e-6, "scenario": "ref_lost", "params": NOMINAL,
            "checks": checks}


def case_vtune_railed():
    # band 3 forced, four bands fast, so vtune rails low and the loop never reaches the target
    def checks(result):
        states = [state for _, state in result["states"]]
        vtune = final_value(result["vtune"])
        return [
            ("vtune railed low", vtune < TUNING[0], f"vtune {vtune:.3f} V"),
            ("lock bit never set", result["locked_at"] is None, f"lock bit at {result['locked_at']}"),
            ("never LOCKED", "LOCKED" not in states, f"states {states}"),
        ]
    return {"nsel": 1, "stop": 22e-6, "scenario": "band_forced_off", "params": NOMINAL,
            "checks": checks, "closes": 1}


def case_ref_absent():
    def checks(result):
        writes = [when for entry, when, _ in result["log"] if entry == "write"]
        reads = [fields for _, fields in result["statuses"]]
        return [
            ("bus answers with no reference", bool(writes), "no write completed"),
            ("ref_lost read", any(fields["ref_lost"] == 1 for fields in reads), f"reads {reads[-3:]}"),
            ("never locked or started", all(fields["locked"] == 0 and fields["state"] == "OFF"
                                            for fields in reads), f"reads {reads[-3:]}"),
        ]
    return {"nsel": 1, "stop": 3.5e-6, "scenario": "ref_absent", "params": NOMINAL,
            "checks": checks}


def case_ref_glitch():
    # auto_recal set; the reference drops out for 2 us while locked and comes back
    def checks(result):
        stopped = logged(result, "reference_stopped")
        restored = logged(result, "reference_restored")
        if not (stopped and restored):
            return [("reference stopped and restored", False, "no log entries")]
        during = [fields for when, fields in result["statuses"] if stopped[0] < when <= restored[0]]
        after = [fields for when, fields in result["statuses"] if when > restored[0]]
        searched = [when for when, state in result["states"] if state == "SEARCH" and when > restored[0]]
        frequency = final_value(result["frequency"])
        return [
            ("lol set while the reference is away", any(fields["lol"] for fields in during),
             f"reads {during[-2:]}"),
            ("ref_lost clears once the reference is back", bool(after) and after[-1]["ref_lost"] == 0,
             f"last read {after[-1:]}"),
            ("search run again with auto_recal", bool(searched), f"states {result['states'][-4:]}"),
            ("locked again", result["status"]["locked"] == 1, f"status {result['status']}"),
            ("oscillator on target", abs(frequency / target(1) - 1) <= FREQUENCY_TOLERANCE,
             f"{frequency / 1e9:.6f} GHz"),
        ]
    return {"nsel": 1, "stop": 40e-6, "scenario": "ref_glitch", "params": NOMINAL,
            "checks": checks, "closes": 2}


def case_icp_01():
    def checks(result):
        scale = result["pump_scale"]["value"]
        return lock_checks(result, 1) + [
            ("pump at 1.4 times for code 01", abs(float(np.max(scale)) - 1.4) < 1e-3,
             f"pump scale up to {np.max(scale):.4f}")]
    return {"nsel": 1, "stop": 25e-6, "scenario": "icp_01", "params": NOMINAL, "checks": checks}


CASES = {
    "lock_n32": case_lock(1),
    "lock_n31": case_lock(0),
    "band_midpoint": case_midpoint(),
    "range_end": case_range_end(),
    "cal_fail": case_cal_fail(),
    "pump_dead": case_pump_dead(),
    "nsel_change": case_nsel_change(),
    "ref_lost": case_ref_lost(),
    "ref_glitch": case_ref_glitch(),
    "icp_01": case_icp_01(),
    "vtune_railed": case_vtune_railed(),
    "ref_absent": case_ref_absent(),
}


# C bring-up routine as the bus master

FIRMWARE_HEADER = ROOT / "firmware" / "fukal_bringup.h"


def firmware_constants(path=FIRMWARE_HEADER):
    """Result codes by name and the lock timeout in polls, from the routine's header."""
    path = Path(path)
    if not path.exists():
        raise RuntimeError(f"no firmware header {path}")
    text = path.read_text()
    codes = {name: int(value) for name, value in
             re.findall(r"^\s*FUKAL_(OK|ERROR_[A-Z_]+)\s*=\s*(\d+)\s*,?\s*$", text, re.M)}
    timeout = re.findall(r"^#define\s+FUKAL_LOCK_TIMEOUT_POLLS\s+(\d+)u?\s*$", text, re.M)
    needed = {"OK", "ERROR_CAL_FAIL", "ERROR_REF_LOST", "ERROR_TIMEOUT"}
    if not needed <= set(codes) or len(set(codes.values())) != len(codes) or len(timeout) != 1:
        raise RuntimeError(f"{path} lacks the result codes or the lock timeout")
    return {"codes": codes, "timeout_polls": int(timeout[0])}


class StillRunning(RuntimeError):
    """The routine had not returned when the run ended: a result of the case, not a broken run."""


def returned_in_time(checks):
    """Checks of a firmware case, failing on a routine that was still running at the end."""
    def wrapped(result):
        try:
            return checks(result)
        except StillRunning as running:
            return [("routine returned before the run ended", False, str(running))]
    return wrapped


FIELD_COUNTS = {"firmware_call": 3, "firmware_read": 2, "firmware_wait": 1, "firmware_done": 1,
                "write": 2}


def firmware_calls(log, codes):
    """Calls of the routine from the wrapper's log, each with its bus traffic and result.

    Raises StillRunning when the last call had not returned by the end of the
    run, and a plain RuntimeError on a call that was overtaken by another, a
    result without a call, an unknown result code, a short entry, or a bus
    operation that the wrapper refused.
    """
    names = {value: name for name, value in codes.items()}
    calls, current = [], None
    for kind, when, fields in log:
        if kind in ("firmware_bad_address", "firmware_stopped"):
            raise RuntimeError(f"the wrapper stopped the routine: {kind} at {when} {fields}")
        if kind not in FIELD_COUNTS or (kind == "write" and current is None):
            continue
        if len(fields) != FIELD_COUNTS[kind]:
            raise RuntimeError(f"{kind} entry at {when} has {len(fields)} fields")
        if kind == "firmware_call":
            if current is not None:
                raise RuntimeError(f"call at {when} before the one at {current['called']} returned")
            n, icp, auto_recal = fields
            current = {"called": when, "n": n, "icp": icp, "auto_recal": auto_recal,
                       "reads": [], "writes": [], "waits": []}
        elif current is None:
            raise RuntimeError(f"{kind} at {when} outside a call of the routine")
        elif kind == "firmware_read":
            current["reads"].append((when, fields[0], fields[1]))
        elif kind == "write":
            current["writes"].append((when, fields[0], fields[1]))
        elif kind == "firmware_wait":
            current["waits"].append((when, fields[0]))
        else:
            if fields[0] not in names:
                raise RuntimeError(f"unknown result code {fields[0]} at {when}")
            current.update(returned=when, result=names[fields[0]])
            calls.append(current)
            current = None
    if current is not None:
        raise StillRunning(f"the call at {current['called']} never returned")
    if not calls:
        raise RuntimeError("the log holds no call of the routine")
    return calls


def ctrl_writes(call):
    return [(when, value) for when, address, value in call["writes"] if address == 0x00]


def waits_after_start(call):
    """HAL waits from the last CTRL write of a call to its return."""
    writes = ctrl_writes(call)
    if not writes:
        return None
    return sum(1 for when, _ in call["waits"] if when > writes[-1][0])


def first_state(result, name, after):
    return next((when for when, state in result["states"] if state == name and when > after), None)


def one_call(result, expected):
    constants = firmware_constants()
    calls = firmware_calls(result["log"], constants["codes"])
    call = calls[0]
    return constants, call, [
        ("routine called once", len(calls) == 1, f"{len(calls)} calls"),
        (f"routine returned {expected}", call["result"] == expected, f"returned {call['result']}"),
    ]


def between(result, since, moment):
    """The run as it stood at moment, seen from since: edges, traces and reads after since
    and up to moment, with their times counted from since."""
    cut = dict(result)
    keep = (result["ref_edges"] > since) & (result["ref_edges"] <= moment)
    cut["ref_edges"] = result["ref_edges"][keep] - since
    cut["phase_error"] = result["phase_error"][keep]
    for key in ("vtune", "frequency", "pump_scale"):
        inside = (result[key]["time"] > since) & (result[key]["time"] <= moment)
        cut[key] = {"time": result[key]["time"][inside] - since,
                    "value": result[key]["value"][inside]}
    cut["statuses"] = [(when - since, fields) for when, fields in result["statuses"]
                       if since < when <= moment]
    cut["states"] = [(when - since, state) for when, state in result["states"]
                     if since < when <= moment]
    if not cut["statuses"] or cut["vtune"]["time"].size == 0 or cut["ref_edges"].size < 2:
        raise RuntimeError(f"nothing read or traced between {since} and {moment}")
    cut["status"] = cut["statuses"][-1][1]
    cut["locked_at"] = next((when for when, fields in cut["statuses"] if fields["locked"]), None)
    return cut


def bring_up_checks(result, call, nsel, timeout_polls, since=0.0):
    """Checks of a call that must lock at nsel, on the run from since to the call's return."""
    writes = ctrl_writes(call)
    word = startup.ctrl_word(nsel)
    found = [(f"routine returned OK for N = {31 + nsel}", call["result"] == "OK",
              f"returned {call['result']}"),
             (f"CTRL written once with {word:#04x}", [value for _, value in writes] == [word],
              f"CTRL writes {writes}")]
    locked = first_state(result, "LOCKED", since)
    found.append(("returned only after the sequencer reached LOCKED",
                  locked is not None and locked <= call["returned"],
                  f"LOCKED at {locked}, returned at {call['returned']}"))
    waits = waits_after_start(call)
    found.append(("returned within the timeout", waits is not None and waits < timeout_polls,
                  f"{waits} waits"))
    return found + [(f"{check}, from the call to its return", passed, detail)
                    for check, passed, detail in lock_checks(between(result, since,
                                                                     call["returned"]), nsel)]


def firmware_case_lock(nsel):
    def checks(result):
        constants = firmware_constants()
        calls = firmware_calls(result["log"], constants["codes"])
        return [("routine called once", len(calls) == 1, f"{len(calls)} calls")] \
            + bring_up_checks(result, calls[0], nsel, constants["timeout_polls"])
    return {"nsel": nsel, "stop": 19.5e-6, "scenario": "firmware_start", "params": NOMINAL,
            "checks": returned_in_time(checks)}


def firmware_case_nsel_change():
    # bring-up at N = 32 from reset, then a second call for N = 31 in lock
    def checks(result):
        constants = firmware_constants()
        calls = firmware_calls(result["log"], constants["codes"])
        found = [("routine called twice", len(calls) == 2, f"{len(calls)} calls")]
        if len(calls) != 2:
            return found
        first, second = calls
        found += bring_up_checks(result, first, 1, constants["timeout_polls"])
        writes = ctrl_writes(second)
        if not writes:
            return found + [("CTRL written by the second call", False, "no CTRL write")]
        retune = writes[-1][0]
        searched = first_state(result, "SEARCH", retune)
        relocked = first_state(result, "LOCKED", retune)
        found.append(("SEARCH entered after the write", searched is not None
                      and (relocked is None or searched < relocked), f"states {result['states']}"))
        stale = [(when, value) for when, address, value in second["reads"]
                 if address == 0x08 and when > retune and (value >> 5) & 1
                 and (relocked is None or when < relocked)]
        found.append(("locked never read between the write and the new lock", not stale,
                      f"reads {stale[:3]}"))
        return found + bring_up_checks(result, second, 0, constants["timeout_polls"], retune)
    return {"nsel": 1, "stop": 37e-6, "scenario": "firmware_nsel_change", "params": NOMINAL,
            "checks": returned_in_time(checks)}


def firmware_case_ref_lost():
    def checks(result):
        _, call, found = one_call(result, "ERROR_REF_LOST")
        stopped = logged(result, "reference_stopped")
        found.append(("reference stopped before the return, within 2.5 us of it",
                      bool(stopped) and 0 < call["returned"] - stopped[0] <= 2.5e-6,
                      f"stopped {stopped}, returned at {call['returned']}"))
        status_reads = [value for _, address, value in call["reads"] if address == 0x08]
        found.append(("last STATUS read shows ref_lost", bool(status_reads)
                      and (status_reads[-1] >> 7) & 1 == 1, f"reads {status_reads[-2:]}"))
        found.append(("lock bit never set", result["locked_at"] is None,
                      f"lock bit at {result['locked_at']}"))
        return found
    return {"nsel": 1, "stop": 6e-6, "scenario": "firmware_ref_lost", "params": NOMINAL,
            "checks": returned_in_time(checks)}


def firmware_case_cal_fail():
    def checks(result):
        _, call, found = one_call(result, "ERROR_CAL_FAIL")
        failed = first_state(result, "FAIL", 0.0)
        found.append(("returned after the sequencer reached FAIL",
                      failed is not None and failed <= call["returned"],
                      f"FAIL at {failed}, returned at {call['returned']}"))
        status = result["status"]
        found.append(("FAIL with cal_fail", status["state"] == "FAIL" and status["cal_fail"] == 1,
                      f"status {status}"))
        found.append(("lock bit never set", result["locked_at"] is None,
                      f"lock bit at {result['locked_at']}"))
        return found
    params = with_band_at(15, target(1) * (1 + 12 / 256))
    return {"nsel": 1, "stop": 13e-6, "scenario": "firmware_start", "params": params,
            "checks": returned_in_time(checks)}


def firmware_case_timeout():
    def checks(result):
        constants, call, found = one_call(result, "ERROR_TIMEOUT")
        waits = waits_after_start(call)
        found.append((f"timed out after exactly {constants['timeout_polls']} waits",
                      waits == constants["timeout_polls"], f"{waits} waits"))
        found.append(("pump taken away after CLOSE", bool(logged(result, "pump_dead")),
                      "no pump_dead entry"))
        status = result["status"]
        found.append(("calibration done", status["cal_done"] == 1 and status["cal_fail"] == 0,
                      f"status {status}"))
        states = [state for _, state in result["states"]]
        found.append(("never LOCKED", "LOCKED" not in states, f"states {states}"))
        found.append(("lock bit never set", result["locked_at"] is None,
                      f"lock bit at {result['locked_at']}"))
        return found
    return {"nsel": 1, "stop": 27.5e-6, "scenario": "firmware_pump_dead", "params": NOMINAL,
            "checks": returned_in_time(checks)}


FIRMWARE_CASES = {
    "firmware_n31": firmware_case_lock(0),
    "firmware_nsel_change": firmware_case_nsel_change(),
    "firmware_ref_lost": firmware_case_ref_lost(),
    "firmware_cal_fail": firmware_case_cal_fail(),
    "firmware_timeout": firmware_case_timeout(),
}


# reset test in Icarus

def reset_test(folder):
    """Run the reset testbench; return its unknown output count and the reset readings."""
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    bench = ROOT / "tests" / "cases" / "logic_reset_tb.sv"
    compiled = folder / "reset.vvp"
    compiled.unlink(missing_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *sources, str(bench)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not compiled.exists():
        raise RuntimeError(f"iverilog failed on the reset test: {result.stderr}")
    result = subprocess.run(["vvp", "-n", str(compiled)], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    (folder / "reset.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"vvp exited {result.returncode} on the reset test")
    return parse_reset(result.stdout)


def parse_reset(text):
    """unknown_outputs, the CTRL word and icp pins after reset, from the testbench's output."""
    unknown, ctrl, pins = None, None, None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "unknown_outputs":
            unknown = int(words[1])
        if len(words) == 5 and words[0] == "running" and words[1] == "ctrl":
            ctrl, pins = int(words[2], 16), words[4]
    if unknown is None or ctrl is None:
        raise RuntimeError("the reset test printed no unknown_outputs or CTRL reading")
    return unknown, ctrl, pins


# run

def paths():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        header = folder / "models_tt.spice"
        header.write_text(corner_header("tt"))
    # The bench's sign-off entry lists no cells, so its netlist may lack lf; the
    # schematic of spice/ stands in then, and the bench says so.
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist and defines_lf(Path(netlist)):
        return Path(header), Path(netlist), folder
    if netlist:
        print(f"# {netlist} has no lf subcircuit; the lf of spice/ is used", file=sys.stderr)
    netlist = folder / "leaves.spice"
    netlist.write_text(cells_text())
    return Path(header), netlist, folder


def defines_lf(path):
    if not path.exists():
        raise RuntimeError(f"no netlist {path}")
    return any(line.split()[:2] == [".subckt", "lf"]
               for line in path.read_text().lower().splitlines() if line.strip())


def main(names):
    header, netlist, folder = paths()
    failures = []
    firmware_misses = []
    crashed = False
    began = time.time()

    try:
        unknown, ctrl, pins = reset_test(folder / "reset")
        icp_field = (ctrl >> 3) & 3
        if icp_field != 0 or pins != "00":
            failures.append(("icp_reset", "CTRL.icp and the icp pins at 00 after reset",
                             f"CTRL {ctrl:08x}, pins {pins}"))
    except (RuntimeError, OSError, subprocess.SubprocessError, ValueError) as error:
        unknown = None
        crashed = True
        failures.append(("reset_test", "reset test ran", str(error)))

    firmware_failed = 0
    for name in names:
        case = CASES.get(name) or FIRMWARE_CASES[name]
        started = time.time()
        try:
            result = startup.run(case["params"], header, netlist, folder / name,
                                 nsel=case["nsel"], stop=case["stop"], scenario=case["scenario"])
            checks = case["checks"](result) + pump_checks(result, case.get("closes", 0),
                                                          case["scenario"] in PUMP_TAKEN)
            lead = next(detail for check, _, detail in checks if check.startswith("en_cp high"))
            print(f"# {name}: en_cp before CLOSE: {lead}", file=sys.stderr)
            if name == "lock_n32":
                scale = result["pump_scale"]["value"]
                checks.append(("model pump at code 00 after reset",
                               abs(float(np.max(scale)) - 1.0) < 1e-3,
                               f"pump scale up to {np.max(scale):.4f}"))
            settled = startup.settled_at(result["ref_edges"], result["phase_error"], PHASE_BAND, 32)
            print(f"# {name}: band {result['band']}, state {result['status']['state']}, "
                  f"phase settled at {settled * 1e6 if settled else float('nan'):.2f} us, lock bit "
                  f"at {result['locked_at'] * 1e6 if result['locked_at'] else float('nan'):.2f} us, "
                  f"final vtune {final_value(result['vtune']):.3f} V", file=sys.stderr)
        except Exception as error:  # a case that cannot run is a failed case
            crashed = True
            traceback.print_exc(file=sys.stderr)
            checks = [("simulation ran", False, f"{type(error).__name__}: {error}")]
        missed = [(name, check, detail) for check, passed, detail in checks if not passed]
        if name in FIRMWARE_CASES:
            firmware_failed += bool(missed)
            firmware_misses.extend(missed)
        else:
            failures.extend(missed)
        print(f"# {name}: {sum(not passed for _, passed, _ in checks)} of {len(checks)} checks "
              f"failed, {time.time() - started:.0f} s", file=sys.stderr)

    for name, check, detail in failures + firmware_misses:
        print(f"FAILED {name}: {check} ({detail})", file=sys.stderr)
    print(f"# bench took {time.time() - began:.0f} s", file=sys.stderr)
    print(f"failures = {len(failures)}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    if any(name in FIRMWARE_CASES for name in names):
        print(f"firmware_failures = {firmware_failed}")
    return 1 if crashed else 0


if __name__ == "__main__":
    chosen = sys.argv[1:] or list(CASES) + list(FIRMWARE_CASES)
    unknown_names = [name for name in chosen if name not in CASES and name not in FIRMWARE_CASES]
    if unknown_names:
        sys.exit(f"unknown cases: {', '.join(unknown_names)}; known: "
                 f"{', '.join(list(CASES) + list(FIRMWARE_CASES))}")
    sys.exit(main(chosen))
