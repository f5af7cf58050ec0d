#!/usr/bin/env python3
"""Division ratio of vco_buf and the divider at 4.8 GHz, at the corner sign-off gives."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fukal.measure import MeasureError, crossings, ratio
from fukal.ngspice import ROOT, read_wrdata, run, signoff_paths
from fukal.settings import MAX_STEP

FREQUENCY = 4.8e9
AMPLITUDE = 0.3
COMMON_MODE = 0.9
SOURCE_OHMS = 250
STOP = 28e-9

# PFD fb input and macro pin, each with its wire
FDIV_LOAD = 70e-15


def deck(header, netlist, s1, s0, data):
    return f"""* div bench, vco_buf and divider from a tank-like source
.include {header}
.include {netlist}
.include {ROOT / "spice" / "divider.spice"}

Vdd vdd 0 {{vdd}}
Vs1 s1 0 {{vdd*{s1}}}
Vs0 s0 0 {{vdd*{s0}}}

* tank node through its impedance
Vtank tank 0 sin({COMMON_MODE} {AMPLITUDE} {FREQUENCY:g})
Rtank tank tankp {SOURCE_OHMS}
Xbuf vdd 0 vdd tankp clk vco_buf
Xdiv vdd 0 clk s1 s0 fdiv divider
Cfdiv fdiv 0 {FDIV_LOAD:g}

.control
set num_threads=1
option method=trap
tran {MAX_STEP:g} {STOP:g} 0 {MAX_STEP:g}
wrdata {data} v(clk) v(fdiv) v(xdiv.tc)
.endc
.end
"""


def measure(header, netlist, folder, name, s1, s0):
    data = folder / f"{name}.txt"
    if data.exists():
        data.unlink()
    run(deck(header, netlist, s1, s0, data.name), folder, name)
    wave = read_wrdata(data, ["clk", "fdiv", "tc"])
    for node in ("clk", "fdiv"):
        swing = float(wave[node].max() - wave[node].min())
        if swing < 1.0:
            raise MeasureError(f"{name}: {node} swings only {swing:.2f} V")
    half = float(wave["clk"].max() + wave["clk"].min()) / 2
    fast = crossings(wave["time"], wave["clk"], half, "rise")
    slow = crossings(wave["time"], wave["fdiv"], half, "rise")
    # Count from the first load, because the P counter powers up in any state
    # and the S counter is not loaded before it.
    loads = crossings(wave["time"], wave["tc"], half, "rise")
    if loads.size == 0:
        raise MeasureError(f"{name}: the P counter never reached its terminal count")
    slow = slow[slow > loads[0]]
    return ratio(slow, fast)


def main():
    header, netlist, folder = signoff_paths()
    folder = Path(folder) / "div"
    folder.mkdir(parents=True, exist_ok=True)
    print(f"ratio_n31 = {measure(header, netlist, folder, 'n31', 0, 1)}")
    print(f"ratio_n32 = {measure(header, netlist, folder, 'n32', 1, 0)}")


if __name__ == "__main__":
    main()
