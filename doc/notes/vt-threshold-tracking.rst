VGN and VGP away from the threshold at slow and fast
====================================================

Each VT loop holds its replicas at the current that T1 (or T2) carries at its threshold, the
threshold being the one that vtbias_dc extracts from the steepest slope of sqrt(ID). In the
first cut the replicas took one bias unit. `signoff sim signoff/alkid.toml vtbias_dc` (schematic)
gave VGN at -11.5, -0.8 and +19.7 mV from T1's threshold (slow, typical, fast), and VGP at
-11.1, -0.6 and +14.5 mV.

Cause
-----

The threshold current of T1 hardly moves over the corners, while the bias unit does. Per copy
of T1 they were:

========  ======================  ==================
corner    T1 at its threshold     one unit / 24
========  ======================  ==================
slow      0.197 uA                0.145 uA
typical   0.234 uA                0.227 uA
fast      0.247 uA                0.340 uA
========  ======================  ==================

The beta multiplier falls by a third at slow and rises by half at fast. A replica held at more
current density (fewer copies) only made the spread wider, and a level shift of a bias current
through a resistor follows the same ratio as the overdrive, so neither closes the gap.

Fix
---

The replica current is now the sum of a share of the bias unit and a current that grows as the
threshold rises: the loop's own gate level over an rppd resistor.

- NMOS loop: one unit (XNS) plus VGN / 28 kohm, copied by a follower XYF at XNF's current density
  and the mirror XYD, XYM. The sum is spread over 55 copies of T1, which also halves the replicas'
  share of the VGN mismatch.
- PMOS loop: 0.37 of a unit (XPS) plus VSG / 94 kohm, copied by the own-well follower XZF and
  the mirror XZD, XZM, over the 24 copies of T2.
- The positive path through the resistor has a loop gain near 0.1 against the replicas, so the
  closed loop does not latch. Against rdn's own output conductance it is larger, which sets how
  the loops bench reads the NMOS margin (doc/notes/vt-loop-margin.rst).

The first figures with this fix came from a bench whose stand-in for the DAC sank 2 uA from
VGN. They were -0.56, -1.43 and +0.02 mV for VGN (slow, typical, fast).

The DAC's level current
-----------------------

The DAC's level string returns its current into VGN, so the NMOS loop's pulldowns XNB1 and
XNB2 take it out of XNF. The current is 0.3 VREF over the rhigh string, so it follows rhigh and
the temperature rather than the bias unit. An operating point of the DAC on VGN gave 1.59, 2.32
and 3.53 uA (slow, typical, fast). With the stand-in turned into a 2.4 uA source, as the string
really returns it, VGN read -0.93, -3.90 and -3.10 mV, and the typical and fast corners missed
the 2 mV row.

We checked the reading by sweeping the stand-in at typical. VGN fell by 0.6 mV per uA, and yn,
the top of the reference resistor, sat 45 mV below VGN with 2.4 uA (31 mV with none). XYF was
sized for XNF at the full two units, so with the DAC's current taken out of XNF the reference
current fell and the loop's target with it. With no current at all VGN still read -2.45 mV at
typical, so the old calibration had relied on the sinking stand-in as well.

Fix
---

- XYR is 59.4u long (31 kohm, it was 28 kohm) and the replicas are 50 copies of T1 (they were
  55), so the loop's target is set back with the DAC's current in place.
- vtbias_dc and loops now load VGN with alkid_dac itself at code 8 in place of the stand-in,
  so the level current takes its own value at each corner.

The values were chosen from hand runs of vtbias_dc at the three corners. With XNF's current cut
by the DAC, XYF's density no longer matches XNF's, and the resistor and the copy count alone
leave about 2.2 mV between typical and slow. Widening XYF to 4.6u, near XNF's density with the
DAC's current taken out, closed that gap (with a 31 kohm resistor the error was -0.20, +0.13
and +0.27 mV at typical, slow and fast). We dropped it because XYF sits at VGS = 0 in power-down,
where T1's threshold is only 85 mV at fast, and an operating point of the cell in power-down at
fast drew 163 nA against 135 nA with the 2.3u device. With the 4.6u device the supply bench
read 0.739 uA in power-down at fast, and with the final cell it reads 0.711 uA, as before the
change (`signoff sim signoff/alkid.toml supply --corner fast -j 1`).

Results
-------

Schematic, `signoff sim signoff/alkid.toml vtbias_dc --corner C -j 1`:

========  ==========  ==========
corner    VGN (mV)    VGP (mV)
========  ==========  ==========
slow      +1.12       +0.64
typical   -1.08       -0.62
fast      +0.31       +0.32
========  ==========  ==========

The loops draw 44.6 uA at typical (45.1 uA before the change), from an operating point of
vtbias_dc with the cell on its own supply. The NMOS loop's margin and its fault are in
doc/notes/vt-loop-margin.rst.

At the crossings of scripts/crossings.py the error leaves the row: VGN reads +6.36, -2.99, -5.25
and +3.59 mV (ss_cold_bcs, ff_hot_low, tt_wcs, tt_bcs), and VGP +7.46, -1.73, -4.84 and +4.18
mV. Both the bias unit and the resistor term scale with the rppd sheet, which T1's threshold
current does not, so the tracking holds only where the passives move with the transistors, as
they do at the locked corners.
