Design failures
========

Each entry gives what failed, why, and what was changed. The block notes in doc/blocks/ hold the same entries beside the design they concern.

Loop integration
----------------

- The whole transistor PLL had no operating point. The divider's modulus loop (prescaler, counters, mc) rings with its clock held, so gmin and source stepping failed, and ngspice's transient operating point never settled because the oscillator runs inside it. A first 50 ns timing run spent 16 minutes there without finishing. The loop deck now finds the operating point with the divider left out, takes the divider's node voltages from a short run of the divider alone (just after an fdiv edge), and starts the transient from both with ``uic``.
- With a ``uic`` start the transient sometimes fails on its very last step, a rounding error short of tstop (``timestep too small`` with a step of 5e-24 s at time = tstop). Every point before it is accepted. The runner takes such a run as complete only when every stall it reports lies at tstop, and fails it otherwise.
- The first pump measurement held dn on alone at DC. With the replica amplifier trimming the sink, the dump node ran to a rail and the down current read 698 uA instead of about 247 uA. The loop script now steers both pairs to out for 3 ns, then up alone, from the idle operating point, and takes the down current as their difference.
- The first loop runs started the oscillator from a kick and from its operating point. Its bias, coupling and varactor gate nodes then settled over 100 ns and more, the free-running frequency crept up by about 30 MHz, and the loop was still pulling in when the step came. The loop deck now starts the oscillator from the state of a 150 ns run of the oscillator alone, taken at a tank peak where the coil current is near zero.
- Inside the loop deck the free-running oscillator read 13 MHz low at tt and 36 MHz low at ss against the oscillator bench at the same vtune, which drives vtune from a source. The loop script now trims vtune on the free-running divider before it starts. The bench itself still needs vtune driven through the filter's impedance (open).
- With the start fixed, the loop still read ``locked = 0``: it starts at zero phase error, but its own static phase error is about 80 ps at tt, so the pre-step mean is taken on the approach (open, on the pending list).
- In the CI run the oscillator bench at ss ran past its 20-minute limit at band 14 of 16 while the three loop runs shared the machine. Its limit was later set back to 20 minutes, and is now 30 minutes, with the loop bench at 60.
- The oscillator bench first read the tank 15 ns after start. The bias and coupling nodes were still settling, and the frequency read about 5 MHz low against a 30 ns reading. The settling time is now 25 ns.
- In the CI run of the first loop, ``locked`` read 0 at tt and ss because the loop started at zero phase error and then settled to a static offset of 56 ps (tt) to 153 ps (ss), so the pre-step mean was taken on that approach. The loop bench now finds the static offset first with the filter held (ref_buf, pfd, pump, bias and filter) and places the reference so that the phase error at the pfd inputs starts there. A pre-step spread over 2 ps now fails the bench as an error instead of reading as an unlocked loop.
- The vtune trim on the free-running divider hid the oscillator's creep instead of fixing it, and it moved the loop off the lock point that the model was fitted at. The trim was removed. With the osc runs driving vtune through lf, the first loop run without it (loop bench, tt, schematic) read the free-running oscillator 16.2 MHz below 4.000 GHz at the lock voltage of 0.665 V (band 5), and the bench failed on a pre-step spread of 148 ps. A 150 ns run of the oscillator alone at band 5 and 0.665 V (tt, schematic) read 4.0000 GHz from 25 to 45 ns and 3.9900 GHz from 125 to 145 ns, still falling. The osc runs read the tank at 25 to 29 ns, while the loop starts from the oscillator's state at 150 ns, so the varactor's slow settling stands between them. The varactor's creep must be fixed in the oscillator (open).
- The reset pulse was measured with every pfd output loaded by 10 fF, although the pump's 20 um switches load up and dn. The loop bench now takes the reset pulse from the static offset runs, where the pump is the pfd's load. At tt that gave 193 ps in the first loop run without the trim, against 185 ps with 10 fF loads in the swap record's fits (both schematic).
- The phase error of the first loop bench raised an error when a reference edge had no fdiv edge within half a period, so a slipped cycle stopped the bench instead of reading as unlocked. A slip now gives ``locked = 0``.
- Most of the 37 MHz by which the free-running run read below the lock point at tt was not the oscillator. ngspice's ``op`` does not hold ``.ic`` nodes, so the operating point that the loop deck starts from had the filter at 0.14 V and the pump's 18 pF dump node beside it, and the detector's floating state nodes came out with dn set or half-way. In the free-running run, with the pump off, dn joined out to the pump's discharged sink node, and vtune fell by 0.25 V in 8 ns (whole PLL, tt, schematic, probed by hand). The operating point now holds the filter nodes and the detector's state nodes with sources, the reference starts low, and the free-running runs hold the filter at the lock voltage. With that alone the same run read 9.5 MHz low, which the next entry explains.
- The oscillator runs started the tank from ``.ic`` values about vdd/2, 0.23 V above its running common mode at tt. The charge that this left on the temperature group's coupling capacitors leaked away through the 100 kohm tbias node over more than 300 ns, and the frequency kept falling by about 10 MHz after the osc runs' 25 ns window (oscillator alone, band 6 at 0.996 V, tt, schematic). The tank now starts from its own operating point with a 50 ps current kick. tbias still rises by about 70 mV under oscillation, with a time constant of about 110 ns. That was later traced to the tank's common-mode step at start-up and mended (Oscillator, below). The loop deck therefore takes the oscillator after 450 ns and finds its own lock voltage with the filter held. With vtune held by a source, the loop deck's oscillator then read 8.0 MHz (tt) and 7.3 MHz (ss) below 4.000 GHz at the tuning cubic's lock voltage, but a held vtune loses the 10 mV second-harmonic ripple that the varactors put on it behind R3 and C3, which moves the frequency by about 3 MHz at tt. With cp_out and the C1 node held instead, the loop deck read 5.8 MHz (tt) and 4.7 MHz (ss) low at that voltage, within 0.4 MHz of the oscillator alone after 450 ns (loop bench by hand, schematic). That is what remains of the 13 to 36 MHz: the osc runs' reading at 25 ns, before tbias has settled.
- The divider's state was taken 50 ps after an fdiv rising edge, with fdiv itself left at the stub's 0 V, so the loop run began with an fdiv edge at 0.02 ns and an 8 ns dn pulse before the first reference edge. vtune fell from 0.67 to 0.24 V and the pre-step phase error spread 157 ps at tt and 206 ps at ss (loop bench by hand, schematic). The state is now taken 1 ns after an fdiv falling edge, so the detector starts idle with fdiv low.
- After the divider fix the loop still drifted 3 to 5 ps a cycle before the step. The held runs had held vtune itself, and the loop's oscillator, with vtune free behind R3 and C3, ran 3 MHz faster (whole PLL, tt, schematic). The held runs and the start now hold only cp_out and the C1 node, and a 100 ns run then read a pre-step spread of 0.84 ps at tt and 1.42 ps at ss (loop bench by hand, schematic).
- At ff the loop bench still stopped on its pre-step check (2.22 ps, the phase error falling from 1.25 to -0.97 ps over five cycles; loop bench by hand, schematic), although its last held run read the free-running oscillator 0.01 MHz from the target. Cause: the held runs read the frequency from 4 to 24 ns, but a ``uic`` start from the oscillator's saved state does not quite continue the oscillation. ngspice takes no ``.ic`` on the devices' internal body nodes, which start at 0 V, and the coil's current starts at zero. A 120 ns held run at ff read 4.00022 GHz over 4 to 24 ns but 4.00060 GHz from 28 ns on, and a run at the state's own vtune read 3.99492 GHz over its first 8 ns against 3.99588 GHz after 28 ns, with the tank's swing 2 mV and the core's tail 1 mV high at the start (whole PLL, filter held, ff, schematic). Starting vtune at its ripple value removed a 9 mV dip of vtune's mean but not the rise, and a start at a zero of the coil current made the first 8 ns slower still, so the cause was not separated further. Fix: the loop run holds cp_out and the C1 node until 30 ns instead of 1.5 ns, the held runs last 46 ns and read the frequency from 30 ns, and the loop first acts on the reference edge after the release; the step moved from 64 to 88 ns and the run from 0.47 to 0.494 us. With it the pre-step spread is 0.89 ps (tt), 1.04 ps (ss) and 0.59 ps (ff), and the model error fell from 15.25 to 6.58 % at tt (loop bench by hand, schematic and model).
- With the band runs side by side, every oscillator run of a bench still wrote its waves to one file of the run folder (tank.dat), so a run could read another band's waves. Under the halved-R1 fault the model bench at ff stopped on a tuning cubic that did not rise steadily (whole CI run of 6d3116c). Each oscillator run now writes a file named after itself.
- In the same CI run the model_passives bench at ff (high resistors and MIM) ran into its 30-minute time-out: the oscillator runs at bands 0 and 15 failed gmin and source stepping in their operating point, with the low-threshold stacks of the resized prescaler half on at the clock buffer's DC level, and ngspice's transient operating point then never finished. Run alone with the sign-off's ngspice settings the same deck hung again, and it converged in 20 s once clk_div was given a ``.nodeset`` at 0 V, which the oscillator decks now carry.
- The same CI run took 51.8 minutes. Sign-off starts the benches in the order of the locked rows, and the three loop benches started 13 to 15 minutes in, behind the osc, noise, pump and model runs, and took about 30 minutes each. The Makefile now lets 2.5 benches a core start at once, and the time-outs of ``signoff/fukal.toml`` are doubled for the shared cores. In the next CI run (commit 043bc7e, stopped at 27 minutes) every bench started at once, but with 23 benches sharing the cores the loop benches got so little of them that two were still in their held runs 26 minutes in. Every bench but the loop now runs under ``nice -n 10``, so the loop benches keep a core each. That in turn failed on a clean 8-core machine (clone of ce0b5f6): with 2.5 jobs a core and the prescaler's pre bench raised to normal priority, the niced benches ran at about a tenth of a core, and 12 of 32 rows gave no value because their benches ran into their time-outs (103 minutes of wall time, 571 core-minutes). Sign-off now gets one job a core over all configurations together and no nice: the prescaler configuration runs one job and fukal.toml the rest, every bench runs one ngspice at a time (``FUKAL_WORKERS`` unset), the flow runs OpenROAD on one thread, and each bench's time-out is at least one and a half times its wall time in the whole CI run.
- On one job a core the CI run of 429d715 passed with no bench near its time-out, but took 64.8 minutes of wall time against the 60 of the plan (385.5 core-minutes). The loop bench took 33.6 to 37.8 minutes a corner, about 14 of them block runs one ngspice at a time, and the planted fault ``halved_r1`` reran the model bench at five corners on two cores for about 14 minutes. Not mended yet: the loop bench's block runs must shrink below 30 minutes a corner, or the fault get a shorter check that still moves a model row.

Bias
----

- The first reference loop used a five-transistor amplifier driving an NMOS pass device above a diode master. With the 1.0 V pfet threshold the amplifier rested about 0.6 V below the level the pass gate needed, which left x 13 mV above vref at tt and 23 mV at ss_cold, so Iref Rb / VDD was about 3 % low at tt and 5 % at ss_cold. The folded-cascode amplifier driving the master gate directly holds x within 2 mV of vref at every corner.
- With a 2 uA tail, two MIM units on the mirror line, and the vmid buffer and cascode bias taken from the mirror line, the block took 1.9 us to start at tt. The degenerated pair with a 10 uA tail, one MIM unit, the buffer and cascode bias moved to the start branch, and start copies at L 1 brought the settling of C1 to 0.5 to 0.6 us.
- Doubling the buffer tail and shrinking the Miller capacitor for speed left 24 degrees of margin with 2 pF. A 1 pF Miller capacitor, a 5.6 kohm nulling resistor and a larger sink restored it.
- With only the pair degenerated, 30 mismatch samples at tt gave a sigma of 14.2 mV on x against vref and 3.4 % on Iref, because the 12 uA top sources and the fold mirror were referred to the input through 24 uS. Degenerating them by about 0.2 V and giving the pair four times the area brought these to 4.8 mV and 1.1 %. A first try with 0.4 V on the top sources left them 0.05 V of headroom with the cascode wells on vdd, which is why the cascodes now sit in their own wells.
- With a 60 uA sink, the preset of C1 from 1.30 V through a 4/0.15 nfet took 1.11 us at ss because the buffer pulls down only with its sink. A 100 uA sink brought it to 0.88 us, and 0.83 us with the 10/0.15 switch that lf uses for C1. With the 4/0.15 switch it still took 1.76 us at ss_cold, where that switch is far above 1 kohm.

Buffers
-------

- The first ``vco_buf`` had one self-biased inverter with a header and a footer for en, followed by plain inverters. With two plain inverters the 0.3 V, 4.8 GHz drive gave only 0.21 to 1.72 V at tt. With three it switched at tt but gave 0.39 to 1.69 V at ss, and at ss_cold the output did not switch at all. The switches moved the trip point of the first stage away from that of the second, and the DC-coupled chain amplified the difference until its last stages sat at a rail. Every gain stage is now AC coupled and biased on its own.
- A switch in series with the feedback resistor, used for en, rectified the swing. With an nfet switch the mean of the first stage output sat 0.19 V above its gate bias at tt (1.02 V against 0.83 V). With a transmission gate the shift was still 0.10 to 0.13 V at ss_cold, which held the chain at a rail. The resistors now go straight to the gates and the stages are disabled at the bias and source side.
- Self-biased inverters alone had no gain at 4.8 GHz at ss_cold, even after every stage was AC coupled. The two replica-biased gain stages fixed this.
- A replica-biased stage feeding the chain directly held the chain at a rail at ss_cold, because its output sat at 0.53 V against a trip point of 0.79 V. The AC-coupled self-biased third stage fixed this.
- In ``out_buf`` a header in place of the third stage footer, meant to hold clk_out low when disabled, moved the trip point enough to give 42% duty at tt and no clean edges at ss. The footer was kept and clk_out rests high.
- sky130_fd_pr__nfet_01v8 at w = 6 or 7 um with nf = 2 stops ngspice at ff and ff_hot_low (BSIM4 parameter check, negative Pclm in nshort_model.16). The drivers use nfet fingers of about 2 um and pfet fingers of 4 um, which pass at every corner.

Phase detector
--------------

- The first reset delay and window used narrow (0.42 um) or long-channel (L 0.3 to 0.5) PMOS pull-ups. Their delay spread too far over the corners. In the bench at ss_cold the reset pulse reached 247 ps and the window 1.02 ns, above its limit. Long channels had looked better between ss and ff, but they are slowest at ss_cold. Both delays now use a 1 um minimum-length PMOS charging a gate capacitor.
- The first window filter released its slow stages one after the other through weak inverters. The release was slower than the charge, which shortened the window and made it depend on the corner. Every slow node is now discharged from win1 directly.
- With a 0.5/1 um inverter against the pass gate, up and upb crossed up to 21 ps apart in a short two-cycle run at ff. A 0.8/1.6 um inverter brings it to 4 ps at ff and 15 ps at ss_cold.
- At ff the operating point started the bench with up already set, so the detector ran on the other branch of its characteristic (up high for a period less the phase error) until it slipped a cycle. The bench now starts both flip-flops clear with ``.ic``.
- With the pump as its load instead of 10 fF, the detector and pump gave zero net charge at +12.7 ps of phase error at tt and vmid (``fukal.offset.static_offset``, reference through ref_buf, fb from a copy of the P counter's driver). Held runs at zero phase error at ss read -6.0 fC a cycle at out 0.35 V and +3.5 fC at 1.30 V, about +24 and -12 ps. Most of it came from the pump's switch pairs (see Charge pump). The rest is fb's slower edge (about 55 ps against 32 ps from ref_buf at tt), which sets the dn flip-flop about 6 ps later after its mid-rail crossing than ref sets up. Its set stack was made 2.5 % wider than the ref side's, which halves that part, and later 5 % wider (below).
- Output stages three times wider, with the first inverter and pass gate doubled, gave faster switch gate edges but loaded up_state and dn_state, and the reset pulse grew to 252 ps at ss. The net charge still moved from -5.8 to +0.8 fC between out 0.35 and 1.30 V at ss. The outputs were left as they were and the pump got its own drivers.
- Two inverters on each input, meant to make the trigger independent of the input edge, moved nothing. fb still set 6 ps late, so they were not kept.

Charge pump
-----------

- The first amplifier fed its lvt pair into an nfet_01v8 mirror and trim diode. With out at 0.35 V at ss the pair's drain sat 30 mV under its source, dump ended 38 mV away from out and the match was 3.1 %. The mirror, the trim diode and the trim devices are now nfet_01v8_lvt.
- With an 8/0.15 PMOS pair and a 4/0.15 NMOS pair the net charge was -3.5 fC a cycle at tt (-14 ps), because the NMOS pair spends longer with both switches off at the mid-rail crossing. The PMOS pair is now 20/0.15 and the NMOS pair narrower.
- Trim devices at L = 0.15 lost their ratio to the trim diode at low drain voltage and left 26 mV of dump offset at ss (icp = 01, out 0.35 V). They are now L = 0.3, and the main sinks run at 1 uA/um instead of 2.
- Under mismatch at ss (seed 12), a 2.5/0.15 NMOS pair gave -16.7 ps. The threshold difference between dn_out and dn_dump moved the sink node by 19 mV when the pair steered. The pair is now 4/0.3.
- At ss_cold with out at 1.30 V the lvt pair's tail reached VDD, dump ended 40 to 62 mV under out and the net charge was -9.7 fC (-39 ps). The NMOS upper pair fixed it (-0.6 ps).
- Driven by the detector, each switch pair was briefly off on both sides at every edge, because its gates crossed near mid-rail where neither switch can carry the current with psrc or nsink where out puts them. The charge that went astray followed out. At ss and zero phase error the up output switch passed 36.5 fC a cycle at out 0.35 V and 43.6 fC at 1.30 V, and the down switch 42.6 and 40.2 fC. Each gate now has a skewed two-inverter driver, so that a pair always makes before it breaks (PMOS gates fall early and rise late, NMOS gates the reverse). The same held runs then gave -0.4 and +1.1 fC.
- Equal drivers with a dummy of the other pair's switch on every gate balanced the detector's loads, but slowed the NMOS gates to about 50 ps, and the down charge then fell by 4.7 fC from out 0.35 to 1.30 V at ss. The skewed drivers replaced them.

Loop filter
-----------

- The C1 switch was first drawn at 10/0.15 um (about 0.16 kohm at tt). The vmid buffer of the bias block loses phase margin with C1 behind less than about 0.4 kohm, so all three switches are now 4/0.15 um.

Oscillator
----------

- The first cut put 100 kohm gate resistors on 2.4 pF couplings in the varactor and a 100 kohm, 0.85 pF filter on an L 0.5 tail gate. After start-up its frequency drifted by 20 MHz over 350 ns (band 8, tt). With the gate resistors at 15 kohm and the filter at 30 kohm the core current still fell from 3.04 to 2.57 mA over 140 ns. The tail node moves when the oscillation starts and pulls the tail gate through 2.9 pF of gate capacitance, which the filter let recover only slowly. The filter was removed and the tail went to L 0.3, so the diode recharges the gate within about 10 ns.
- A first varactor of three groups at 0.5, 0.75 and 1.0 times ``vdd``, with coupling only 3.5 times the varactor, gave a Kvco of 130 MHz/V near 0.75 V that fell to 64 MHz/V at 1.30 V (band 8, tt). The top group cannot be biased above ``vdd``, so the groups were resized from the large-signal capacitance curves and the coupling was doubled.
- With the tail at 140 times the diode the core settled at 2.2 mA instead of 2.8 mA, because the swing pulls the tail toward triode. The ratio is now 200.
- The varactor gates were biased from a 300 kohm ladder, 70 to 130 kohm at the taps. After a 20 mV step on cp_out the frequency reached 98% of its change 81 ns after the step, 52 ns behind vtune (vco_step, tt). This creep also moved the free-running frequency in the loop runs. The ladder is now 7.2 kohm and the gate resistors 10 kohm, and the lag is 5 ns.
- With the top group biased at vdd, its gate peaked 2.02 V above its channel at vtune 0.35 V (tt, band 8). Moving the whole top group to 0.86 of vdd with full coupling fixed that but gave a Kvco of 200 MHz/V at 0.5 V and 82 at 1.30 V (tt). The top group now sits at 0.93 of vdd with a coupling of 1.5, and the groups were refitted. Kvco still varies by about 20% over the window and the corners.
- Tying the varactor bodies to vtune to remove the body effect made the high end worse (Kvco below 40 MHz/V above 1.0 V at tt), and was dropped.
- The bank's on switches saw 1.97 V from gate to drain at ff, because their inner nodes dip about 80 mV below vss on the tank's common-mode swing. Their gates now take 0.95 of the band level from a divider.
- The drift bench took its tuning points from the loop script, and failed when that list became three points. It now has its own four.
- The temperature group's bias node tbias seemed to rise by about 70 mV under oscillation with a 110 ns time constant. In fact it fell at start-up and recovered. The running tank's mean sits about 0.1 V below its operating point (0.669 against 0.770 V at band 6, tt), and the 0.8 pF coupling capacitors carried that step onto the group's gates and, through 15 kohm, onto tbias, which had no capacitor and 61 kohm behind it. tbias fell by 85 mV within 4 ns and came back to within 1.1 mV of its operating point over 500 ns (oscillator alone, tt, schematic). Ideal gate resistors changed nothing, and linear capacitors in place of the group's varactors took an eighth off the drop. The same node carried 97 nV/rtHz up to a corner near 1.3 MHz, inside the 2.5 MHz loop bandwidth. Fix: the multiplier scaled by 8 (about 8 kohm at its output), a 100 kohm and 12 pF low-pass to the gates with its corner near 130 kHz, and a pfet switch on ``settle`` that bypasses the resistor while the oscillator starts. The start-up drop is now 11 mV at tt and settles within 0.2 mV in 400 ns.

Prescaler
---------

- The first encoding fed DFF1 from q2 through an inverter that also drove the output buffer, and DFF2 held a NOR with three PMOS in series. At ss and 4.8 GHz DFF1 never caught its input, so the prescaler never divided by 3. The logic was re-encoded so that DFF1 reads q2 directly and the inverter moved to q1.
- With mc stepped asynchronously at tt, mc rising during a divide-by-3 period turned the header off before DFF1 had pulled q1 low. With no reservoir on vdd_dff1 the divider stopped. With a 17 fF reservoir vdd_dff1 still fell to 1.26 V, the stage-2 precharge reached 0.77 V and q1 stayed at 1.4 V for a cycle, which lost one out edge. With the 33 fF reservoir the same step, run by hand outside the testbench, gives clean 2 and 3 counts at all five corners at 3.5 and 4.8 GHz.
- At ss_cold the DFF1 stage-2 precharge from vdd_dff1 reached only 0.95 V in half a cycle, and divide-by-3 failed above 4.9 GHz, which left no margin. The precharge device was widened from 2.5 to 5 um.
- A copy of the DFF2 third stage driving out directly halved the clock-to-out delay at tt, but its gates loaded dff2_s2 so much that DFF2 failed at ss, and a smaller copy could not charge 26 fF within half a cycle. The two-inverter buffer was kept.
- A strongly skewed output buffer (slow falling edge) lost the one-cycle low phase of out in divide-by-3 at ss, and out stopped toggling. The skew was reduced.
- Mode switching at 4.8 GHz fails at ss and ss_cold with a TSPC toggle flip-flop as the S counter, because the out-to-mc budget there is 79 ps and 60 ps. This is not fixed inside the prescaler and is listed under Results.
- Layout, first draw: one channel of met2 tracks fed by met1 stubs from both rows could not be ordered, because nmos and pmos stubs of different nets within a column pitch needed each other's track lower. Two channels joined in met3 drew, but gate pads two levels apart were 0.15 um apart (poly.2) and met3 enclosed via2 by 0.05 um (m3.4). The pads were spread to 0.48 um and met3 widened to 0.33 um. That layout failed divide-by-3 at tt and 4.8 GHz once extracted.
- Layout, one row with the pmos wells between nmos strips: the well tie band was 0.78 um tall (nwell.1), the ties enclosed their licons by 0.115 um (licon.7), and psdm corners of neighbouring strips came 0.01 um apart (psdm.1). All three were mended in the script. Its wiring was no lighter than that of the two-row layout.
- Layout, two rows with li and met2 stubs: pmos via pads on neighbouring tracks 0.40 um apart came 0.08 um apart diagonally (m2.2). The track pitch went to 0.46 um.
- The drawn prescaler divides only up to 4.19 GHz at ss (extracted, pre bench), against 5.08 GHz for the schematic and the row's 4.8 GHz. Cause: the schematic was sized with 0.5 to 1 fF wire estimates and 6% of margin at ss, while the wiring and gate pads add 2.0 to 8.5 fF a node. Proportional upsizing of DFF1, DFF2 and the output buffer in the extracted netlist did not recover 4.8 GHz. The block was then sized again for its drawn wiring and drawn folded, with vco_buf widened, and the extraction divides to 5.22 GHz at ss (prescaler f_max attempt 4, and the entries below).
- Sizing for the wiring, old widths: the first sizing with folded junction areas and the first drawing's full wiring added as capacitors divided only to 4.5 GHz at ss (pre deck by hand with a stand-in driver, schematic), failing on DFF1's divide-by-3 and on the low phase of out. The stages were resized as below.
- Low-threshold NMOS alone in the stacks gave 5.0 GHz at ss with the full wiring. q2 rose slowly with about 30 fF behind a 3.5 um PMOS, dff1_s1 fell late, and q1 peaked near 1 V in divide-by-2. dff2_p5 went to 6 um, dff1_n1 to 1 um and dff1_p4 to 4 um.
- At 5.125 GHz out missed its one-cycle low phase in divide-by-3, because buf rose about 130 ps after q2 fell through the 1.5 um buf1 PMOS. buf1 went to 2.5/1.5 um.
- Divide-by-3 miscounted at 5.0 GHz at ss: q1b fell 170 to 196 ps after clk and partly discharged dff2_s1, and the dff2_s2 precharge ended 60 ps after clk fell. dff1_p4 went to 4 um, the q1 inverter's PMOS to 2 um and dff2_p4 to 3.5 um.
- With dff1_p1 at 3 um the three-PMOS pull-up of dff1_s1 was too weak, and DFF1 never divided by 3 at 5.125 GHz at ss. dff1_p1 and dff1_p2 went to 5 and 5.5 um.
- The vco_buf of the first sizing stopped swinging the clock above about 5.1 GHz at ss in the pre bench, before the resized prescaler failed, so the prescaler's own limit had to be found with a stand-in driver (7.0 GHz at ss without wiring). vco_buf was widened (Buffers), and the pre bench at ss still ends on vco_buf at 5.45 GHz (schematic). The 6.0 GHz that the sizing aimed at in the pre bench is therefore not shown by the bench.
- Divide-by-3 draws 517 uA at tt at 4.0 GHz on the extraction, above the 0.5 mA budget. Trimming the output buffer and the clock devices saved about 4%. Not fixed; the mean in the divider is about 456 uA because DFF1 runs only in the divide-by-3 cycles.
- Layout, folded drawing: lvs counted 20 nfets in the layout against 16 in the schematic. In a folded series stack every finger pair had its own node between the gates, and netgen merges only parallel devices. The stack nodes of stacks with two or more fingers are now contacted and joined on met1, so only single-finger stacks abut without a contact.
- Layout, folded drawing: licon widths and spacings of 0.165 um (licon.1, licon.2, licon.3), poly under 0.15 um (poly.1a) and a device drawn at L = 0.145 um. Centring a shorter row and stacks of cuts put shapes on a 0.0025 um grid, and each edge was then snapped on its own. Centres, row shifts and the first cut of a stack are now snapped once, and the widths and pitches are added after that.
- Layout, folded drawing: poly spacing under 0.21 um (poly.2) where an inverter's nmos gate stood between two pmos gates of the same net, whose pads came within 0.005 um of the pmos poly. A group that joins nmos and pmos gates now gets one solid poly pad across it.

Counters and divider
--------------------

- Logic on dynamic outputs. The first cut fed the output nodes of the TSPC flip-flops straight into the next-state gates. With about 13 fF on them they did not reach full swing within the short clock-high phase at ss, and the P counter stalled. Every dynamic output now drives one small inverter only.
- Slow terminal count at ss. A four-input NAND decode of state 2 and two inverters ahead of the load gates missed setup at ss, the load failed and the P counter ran through 17 states. The decode is now a NOR of the upper bits, which has two cycles, and a NAND merged into the first stage of the tc flip-flop, and the load branches of the next-state gates are wider.
- mc late for the prescaler. With mc taken from a buffered flip-flop through an inverter, mc fell 230 ps after the prescaler edge at tt, after the DFF1 sample edge, and the divider gave 31 with S = 2. The mc flip-flop now takes clk directly and mc is its output node.
- Counting on the falling edge. To live with a narrow clock-high phase at ss we tried counting on the falling clk edge. The path from the count to the mc flip-flop then had only the clock-low phase (one input period, 208 ps at 4.8 GHz), and mc stayed low for three cycles at tt. We went back to the rising edge.
- Pulse-stretching clock buffers. Skewed local buffers that widened the clock-high phase fixed the P counter at ss with one prescaler revision and broke it with the next, whose output duty had moved the other way, so that the clock-low phase vanished. The buffers are plain inverters again.
- Keeper on mc. A weak keeper meant to finish a short mc fall slowed the fall at tt (N = 31) and pulled mc back up at ss. It was removed.
- mc dip. A stronger mc output stack with stage 2 left at its old size dipped mc by 0.7 V in divide-by-2 cycles, and an earlier prescaler revision then skipped a cycle (a divide-by-4). Stage 2 is now 3x the output stack.
- Late count into the mc flip-flop at ss and ss_cold. The NOR of the mc flip-flop read the count bits through two inverters, after the S counter's local clock buffer (about 120 ps at ss) and the count flip-flop. In the ``scounter`` bench at ss_cold the uniform 2.4 GHz clock puts the end of the swallow in a divide-by-2 cycle. There the count bit fell about 300 ps after clk, x rose through three PMOS in series to only 1.0 V before the next edge, and S = 2 held mc low for three cycles. In the divider the same path from the load had 3 ps to spare at ss (S = 2) and none at all for S = 1, and 24 ps at ss_cold, so the ``div`` bench read 31 and 32 on that margin. Hand runs found every prescaler cycle a divide-by-2 or a divide-by-3 in the right number, so no two errors cancelled. An earlier hand run at ss_cold with a rail-to-rail clock had given 33. A rerun with a 4.8 GHz pulse source through 50 ohm (30 ps edges) gave 32, so we could not reproduce that result. The NOR now reads the dynamic count nodes n1 and n0, which gives 114 to 141 ps on the load path at ss and ss_cold. The swallow-end margin is 89 to 99 ps there, and the mc fall in the ``scounter`` bench at ss_cold dropped from 128 to 141 ps to 61 ps. Widening the NOR's PMOS stack was not needed. The ``div`` bench now also checks the pattern of prescaler cycles in each period.
- ld into the mc flip-flop. While mc was the registered NOR of ld and the upper count bit, the merged NOR rose too slowly after ld fell at ss, and S = 1 held mc low for two cycles in the S counter bench. The mc flip-flop now sees the count bits only.
- P counter current. The P counter takes 0.50 mA at 2.4 GHz and 0.39 mA in lock at tt, against 0.2 mA. Three quarters of it is the five TSPC flip-flops and their clock. Narrower devices saved 14 to 22% but gave up most of the frequency margin at ss or ss_cold (see Results), so the counter was left as it is (open).

Model
-----

- The first oscillator used ``idt`` without an initial condition. The operating point then had to solve f(vtune) = c0, so it failed whenever vtune0 was off vmid, and the run that followed had not finished after ten minutes of CPU. The fix is ``idt(x, 0)``. The start phase is added outside idt, because OpenVAF applies the initial condition at the operating point only and starts the transient from zero.
- The first deck let the adc_bridge find oscillator edges at the fixed 2 ps step. The phase error came out on a 2 ps grid and differed from the linear model by up to 2.2 ps (2.2% of the step). The ``$bound_step`` landing fixed it and allowed a 10 ps step, which cut the CPU time of a 2.5 us run from 55 s to 19 s.
- ``eprvcd`` wrote its times in 1 ps units once the print step was 1 ns. The runner reads ``eprint`` instead, which prints ten significant digits.
- Reference PWL times written with six digits were off by up to 0.5 ps after 1 us, which the runner's placement check caught. They are now written with twelve.
- OpenVAF crashes on ``ceil`` in this module, so the code uses ``floor``.

Controller logic
----------------

- The first start-up model run read back an unknown band_found and count error. The wrapper held presetn low from time zero, so no falling edge reached the asynchronous resets, and the fdiv domain has no clock while the oscillator is off, so its counter never left x. The reset is level-sensitive in silicon, but the simulation needs the edge. The wrapper and the reset test now take presetn high and then low.
- With the search inverted (the planted fault) the first model pump, an ideal current source, drove vtune to 4.8 V and the loop locked there on band 14, so only the vtune check of the bench caught it. The model pump now fades out over the last 0.2 V to each rail, as the transistor pump does when it runs out of headroom.
- The first range_end case moved only c0 of the tuning cubic to put band 15 near the target. Kvco at the target then fell to about 87 MHz/V, and vtune settled at 0.31 V, below the tuning window. The bench now scales the slope with the cube of the shift, as a change of the tank's fixed capacitance would.

Model bench
-----------

- The bandwidth row is missed at every corner by the lock point 0.45 V above vmid at N = 31: 1.845 MHz at tt, 1.828 MHz at ss and 1.825 MHz at ff (model bench, model). The tuning cubic's slope at 1.25 V is about 19% below its slope at vmid (101 against 125 MHz/V at 4 GHz, tt), while the loop was sized for 10%. Nothing has been changed yet, because the fix lies in the varactor groups or in the loop gain. On a copy of the tree with R1 raised by 10% (12.65 kohm) the same bench gave 2.019 to 2.954 MHz at ss and 1.993 to 2.693 MHz at ff, with peaking at most 0.96 dB (open).
- The halved R1 was planted for the bandwidth row, but that row already fails on the design, so the fault is judged by the peaking row. Halving R1 raises the peaking to 1.93 to 2.81 dB over the three corners.
- Under the halved R1, judged on model_passives at ss and ff, the CI run of 4f5e6e1 failed: at ss the loop from reset at N = 31 never held within 20 ps for 32 cycles in its 25 us run, the bench exited with an error, and sign-off took every row of that run, peaking too, as giving no value, so the fault read as not caught. A loop that does not lock within the run is a measured miss, not a broken run: the bench now prints the run's length as the lock time, a lower bound above the 20 us limit, and exits normally. On a patched copy at ss (``signoff sim`` of model_passives, schematic) peaking_passives then reads 2.36 dB against 1.5 and lock_n31_passives 25 us against 20.
- The first start-up log line read ``N = 31: band 8, ...``, and sign-off took it for a figure named n with no value. The log now names the ratio without an equals sign.

Lock detector
-------------

- The lock detector saw every other reference cycle, because it sampled inwin on the rising edge of clk_ctl (ref/2) alone. Its 64 clean samples spanned 128 reference cycles but looked at only half of them, and it could miss wide pulses that fell in the cycles between its samples. inwin is now synchronised on both edges of clk_ctl, the clean run is counted in reference cycles, and the miss history holds 33 reference cycles so that every 32-cycle window is judged. Run on a copy of the tree, the earlier detector failed 17 of the new lock detector tests (Icarus, RTL).

Loop bandwidth
--------------

- The bandwidth row was missed at tt and ss by N = 31 with the lock point 0.45 V above vmid: 1.803 MHz at tt and 1.681 MHz at ss, with 1.939 MHz at ff (model bench, model, R1 11.5 kohm). Kvco at 4 GHz there is 25% (tt) and 34% (ss) below its value at vmid, while the loop was sized for 10%. The loop gain at that point was low, and at ss the highest bandwidth was 1.69 times the lowest, wider than the 1.67 that the row allows. A larger R1 alone met the row at ss with under 1% to spare (Bandwidth attempt 1). R1 is now 12.87 kohm, and C3 grows to 1.76 pF behind an R3 of 2.33 kohm, so that C3 also loads cp_out near the crossover and narrows the spread. The same bench now gives 2.106 to 3.029 MHz at tt, 1.958 to 3.000 MHz at ss and 2.259 to 2.936 MHz at ff, with peaking at most 1.11 dB and lock within 18.2 us.
- At ss with low resistor and MIM corners the bandwidth read 1.764 MHz against 1.875 (N = 31 at 1.25 V, model bench, model, tree of c5f4437), because the bench judged fixed lock points at vmid +-0.45 V that the band search cannot leave there (vmid 0.761 V, band spacing about 50 MHz). The bench now judges the span that the search can leave, S/2 plus one count about the bias block's vmid, widened by the drift row's 0.08 V, and its ends, vmid and the Kvco extremes inside it. That gave 2.013 MHz (Loop model, Lock points).
- The loop bench's lock verdict read the step's slow tail through R1 C1 as a frequency error, 74 to 82 ppm over the last 32 cycles at tt and ff for the 100 ps step, near the 100 ppm tolerance. The verdict now takes off the model's period error over the same cycles after the step, and both runs take the step from the same constants. The residual read +37.6, -0.2 and +32.2 ppm at tt, ss and ff (loop bench by hand, schematic and model).

Oscillator noise
----------------

- The first noise budget estimated 3.53 ps of integrated jitter at tt against the specification's 1.5 ps (noise bench by hand, schematic, estimate). The tail copied the 20 uA reference 200 times straight from the diode, and the tank moves about -88 kHz for each uA of tail current, so the noise of the bias block's mirrors and of the tail diode gave -85 dBc/Hz at 1 MHz from the free-running oscillator, 3.3 ps of the total, and most of the 1.17 ps booked to the core. The tail gate now sits behind a 2 Mohm, 8 pF filter with its corner near 10 kHz, where the loop suppresses the oscillator by over 60 dB, and a switch shorts the resistor while ``preset`` is high, so that the tail settles within the VCO state. The same bench then gave 0.49 ps. The first cut of the filter then failed the drift row in a whole sign-off run (0.085 V at tt against 0.08 V), because the osc runs read the oscillator 25 ns after its kick while the open filter still held the charge that the start-up couples onto the tail gate. The osc decks now hold ``settle`` high, as the controller does at start-up, and the settle switch is 4 um wide, so the drift bench reads 0.046 V (by hand at tt, schematic). In a start-up run at tt (bias on 0.53 us ahead of ``en_vco``, as the sequencer does it) the oscillator was within 0.14 MHz of its final frequency 0.77 us after ``en_vco`` and within 0.01 MHz at the end of the VCO state.

Noise bench
-----------

- The pump's first .noise deck named an input source without an AC value. ngspice warned and stopped with too many iterations, although the operating point alone converged. Every noise deck now gives its input source an AC value.
- The held stages of the edge paths were first one deck with a copy of each of the 20 leaves. Its operating point took 108 s, and a deck of the four reference-buffer copies alone failed gmin stepping. One deck a stage takes 16 s in all (noise bench by hand, tt, schematic).

Crossings
---------

- At ss_cold (ss, 1.71 V, -40 C) the oscillator does not start at bands 14 and 15, nor at band 13 below 1.30 V (vco block benches, schematic). The start-up kick decays, and the tail carries 0.51 mA at the operating point against 2.31 mA at tt, because the thresholds of the pair (0.79 and 0.92 V) take about the whole supply. Bands 0 to 12 start and cover the output range. Mended with low-threshold pairs (LC oscillator start-up, below).
- ``out_buf`` draws 3.004 mA at tt with low resistors and high MIM, 4 uA over its 3.0 mA budget. Open.

Charge pump at the ends of the range
------------------------------------

- At ff_hot_low (ff, 1.71 V, 125 C) with out at 0.35 V the replica amplifier's lvt pair, its well then tied to its tail, had a threshold of only 0.12 V, so the tail sat 0.03 V above the lvt mirror diode and the pair ran in triode. Dump sat 61 to 88 mV under out and Iup - Idn reached -8.32 % (pump block bench, schematic). The pair's well is now tied to vdd, and the body effect keeps the pair saturated. The same bench on e7bab41 gives +0.66 % and dump within 7.7 mV of out there.

Phase detector at the ends of the range
---------------------------------------

- With the fb set stack 2.5 % over the ref side, the held-filter offset at ss_cold was -12.18 ps at vtune 0.35 V and -10.54 ps at vmid, past or close to the 12 ps of the offset row, while ff_hot_low read up to +6.80 ps (``benches/offset_window.py``, schematic, 5029e18). The stack is now 5 % over the ref side, which moves every corner by about +2.5 ps. The worst of the window is then -9.72 ps at ss_cold and +8.95 ps at ff_hot_low.

LC oscillator start-up
----------------------

- At ss_cold the oscillator did not start at bands 14 and 15, nor at band 13 below 1.30 V, because the standard-threshold pairs' thresholds took about the whole 1.71 V at -40 C and the tail fell to 0.51 mA. The pairs are now nfet_01v8_lvt and pfet_01v8_lvt and the tail mirrors 175 to 1: the start margin at band 15 and 0.35 V is 2.60 at ss_cold, the core draws at most 2.73 mA running at tt, and every band starts at both ends of the tuning window at all five corners (start-margin script and osc bench, schematic, tree of commit 5029e18).

Loop at five corners
--------------------

- The model bench took Kvco from a cubic through four tuning runs, which misses the varactor's ripple. It read 59 MHz/V at 0.35 V at ss_cold against about 128 MHz/V from the runs themselves, failed ss_cold and ss at the bottom of the bandwidth row and passed tt, whose top lies at 3.208 MHz. Kvco now comes from a spline through ten runs about 0.1 V apart.
- With that Kvco the bandwidth row is missed at the top at tt (3.208 MHz), ff (3.275 MHz) and ss_cold (3.236 MHz), and at ff_passives_high (3.477 MHz), because Kvco over the lock points spreads to 0.564 (ss_cold) and 0.537 (ff_passives_high) of its highest value, against the 0.61 that one pump current allows (model bench, model, commit bed6e67). R1, the ripple poles and a pump code chosen from the search's count were tried and cannot close it (Bandwidth attempt 3, 4 and 5). Open, for a flatter Kvco in the varactor.

Operating point under sign-off's settings
-----------------------------------------

- In the whole CI run of cce1718 the model_passives bench at ff (high resistors and MIM) hung for its whole 15 minutes on its first oscillator run, band 0 at vmid, in the spec checks and again under the fault ``halved_r1``, so both read as giving no value and the run failed. Run by hand the same deck converged in 16 s; with sign-off's environment (its ``.spiceinit`` sets ``ngbehavior=hsa``) Newton, gmin stepping and source stepping all failed, with out_buf's trim held by ``.ic`` or by ``.nodeset``, and ngspice fell back to its default 10 us transient operating point, which the running tank stretches without end. The oscillator decks now cut that fallback to 20 ns (``OP_FALLBACK``), and ``fukal.ngspice.run`` notes every run that takes it. With it the bench at ff gave 3.48 MHz and 1.238 dB against 3.4773 MHz and 1.238 dB in the CI run of 429d715, and the osc bench at ff gave its rows again to the last digit (``signoff sim`` by hand on 3e609e3, schematic, extracted prescaler). In the whole CI run of 10f287a the only oscillator runs that took the fallback were that deck, band 0 at vmid of model_passives at ff, in the spec checks and under ``halved_r1``. The other runs that log it (divider, prescaler, bias and start-up decks) are not oscillator decks, and this change left their settings as they were.

Lock verdict
------------

- With the transistor run's length set by the model alone (judged cycles from where the model has stayed within 20 ps of its pre-step mean for 32 cycles), the first judged cycle lay where the model had just entered the band, and the transistors, which lag the model by about 5 ps through the approach, lay 24.01 ps from the pre-step mean there at tt. The loop read unlocked while it tracked the model within 5.69 ps (loop bench, tt, schematic, 59fefc9), and the step sequences of the CI run of 429d715 read unlocked the same way at ff (25.60 ps) and ff_hot_low (22.46 ps). Mended: the run is never shorter than the fixed 0.494 us of the verdict before, and its last 32 cycles are judged.

Pump enable and pfd hold
------------------------

- The sequencer raised en_cp in the cycle that it released the preset, so the pump's dump node, which needs 0.24 to 0.5 us to settle, was still moving under the first pulses of the closed loop. The logic bench's new pump checks read a lead of 0 us at every CLOSE of lock_n32, vtune_railed, ref_glitch and nsel_change with that sequencer (``failures = 8``, sequencer of 1683e65 in a copy of the tree of fbb4964). en_cp now rises on entering the VCO state, at least 74 clk_ctl cycles (1.18 us) ahead of CLOSE on the bench's paths.
- Raising en_cp early with the pfd running free lets up drive the pump into the preset switches while a slow band is counted. With the pfd's hold tied low, the parked run at ss_cold (``benches/pump.py parked --cut``, schematic, 88a84b4) moved vtune up to 731 mV off vmid and by 289 mV on average over the count. The pfd now has a hold input tied to preset inside pll, and the same run with it keeps vtune within 0.55 mV of vmid at tt and ss_cold.

Output buffer duty loop
-----------------------

- clk_out's duty cycle moved from 55.2% at ss to 42.1% at ss_cold, and at ss_cold clk_out reached only 1.52 V from the 0.4 V drive. No fixed taper held both corners, because the duty is set in the DC-coupled taper. ``out_buf`` now has a slow loop that trims the third stage's bias from clk_out's mean, and a taper about a quarter wider. Its first version fed the trim through a resistor that loaded the integrator to a gain near one, and its second left ff_hot_low at the bottom of the trim range (see the Buffers note's Failures).

Prescaler layout script
-----------------------

- The first cut of the prescaler's script to an explicit drawing put the three contact stacks of dff1_p2 0.005 um off the searched drawing's (licon and li), because the searched script had rounded stack centres that fall halfway between two grid points by the float error of its row edge, up for some devices and down for others. Stacks between grid points now go to the even grid point, and the two drawings are the same shapes layer by layer (gdstk boolean of the two GDS files) with a byte-equal Magic extraction.

Varactor layout
---------------

- The lvs check found 81 unmatched nets in the VGS multiplier, and met1.2 a gap at each of its source fingers. Each finger's drop to the tap below began at the diffusion edge, while the finger's met1 strip began 0.06 um inside it, so every source was left open. The drop now starts at the strip's own end.
- The pmos gate contacts stood 0.19 um from their p diffusion, where Magic's rules ask 0.235 um (licon.9 with psdm.5a). The contacts of p devices now sit 0.045 um further out.
- Xtpm's far fingers lay more than 15 um from an n-tap (LU.3) while the only tap ran below the device. N-taps now flank it on both sides.
- The low group's 5.665 um fingers put its gate line off the 5 nm grid, and a via2 snapped edge by edge came out 0.195 um wide (via2.1a). Centres are snapped before sizes are added. The body-tie strip also stood 0.27 um from the gate resistors' implant (psdm.1) and was moved 0.7 um off.

Oscillator swing
----------------

- At ss band 15 swung only 0.705 V peak differential at ``vtune`` 0.35 V, under the 0.88 V that the schematic must keep for the drawn oscillator's 0.8 V row, because the core was current limited and the 8 um bank switches gave about a quarter of the tank's loss. The switches are now 24 um, the tail mirrors 185 to 1 and the fixed bank capacitor is 9 um square: the smallest swing over every band at both ends of the window is 0.924 V at ss and 1.033 V at ss_cold, and the core draws at most 2.85 mA running at tt (start-margin script, schematic, tree of commit 52f594b).

Oscillator core layout
----------------------

- The first extraction of the drawn core shorted ``vdd`` to ``vss``, because the settle switch's ptap strap crossed the PMOS pair's ntap ring on met1. The strap now runs below that ring to the NMOS pair's ring.
- The pair rows were first drawn with half their units, so the NMOS row's ptap ring lay under the tankn bus's via stack and shorted tankp and tankn to ``vss``. A row now has as many units as one device has fingers.
- The first rule checks found contacts 0.185 um apart, rounded one edge at a time, and contacts left uncovered by met1 at the resistor heads and wider gate pads. Cuts are now whole squares on the 5 nm grid with the kit's enclosures.

Bank layout
-----------

- The first drawing of ``cap_bank`` failed the kit's KLayout deck on rpm.1a, rpm.2 and psdm.1, because each resistor had its own rpm and psdm with a 0.2 um margin, too narrow on the single-segment divider resistors and too close between neighbouring resistors. The rpm, psdm and npc are now drawn once over each group of neighbouring segments, 0.46 um across the outer segments.
- The next drawing left 48 poly contacts of the left divider resistors without npc, so lvs found them open, because the implant box of the mirrored side was built from unsorted corners. The corners are now sorted.
- Drawn with the 24 um switches in six fingers, the met1 straps grew past 3 um and then needed 0.28 um to the other net's strips, the guard ring's contact rows came out 0.165 um wide or apart where a row's centre fell between grid points, and unit 1's gate via lay below the start of the gate lines. The straps now stand 0.28 um from the strips, each cut row's first centre is snapped before the pitch is added, and the lines start below the first unit's stub.

Oscillator extraction in the swing bench
----------------------------------------

- The first swing run on the extracted leaves (``signoff sim signoff/vco.toml swing`` at ss) had not finished one of its two sweeps after 9 minutes, where the schematic took about a minute. Magic writes each finger of a transistor as an instance of its own, 422 where the schematic has 69, and one 47 ns deck ran in 156 s against 20 s on the schematic. ``make extraction`` now merges the fingers that share all four nets, the length and the finger width into one instance (``fukal/extraction.py``), which ran the same deck in 29 s and read the swing 0.4% lower, and ``signoff/vco.toml`` simulates the merged netlists.

Range of the drawn oscillator
-----------------------------

- On the extraction of the three drawn leaves, band 0 at 1.30 V reached only 4.0127 GHz at ss and 4.0294 GHz at ff against 4.03, and 4.0010 and 3.9872 GHz at tt and ff with resistors and MIM high. At vmid band 0 read 3.46 counts slow at ss and 4.08 and 4.87 counts slow at the two MIM-high crossings, so the search could fail band 0 at -4 with 4.000 GHz still inside the window, and at ff with MIM high 4.000 GHz could not be produced at all (``ends`` and ``ends_mim_high`` benches, ``signoff sim`` one corner each, bank of commit cbe2799). Cause: the fixed MIM was sized on the schematic, where band 0 reached 4.34 GHz at ss, and the drawing's wiring and Magic's count of each MIM's plates lower every band by about 7.5%. The benches that read the tank's frequency simulate the schematic leaves, and the one bench on the extraction read the amplitude. Fix: the fixed MIM is 7 um square (102 fF) instead of 9 um (167 fF), sized on the extraction, and the oscillator's configuration holds band 0's top, band 15's bottom and band 0's count at vmid on the extraction.
