DAC level mirror out of headroom at the low supply
==================================================

At ff_hot_low (ff, 1.14 V, 85 C, bcs passives) the dac bench read a level of 0.127 V in place of
0.15 V, a unit current of 0.69 of the law and no crossover in the opened level loop. The law
ratio was also just under 0.9 at ss_cold_bcs and tt_bcs (0.892 and 0.891).

Cause
-----

An operating point of the cell at ff_hot_low showed DA, the gate of the mirror XMPD, XMPX and
XMPG, at 32 mV. The mirror devices were 0.7u x 5.6u, so at the level current of about 2.4 uA
they needed a source-gate voltage near 1.07 V. With 42 mV across each source resistor that left
nothing for XMA, which sat deep in triode with its gate (OUTA) pulled up to 0.51 V. The loop had
run out of gain, and X stayed 23 mV under VD.

The same squeeze was present at every corner. DA sat at 0.16 V at typical and near 0.06 V at
ss_cold_bcs and tt_bcs, where the bcs strings ask for more current. XMA was at the edge of
triode there, and X fell 1 to 2 mV short of VD, which took the law ratio under 0.9.

Fix
---

The mirror devices are 1.5u x 2.8u, about four times the W/L on the same gate area. DA now sits
between 0.36 V (ss_cold_bcs) and 0.59 V (fast), and XMA stays saturated at every corner. The
strings, the level current it returns into VGN and the supply current are unchanged.

The shorter mirror moves the DA pole up, which keeps the loop's margin. A 2u x 4u mirror held the
level as well but gave 59.6 deg at slow, because its larger gate area lowered that pole. A 1.4u x
2.8u mirror gave 67.6 deg at slow, but the loops bench's operating point after the loop is opened
failed at ss_cold_bcs. ngspice fell back to a transient operating point with VGN at 0.65 V and
VGP at the rail, so no crossover was found. The 1.5u x 2.8u mirror converges there, as did 1.4u x
3u and 1.2u x 2.4u. Note that this operating point is fragile and can fail after small changes to
the cell.

Results
-------

Schematic, `signoff sim signoff/alkid.toml dac --corner C -j 1` at the locked corners and
`signoff sim build/crossings/crossings.toml dac --corner C -j 1` at the crossings:

===========  ========  ===============  ============  =========  ==========
corner       Iu / law  shift error (%)  Iu (nA)       I15 (uA)   IDD8 (uA)
===========  ========  ===============  ============  =========  ==========
typical      0.928     +0.14            233.4         3.50       10.79
slow         0.919     +0.20            297.2         4.46       8.53
fast         0.928     -0.55            181.2         2.73       14.43
ss_cold_bcs  0.906     -0.47            292.9         4.39       11.68
ff_hot_low   0.928     -0.71            181.2         2.72       14.41
tt_wcs       0.935     +0.54            235.3         3.53       9.42
tt_bcs       0.918     -0.42            230.7         3.46       13.06
===========  ========  ===============  ============  =========  ==========

Schematic, `signoff sim ... loops --corner C -j 1` with the same two configurations:

===========  ============  =========  ==============  ==========  ==========
corner       PM DAC (deg)  UGF (MHz)  step 2% (ns)    PM n (deg)  PM p (deg)
===========  ============  =========  ==============  ==========  ==========
typical      72.7          2.75       172             77.8        73.9
slow         67.2          2.94       165             83.3        75.1
fast         77.3          2.63       181             70.9        73.3
ss_cold_bcs  70.9          3.53       134             84.3        73.6
ff_hot_low   78.5          2.46       193             68.0        72.9
tt_wcs       71.5          2.51       188             78.0        74.5
tt_bcs       74.7          2.97       164             77.4        73.1
===========  ============  =========  ==============  ==========  ==========

The VT loop still sees the same DAC load on VGN. `signoff sim signoff/alkid.toml vtbias_dc
--corner C -j 1` reads vgn_err_mv of -1.09, +1.12 and +0.28 mV at typical, slow and fast.

Over 20 samples at typical (`signoff sim signoff/alkid.toml dac --corner typical --samples 20 -j
1`) the level shift has a sigma of 2.08%, Iu 6.6% and I8 4.4%, close to the 2.1%, 6.9% and 4.3%
recorded for the longer mirror in doc/notes/dac-level-loop-margin.rst.

In power-down the cell draws 57.56 nA at fast in the dac bench, against 57.39 nA with the longer
mirror, and 14.43 uA at code 8 against 14.38 uA. `signoff sim signoff/alkid.toml pdrel --corner
fast -j 1` reads the DAC level settled 263 ns after release and a settle_margin_ns of +63.5 ns.
