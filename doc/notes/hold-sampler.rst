HOLD sampler and latch kickback
===============================

With the chain fixture's frame as the RTL has it, the trip bench at typical (schematic) read a
nominal latch offset of 11.85 mV, against a sigma of under 3 mV for the latch alone.

Cause
-----

Two faults added up. The first cut's 1 um sampling switch could not follow INT's fall to VR
within the 10 ns dump, so HOLD kept about 30% of the fall and started each window above INT.
The latch's kickback then landed on 6 pF at INT and on 2 pF at HOLD, so the same charge moved
HOLD three times as far and shifted the decision.

Fix
---

The sampler is 8 um wide on both sides (about 300 ohm near VR, 0.6 ns with HOLD), with
half-size dummies, and HOLD is a cap_cmim equal to Cint, so the kickback moves both inputs
alike.
