ALKID tones: burst to FLAG at 80 mV rms, tone frequency set by the segments runner
.include ../cells/alkid_top.sp
.include macro_fixture.sp
.include host_pins.sp
.include sequencer_cosim.sp
.param vdd=1.2 amp_mv=80 freq=20meg t_release=100n burst_after=400n t_stop=1.35u
.param t_burst={t_release+burst_after}
.csparam t_burst={t_burst} t_stop={t_stop}

* DEFINED START
* PD is high from the start, so the run begins at the power-down operating point.
VSUP vdd 0 {vdd}
VPD pdsrc 0 pwl(0 {vdd} {t_release} {vdd} {t_release+200p} 0)

* BURST
VENV envelope 0 pwl(0 0 {t_burst} 0 {t_burst+1n} 1)
BTONEP srcp 0 V = 0.6 + v(envelope)*{amp_mv*1e-3/sqrt(2)}*sin({2*pi*freq}*(time - {t_burst}))
BTONEN srcn 0 V = 0.6 - v(envelope)*{amp_mv*1e-3/sqrt(2)}*sin({2*pi*freq}*(time - {t_burst}))

.control
save v(flag)
tran 0.5n $&t_stop
let flag_at = 0
meas tran flag_at when v(flag)=$&half_supply rise=1 from=$&t_burst
if flag_at gt t_burst
  let latency_ns = (flag_at - t_burst)*1e9
  print latency_ns
else
  echo "latency_ns = none"
end
.endc
.end
