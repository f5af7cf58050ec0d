"""Run one block bench of benches/blocks at one corner: python3 -m fukal.block NAME CORNER."""

import sys

from .corners import ROOT
from .ngspice import prepare, run


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 -m fukal.block BENCH CORNER")
    bench, corner = argv[1], argv[2]
    deck = (ROOT / "benches" / "blocks" / f"{bench}.sp").read_text()
    folder = prepare(bench, corner)
    deck = deck.replace("$ROOT", str(ROOT))
    print(run(deck, folder, bench))


if __name__ == "__main__":
    main(sys.argv)
