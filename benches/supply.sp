ALKID supply: active current while running frames, power-down current
.include ../cells/alkid_top.sp
.include macro_fixture.sp
.param vdd=1.2 amp_mv=30 freq=25meg t_release=1.5u

* DEFINED START
* PD is high from the start, so the run begins at the power-down operating point.
VSUP vdd 0 {vdd}
VPD pdsrc 0 pwl(0 {vdd} {t_release} {vdd} {t_release+200p} 0)
BTONEP srcp 0 V = 0.6 + {amp_mv*1e-3/sqrt(2)}*sin({2*pi*freq}*time)
BTONEN srcn 0 V = 0.6 - {amp_mv*1e-3/sqrt(2)}*sin({2*pi*freq}*time)

.control
save i(vsup) v(ready)
tran 0.5n 2.6u
* Power-down current after the nets have leaked to rest, with the clock running at the pin.
meas tran pd_avg avg i(vsup) from=1.0u to=1.4u
let pd_ua = -pd_avg*1e6
print pd_ua
* Active current over five whole frames after READY.
meas tran ready_at when v(ready)=$&half_supply rise=1
let active_from = ready_at + 360n
let active_to = active_from + 900n
meas tran active_avg avg i(vsup) from=$&active_from to=$&active_to
let active_ua = -active_avg*1e6
print active_ua
echo "note: the sequencer runs in d_cosim and draws no supply current; both figures leave it out"
.endc
.end
