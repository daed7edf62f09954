# ALKID

ALKID is an activity-detect wake-up receiver for the idle lane of an optical-link transceiver,
built as a hard macro on IHP SG13G2 with sg13_lv devices (1.14 to 1.32 V, -40 to 85 C). While
the lane sleeps it measures the true RMS power of a differential wake tone in current mode and
raises FLAG after two consecutive windows above the threshold. Every analog block is
hand-written SPICE with the kit's devices and the sequencer is synthesisable SystemVerilog, taken
through the kit's stock OpenROAD flow. The core (squarer, integrator and latch) is drawn by a
KLayout script from the kit's PCells, and every whole-macro deck simulates it from extraction. A
real-number SystemVerilog model, whose parameters come from block runs at each corner, carries
the records too long for ngspice. doc/datasheet.rst is the macro's datasheet.

## Block diagram

```
INP =|MIM|=+ class-AB followers,        VG -|MIM|- T1 nmos (gate VGN + v) -+
           +- quasi-floating gates,     -+                                  +- mirrors -> INT <- DAC, code x Iu
INN =|MIM|=+ X across Rin, Z into Rz    +-|MIM|- T2 pmos (gate VGP + v) -+              |  <- zero-signal replicas
   alkid_conveyor (G = 2.5)                 alkid_squarer                               +- Cint 6 pF to VSS, dump to VR
                                                                                        +- HOLD (INT as the window opens)
VREF -> 0.3 VREF above VGN -> DAC unit gates (alkid_dac)                                +- StrongARM (INT against HOLD)
beta multiplier -> VBN, VBP, REFOK (alkid_bias)    replica-VT loops -> VGN, VGP (alkid_vtbias)    -> NAND SR -> DEC
CLK, PD, BIASOK (REFOK, and GATEOK from alkid_conveyor until READY) -> rtl/alkid_seq.sv -> SETTLE, RST, SAMPLE, STROBE, READY, FLAG, HIT
```

A window trips when the mean of the squared current, (k/2) G^2 v^2, exceeds code x Iu. The DAC
unit is T1's own finger in a square-law replica, so the trip, (0.3 VREF / G) sqrt(code Wu/W),
does not depend on k. A frame is nine cycles of the 50 MHz clock: eight integrate, the latch
fires on the edge that closes the eighth, and INT is dumped half a cycle later.

## Results

Figures from `signoff run signoff/alkid.toml` in `.ci/run` on a clean clone of commit b33c196
(empty HOME, ../shared beside it). The run exited 0 after 3,416 s with SIGNOFF OPEN for alkid and
SIGNOFF PASS for core. Every whole-macro and chain deck simulates alkid_core from its extracted
layout and the other blocks from their schematics; the block rows are schematic; model_window
compares the real-number model with the extracted chain; the flow rows are the routed sequencer
and are timed at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, so they stand
in the typical column. Typical is tt, 1.2 V, 27 C; slow is ss, 1.14 V, -40 C with wcs passives;
fast is ff, 1.32 V, 85 C with bcs passives. The table follows doc/datasheet.rst, which adds each
row's meaning and the curves.

| row | limit | typical | slow | fast | status |
|---|---|---|---|---|---|
| wake_80mv | ≥ 1 1/0 | 1 | 1 | 1 | met |
| quiet_30mv | ≤ 0 hits | 0 | 0 | 0 | met |
| ready_after_release | ≤ 300 ns | 190.4 | 410.3 | 190.3 | pending |
| burst_to_flag | ≤ 600 ns | 440.4 | 435.4 | 440.3 | met |
| model_window | ≤ 10 % | 2.441 | 6.462 | 5.993 | met |
| bias_startup_release | ≤ 150 ns | 88.33 | 147.7 | 107.6 | met |
| bias_startup_ramp | ≤ 300 ns | 22.9 | 24.97 | 15.63 | met |
| vt_loop_n_stability | ≥ 60 deg | 77.84 | 83.35 | 70.94 | met |
| vt_loop_p_stability | ≥ 60 deg | 73.86 | 75.07 | 73.29 | met |
| dac_level_loop_stability | ≥ 60 deg | 72.69 | 67.16 | 77.37 | met |
| function_typical | ≤ 0 errors | 0 |  |  | met |
| crest_triangle | ≥ -20 and ≤ 20 % | 0.627 |  |  | met |
| crest_square | ≥ -20 and ≤ 20 % | 0.957 |  |  | met |
| trip_mismatch | ≥ -1.5 and ≤ 1.5 dB | -1.687 to 0.9272 (20 samples) |  |  | pending |
| active_current | ≤ 400 uA | 387.7 |  |  | met |
| powerdown_current | ≤ 1 uA |  |  | 0.7965 | met |
| seq_bench | ≤ 0 failures | 0 |  |  | met |
| seq_reset | ≤ 0 outputs | 0 |  |  | met |
| flow_setup_slow | ≥ 0 ns | 4.898 |  |  | met |
| flow_hold_slow | ≥ 0 ns | 0.3001 |  |  | met |
| flow_setup_fast | ≥ 0 ns | 5.541 |  |  | met |
| flow_hold_fast | ≥ 0 ns | 0.1267 |  |  | met |
| flow_routed | ≤ 0 violations | 0 |  |  | met |
| burst_to_flag_20mhz | ≤ 600 ns | 350.4 | 390.4 | 350.3 | met (stretch) |
| burst_to_flag_30mhz | ≤ 600 ns | 350.4 | 390.4 | 350.3 | met (stretch) |
| trip_after_trim | ≥ -0.5 and ≤ 0.5 dB | -1.034 to 0.403 (20 samples) |  |  | missed (stretch) |
| false_wake_30mv | ≤ 1 per hour | 6.975e-93 | 5.944e-175 | 3.436e-53 | met (stretch) |
| conveyor_gain | ≥ 2.375 and ≤ 2.625 V/V | 2.537 | 2.529 | 2.566 | met |
| conveyor_flatness | ≤ 0.5 dB | 0.1485 | 0.314 | 0.2519 | met |
| conveyor_linearity | ≤ 3 % |  | 1.415 |  | met |
| conveyor_highpass_low | ≥ 1 MHz | 1.425 | 1.196 | 1.726 | met |
| conveyor_highpass_high | ≤ 2 MHz | 1.44 | 1.206 | 1.748 | met |
| conveyor_saturation | ≥ 0 V |  | 0.02257 |  | met |
| vgn_threshold | ≥ -2 and ≤ 2 mV | -1.087 | 1.121 | 0.2752 | met |
| vgp_threshold | ≥ -2 and ≤ 2 mV | -0.6163 | 0.6366 | 0.3231 | met |
| squarer_positive_half | ≥ 1 uA | 3.948 | 5.056 | 3.114 | met |
| squarer_negative_half | ≥ 1 uA | 3.733 | 5.193 | 2.834 | met |
| squarer_highpass_n | ≥ 1 and ≤ 2 MHz | 1.396 | 1.126 | 1.704 | met |
| squarer_highpass_p | ≥ 1 and ≤ 2 MHz | 1.478 | 1.116 | 1.827 | met |
| dac_square_law | ≥ 0.9 and ≤ 1.1 ratio | 0.9276 | 0.9188 | 0.9279 | met |
| settle_margin | ≥ 0 ns | 46.38 | -179.8 | 75.93 | pending |
| crest_repeat | ≥ -1 and ≤ 1 % | 0.314 |  |  | met |
| trip_window_agree | ≤ 0.5 % | 0.0681 to 0.1897 (20 samples) |  |  | met |
| cosim_ready_cycles | ≥ 8 and ≤ 8 cycles | 8 | 8 | 8 | met |
| cosim_frame_min | ≥ 179.9 and ≤ 180.1 ns | 180 | 180 | 180 | met |
| cosim_frame_max | ≥ 179.9 and ≤ 180.1 ns | 180 | 180 | 180 | met |
| threshold_wake_margin | ≥ 1 dB | 4.226 | 4.164 | 4.608 | met |
| threshold_quiet_margin | ≥ 1 dB | 4.293 | 4.356 | 3.911 | met |
| threshold_window_agree | ≤ 0.5 % | 0.0135 | 0.2136 | 0.0004 | met |
| noise_window_agree | ≤ 0.5 % | 0.0019 | 0.0225 | 0.001 | met |
| window_headroom | ≥ 0 mV |  | 63.68 |  | met |
| burst_after_powerup | ≤ 600 ns | 448 | 448 | 448 | met |
| quiet_after_powerup | ≤ 0 hits | 0 | 0 | 0 | met |
| model_residual | ≤ 2 % | 0.581 |  |  | met |

The rows missed are ready_after_release and settle_margin at slow, which count the first
judged window's settling after release (R7) and stand on signoff/pending with their figures and
seven recorded attempts (doc/notes/window-settling.rst), and trip_mismatch, where one of the 20
draws read -1.69 dB in that run. The DAC's level amplifier has since been resized for matching
(doc/notes/dac-level-offset.rst), and the new row dac_level_mismatch holds the level's spread. In
the CI run on commit 38337e9, the trip bench's 20 samples read -0.953 to +0.720 dB (read from
the bench's own logs while that run went on); the table does not yet hold that run's figures.
Because a binding row is still pending,
`signoff run --release` was not tried. The four planted faults were caught: FLAG after one hit by
seq_bench (113 failures), the VT loop's filter capacitor on its loop node by vt_loop_n_stability
(-0.02 deg), the replica's output copy drawn as a diode by model_residual (28.3%), and the missing
via on HOLD by core.toml's LVS. At code 8 the settled trip is 49.18, 49.54 and 47.07 mV rms at
typical, slow and fast (threshold bench), and the model puts it at 49.32 mV at typical (records
on the cells of commit 4c60a4e).

![INT, HOLD, READY, HIT and FLAG in the wake deck at typical](doc/wake_typical.png)

The plot is the wake deck at typical with alkid_core from its extracted layout and the other
blocks schematic, drawn by scripts/demo.py in `make demo` in the CI run named under Results, and
copied to doc/wake_typical.png.

## Departures from the plan

- The DAC unit is two 0.15u x 1u devices in series, T1's own finger, because a single 0.15u x 2u
  device sits about 19 mV lower in threshold and gave 25% more current than its square law.
- The conveyor is a folded class-AB stage with a transimpedance output and a servo on VG's
  mean (doc/notes/conveyor-plan.rst). Two thirds of its followers' reference come from a bias
  unit and a third of Rin is rsil, so that G holds at the crossings of supply, temperature and
  passives (doc/notes/conveyor-crossings.rst). It draws 172 uA at typical against the plan's
  150 uA.
- alkid_bias draws 76.4 uA at typical against the plan's 40 uA. The release within 150 ns at
  slow and at 1.14 V with fast devices took 22.5 uA more
  (doc/notes/bias-release.rst, bias-release-low-supply.rst), and the supply level detector
  takes 13.9 uA (doc/notes/powerup-supply.rst).
- The squarer takes VGN and VGP through a 5 kohm and 9.6 pF filter at the outputs of
  alkid_vtbias, outside its loops, because the squarer's bias resistors carry the gate
  couplings' tone current. The DAC takes the loop node itself. While SETTLE is high, copies of
  the loops' followers charge the filters, and each loop has a start boost that switches itself
  off near its final value (doc/notes/settle-after-release.rst).
- The macro closes the integrator's dump and HOLD's sampler in power-down on its own, so INT,
  HOLD and VR have a DC path before the sequencer runs (doc/notes/defined-start.rst).
- BIASOK also needs VDD above 2.1 VREF and VREF above 0.36 to 0.42 V, and VDD above the trip of
  a bandgap bridge in alkid_bias that does not use VREF (1.00 V hot to 1.07 V cold, the startup
  deck in CI; the VREF figures from a scratch sweep of alkid_bias, schematic). So no frame
  runs before the supply is up, even when the host's reference rises with it
  (doc/notes/powerup-supply.rst).
- The sequencer discards the first window after READY and never shows it on HIT.
- VR has a 20 pF reservoir and twelve more bias units while SETTLE is high, so that a 10 ns dump
  leaves under a quarter of the window on INT and VR is up within the settle time. Six diode
  copies take the extra units' current while SETTLE is high, so VR comes up to its running level
  and not above it (doc/notes/window-settling.rst).
- VR's running source is eight bias units (40 uA) into a diode of W/L 16, not two units, because
  at code 0 and 120 mV rms the diode must also sink 13 uA of squared current at slow; with two
  units VR rose into the range where neither sampler switch conducts at 1.14 V
  (doc/notes/vr-sink.rst). The supply grows by about 34 uA at typical (eight units of 5.6 uA against two).
- Until READY the sequencer's BIASOK also waits for the conveyor's follower gates, which a
  power-up with PD low starts from 0 V, and a boost of about four replica currents charges them
  while SETTLE is high (doc/notes/powerup-gates.rst). The plan released the sequencer on the
  bias block's check alone.
- The sequencer's supply is switched off in power-down by a PMOS header in alkid_top, and every
  driver it feeds is forced by PD. Its 16 flip-flops alone leak 0.32 uA at fast, so with the
  routed netlist counted the power-down row read 1.30 uA before the switch.

## Running it

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make demo` | the main job: builds the sequencer, the core's layout and the venv, runs the wake deck at typical (the macro wakes on an 80 mV rms tone; alkid_core from its extracted layout, the other blocks schematic) and writes build/demo/wake_typical.png with INT, HOLD, READY, HIT and FLAG |
| `make test` | what CI runs before sign-off: builds the sequencer for d_cosim and runs the pytest tests of the measurement scripts |

Other targets, outside CI:

| command | what it does |
|---|---|
| `make flow` | the sequencer through the kit's OpenROAD flow; writes the routed netlist that the supply deck runs |
| `make records` | the model's long records (window against level, trip against code and frequency, latency, a false-wake record of 10^6 frames) into doc/model_records.csv, with parameters from the model and noise benches at typical |
| `make datasheet` | doc/datasheet_rows.rst, doc/datasheet_model.rst and the plots in doc/plots/ from the records and the last whole `signoff run signoff/alkid.toml` |
| `make crossings` | the block benches, wake and quiet at the crossings of the ranges |

`.ci/run` first runs `make demo` on the clean checkout and fails when it fails, then builds
everything, runs `make test`, then `signoff run` on every configuration in signoff/ (each
signoff/*.toml that is not *.limits.toml), and prints signoff/pending.

The project needs these tools of the machine image: `signoff` (the sign-off command; only its
last line SIGNOFF PASS means signed off, and SIGNOFF OPEN means that everything that failed is
on signoff/pending), ngspice 45 with the d_cosim code model and Icarus Verilog's ivlng library,
Icarus Verilog, OpenROAD-flow-scripts in $FLOW_HOME with OpenROAD, OpenSTA and Yosys, KLayout,
and the IHP SG13G2 kit under $PDK_ROOT. The Python packages (pytest, numpy and
matplotlib) are pinned in requirements.txt and installed into build/venv. The bench scripts
that signoff runs use Python's standard library only.

## Files

| folder | contents |
|---|---|
| cells/ | one subcircuit a file; alkid_core.sp holds the squarer, integrator and latch |
| rtl/ | alkid_seq.sv, the frame sequencer |
| model/ | alkid_model.sv, the real-number model around the sequencer, and the testbenches that the model bench and the records run |
| flow/ | the sequencer's SDC and the track and routing settings of its flow |
| benches/ | ngspice decks, named as the figures of signoff/alkid.limits.toml, their fixtures, and the sequencer's SystemVerilog testbench and reset test |
| scripts/ | the measurement code of the benches (Python), the demo, and the crossings runs |
| scripts/layout/ | the core's layout script and the picture of it |
| signoff/ | alkid.toml, the locked limits it includes, core.toml for the drawn core, and pending |
| tests/ | pytest tests, and tests/faults with the planted faults |
| doc/ | the datasheet with its generated tables and plots, the model's records, the design review table and notes on the design failures met |

## Sign-off

signoff/alkid.toml is a configuration of kind models. It lists the leaf cells, each of its
benches and the project's own block rows, and includes the locked limits. The whole-macro decks
include cells/alkid_top.sp and run the sequencer through d_cosim with Icarus, whose outputs pass
through bridges with 100 ps edges into the macro's own kit-cell drivers. The trip, trim,
threshold, headroom and noise benches drive the signal chain without the sequencer, from
benches/chain_fixture.sp. Trip and trim, which run at typical, read windows 4 to 7; threshold,
headroom and noise, which run at slow too, read from the sixth window, where the chain has
settled at every corner. The supply deck runs the routed sequencer on the kit's standard-cell
SPICE in place of d_cosim (benches/sequencer_cells.sp in place of sequencer_cosim.sp), so both current rows count it.
The powerup deck ramps VDD and VREF from zero in 1 us with PD held low, the start that a power-up
gives, and times FLAG from an 80 mV rms burst that starts 112 ns after READY
(burst_after_powerup). The powerup_quiet deck starts the same way with VREF ramping with VDD and
CLK, PD and THR on kit buffers from the same supply, and counts hits of a 30 mV rms tone present
throughout (quiet_after_powerup).

The model bench (scripts/model.py) takes the model's parameters from block runs at each corner
(benches/chain_fixture.sp with one open window and INT held, and the latch's staircase in the chain), runs the model in Icarus and
compares its windows with the chain's at code 0 from 30 to 120 mV rms. The sequencer's
testbench and reset test run in Icarus (scripts/logic.py), and the flow bench (scripts/flow.py)
runs the kit's stock OpenROAD flow on rtl/alkid_seq.sv with the slow and fast Liberty and a 5%
derate; all three are command benches with no corner. The flow's `make lvs` fails as installed,
so LVS of the routed sequencer is not claimed. The planted faults are a VT loop's filter
capacitor on its loop node, the replica's output copy of the squarer drawn as a second diode
(which moves the model's residual), a missing via on HOLD in the core's layout (core.toml), and
FLAG raised after one hit in the sequencer.

signoff/core.toml is a configuration of kind analog for the drawn core alone. `make layout`
runs scripts/layout/alkid_core.py in KLayout and writes build/layout/alkid_core.gds, which signoff
checks with the kit's DRC and with LVS against cells/alkid_core.sp, extracts for capacitance,
and judges with one row on the core's window voltage. `make plots` redraws doc/core_layout.png
from it. No GDS is committed. `make crossings` runs the block benches at the crossings of the
ranges, outside CI (doc/notes/crossings.rst).

![alkid_core as drawn](doc/core_layout.png)

CI's wall time was 3,416 s on 8 cores for `.ci/run` on a clean clone of commit b33c196, of which
the models configuration's rows took 2,858 s and its faults 400 s. That is over the 45 minutes
that CI may take, and well over the 30 aimed at. The runs of the rows add up to about 22,400 s
of CPU, so on 8 cores they cannot take less than about 2,800 s, and the trip and trim benches'
20 samples take 12,100 s of that. The history of CI's time is in doc/notes/run-time.rst.
