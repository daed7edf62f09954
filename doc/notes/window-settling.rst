Windows not settled by the first judged window
==============================================

R7 of the review of commit 452b960: whole macro, extracted core, slow, 60 mV rms at 25 MHz from
release, code 8. The judged windows read 33.2, 29.0, 27.3, 26.3 and 25.7 mV against 24.4 mV
settled, and HOLD rose from 0.382 to 0.442 V over 1.6 us. The pdrel deck now reads INT less HOLD
just before each of the first twelve strobes after READY, with one tone above the trip (60 mV rms)
and with none, each from the same defined start in a run of its own (scripts/segments.py), and
the ready figure counts the first window from which every judged window is within 2% (or
0.5 mV) of the settled one.

Cause
-----

Scratch runs of the whole macro and of the chain (extracted core, other blocks schematic), made
from the decks that `signoff sim signoff/alkid.toml pdrel --corner C` writes with more nodes
saved, on the working tree between commits 452b960 and 408ab2e, showed five separate causes.

- The dump and HOLD sampler switches. Near VR, about 0.43 V at slow, the NMOS switches had only
  0.1 to 0.15 V of overdrive (the PMOS halves are off there), so in the 10 ns dump the 8 um
  switches left HOLD short of INT's fall. With VR held at 0.43 V by a source, the window lost 8%
  (25.3 against 27.4 mV), and it moved by -64 mV for each volt of INT's level.
- VR's fast start. Twelve bias units (70 uA) charged VR into the one running diode, which put VR
  at the 70 uA level, about 0.55 V at fast, and VR then relaxed on the 20 pF reservoir with a time
  constant of 300 to 400 ns.
- The squarer's settle switches. When SETTLE falls, each gate coupling keeps the tone's value at
  that instant as an offset, which decays through the gate resistor with the high-pass time
  constant, about 140 ns at slow (squarer_step: 1.13 and 1.12 MHz). In run x1 (slow, with the
  settle switches of attempt 4 below) the offsets were 146 mV on G1 and 158 mV on G2 as SETTLE fell at 310 ns, against
  a 213 mV peak tone at the gates, and 31 and 36 mV at 520 ns, in the first judged window.
  The class-B pair cancels equal offsets on both gates to first order. The first-cut switches
  (0.3 um NMOS, 0.6 um PMOS) had on-resistances of several kohm against the 515 and 675 fF
  couplings at slow, so they left the gates off VGN and VGP when SETTLE fell (the quiet window
  read 4.2% off at the first judged window) and stored unequal fractions of the tone.
- The conveyor's follower couplings store the tone in the same way (their corner returns from
  6 to 1.2 MHz as SETTLE falls), and the tone's amplitude at the squarer's gates in run x1 fell
  from 213 mV at SETTLE to 201 mV over the first judged window and 198.8 mV settled: 1.4% more
  amplitude, 2.7% more window. This part does not change sign with the tone's phase: with the
  tone at 225 in place of 45 degrees to the clock, the first judged window read +7.8% at
  typical (against +3.2%) and +5.8% at slow (against +5.6%).
- VG's servo. After SETTLE its filter returns from 0.25 to 1 us, and VG's mean creeps by about
  12 mV over 2 us at slow, which adds the last 0.3 to 1% that decays over the later windows.

The chain fixture, which starts from a DC point with SETTLE high for 300 ns, shows the same
offsets in its first windows (R8). Its windows also alternate by about 1% from one frame to the
next at every corner, because a frame is 4.5 periods of the 25 MHz tone.

Attempts
--------

Figures are the first judged window against the settled one with the 60 mV rms tone at slow,
from the pdrel deck (extracted core, other blocks schematic) on the working tree between
commits 452b960 and 408ab2e, unless the line says otherwise.

1. Dump and sampler switches 32 um (from 8 um), and six diode copies on VR that take the
   fast-start current while SETTLE is high, with the first-cut settle switches: +15% to +19%
   (with and without the NMOS dummy on HOLD), the quiet window +4.2%; typical +2.8%, fast +1.3%.
2. Attempt 1 with XMS2 3 um: +37%, because G2 then stored the whole tone while G1's 0.3 um
   switch stored a fraction (schematic core; typical +1.3%, fast +0.3%).
3. Attempt 1 with series rppd behind the settle switches (190 and 130 um, then 95 and 65 um),
   to release the gates through a resistor: -50% and -26%, because the gates then missed VGN
   and VGP by 12 to 22 mV as SETTLE fell.
4. Attempt 1 with XMS1 1.2 um and XMS2 3 um: +5.6%, the quiet window +1.5%; typical +3.2%,
   fast +1.2%.
5. XMS1 3 um and XMS2 8 um: +4.2%, but the gates' extra load lowered the settled window by 3.5%.
6. Attempt 4 with half-size dummies on G1 and G2: +7.8%, and the settled window 6% lower.
7. Attempt 4 with VR's source at eight bias units into a diode of W/L 16 (doc/notes/vr-sink.rst),
   made for the model's windows at 120 mV rms: +6.28% at slow, +1.23% at typical and +0.22% at
   fast, the quiet window 0.65 to 1.03% (CI on a clean clone of commit 7582221). Typical and
   fast are within their band at the first judged window.

Fix
---

Attempt 4 is kept, with the 16 um half-size NMOS dummy on HOLD: without it core_window_trip
read 42.30 mV at fast against its 42.4 mV floor. With the wide switches drawn as 8 um fingers
(fewer devices, for run time) it reads 42.66 mV there, 0.6% above the floor. The dump and sampler switches are 32 um, VR has
six diode copies while SETTLE is high, and the settle switches are XMS1 1.2 um and XMS2 3 um.
In CI on a clean clone of commit 3a01ce9 the pdrel deck read +3.37%, +6.85% and +0.49% at the
first judged window at typical, slow and fast with the tone, and 0.36%, 1.09% and 0.97% with
none.

The wide switches cost the whole-macro decks their power-down operating point at slow: gmin and
source stepping failed with a singular matrix inside the conveyor's XRLF, and CI's second run
on commit 4775a24 lost wake, quiet, burst, frame and pdrel at slow. An operating-point run of
the wake deck alone, on the cells of commit 3a01ce9 without the shunt, converged with the switches at 24 um and failed at 28 and 32 um, so the
limit is the solver's and not the circuit's: the macro fixture now puts 1e12 ohm from every node
to ground (rshunt), 1 pA at a volt, and the operating point converges by gmin stepping. The
copies behind VR's switch are their own diode, so their drain has a DC path in power-down.

The chain benches take each pair of consecutive windows as its mean, so the alternation drops
out, and print window_agree_pct, the later pair against the earlier one. In scratch chain runs on the
cells of commit 408ab2e (extracted core, other blocks schematic), the chain at 60 mV rms read
pairs 1.6%, 0.34% and 0.14% above the settled pair from windows 4, 6
and 8 at slow, and 0.17% and 0.04% from windows 4 and 6 at typical (40 mV: 0.27% and 0.03% at
slow, 0.09% and 0.02% at typical). Threshold and noise, which run at every corner, read windows
6 to 9; trip and trim, which run at typical alone, windows 4 to 7.

What stays open
---------------

At slow the first judged window is outside its band, so ready_after_release, which counts the
window's settling, and settle_margin are listed in signoff/pending (410.28 ns and -179.83 ns
after attempt 7; typical and fast meet both). The offsets are
set by the tone's phase as SETTLE falls and decay only through the couplings' corners, which
the plan holds between 1 and 2 MHz, while the first judged window opens one frame after READY.
The next step is a release that hands each gate from its switch to its resistor gradually. A
numerical model of one coupling (a scratch script, not kept in the project: a tone through
600 fF into 127 ns of RC, the switch's conductance falling from 2 mS by e every T after
SETTLE) leaves a worst offset of 0.18 of the tone's peak 200 ns after SETTLE with T = 0, 0.06
with T = 10 ns and 0.009 with T = 20 ns. A second, lower resistance for a fixed time after
SETTLE does less, because its own hand-over stores the difference between the two steady
states. The conveyor's followers need the same release.
