NMOS VT loop: what sets its phase margin
========================================

The NMOS loop has two signal nodes. rdn is the high-impedance node where XNS and the mirror XYM
source current and the 50 replicas sink it. XNF follows rdn onto VGN, and VGN drives the replica
gates, the DAC and the 5 kohm, 9.6 pF filter towards VGNF. The loops bench opens the loop at the
replica gates (RGN) and reads the return ratio as -v(vgn)/v(rgn).

Poles and zeros
---------------

- rdn is the dominant node. Besides XNC it carries about 0.35 pF of gates and drains (XNF, XNG,
  XYF, the replica drains). We estimated this from the crossover, which moved from 10.4 to 23.1
  and 44.8 MHz at typical as XNC went from 1 pF to 0.25 pF and to almost nothing (hand runs with
  the earlier 55 replicas).
- XNF's output resistance, 1 / (gm + gmb) from the operating point, is 10.5 kohm at typical and
  15 kohm at fast, where XNF carries least. Against the filter it makes a pole-zero pair: a pole near 1 MHz, where the 9.6 pF is driven through
  both resistances, and a zero at 3.3 MHz, where it is driven through the 5 kohm alone. Above
  the zero the loop gain is cut to a third (a quarter at fast), and by our estimate the pair
  lags by up to 31 deg at typical and 37 deg at fast near 2 MHz.
- Above the crossover sit the VGN node's own capacitance (replica gates, DAC, boost detector)
  against the follower and the filter resistor, and the mirror pole at yd. Together these take
  the remaining 6 to 9 deg at the crossover.

With the 1 pF pole capacitor the crossover sat at 5.8 MHz at fast, close enough to the pair to
lose about 21 deg to it, and the margin was 57.4 deg once the bench loaded VGN with the DAC
itself. The old stand-in sourced 2.4 uA at every corner where the DAC returns 3.5 uA at fast,
so XNF kept more current and the bench read 62.3 deg. XNC is now 0.25 pF. The crossover moves
to 11 to 26 MHz, where the pair's lag is about 5 to 12 deg.

This is also why shrinking XNC to a hundredth no longer hurt the loop. The parasitic 0.35 pF
still gives rdn a dominant pole, and a faster crossover only leaves the pair further behind.
That fault read about 87 deg at typical.

Phase at low frequency
----------------------

The reference path (XYF, XYR, XYD, XYM) feeds rdn positively. Its loop gain is near 0.1 against
the replicas, so the closed loop is safe, but with the replica gates opened it is larger than
rdn's own output conductance. rdn then has a net negative conductance, and the opened loop has
a right-half-plane pole. The return ratio at low frequency is negative (-63, -16 and -8.8 at
slow, typical and fast), so its phase at 1 kHz is near +-180 deg. The bench's phase, 180 deg
plus that of the return ratio, then starts near 0 or 360 deg and rises towards the crossover,
where a stable loop's would fall. The closed loop is stable because the plot of the return
ratio circles -1 once anticlockwise, which cancels the right-half-plane pole. The margin is
still the distance from -180 deg at the single crossover, which the bench reads after wrapping
it into -180 to 180 deg.

With XYM's output moved off rdn in a hand run, the typical return ratio became positive (37
dB) and the phase started near 180 deg, which confirms the reading. The balance is close. With
XYF at 4.6u, a sizing tried on the way, the return ratio was positive at slow (75 dB). The
bench's wrap reads the margin correctly from either start.

Planted fault
-------------

tests/faults/vt_filter_cap_on_loop_node.patch ties XCFN to VGN in place of VGNF. XNF then
drives 9.6 pF directly, its output resistance puts a pole near 1.6 MHz below the crossover, and
there is no zero to recover the phase.

Results
-------

Schematic, `signoff sim signoff/alkid.toml loops --corner C -j 1`, and the same in a scratch
clone with the fault patch applied by `patch -p1`:

========  ==========  ==========  ============  ===========  =============
corner    PM n (deg)  UGF n       PM p (deg)    PM DAC (deg)  PM n, fault
========  ==========  ==========  ============  ===========  =============
slow      83.3        25.7 MHz    75.1          64.2          10.2
typical   77.8        21.3 MHz    73.9          72.2          -0.0
fast      71.0        10.9 MHz    73.3          89.0          12.7
========  ==========  ==========  ============  ===========  =============
