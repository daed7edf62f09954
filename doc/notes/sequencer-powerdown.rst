Sequencer in power-down
=======================

Once the supply deck ran the routed sequencer on the kit's standard-cell SPICE in place of
d_cosim, the power-down row read 1.305 uA at fast (1.32 V, 85 C) against its 1 uA, where the
macro without the sequencer had read 0.737 uA (`signoff sim signoff/alkid.toml supply --corner
fast` on the working tree before commit 4c60a4e, extracted core, other blocks schematic).

Cause
-----

The sequencer leaked 0.57 uA with its clock stopped, against the 0.3 uA that the plan allows
it. Its 16 flip-flops alone take 0.32 uA at fast: each sg13g2_dfrbpq_1 leaks 19.8 nA there, the
least of the kit's flip-flops with an asynchronous reset, and the RTL needs every one. The flow
already buffers outputs only and builds the clock tree from buf_1 without dummy loads.

Fix
---

The sequencer's state is reset in power-down anyway, so alkid_top switches its supply off there
with a PMOS header (40u/0.5u, 10 nA off at fast) and a 2 pF decap. Every driver that the
sequencer feeds is forced to the sequencer's reset state while PD or a low BIASOK holds it in
reset, so no input floats into a conducting stack and nothing moves while the switched supply
comes up.

- Forced by PD alone, SETTLE, RST and SAMPLE took their running levels for up to 2 ns after PD
  fell at slow, while the switched supply came up (design review S1), and the supply deck at
  typical stopped on a too small time step 45 ns after PD fell. Forced by PD or a low BIASOK,
  both are gone.
- In CI on a clean clone of commit 7582221 the supply deck read 0.762 uA at fast and 373.72 uA
  active at typical, both with the routed sequencer counted (extracted core, other blocks
  schematic).
