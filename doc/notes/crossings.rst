Block benches at the crossings of the ranges
============================================

The locked corners move process, supply, temperature and passives together. We ran the short
block benches at four crossings as well, with `make crossings` (scripts/crossings.py, which
writes build/crossings/crossings.toml and calls `signoff sim` for each bench and crossing).
These runs are outside CI. All figures are schematic, with the cells of commit 6a6fb09 for the
conveyor and of commit 8bee93c for the squarer.

============  ======================================================
crossing      transistors, supply, temperature, passives
============  ======================================================
ss_cold_bcs   ss, 1.14 V, -40 C, bcs resistors, capacitors and HBT
ff_hot_low    ff, 1.14 V, 85 C, bcs
tt_wcs        tt, 1.2 V, 27 C, wcs
tt_bcs        tt, 1.2 V, 27 C, bcs
============  ======================================================

Results
-------

==========================  ===========  ==========  =========  =========  ============
figure                      ss_cold_bcs  ff_hot_low  tt_wcs     tt_bcs     row
==========================  ===========  ==========  =========  =========  ============
conveyor_gain.g             2.414        2.406       2.597      2.490      2.375-2.625
conveyor_gain.flat_db       0.23         0.24        0.13       0.21       0.5
conveyor_gain.lin_pct       1.14         1.75        0.74       0.77       3
conveyor high-pass (MHz)    1.76-1.79    1.73-1.76   1.18-1.20  1.75-1.78  1-2
conveyor least margin (mV)  23           9           21         21         0
squarer_step.i_pos_ua       4.72         2.99        4.10       3.80       1
squarer_step.i_neg_ua       5.13         2.81        3.96       3.69       1
squarer high-pass (MHz)     1.64-1.65    1.70-1.84   1.16       1.71       1-2
==========================  ===========  ==========  =========  =========  ============

The conveyor meets its rows at all four crossings, and every branch stays in saturation there
(the least margin is XMB's in each). Before, G was 2.281 at ff, 1.14 V and 85 C. The followers'
reference, (VDD - VSG) / Rref, fell with the supply, and at 1.14 V XMB reached the edge of
saturation and the output devices ran at less current. Two thirds of the reference now come from
a bias unit on VBN, a third of Rin is rsil, and the NMOS cascode is wider. The analysis and
the sizes are in conveyor-crossings.rst.

The squarer meets every row at all four crossings. The bias, VT and DAC benches are in
crossings-bias-vt-dac.rst, where VGN and VGP leave their band with the passives, the DAC's
level loop fails at ff_hot_low and the bias releases late there. Those misses are listed in
signoff/pending.

The whole macro wakes at every crossing. `python3 scripts/crossings.py --bench wake -j 1` on
commit 8e8e637 (extracted core, other blocks schematic) raised FLAG 790.4, 750.3, 770.4 and
770.4 ns after release at ss_cold_bcs, ff_hot_low, tt_wcs and tt_bcs. The quiet deck, run the
same way with `--bench quiet`, gave no hit at ss_cold_bcs and tt_bcs, the two crossings where
VGN sits furthest above T1's threshold (+6.4 and +3.6 mV). It was not run at the other two.

With the stronger VR source and the sequencer's switched supply of commit 4c60a4e, wake and
quiet were run again at all four crossings (`python3 scripts/crossings.py --bench wake --bench
quiet`, extracted core, other blocks schematic). FLAG rose 770.5, 750.4, 750.4 and 750.4 ns
after release at ss_cold_bcs, ff_hot_low, tt_wcs and tt_bcs, and the quiet deck gave no hit at
any of the four. The block benches were not run again, because their cells did not change.
