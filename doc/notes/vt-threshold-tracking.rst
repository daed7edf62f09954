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
- The positive path through the resistor has a loop gain near 0.1 against the replicas, so it
  neither latches nor moves the phase margin much.

`signoff sim signoff/alkid.toml vtbias_dc --corner ...` now gives:

========  ==========  ==========
corner    VGN (mV)    VGP (mV)
========  ==========  ==========
slow      -0.56       +0.64
typical   -1.43       -0.62
fast      +0.02       +0.31
========  ==========  ==========

The NMOS loop keeps its 1 pF pole capacitor, and the fault patch that shrinks it still takes the
phase margin to 41 deg at typical. The PMOS pole capacitor is 0.3 pF so that rdp charges in
about 150 ns at slow with the smaller XPS. The loops draw about 52 uA at typical, against the 50 uA
of the plan.
