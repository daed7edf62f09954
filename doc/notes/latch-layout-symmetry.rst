Latch offset from the drawn core's parasitics
=============================================

The StrongARM latch in alkid_core is drawn as its left half and the mirror image of that half
about a vertical axis. The mirror swaps X1 with X2, OUTA with OUTB, OUTAN with OUTBN, DEC with
DECB and INT with HOLD, so every parasitic of one side has its twin on the other. The left half
holds, from the bottom:

- the SR's kit cells (XINVA, XNANDB);
- XM9, XM7 and XM5 with its dummies, then XM6 with its dummies in a row of its own;
- XM4, XM3, XM3 and XM4, then one finger of XMT;
- eight fingers each of XM1 and XM2 in one island with a dummy at each end.

Every row ends at the same distance from the axis. XM5 and XM6 form a cross-quad across it, XM3
and XM4 read B A A B | A B B A, and the input pair reads B B A A A A B B | A A B B B B A A in
pairs of fingers, so both pairs are common-centroid. X1, X2, OUTA, OUTB, TAIL and the strobe are
routed by hand in the latch's own channels, one track a net, with Metal4 columns between
channels. TAIL, STROBEB, VSS and VDD run straight across the axis. Each swapped pair changes
tracks once at the axis (the lower track rises on Metal4, the upper one drops on Metal2), and
that crossing is the only part that is not mirrored. INT leaves from the right half at the
mirror image of HOLD's port.

Cause
-----

The first drawing put the latch's devices in the core's shared NMOS and PMOS rows and routed its
nets through the general channel router, whose track order follows the left edges. The tracks
of X1 and X2, and of OUTA and OUTB, had different neighbours and crossed different nets, which
gave the unequal coupling in the table below. The extracted core (Magic, typical) decided high
with INT 9.9 to 10.6 mV below HOLD, against 6.3 to 7.0 mV above it for the schematic. That is -17 mV against the 53 mV that one threshold current gives in a
window, which puts the trip 1.7 dB low.

A second cause showed once the drawing was mirrored. Magic puts a net's remaining diffusion
area and perimeter (5.3 um2 and 62 um for each output here) on the first terminal of that net
that it meets, and it scans in one direction, so the two halves are not met alike. OUTA's share
landed on a PMOS dummy and OUTB's on an NMOS dummy, which gave junctions of different kinds and
an offset of +2.4 mV at typical and +5.3 mV at fast. The PMOS regeneration fingers now have no
dummies beside them, so the outputs' shares both land on their NMOS dummies and are equal.

Coupling before and after
-------------------------

Extracted by Magic at typical, in fF.

=========================  ==========  ==========  =========  =========
pair                       before X1   before X2   after X1   after X2
=========================  ==========  ==========  =========  =========
X1-TAIL / X2-TAIL          16.58       9.43        9.66       9.56
X1-OUTB / X2-OUTA          7.23        3.74        6.16       6.16
X1-OUTA / X2-OUTB          2.37        3.58        1.31       1.31
OUTA-VSS / OUTB-VSS        9.79        8.14        10.93      11.05
X1-VSS / X2-VSS            6.41        7.44        2.63       2.67
X1-STROBEB / X2-STROBEB    0.66        1.59        1.00       1.00
OUTA-VR / OUTB-VR          0.29        1.74        0.00       0.00
OUTA-OUTBN / OUTB-OUTAN    0.05        1.46        0.00       0.00
X1-INT / X2-HOLD           2.70        2.98        2.13       2.12
TAIL-INT / TAIL-HOLD       3.48        3.46        3.01       3.06
=========================  ==========  ==========  =========  =========

INT still has 18.5 fF to VR and 19.5 fF to VDD against HOLD's 0.65 fF and 8.1 fF (18.9, 20.5,
0.57 and 11.6 fF before). They lie outside the latch, on INT's routes and devices in the shared
rows. They are 0.3% of Cint, so they pass 0.3% of a step on VR or VDD to INT, and we left them.

Offset
------

The latch bench is a hand-run transient of the core with nominal models and no mismatch. INT
comes from an ideal source, HOLD samples it in each dump, and INT then steps 0.7 mV further from
HOLD each frame before the strobe. The table gives the INT less HOLD, read 0.2 ns before the
strobe, between the last frame that decides low and the first that decides high. Because INT is
ideal, HOLD alone takes the kickback, so the schematic turns at +7 mV and not near 0 as in the
chain.

=======  ===============  =================  ===============  ==============
corner   schematic (mV)   first drawing      mirrored         mirrored less
                          (mV)               drawing (mV)     schematic (mV)
=======  ===============  =================  ===============  ==============
typical  6.28 to 6.98     -10.60 to -9.90    5.89 to 6.59     -0.39
slow     4.18 to 4.88     -8.01 to -7.31     4.33 to 5.03     +0.15
fast     8.51 to 9.21     -13.87 to -13.17   8.37 to 9.07     -0.14
=======  ===============  =================  ===============  ==============

Other effects
-------------

- OUTA and OUTB each carry 47 fF of wiring against 34 and 40 fF before. From STROBEB's fall to
  OUTA and OUTB being half the supply apart, the latch takes 2.5 to 3.6 ns at typical, 2.8 to
  4.6 ns at slow and 2.2 to 3.1 ns at fast over the sweep, within 0.3 ns of the first drawing.
- The core is 288.1 x 159.4 um (45,912 um2) against 326.7 x 129.1 um (42,177 um2), because the
  latch now stands beside the resistors below the shared rows and is taller than them.
- core_window reads 48.68, 58.24 and 44.78 mV at typical, slow and fast, against 49.80, 59.37
  and 45.99 mV before.
- The layout fault now drops the via of the HOLD bar in the left half only, where HOLD drives
  XM2, and LVS still catches it.
- With this core, `signoff sim signoff/alkid.toml quiet --corner fast` gives no hit in 20 frames
  of the 30 mV tone, against 19 before, and the wake deck at fast still raises FLAG.
