VR sink under the largest dump
==============================

The first run of the model bench at slow (`signoff sim`, working tree before commit 4c60a4e,
extracted core) put the model's window 38% above the chain's at
120 mV rms and code 0, while the other amplitudes agreed within 10%. The chain itself had not
settled: its windows 6 to 9 read 236, 232, 226 and 224 mV.

Cause
-----

At code 0 no threshold current is taken from INT, so every window's charge goes to VR in the
dump. At 120 mV rms the squarer's mean current is 13 uA at slow, and the VR diode, fed by two
bias units (10 uA) at W/L 4, had to sink it as well. VR rose from 0.43 V to 0.59 V over nine
frames. At 1.14 V and -40 C neither sampler switch conducts near 0.6 V (the NMOS gate sees
0.55 V above a source near 0.6 V, the PMOS about its threshold), so HOLD no longer followed INT
down in the dump and stayed up to 70 mV above it. Every later window read that much low. At
typical VR rose by 0.1 V to 0.48 V, where the switches still conduct, and HOLD followed INT
within 2.5 mV.

These figures come from the chain at code 0 (cells of commit 99ff1a1, extracted core, and a
second run with the schematic core), read 0.5 ns after each window opened.

Fix
---

The VR source is now eight bias units (40 uA) into a diode of W/L 16, so VR's rest level keeps
the same current density and its incremental resistance falls by four. The fast start keeps its
twelve units into six copies, at the same density. With the schematic core at slow and 120 mV
rms, VR settles at 0.495 V, HOLD follows INT within 9 mV, and the windows read 309, 308, 308
and 308 mV from the fourth on (they read 268, 254, 243 and 239 mV before). At 60 mV the
settled window moved by 0.7%. The supply grows by about 34 uA at typical (eight units of 5.6 uA against two). In CI on a clean clone of commit 7582221 the model bench's chain (extracted
core) read windows 8 and 9 within 0.08% of windows 6 and 7 at every amplitude and corner, and
the model met its row at slow (doc/notes/model-first-cut.rst).
