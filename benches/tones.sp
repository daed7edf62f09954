ALKID tones: burst to FLAG with 20 and 30 MHz tones at 80 mV rms
.include ../cells/alkid_top.sp
.include macro_fixture.sp
.param vdd=1.2 amp_mv=80
* Two segments in one transient, because the sequencer in d_cosim cannot be reset: 20 MHz
* after the first release, 30 MHz after the second.
.param segment=1300n t0=100n
.param b0={t0+400n} b1={t0+segment+400n}
.csparam t0={t0} segment={segment} b0={b0} b1={b1}
.options method=gear reltol=1e-4

VSUP vdd 0 {vdd}
VPD pdsrc 0 pwl(0 {vdd} {t0} {vdd} {t0+200p} 0
+ {t0+segment-100n} 0 {t0+segment-100n+200p} {vdd} {t0+segment} {vdd} {t0+segment+200p} 0)
VENV20 envelope20 0 pwl(0 0 {b0} 0 {b0+1n} 1 {t0+segment-100n} 1 {t0+segment-99n} 0)
VENV30 envelope30 0 pwl(0 0 {b1} 0 {b1+1n} 1)
BTONEP srcp 0 V = 0.6 + {amp_mv*1e-3/sqrt(2)}*(v(envelope20)*sin({2*pi*20e6}*(time - {b0}))
+ + v(envelope30)*sin({2*pi*30e6}*(time - {b1})))
BTONEN srcn 0 V = 0.6 - {amp_mv*1e-3/sqrt(2)}*(v(envelope20)*sin({2*pi*20e6}*(time - {b0}))
+ + v(envelope30)*sin({2*pi*30e6}*(time - {b1})))

.control
save v(flag)
tran 0.2n 2.6u
let end0 = t0 + segment - 100n
meas tran flag_20 when v(flag)=$&half_supply rise=1 from=$&b0 to=$&end0
meas tran flag_30 when v(flag)=$&half_supply rise=1 from=$&b1
let flag_20mhz_ns = (flag_20 - b0)*1e9
let flag_30mhz_ns = (flag_30 - b1)*1e9
print flag_20mhz_ns flag_30mhz_ns
.endc
.end
