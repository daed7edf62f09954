ALKID burst: start of an 80 mV rms burst to FLAG, four start phases within a frame
.include ../cells/alkid_top.sp
.include macro_fixture.sp
.param vdd=1.2 amp_mv=80 freq=25meg
* Four segments, each a release, a burst and a power-down. Releases lie on the same clock phase,
* so the bursts at 400, 445, 490 and 535 ns after release cover a 180 ns frame. The sequencer
* runs in d_cosim, which cannot be reset, so all segments share one transient.
.param segment=1300n t0=100n
.param b0={t0+400n} b1={t0+segment+445n} b2={t0+2*segment+490n} b3={t0+3*segment+535n}
.csparam t0={t0} segment={segment} b0={b0} b1={b1} b2={b2} b3={b3}
.options method=gear reltol=1e-4

VSUP vdd 0 {vdd}
VPD pdsrc 0 pwl(0 {vdd} {t0} {vdd} {t0+200p} 0
+ {t0+segment-100n} 0 {t0+segment-100n+200p} {vdd} {t0+segment} {vdd} {t0+segment+200p} 0
+ {t0+2*segment-100n} 0 {t0+2*segment-100n+200p} {vdd} {t0+2*segment} {vdd} {t0+2*segment+200p} 0
+ {t0+3*segment-100n} 0 {t0+3*segment-100n+200p} {vdd} {t0+3*segment} {vdd} {t0+3*segment+200p} 0)

* BURSTS
* Each burst starts from zero phase and stops with the power-down at the segment's end.
VENV envelope 0 pwl(0 0 {b0} 0 {b0+1n} 1 {t0+segment-100n} 1 {t0+segment-99n} 0
+ {b1} 0 {b1+1n} 1 {t0+2*segment-100n} 1 {t0+2*segment-99n} 0
+ {b2} 0 {b2+1n} 1 {t0+3*segment-100n} 1 {t0+3*segment-99n} 0
+ {b3} 0 {b3+1n} 1)
VSTART burststart 0 pwl(0 {b0} {b1-1n} {b0} {b1} {b1} {b2-1n} {b1} {b2} {b2} {b3-1n} {b2} {b3} {b3})
BTONEP srcp 0 V = 0.6 + v(envelope)*{amp_mv*1e-3/sqrt(2)}*sin({2*pi*freq}*(time - v(burststart)))
BTONEN srcn 0 V = 0.6 - v(envelope)*{amp_mv*1e-3/sqrt(2)}*sin({2*pi*freq}*(time - v(burststart)))

.control
save v(flag)
tran 0.2n 5.3u
let end0 = t0 + segment - 100n
let end1 = end0 + segment
let end2 = end1 + segment
let end3 = end2 + segment
meas tran flag0 when v(flag)=$&half_supply rise=1 from=$&b0 to=$&end0
meas tran flag1 when v(flag)=$&half_supply rise=1 from=$&b1 to=$&end1
meas tran flag2 when v(flag)=$&half_supply rise=1 from=$&b2 to=$&end2
meas tran flag3 when v(flag)=$&half_supply rise=1 from=$&b3 to=$&end3
let latency0 = (flag0 - b0)*1e9
let latency1 = (flag1 - b1)*1e9
let latency2 = (flag2 - b2)*1e9
let latency3 = (flag3 - b3)*1e9
echo "burst_start_ns = 400 latency_ns = $&latency0" > latency.txt
echo "burst_start_ns = 445 latency_ns = $&latency1" >> latency.txt
echo "burst_start_ns = 490 latency_ns = $&latency2" >> latency.txt
echo "burst_start_ns = 535 latency_ns = $&latency3" >> latency.txt
.endc
.end
