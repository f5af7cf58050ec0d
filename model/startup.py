"""Behavioural FUKAL loop from reset, with the controller RTL joined through d_cosim."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np

from fukal.corners import ROOT
from fukal.ngspice import SimulationError, read_wrdata, run as run_ngspice
from model.loop_model import read_events

RTL = sorted((ROOT / "rtl").glob("*.sv"))
WRAPPER = ROOT / "model" / "fukal_cosim.v"
OSCILLATOR = ROOT / "model" / "startup_oscillator.va"
COSIM_LIBRARY = Path("/usr/local/lib/ngspice/ivlng.so")
FIRMWARE = ROOT / "firmware"
FIRMWARE_SOURCES = [FIRMWARE / "fukal_bringup.c", ROOT / "model" / "fukal_firmware_vpi.c"]
FIRMWARE_FLAGS = ["-std=c99", "-pedantic", "-O2", "-Wall", "-Wextra", "-Werror", "-fPIC"]

KEYS = ("fref", "vmid", "band_ref", "coeffs", "inv_f2_per_band", "icp_up", "icp_dn",
        "reset_s", "div_delay_s", "c_cp_out", "c_vtune")

# fixed parts of the behavioural blocks
EDGE = 50e-12
FLOP_DELAY = 10e-12
GATE_DELAY = 1e-12
BRIDGE_DELAY = 1e-12
COSIM_DELAY = 10e-12
WINDOW = 0.7e-9
COMPLIANCE = 0.2
MAX_STEP = 0.25e-9
TRACE_STEP = 1e-9
START_PHASE = -0.25
OVERSHOOT = 50e-15

# CTRL fields
START, NSEL, AUTO_RECAL, BAND_FORCE = 0x01, 0x02, 0x04, 0x20
STATES = ("OFF", "BIAS", "VCO", "SEARCH", "CLOSE", "LOCKED", "FAIL")
EVENTS = ("ref", "fdiv", "up", "dn", "inwin", "clk_ctl", "en_cp", "preset")
CONTROLS = ("en_cp", "preset")

# Scenarios of the logic bench. Each is the Verilog that the wrapper runs after
# reset, with {ctrl} standing for the CTRL word of a start at the chosen nsel.
SCENARIOS = {
    "start": """
        apb_write(5'h00, {ctrl});
""",
    "nsel_change": """
        apb_write(5'h00, {ctrl});
        poll_for_lock(21000.0);
        poll_until($realtime + 500.0);
        apb_write(5'h00, {retuned});
""",
    "ref_lost": """
        apb_write(5'h00, {ctrl});
        poll_for_lock(21000.0);
        poll_until($realtime + 500.0);
        reference_stopped = 1'b1;
        $fdisplay(log_file, "reference_stopped %0.3f", $realtime); $fflush(log_file);
""",
    "ref_glitch": """
        apb_write(5'h00, {ctrl} | 32'h04);
        poll_for_lock(21000.0);
        poll_until($realtime + 500.0);
        reference_stopped = 1'b1;
        $fdisplay(log_file, "reference_stopped %0.3f", $realtime); $fflush(log_file);
        poll_until($realtime + 2000.0);
        reference_stopped = 1'b0;
        $fdisplay(log_file, "reference_restored %0.3f", $realtime); $fflush(log_file);
""",
    "icp_01": """
        apb_write(5'h00, {ctrl} | 32'h08);
""",
    "band_forced_off": """
        apb_write(5'h04, 32'h00000003);
        apb_write(5'h00, {ctrl} | 32'h20);
""",
    "ref_absent": """
        reference_stopped = 1'b1;
        $fdisplay(log_file, "reference_stopped %0.3f", $realtime); $fflush(log_file);
        apb_write(5'h00, {ctrl});
""",
    "pump_dead": """
        apb_write(5'h00, {ctrl});
        poll_for_state(3'd4, 20000.0);
        pump_dead = 1'b1;
        $fdisplay(log_file, "pump_dead %0.3f", $realtime); $fflush(log_file);
""",
}


# Scenarios in which the C bring-up routine is the bus master. {n} is N for the
# chosen nsel and {retuned_n} the other N.
FIRMWARE_SCENARIOS = {
    "firmware_start": """
        firmware_bring_up({n}, 0, 0);
""",
    "firmware_nsel_change": """
        firmware_bring_up({n}, 0, 0);
        firmware_bring_up({retuned_n}, 0, 0);
""",
    "firmware_ref_lost": """
        fork
            firmware_bring_up({n}, 0, 0);
            begin
                #3000.0;
                reference_stopped = 1'b1;
                $fdisplay(log_file, "reference_stopped %0.3f", $realtime); $fflush(log_file);
            end
        join
""",
    "firmware_pump_dead": """
        fork
            firmware_bring_up({n}, 0, 0);
            begin
                wait (dut.u_sequencer.state == 3'd4);
                pump_dead = 1'b1;
                $fdisplay(log_file, "pump_dead %0.3f", $realtime); $fflush(log_file);
            end
        join
""",
}
SCENARIOS.update(FIRMWARE_SCENARIOS)


class StartupError(ValueError):
    pass


def check(params):
    """Raise on a missing or unusable parameter; return the numbers used."""
    if not isinstance(params, dict):
        raise StartupError("params must be a dict")
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise StartupError(f"params lack {', '.join(missing)}")
    values = {}
    for key in KEYS:
        if key == "coeffs":
            continue
        try:
            values[key] = float(params[key])
        except (TypeError, ValueError):
            raise StartupError(f"{key} is not a number: {params[key]!r}") from None
        if not math.isfinite(values[key]):
            raise StartupError(f"{key} is not finite")
    try:
        coeffs = [float(value) for value in params["coeffs"]]
    except (TypeError, ValueError):
        raise StartupError(f"coeffs must be four numbers: {params['coeffs']!r}") from None
    if len(coeffs) != 4 or not all(math.isfinite(value) for value in coeffs) or coeffs[0] <= 0:
        raise StartupError(f"coeffs must be four finite numbers, c0 positive: {coeffs!r}")
    values["coeffs"] = coeffs
    for key in ("fref", "icp_up", "icp_dn", "reset_s", "inv_f2_per_band"):
        if values[key] <= 0:
            raise StartupError(f"{key} must be positive")
    for key in ("div_delay_s", "c_cp_out", "c_vtune"):
        if values[key] < 0:
            raise StartupError(f"{key} must not be negative")
    if values["reset_s"] <= GATE_DELAY + FLOP_DELAY:
        raise StartupError(f"reset_s must exceed {GATE_DELAY + FLOP_DELAY:g} s")
    return values


def band_frequency(params, band, vtune):
    """Oscillator frequency of a band at vtune by the model's law."""
    c0, c1, c2, c3 = params["coeffs"]
    offset = vtune - params["vmid"]
    base = c0 + offset * (c1 + offset * (c2 + offset * c3))
    inverse = 1.0 / base ** 2 + (band - params["band_ref"]) * params["inv_f2_per_band"]
    if inverse <= 0:
        raise StartupError(f"band {band} has no finite frequency")
    return 1.0 / math.sqrt(inverse)


def ctrl_word(nsel, auto_recal=False):
    return START | (NSEL if nsel else 0) | (AUTO_RECAL if auto_recal else 0)


def scenario_text(scenario, nsel):
    """Verilog lines of a scenario for the wrapper's initial block."""
    name = scenario or "start"
    if name not in SCENARIOS:
        raise StartupError(f"unknown scenario {scenario!r}; known: {', '.join(SCENARIOS)}")
    return SCENARIOS[name].format(ctrl=f"32'h{ctrl_word(nsel):08x}",
                                  retuned=f"32'h{ctrl_word(not nsel):08x}",
                                  n=32 if nsel else 31, retuned_n=31 if nsel else 32)


def vpi_include():
    """Folder of Icarus's vpi_user.h, beside the iverilog on PATH."""
    iverilog = shutil.which("iverilog")
    if not iverilog:
        raise SimulationError("no iverilog on PATH")
    folder = Path(iverilog).resolve().parent.parent / "include" / "iverilog"
    if not (folder / "vpi_user.h").exists():
        raise SimulationError(f"no vpi_user.h in {folder}")
    return folder


def build_firmware(folder):
    """Compile the bring-up routine and its VPI driver into folder/fukal_firmware.vpi."""
    module = folder / "fukal_firmware.vpi"
    module.unlink(missing_ok=True)
    missing = [str(path) for path in FIRMWARE_SOURCES if not path.exists()]
    if missing:
        raise SimulationError(f"no firmware source {', '.join(missing)}")
    command = ["gcc", *FIRMWARE_FLAGS, "-shared", "-I", str(FIRMWARE), "-I", str(vpi_include()),
               "-o", module.name, *[str(path) for path in FIRMWARE_SOURCES]]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not module.exists():
        raise SimulationError(f"gcc failed on the firmware: {result.stdout}{result.stderr}")
    return module


def compile_models(folder, scenario, nsel):
    """Compile the RTL with its wrapper, and the oscillator, into the run folder."""
    (folder / "scenario.vh").write_text(scenario_text(scenario, nsel))
    for stale in ("controller.vvp", "oscillator.osdi", "controller.log", "edges.txt",
                  "trace.txt"):
        (folder / stale).unlink(missing_ok=True)
    if not RTL:
        raise SimulationError(f"no RTL in {ROOT / 'rtl'}")
    firmware = []
    if scenario in FIRMWARE_SCENARIOS:
        # The module is named by a path relative to the run folder, which is
        # where ngspice and its Icarus run.
        build_firmware(folder)
        firmware = ["-DFUKAL_FIRMWARE", "-L", ".", "-m", "fukal_firmware"]
    command = ["iverilog", "-g2012", "-o", "controller.vvp", "-I", ".", *firmware,
               *[str(path) for path in RTL], str(WRAPPER)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not (folder / "controller.vvp").exists():
        raise SimulationError(f"iverilog failed: {result.stdout}{result.stderr}")
    result = subprocess.run(["openvaf", str(OSCILLATOR), "-o", "oscillator.osdi"], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0 or not (folder / "oscillator.osdi").exists():
        raise SimulationError(f"openvaf failed: {result.stdout}{result.stderr}")


def deck(values, header, netlist, vdd, stop, max_step=MAX_STEP):
    c0, c1, c2, c3 = values["coeffs"]
    period = 1.0 / values["fref"]
    # the or with preset adds a gate delay, which comes off the and's
    and_delay = values["reset_s"] - FLOP_DELAY - GATE_DELAY
    flop_delay = FLOP_DELAY - GATE_DELAY
    divider_delay = max(values["div_delay_s"], BRIDGE_DELAY)
    return f"""* FUKAL start-up model with the controller RTL
.include {header}
.include {netlist}

* reference, stopped when the controller wrapper says so
Vref_pulse ref_pulse 0 pulse(0 1 2n {EDGE:g} {EDGE:g} {0.5 * period - EDGE:.6g} {period:.6g})
Bref ref_in 0 V = v(ref_pulse) * (1 - v(ref_stop_a))
Aref [ref_in] [ref] reference_bridge
.model reference_bridge adc_bridge in_low=0.9999 in_high=0.9999
+ rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g}

* clk_ctl is ref/2
Adiv2 clk_ctl_b ref null null clk_ctl clk_ctl_b halver
.model halver d_dff clk_delay={FLOP_DELAY:g} set_delay={FLOP_DELAY:g} reset_delay={FLOP_DELAY:g}
+ rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g} ic=0

* phase detector, held clear while preset is high as the pfd is
Ahigh high logic_high
.model logic_high d_pullup
Alow low logic_low
.model logic_low d_pulldown
Aup high ref null reset up up_b detector_flop
Adn high fdiv null reset dn dn_b detector_flop
Aboth [up dn] both reset_gate
Areset [both preset] reset hold_gate
.model detector_flop d_dff clk_delay={flop_delay:g} reset_delay={flop_delay:g}
+ set_delay={GATE_DELAY:g} rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g} ic=0
.model reset_gate d_and rise_delay={and_delay:.6g} fall_delay={GATE_DELAY:g}
.model hold_gate d_or rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g}

* inwin: low for a reference cycle in which up or dn outlasted the window
Aup_late up up_late window_delay
Adn_late dn dn_late window_delay
.model window_delay d_buffer rise_delay={WINDOW:g} fall_delay={GATE_DELAY:g}
Aup_wide [up up_late] up_wide fast_and
Adn_wide [dn dn_late] dn_wide fast_and
.model fast_and d_and rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g}
Awide [up_wide dn_wide] wide fast_or
.model fast_or d_or rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g}
Aseen low ref wide null seen seen_b detector_flop
Ainwin seen_b ref null null inwin inwin_b detector_flop

* controller
Acontroller [clk_ctl fdiv inwin] [ref_stop en_bias en_vco en_cp preset b3 b2 b1 b0 s1 s0 i1 i0]
+ controller
.model controller d_cosim simulation="{COSIM_LIBRARY}" sim_args=["controller.vvp"]
+ delay={COSIM_DELAY:g}
Aunit [ref_stop en_vco en_cp b3 b2 b1 b0 s1 s0 i1 i0]
+ [ref_stop_a en_vco_a en_cp_a b3_a b2_a b1_a b0_a s1_a s0_a i1_a i0_a] unit_level
.model unit_level dac_bridge out_low=0 out_high=1 out_undef=0 t_rise={EDGE:g} t_fall={EDGE:g}
Apreset [preset] [preset_a] supply_level
.model supply_level dac_bridge out_low=0 out_high={vdd:g} out_undef=0 t_rise={EDGE:g} t_fall={EDGE:g}

* pump, its current scaled by icp and gated by en_cp; each side fades out over
* the last {COMPLIANCE:g} V to its rail, so that vtune stays between the rails
Aswitch [up dn] [up_a dn_a] unit_level
Bscale pump_scale 0 V = v(en_cp_a) * (1 + 0.4 * v(i0_a) - 0.4 * v(i1_a) - 0.2 * v(i0_a) * v(i1_a))
Bpump 0 cp_out I = v(pump_scale) * ({values["icp_up"]:.6g} * v(up_a)
+ * max(0, min(1, ({vdd:g} - v(cp_out)) / {COMPLIANCE:g}))
+ - {values["icp_dn"]:.6g} * v(dn_a) * max(0, min(1, v(cp_out) / {COMPLIANCE:g})))

* loop filter with its preset to vmid, and the block parasitics
Vmid vmid 0 {values["vmid"]:.6g}
Xlf 0 cp_out vtune vmid preset_a lf
Ccp_out cp_out 0 {values["c_cp_out"]:.6g}
Cvtune vtune 0 {values["c_vtune"]:.6g}
.ic v(cp_out)=0 v(vtune)=0 v(xlf.zero)=0

* oscillator and divider
Bband band 0 V = 8 * v(b3_a) + 4 * v(b2_a) + 2 * v(b1_a) + v(b0_a)
Bmodulus modulus 0 V = 30 + 2 * v(s1_a) + v(s0_a)
Nosc vtune band modulus en_vco_a divided frequency oscillator_model
.model oscillator_model startup_oscillator c0={c0:.10g} c1={c1:.6g} c2={c2:.6g} c3={c3:.6g}
+ vmid={values["vmid"]:.6g} band_ref={values["band_ref"]:.6g}
+ inv_f2_per_band={values["inv_f2_per_band"]:.6g} fref={values["fref"]:.10g}
+ phase0={START_PHASE:g} overshoot={OVERSHOOT:g}
Adivided [divided] [fdiv] divided_bridge
.model divided_bridge adc_bridge in_low=0 in_high=0
+ rise_delay={divider_delay:.6g} fall_delay={divider_delay:.6g}

.options method=trap

.control
set num_threads=1
pre_osdi oscillator.osdi
tran {TRACE_STEP:g} {stop:.6g} 0 {max_step:g}
eprint {' '.join(EVENTS)} > edges.txt
linearize v(vtune) v(frequency) v(pump_scale) v(band)
wrdata trace.txt v(vtune) v(frequency) v(pump_scale) v(band)
.endc
.end
"""


def read_levels(path, columns, names):
    """Level changes of the named digital nodes from an eprint listing of columns.

    Each name maps to (times, levels): the first entry is the level at the
    listing's first line, and every later one a change to 0 or 1. An unknown
    level (x, z or u) or a line with the wrong number of columns raises.
    """
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no event file {path}")
    missing = [name for name in names if name not in columns]
    if missing:
        raise StartupError(f"{', '.join(missing)} not among the listed nodes")
    index = [list(columns).index(name) + 1 for name in names]
    changes = {name: ([], []) for name in names}
    last = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            now = float(words[0])
        except ValueError:
            continue
        if len(words) != len(columns) + 1:
            raise SimulationError(f"{path}:{number}: {len(words) - 1} levels where {len(columns)} were listed")
        for name, column in zip(names, index):
            level = words[column][0]
            if level not in "01":
                raise SimulationError(f"{path}:{number}: {name} reads {words[column]!r}")
            if last.get(name) != level:
                changes[name][0].append(now)
                changes[name][1].append(int(level))
                last[name] = level
    if not last:
        raise SimulationError(f"{path} holds no events")
    return {name: (np.array(times), np.array(levels)) for name, (times, levels) in changes.items()}


def read_log(path):
    """Entries of the wrapper's log as (kind, time in s, fields)."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no controller log {path}")
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) < 2:
            raise SimulationError(f"{path}:{number}: unreadable line {line!r}")
        try:
            when = float(words[1]) * 1e-9
            fields = [int(word, 16) for word in words[2:]]
        except ValueError:
            if any(letter in line.lower() for letter in "xz"):
                raise SimulationError(f"{path}:{number}: unknown bits read back: {line!r}") from None
            raise SimulationError(f"{path}:{number}: unreadable line {line!r}") from None
        entries.append((words[0], when, fields))
    if not entries:
        raise SimulationError(f"{path} is empty")
    return entries


def status_fields(word):
    """STATUS register fields by name."""
    return {
        "state": STATES[word & 7] if (word & 7) < len(STATES) else f"code{word & 7}",
        "cal_done": (word >> 3) & 1,
        "cal_fail": (word >> 4) & 1,
        "locked": (word >> 5) & 1,
        "lol": (word >> 6) & 1,
        "ref_lost": (word >> 7) & 1,
    }


def phase_errors(ref_edges, fb_edges):
    """Feedback edge minus reference edge for every reference edge, NaN where none is near.

    A feedback edge counts for a reference edge when it lies within half a
    reference period of it. Positive means the feedback lags.
    """
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if ref.ndim != 1 or fb.ndim != 1 or ref.size < 2:
        raise StartupError("need at least two reference edges and a 1-D feedback list")
    if not (np.all(np.isfinite(ref)) and np.all(np.isfinite(fb))):
        raise StartupError("edge times must be finite")
    if np.any(np.diff(ref) <= 0) or (fb.size > 1 and np.any(np.diff(fb) <= 0)):
        raise StartupError("edge times must rise")
    half = 0.5 * float(np.median(np.diff(ref)))
    errors = np.full(ref.size, np.nan)
    if fb.size == 0:
        return errors
    index = np.clip(np.searchsorted(fb, ref), 1, max(fb.size - 1, 1))
    for k, edge in enumerate(ref):
        candidates = fb[max(index[k] - 1, 0):index[k] + 1]
        nearest = candidates[np.argmin(np.abs(candidates - edge))]
        if abs(nearest - edge) <= half:
            errors[k] = nearest - edge
    return errors


def settled_at(ref_edges, errors, band=20e-12, hold=32):
    """Time of the first reference edge that starts hold cycles within band, or None."""
    ref = np.asarray(ref_edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if ref.ndim != 1 or ref.shape != errors.shape:
        raise StartupError("reference edges and errors must be 1-D and of one length")
    if band <= 0 or hold < 1:
        raise StartupError("band must be positive and hold at least 1")
    inside = np.abs(errors) <= band  # NaN is never inside
    run = 0
    for k, good in enumerate(inside):
        run = run + 1 if good else 0
        if run == hold:
            return float(ref[k - hold + 1])
    return None


def run(params, header, netlist, folder, nsel=1, stop=25e-6, scenario=None):
    """Behavioural PLL from reset with the controller RTL, returning traces.

    The frequency of band b at vtune v follows 1/f^2 = 1/f_ref(v)^2 +
    (b - band_ref) * inv_f2_per_band, with f_ref the cubic of band_ref about vmid.
    The pump current follows the RTL's icp (00 = 1.0, 01 = 1.4, 10 = 0.6,
    11 = 0.8 of icp_up and icp_dn) and en_cp. scenario names a case of
    SCENARIOS (None: a plain start). Raises on bad params and on a failed run.
    """
    values = check(params)
    header, netlist = Path(header), Path(netlist)
    for path in (header, netlist):
        if not path.exists():
            raise StartupError(f"no file {path}")
    if not COSIM_LIBRARY.exists():
        raise SimulationError(f"no d_cosim library {COSIM_LIBRARY}")
    if stop <= 0:
        raise StartupError("stop must be positive")
    vdd = supply(header)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    compile_models(folder, scenario, nsel)
    log = run_ngspice(deck(values, header.resolve(), netlist.resolve(), vdd, stop), folder,
                      "startup", stop=stop)

    edges = read_events(folder / "edges.txt", EVENTS)
    controls = read_levels(folder / "edges.txt", EVENTS, CONTROLS)
    trace = read_wrdata(folder / "trace.txt", ["vtune", "frequency", "pump_scale", "band"])
    entries = read_log(folder / "controller.log")
    ref = edges["ref"]
    if ref.size < 2:
        raise SimulationError(f"only {ref.size} reference edges")
    statuses = [(when, fields[0]) for kind, when, fields in entries if kind == "status"]
    if not statuses:
        raise SimulationError("the controller log holds no STATUS read")
    bands = [fields[0] for kind, _, fields in entries if kind == "band"]
    counts = [fields[0] for kind, _, fields in entries if kind == "count"]
    locked_at = next((when for when, word in statuses if (word >> 5) & 1), None)
    count = counts[-1] if counts else 0
    return {
        "ref_edges": ref,
        "fb_edges": edges["fdiv"],
        "phase_error": phase_errors(ref, edges["fdiv"]),
        "inwin_edges": edges["inwin"],
        "up_edges": edges["up"],
        "dn_edges": edges["dn"],
        "controls": controls,
        "locked_at": locked_at,
        "band": (bands[-1] >> 8) & 15 if bands else None,
        "count_error": count - (1 << 32) if count >> 31 else count,
        "status": status_fields(statuses[-1][1]),
        "statuses": [(when, status_fields(word)) for when, word in statuses],
        "states": [(when, STATES[fields[0]] if fields[0] < len(STATES) else fields[0])
                   for kind, when, fields in entries if kind == "state"],
        "log": entries,
        "vtune": {"time": trace["time"], "value": trace["vtune"]},
        "frequency": {"time": trace["time"], "value": 1e9 * trace["frequency"]},
        "pump_scale": {"time": trace["time"], "value": trace["pump_scale"]},
        "band_code": {"time": trace["time"], "value": trace["band"]},
        "ngspice_log": log,
    }


def supply(header):
    """vdd of the corner from the header's .param line (1.8 V when it has none)."""
    for line in Path(header).read_text().splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 4 and words[0].lower() == ".param" and words[1].lower() == "vdd":
            try:
                return float(words[3])
            except ValueError:
                raise StartupError(f"unreadable vdd in {header}: {line!r}") from None
    return 1.8
