Bandwidth attempt 2: R1 13.0 kohm with a larger C3
===================================================

Attempt 1 showed that R1 alone moves both ends of the bandwidth together, so the spread between N = 31 at 1.25 V and N = 32 at vmid had to come down as well. This attempt keeps C1 and C2 and changes R1, R3 and C3.

Change
------

R1 is 13.0 kohm (l = 38.85 um). C3 grows from 0.95 to 1.76 pF (29.5 um square) and R3 falls from 5.8 to 2.33 kohm (l = 6.0 um). With R3 that small, C3 sits almost in parallel with C2 near the crossover, so the capacitance behind R1 grows from about 2 pF to about 3 pF with the block loads. The pole that it forms with R1 falls from about 6.3 to about 4.1 MHz (tt, oscillator load at vmid). Its lag and roll-off grow with the crossover, so a lock point with a high Kvco gains less bandwidth than one with a low Kvco. The third pole, R3 with C3 and the oscillator load, moves up to 13 times the crossover or more.

The values were chosen with the linear loop of the model bench, evaluated with the block figures logged by the runs of attempt 1's baseline and an AC run of each changed lf at the corner. Over a sweep of R1, R3, C3 and C2 the best worst-case distance to the row's ends was about 3.4% with peaking under 1.2 dB, and 4.1% only with 1.8 dB of peaking. Raising C2 instead of C3 gave about the same distance for the same peaking.

Results
-------

Every figure comes from the model bench, fitted to the schematic's block runs (``python3 -m fukal.devenv CORNER python3 benches/pll.py model``). The tt and ff runs were made on a copy of the tree at the commit "Lock detector judged on both edges of clk_ctl with its own tests", and the ss run on a copy at the commit "Pending list after the pump, model, logic and divider benches", each with the changed lf.

.. list-table::
   :header-rows: 1

   * - Figure (model bench, model)
     - tt
     - ss
     - ff
   * - Bandwidth, lowest to highest (MHz)
     - 2.128 to 3.023
     - 1.969 to 2.975
     - 2.285 to 2.894
   * - peaking_db
     - 0.838
     - 1.107
     - 0.927
   * - Lowest phase margin (degrees)
     - 58.5
     - 53.4
     - 62.7
   * - lock_n31_us, lock_n32_us
     - 16.914, 17.114
     - 18.218, 17.594
     - 16.058, 15.250

Why it was not kept
-------------------

Every row is met at every corner, but the highest bandwidth at tt (3.023 MHz, N = 32 at vmid) is 3.3% below the row's top while the lowest at ss (1.969 MHz) is 5.0% above its bottom. R1 was lowered by 1% to 12.87 kohm to share the margin between the two ends. That filter and its runs are in the Loop model note (section Bench results).
