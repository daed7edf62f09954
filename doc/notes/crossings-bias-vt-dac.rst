Bias, VT and DAC benches at the crossings
=========================================

We ran the startup, loops, vtbias_dc and dac benches at the four crossings of
doc/notes/crossings.rst with `python3 scripts/crossings.py --bench startup --bench loops --bench
vtbias_dc --bench dac -j 1`. The runs are outside CI and the figures are schematic. startup and
dac hold only alkid_bias or alkid_dac, and loops and vtbias_dc were run on the VT cell of this
change. The ff_hot_low loops run stops at its DAC measure, so its VT margins were read from the
log of `signoff sim build/crossings/crossings.toml loops --corner ff_hot_low -j 1`.

Results
-------

=====================  ===========  ===========  ======  ======  ===========
figure                 ss_cold_bcs  ff_hot_low   tt_wcs  tt_bcs  row
=====================  ===========  ===========  ======  ======  ===========
startup.release_ns     102.2        166.7        66.9    145.7   at most 150
startup.ramp_ns        28.3         22.8         21.8    24.8    at most 300
vtbias_dc.vgn_err_mv   +6.36        -2.99        -5.25   +3.59   -2 to 2
vtbias_dc.vgp_err_mv   +7.46        -1.73        -4.84   +4.18   -2 to 2
loops.pm_n_deg         84.3         69.4         78.0    77.5    at least 60
loops.pm_p_deg         73.6         73.0         74.5    73.1    at least 60
loops.pm_dac_deg       92.9         none         68.6    100.6   at least 60
dac.iu_law_ratio       0.892        0.689        0.932   0.891   0.9 to 1.1
=====================  ===========  ===========  ======  ======  ===========

Misses
------

- VGN and VGP leave their 2 mV band wherever the passives do not move with the transistors.
  The bias unit and the VT loops' resistor terms both scale with the rppd sheet, and T1's
  threshold current does not, so the wcs and bcs sheets move the replicas' target by several
  mV of gate voltage. A target that does not follow rppd would be needed, which is a new
  architecture for the loops rather than a resize.
- At ff_hot_low the DAC's level loop did not hold its level. The level sat at 0.127 V in
  place of 0.15 V, the opened loop had no crossover, and the unit current fell to 0.69 of the
  law. dac.iu_law_ratio was also just under 0.9 at ss_cold_bcs and tt_bcs (0.892 and 0.891).
- The bias settled 166.7 ns after release at ff_hot_low, against 150 ns.

Later changes
-------------

The DAC and bias misses were mended (doc/notes/dac-mirror-headroom.rst and
doc/notes/bias-release-low-supply.rst). With those cells, from `signoff sim
build/crossings/crossings.toml BENCH --corner C -j 1`:

=====================  ===========  ===========  ======  ======  ===========
figure                 ss_cold_bcs  ff_hot_low   tt_wcs  tt_bcs  row
=====================  ===========  ===========  ======  ======  ===========
startup.release_ns     101.1        145.9        98.7    118.9   at most 150
startup.ramp_ns        27.2         22.6         21.2    24.4    at most 300
loops.pm_dac_deg       73.2         80.7         76.4    76.8    at least 60
dac.iu_law_ratio       0.908        0.932        0.929   0.920   0.9 to 1.1
vtbias_dc.vgn_err_mv   +6.36        -3.52        -5.25   +3.56   -2 to 2
vtbias_dc.vgp_err_mv   +7.46        -1.73        -4.84   +4.18   -2 to 2
=====================  ===========  ===========  ======  ======  ===========

VGN at ff_hot_low moved from -2.99 to -3.52 mV, because the DAC now returns its full level
current into VGN there. The VGN and VGP misses above remain. The loops and dac rows were run
again with the level amplifier of doc/notes/dac-level-offset.rst.
