"""Band table, overlaps and Kvco of the oscillator bench at one corner."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from fukal.ngspice import prepare, run  # noqa: E402

WINDOW = (0.35, 1.30)
FIGURES = ("f_ghz", "swing_max", "swing_min", "tank_max", "tank_min", "i_vdd")


def deck_for(template, band, vtune):
    bits = " ".join(f"band{k}={(band >> k) & 1}" for k in (3, 2, 1, 0))
    deck = re.sub(r"^\.param band3=.*$", f".param {bits}", template, flags=re.M)
    deck = re.sub(r"^\.param vtune=.*$", f".param vtune={vtune}", deck, flags=re.M)
    return deck.replace("$ROOT", str(ROOT))


def parse(log):
    found = {}
    for name in FIGURES:
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, flags=re.M)
        if not match:
            raise RuntimeError(f"{name} missing from the log")
        found[name] = float(match.group(1))
    return found


def point(template, folder, band, vtune):
    name = f"b{band:02d}_v{int(round(vtune * 1000)):04d}"
    return parse(run(deck_for(template, band, vtune), folder, name))


def overlap(lower_band, upper_band):
    """Share of a band's span that two adjacent bands have in common.

    lower_band and upper_band are (f at 0.35 V, f at 1.30 V) of the lower
    and the next higher band number, which tunes lower.
    """
    low_a, high_a = sorted(lower_band)
    low_b, high_b = sorted(upper_band)
    common = min(high_a, high_b) - max(low_a, low_b)
    span = min(high_a - low_a, high_b - low_b)
    return common / span


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("--bands", default=",".join(str(b) for b in range(16)))
    parser.add_argument("--vtune", default="0.35,0.8,1.3")
    parser.add_argument("--kvco-bands", default="0,7,8,15",
                        help="bands that also run 0.75 and 0.85 V for Kvco at 0.8 V")
    args = parser.parse_args(argv)
    bands = [int(b) for b in args.bands.split(",")]
    vtunes = [float(v) for v in args.vtune.split(",")]
    template = (ROOT / "benches" / "blocks" / "vco.sp").read_text()
    folder = prepare("vco", args.corner)

    kvco_bands = [int(b) for b in args.kvco_bands.split(",") if b]
    table = {}
    for band in bands:
        table[band] = {v: point(template, folder, band, v) for v in vtunes}
        if band in kvco_bands:
            for v in (0.75, 0.85):
                table[band].setdefault(v, point(template, folder, band, v))
        cells = "  ".join(f"{table[band][v]['f_ghz']:.4f}" for v in vtunes)
        print(f"band {band:2d}  {cells}", flush=True)

    print(f"\n{args.corner}: frequency in GHz at vtune {', '.join(f'{v:g}' for v in vtunes)} V")
    print("band  " + "  ".join(f"{v:>7g}" for v in vtunes)
          + "   span MHz  Kvco(0.8) MHz/V  diff pk V  tank min..max V  I mA")
    for band in bands:
        row = table[band]
        freqs = [row[v]["f_ghz"] for v in vtunes]
        span = (row[WINDOW[1]]["f_ghz"] - row[WINDOW[0]]["f_ghz"]) * 1e3 \
            if all(w in row for w in WINDOW) else float("nan")
        kvco = float("nan")
        if {0.75, 0.85} <= set(row):
            kvco = (row[0.85]["f_ghz"] - row[0.75]["f_ghz"]) * 1e3 / 0.1
        mid = row[vtunes[len(vtunes) // 2]]
        swing = 0.5 * (mid["swing_max"] - mid["swing_min"])
        print(f"{band:4d}  " + "  ".join(f"{f:7.4f}" for f in freqs)
              + f"   {span:8.1f}  {kvco:15.1f}  {swing:9.2f}  {mid['tank_min']:5.2f}..{mid['tank_max']:4.2f}"
              + f"  {-mid['i_vdd'] * 1e3:5.2f}")

    if all(w in table[b] for b in bands for w in WINDOW):
        print("\noverlap of adjacent bands, share of the smaller span")
        worst = None
        for lower, upper in zip(bands[:-1], bands[1:]):
            if upper != lower + 1:
                continue
            share = overlap([table[lower][w]["f_ghz"] for w in WINDOW],
                            [table[upper][w]["f_ghz"] for w in WINDOW])
            worst = share if worst is None else min(worst, share)
            print(f"  {lower:2d}/{upper:2d}  {share:6.3f}")
        low = min(table[b][w]["f_ghz"] for b in bands for w in WINDOW)
        high = max(table[b][w]["f_ghz"] for b in bands for w in WINDOW)
        print(f"f_low_ghz {low:.4f}\nf_high_ghz {high:.4f}")
        if worst is not None:
            print(f"overlap_min {worst:.3f}")


if __name__ == "__main__":
    main()
