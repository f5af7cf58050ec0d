Block swaps
===========

The loop was first closed on behavioural blocks (see Loop model). Here we turn that deck into the transistor loop one block at a time and run every step through the same start in lock and the same 100 ps reference step, at tt, over the run length of the transistor loop bench (``blocks.LOOP_STOP``). Each deck changes one thing from the one before, so a change in the step response can be charged to the block that was swapped in. The runs are made by ``benches/swaps.py``, and their decks come from ``fukal/loop_deck.py``, which also builds the loop bench's transistor deck. The runs below stepped the reference at 64 ns and ended at 0.47 us, as the loop bench then did. The loop bench now holds its filter for the first 30 ns, steps at 88 ns and ends at 0.494 us, and ``benches/swaps.py`` takes the same constants, but it was not run again with them. The results below were made with the step at 0.1 us and 0.5 us runs.

Decks
-----

Every swapped deck is the model's own deck text with some of its blocks replaced. The reference, the oscillator and the loop filter (``lf``, with vtune0 on its nodes) stay as the model has them unless the table says otherwise.

===  ============  ==========================================  =====================================================
Run  Name          Blocks on transistors                       What drives them
===  ============  ==========================================  =====================================================
1    behavioural   none (lf only)                              model parameters fitted at tt
2    pump          cp and bias                                 XSPICE detector outputs up, up_b, dn, dn_b through dac_bridges (0 to vdd, 50 ps edges) and 50 ohm
3    pfd           pfd, cp and bias                            reference PWL at 0 to vdd and d_fdiv through a dac_bridge, each through 50 ohm
4    divider       vco_buf, divider, pfd, cp and bias          Verilog-A oscillator at 0.6 V amplitude on a 0.9 V offset, through 250 ohm into vco_buf
5    transistor    the whole PLL (``benches/pll.py loop``)     reference pin through 50 ohm and ref_buf
===  ============  ==========================================  =====================================================

In run 2 the measured pump capacitance (``c_cp_out``) is no longer added on cp_out, because the transistor pump now brings its own. The bias block sinks its iref_vco current from vdd, since the oscillator that would take it is still behavioural. The inwin output and fdiv are loaded with 20 fF each, as in the transistor loop bench.

From run 3 on, the phase error is read where the pfd sees it: the rising crossings of vdd/2 at its ref and fb pins. In runs 1 and 2 it is read from the digital ref and fdiv events, as the model does.

Model parameters
----------------

Run 1 takes its parameters as ``model_params`` in ``benches/pll.py`` builds them from the loop bench's block runs at tt (``loop_deck.block_runs``), with the reset pulse of the static offset runs. The divider delay is taken from a 40 ns free-running run of the run 4 deck with the pump off, as the delay from the oscillator's rising crossing to the fdiv edge, instead of from the transistor loop's free-running run. The results below were made before this, with the band found by bisection and the reset pulse measured with 10 fF on each pfd output.

Starting in lock
----------------

Each run must start at its own static offset. An error left at the start decays with R1 C1 (about 1 us) and would still sit in the step response at the end of the run. The model places the reference by its analytic offset. For runs 2 and 3, ``benches/swaps.py`` finds the offset first with short runs (four reference cycles) in which cp_out and vtune are held at vtune0 by sources. Each gives the pump's charge per cycle at one phase error, and the error of zero charge is found by secant and regula falsi steps. Run 4 reuses the offset of run 3, because the divider does not change the pfd and the pump. Run 5 starts as the loop bench does, at the static offset of ``fukal.offset`` placed through the transistor reference buffer. The pre-step spread in the table (largest minus smallest error between 40 ns and the step) shows how well each run started in lock.

Results
-------

The figures below come from ``python3 -m fukal.devenv tt python3 benches/swaps.py pfd`` (schematic for the swapped blocks, model for the rest), with the leaves in spice/ at the time of the run (the script keeps its copies in ``build/swaps/tt``). The largest difference is that of each step sequence (less its own pre-step mean) from the one of run 1, as a share of the 100 ps step. Settling is counted from the first delayed reference edge to the first edge that starts 32 cycles within 20 ps.

===  ============  ==============  ================  ===================  ===============  ========
Run  Swapped in    Static offset   Pre-step spread   Largest difference   Settling         CPU
===  ============  ==============  ================  ===================  ===============  ========
1    nothing       0.44 ps         0.00 ps           (reference)          136 ns           5 s
2    cp, bias      -0.86 ps        0.58 ps           8.9 %                see below        126 s
3    pfd           38.71 ps        27.16 ps          30.3 %               not settled      444 s
4    vco_buf, div  not run                                                                 
5    all           not run                                                                 
===  ============  ==============  ================  ===================  ===============  ========

The block fits took 359 s and the whole record 15.6 min of CPU. The CPU of runs 2 and 3 includes their held runs (three and six). The fits gave band 7, vtune0 1.0337 V, up 244.6 uA, dn 245.1 uA, 68 fF on cp_out, 345 fF on vtune, a 185 ps reset pulse and a 223 ps divider delay.

Swapping in the transistor pump and bias (run 2) keeps the loop in lock from the start, with a static offset under 1 ps. The step response is slower than the model's. The difference grows over the first 20 cycles to 8.9 ps (152 ns after the step) and then shrinks. The error stays within 20 ps from the 20th cycle to the end of the run, but that is 30 cycles and not the 32 that the settling rule needs, so a longer run is needed for a settling figure. The held runs give 0.27 fC per ps of phase error near lock, which is not lower than the 245 uA of the fit, so the slower recovery is not explained by the small-signal pump current. We have not found its cause yet.

Swapping in the transistor pfd (run 3) did not start in lock. The held runs put the zero of the charge at 100.7 ps, but in the loop the error fell from 98 ps to 26 ps before the step and ends the run near 18 ps. The pre-step mean (38.7 ps) is therefore taken during a start transient, and both the 30.3 % difference and the missing settling figure are mostly that transient. One likely cause, not yet checked, is that four held cycles are too short for the pump's replica loop (about 20 ns) to recover from the pfd's first cycle. If the held runs are right, this pfd and cp together need about 100 ps of phase error for zero net charge at this lock point, against about 0 ps with the behavioural detector, while the loop itself heads for about 18 ps. This must be checked in the pump bench, because the specification allows at most 25 ps of static phase error.

Runs 1 and 2 were made again once the decks moved into ``fukal/loop_deck.py`` (``python3 -m fukal.devenv tt python3 benches/swaps.py pump``, step at 64 ns, 0.47 us, with the leaves of spice/ as they stood at the time of the run). The behavioural run settled in 128 ns with a spread of 0.01 ps. The pump run started at its held offset of 3.90 ps with a spread of 0.03 ps, differed from run 1 by 12.7 % of the step, and again did not hold 32 cycles within 20 ps before the run ended. The fits took 272 s of CPU and the two runs 5.8 min of CPU in all.

Runs 4 and 5 were not made (see Failures). A 40 ns free-running piece of the run 4 deck took about 134 s of CPU, so a 0.5 us run is about 28 min. A 20 ns piece of the transistor loop deck, as it was built before the loop bench moved to a stubbed-divider operating point, ran over 600 s of CPU without finishing.

Running it
----------

``python3 -m fukal.devenv tt python3 benches/swaps.py`` runs all five, and a run name as the argument (``pump``, ``pfd``, ``divider``) stops after that run. ``python3 benches/swaps.py timing`` times 20 ns of each deck (it was not run in this form). The run folder is ``build/swaps/CORNER``, which holds copies of the header and leaves that were used, every deck and log, ``swaps.txt`` with the table, the phase errors of every run and ``steps.csv`` with the step sequences side by side.

Failures
--------

- The first pump fit held dn alone at DC. With only the down pair at out, the up source can go nowhere but dump, the replica amplifier rails the trim, and the fit read 679 uA for dn against 247 uA for up. The model then placed a 325 ps static offset and ran on a mean current of 463 uA, and run 2 differed from it by 10.3%. The pump fit now drives both pairs together and then up alone, 3 ns each, which gave 244.6 and 245.1 uA.
- The deck of run 4 has no DC operating point, because the divider's modulus loop has none. Gmin and source stepping fail and ngspice falls back to its transient operating point, which by default runs 10 us. At the behavioural oscillator's bounded step that did not finish in 5 min of CPU, so the script cuts it to 4 ns. The transient operating point ignores ``.ic``, though, and in the free-running runs vtune started at 0.10 to 0.17 V instead of vtune0. Run 4 was therefore not made, and the script now raises when vtune does not start at vtune0. The loop bench avoids the same trap by finding the operating point with the divider stubbed and starting the transient with ``uic`` from that state and the divider's own running state, and run 4 needs the same treatment.
- The first starts used the offset that the previous run settled to over its last 32 cycles. Run 2 then began about 300 ps off, and its tail was still moving by about 0.15 ps a cycle at 0.65 us, so the offsets are now found with the filter held.
- The first search for zero charge only bracketed plus and minus 40 ps. The pfd's charge had not changed sign there, so the search now takes secant steps until the charge vanishes or changes sign.
