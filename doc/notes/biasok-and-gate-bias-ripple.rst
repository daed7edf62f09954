BIASOK falling after READY at slow, and tone on VGN
===================================================

With the rebuilt conveyor and the new bias, VT and DAC cells merged, the wake deck at slow
raised no FLAG (`signoff sim signoff/alkid.toml wake --corner slow`, schematic with the
extracted core). Its waveforms, saved in a hand run of the same deck, showed READY rising at
370 ns and falling 13 ns later, with no strobe after it.

Cause
-----

- BIASOK fell because the bias block's current detector settled at 0.5 V at slow, inside the
  band of its Schmitt trigger. The detector compared one VBP unit with a 3/4-scaled copy of
  the core's degenerated device, and a small step on VBP when SETTLE fell was enough to turn
  it over.
- The same waveforms showed VGN swinging between 0.26 and 0.37 V at 25 MHz after SETTLE, and
  from 0 to 0.17 V during SETTLE. The squarer's bias resistors and settle switches carry the
  gate couplings' tone current into VGN, and the VT loop's source follower is its only load.
  The replicas at VGN rectify that swing, which shifts VGN's mean, and the DAC's level
  follows it.

A 2.4 pF MIM directly on VGN and VGP removed the swing but put a pole inside the VT loops,
whose phase margins fell to 27 and 19 deg at slow (loops bench). It was taken back.

Fix
---

- The detector's replica is a half-scaled copy (two fingers over six resistor segments), so
  det sits well above the trigger at its final current. startup.release_ns at slow is 142.2
  ns after the change.
- The squarer takes VGN and VGP through 20 kohm and 2.4 pF outside the loops (alkid_top and
  the chain fixture). The DAC stays on the loop node, because its level current returns
  through VGN and would drop 24 mV across the resistor. The filter has since moved into
  alkid_vtbias as 5 kohm and 9.6 pF, with outputs VGNF and VGPF, so that the loops and the
  filter start together (doc/notes/settle-after-release.rst).

`signoff sim signoff/alkid.toml wake --corner slow` then gave FLAG 790 ns after release.
