Window start drifting away from VR
==================================

In the first wake runs at typical (schematic), HOLD rose by about 80 mV over six frames while
VR stayed at 0.375 V, and VR itself needed over 400 ns to come up after release.

Cause
-----

VR was a 10 uA diode on a 6 pF reservoir, later 3 pF. A 10 ns dump only shares charge between
Cint and the reservoir, so each window left most of its step on INT, and the next window started
higher. The dump switches were also too resistive for 10 ns. At start-up 10 uA had to charge Cint
and the reservoir through the closed dump switch.

Fix
---

The reservoir is 20 pF and the dump switches are four times wider (about 150 ohm), so a dump
leaves under a quarter of the window on INT. Twelve more bias units feed VR while SETTLE is high,
which brings it up within the settle time. HOLD still samples the start of each window, so the
remaining drift does not enter the decision.
