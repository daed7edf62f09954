Design review
=============

Before design work the plan was read against the specification and the locked limits, by hand
calculation only, to find cases that break it. Each finding below is a failing case that the review showed, the change
made for it, and the bench or run that covers it. The last column says what that bench showed in
the sign-off run recorded in the README (CI on commit e32ab4d, schematic). Cases 4.1 and 4.2 came from a second reading of the
plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - DR1
     - A translinear conveyor with a stacked NMOS and PMOS diode per branch needs about 1.2 V of
       thresholds at ss, 1.14 V, -40 C, so its sources leave saturation and G falls.
     - serious
     - Class-AB followers with quasi-floating gates, each gate on its own MIM with a one-VGS
       replica bias, and a folded Z output.
     - conveyor_op at slow (smallest VDS - VDSAT of any branch); wake_80mv and quiet_30mv at
       slow. Open: the smallest margin is -34 mV at slow, wake_80mv fails at slow, quiet_30mv holds at every corner. Listed in signoff/pending.
   * - DR2
     - At G = 3, 120 mV rms needs 0.51 V peak at VG, which a class-AB output cannot swing at
       1.14 V, and clipping removes 16% of the mean square.
     - serious
     - G = 2.5 within 5%, VG linear within 3% to 0.45 V peak at slow.
     - conveyor_gain at each corner (g, lin_pct). Open: G is 2.44 to 2.66 over the corners and the gain error at 0.45 V peak is 13.9% at slow. Listed.
   * - DR3
     - At -40 C beta and Cint rise, so 120 mV rms at code 0 swings INT by up to 1.1 V, and an
       NMOS-input latch needs its inputs above 0.7 V.
     - serious
     - INT charges upward from VR (0.35 to 0.4 V) into a PMOS-input StrongARM, the threshold
       current is 2 uA at code 8, and T1 and T2 have L of 1 um.
     - The model bench (not built yet) prints the largest INT swing; crest at typical runs at
       code 0. The model is not built. crest at typical gave -15.3% (triangle) and -15.1% (square).
   * - DR4
     - A DAC unit of T1's size has 52 mV of overdrive, draws about twice its square-law current
       and drifts, so code 8 trips near 83 mV at fast.
     - serious
     - Unit overdrive 0.3 VREF (0.15 V), Wu/W = 1/12 from T1's finger geometry (one 0.15 um
       finger at twice T1's length), and a zero-signal replica.
     - dac bench at each corner (iu_law_ratio); wake_80mv at fast. The unit reads 0.918 to 0.945 of its square law; wake_80mv holds at fast.
   * - DR5
     - Dumping 6 pF to 1 mV in half a cycle needs about 300 ohm, and the VR source for that costs
       about 230 uA.
     - serious
     - HOLD samples INT as the window opens and the latch compares INT with HOLD, so a 10 ns
       dump and a diode VR source on a reservoir MIM are enough.
     - function (HIT low two frames after the tone falls from 80 to 30 mV); active_current.
       function met at typical with HIT low two frames after the tone fell; 249.0 uA at typical.
   * - DR6
     - At code 8 the model row passes through the trip, where the window voltage is near zero,
       so a 1% gain error is an 11% window error.
     - serious
     - The model row runs at code 0, with parameters from block benches at the same corner.
     - model_window (the model is not built yet and is listed in signoff/pending).
   * - DR7
     - A supply that ramps with PD low leaves the sequencer in a random state, so FLAG can come
       up set.
     - serious
     - The sequencer's asynchronous reset is PD or a low BIASOK.
     - function, from a 1 us supply ramp with PD low. function met at typical: READY and FLAG stayed low until BIASOK.
   * - DR8
     - The sequencer in d_cosim draws nothing, so the supply figures miss its current.
     - moderate
     - The supply bench says that it leaves the sequencer out until the routed netlist runs on
       the kit's standard-cell SPICE.
     - supply prints that note. The note is printed; 249.0 uA without the sequencer.
   * - DR9
     - The bias start-up was budgeted at typical, and at slow it takes 160 to 180 ns.
     - moderate
     - 150 ns at slow (125 ns at typical), and the settle count is set at slow.
     - startup at every corner (release_ns). Open: 144.8 ns at typical, 271.6 ns at slow. Listed.
   * - DR10
     - G spread from 2.5 to 3.5 alone moves the trip by 1.6 dB.
     - moderate
     - G within 5%, and a corner line of 1.2 dB in all.
     - conveyor_gain at every corner; wake_80mv and quiet_30mv at every corner. Open: G reaches 2.66 at slow, and wake_80mv fails at slow. Listed.
   * - DR11
     - Bisecting the trip for 20 samples and searching codes for trim is about 1,300
       transients.
     - moderate
     - The trip comes from window voltages at two amplitudes solved for the square law, plus
       the latch offset from six bisection steps over 16 mV, in one ngspice run a sample.
     - trip; CI wall time in the README. 16 transients a sample and 1,486 s for the whole of CI.
       trip_mismatch gave -1.24 to +1.53 dB over 20 samples, missed by 0.03 dB at one sample
       (doc/notes/trip-mismatch.rst). Listed.
   * - DR12
     - The first diagram drew the PMOS gate as VGP - v, so both devices would conduct on the
       same half.
     - minor
     - The PMOS gate is VGP + v.
     - squarer_step (i_pos_ua and i_neg_ua both positive). Both halves add current at every corner: 3.4 to 5.5 uA and 3.5 to 5.7 uA.
   * - 4.1
     - A 30 mV tone present at PD release: SETTLE opens at a peak and stores up to 106 mV at VG,
       so the first windows look like a 36 to 45 mV tone and two hits can latch FLAG.
     - serious
     - The sequencer discards the first window after READY and never shows it on HIT, and every
       gate coupling's high-pass corner is held between 1 and 2 MHz with rppd, whose spread over
       the corners is small (doc/notes/squarer-highpass-spread.rst).
     - quiet runs with the tone present before release and its peaks on the rising clock edges;
       project rows squarer_highpass_n and _p (squarer_step) and conveyor_highpass_low and _high
       (conveyor_gain) hold the corners. quiet_30mv gave 0 hits at all three corners; the
       corners are 1.12 to 1.84 MHz in the squarer and 1.16 to 1.72 MHz in the conveyor (signoff
       sim, schematic), where the first cut's rhigh had let them reach 0.79 MHz at slow.
   * - 4.2
     - After a supply ramp with PD low, BIASOK rises before VREF is valid, frames run with the
       trip halved, and a 30 mV tone latches FLAG.
     - serious
     - BIASOK also needs VDD above about 1.05 V and VREF above about 0.4 V.
     - function brings VREF up 0.6 us after the ramp with a 30 mV tone present and requires
       READY only once VREF is valid and FLAG low throughout. function met at typical; startup shows BIASOK low with VREF at 0.25 V at every corner.
