ALKID pdrel: power-down release to ready, and the chain's settling against READY
* The segments runner sets amp_mv to a tone above the trip and to none.
.include ../cells/alkid_top.sp
.include macro_fixture.sp
.include host_pins.sp
.include sequencer_cosim.sp
.param vdd=1.2 amp_mv=60 freq=25meg t_release=100n t_stop=2.7u
.csparam t_release={t_release} t_stop={t_stop} freq={freq}
* Tighter than the fixture's, because the settling bands are fractions of a millivolt.
.options method=gear reltol=1e-4

* DEFINED START
* PD is high from the start, so the run begins at the power-down operating point.
VSUP vdd 0 {vdd}
VPD pdsrc 0 pwl(0 {vdd} {t_release} {vdd} {t_release+200p} 0)

* TONE
* Present through power-down and release, so the couplings settle with the signal on them.
BTONEP srcp 0 V = 0.6 + {amp_mv*1e-3/sqrt(2)}*sin({2*pi*freq}*time + {pi/4})
BTONEN srcn 0 V = 0.6 - {amp_mv*1e-3/sqrt(2)}*sin({2*pi*freq}*time + {pi/4})

.control
save v(ready) v(xdut.vg) v(xdut.vgn) v(xdut.vgp) v(xdut.vbn) v(xdut.vbp) v(xdut.xdac.vga) v(xdut.vgnl)
save v(sq_strobe) v(xdut.int) v(xdut.xcore.hold)
tran 0.2n $&t_stop
meas tran ready_at when v(ready)=$&half_supply rise=1
echo "t_release = $&t_release ready_at = $&ready_at t_stop = $&t_stop freq = $&freq" > pdrel_times.txt

* WINDOWS
* INT less HOLD just before each of the first twelve strobes after READY. The first window is
* the one the sequencer discards.
let strobe = 1
while strobe le 12
  meas tran strobe_at when v(sq_strobe)=$&half_supply rise=$&strobe from=$&ready_at
  let read_at = strobe_at - 0.2n
  meas tran int_at find v(xdut.int) at=$&read_at
  meas tran hold_at find v(xdut.xcore.hold) at=$&read_at
  let window = int_at - hold_at
  echo "strobe_at = $&strobe_at window_v = $&window" >> pdrel_windows.txt
  let strobe = strobe + 1
end

* The run lasts 2.6 us past release, over ten time constants of the slowest gate coupling.
* VGN and VGP are read where the squarer takes them, after the filters, and the DAC level
* against the loop node that the DAC references.
linearize v(xdut.vg) v(xdut.vgn) v(xdut.vgp) v(xdut.vbn) v(xdut.vbp) v(xdut.xdac.vga) v(xdut.vgnl)
let dac_level = v(xdut.xdac.vga) - v(xdut.vgnl)
set wr_singlescale
set wr_vecnames
wrdata pdrel.txt v(xdut.vg) v(xdut.vgn) v(xdut.vgp) v(xdut.vbn) v(xdut.vbp) dac_level
.endc
.end
