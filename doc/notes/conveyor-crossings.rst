Conveyor: gain at the crossings
===============================

At ff, 1.14 V and 85 C with bcs passives (ff_hot_low) the conveyor's gain was 2.281, below the
2.375 row, and the fold cascodes sat 10 mV inside triode. We traced the loss in hand runs of
the conveyor's decks (ngspice, schematic, kit corner sections as signoff writes them) and then
changed the reference, Rin and the NMOS cascode.

Where the gain went
-------------------

The crossings note blamed the followers' local reference, (VDD - VSG) / Rref, which falls with
the supply. That holds, but it explains only half of the loss. With the cells of commit 3f04f99:

====================================  ==========  ======
figure                                ff_hot_low  fast
====================================  ==========  ======
reference current (uA)                7.95        9.69
follower pair resistance (kohm)       1.29        1.12
X swing over input swing              0.471       0.504
VG swing over X swing                 4.85        5.00
XMB's share of the PMOS signal (%)    11.8        10.1
G                                     2.281       2.519
====================================  ==========  ======

With XRREF shortened until the reference at ff_hot_low matched that at fast, G rose only to 2.40.
The rest is lost at 1.14 V in the fold and the output. XMB sat at the edge of saturation, so its
drain conductance took a larger share of the PMOS follower's signal current, and the output
devices ran at 52 uA against 66 uA, which lowers the output loop gain.

A second effect sets the spread at the other crossings. The followers work in moderate
inversion, where their transconductance grows only as the 0.66 power of their current. A
reference that follows 1 / R therefore leaves the follower resistance behind Rin when the
resistors move, and at typical G was 2.59 with wcs resistors against 2.44 with bcs (caps alone
moved it by 0.7%). ss_cold_bcs sat at 2.393 for the same reason.

Reference from the bias unit
----------------------------

The bias unit on VBN holds over the supply, but alone it does not fit. Its current falls
steeply at the cold corners (3.26 uA at slow against 5.14 uA at typical, alkid_bias by hand)
because it goes as 1 / (mu R^2). A reference made 90% from it spread G over 2.43 to 2.69 across
the seven corners, with the wider cascode below. We kept a third of the old resistor branch, which falls less at the cold, so
the reference is now:

- XMREFV, a 1.9 um by 2 um NMOS on VBN (about one bias unit, 3.1 uA at slow and 5.1 uA at
  typical);
- XRREF at 520 um, 1.7 uA at slow and 2.2 uA at typical;
- one switch, XMREFS, between PREF and both branches.

The reference is 4.9 uA at slow, 7.4 uA at typical and 11.0 uA at fast. The supply current at
typical is 172 uA against 169 uA before, and that at slow drops from 114 to 100 uA.

Rin with rsil
-------------

A third of Rin is now rsil (two 0.5 um by 34 um strips between the rppd halves). rsil has a
positive temperature coefficient and a wider process spread than rppd, so Rin falls at the cold
corners and rises with wcs passives, which is where the followers alone would lower and raise
G. In hand AC runs this cut the spread of G over the seven corners from 0.19 to 0.18.

Headroom
--------

XMCN is three times wider (15 um, with its diode XMCNR at 1.5 um), so its VDSAT is smaller, and
XRCN is shortened to 66 um to share the room between XMB and XMCN. XMCP stays at 10 um (see
below). XRCP is at 90 um, moving 10 mV from XMA to XMCP.

Flatness
--------

The wider NMOS cascode and the lower currents at slow pulled the response at 150 MHz down to
-0.53 dB against 25 MHz at slow. XCIN is now 13 um square (254 fF), which brings it back to
-0.36 dB, and Rz (XRZA and XRZB at 73.9 um) was retrimmed for G. In hand AC sweeps from 10 to 300 MHz the response peaks 0.51 dB above its 25 MHz
value at tt_wcs and at most 0.39 dB at the other corners.

Results
-------

Figures from `signoff sim signoff/alkid.toml BENCH --corner C -j 1` at the locked corners and
from scripts/crossings.py at the crossings, schematic.

==============================  ======  ========  ======  ===========  ==========  ======  ======
figure                          slow    typical   fast    ss_cold_bcs  ff_hot_low  tt_wcs  tt_bcs
==============================  ======  ========  ======  ===========  ==========  ======  ======
conveyor_gain.g                 2.537   2.545     2.576   2.414        2.406       2.597   2.490
conveyor_gain.flat_db           0.36    0.16      0.26    0.23         0.24        0.13    0.21
conveyor_gain.lin_pct           1.41    0.74      0.95    1.14         1.75        0.74    0.77
least margin (mV)               23      -         -11     23           9           21      21
conveyor_op.settle_ns           280     -         280     -            -           -       275
==============================  ======  ========  ======  ===========  ==========  ======  ======

The least margin is XMB's everywhere except at fast, where XMCP sits 11 mV inside triode (no row
holds it there, and it was 27 mV before). The swing settles 280 ns after release at slow and at
fast, against 320 and 315 ns before. The conveyor draws 100 uA at slow, 172 uA at typical (hand
run) and 282 uA at fast, and 87 nA at fast in power-down.

Failures met
------------

Wide PMOS cascode rolled off the response
  Cause: XMCP at 30 um put its capacitance on ZP and moved the response at 150 MHz by 0.7 dB at
  slow (hand AC, -1.3 dB against 25 MHz).
  Fix: XMCP stays at 10 um. Its margin at fast is -9 mV, where no row holds it, and at
  ff_hot_low it is positive.

Bias branch leaked in power-down
  Cause: with XMREFV's drain on PREF, which XMREFU holds at VDD in power-down, the conveyor drew
  105 nA at fast in power-down against 88 nA.
  A switch of its own in series with it still left 91 to 93 nA, whatever its size or side, and a
  PMOS switch leaked more.
  Fix: XMREFS moved above both branches, so one 0.5 um device stands across the supply in
  power-down, and the old switch under XRREF is gone. The conveyor draws 87 nA at fast. The
  switch drops 0.17 V at slow, so XRREF was shortened from 700 to 520 um.

Ideal bias stand-in
  Cause: conveyor_gain and conveyor_op fed VBN and VBP from ideal 5 uA sources, so a reference
  on VBN saw no corner spread at all.
  Fix: both benches instantiate alkid_bias on the bench supply, released with the conveyor in
  conveyor_op. The conveyor's own supply current is still read alone.

signoff sim in parallel
  Cause: two `signoff sim` runs of one bench share build/signoff/alkid.sim.BENCH and the second
  stops with an error.
  Fix: give each parallel run its own --out folder.
