ALKID crest: window voltage of 60 mV rms triangle and square waves against a sine, DAC code 0
.include ../cells/alkid_top.sp
.include macro_fixture.sp
.param vdd=1.2 freq=25meg thr_code=0
* Three segments in one transient, because the sequencer in d_cosim cannot be reset: the sine,
* the triangle and the square wave, each after its own release.
.param segment=1000n t0=100n
.csparam t0={t0} segment={segment}
.param sine_peak={60e-3*sqrt(2)} triangle_peak={60e-3*sqrt(3)} square_peak=62.11e-3
.options method=gear reltol=1e-4

VSUP vdd 0 {vdd}
VPD pdsrc 0 pwl(0 {vdd} {t0} {vdd} {t0+200p} 0
+ {t0+segment-100n} 0 {t0+segment-100n+200p} {vdd} {t0+segment} {vdd} {t0+segment+200p} 0
+ {t0+2*segment-100n} 0 {t0+2*segment-100n+200p} {vdd} {t0+2*segment} {vdd} {t0+2*segment+200p} 0)
VSHAPE shape 0 pwl(0 0 {t0+segment-50n} 0 {t0+segment-49n} 1 {t0+2*segment-50n} 1 {t0+2*segment-49n} 2)

* WAVES
* The square wave is a sine clipped at 1/6.37 of its peak, which gives straight 2 ns edges;
* its peak of 62.11 mV makes the rms 60 mV.
BWAVE wave 0 V = (v(shape) < 0.5) ? sine_peak*sin({2*pi*freq}*time)
+ : (v(shape) < 1.5) ? triangle_peak*(2/pi)*asin(sin({2*pi*freq}*time))
+ : square_peak*max(-1, min(1, 6.366*sin({2*pi*freq}*time)))
BTONEP srcp 0 V = 0.6 + 0.5*v(wave)
BTONEN srcn 0 V = 0.6 - 0.5*v(wave)

.control
save v(wave) v(xdut.int) v(xdut.xcore.hold) v(ready)
tran 0.2n 3.0u
* Each wave is read in the third frame after its READY, just before the strobe.
let index = 0
foreach name sine triangle square
  let start = t0 + index*segment
  let stop = start + segment - 100n
  meas tran ready_$name when v(ready)=$&half_supply rise=1 from=$&start to=$&stop
  let read_at = ready_$name + 540n - 0.2n
  meas tran int_$name find v(xdut.int) at=$&read_at
  meas tran hold_$name find v(xdut.xcore.hold) at=$&read_at
  let index = index + 1
end
let from_sine = t0 + 400n
let to_sine = t0 + 800n
let from_square = t0 + 2*segment + 400n
let to_square = t0 + 2*segment + 800n
meas tran rms_sine rms v(wave) from=$&from_sine to=$&to_sine
meas tran rms_square rms v(wave) from=$&from_square to=$&to_square
let sine_window_mv = (int_sine - hold_sine)*1e3
let triangle_pct = 100*((int_triangle - hold_triangle)/(int_sine - hold_sine) - 1)
let square_pct = 100*((int_square - hold_square)/(int_sine - hold_sine) - 1)
let sine_rms_mv = rms_sine*1e3
let square_rms_mv = rms_square*1e3
print sine_window_mv triangle_pct square_pct sine_rms_mv square_rms_mv
.endc
.end
