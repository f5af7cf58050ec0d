"""Run the pfd bench at one corner and print its figures: python3 benches/blocks/pfd.py CORNER [--reuse]."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from fukal.corners import ROOT, corners  # noqa: E402
from fukal.measure import MeasureError, crossings, phase_errors  # noqa: E402
from fukal.ngspice import prepare, read_wrdata, run  # noqa: E402

integrate = getattr(np, "trapezoid", None) or np.trapz


def pulses(time, value, level, starts, span=1.5e-9):
    """Width of the first pulse rising within span after each start time."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    widths = []
    for start in starts:
        found = rises[(rises >= start) & (rises < start + span)]
        if found.size == 0:
            raise MeasureError(f"no pulse within {span:g} s of {start:g} s")
        ends = falls[falls > found[0]]
        if ends.size == 0:
            raise MeasureError(f"pulse at {found[0]:g} s never ends")
        widths.append(ends[0] - found[0])
    return np.array(widths)


def cycles(data, level):
    """Phase error, up width, dn width and the inwin that follows, one row a reference cycle.

    The first cycle is dropped because it starts from the operating point,
    and the last because no later reference edge registers it.
    """
    time = data["time"]
    ref = crossings(time, data["ref"], level, "rise")
    ref = ref[ref < time[-1] - 3e-9]
    fb = crossings(time, data["fb"], level, "rise")
    phase = phase_errors(ref, fb)[1:-1]
    used = ref[1:-1]
    up = pulses(time, data["up"], level, used)
    dn = pulses(time, data["dn"], level, used + phase)
    sample = np.searchsorted(time, ref[2:] + 2e-9)
    if sample[-1] >= time.size:
        raise MeasureError("run ends before the last inwin sample")
    inwin = data["inwin"][sample] > level
    return phase, up, dn, inwin


def edge_skew(time, true, complement, level, start):
    """Largest |t(true) - t(complement)| at mid-supply over every edge after start."""
    worst = 0.0
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        mine = crossings(time, true, level, edge)
        mine = mine[mine > start]
        theirs = crossings(time, complement, level, other)
        if mine.size == 0 or theirs.size == 0:
            raise MeasureError("an output never switched")
        for t in mine:
            worst = max(worst, abs(t - theirs[np.argmin(np.abs(theirs - t))]))
    return worst


def main(argv):
    reuse = "--reuse" in argv[2:]
    if len(argv) not in (2, 3) or argv[1] not in corners() or (len(argv) == 3 and not reuse):
        sys.exit(f"usage: python3 benches/blocks/pfd.py CORNER [--reuse] ({', '.join(corners())})")
    corner = argv[1]
    folder = prepare("pfd", corner)
    if not reuse:
        deck = (ROOT / "benches" / "blocks" / "pfd.sp").read_text().replace("$ROOT", str(ROOT))
        run(deck, folder, "pfd")
    vdd = corners()[corner]["vdd"]
    level = vdd / 2
    ps = 1e12

    coarse = read_wrdata(folder / "pfd_coarse.txt", ["ref", "fb", "up", "dn", "inwin"])
    fine = read_wrdata(folder / "pfd_fine.txt",
                       ["ref", "fb", "up", "upb", "dn", "dnb", "inwin", "idd", "iref", "ifb"])
    window = read_wrdata(folder / "pfd_window.txt", ["ref", "fb", "up", "dn", "inwin"])
    print(f"pfd bench at {corner} (schematic, deck benches/blocks/pfd.sp)")

    # Gain over the coarse sweep
    phase, up, dn, inwin = cycles(coarse, level)
    difference = up - dn
    slope, offset = np.polyfit(phase, difference, 1)
    print("\nphase_ns  up_ps  dn_ps  up_minus_dn_ps  inwin_after")
    for k in range(0, phase.size, 2):
        print(f"{phase[k]*1e9:8.2f} {up[k]*ps:6.0f} {dn[k]*ps:6.0f} {difference[k]*ps:15.1f} {int(inwin[k]):11d}")
    residual = np.max(np.abs(difference - (slope * phase + offset)))
    print(f"coarse gain {slope:.4f}, offset {offset*ps:.1f} ps, worst deviation from the line {residual*ps:.1f} ps")
    for target in (-1.2e-9, -0.3e-9, 0.3e-9, 1.2e-9):
        k = int(np.argmin(np.abs(phase - target)))
        print(f"inwin after a cycle at {phase[k]*1e9:+.2f} ns: {int(inwin[k])}")

    # Gain and reset pulse around lock
    phase, up, dn, inwin = cycles(fine, level)
    difference = up - dn
    slope, offset = np.polyfit(phase, difference, 1)
    residual = np.max(np.abs(difference - (slope * phase + offset)))
    print("\nphase_ps  up_ps  dn_ps  up_minus_dn_ps")
    for k in range(phase.size):
        print(f"{phase[k]*ps:8.1f} {up[k]*ps:6.1f} {dn[k]*ps:6.1f} {difference[k]*ps:15.1f}")
    print(f"fine gain {slope:.4f}, offset {offset*ps:.1f} ps, worst deviation from the line {residual*ps:.1f} ps")
    k = int(np.argmin(np.abs(phase)))
    print(f"reset pulse at {phase[k]*ps:+.1f} ps: up {up[k]*ps:.1f} ps, dn {dn[k]*ps:.1f} ps")
    time = fine["time"]
    ref = crossings(time, fine["ref"], level, "rise")
    print(f"skew up/upb {edge_skew(time, fine['up'], fine['upb'], level, ref[1])*ps:.1f} ps, "
          f"dn/dnb {edge_skew(time, fine['dn'], fine['dnb'], level, ref[1])*ps:.1f} ps")

    # Supply current and input charge after the first cycle
    span = (time >= ref[1]) & (time <= ref[-1])
    current = -integrate(fine["idd"][span], time[span]) / (ref[-1] - ref[1])
    print(f"supply current {current*1e6:.1f} uA at 125 MHz")
    for name in ("iref", "ifb"):
        edges = crossings(time, fine["ref" if name == "iref" else "fb"], level, "rise")[1:-1]
        charges = []
        for t in edges:
            part = (time >= t - 0.3e-9) & (time <= t + 1.0e-9)
            charges.append(-integrate(fine[name][part], time[part]))
        print(f"{name[1:]} input capacitance {np.mean(charges) / vdd * 1e15:.1f} fF (charge on a rising edge over vdd)")

    # Window edge
    phase, up, dn, inwin = cycles(window, level)
    width = np.maximum(up, dn)
    inside = width[inwin]
    outside = width[~inwin]
    if inside.size == 0 or outside.size == 0:
        raise MeasureError("window run did not cross the window edge")
    print(f"\nwindow: widest pulse with inwin high {inside.max()*ps:.0f} ps, "
          f"narrowest with inwin low {outside.min()*ps:.0f} ps")


if __name__ == "__main__":
    main(sys.argv)
