ALKID powerup: supply ramp with PD low, then an 80 mV rms burst from 112 ns after READY to FLAG
.include ../cells/alkid_top.sp
.include macro_fixture.sp
.include host_pins.sp
.include sequencer_cosim.sp
* t_stop leaves six windows after READY at slow, where READY comes latest.
.param vdd=1.2 amp_mv=80 freq=25meg burst_after=112n t_ramp=1u t_stop=2.4u
* The fixture's PWL needs rising times, so VREF's ramp starts 1 ps in.
.param vref_start=0 vref_on=1p vref_rise={t_ramp}
.csparam t_stop={t_stop} t_ramp={t_ramp} burst_after={burst_after}

* SUPPLY
* VDD and the host's reference ramp together from zero with PD held low, so the macro starts
* from an unpowered state and not from its power-down operating point.
VSUP vdd 0 pwl(0 0 {t_ramp} {vdd})
VPD pdsrc 0 0

* OUTPUT LOADS
XLREADY ready_load ready vdd 0 sg13g2_inv_1
XLFLAG flag_load flag vdd 0 sg13g2_inv_1
XLHIT hit_load hit vdd 0 sg13g2_inv_1

* BURST TIMING
* TREADY holds the time in microseconds until READY rises, so the burst starts burst_after later
* at zero phase, whatever the corner's READY time. The switch is controlled by -v(ready), so it is
* closed while READY is low. With 1 ohm and 1 pF it follows the time within 1 ps, and off it holds
* the time within 1 ps over the run.
BTIME now 0 V = time*1e6
SREADY now tready 0 ready ready_switch
.model ready_switch sw vt={-0.5*vdd} vh=0 ron=1 roff=1e15
CREADYTIME tready 0 1p
BENVELOPE envelope 0 V = time*1e6 > v(tready) + {burst_after*1e6} ? 1 : 0

* BURST
BTONEP srcp 0 V = 0.6 + v(envelope)*{amp_mv*1e-3/sqrt(2)}*sin({2*pi*freq}*(time - (v(tready)*1e-6 + {burst_after})))
BTONEN srcn 0 V = 0.6 - v(envelope)*{amp_mv*1e-3/sqrt(2)}*sin({2*pi*freq}*(time - (v(tready)*1e-6 + {burst_after})))

.control
save v(ready) v(flag) v(hit) v(sq_strobe) v(xdut.int) v(xdut.xcore.hold) v(tready) v(vdd)
tran 0.5n $&t_stop
meas tran ready_at when v(ready)=$&half_supply rise=1
let held_at = ready_at + 20n
meas tran ready_time find v(tready) at=$&held_at
let burst_at = ready_time*1e-6 + burst_after
let ready_ns = ready_at*1e9
let ready_after_ramp_ns = (ready_at - t_ramp)*1e9
print ready_ns ready_after_ramp_ns

* WINDOWS
* INT less HOLD just before the first six strobes after READY; the first is discarded.
let strobe = 1
while strobe le 6
  meas tran strobe_at when v(sq_strobe)=$&half_supply rise=$&strobe from=$&ready_at
  let read_at = strobe_at - 0.2n
  meas tran int_at find v(xdut.int) at=$&read_at
  meas tran hold_at find v(xdut.xcore.hold) at=$&read_at
  let window_mv = (int_at - hold_at)*1e3
  echo "window $&strobe at $&strobe_at: $&window_mv mV"
  let strobe = strobe + 1
end

* LATENCY
let flag_at = 0
meas tran flag_at when v(flag)=$&half_supply rise=1
if flag_at gt burst_at
  let flag_ns = (flag_at - burst_at)*1e9
  print flag_ns
else
  if flag_at gt 0
    echo "flag_before_burst = 1"
  else
    echo "flag_missing = 1"
  end
end
.endc
.end
