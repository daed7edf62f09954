ALKID wake: 80 mV rms at 25 MHz raises FLAG
.include ../cells/alkid_top.sp
.include macro_fixture.sp
.include host_pins.sp
.include sequencer_cosim.sp
.param vdd=1.2 amp_mv=80 freq=25meg t_release=100n
.csparam t_release={t_release}

* DEFINED START
* PD is high from the start, so the run begins at the power-down operating point.
VSUP vdd 0 {vdd}
VPD pdsrc 0 pwl(0 {vdd} {t_release} {vdd} {t_release+200p} 0)

* TONE
* Present from the start at 45 degrees to the clock, so SETTLE opens away from a zero crossing.
BTONEP srcp 0 V = 0.6 + {amp_mv*1e-3/sqrt(2)}*sin({2*pi*freq}*time + {pi/4})
BTONEN srcn 0 V = 0.6 - {amp_mv*1e-3/sqrt(2)}*sin({2*pi*freq}*time + {pi/4})

.control
save v(flag) v(ready) v(hit) v(xdut.int) v(xdut.xcore.hold)
tran 0.5n 1.5u
* The waveforms for the demo's plot (scripts/demo.py).
set wr_singlescale
wrdata wake_waves.txt v(xdut.int) v(xdut.xcore.hold) v(hit) v(flag) v(ready)
meas tran flag_end find v(flag) at=1.49u
meas tran flag_at when v(flag)=$&half_supply rise=1
let flag_high = flag_end gt half_supply
echo "flag = $&flag_high"
let flag_ns = (flag_at - t_release)*1e9
print flag_ns
.endc
.end
