Conveyor output creeping after release
======================================

In the first whole-macro wake run at typical (signoff sim, schematic), VG's mean rose from 0.1 V
to 0.45 V over the first microsecond after PD release, and its swing grew with it. No window
reached the trip and FLAG never rose.

Cause
-----

The centre of Rin was tied to MID, the divider node that the gate-bias replicas stand on. The
followers drive the X nodes with about 1 kohm, far below the divider's 82 kohm, so they set MID
through Rin. MID in turn set the replicas and therefore the followers' gates, through the gate
bias resistors. The loop had a gain near one and crept with the time constant of the gate
couplings.

Fix
---

The centre tap of Rin is left open, so X follows the gates and MID is set by its divider alone.
In a hand run of the conveyor with alkid_bias at tt, VG was steady 300 ns after SETTLE opened,
with G = 2.5.
