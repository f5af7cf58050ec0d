"""Run a command bench outside sign-off: python3 -m fukal.devenv CORNER COMMAND...

It writes the corner's header and the leaves of spice/ into a run folder of
the bench's own under build/blocks/ and sets the SIGNOFF_* variables that
sign-off would set.
"""

import os
import subprocess
import sys
from pathlib import Path

from .corners import ROOT, corners
from .ngspice import prepare


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: python3 -m fukal.devenv CORNER COMMAND...")
    corner = argv[1]
    # one run folder for each bench, so two benches never share data files
    bench = "_".join(Path(word).stem for word in argv[3:] if not word.startswith("-")) or "dev"
    folder = prepare(f"dev_{bench}", corner)
    values = corners()[corner]
    env = dict(os.environ)
    env.update({
        "SIGNOFF_HEADER": str(folder / "header.spice"),
        "SIGNOFF_NETLIST": str(folder / "cells.spice"),
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_CORNER": corner,
        "SIGNOFF_PROCESS": values["process"],
        "SIGNOFF_VDD": str(values["vdd"]),
        "SIGNOFF_TEMP": str(values["temp"]),
        "SIGNOFF_RES": values["res"],
        "SIGNOFF_CAP": values["cap"],
        "SIGNOFF_SEED": "",
    })
    sys.exit(subprocess.call(argv[2:], cwd=ROOT, env=env))


if __name__ == "__main__":
    main(sys.argv)
