Conveyor: failures of the first cut
===================================

Each case below was met in the conveyor's block benches (signoff sim, schematic) or in hand runs.

Gate bias drifting
  Cause: with the gate-bias network floating, nothing fixed its absolute level.
  Fix: the replicas stand on MID, a divider at half supply.

Mirror offset pulling X down
  Cause: the DC offset of the output mirrors flowed into MID and moved X by 70 mV.
  Fix: Rz returns to REF, a divider of its own, and a dummy output ZN carries the opposite
  current into REF, so REF stays an AC ground on a weak divider.

Gain 25% low
  Cause: the output resistance of the 0.25 um output devices.
  Fix: a larger Rz (about 6 kohm instead of 3 kohm), which costs bandwidth. The flatness row is
  open because of it.
