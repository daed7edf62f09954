ALKID wake-up receiver
======================

ALKID watches the idle lane of an optical-link transceiver and raises FLAG when a differential
wake tone of enough RMS power arrives. It squares the tone in current mode, integrates the
squared current less a threshold current over a fixed window of eight clock cycles, and a
StrongARM latch decides the sign of the window's charge. FLAG rises after two consecutive
windows with a positive charge and is held until power-down. Because the squarer is a true
square law, the trip level is an RMS level and does not move with the tone's crest factor.

The macro is built on IHP SG13G2 with sg13_lv devices. Its squarer, integrator and latch form
one drawn core (alkid_core); the other blocks are hand-written schematics, and the sequencer is
synthesisable SystemVerilog taken through the kit's OpenROAD flow.

Block diagram
-------------

::

  INP =|MIM|=+ class-AB followers,        VG -|MIM|- T1 nmos (gate VGN + v) -+
             +- quasi-floating gates,     -+                                  +- mirrors -> INT <- DAC, code x Iu
  INN =|MIM|=+ X across Rin, Z into Rz    +-|MIM|- T2 pmos (gate VGP + v) -+              |  <- zero-signal replicas
     alkid_conveyor (G = 2.5)                 alkid_squarer                               +- Cint 6 pF to VSS, dump to VR
                                                                                          +- HOLD (INT as the window opens)
  VREF -> 0.3 VREF above VGN -> DAC unit gates (alkid_dac)                                +- StrongARM (INT against HOLD)
  beta multiplier -> VBN, VBP, REFOK (alkid_bias)    replica-VT loops -> VGN, VGP (alkid_vtbias)    -> NAND SR -> DEC
  CLK, PD, BIASOK (REFOK, and GATEOK from alkid_conveyor until READY) -> alkid_seq -> SETTLE, RST, SAMPLE, STROBE, READY, FLAG, HIT

A window trips when the mean squared current (k/2) (G v)^2 exceeds code x Iu. The DAC unit is a
square-law replica of T1 with its gate 0.3 VREF above threshold, so the trip
(0.3 VREF / G) sqrt(code Wu / W) does not depend on k.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.14 to 1.32 V
   * - INP, INN
     - input
     - differential tone, AC-coupled inside the macro; drive each leg through 50 ohm at a 0.6 V common mode
   * - VREF
     - input
     - 0.5 V from the host's reference, loaded only while PD is low (benches drive it through 1 kohm)
   * - CLK
     - input
     - 50 MHz clock, gated off at the input while PD is high
   * - PD
     - input
     - power-down when high, asynchronous; it also resets the sequencer
   * - THR[3:0]
     - input
     - static threshold code; code 8 is the code before trim
   * - READY
     - output
     - high once the analog has settled after PD falls or after a power-up with PD low, and
       never before VDD has passed the supply level trip (1.00 to 1.07 V)
   * - FLAG
     - output
     - wake flag, held until PD (a low BIASOK inside the macro also clears it)
   * - HIT
     - output
     - decision of the latest judged window

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply VDD
     - 1.14 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Clock
     - 50 MHz
   * - Wake tone
     - 25 MHz nominal; the latency is held at 20 and 30 MHz too
   * - Tone level
     - wakes at 80 mV rms, stays quiet at 30 mV rms, at code 8

The three corners that every row is held at are typical (tt, 1.2 V, 27 C), slow (ss, 1.14 V,
-40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives).

Operation
---------

While PD is high every bias line is pulled to its rail, VREF is disconnected, the clock is
stopped at the input and the sequencer is held in reset. When PD falls the bias starts at once.
The sequencer synchronises the release with two flip-flops and holds SETTLE high for six more
cycles, which closes the fast-settle switches of the couplings and holds INT at VR. READY then
rises and frames run.

A power-up with PD low starts the conveyor's input couplings from 0 V, where power-down leaves
them near their level. Until READY the sequencer is also held in reset until a detector in the
conveyor finds the follower gates within about 20 mV of their level, and a boost charges them
while SETTLE is high, so READY also means settled after a power-up with PD low. In a 1 us ramp
at the slow corner READY comes 150 ns after the supply reaches 1.14 V (the powerup deck in CI on
a clean clone of commit 5c610c5, with alkid_core extracted and the other blocks schematic).

The bias block compares VDD with VREF, and it also holds BIASOK low until VDD passes the trip
of a bandgap bridge of its own, 1.00 V hot to 1.07 V cold, which falls by 25 to 36 mV once
passed. That check does not use VREF, so a host reference that rises with the supply cannot start
the frames early. With VDD and VREF ramped together over 1 us, READY rose with VDD at 1.14,
1.20 and 1.23 V at slow, typical and fast, and a 30 mV rms tone present throughout gave no hit in
20 frames (the powerup_quiet deck in CI on a clean clone of commit 4d4d1a9). Once READY is up, only PD and the bias block's own
checks reset the sequencer.

A frame is nine clock cycles (180 ns):

::

  cycle       1     2     3     4     5     6     7     8     9     1
  CLK       /‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__
  STROBE    ________________________________________________/‾‾\________
  RST       ___________________________________________________/‾‾\_____
  SAMPLE    ___________________________________________________/‾‾\_____

INT integrates for 160 ns, four periods of a 25 MHz tone. HOLD samples INT as RST opens, and the
latch compares INT with HOLD, so the dump need only be coarse. The sequencer registers HIT on
the edge after the strobe and raises FLAG after two hits in a row. The first window after READY
is nine cycles long and is discarded, so the earliest FLAG comes three frames after READY.

Characteristics
---------------

Every row of the specification and every project row, with its limit and its least, typical and
greatest figure over the corners at which it is held, from `signoff run signoff/alkid.toml` in CI
on a clean clone of commit b33c196. The view column says what was simulated:
"extracted" is the whole chain or macro with alkid_core from its extracted layout and the other
blocks as schematics, "schematic" a block bench on schematics alone, "model" the real-number
model, and "routed netlist" the sequencer after the flow. A row whose typical figure reads none
is held at another corner only.

.. include:: datasheet_rows.rst

Real-number model
-----------------

model/alkid_model.sv is a real-number SystemVerilog model of the macro around the sequencer
rtl/alkid_seq.sv, which it instantiates. The tone v at the pins reaches the gates of T1 and T2 as
G v, and each half squares it on its own side of the gate bias:

::

  i_sq = (kn/2) max(0, G v - dVn)^2 + (kp/2) max(0, -G v - dVp)^2

INT starts each window VINJ from HOLD and integrates, and the latch decides the window at the
strobe against its offset:

::

  C dV/dt = (1 - V/VSAT) i_sq + IRES - code Iu,   V(open) = VINJ
  decision = V(strobe) + noise > VOS

VSAT carries the squarer's loss of headroom as INT rises above VR. The model bench
(scripts/model.py) takes every parameter from block runs at the corner it runs at: G, kn, kp,
dVn and dVp from the squarer's halves driven through the conveyor with INT held at VR; IRES and
Iu from operating points at codes 0 and 8; C from an AC run at INT; VINJ and VOS from the latch's
step staircase in the chain; and VSAT from T1's mean current with INT held 0.25 V above VR. It
then runs the chain at code 0 at 30, 45, 60, 90 and 120 mV rms, reads windows 8 and 9 once the
chain has settled, and compares them with the model's. model.err_pct is the worst of those
errors.

.. include:: datasheet_model.rst

Model records
-------------

`make records` runs the model with the parameters that the model bench found at typical, and
the false-wake record with the window noise that the noise bench found there. Its results are in
doc/model_records.csv, with the parameters in its first lines. The records below were run on the
cells of commit 4c60a4e and were not run again. Since then the conveyor has gained its gate
detector and boost, which run only while SETTLE is high but load the follower gates, so G at
typical fell from 2.545 to 2.537 (conveyor_gain, schematic, in CI on commits 7582221 and
5c610c5).

.. list-table::
   :header-rows: 1

   * - Record
     - Result
   * - Trip against code, 25 MHz
     - 16.14 mV rms at code 1 to 68.05 mV at code 15; 49.32 mV at code 8. At code 0 every window
       passes the latch offset with no tone, so code 0 wakes on noise alone.
   * - Trip against tone frequency, 5 to 100 MHz, code 8
     - 48.6 to 50.0 mV from 19 to 100 MHz over the window's start phase; 45.3 to 54.8 mV at
       5 MHz, where a window holds 0.8 periods. The model's G is flat; the conveyor's own rows
       hold it within 0.5 dB from 10 to 150 MHz, and below 10 MHz the couplings' high-pass is
       not in the model.
   * - Window against level, code 0, 10 to 150 mV rms
     - the curve above; the model bench holds it to the chain at 30 to 120 mV
   * - Latency at 80 mV rms, 20, 25 and 30 MHz
     - 270 to 440 ns over the burst's start within a frame, the same at the three frequencies
   * - False wakes at 30 mV rms, code 8, 10^6 frames
     - no hit and no wake, with 1.92 mV rms of window noise from .noise (an estimate); the noise
       bench's own estimate from the window's distribution is 4.2e-92 per hour

Sequencer
---------

The sequencer is held in reset by PD or a low BIASOK, which inside the macro is the bias
block's reference check and, until READY, the conveyor's gate check. After release it counts two
synchroniser and six settle cycles with SETTLE high, raises READY and runs frames. HIT is
registered on the edge after each strobe from the latch's decision, except for the first window
after READY, and FLAG rises after two hits in a row and holds until reset. Because the model gates the clock
with PD, as the macro does, a PD release while CLK is high lets the first synchroniser count
that edge, so READY can come one cycle early.

Its checks are: a self-checking testbench around the model (benches/seqtb.sv), an Icarus reset
test from unknown states (benches/seqreset.sv), and the kit's stock OpenROAD flow
(scripts/flow.py), whose routed netlist also runs as standard-cell SPICE in the supply deck. The
flow's `make lvs` fails as installed, so LVS of the routed sequencer is not claimed.

Curves
------

The curves come from `make datasheet` (scripts/datasheet.py), which reads the model's records
and the transistor figures of the CI run named above. The model's curves are model figures; the
transistor points are the chain or the whole macro with the extracted core.

.. image:: plots/window_vs_rms.png

Window voltage INT - HOLD at code 0 against the tone's RMS level, model and transistors.

.. image:: plots/trip_vs_code.png

Wake trip against the threshold code at 25 MHz (model), with the transistors' trip at code 8.

.. image:: plots/trip_vs_frequency.png

Wake trip at code 8 against tone frequency (model). Below 25 MHz a window holds fewer whole
periods, so the trip depends on the phase at which the window opens.

.. image:: plots/latency.png

Latency from the start of an 80 mV rms burst to FLAG, against the burst's start within a frame,
at 20, 25 and 30 MHz (model), with the transistors' four start phases at 25 MHz.

.. image:: plots/false_wake.png

False-wake estimate at code 8 from the window's noise found by .noise. ngspice has no periodic
noise analysis and its devices are silent in transient, so this is an estimate.

.. image:: core_layout.png

The drawn core: squarer, integrator and latch.
