ALKID crest: window voltage of one 60 mV rms wave at DAC code 0, wave set by the segments runner
.include ../cells/alkid_top.sp
.include macro_fixture.sp
.include host_pins.sp
.include sequencer_cosim.sp
* shape 0 is the sine, 1 the triangle and 2 the square wave; tone_delay moves the wave against
* the clock, so a repeated sine shows that the window read does not depend on the start.
.param vdd=1.2 freq=25meg thr_code=0 shape=0 tone_delay=0 t_release=100n t_stop=1.05u
.param sine_peak={60e-3*sqrt(2)} triangle_peak={60e-3*sqrt(3)} square_peak=62.11e-3
.csparam t_stop={t_stop}

* DEFINED START
* PD is high from the start, so the run begins at the power-down operating point.
VSUP vdd 0 {vdd}
VPD pdsrc 0 pwl(0 {vdd} {t_release} {vdd} {t_release+200p} 0)

* WAVES
* The square wave is a sine clipped at 1/6.37 of its peak, which gives straight 2 ns edges;
* its peak of 62.11 mV makes the rms 60 mV.
BWAVE wave 0 V = (shape < 0.5) ? sine_peak*sin({2*pi*freq}*(time - tone_delay))
+ : (shape < 1.5) ? triangle_peak*(2/pi)*asin(sin({2*pi*freq}*(time - tone_delay)))
+ : square_peak*max(-1, min(1, 6.366*sin({2*pi*freq}*(time - tone_delay))))
BTONEP srcp 0 V = 0.6 + 0.5*v(wave)
BTONEN srcn 0 V = 0.6 - 0.5*v(wave)

.control
save v(wave) v(xdut.int) v(xdut.xcore.hold) v(ready)
tran 0.5n $&t_stop
* Read in the third frame after READY, just before its strobe.
meas tran ready_at when v(ready)=$&half_supply rise=1
let read_at = ready_at + 540n - 0.2n
meas tran int_at find v(xdut.int) at=$&read_at
meas tran hold_at find v(xdut.xcore.hold) at=$&read_at
let window_mv = (int_at - hold_at)*1e3
let rms_from = ready_at
let rms_to = ready_at + 400n
meas tran rms_wave rms v(wave) from=$&rms_from to=$&rms_to
let rms_mv = rms_wave*1e3
print window_mv rms_mv
.endc
.end
