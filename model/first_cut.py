"""First-cut loop numbers from both models: python3 -m model.first_cut [CORNER [T_STOP]]."""

import sys

import numpy as np

from fukal.corners import ROOT, header
from fukal.loop import STEP_SIZE

from . import linear, loop_model

FIRST_CUT = {
    "fref": 125e6,
    "n": 32,
    "vmid": 0.8,
    "coeffs": [4.000e9, 120e6, 0.0, 0.0],
    "icp_up": 250e-6,
    "icp_dn": 250e-6,
    "reset_s": 200e-12,
    "div_delay_s": 300e-12,
    "c_cp_out": 0.25e-12,
    "c_vtune": 0.35e-12,
    "vtune0": 0.8,
}


def main(argv):
    corner = argv[1] if len(argv) > 1 else "tt"
    t_stop = float(argv[2]) if len(argv) > 2 else 0.6e-6
    folder = ROOT / "build" / "model" / f"first_cut_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    header_path = folder / "header.spice"
    header_path.write_text(header(corner))

    params = dict(FIRST_CUT)
    params["filter"] = linear.measure_filter(header_path, folder)
    result = loop_model.run_step(params, header_path, folder, t_stop, t_step=100e-9, step=STEP_SIZE)
    errors, mean = loop_model.step_errors(result)
    predicted = linear.step_response(params, errors.size)
    settle_model = loop_model.settling_time(errors, result["period"])
    settle_linear = loop_model.settling_time(predicted, result["period"])
    rows = [(f"lf {name}, fitted", f"{value:.4g}") for name, value in params["filter"].items()]
    rows += [
        ("closed-loop bandwidth, linear", f"{linear.bandwidth(params) / 1e6:.3f} MHz"),
        ("peaking, linear", f"{linear.peaking_db(params):.2f} dB"),
        ("crossover, linear", f"{linear.crossover(params) / 1e6:.3f} MHz"),
        ("phase margin, linear", f"{linear.phase_margin(params):.1f} deg"),
        ("pre-step mean, transient", f"{mean * 1e12:.2f} ps"),
        ("settling to 20 ps for 32 cycles, transient", f"{settle_model * 1e9:.0f} ns"),
        ("settling to 20 ps for 32 cycles, linear", f"{settle_linear * 1e9:.0f} ns"),
        ("largest transient minus linear", f"{np.max(np.abs(errors - predicted)) * 1e12:.2f} ps"),
        ("peak overshoot, transient", f"{np.max(errors) * 1e12:.2f} ps"),
        ("reference cycles after the step", f"{errors.size}"),
        ("CPU time of the run", f"{result['cpu_s']:.1f} s"),
    ]
    print(f"model run {folder.name}, corner {corner}, t_stop {t_stop:g} s")
    for name, value in rows:
        print(f"{name:45s} {value}")


if __name__ == "__main__":
    main(sys.argv)
