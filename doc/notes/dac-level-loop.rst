DAC level loop oscillating
==========================

The DAC unit gate sits 0.3 VREF above VGN, made by an amplifier that forces the divided VREF
across a resistor and a mirror that copies the current into a matched resistor hung from VGN.
In the signal chain at tt (the trip bench's deck, schematic), code 8 sank 4.6 uA against
1.9 uA from the block bench, and the amplifier output swung between 0.02 and 0.32 V.

Cause
-----

The loop was not stable. Its 150 fF dominant capacitor did not dominate the pole of the long
(8 um) mirror devices. The block bench used operating points only, so it never showed the
oscillation.

Fix
---

The dominant capacitor is 2 pF and the mirror devices are 0.5u x 2u. The level then settled
within 300 ns and stayed at 0.145 V above VGN. The remaining 3% shortfall comes from the
unequal drain voltages of the two mirror outputs and is still open.
