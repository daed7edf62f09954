High-pass corners of the gate couplings outside 1 to 2 MHz
=========================================================

Case 4.1 of the second review asks for a floor on the squarer's high-pass corner, so that an
offset stored as SETTLE opens has decayed before the first window that is judged (the first
window after READY is discarded). The squarer_step bench now prints the corner of each gate
coupling from the decay of a 0.2 V step over 15 ns. With the first-cut gate resistors,
`signoff sim signoff/alkid.toml squarer_step` (schematic) gave 1.00 to 1.90 MHz for T1 and 0.96 to
1.94 MHz for T2 over the three corners: T2's corner fell below 1 MHz at slow. The conveyor_gain
bench now finds the corner of each follower gate coupling from an AC sweep: 0.79 to 2.17 MHz.

Cause
-----

The squarer's gate resistors were mostly rppd with a short rhigh at the gate, and the conveyor's
were rhigh alone. rhigh moves by -2300 ppm/K and by 25% between its wcs and bcs corners, so at ss,
wcs and -40 C it was 44% above typical. T2's spread from slow to fast was 2.0 to 1 and the
conveyor's 2.7 to 1, wider than the 1 to 2 MHz range allows at any size.

Fix
---

Every gate resistor is rppd alone (+170 ppm/K, 10% corners), at 0.5 um width.

- Squarer: 390 um for T1 and 270 um for T2; the corners are now 1.12 to 1.70 MHz (T1) and 1.15
  to 1.84 MHz (T2). rppd's end capacitance at the gate lowered the coupling at 25 MHz from 0.973
  to 0.952 (an AC run of the squarer alone at typical), so C1 is 515 fF (from 490 fF) and C2 675
  fF (from 790 fF), which gives T2 the same coupling as T1 and a lighter load at VG. With this
  change alone the trip at typical rose from 54.9 to 56.2 mV (0.2 dB), from
  `signoff sim signoff/alkid.toml trip --corner typical --samples 0`.
- Conveyor: 208 um for each of the four follower gates; the corners are 1.16 to 1.72 MHz.

The conveyor_gain bench had loaded VG with a 150 fF stand-in for the squarer's T1 coupling; it
now carries the squarer's own MIM sizes, and G at typical moved from 2.51 to 2.50.
