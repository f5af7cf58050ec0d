# FUKAL

FUKAL is a 4 GHz integer-N charge-pump PLL hard macro for SKY130 at 1.8 V. It clocks the PHY of a stacked-memory interface at 8.0 Gb/s per pin (DDR off 4.000 GHz), with a 7.75 Gb/s fallback off 3.875 GHz. The reference is 125 MHz and N is 32 or 31, set by a U-TSPC 2/3 prescaler whose first flip-flop is power-gated in divide-by-2, followed by TSPC pulse-swallow P and S counters (N = 2P + S, P = 15, S = 1 or 2). The oscillator is a complementary cross-coupled LC core on an off-macro 2.0 nH coil, tuned by grouped nfet varactors and a 4-bit MIM bank. The loop gain is held by ratios: the pump current is mirrored from a resistor-referenced bias whose resistor is the same type as the filter's zero resistor, so Icp times R1 follows only VDD and a resistor ratio.

Every analog block is a transistor circuit in `spice/`, one leaf a file. The controller logic, the firmware routine and the prescaler layout are not built yet (see the pending list below).

```
 ref_in 125 MHz --[ref_buf]--+-- ref/2 (62.5 MHz) --------------------------> clk_ctl
                             | ref
                             v
             fdiv -->[pfd]--up/dn-->[cp]--cp_out-->[lf]--vtune--+
               ^        |inwin        ^ iref_cp      ^ vmid      |
               |        v          [bias]-- vmid ----+           v
               |      inwin                          [varactor][cap_bank]<-- band[3:0]
               |                                     coil (off macro, pi model)
               |                                          [vco_core]<-- iref_vco
               |                                      tankp |      | tankn
   [pcounter][scounter]<--mc--[prescaler]<--[vco_buf]<------+      +-->[out_buf]--> clk_out (200 fF)
        \_____ divider: N = 2P + S, P = 15, S = s[1:0] _____/
```

## Results

All figures below are from the schematic (kit models, junction areas, estimated wire loads) unless marked model. The sign-off figures come from one run of `signoff run signoff/fukal.toml` on a clean clone of this tree (the CI entry, `.ci/run`), here called the CI run.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Lowest frequency, band 15 (GHz) | 3.4914 | 3.3664 | 3.5815 | at most 3.85 | osc bench, CI run (ss: same bench by `make osc CORNER=ss`, because the CI run's 20-minute limit cut it off at band 14) |
| Highest frequency, band 0 (GHz) | 4.3976 | 4.3586 | 4.3693 | at least 4.03 | as above |
| Smallest band overlap (share of a span) | 0.476 | 0.418 | 0.538 | at least 0.25 | as above |
| Division ratio, S = 1 / S = 2, 4.8 GHz in | 31 / 32 | 31 / 32 | 31 / 32 | 31 / 32 | div bench, CI run |
| Transistor loop locked after a 100 ps step | 0 | 0 | 1 | 1 | loop bench, CI run (see below) |
| Supply power in lock, 200 fF on clk_out (mW) | 15.00 | 12.68 | 17.53 | at most 35 (tt) | loop bench, CI run |
| Model against transistors on the step (%) | 15.9 | 613 | 65.5 | at most 20 | loop bench, CI run (model and schematic) |
| vtune shift, band held, -40 to 125 C (V) | 0.002 | | | at most 0.08 (project row) | drift bench, CI run |

The transistor loop closes and holds: after the reference step its phase error returns and settles, and the divider period over the last 32 cycles is within 17 ppm of 8 ns at tt. It is not yet judged locked because the loop starts at zero phase error while its own static phase error is about 80 ps at tt, so the mean taken before the step still lies on that approach. The step response itself follows the model to within 15.9% of the step at tt (plot below). At ss the trimmed start leaves a larger approach (150 ps), which swamps the comparison. At ff the loop reads locked, with the model 65% off for the same reason. Every row that is not met stands on `signoff/pending`.

![Step response](doc/step_response.png)

![Bands](doc/bands.png)

The CI run took about 66 minutes of wall time on 8 cores, most of it the three transistor loops (40 minutes each of ngspice, with the block runs before them). That is over the 30 minutes a corner that the loop bench aims at; doc/loop.rst gives the timing.

## Use

Run the typical transistor loop (block runs, then the whole transistor PLL through a 100 ps reference step, then the model on the same start and step):

    make loop

Run the unit tests, then sign-off on every configuration in `signoff/`, then print the pending list:

    make check

`make osc`, `make div` and `make loop` take `CORNER=ss` and the like. `make crossings` runs every block bench at the crossings of the specification's ranges (slow and cold, fast and hot at low supply). `python3 -m fukal.block NAME CORNER` runs one block bench of `benches/blocks/`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. It runs the benches of `signoff/fukal.toml` at the corners of the locked limits (`signoff/fukal.limits.toml`, an equal copy of the locked file) and holds each figure to its row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on `signoff/pending`, the list of unmet rows and unbuilt parts, each with its reason.

The benches are command benches that read the corner's models from `$SIGNOFF_HEADER` and the leaves from `$SIGNOFF_NETLIST`:

| Bench | Script | What it runs | Prints |
|---|---|---|---|
| osc | `benches/osc.py` | vco leaves, bias, vco_buf, prescaler and out_buf with the coil and 200 fF, bands 0 to 15 at vtune 0.35 and 1.30 V | f_low_ghz, f_high_ghz, overlap_min |
| div | `benches/div.py` | vco_buf and the divider from a 0.3 V, 4.8 GHz sine behind 250 ohm | ratio_n31, ratio_n32 |
| loop | `benches/pll.py loop` | band search and tuning curve, pump currents, PFD reset pulse and vtune capacitance at the corner, then the whole transistor PLL at N = 32 started in lock with a 100 ps reference step at 0.1 us, then the model on the same start and step | locked, power_mw, model_error_pct |

## Repository

| Folder | Contents |
|---|---|
| `spice/` | the thirteen leaves, the parents `vco`, `divider` and `pll` |
| `benches/` | sign-off benches, block benches (`blocks/`), the off-macro coil, the swap record and the temperature drift run |
| `model/` | behavioural loop: Verilog-A oscillator (OpenVAF), XSPICE divider and PFD, behavioural pump, the real filter, and the linear loop |
| `fukal/` | corners, ngspice runner, measurements and the block runs that the loop script makes |
| `tables/` | gm/ID and inverter delay tables with their generators |
| `tests/` | unit tests of every measurement and of the model |
| `doc/` | block notes, design review, design failures, the swap record, timing and attempts |

Python 3.11 with numpy, scipy, matplotlib and pytest (`requirements.txt`), ngspice 45, OpenVAF and the SKY130 kit under `$PDK_ROOT` are needed.

## Known issues

These were found by the block benches and the loop runs and are not fixed yet. Each block note in `doc/blocks/` gives the run that shows it.

- The temperature group that holds vtune against the die's warming (0.002 V from -40 to 125 C at tt, drift bench) has been run at the typical process and supply only.
- In the closed transistor loop the phase error settles near 80 ps at tt (loop bench, CI run), while the pump block alone balances its charge within a few ps. The swap record (`doc/swaps.rst`) points at the detector and pump together. This is well over the specification's 25 ps of static phase error and is the first thing to chase.
- The oscillator bench drives vtune from a source, and the tank reads 13 MHz (tt) to 36 MHz (ss) lower at the same vtune inside the loop. The loop script trims vtune on the free-running divider to make up for it.
- The top varactor group's gates are biased at vdd and peak about 0.6 V above it with the tank swing (oscillator note). The oxide stress of this has not been judged.
- The varactor gate bias comes from a high-impedance ladder, so the gates follow a step of vtune for a while before they settle. This adds a slow part to the oscillator's tuning response that the model does not have.
- out_buf edges are 64 to 86 ps (10 to 90%) against the 60 ps aim, and at ss_cold with mismatch some samples stop short of full swing.
- The pump's up and down currents differ by 8.4% at ff, 1.71 V, 125 C with out at 0.35 V (a crossing, not a sign-off corner). It matches within 1.4% at tt, ss and ff.
- The S counter holds mc low one cycle too long at ss_cold in its own bench. The div bench still reads 31 and 32 there, which has not been traced to margin or to cancelling errors.
- The P counter draws 0.5 mA against its 0.2 mA budget.
- Kvco over corners spans 108 to 132 MHz/V at 4 GHz, at the edge of its 10% aim, and the ff low end has 3.9% of spare range against a 5% aim.
