Latch offset from the SR hold's own state
=========================================

The first StrongARM drove a NOR SR hold directly from its two outputs. In a hand-run transient
at tt, 1.2 V, 27 C, with both inputs near 0.42 V, the latch took the same side for every input
difference from -20 mV to +5 mV, so its offset was near 10 mV against a budget of 3 mV sigma.

Cause
-----

A NOR input loads its driver with a Miller capacitance only while the gate's other input is
low. The SR's stored state therefore gave one StrongARM output more load than the other, and
the slower side lost. The offset followed the previous decision.

Fix
---

Each output now drives an equal kit inverter (sg13g2_inv_1), and a NAND SR hold follows the
inverters. Both inverters start from the same state at every strobe, so the load is symmetric.
The same hand-run sweep then flipped between -0.3 mV and +0.3 mV.
