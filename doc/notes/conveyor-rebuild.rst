Conveyor: failures met while building the folded stage
======================================================

Each case below was met in hand runs of the conveyor's own decks (ngspice, schematic, kit
corner sections as signoff writes them) or in `signoff sim` of conveyor_gain and conveyor_op.

Output loop gain far below 40
  Cause: the output devices must supply the whole signal current through Rz, so the loop gain
  is gm of XMOP and XMON times Rz. With Rz at 14 kohm and 5 to 8 uA in the output devices it
  was 4.6, G came out 20% low and the gain at 0.45 V peak rose by 10.5% at slow.
  Fix: Rz at 21 kohm and 21 uA in each output device at slow, for a loop gain of 17 to 25.

Gain moved by 8% over the corners
  Cause: the power-down switch in series with Rza had 11 kohm at slow (0.61 V of gate drive) and
  2 kohm at fast, which moved Rz by 6%.
  Fix: no switch in the Rz path. Power-down opens a header in XMOP's source and pulls ZN low.

Servo stuck at fast
  Cause: the first servo steered XMB through its diode. At fast the pair's common source sat at
  0.28 V and the diode at 0.27 V, so the pair could not pull the diode down and VG rose to the
  supply.
  Fix: the pair's output goes through a PMOS mirror into AP, where it has 0.5 V of headroom.

VG high for 2 us after release
  Cause: the servo filter capacitor was at VSS and started from zero, so the servo read VG as
  low until the 1 us filter had charged, and held VG 0.2 V high meanwhile.
  Fix: XCLP hangs from VT, so filter and target rise together, and XRLF shortens the filter
  while SETTLE is high. A stiff divider holds VT during SETTLE against the filter current.

Servo mirror slew
  Cause: the servo mirror at L = 1 um put 0.7 pF on its gate, which the pair's 1.3 uA slewed in
  250 ns after release.
  Fix: the servo mirror at L = 0.25 um.

Slope of 0.2 dB from 10 to 40 MHz
  Cause: with NREF at half the unit current, XMB's 96 um gate hung on a weak node.
  Fix: NREF at the full unit current.

Power-down leakage through the servo pair
  Cause: the pair's NMOS devices and their tail were off with the full supply across them and
  leaked 60 nA at fast.
  Fix: the pair and its mirror take their supply from VDDO, behind the output header. The
  conveyor now draws 92 nA at fast in power-down.

Cascode gate bias from long diodes
  Cause: diode-connected L = 4 um devices without a resistor left XMB at 0.05 V at slow.
  Fix: each cascode gate comes from a diode matched in density to its cascode on top of an
  rppd drop, 0.15 V at slow.

Follower current moved with a narrow replica
  Cause: halving the NMOS replica to one 2 um finger, against the followers' 4 um fingers, moved
  the follower current and G by 3%.
  Fix: the replica keeps the followers' finger width, at a third of a follower.
