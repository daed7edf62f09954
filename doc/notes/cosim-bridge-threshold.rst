Double clock edges in the co-simulated sequencer
================================================

In the first cut's wake deck at typical (schematic), FLAG rose at 710 ns, on no dump edge, and
READY came up 200.8 ns after release, where the RTL's count gives 230 ns. The sequencer alone
in d_cosim with pulse inputs gave strobes 240, 300 and 160 ns apart instead of 180 ns.

Cause
-----

Every adc_bridge had in_low at 0.3 VDD and in_high at 0.7 VDD. A clock edge that has an
ngspice time point inside that band reaches Icarus as 0, X and then 1 at one time stamp, and
both 0 to X and X to 1 are posedges, so the sequencer's counters skipped cycles at random.

Fix
---

Every input bridge of the macro fixture has one threshold, in_low = in_high = VDD/2. The frame
deck (benches/frame.sp) counts CLK cycles from release to READY and measures the strobe period
over three frames, and the project rows cosim_ready_cycles and cosim_frame_min and _max hold them
to the RTL's 8 cycles and 180 ns. With the old thresholds the same deck read 4 cycles. With one
threshold it reads 8 cycles and 180.0 ns at typical, and burst_to_flag reads 480 ns where the
first cut had reported 390 ns.
