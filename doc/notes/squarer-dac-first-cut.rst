Squarer and DAC: failures of the first cut
==========================================

Each case below was met in block benches or hand runs at typical, slow or fast (schematic).

Gate step reaching T1 at 0.77
  Cause: a long rppd at the gate end of T1's bias put about 40 fF on the gate.
  Fix: the rppd sits at the VGN end and a short rhigh at the gate end.

Residual current moving with INT
  Cause: a 5 uA standing bias in the output mirrors multiplied their output conductance, so the
  residual moved by 1.2 uA over the INT range.
  Fix: the mirrors carry no standing bias. A diode and its copy keep the mean at any speed.

Power-down leakage at fast
  Cause: T1's off current and the mirrors drew 177 nA at 85 C.
  Fix: a PMOS header on the mirror sources, which leaves 17 nA.

DAC unit 25% above its square law
  Cause: a single 0.15u x 2u device has a threshold about 19 mV below T1's 0.15u x 1u fingers.
  Fix: a unit is two 0.15u x 1u devices in series, which keeps T1's finger exactly. The ratio
  to the square law is then 0.93 to 0.94 at the three corners.
