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

Review of the first cut
-----------------------

The first cut (commit b19b636) was read as netlists and waveforms, and the wake, burst, pdrel,
crest and function decks were rerun at typical. Each repair keeps a bench figure or a project
row that would have caught it. The last column gives what the bench showed at typical on the
schematic with `signoff sim signoff/alkid.toml BENCH --corner typical` on commit 08756a4; the
corner figures are those of the CI run recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - R1
     - The adc_bridges' unknown band between 0.3 and 0.7 VDD turns a crossing into 0, X, 1 at
       one time stamp, and Icarus counts two posedges: strobes came 160 to 300 ns apart, READY
       80 ns early, and FLAG rose on no dump edge. burst_to_flag read 390 ns at typical.
     - serious
     - Every input bridge has one threshold at VDD/2 (doc/notes/cosim-bridge-threshold.rst).
       Every sequencer-timed figure was rerun.
     - frame deck and the rows cosim_ready_cycles and cosim_frame_min and _max: 8 cycles and
       180.0 ns, where the old thresholds gave 4 cycles. burst_to_flag now reads 480 ns.
   * - R2
     - The conveyor's gate bias charges from two 5 uA units after release and its settle
       switches barely conduct, so VG's swing is within 2% only 554 ns after SETTLE falls,
       while pdrel counted ready at 200.8 ns.
     - serious
     - pdrel keeps READY's rise as ready_ns and measures each node's settling against its
       periodic steady state from a run to 2.7 us, failing on drift over the last period. The
       project row settle_margin holds READY + 200 ns less the slowest node at or above zero.
       The conveyor's start is rebuilt with its new plan (row C3 below).
     - pdrel at typical: READY at 230.4 ns, VG's swing settled at 666 ns, VGN at 480 ns, the
       DAC level at 521 ns, so the margin was -235 ns before the conveyor, VT and DAC repairs.
       After the conveyor was rebuilt the margin was -545 ns at slow; after M5 below, CI on
       commit 4b9854c gives +20.0, +114.8 and +6.9 ns at typical, slow and fast, met.
   * - R3
     - crest ran the sine first from power-up and the other waves after short power-down
       pulses, and a second sine read -14.9% against the first, as the triangle and square did.
     - serious
     - Each segment of burst, tones and crest is its own ngspice run from the same power-down operating point
       (scripts/segments.py), and crest reads the sine first and last
       (doc/notes/cosim-reset.rst).
     - project row crest_repeat: the second sine read -0.255% against the first; triangle
       -0.248% and square +0.309% against the sine.
   * - R4
     - trip and trim read the window that ends 360 ns after SETTLE opens, during the couplings'
       settling, where windows released 5 ns apart read 93% and 110% of final.
     - moderate
     - The chain fixture runs the RTL's frame, the windows are read in frames 4 and 5, and the
       latch offset comes from a current staircase into a floating INT
       (doc/notes/chain-fixture-frame.rst).
     - project row trip_window_agree (trip.window_agree_pct, every sample): 0.37% at typical
       in the nominal run.
   * - R5
     - The DAC's level loop is a feedback amplifier whose stability was not shown, and its
       output starts clamped to VSS and slews 2 pF from 5 uA after release.
     - moderate
     - The locked row dac_level_loop_stability (loops.pm_dac_deg), and VGA against VGN in
       pdrel's list of settling nodes.
     - loops prints pm_dac_deg; pdrel prints settle_dac_level_ns (521 ns at typical before
       the repair). CI on commit e7308d4 (schematic): pm_dac_deg 66.1 to 75.7 deg, met; the DAC
       level settles 922 ns after release at slow (pdrel), so settle_margin stays open.
   * - R6
     - quiet and pdrel reached their operating point through ngspice's transient fallback,
       which can leave latches metastable.
     - moderate
     - Every whole-macro deck starts at the power-down operating point, with the supply at VDD
       and PD high from time zero (wake, quiet, pdrel, supply, frame and each segment of burst,
       tones and crest; function ramps its supply over 1 us). The macro closes the dump and
       HOLD's sampler in power-down, so INT, HOLD and VR have a DC path before the sequencer
       runs, and the decks use ngspice's KLU solver (doc/notes/defined-start.rst).
     - The deck logs: no "Transient op" line. The CI run recorded in the README holds the notes
       of every deck.
   * - F1
     - Found while repairing R4: the chain fixture's dump began during the strobe, and the latch
       offset was found with INT forced through 10 ohm, which hides the kickback on INT.
     - moderate
     - The fixture's frame as rtl/alkid_seq.sv has it, and a bench current staircase in place
       of the forcing.
     - trip prints offset_mv from the staircase; the nominal offset at typical was 11.85 mV
       before F2's repair.
   * - F2
     - With the RTL's 10 ns dump the 1 um HOLD sampler kept 30% of INT's fall, and the latch's
       kickback moved the 2 pF HOLD three times as far as the 6 pF INT.
     - serious
     - Sampler 8 um wide with half-size dummies, HOLD equal to Cint
       (doc/notes/hold-sampler.rst).
     - trip's nominal offset_mv at typical.

Review of the conveyor's new plan
---------------------------------

The first-cut conveyor missed its gain, flatness, linearity and headroom rows at slow, so it was
replanned as a folded class-AB stage with a transimpedance output (doc/notes/conveyor-plan.rst).
One reviewer read only the specification and the new plan, and reported the cases below by hand
calculation. The last column gives `signoff sim signoff/alkid.toml BENCH --corner C` on the
built schematic (branch conveyor, commit abce77b), at slow, typical and fast in that order.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - C1
     - The output devices' Cgd lies across Rz, so the output loop peaks near 156 MHz with a Q
       near 0.49 and the flatness row fails.
     - serious
     - Rz lowered to 21 kohm and Rin to 3.6 kohm, a MIM Cf across Rz and a MIM across Rin
       against the pole that Cf makes.
     - conveyor_flatness: 0.20, 0.13 and 0.23 dB.
   * - C2
     - VG's DC level is set by nothing. The midpoint sits at 0.53 V at slow, a 0.45 V peak
       reaches 0.08 V, and the mismatch of the fold sources moves it by 37 mV.
     - serious
     - A slow servo holds VG's mean at VDD/2 by trimming the fold current, with Rz split
       equally.
     - conveyor_op.vg_dc: 0.551, 0.573 and 0.624 V.
   * - C3
     - The input high-pass (106 ns) restarts when SETTLE falls, and the settle ties pass little
       tone, so VG carries a 0.2 V step that decays to 30 mV only by 430 ns.
     - serious
     - While SETTLE is high, about 20 kohm joins each gate coupling for a 6 MHz corner, so the
       tone is passed rather than stored.
     - conveyor_op.settle_ns (VG's swing within 2%): 320, 320 and 315 ns after release, with
       SETTLE falling at 230 ns; pdrel settle_vg_swing_ns 386, 245 and 282 ns.
   * - C4
     - Body effect and a loop gain short of 40 move G by 3 to 6%, and G's mismatch was not
       shown.
     - moderate
     - Rz and Rin sized on the simulated gain, which includes the followers' loss; loop gain
       17 to 25.
     - conveyor_gain: 2.569, 2.520 and 2.519. Over 20 samples at typical, G from 2.49 to
       2.57, sigma 0.77%.
   * - C5
     - The replicas' sources and sinks sit at 0.10 V out of saturation, and the XREF divider
       absorbs the replicas' current difference (28 mV).
     - moderate
     - A series replica with no XREF, its source at 0.19 V.
     - conveyor_op at slow: the replica source's margin +85 mV, margin_min +40 mV.
   * - C6
     - The fast-settle charge takes about 120 ns, the release order is unstated, and VG pulled
       to VSS in power-down steps the squarer's couplings.
     - moderate
     - GNREF and the NMOS follower gates rest at VDD, the servo filter starts at its target,
       and the squarer holds its own gates through SETTLE; the order is in the plan note.
     - pdrel's VG swing settling above.
   * - C7
     - Fold headroom at the peak leaves 4.6 uA in the cascode.
     - moderate
     - Fold current 37 uA at slow, 1.7 times the 22 uA signal peak.
     - conveyor_linearity at slow: 0.84%.
   * - C8
     - The INN leg is unequal, current flows through Rz between the output gates, a short PMOS
       leaks 3.3 nA/um when off, and the sizes were not stated.
     - minor
     - PMOS that are off in power-down have L of 0.25 um or more; the INN drains sit near the
       rails through switches; every size is in the netlist.
     - conveyor_op.ipd_na: 0.17, 4.2 and 88 nA.

The review found the follower current's tracking of the thermal voltage, the absence of mirrors
in the signal path, the 50 ohm source, the noise and the current sound. The built stage draws
169 uA at typical against the plan's 150 uA, because the output stage's current sets both its
loop gain and its bandwidth, and a fifth less current made VG settle 75 ns later. The fold
cascodes sit 5 to 27 mV inside triode at fast, where the saturation row does not apply.

Review of the merged cells
--------------------------

Once the drawn core, the rebuilt conveyor and the bias work were merged (commit e7308d4), the
trip bench gave no value and quiet_30mv gave 19 hits at fast. The cases below were found by
rerunning the trip, quiet, wake and frame decks and reading their waveforms. The last column
gives the CI run on a clean clone of commit 4b9854c (extracted core, other blocks schematic),
unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - M1
     - The extracted latch decided high with INT 10 to 19 mV below HOLD, where the schematic
       turned near zero. The trip fell about 1.7 dB, quiet_30mv gave 19 hits at fast, and the
       trip bench's staircase could not resolve the turn. The cause was unequal coupling
       between the latch's own nets in the drawing (X1 to TAIL 16.6 fF against X2 to TAIL
       9.4 fF, X1 to OUTB 7.2 fF against X2 to OUTA 3.7 fF).
     - serious
     - The latch is drawn as one half and its mirror image, routed by hand
       (doc/notes/latch-layout-symmetry.rst).
     - A scratch latch bench with INT from an ideal source, on the extracted core (branch
       layout): within 0.4 mV of the schematic at every corner. quiet_30mv in CI: 0 hits at
       every corner. trip's offset_mv in CI: -2.7 to +2.2 mV over 20 samples at typical.
   * - M2
     - At slow, the whole-macro decks reached their operating point only through ngspice's
       transient fallback, because INT and HOLD floated before the sequencer ran (R6).
     - moderate
     - As R6 above (doc/notes/defined-start.rst).
     - No deck log of the run holds a transient fallback.
   * - M3
     - The VT benches loaded VGN with a 2 uA sink for the DAC, where the DAC's level string
       sources its current into VGN. With the right sign, VGN sits 3.9 mV below T1's threshold
       at typical and 3.1 mV at fast.
     - moderate
     - The VT benches load VGN with alkid_dac itself at code 8, whose level current runs
       from 1.6 uA at slow to 3.5 uA at fast. The NMOS loop's reference resistor and replica
       count are set with that current in place (doc/notes/vt-threshold-tracking.rst).
     - vgn_threshold: -1.08, +1.12 and +0.31 mV at typical, slow and fast
       (`signoff sim signoff/alkid.toml vtbias_dc --corner C`, commit 99c5108).
   * - M4
     - The trip bench read windows 4 and 5, which differed by 1.7% at typical while VG's mean
       still crept after SETTLE.
     - moderate
     - Windows 6 and 7 are read, and the latch offset comes from one 1 mV staircase read after
       three frames of rest (doc/notes/chain-fixture-frame.rst).
     - trip_window_agree: at most 0.21% over 20 samples; trip_mismatch -0.85 to +0.60 dB.
   * - M5
     - After release VGN, VGP and the DAC level settled 816 to 976 ns after release at slow,
       against READY + 200 ns (R2).
     - serious
     - The gate-bias filters moved into alkid_vtbias with a precharge while SETTLE is high,
       start boosts on both VT loops and a faster DAC level loop
       (doc/notes/settle-after-release.rst).
     - settle_margin: +20.0, +114.8 and +6.9 ns at typical, slow and fast.
   * - M6
     - loops took each phase margin from ngspice's continuous phase, which may start a whole
       turn up at 1 kHz. Once the DAC stand-in had the right sign it printed 429.9 deg for the
       NMOS loop at typical, a pass that reads nothing, and the planted fault
       vt_pole_cap_shrunk was no longer caught (86.9 deg once wrapped).
     - serious
     - Each margin is wrapped into -180 to 180 deg. The margin is set by the pole and zero
       that XNF's output resistance makes with the 5 kohm and 9.6 pF filter on VGN, so XNC
       is now 0.25 pF, and the planted fault ties the filter capacitor to VGN in place of
       VGNF (doc/notes/vt-loop-margin.rst, which also explains the phase near 180 deg at
       1 kHz).
     - loops: 77.8, 83.3 and 71.0 deg for the NMOS loop at typical, slow and fast; with the
       fault 0, 10.2 and 12.7 deg (`signoff sim signoff/alkid.toml loops --corner C`).
   * - M7
     - At the crossings of supply, temperature and passives, the conveyor's gain was 2.281 at
       ff, 1.14 V and 85 C, the DAC's level loop lost its level there (unit current 0.69 of
       its law, no loop crossover) and the bias released in 166.7 ns. VGN and VGP left their
       2 mV band with tt devices and wcs or bcs passives (-5.25 and +3.59 mV).
     - serious
     - The conveyor's reference takes two thirds from a bias unit and a third of Rin is rsil
       (doc/notes/conveyor-crossings.rst); the DAC's mirror is wider for headroom
       (dac-mirror-headroom.rst); the bias start-up holds its kick longer
       (bias-release-low-supply.rst). The VT loops' targets follow the rppd sheet, which
       needs a new loop target, and stay listed in signoff/pending.
     - Schematic runs of crossings.rst and crossings-bias-vt-dac.rst: G 2.406 to 2.597, dac rows and every loop
       margin met, release at most 147.7 ns, at all seven corners; wake raises FLAG at all
       four crossings (extracted core). vgn_err_mv still +6.36 at ss_cold_bcs and -5.25 at tt_wcs.
   * - M8
     - With a 1 ns largest step, the latch-offset staircase of mismatch sample 2 stopped with
       a too small time step 2.5 ns after the strobe of the frame where its latch turned, so
       trip_mismatch had no value for it (CI on commit 047390a).
     - moderate
     - The staircase keeps a 0.5 ns step; the window runs keep 1 ns
       (doc/notes/run-time.rst).
     - CI on commit 8d638ee (extracted core, other blocks schematic): 20 of 20 samples from -0.82 to +0.83 dB, sample 2 at -0.13 dB.

Review of the corners closed and the core drawn
-----------------------------------------------

The review of commit 452b960 reran CI on a clean clone and read each window of the chain and of
the whole macro with the extracted core (R7 to R12 of the design review's findings). The last
column gives the run named in it; CI on a clean clone of commit 3a01ce9 is the one recorded in
the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - R7
     - Whole macro, extracted core, slow, 60 mV rms from release at code 8: the judged windows
       read 33.2 down to 25.7 mV against 24.4 mV settled and came within 2% only at the ninth
       window; HOLD rose from 0.382 to 0.442 V meanwhile. pdrel did not read the integrator.
     - serious
     - The dump and HOLD sampler switches are 32 um, VR takes its fast-start current into six
       diode copies, and the squarer's settle switches are 1.2 and 3 um
       (doc/notes/window-settling.rst, with six recorded attempts). The window left open
       comes from the tone stored on the squarer's and the conveyor's gate couplings as SETTLE
       falls.
     - pdrel now reads INT less HOLD before each of twelve strobes, with a tone above the trip
       and with none, and ready_after_release and settle_margin count the window's settling.
       CI on a clean clone of commit 3a01ce9: first judged window +3.37%, +6.85% and +0.49% at
       typical, slow and fast with the tone, 0.36%, 1.09% and 0.97% with none;
       ready_after_release 370.26, 390.28 and 190.31 ns, so it and settle_margin stay on
       signoff/pending at typical and slow. window_headroom (new, slow): 60.28 mV (17.28 mV
       on commit 408ab2e, whose 2 um fingers left HOLD 48 mV higher after the dump of a
       230 mV window).
   * - R8
     - The chain fixture's windows 6 and 7 at slow read 17.3 and 20.1 mV against 23.6 mV
       settled, so the trip bench at slow gave 16.4% window agreement and a trip from unsettled
       windows.
     - moderate
     - In scratch chain runs on the cells of commit 408ab2e (extracted core), the chain's pair
       of windows 6 and 7 is within 0.4% of the settled pair at slow, and the pair of windows 4
       and 5 within 0.2% at typical. Threshold and noise,
       which run at every corner, read windows 6 to 9, and trip and trim, which run at typical,
       windows 4 to 7, each consecutive pair as its mean because the windows alternate by
       about 1% with the tone's phase; each prints window_agree_pct.
     - CI on 3a01ce9: threshold_window_agree at most 0.165% and noise_window_agree at most
       0.072% (both new, every corner), trip_window_agree at most 0.31% over 20 samples at
       typical.
   * - R9
     - No figure gave the macro's threshold at each corner.
     - moderate
     - The threshold bench (scripts/trip.py --nominal) prints the settled nominal trip at
       code 8 with its margins to 80 and 30 mV rms.
     - threshold_wake_margin and threshold_quiet_margin (new, at least 1 dB), CI on 3a01ce9:
       trip 49.13, 49.95 and 47.00 mV at typical, slow and fast; 4.24, 4.09 and 4.62 dB below
       80 mV, 4.28, 4.43 and 3.90 dB above 30 mV.
   * - R10
     - The plan gave the latch's hold stage as a NOR SR; the cell has two inverters into a
       NAND SR.
     - minor
     - The plan now gives the cell as drawn, so plan_latch_sr left signoff/pending.
     - signoff/pending.
   * - R11
     - The core's layout script has its own channel router.
     - minor
     - The script stays as it is; a block drawn later routes its nets by short explicit track
       lists.
     - Nothing to run.
   * - R12
     - On a fresh clone with an empty HOME, `make demo` stopped after 19 s: it built the
       sequencer and the venv, not the core's layout that every macro deck needs.
     - serious
     - `make demo` builds the layout, and .ci/run runs it first, on the clean checkout, and
       fails when it fails. The wake deck writes its own waveforms, so the demo runs one deck.
     - .ci/run's first step; in CI on 3a01ce9 it raised FLAG at typical and drew the plot.


Review of the switched sequencer supply and the VR source
---------------------------------------------------------

Two changes of commit 4c60a4e reach the plan: the sequencer's supply is switched off in
power-down by a PMOS header in alkid_top, and VR's running source is eight bias units into a
diode of W/L 16. They were read by a reviewer who had no part in them, with hand calculations
and runs of the digital part of alkid_top (header, decap, forced drivers and the routed
sequencer with fixed loads in place of the analog blocks) at each corner. Cases that showed no
fault: the header's on-resistance (173 ohm, 212 ohm at a 0.24 V drop at slow) and off-current
(10.5 nA at fast), SQ_VDD's droop at clock edges (1.082 V at slow, with 9.1 ns of setup slack),
PD toggling while running, a supply ramp with PD low, power-down at fast with the clock running
(106 nA in the digital part, no node at mid-rail, no crowbar path), VR's level (0.401, 0.360 and
0.336 V at slow, typical and fast, rising by 21 mV under 13 uA more at slow) and INT's headroom.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - S1
     - After a long power-down SQ_VDD sits at 51 mV at slow and needs about 2 ns after PD falls
       to come up, so SETTLE was low and the dump and sampler open from 0.87 to 2.5 ns after
       PD fell (1.5 ns at typical, 1.0 ns at fast). No row moved, because the bias had not
       started.
     - minor
     - Every driver is forced by PD or a low BIASOK, which is the sequencer's own reset, so
       the drivers hold the reset state until BIASOK rises at least 88 ns after release.
     - Commit 7582221; the whole-macro decks and the supply deck in CI.
   * - S2
     - No bench in CI runs the switched supply at slow: the supply deck, the only one with the
       routed sequencer, runs at typical and fast, and the co-simulated decks' bridges do not
       load SQ_VDD.
     - minor
     - No new bench. The review's run at slow (READY 160 ns after BIASOK, FLAG after two hits,
       SQ_VDD 1.136 V on average and 1.082 V at its lowest) stands for it, and the flow times
       the sequencer at the kit's slow Liberty of 1.08 V.
     - The review's runs, outside CI.
   * - S3
     - At fast VR sits at 0.336 V, below the 0.35 V from which the DAC bench sweeps INT. At
       the end of a code-8 window INT is at 0.277 V, where the DAC sinks 0.8% less than at
       0.35 V (1.8% at code 15 and 0.22 V).
     - minor
     - None: near the trip INT stays near VR, so the trip does not move. The budget table of
       the plan no longer adds up to its lines (bias 62.5 uA, conveyor 172 uA, the VR source
       45 uA); the active-current row holds the total.
     - threshold and supply in CI.

Power-up with PD low
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - P1
     - After a supply ramp with PD low the couplings start at 0 V; FLAG came 808 ns after the
       burst at slow (4caf90c, extracted).
     - serious
     - A gate detector holds READY; a boost charges GNREF (doc/notes/powerup-gates.rst).
     - burst_after_powerup at every corner.
   * - P2
     - With VREF ramping with VDD the supply check passed at any supply. READY rose at 0.96 V
       and a 30 mV rms tone gave a hit at fast (3d56a76, extracted).
     - serious
     - A bandgap bridge checks VDD without VREF (doc/notes/powerup-supply.rst).
     - quiet_after_powerup at every corner.

Mismatch of the DAC level
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - M1
     - The level amplifier's 2 um2 loads set a level sigma of 2.6%. trip_mismatch read -1.69
       dB at one sample (b33c196).
     - minor
     - Larger loads, a weak-inversion pair and a compensation zero (doc/notes/dac-level-offset.rst).
     - dac_level_mismatch over 20 samples.
