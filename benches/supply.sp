ALKID supply: active current while running frames, power-down current
.include ../cells/alkid_top.sp
.include macro_fixture.sp
.include host_pins.sp
.include sequencer_cells.sp
.param vdd=1.2 amp_mv=30 freq=25meg t_release=1.5u
.csparam t_release={t_release}

* DEFINED START
* PD is high from the start, so the run begins at the power-down operating point.
VSUP vdd 0 {vdd}
VPD pdsrc 0 pwl(0 {vdd} {t_release} {vdd} {t_release+200p} 0)
BTONEP srcp 0 V = 0.6 + {amp_mv*1e-3/sqrt(2)}*sin({2*pi*freq}*time)
BTONEN srcn 0 V = 0.6 - {amp_mv*1e-3/sqrt(2)}*sin({2*pi*freq}*time)

.control
save i(vsup) v(ready) v(flag) v(sq_settle) v(sq_rst) v(sq_strobe) v(sq_hit) v(sq_biasok) v(sq_clk)
tran 0.5n 2.7u
set wr_singlescale
wrdata supply_waves.txt i(vsup) v(ready) v(flag) v(sq_settle) v(sq_rst) v(sq_strobe) v(sq_hit) v(sq_biasok) v(sq_clk)
* Power-down current after the nets have leaked to rest, with the clock running at the pin.
meas tran pd_avg avg i(vsup) from=1.0u to=1.4u
let pd_ua = -pd_avg*1e6
print pd_ua
meas tran ready_at when v(ready)=$&half_supply rise=1
let ready_ns = (ready_at - t_release)*1e9
print ready_ns
* Active current over three whole frames, from two frames after READY.
let active_from = ready_at + 360n
let active_to = active_from + 540n
meas tran active_avg avg i(vsup) from=$&active_from to=$&active_to
let active_ua = -active_avg*1e6
print active_ua
* The strobes inside that window show that the routed sequencer runs its frames.
meas tran strobe_first when v(sq_strobe)=$&half_supply rise=1 td=$&active_from
meas tran strobe_last when v(sq_strobe)=$&half_supply rise=3 td=$&active_from
let frame_ns = (strobe_last - strobe_first)/2*1e9
print frame_ns
.endc
.end
