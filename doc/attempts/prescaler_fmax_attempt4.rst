Prescaler f_max attempt 4: sized for its wiring, folded drawing, vco_buf with it
=================================================================================

The first three attempts drew the schematic that had been sized with 0.5 to 1 fF wire estimates, and kept only 6% of margin at ss. This attempt changed the circuit's sizing, the drawing and vco_buf together.

The schematic keeps the U-TSPC circuit, the DFF1 header and its reservoir. Every NMOS of the evaluation stacks, the q1 inverter and the output buffer is now the low-threshold nfet_01v8_lvt at 0.15 um, the clock device of both stage-2 stacks sits at the output, and the stages were resized against half of the first drawing's wiring on each node (Prescaler note, Sizing). Its junction areas are those of the folded drawing. vco_buf keeps the front end that loads the tank, and its second gain stage, self-biased inverter and squaring chain were widened to drive about 45 fF of clock at ss (Buffers note).

``layout/prescaler.py`` now reads every device from ``spice/prescaler.spice`` and folds it into ceil(W / 2 um) fingers with shared diffusion. Series stacks of single fingers abut with no contact, gates are contacted at one end on lines between the rows, and an nmos and a pmos gate of the same net share one poly line. Contact nets run on met1 over their own row, with short met2 jumpers where they cross. The cell is 162.8 um2, against 338.76 um2 for the first drawing. Its wiring, against the first drawing's, in fF (``signoff extract signoff/prescaler.toml prescaler``, capacitance only, every coupling on the node):

==========  =====  =====
Node        First  Now
==========  =====  =====
clk         8.53   6.04
q2          8.44   5.88
vdd_dff1    5.99   4.21
dff1_s2     3.83   3.58
dff2_s2     3.81   3.46
dff1_s1     3.59   2.85
q1          3.67   2.78
dff2_s1     3.39   2.39
mc          2.32   2.29
buf         2.97   2.22
q1b         3.50   2.06
dff2_a      3.01   1.60
out         2.41   1.49
dff1_a      2.04   1.28
dff2_c      0.05   0.88
dff1_b      0.03   0.76
dff2_d      0.04   0.75
==========  =====  =====

The drawing takes 10 to 47% off each node, less than was aimed at. Much of what is left is poly across the gate band (clk has about 16 um of it) and the fringe between gate poly and the li strips of the contacts beside every finger, which folding does not remove. The stack nodes of folded stacks (dff1_b, dff2_c, dff2_d) gained about 0.8 fF, because netgen merges only parallel devices, so the fingers of a folded stack must share one contacted node to reduce to the schematic's two devices.

The ``pre`` bench gives, on the same tree (schematic: ``python3 -m fukal.devenv CORNER python3 benches/pre.py``; extracted: ``signoff sim signoff/prescaler.toml pre --corner CORNER``, run by hand on the sizes and drawing committed with this record):

=======  ==========  ==========
Corner   Schematic   Extracted
=======  ==========  ==========
tt       6.7656 GHz  6.7656 GHz
ss       5.4531 GHz  5.2188 GHz
ff       8.4062 GHz  8.9688 GHz
=======  ==========  ==========

The row is met at every corner, with 8.7% of margin at ss. At tt and ff the searches end on vco_buf, whose clock stops reaching its rails (the extracted search at ff passed 8.97 GHz and failed at 9.02 and 9.06 GHz on the clock's high phase), so these figures are vco_buf's limit and not the prescaler's, and the extracted ff figure lands above the schematic's only because that limit is not monotonic in frequency. The schematic alone did not reach the 6.0 GHz at ss that the sizing aimed at, for the same reason. With a stronger stand-in driver in place of vco_buf it passed 7.0 GHz at ss without wiring and 5.69 GHz with the first drawing's full wiring added as capacitors (Prescaler note, Sizing), so the prescaler itself has more margin than the bench shows.
