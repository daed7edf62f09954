Run time of the chain and macro decks
=====================================

CI on a clean clone of commit 4b9854c took 4,142 s, over its 45 minutes. Of its 30,900 s of
CPU the trim and trip benches took 12,600 and 9,500 s over their 20 samples and the
whole-macro decks about 7,900 s. We profiled single runs with `rusage all` to see where the
time goes. The figures below are from scratch runs at typical on the nominal models, with the
extracted alkid_core of that commit.

Where the time goes
-------------------

- Nine tenths of a transient is the loading of the device models. The chain holds about 600
  PSP transistors, and one Newton iteration took about 4 ms. The extracted core's 578
  parasitic capacitors cost nothing measurable.
- In the chain (trip and trim), 0.9 us took 1,028 time points and 37 s, with the 0.5 ns step
  limit setting most of them.
- In the macro decks, the 50 MHz clock sets the step. The wake deck took 13,387 time points
  for 1.5 us, and six tenths of them lie within 0.5 ns after a clock edge, where the kit's
  logic cells and the bridges switch. A smoother clock source or slower clock edges did not
  change that (5,108 to 5,624 points for 600 ns).

What we changed
---------------

- The whole-macro decks run at reltol 1e-3 (ngspice's default) in place of 1e-4. The wake
  deck's first 600 ns took 3,024 time points and 45 s against 5,108 and 68 s. At typical FLAG
  rose at the same time (770.35 ns), quiet_30mv still gave no hit, crest_triangle,
  crest_square and crest_repeat read +0.57%, +0.26% and 0.022% (against +0.58%, +0.20% and
  0.027%), and active_current 308.84 uA (against 308.9 uA). pdrel keeps 1e-4, because its
  settling bands are fractions of a millivolt on nodes near 0.4 V.
- The trip and trim chains ran at reltol 1e-3 with a 1 ns largest step. Window 6 at 40 mV
  (-13.5 mV) moved by 5 uV with the step and by 14 uV with the tolerance, under 0.002 dB in
  the trip. Two mismatch samples of the trip bench gave +0.447 and -0.961 dB. The
  first agrees with the CI run on commit 4b9854c (+0.450 dB) within 0.003 dB. The second
  read -0.855 dB there, but that run drew its offset staircase from -6 mV after one rest
  frame, turned across 1.67 mV and fell back on the wide search, whose resolution is 1.5 mV.
  With three rest frames the staircase steps by 1 mV from the start and turns between -3.1
  and -2.1 mV. They are back at 1e-4 since mismatch sample 13 stopped on a too small time step
  after SETTLE fell (doc/notes/dac-level-offset.rst), and a sample takes about a quarter longer.
- The latch-offset staircase keeps the 0.5 ns step. In the CI run on commit 047390a mismatch
  sample 2 stopped with a too small time step 2.5 ns after the strobe of the frame where its
  latch turned (window 2.35 mV), in the trip and the trim bench alike. The same staircase ran
  through with 0.5 ns and reltol 1e-3, and failed the same way with 1 ns and reltol 1e-4, so
  the step, not the tolerance, was the cause.
- The VT loops' replicas are one instance with m = 50 and one with m = 24 in place of 74
  lines. The kit scales each device's threshold mismatch with m, so the sample statistics
  stay those of separate devices. The chain ran a tenth faster, and vtbias_dc and loops gave
  the same figures (-1.083 mV and 77.84 deg at typical).

The DAC's unit stacks stay separate instances, because the kit does not scale its width
mismatch with m and bit 3 carries the trip at code 8.

After R7 to R12
---------------

The first clean-clone CI run of that work, on commit 408ab2e, took 2,908 s, over its 45
minutes. From the run folders' file times, the trim and trip benches took about 7,600 and 5,700
s of CPU, pdrel 2,200 s (it now runs a second segment with no tone) and all benches about 21,300
s on 8 cores. Three changes brought the run on commit 3a01ce9 to 2,114 s:

- Trip and trim, which run at typical alone, read windows 4 to 7 (1.56 us runs) in place of 6
  to 9 (1.92 us); the threshold bench, which runs at slow too, keeps 6 to 9
  (doc/notes/window-settling.rst gives the pairs' agreement at each).
- The offset staircase rests one frame in place of three: with VR's new fast start it stepped by
  0.79 to 1.06 mV from its first frame at typical and slow (scratch runs of the nominal chain on
  the cells of commit 408ab2e, extracted core).
- The 32 um dump and sampler switches and VR's diode copies are drawn as 8 um and 6 um fingers:
  the extraction makes one device of each finger, and 2 um and 1 um fingers had put 50 more PSP
  devices (a core of 239 against 189) into every chain and macro run.

In a scratch run at typical on the same cells, a 2 ns largest step in the window runs saved a
quarter of their time but moved the windows by
0.15 to 0.22 mV (1%), so the runs keep 1 ns.

The model, the sequencer's checks and the routed sequencer in the supply deck took CI on a clean
clone of commit 7582221 to 2,881 s, over the 45 minutes that CI may take. Against the 2,145 s of
commit 99ff1a1 the run added the model bench at three corners (972 s of runs in all), its
fault's rerun of the model bench at typical (most of the faults' 434 s, which run after the
rows), the supply deck with 68 standard cells (537 s against 182 s) and `make flow` before the
tests (about 90 s). Not yet done: building the flow while `make demo` runs, reading the model
chain's windows 4 to 7 once they are shown settled at slow, and a cheaper path for the model's
fault.

CI on a clean clone of commit 5c610c5, which adds the powerup deck at three corners, took 3,513
s, of which the rows took 2,859 s and the faults 437 s. From the run folders' file times the rows'
runs add up to about 22,400 s of CPU, so on 8 cores they need at least 2,800 s. The trip and trim
benches take 12,100 s of that, pdrel 2,400 s, and the powerup deck about 400 s. The wake deck at
typical took 104.7 s on the cells of commit 4caf90c and 105.1 s on those of 5c610c5, run side by
side, so the conveyor's new devices cost no time of their own. We have no per-run times of the
2,881 s run to compare the rest with.

CI on a clean clone of commit b33c196, which adds the powerup_quiet deck at three corners and the
startup deck's 25 us triangle, took 3,416 s, of which the rows took 2,858 s and the faults 400 s.
The run on commit 4d4d1a9 took 4,345 s, but a helper's ngspice runs shared the machine with it.
