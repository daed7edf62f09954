Block benches at the crossings of the ranges
============================================

The locked corners move process, supply, temperature and passives together. We ran the short
block benches at four crossings as well, with `make crossings` (scripts/crossings.py, which
writes build/crossings/crossings.toml and calls `signoff sim` for each bench and crossing).
These runs are outside CI. All figures are schematic, with the cells of commit 1f1c7c4 for the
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

==========================  ===========  ==========  ======  ======  ============
figure                      ss_cold_bcs  ff_hot_low  tt_wcs  tt_bcs  row
==========================  ===========  ==========  ======  ======  ============
conveyor_gain.g             2.393        2.281       2.601   2.430   2.375-2.625
conveyor_gain.flat_db       0.17         0.48        0.16    0.18    0.5
conveyor_gain.lin_pct       0.88         1.69        0.77    0.83    3
conveyor high-pass (MHz)    1.77-1.79    1.72-1.75   1.18    1.75    1-2
squarer_step.i_pos_ua       4.72         2.99        4.10    3.80    1
squarer_step.i_neg_ua       5.13         2.81        3.96    3.69    1
squarer high-pass (MHz)     1.64-1.65    1.70-1.84   1.16    1.71    1-2
==========================  ===========  ==========  ======  ======  ============

The conveyor misses its gain row at ff, 1.14 V and 85 C (2.281 against 2.375). Its followers
run from a local reference whose current is (VDD - VSG) / Rref, so at the lowest supply with
the fast devices the current falls, the followers' output resistance rises against Rin, and G
drops. At the same crossing the fold cascodes sit 10 mV inside triode (conveyor_op margin_cn),
where the saturation row is held at slow only. Both stay listed in signoff/pending under
crossings. A reference that does not follow the supply is the fix we would try first.

The squarer meets every row at all four crossings. The bias, VT, DAC and whole-macro benches
have not been run at the crossings yet, because their cells changed while this was written.
