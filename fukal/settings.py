"""Numbers that more than one bench must share."""

# Largest transient step of every bench that reads the tank's frequency. The
# oscillator bench and the transistor loop use the same one, because trap reads
# the tank lower the coarser the step (about 5 MHz low at 50 steps a cycle).
MAX_STEP = 4e-12

FREF = 125e6
N_LOCK = 32
VMID = 0.8
VTUNE_WINDOW = (0.35, 1.30)
F_TARGET = FREF * N_LOCK
