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
beta multiplier -> VBN, VBP, BIASOK (alkid_bias)   replica-VT loops -> VGN, VGP (alkid_vtbias)    -> NAND SR -> DEC
CLK, PD, BIASOK -> rtl/alkid_seq.sv -> SETTLE, RST, SAMPLE, STROBE, READY, FLAG, HIT
```

A window trips when the mean of the squared current, (k/2) G^2 v^2, exceeds code x Iu. The DAC
unit is T1's own finger in a square-law replica, so the trip, (0.3 VREF / G) sqrt(code Wu/W),
does not depend on k. A frame is nine cycles of the 50 MHz clock: eight integrate, the latch
fires on the edge that closes the eighth, and INT is dumped half a cycle later.

## Results

Figures from `signoff run signoff/alkid.toml` in `.ci/run` on a clean clone of commit 3a01ce9
(2026-12-25, empty HOME). The run on commit 99ff1a1, after the review's mends, gave the same
value for every row and took 2,145 s. Every whole-macro deck simulates alkid_core from its extracted layout
and the other blocks from their schematics. Typical is tt, 1.2 V, 27 C; slow is ss, 1.14 V,
-40 C with wcs passives; fast is ff, 1.32 V, 85 C with bcs passives. The run took 2,114 s and
exited 0 with SIGNOFF OPEN for alkid and SIGNOFF PASS for core. Every failing row is on
signoff/pending: ready_after_release and settle_margin at typical and slow, which now count the
integrator's window settling (doc/notes/window-settling.rst), and the rows of the model, the
sequencer's bench and reset test and its flow. The planted faults vt_filter_cap_on_loop_node
and latch_hold_via_missing were caught. No deck needed ngspice's transient fallback for its
operating point.

| row | limit | typical | slow | fast | status |
|---|---|---|---|---|---|
| wake_80mv (FLAG on 80 mV rms, 25 MHz) | 1 | 1 | 1 | 1 | met |
| quiet_30mv (hits in 20 frames, 30 mV rms) | at most 0 | 0 | 0 | 0 | met |
| ready_after_release (counting the first judged window's settling) | at most 300 ns | 370.26 ns | 390.28 ns | 190.31 ns | missed at typical and slow, pending |
| first judged window against the settled one, 60 mV rms (within 2% or 0.5 mV) | | +3.37% | +6.85% | +0.49% | |
| burst_to_flag (worst of four start phases) | at most 600 ns | 440 ns | 415 ns | 440 ns | met |
| bias_startup_release | at most 150 ns | 88.3 ns | 147.7 ns | 107.6 ns | met |
| bias_startup_ramp | at most 300 ns | 22.9 ns | 25.0 ns | 15.6 ns | met |
| vt_loop_n_stability, vt_loop_p_stability | at least 60 deg | 77.8, 73.9 | 83.3, 75.1 | 70.9, 73.3 | met |
| dac_level_loop_stability | at least 60 deg | 72.7 | 67.2 | 77.3 | met |
| function_typical (failed steps) | at most 0 | 0 | | | met |
| crest_triangle, crest_square | within 20% | +0.62%, +0.92% | | | met |
| trip_mismatch (20 samples) | within 1.5 dB | -0.80 to +0.92 dB | | | met |
| active_current (sequencer not counted) | at most 400 uA | 313.3 uA | | | met |
| powerdown_current (sequencer not counted) | at most 1 uA | | | 0.733 uA | met |
| threshold: settled nominal trip at code 8 (project row, R9) | 1 dB from 80 and 30 mV | 49.13 mV | 49.95 mV | 47.00 mV | met |
| margins of that trip below 80 mV and above 30 mV | at least 1 dB | 4.24, 4.28 dB | 4.09, 4.43 dB | 4.62, 3.90 dB | met |
| model_window, seq_bench, seq_reset, flow rows | | | | | not built yet |
| false_wake_30mv (stretch, an estimate from .noise) | at most 1 per hour | 5.7e-93 | 2.1e-176 | 6.3e-53 | met |
| burst_to_flag_20mhz and _30mhz (stretch) | at most 600 ns | 350 ns | 370 ns | 350 ns | met |
| trip_after_trim (stretch, 20 samples) | within 0.5 dB | -0.35 to +0.26 dB | | | met |

The trip's 20 samples have an RMS of 0.51 dB, above the 0.45 dB aimed at, with 0.58 dB of room
to the row at the worst sample.

The project's own rows hold the blocks' budgets, and each is met at every corner it is set at:
the conveyor's gain (2.537 to 2.576), flatness (at most 0.36 dB), linearity (1.41% at slow),
headroom (+22.6 mV at slow) and high-pass corners, VGN within 1.13 mV and VGP within 0.64 mV of
their thresholds, the squarer's halves and high-pass corners (1.12 to 1.83 MHz), the DAC's
square law (0.919 to 0.928), the co-simulated frame, crest_repeat (0.34%), the window
agreement of the chain benches (trip at most 0.31%, threshold 0.165%, noise 0.072%),
window_headroom (60.28 mV at slow) and, in core.toml, core_window_trip (46.05, 54.21 and
42.66 mV against 42.4 to 63.6 mV). At the crossings of supply, temperature and passives, outside
CI, VGN and VGP leave their band (doc/notes/crossings-bias-vt-dac.rst), which stays on
signoff/pending.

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
- alkid_bias draws 62.5 uA at typical against the plan's 40 uA. The release within 150 ns at
  slow and at 1.14 V with fast devices took the extra current
  (doc/notes/bias-release.rst, bias-release-low-supply.rst).
- The squarer takes VGN and VGP through a 5 kohm and 9.6 pF filter at the outputs of
  alkid_vtbias, outside its loops, because the squarer's bias resistors carry the gate
  couplings' tone current. The DAC takes the loop node itself. While SETTLE is high, copies of
  the loops' followers charge the filters, and each loop has a start boost that switches itself
  off near its final value (doc/notes/settle-after-release.rst).
- The macro closes the integrator's dump and HOLD's sampler in power-down on its own, so INT,
  HOLD and VR have a DC path before the sequencer runs (doc/notes/defined-start.rst).
- BIASOK also needs VDD above about 1.05 V and VREF above about 0.4 V, so no frame runs before
  the host's reference is valid.
- The sequencer discards the first window after READY and never shows it on HIT.
- VR has a 20 pF reservoir and twelve more bias units while SETTLE is high, so that a 10 ns dump
  leaves under a quarter of the window on INT and VR is up within the settle time. Six diode
  copies take the extra units' current while SETTLE is high, so VR comes up to its running level
  and not above it (doc/notes/window-settling.rst).
- VR's running source is eight bias units (40 uA) into a diode of W/L 16, not two units, because
  at code 0 and 120 mV rms the diode must also sink 13 uA of squared current at slow; with two
  units VR rose into the range where neither sampler switch conducts at 1.14 V
  (doc/notes/vr-sink.rst). The supply grows by 30 uA.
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
SPICE in place of d_cosim (benches/macro_cells_fixture.sp), so both current rows count it.

The model bench (scripts/model.py) takes the model's parameters from block runs at each corner
(benches/model_fixture.sp and the latch's staircase in the chain), runs the model in Icarus and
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

CI's wall time was 2,114 s on 8 cores for `.ci/run` on a clean clone of commit 3a01ce9, of which
`make demo` took about 100 s (96 s when run alone here) and the models configuration's rows 1,943 s, against the 30
minutes aimed at. The first clean-clone run of this work, on commit 408ab2e, took 2,908 s: the
trip and trim benches then read windows 6 to 9 and rested three frames before the offset
staircase, and the wide integrator switches were drawn as 2 um fingers, 50 more devices in every
chain and macro run (doc/notes/run-time.rst).
