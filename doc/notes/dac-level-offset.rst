DAC level spread over mismatch
==============================

The DAC's level loop holds the unit gates (VGA) at VGN plus 0.3 VREF, so the level sets the
overdrive of every threshold unit. In the CI run on commit b33c196, trip_mismatch gave -1.687 dB
at sample 16 against the -1.5 dB limit, where the other 19 samples lay within -0.70..+0.93 dB.
An operating point of that draw put the level at 141.2 mV against 156.0 mV nominal.

We added the row dac_level_mismatch, which holds the dac bench's shift_err_pct (the level against
0.3 VREF) within 3% in each of its 20 mismatch samples. In the threshold bench at typical, RG
lengthened by 3% raised the level by 2.99% and the trip from 49.181 to 50.657 mV, 0.26 dB, so 3%
is a sixth of the 1.5 dB budget. On the cells of commit d5cdf05 the row failed:
`signoff sim signoff/alkid.toml dac --corner typical` gave -3.22 to +3.88% (sigma 2.08%), with 8
of 20 samples outside.

Cause
-----

We split the level's spread in a scratch deck of alkid_dac alone (typical, bias stand-ins and VGN
ideal, 100 seeds a group), leaving the kit's mismatch on one group of devices at a time:

=====================================  ===============
group                                  level sigma (%)
=====================================  ===============
amplifier load XML1, XML2 (1u x 2u)    2.63
level mirror XMPD, XMPX, XMPG          0.72
input pair XMI1, XMI2                  0.69
divider RD                             0.32
RX against RG                          0.27
mirror degeneration RM                 0.12
=====================================  ===============

The load devices had 2 um2 each and the same gm as the pair (17 uS), so their threshold mismatch
reached the amplifier's input one for one. The level amplifier's input offset had a sigma of about
4 mV against the 150 mV level.

Attempts
--------

- Longer loads (1u x 10u, XMA at 2u x 10u) cut the spread to 1.26%, but XMA's gm fell with its
  current density, the loop's crossover fell from 2.9 to 1.6 MHz at slow and the VREF step took
  301 ns to settle against 165 ns. At fast, OUTA rose to within 0.15 V of TAIL, which took XMI2 to
  the edge of saturation, and the scratch deck's level read 2.7% low. Dropped.
- Larger loads at the old W/L of 1/2 (3u x 6u and 4u x 8u, XMA alike) gave 61.5 and 59.2 deg at
  slow, because the load's gate capacitance puts a pole at N1. Dropped.
- A pair in weak inversion (16u x 1u) with 1.5u x 6u loads halves the load's share, but the
  pair's higher gm raised the crossover to 3.7 MHz and left 50.8 deg at slow. A larger level
  mirror on top of it (1.5u x 5.6u) left 36.8 deg.
- We then put 13.2 kohm of rppd in series with XCC. Its zero near 7 MHz gave 78.1 deg at slow
  with the old mirror, 67.3 deg with a 2u x 4u mirror and 61.2 deg with 1.5u x 5.6u.
- Wider divider resistors (2u x 124u) halved the divider's share but slowed the VREF step from
  162 to 260 ns through their own capacitance, and a 24u x 1u pair cost 4.4 deg for 0.07% of
  sigma. Neither was kept.
- With the zero in place, the DAC level settled 373 ns after a release at slow in the pdrel
  bench, against 301 ns before, although ready_after_release and settle_margin did not move. XMQ,
  which ends the start boost, read OUTA, which the boost current lifts above XCC's plate through
  the new resistor, so the boost stopped early. XMQ now reads the plate (CZ).

Fix
---

- Input pair 16u x 1u (four fingers) in weak inversion, 31 uS, with the same 16 um2.
- Loads XML1 and XML2 of 1.5u x 6u (9 um2, W/L 1/4, 13 uS), with XMA and XMQ at twice their
  width, so OUTA still rests where N1 does.
- Level mirror of 2u x 4u (8 um2).
- XCC in series with two rppd segments (13.2 kohm), and XMQ's gate on XCC's plate.

The loops bench opened the loop through XRB raised to 10 Gohm. XMA's larger gate leaks about 65
pA at fast, which dropped the opened gate 0.26 V below OUTA, so the bench found no crossover. XRB
is now raised to 100 Mohm, which drops it 6.5 mV at fast, and the bench prints the drop. The
old cell gives 77.31 deg at fast with 100 Mohm against 77.37 deg with 10 Gohm.

Results
-------

The same split on the new cell (150 seeds a group) gives the load 0.54%, the mirror 0.56%, the
pair 0.46%, the divider 0.33%, RX against RG 0.28% and RM 0.11%, and 1.0% with every device
drawn.

The first CI run of the new cells (clean clone of commit 46ad5b5) gave no value for mismatch sample
13 of the trip and trim benches. Its 40 mV window run stopped on a too small time step just over 1
ns after SETTLE fell, at the trip decks' reltol of 1e-3. A scratch rerun of that deck stopped at
the same time, and with the largest step at 0.5 ns its 60 mV run stopped there too. It ran through
with XMQ's gate on OUTA, with a 0.2 ns largest step, or at reltol 1e-4, where its windows lay
within 0.06 mV of the run with XMQ on OUTA. Around the edge VREF moves by 0.3 mV and X by 3 mV over
5 ns, with no fast ringing, so the trip decks now run at the project's 1e-4.

These figures come from `signoff sim signoff/alkid.toml BENCH --corner C` on the cells of this
change (alkid_dac schematic, alkid_core extracted in the pdrel deck). The rows marked before come
from the CI run on commit b33c196, and for the crossover, the step and the level's settling from
the same command on commit d5cdf05, whose cells are those of b33c196.

=====================================  =============  =============  =============
figure                                 slow           typical        fast
=====================================  =============  =============  =============
level error, 20 samples (%)            -1.21..+1.85   -1.11..+1.87   -1.46..+1.41
level error, 20 samples, before (%)                   -3.22..+3.88
level error, nominal (%)               -0.03          +0.03          -0.36
level error, nominal, before (%)       +0.20          +0.14          -0.55
dac_level_loop_stability (deg)         72.63          75.99          79.16
dac_level_loop_stability, before       67.16          72.69          77.37
crossover (MHz)                        4.39           3.96           3.68
crossover, before (MHz)                2.94
VREF step, 2% settling (ns)            187            177            166
VREF step, before (ns)                 165
dac_square_law                         0.9145         0.9256         0.9312
dac_square_law, before                 0.9188         0.9276         0.9279
level settled after release (ns)       313.6          272.4          262.2
level settled, before (ns)             301.0
settle_margin (ns)                     -179.83        +48.38         +76.53
settle_margin, before (ns)             -179.83        +46.38         +75.93
=====================================  =============  =============  =============

ready_after_release reads 410.28, 190.38 and 190.33 ns as before, because the window, not the
level, settles last. The DAC draws the same current, and active_current reads 387.68 uA at
typical. At the crossings of doc/notes/crossings-bias-vt-dac.rst the level loop keeps 73.2 to
80.7 deg.
