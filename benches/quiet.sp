ALKID quiet: 30 mV rms at 25 MHz gives no hit in 20 frames
.include ../cells/alkid_top.sp
.include macro_fixture.sp
.include host_pins.sp
.include sequencer_cosim.sp
.param vdd=1.2 amp_mv=30 freq=25meg t_release=100n

* DEFINED START
* PD is high from the start, so the run begins at the power-down operating point.
VSUP vdd 0 {vdd}
VPD pdsrc 0 pwl(0 {vdd} {t_release} {vdd} {t_release+200p} 0)

* TONE
* Present before release with its peaks on the rising clock edges, so SETTLE opens at a peak
* and stores the largest offset on the couplings.
BTONEP srcp 0 V = 0.6 + {amp_mv*1e-3/sqrt(2)}*sin({2*pi*freq}*(time - clk_delay) + {pi/2})
BTONEN srcn 0 V = 0.6 - {amp_mv*1e-3/sqrt(2)}*sin({2*pi*freq}*(time - clk_delay) + {pi/2})

.control
save v(hit) v(ready) v(flag)
tran 0.5n 4.3u
meas tran ready_at when v(ready)=$&half_supply rise=1
* HIT shows frame n from 20 ns after its strobe; frame 1 is the discarded one.
let hits = 0
let missing = 0
let frame = 2
while frame le 21
  let sample_at = ready_at + 180n*frame + 110n
  let level = -1
  meas tran level find v(hit) at=$&sample_at
  if level gt half_supply
    let hits = hits + 1
  end
  if level lt 0
    let missing = missing + 1
  end
  let frame = frame + 1
end
if missing = 0
  print hits
end
meas tran flag_end find v(flag) at=4.3u
.endc
.end
