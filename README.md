# FUKAL

FUKAL is a 4 GHz integer-N charge-pump PLL hard macro for SKY130 at 1.8 V. It clocks the PHY of a stacked-memory interface at 8.0 Gb/s per pin (DDR off 4.000 GHz), with a 7.75 Gb/s fallback off 3.875 GHz. The reference is 125 MHz and N is 32 or 31, set by a U-TSPC 2/3 prescaler whose first flip-flop is power-gated in divide-by-2, followed by TSPC pulse-swallow P and S counters (N = 2P + S, P = 15, S = 1 or 2). The oscillator is a complementary cross-coupled LC core on an off-macro 2.0 nH coil, tuned by grouped nfet varactors and a 4-bit MIM bank. The loop gain is held by ratios: the pump current is mirrored from a resistor-referenced bias whose resistor is the same type as the filter's zero resistor, so Icp times R1 follows only VDD and a resistor ratio.

Every analog block is a transistor circuit in `spice/`, one leaf a file. The controller (sequencer, band search, lock detector and APB registers) is SystemVerilog in `rtl/` and joins the behavioural loop model through d_cosim, and `flow/` takes it through the stock OpenROAD flow for sky130hd. The C bring-up routine in `firmware/` sits on a three-call HAL and runs against the same model through d_cosim in the logic bench. The noise bench estimates the jitter from `.noise` at bias points and the oscillator's impulse sensitivity function. The prescaler is drawn by a gdstk script in `layout/`, signed off on its own in `signoff/prescaler.toml`, and simulated as its extraction in every bench of the loop. The oscillator's three leaves (`vco_core`, `varactor` and `cap_bank`) are drawn by scripts of their own and signed off on their extraction in `signoff/vco.toml`; the loop's benches still simulate their schematics (Pending rows).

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

Every figure below comes from the schematic (kit models, junction areas and estimated wire loads), from the model fitted to schematic blocks, from an extracted layout, or from the noise bench's estimate, as the Source column says. The prescaler and the oscillator's three leaves are drawn. Every bench that lists the prescaler (osc, div, loop, pump, model, model_passives, noise and drift) simulates its Magic extraction through its layout key in `signoff/fukal.toml`, with the other blocks as schematics, and the Source column says so ("extracted prescaler"). `prescaler_fmax` comes from the extracted prescaler alone, and the flow rows from the flow's own extraction of the routed controller. "By hand" means one bench at one corner outside sign-off, run with `python3 -m fukal.devenv CORNER` and the bench's command. A cell reads "no row" where the row does not judge that corner.

| Row | Figure | tt | ss | ff | ss_cold | ff_hot_low | Limit | Run | Source |
|---|---|---|---|---|---|---|---|---|---|
| `range_low` | Lowest frequency, band 15 at 0.35 V, schematic leaves (GHz) | 3.6294 | 3.5195 | 3.7111 | 3.5409 | 3.7517 | at most 3.85 | osc bench, CI run of 38ecb7b | schematic, extracted prescaler |
| `band15_bottom` (vco) | Lowest frequency, band 15 at 0.35 V, drawn oscillator on its extraction (GHz) | 3.4622 | 3.363 | 3.5316 | 3.3829 | 3.5648 | at most 3.85 | ends bench, CI run of 38ecb7b | extracted vco_core, varactor and cap_bank (fingers merged), schematic loads, coil pi model |
| `range_high` | Highest frequency, band 0 at 1.30 V, schematic leaves (GHz) | 4.5924 | 4.5891 | 4.559 | 4.6174 | 4.6495 | at least 4.03 | osc bench, CI run of 38ecb7b | schematic, extracted prescaler |
| `band0_top` (vco) | Highest frequency, band 0 at 1.30 V, drawn oscillator on its extraction (GHz) | 4.2184 | 4.2145 | 4.1853 | 4.248 | 4.2513 | at least 4.03 | ends bench, CI run of 38ecb7b | extracted vco_core, varactor and cap_bank (fingers merged), schematic loads, coil pi model |
| `band_overlap` | Smallest overlap of adjacent bands (share of a span) | 0.564 | 0.494 | 0.628 | 0.478 | 0.628 | at least 0.25 | osc bench, CI run of 38ecb7b | schematic, extracted prescaler |
| `jitter` | Integrated jitter, 10 kHz to 40 MHz (ps rms) | 0.3355 | no row | no row | no row | no row | at most 1.5 | noise bench, CI run of 38ecb7b | estimate from .noise and the ISF on schematic blocks and the extracted prescaler, shaped by the fitted loop |
| `jitter_stretch` | Integrated jitter, stretch goal (ps rms) | 0.3355 | no row | no row | no row | no row | at most 1.2, gates nothing | noise bench, CI run of 38ecb7b | as above |
| `ref_spur` | Reference spur, worst of 10 mismatch samples and three vtune points (dBc) | no row | -85.2 | no row | no row | no row | at most -45 | pump bench, CI run of 38ecb7b | schematic, extracted prescaler |
| `phase_error` | Static phase error, untrimmed, worst of 10 mismatch samples and three vtune points (ps) | no row | 19.06 | no row | no row | no row | at most 25 | pump bench, CI run of 38ecb7b | schematic, extracted prescaler |
| `bandwidth` | Closed-loop bandwidth, farthest from 2.5 MHz over N and lock points (MHz) | 3.0952 | 3.0009 | 3.2053 | 3.1251 | 2.9589 | 1.875 to 3.125 | model bench, CI run of 38ecb7b | model fitted to schematic blocks and the extracted prescaler |
| `peaking` | Closed-loop peaking, highest (dB) | 0.81 | 1.249 | 0.929 | 0.961 | 0.86 | at most 1.5 | model bench, CI run of 38ecb7b | model fitted to schematic blocks and the extracted prescaler |
| `lock_time_n31` | Lock from reset with band search, N = 31 (us) | 17.578 | 16.538 | 15.722 | 16.906 | 16.194 | at most 20 | model bench, CI run of 38ecb7b | model with the controller RTL, fitted with the extracted prescaler |
| `lock_time_n32` | Lock from reset with band search, N = 32 (us) | 15.73 | 17.506 | 15.666 | 15.306 | 13.746 | at most 20 | model bench, CI run of 38ecb7b | model with the controller RTL, fitted with the extracted prescaler |
| `lock_typical` | Transistor PLL locked after a 100 ps reference step | 1 | no row | no row | no row | no row | 1 | loop bench, CI run of 38ecb7b | schematic, extracted prescaler |
| `lock_corners` | As above, every corner | 1 | 1 | 1 | 1 | 1 | 1 | loop bench, CI run of 38ecb7b | schematic, extracted prescaler |
| `power` | Supply power in lock, 200 fF on clk_out (mW) | 16.726 | 14.122 (no row) | 19.558 (no row) | 13.433 (no row) | 16.343 (no row) | at most 35 | loop bench, CI run of 38ecb7b | schematic, extracted prescaler |
| `model_agreement` | Model against transistors on the step (% of the step) | 4.81 | 3.41 | 9.81 | 1.63 | 4.68 | at most 20 | loop bench, CI run of 38ecb7b | schematic with the extracted prescaler, and model |
| `divide_n31` | Division ratio, S = 1, 4.8 GHz in | 31 | 31 | 31 | 31 | 31 | exactly 31 | div bench, CI run of 38ecb7b | schematic, extracted prescaler |
| `divide_n32` | Division ratio, S = 2, 4.8 GHz in | 32 | 32 | 32 | 32 | 32 | exactly 32 | div bench, CI run of 38ecb7b | schematic, extracted prescaler |
| `logic_bench` | Failed checks of the logic bench (12 cases) | 0 | no row | no row | no row | no row | 0 | logic bench, CI run of 38ecb7b | model with the controller RTL |
| `logic_reset` | Outputs unknown after reset | 0 | no row | no row | no row | no row | 0 | logic bench's reset test in Icarus, CI run of 38ecb7b | RTL |
| `firmware` | Failed cases of the C bring-up routine (5 cases) | 0 | no row | no row | no row | no row | 0 | logic bench, CI run of 38ecb7b | model with the controller RTL and the C routine |
| `flow_violations` | Routing and antenna violations | 0 | no row | no row | no row | no row | 0 | flow bench, CI run of 38ecb7b | controller after the flow, its own extraction |
| `flow_setup` | Worst setup slack, slow and fast, 5% derate (ns) | 0.6356 | no row | no row | no row | no row | at least 0 | flow bench, CI run of 38ecb7b | controller after the flow, its own extraction |
| `flow_hold` | Worst hold slack, slow and fast, 5% derate (ns) | 0.0988 | no row | no row | no row | no row | at least 0 | flow bench, CI run of 38ecb7b | controller after the flow, its own extraction |
| `drift_band_held` (project) | vtune shift for 4.000 GHz, band held, -40 to 125 C (V) | 0.033 | no row | no row | no row | no row | at most 0.08 | drift bench, CI run of 38ecb7b | schematic, extracted prescaler |
| `offset_ps` (project) | Zero-charge phase error of pfd and pump, filter held, no mismatch, 20 fF on fdiv (ps) | -0.74 | 1.14 | -0.4 | -7.91 | 3.65 | -12 to 12 | loop bench, CI run of 38ecb7b | schematic, extracted prescaler |
| `oxide_v_max` (project) | Largest gs, gd or ds of a tank device over a cycle, both window ends (V) | 1.8 | 1.71 | 1.89 | 1.716 | 1.71 | at most 1.95 | osc bench, CI run of 38ecb7b | schematic, extracted prescaler |
| `fdiv_high` (project) | Shortest fdiv high phase, 4.8 GHz in, N = 31 and 32 (ns) | 3.494 | 3.493 | 3.506 | 3.482 | 3.498 | at least 1.0 | div bench, CI run of 38ecb7b | schematic, extracted prescaler |
| `clk_duty_min` (project) | Lowest clk_out duty into 200 fF at the settled trim, both window ends of the band that holds 4 GHz (%) | 50.66 | 50.56 | 50.48 | 50.93 | 50.41 | at least 45 | osc bench, CI run of 38ecb7b | schematic, extracted prescaler |
| `clk_duty_max` (project) | Highest clk_out duty, as above (%) | 50.69 | 50.59 | 50.5 | 50.99 | 50.46 | at most 55 | osc bench, CI run of 38ecb7b | schematic, extracted prescaler |
| `clk_low` (project) | Highest low level of clk_out, share of vdd, as above (%) | -2.08 | 1.23 | -1.92 | -2.36 | -1.24 | at most 10 | osc bench, CI run of 38ecb7b | schematic, extracted prescaler |
| `clk_high` (project) | Lowest high level of clk_out, share of vdd, as above (%) | 102.97 | 96.77 | 103.96 | 97.41 | 102.5 | at least 90 | osc bench, CI run of 38ecb7b | schematic, extracted prescaler |
| `bandwidth_passives` (project) | Bandwidth with resistors and MIM at the other end of the corner (MHz) | no row | 2.8898 | 3.4113 | no row | no row | 1.875 to 3.125 | model_passives bench, CI run of 38ecb7b | model fitted to schematic blocks and the extracted prescaler |
| `peaking_passives` (project) | Peaking, as above (dB) | no row | 0.907 | 1.189 | no row | no row | at most 1.5 | model_passives bench, CI run of 38ecb7b | model fitted to schematic blocks and the extracted prescaler |
| `lock_n31_passives` (project) | Lock from reset, N = 31, as above (us) | no row | 16.298 | 16.626 | no row | no row | at most 20 | model_passives bench, CI run of 38ecb7b | model with the controller RTL, fitted with the extracted prescaler |
| `lock_n32_passives` (project) | Lock from reset, N = 32, as above (us) | no row | 15.946 | 13.522 | no row | no row | at most 20 | model_passives bench, CI run of 38ecb7b | model with the controller RTL, fitted with the extracted prescaler |
| `prescaler_fmax` (prescaler) | Highest input frequency dividing by 2 and by 3, from vco_buf into the counters' clocks (GHz) | 6.7656 | 5.2188 | 8.9688 | 5.2188 | 6.625 | at least 4.8 | pre bench, CI run of 38ecb7b | extracted layout |
| `vco_swing` (vco) | Smallest peak differential tank amplitude over the 16 bands at vtune 0.35 and 1.30 V (V) | 1.0922 | 0.8804 | 1.2223 | 0.982 | 1.0296 | at least 0.8 | swing bench, CI run of 38ecb7b | extracted vco_core, varactor and cap_bank (fingers merged), schematic loads, coil pi model |
| `band0_count` (vco) | Band 0's error in the search's 256-cycle count at vmid, N = 32 (counts) | 9.45 | 8.85 | 7.82 | 10.99 | 11.33 | at least -3 | ends bench, CI run of 38ecb7b | extracted vco_core, varactor and cap_bank (fingers merged), schematic loads, coil pi model |
| `band0_top_mim_high` (vco) | Band 0 at 1.30 V with resistors and MIM high (GHz) | 4.1983 | no row | 4.1801 | no row | no row | at least 4.03 | ends_mim_high bench, CI run of 38ecb7b | extracted vco_core, varactor and cap_bank (fingers merged), schematic loads, coil pi model |
| `band0_count_mim_high` (vco) | Band 0's count error at vmid with resistors and MIM high (counts) | 7.99 | no row | 6.95 | no row | no row | at least -3 | ends_mim_high bench, CI run of 38ecb7b | extracted vco_core, varactor and cap_bank (fingers merged), schematic loads, coil pi model |

The figures are those printed by the whole CI run of commit 38ecb7b on a clean clone (`.ci/run` with an empty HOME on the quiet 8-core machine, which runs `signoff run` on `signoff/fukal.toml` beside `signoff/prescaler.toml` and then `signoff/vco.toml` at the five corners), read from its `spec/values.csv` and the loop bench's logs. The whole CI runs of c3c9526, 0a86e34 and 28c4749 before it, whose trees differ from it only in time-outs and documents, gave every figure to the last digit. `signoff/prescaler.toml` and `signoff/vco.toml` ended SIGNOFF PASS. `signoff/fukal.toml` ended SIGNOFF OPEN (spec 32 of 34, faults 3 of 3): every row is met but `bandwidth`, missed at the top at ff and, by 0.1 kHz, at ss_cold, and `bandwidth_passives`, missed at ff with high passives, which stand on the pending list as out of reach with this varactor (Pending rows, and Open points). Over the corners, both N and the lock points the model bench reads the bandwidth from 2.060 MHz (ss_cold) to 3.411 MHz (ff, high passives). The bank's fixed MIM is set on the drawn tank, so on the schematic leaves 4.000 GHz lies about two bands higher than on the extraction. The varactor's Kvco peaks higher in those bands, which sets the figure at ss_cold (LC oscillator note, Range on the extraction). In `signoff/fukal.toml` every block but the prescaler is simulated as its schematic, the oscillator's drawn leaves included (Pending rows). So `range_low` and `range_high` give the range of the schematic leaves, which carry none of the drawing's capacitance, and `band15_bottom` and `band0_top` beside them give the drawn oscillator's own range, which with `vco_swing` and the count rows comes from the leaves' extraction. The jitter figures are estimates: ngspice has no periodic noise analysis and its devices are silent in transient, so the noise bench takes device noise from `.noise` at bias points and the oscillator's sensitivity from charge kicks, and shapes each source by the fitted loop (Loop model, section Noise budget). The largest sources in that run were tsource (0.2012 ps), the pump (0.1830 ps) and the oscillator core (0.1486 ps). The bandwidth rows judge each ratio over the span of lock points that the band search can leave at the corner, widened by the drift row's 0.08 V (Loop model, Lock points). The power row is judged at tt only; the other corners' figures are the loop bench's own.

The oscillator's tail gate now sits behind a 10 kHz filter that a switch shorts while `preset` is high. Without it the noise bench estimated 3.53 ps (by hand on the tree of commit aa23505), because the tail copies the bias block's noise 200 times and the tank moves about -88 kHz for each uA of tail current. Between the CI runs of e591069 and 9056e00, where the filter is the only change to the circuits, the osc frequencies moved by at most 3.4 MHz, model_agreement by at most 0.94 points, power by at most 0.006 mW, the lock times by up to 1.0 us and the drift row from 0.023 to 0.03 V, all inside their rows. The bandwidth row was first missed by the case at N = 31 with the lock point at 1.25 V, where Kvco is well below its value at vmid. R1 rose to 12.87 kohm, and R3 fell to 2.33 kohm with C3 at 1.76 pF so that C3's lag near crossover trims the high-Kvco lock points (Loop model).

### Pending rows

These reasons are those of `signoff/pending`, under its own keys.

| Key | Reason |
|---|---|
| `fukal:spec:bandwidth` | out of reach with this varactor: 3.2053 MHz at ff and 3.1251 at ss_cold against 3.125 (model bench on the schematic leaves, CI run of 38ecb7b; ss_cold read 3.0628 before the bank's fixed MIM went to 7 um for the drawn tank, whose extraction reads 3.1172 there by hand); over the corners, both N and the lock points the bandwidth spans 2.060 to 3.411 MHz with the passives' crossings, and R1 moves its two ends apart (bandwidth attempts 3 to 5); the loop is to be set again from the extracted oscillator's Kvco |
| `fukal:spec:bandwidth_passives` | out of reach with this varactor: 3.4113 MHz at ff with high resistors and MIM against 3.125 (model_passives bench on the schematic leaves, CI run of 38ecb7b), where Kvco over the lock points falls to 0.571 of its peak; same attempts as the bandwidth row |
| `crossing_kvco` | Kvco over the lock points spans 93.5 to 152.2 MHz/V at ss_cold and 86.7 to 151.9 with high passives at ff (model and model_passives benches on the schematic leaves, CI run of 38ecb7b), against 120 within 10%; the varactor groups' ripple sets it |
| `oscillator_extracted_in_loop` | the benches of signoff/fukal.toml still simulate vco_core, varactor and cap_bank as schematics, now without wire estimates: with its fingers merged the extracted oscillator ran 1.5 times as long as its schematic in one deck by hand (29 s against 20 s), which the loop bench's 37.8 to 43.0 minutes a corner (CI run of 38ecb7b) cannot take inside the hour of CI |
| `loop_from_extracted_kvco` | the extracted oscillator's band spacing, overlap and Kvco at each corner are not yet recorded against the schematic's (only the ends of its range are, by the ends bench of signoff/vco.toml: band 15 at 0.35 V 3.363 to 3.5648 GHz and band 0 at 1.30 V 4.1853 to 4.2513 GHz, CI run of 38ecb7b), and the loop is not yet set from them |

### Other design figures

These are the design's own aims, not rows of the specification. All come from the schematic.

| Figure | tt | ss | ff | Aim | Run |
|---|---|---|---|---|---|
| Frequency lag behind vtune after a 20 mV step on cp_out (ns) | 3.6 | 4.2 | 3.4 | at most 20 | `benches/blocks/vco_step.py` by hand on commit 14f5776, band 7 at 0.8 V |
| Kvco at 4 GHz over 0.35 to 1.30 V (MHz/V) | 117 to 138 | 107 to 147 | 111 to 133 | 120 within 10% | `benches/blocks/vco_sweep.py` by hand on 52f594b, band 7, vtune through lf |
| Held-filter offset of pfd and pump at 0.35, 0.8 and 1.30 V, 20 fF on fdiv (ps) | -0.38, -0.38, +4.05 | +4.26, +0.93, +5.92 | -0.14, +0.01, +2.46 | within 12 at every corner | `benches/offset_window.py` by hand, no mismatch, tt on 0ad03b2 and the others on cbb8e2a; at ss_cold -9.72, -7.80, +3.21 and at ff_hot_low +8.95, +4.86, +3.51 |
| Oscillator start margin at band 15 and 0.35 V (core's negative conductance over the tank's loss) | 3.83 | 2.49 | 5.48 | at least 2 at ss_cold | `benches/blocks/vco_start.py CORNER --running` by hand on 52f594b, with the 9 um fixed MIM of that tree; 3.12 at ss_cold and 3.49 at ff_hot_low |
| Oscillator core current, running, over bands and window ends (mA) | 2.77 to 2.85 | up to 2.45 | not run | at most 3.0 at tt | the same script with `--band` and `--vtune`, by hand on 52f594b with the 9 um fixed MIM (tt at bands 0 and 15) |
| PFD reset pulse with the pump as load (ps) | 186.0 to 186.6 | 232.3 to 233.1 | not run | at most 250 at ss | pump bench by hand, no mismatch |
| Reference spur without mismatch (dBc) | not recorded | -86.5 | not run | at most -45 with mismatch (the row) | pump bench by hand |

### Plots

![Lock from reset at N = 32](doc/lock_transient.png)

Lock from reset with the band search at N = 32 and tt: band code, vtune and phase error against time, with the 20 ps band and the lock time marked (model bench, the model with the controller RTL fitted to schematic blocks and the extracted prescaler, drawn by `make plots` from the CI run its title names).

![Tuning curves](doc/tuning.png)

![Bands](doc/bands.png)

![Step response](doc/step_response.png)

![Phase noise by source](doc/phase_noise.png)

Every plot above was drawn by `make plots` (`python3 doc/plots.py all build/signoff "CI run of 38ecb7b"`) from the run folders of the whole CI run of commit 38ecb7b, and its title names that run, the bench and the corner: the tuning curve of the lock band and the lock from reset from the model bench at tt, the bands from the osc bench at tt, the step response from the loop bench at tt (schematic with the extracted prescaler, and the model), and the phase noise by source from the noise bench at tt, an estimate. The layouts of the prescaler and the routed controller, drawn from the same run, are in the datasheet.

### Run time

The whole CI run of commit 38ecb7b, the last commit that is not documentation, on a clean clone (`.ci/run` with an empty HOME, nothing else running on the 8-core machine) took 65.7 minutes of wall time and 449.2 core-minutes (26522.3 s user and 429.2 s system, `/usr/bin/time`), and exited 0. That is 5.7 minutes over the plan's 60 and 49.2 core-minutes over its 400. The fukal configuration's spec checks took 3411 s and its faults 479 s with seven jobs, and they set the wall time. On the eighth core the prescaler configuration (spec 1816 s) and then the oscillator's (spec 1792 s) ran one after the other. The whole CI runs of c3c9526, 0a86e34 and 28c4749 before it, whose trees differ from it only in time-outs and documents, took 67.7, 76.1 and 103.4 minutes with the same figures, so the machine's speed moved between runs by up to half. The loop bench, with its block runs and the transistor run of about 20 minutes, sets the time of the fukal configuration.

| Bench | Minutes a run in the CI run of 38ecb7b | Time-out (`minutes`) |
|---|---|---|
| loop | 38.2 (tt), 38.0 (ss), 43.0 (ff), 37.8 (ss_cold), 42.0 (ff_hot_low); up to 72.7 in the run of 28c4749 | 110 |
| osc | 10.1 (tt), 9.2 (ss), 11.2 (ff), 9.2 (ss_cold), 9.7 (ff_hot_low) | 30 |
| div | 0.9 (tt), 0.9 (ss), 1.0 (ff), 1.0 (ss_cold), 1.1 (ff_hot_low) | 10 |
| pump | 3.7 to 4.4 a sample, ten samples at ss | 15 |
| model | 6.5 (tt), 6.0 (ss), 7.1 (ff), 6.0 (ss_cold), 5.7 (ff_hot_low) | 20 |
| model_passives | 6.1 (ss), 7.4 (ff); 6.9 and 7.9 again under the fault `halved_r1` | 20 |
| noise | 13.2 (tt) | 30 |
| logic | 3.6; 4.5 again under the fault `search_inverted` | 10 |
| flow | 8.9 (534 s, one OpenROAD thread) | 25 |
| drift | 5.4 (tt) | 15 |
| pre (prescaler configuration) | 3.7 (tt), 8.8 (ss), 6.9 (ff), 5.7 (ss_cold), 5.0 (ff_hot_low) | 30 |
| swing (oscillator configuration) | 4.4 (tt), 3.8 (ss), 4.8 (ff), 4.5 (ss_cold), 4.5 (ff_hot_low) | 20 |
| ends (oscillator configuration) | 1.2 (tt), 1.0 (ss), 1.2 (ff), 1.0 (ss_cold), 1.1 (ff_hot_low) | 10 |
| ends_mim_high (oscillator configuration) | 0.8 (tt), 1.1 (ff) | 10 |

Each time-out is at least one and a half times the longest run of its bench in this run and in that of 28c4749, the slowest of the four. The minutes are the span of each run folder's files, from the first file that the bench wrote to its log's last line, so they leave out the start of the Python process. The flow bench writes its results outside its run folder, so its figure is the time that it prints. In the runs of f40cc16 and 28c4749 the prescaler configuration's drc check reported 702 s and 977 s against 3 s by hand and 6 s in this run; its cause was not looked into.

| Line | Minutes | Run |
|---|---|---|
| whole CI on a clean clone of commit 38ecb7b, five corners, fukal.toml on seven jobs beside the drawn blocks' configurations on one, no nice | 65.7 of wall time on 8 cores, nothing else running (fukal: spec checks 3411 s, faults 479 s; prescaler: spec 1816 s; vco: spec 1792 s), 449.2 core-minutes; fukal SIGNOFF OPEN (the two bandwidth rows, pending), prescaler and vco SIGNOFF PASS, exit 0 | `.ci/run` with an empty HOME |
| whole CI on clean clones of commits c3c9526, 0a86e34 and 28c4749, as above | 67.7, 76.1 and 103.4 of wall time, 466.5, 522.5 and 707.5 core-minutes, the same statuses and figures, exit 0 | `.ci/run` with an empty HOME |
| whole CI on a clean clone of commit 43f7537, five corners, fukal.toml on seven jobs beside the drawn blocks' configurations on one, no nice | 59.4 of wall time on 8 cores, nothing else running (fukal: spec checks 3098 s, faults 431 s; prescaler: spec 1592 s; vco: spec 1309 s), 401.3 core-minutes; fukal SIGNOFF OPEN (the two bandwidth rows, pending), prescaler and vco SIGNOFF PASS, exit 0 | `.ci/run` with an empty HOME |
| whole CI on a clean clone of commit f40cc16, five corners, fukal.toml on seven jobs beside the drawn blocks' configurations on one, no nice | 64.9 of wall time on 8 cores, nothing else running (fukal: spec checks 3401 s, faults 460 s; prescaler: spec 1796 s; vco: spec 1458 s), 441.5 core-minutes; fukal SIGNOFF OPEN (the two bandwidth rows, pending), prescaler and vco SIGNOFF PASS, exit 0 | `.ci/run` with an empty HOME |
| whole CI on a clean clone of commit 10f287a, five corners, one sign-off job a core over both configurations, no nice | 59.3 of wall time on 8 cores, nothing else running (fukal: spec checks 3110 s, faults 416 s; prescaler: spec 1575 s), 379.6 core-minutes; fukal SIGNOFF OPEN (the two bandwidth rows, pending), prescaler SIGNOFF PASS, exit 0 | `.ci/run` with an empty HOME |
| whole CI on a clean clone of commit 429d715, five corners, one sign-off job a core over both configurations, no nice | 64.8 of wall time on 8 cores, nothing else running (fukal: spec checks 2996 s, faults 880 s; prescaler: spec 1694 s), 385.5 core-minutes; fukal SIGNOFF OPEN (the two bandwidth rows, pending), prescaler SIGNOFF PASS, exit 0 | `.ci/run` with an empty HOME |
| whole CI on a clean clone of commit d93e8ab, both configurations side by side, every bench started at once, all but the loop at lower priority | 36.6 of wall time on 8 cores, nothing else running (fukal: spec checks 1945 s, faults 237 s), 260 core-minutes (254.9 user and 5.1 system), over the plan's 220; fukal SIGNOFF PASS; prescaler SIGNOFF FAIL because its pre bench, then also at lower priority, ran into its 15-minute time-out (mended in the next commit, below) | `.ci/run` with an empty HOME |
| `signoff run signoff/prescaler.toml` alone on a clean clone of the commit after d93e8ab (pre bench at normal priority, doubled time-out) | 7.8 of wall time (pre bench 3 corners), 17.8 core-minutes, SIGNOFF PASS (prescaler_fmax 6.7656, 5.2188 and 8.9688 GHz) | by hand, nothing else running |
| whole CI on a clean clone of commit 6d3116c, one bench a core | 51.8 of wall time, 238 core-minutes; the loop benches started 13 to 15 minutes in, and model_passives at ff hung in an operating point (mended in 043bc7e) | `.ci/run` with an empty HOME |
| whole CI on a clean clone of commit 3f6bfd6, both configurations side by side | 44.2 of wall time, 208.5 core-minutes, with the prescaler's schematic in the loop benches | `.ci/run` with an empty HOME |
| whole CI on a clean clone of commit 9056e00 | 39.2 of wall time, 188.4 core-minutes, before the model_passives bench, the lock-point span and the filtered tbias | `.ci/run` with an empty HOME |
| `make crossings` | 23.0 for 56 runs, two at a time, 44.8 core-minutes | by hand on commit aa23505 |
| whole CI on a clean clone of commit e591069, one configuration after the other | 62.2 of wall time on 8 cores, nothing else running (fukal: spec checks 2542 s, faults 434 s; prescaler: spec 743 s), 211 core-minutes, both configurations ending SIGNOFF OPEN with exit 0 | `.ci/run` with an empty HOME |

## Use

On a fresh machine, the first command installs the Python packages of `requirements.txt`, builds the oscillator's OSDI model and the drawn prescaler, and runs the loop bench at tt as sign-off runs it, with the extracted prescaler. It prints the bench's log as the bench writes it, then the rows of the typical closed loop, and takes about 30 minutes of wall time with one ngspice at a time (29.6 minutes at tt by hand on commit d25bc50). The run folder is `build/first-loop/run/spec/loop/tt/`.

    make first-loop

The second is the test command that `.ci/run` calls. It runs the unit tests, then sign-off on every configuration in `signoff/`, then prints the pending list:

    make check

After a whole sign-off run, `make plots` redraws every plot of the README and the datasheet from its run folders under `build/signoff/` (`python3 doc/plots.py all build/signoff "CI run of COMMIT"`, with `PLOT_RUN` and `PLOT_NAME` to name another run). A plot whose input is missing is not drawn, and the command then exits non-zero. `make test` runs the unit tests alone. One bench at one corner outside sign-off:

    make osc CORNER=ss
    make div CORNER=ff
    make loop CORNER=tt
    make drift
    make noise
    make flow
    python3 -m fukal.devenv tt python3 benches/pll.py model
    python3 -m fukal.devenv ss python3 benches/pump.py
    python3 benches/logic.py [CASE ...]

`signoff sim signoff/fukal.toml BENCH --corner CORNER` runs one bench under sign-off. `make rtl` compiles the controller with Icarus and lints it with Verilator, and `make firmware` compiles the bring-up routine. `make flow` runs the controller through the OpenROAD flow and redraws its layout picture. `make swaps` runs the block swap record, `make crossings` runs every block bench at the crossings of the specification's ranges (slow and cold, fast and hot at low supply, and tt with the resistor and MIM corners at opposite ends), two at a time, and writes each log to `build/crossings/`, and `python3 -m fukal.block NAME CORNER` runs one block bench of `benches/blocks/`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. It runs the benches of `signoff/fukal.toml` at the corners of the locked limits (`signoff/fukal.limits.toml`, an equal copy of the locked file) and holds each figure to its row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on `signoff/pending`, the list of unmet rows and unbuilt parts with their reasons, so a run that ends in SIGNOFF OPEN is not signed off.

The benches are command benches that read the corner's models from `$SIGNOFF_HEADER` and the leaves from `$SIGNOFF_NETLIST`:

| Bench | Script | What it runs | Prints |
|---|---|---|---|
| osc | `benches/osc.py` | vco leaves, bias, lf, vco_buf, prescaler and out_buf with the coil and 200 fF, bands 0 to 15 at vtune 0.35 and 1.30 V through lf | f_low_ghz, f_high_ghz, overlap_min, oxide_v_max |
| div | `benches/div.py` | vco_buf and the divider from a 0.3 V, 4.8 GHz sine behind 250 ohm, swallow pattern of every period | ratio_n31, ratio_n32, fdiv_high_ns |
| pump | `benches/pump.py` | ref_buf, pfd, cp, bias and the filter held at vtune 0.35 V, vmid and 1.30 V, with the oscillator's vtune load and Kvco from the varactor's capacitance at 4 GHz | phase_error_ps, spur_dbc |
| model | `benches/pll.py model` | block runs at the corner, the linear loop on the lf cell's own response, then lock from reset with the controller RTL | bw_mhz, peaking_db, lock_n31_us, lock_n32_us |
| model_passives | `benches/pll.py model passives` | the model bench with the corner's resistor and MIM corners swapped to their other end (ss with both low, ff with both high) | bw_mhz, peaking_db, lock_n31_us, lock_n32_us |
| loop | `benches/pll.py loop` | block runs at the corner, the whole transistor PLL at N = 32 started at its static offset with a 100 ps reference step, then the model on the same step | locked, offset_ps, model_error_pct, power_mw |
| noise | `benches/pll.py noise` | block runs at tt, the oscillator's ISF from charge kicks and its device noise from `.noise` at 12 bias points, slow nodes by their frequency gain, `.noise` of the pump, filter and edges, each shaped by the fitted loop | jitter_ps and each source's jitter_SOURCE_ps (estimates) |
| logic | `benches/logic.py` | the controller RTL around the model, 12 cases, 5 cases of the C bring-up routine, and the reset test in Icarus | failures, unknown_outputs, firmware_failures |
| flow | `flow/bench.py` | the controller RTL through the stock OpenROAD flow (sky130hd, slow and fast corners, 5% derate) | violations, setup_slack_ns, hold_slack_ns |
| drift | `benches/drift.py` | the oscillator with the band chosen at -40 C and held up to 125 C | vtune_shift_v |

The pump bench takes Kvco at 4 GHz from the varactor rather than from a tuning curve, so that each mismatch sample stays short. One oscillator run at vmid (two when band 7 lies more than half a band from 4 GHz) gives the tank's amplitude and common mode. The cells on vtune are then driven alone between two antiphase 4 GHz sines of that amplitude at six vtune values in one ngspice session, and the fundamental of the drive current gives their large-signal capacitance. An AC run of the coil gives its susceptance B and dB/dw at 4 GHz, and since the coil fixes the tank capacitance there (C = -B/w), Kvco = -f (dC/dv) / (C + dB/dw). By hand at ss and tt without mismatch (schematic, working tree of c5f4437) this read within 4.7% and 6.8% of the whole oscillator's own slope over the same 50 mV after 70 ns of settling, where the earlier cubic through five oscillator runs was 5 to 13% off at the ends of the window.

The drawn prescaler has a configuration of its own, `signoff/prescaler.toml` (kind analog). `make layout` writes `build/gds/prescaler.gds` from `layout/prescaler.py`, and sign-off checks it with the kit's KLayout deck and Magic's full rules (drc), extracts it with Magic and matches it to `spice/prescaler.spice` in netgen (lvs), and runs the bench `pre` (`benches/pre.py`) on the extracted netlist at the five corners. The script is an explicit drawing of the cell: a table of its devices, the places of every contact and gate finger along each diffusion strip, and its met1 tracks, gate pads and met2 jumpers as lists of points. It reads no schematic, so a resized device must be drawn again by hand, and lvs fails until it is. That bench drives two copies of the prescaler from vco_buf, one with mc high and one with mc low, loads each with the counters' clock inputs, and finds `f_max_ghz` by bisection from 4 to 10 GHz. The planted fault `tests/faults/missing_contact.patch` removes the licon of the header's pad on the mc line and is caught by lvs.

The planted faults of `signoff/fukal.toml` are `tests/faults/search_inverted.patch` (caught by `logic_bench`), `tests/faults/halved_r1.patch` (caught by `peaking_passives`, which reruns the model bench at two corners instead of the five of `peaking`) and `tests/faults/replica_swap.patch` (caught by its own short check, `benches/pump.py balance`).

The drawn oscillator has the configuration `signoff/vco.toml` (kind analog), which includes `layout/extract.toml`, where its three leaves and their ports are named once. `make layout` writes their GDS from `layout/vco_core.py`, `layout/cap_bank.py` and `layout/varactor.py`, and `make extraction` has `signoff extract` write Magic's netlist of each leaf and `fukal/extraction.py` merge every device's parallel fingers into one instance (`build/extracted/CELL.merged.spice`). Magic writes each finger as an instance of its own, and that netlist ran the oscillator about eight times as long as its schematic in one deck by hand (156 s against 20 s), while the merged one keeps every net and capacitor and ran it in 29 s. Sign-off checks the leaves with drc and lvs on their GDS, and simulates the merged netlists (the configuration's `extracted` key). Its bench `swing` (`benches/swing.py`), runs the oscillator with the coil's pi model and, as loads, the schematics of bias, lf, vco_buf, prescaler and out_buf, at vtune 0.35 V and 1.30 V. Each run steps the bank through the sixteen bands in Gray code order, one bit at a time, holds each band for 10 ns after a 25 ns start, and reads half the peak-to-peak of tankp - tankn over the last 2 ns of each band. By hand at tt (schematic, tree of 3dff695) these stepped runs read at most 0.43% below one run a band, and always below it. The bench `ends` (`benches/ends.py`) runs the same oscillator at band 0 with vtune at 1.30 V and at the bias block's vmid, and at band 15 with vtune at 0.35 V, and prints the ends of the drawn range and band 0's error in the search's 256-cycle count at vmid (the search fails band 0 at -4, so the row asks for at least -3). `ends_mim_high` repeats band 0 at tt and ff with the resistor and MIM corners set high. The planted fault `tests/faults/bank_gate_open.patch` leaves out the via from one band3 unit's gate stub to the gate3 line and is caught by lvs.

Sign-off is given cores, not priorities. `make signoff` gives `signoff/fukal.toml` nproc - 1 jobs, and the drawn blocks' configurations (`signoff/prescaler.toml`, then `signoff/vco.toml`) one job between them, run one after the other beside it, and no bench runs under nice. Inside a bench the block runs go one ngspice at a time unless `FUKAL_WORKERS` asks for more (the development targets of the Makefile set it from `WORKERS`, 4 by default), and the flow bench caps OpenROAD at one thread, so every sign-off job is one core. The locked rows put the loop first, so the five loop benches start first and the other benches fill the remaining cores. Each bench's `minutes` in `signoff/fukal.toml` is at least one and a half times its wall time in the whole CI run (Run time).

## Release check

`signoff run --release` was run once on each configuration by hand. On `signoff/prescaler.toml` (its files as in 9056e00) it ended SIGNOFF FAIL: drc, lvs, pex, lock and the missing-contact fault passed, and `prescaler_fmax` was missed at ss (4.1875 GHz against 4.8), which a release may not leave open. On `signoff/fukal.toml` at commit c048c3f it ended SIGNOFF FAIL on two items that were mended afterwards: the drift row read 0.085 V against 0.08 with the first cut of the tail filter (mended in bf4b2dc), and the planted fault `search_inverted` broke the logic bench instead of failing its row (mended in d7bf186). Every other row was met in that run. The release check was not run again on 9056e00, whose CI run ended SIGNOFF PASS on `signoff/fukal.toml`. The release check was not run on the present prescaler. No release can pass while the crossing items stand on the pending list.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | the thirteen leaves and the parents `vco`, `divider` and `pll` |
| `rtl/` | the controller, `fukal_ctrl` at the top |
| `firmware/` | register map, HAL and C bring-up routine |
| `flow/` | the controller's OpenROAD flow settings, constraints, script and bench |
| `benches/` | sign-off benches, block benches (`blocks/`), the off-macro coil and the swap record |
| `model/` | behavioural loop (Verilog-A oscillator, XSPICE divider and PFD, behavioural pump, the real filter), the linear loop, and the start-up model with the RTL through d_cosim |
| `fukal/` | corners, ngspice runner, measurements and the block runs that the benches make |
| `tables/` | gm/ID and inverter delay tables with their generators |
| `tests/` | unit tests of every measurement and of the model, test inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | block notes, loop and model notes (with the noise budget), controller note, firmware note, crossings, design review, design failures, swap record, datasheet and attempts |
| `layout/` | the drawn blocks' layout scripts (prescaler, vco_core, cap_bank, varactor), the kit's layer table and grid, and the oscillator's leaves for `signoff extract` |
| `signoff/` | sign-off configurations (`fukal.toml`, `prescaler.toml`, `vco.toml`), the copies of the locked limits and the pending list |

Python 3.11 with numpy, scipy, matplotlib, pytest and gdstk (`requirements.txt`), KLayout's Python module (`$PYTHON_EXE`, for the layout pictures), Magic and Netgen (through `signoff`), ngspice 45, OpenVAF, Icarus Verilog, Verilator, gcc, OpenROAD, Yosys and OpenROAD-flow-scripts (`$FLOW_HOME`), the SKY130 kit under `$PDK_ROOT` and `signoff` are needed.

## Open points

These were found by the benches and hand runs and are not fixed yet. The notes in `doc/` give the run that shows each one.

- Kvco ripples by about 20 to 25% across the window because the varactor groups sit at staggered offsets. Over the lock points that the search can leave it spans 93.5 to 152.2 MHz/V at ss_cold and 86.7 to 151.9 MHz/V with high passives at ff (model and model_passives benches, CI run of 38ecb7b), below the 0.61 of its peak that one pump current allows, so the bandwidth row is missed at the top at ff and ss_cold and with high passives at ff (Pending rows). A flatter Kvco in the varactor is the mend; the filter alone and a pump code chosen from the search's count do not hold the row (Bandwidth attempts 3 to 5).
- The extracted prescaler draws 517 uA in divide-by-3 at 4.0 GHz at tt, above its 0.5 mA budget; as the divider uses it (6 of 32 cycles in divide-by-3) it draws about 456 uA.
- The `pre` bench's search ends on vco_buf's clock swing at tt and ff, and at ss the prescaler's schematic reaches 5.45 GHz in that bench, short of the 6.0 GHz that its sizing aimed at, for the same reason. With a stronger stand-in driver the schematic passed 7.0 GHz at ss (Prescaler note, Sizing). vco_buf draws 1.19 mA into 45 fF at tt and 1.28 mA at ff (hand runs, schematic), at and over its 1.2 mA budget.
- The divider delay that the loop and model benches fit is taken modulo one tank cycle (250 ps), as their logs say. With the extracted prescaler the path may be one tank cycle longer than the figure used, which moves the loop's pure delay by 0.27 degrees at 3 MHz; it was not measured.
- The static phase error at ss with mismatch reads at most 19.06 ps in the CI run of 38ecb7b (sample 6 of ten, schematic with the extracted prescaler) against 25 ps. The held offset without mismatch, with 20 fF on fdiv, reaches -9.72 ps at ss_cold with vtune at 0.35 V against the 12 ps of its row (Charge pump note).
- The loop bench holds its filter for the first 30 ns because a `uic` start from the oscillator's saved state ran up to 0.9 MHz slow for about 28 ns in a 120 ns held run at ff (by hand, schematic; Design failures, section Loop integration); the cause (the body nodes' charging or the coil's zero starting current) was not separated.
- The drift row has been run at the typical process and supply only.
- out_buf edges are 44 to 65 ps (10 to 90%, block bench on 6fc443b, schematic) against the 60 ps aim, missed at ss and ss_cold by 5 ps. Its duty loop has not been run with mismatch; the amplifier's own offset is left out of the held runs that settle the trim (0.3 duty point in the settling run at ss_cold).
- out_buf's duty loop settles 5 to 6 us after the oscillator is enabled (settling runs at ff and ff_hot_low by hand, Buffers note), within the VCO and SEARCH states of a full search. On the band_force path CLOSE comes 1.18 us after that, so clk_out's duty settles during the first microseconds of the closed loop there.
- Under sign-off's ngspice settings some oscillator decks find no operating point by Newton, gmin or source stepping (model_passives at ff, band 0), and take it from a 20 ns transient; each such run says so in its log. The cause in the circuit was not found.
- The P counter draws 0.39 mA in lock against its 0.2 mA budget.
- tsource is now the largest varactor source of the noise budget (0.187 ps at tt by hand, estimate). It takes the same start-up step from the tank's common mode that tbias took (about 17 mV) and has not been given tbias's filter and settle switch.
- The pump's noise in the budget keeps its flicker part, which the replica amplifier's trim loop partly cancels, so its 0.23 ps is an upper estimate. The noise bench found the tt lock point at 0.6612 V by hand and 0.6571 V under `signoff sim` with the same leaves; the cause was not found.
- The controller's routed layout has been checked with the platform's KLayout deck only. Magic DRC and LVS were not run on it, and the clock crossings carry no bound under the asynchronous clock groups.
- The tt, ss and ff tables of the pfd note's 10 fF bench, and the Results tables of the prescaler note, come from earlier cuts; the present pump figures at five corners are in the Charge pump note and the prescaler's under its Sizing and Extracted sections. The crossings note's vco_buf and prescaler figures are of the earlier sizing.
- The bank's 24 um switches and the 185-to-1 tail lift the smallest tank swing at ss to 0.8804 V on the extraction with the 7 um fixed MIM (vco_swing, CI run of 38ecb7b), 10% over its row, and the core's running current at tt to 2.85 mA of its 3 mA (by hand on 52f594b, with the 9 um fixed MIM; LC oscillator note, Swing).
- The loop bench took 37.8 to 43.0 minutes a corner in the CI run of 38ecb7b (up to 72.7 in that of 28c4749), with block runs one ngspice at a time and then the transistor run of about 20 minutes, over the 30 minutes a corner beyond which the specification takes two runs in its place. The whole CI run took 65.7 minutes and 449.2 core-minutes, over the plan's 60 and 400 (Run time), so the extracted oscillator cannot join the loop's benches before the loop bench is shortened.
- The benches of `signoff/fukal.toml` simulate the oscillator's leaves as schematics, which no longer carry wire estimates, and the loop has not been set from the extracted oscillator's Kvco (Design review, DR-38; Pending rows). On the bank alone the drawing adds 35 to 61 fF and up to 0.27 mS across the tank (band 0, most of the loss from the segmented bias resistors; LC oscillator note, bank Layout). The bank's fixed MIM is set on the extraction (rows of the `ends` bench), which moves the schematic's bands up by about two codes and the schematic's Kvco peak with them (LC oscillator note, Range on the extraction). The model bench with the extracted leaves was run only by hand.
- The start-up model extrapolates its tuning cubic below the tuning window. At CLOSE the loop's first correction can carry vtune to about 0.1 V, where the fitted cubic flattens or turns so that the loop's gain falls or changes sign, and the loop then sits near the rail for several microseconds. By hand this gave lock_time_n31 of 25 us (never locked) at ss with a 7.25 um fixed MIM and 23.658 us at tt with 8.0 um (schematic leaves), and lock_time_n32 of 21.434 us at tt with the present 7 um and the extracted leaves (model bench, `signoff sim`, tree of 563b7bf). A transistor oscillator keeps its sign there, so these look like the model's own, but no transistor run from reset has checked it.
- Magic counts each MIM's plate pair once more as wiring (about 4.4% of each MIM, Design review, DR-39), so the extracted tank reads that much more capacitance.
- The cross-coupled pairs' gate resistance is not seen by the capacitance-only extraction. Contacted at both ends it adds about 3.5% to the tank's loss at band 15 at ss (estimate, LC oscillator note, core Layout); shorter fingers would take most of it.
