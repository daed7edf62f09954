DAC level loop: phase margin, start after release and matching
==============================================================

The level loop holds the unit gates (VGA) at VGN plus 0.3 VREF. Its amplifier (XMI1, XMI2, XCC)
drives XMA, whose current the mirror XMPD, XMPX, XMPG copies into the resistor strings RX and RG.
The loops bench now opens the loop at XMA's gate: the silicided gate resistor XRB is raised to
10 Gohm by `altermod`, and a 1 F capacitor from an AC source drives the gate. The same bench
steps VREF by 20 mV on a closed copy and reads the level's overshoot and 2% settling.

Failures met
------------

- The loop as it stood had 45, 36 and 52 deg of phase margin at typical, slow and fast, with a
  crossover near 5 MHz: the pole at X (RX against XMI2's gate) and the mirror pole at DA were only
  two to three times above it.
- A longer mirror (0.7u x 8.4u, for matching) moved the DA pole down and left 12 to 22 deg.
- A first attempt to open the loop through a long rppd resistor put its own 45 pF on OUTA and
  gave a crossover of 160 kHz. rsil at 1u x 1u adds under 1 fF.
- Degenerating the input pair with 0.5u wide rhigh doubled the level's spread over mismatch
  (shift sigma 2.7% to 5.9%), and with 2u wide rhigh it cut the DC loop gain so that X sat 4 mV
  from VD at fast. Both were dropped.
- In power-down OUTA is clamped to VSS and slewed up from the tail alone. A first boost, switched
  by a copy of the mirror current, turned off late behind the DA pole and overshot the level by
  190 mV at slow, which also pushed VGN up through RG.

Fix
---

- Tail of half a unit (two stacked units), load devices equal to XMA, XCC of 3 pF: the DC gain
  stays at the weak-inversion value and the crossover falls to about 2 MHz.
- RX and RG of 1u wide rhigh (126 kohm), so the level current is 1.2 uA and the X and DA poles
  are twice as high; the mirror is 0.7u x 5.6u with 42 kohm rhigh in each source.
- Start boost: two bias units charge XCC through XMBK while KS is high. XMQ, a copy of XMA on
  OUTA, pulls KS low once it carries a quarter of the level current, so the boost stops without
  the mirror's delay and is off in steady state.
- Units are four 0.3u x 1u devices (two T1 fingers each) in series, four times the area of the
  first cut at the same W/L. The divider is 1u x 62u rhigh and the input pair 4u x 2u.

Results
-------

Schematic, `signoff sim signoff/alkid.toml loops --corner ...` and `... dac --corner ...`:

========  ==========  =========  ===============  =============
corner    PM (deg)    UGF (MHz)  step 2% (ns)     Iu / law
========  ==========  =========  ===============  =============
slow      66.1        1.8        257              0.919
typical   71.4        1.6        268              0.927
fast      75.7        1.6        292              0.927
========  ==========  =========  ===============  =============

The four-device units lower the law ratio from about 0.94 to 0.92 (body effect of the upper
devices), which is still inside 0.9 to 1.1.

The dac bench now has no mismatch on its bias stand-ins and T1 copy, so its samples show the
DAC's own spread. Over 20 samples at typical
(`signoff sim signoff/alkid.toml dac --corner typical --samples 20`):

=================  =============  =========
figure             first cut      now
=================  =============  =========
Iu, code 1         10.7%          6.9%
I8, code 8         4.8%           4.3%
level shift        2.7%           2.1%
=================  =============  =========

The first-cut figures come from the same bench with the first-cut cell in a copy of the tree. The
level shift (XMPX against XMPG, the amplifier's offset, RX against RG) now sets most of the code 8
spread. A 0.7u x 11.2u mirror would halve its share but leaves 51 deg at slow.

In the pdrel deck the level settles 537 ns after release at typical and 381 ns at fast, and 1420
ns at slow, where it follows VGN. In a deck of the bias, VT and DAC blocks alone the level settles
within 0.8 mV 446, 531 and 384 ns after release (typical, slow, fast).

The level loop was later reworked for a faster start (twice the level current on 63 kohm strings,
a 1.8 pF pole), with its margins in doc/notes/settle-after-release.rst.
Its amplifier and mirror were resized later for matching, with a zero in series with XCC
(doc/notes/dac-level-offset.rst).
