ALKID core window: INT less HOLD after one 160 ns window of a VG tone at the trip level
.include ../cells/alkid_core.sp
.param vdd=1.2 vg_mv=122 freq=25meg t_open=40n t_window=160n
.csparam t_read={t_open+t_window-0.5n}
.csparam t_decided={t_open+t_window+8n}
.csparam t_stop={t_open+t_window+12n}
.csparam half_supply={0.5*vdd}

VSUP vdd 0 {vdd}

* BIAS STAND-INS
IBP vbp 0 5u
XMBP vbp vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=1
IBN vdd vbn 5u
XMBN vbn vbn 0 0 sg13_lv_nmos w=2u l=2u ng=1

* THRESHOLD STAND-INS
* A small current through copies of T1 and T2 holds each gate bias near its threshold.
IGN vdd vgn 0.3u
XTN vgn vgn 0 0 sg13_lv_nmos w=0.9u l=1u ng=6
XCGN vgn 0 cap_cmim w=26u l=26u
IGP vgp 0 0.3u
XTP vgp vgp vdd vdd sg13_lv_pmos w=3.12u l=1u ng=6
XCGP vgp 0 cap_cmim w=26u l=26u

* TONE
* 122 mV rms at VG is the trip (49 mV rms at the input times G = 2.5). The tone starts on a zero
* crossing from the operating point, so the gate couplings store no offset.
BTONE tone 0 V = 0.6 + {vg_mv*1e-3*sqrt(2)}*sin({2*pi*freq}*time)
XRS tone vg 0 rppd w=0.5u l=5.8u b=0

* FRAME CONTROLS
* The run starts from an operating point with power-down released and INT dumped to VR, which sets
* every gate bias through its resistor; SETTLE stays low. One window opens at t_open, the strobe
* closes it, and the dump follows 10 ns later, as in a frame.
VPD pdsrc 0 pulse(0 {vdd} 1 100p 100p 1 2)
VSETTLE settlesrc 0 pulse(0 {vdd} 1 100p 100p 1 2)
VRST rstsrc 0 pulse({vdd} 0 {t_open} 100p 100p {t_window+10n} 1)
VSTROBE strobesrc 0 pulse(0 {vdd} {t_open+t_window} 100p 100p 10n 1)
XPD pd pdsrc vdd 0 sg13g2_buf_2
XPDB pdb pdsrc vdd 0 sg13g2_inv_2
XSETTLE settle settlesrc vdd 0 sg13g2_buf_2
XRSTB rstb rstsrc vdd 0 sg13g2_inv_2
XRST rst rstb vdd 0 sg13g2_inv_2
XSMPD smpd rstsrc vdd 0 sg13g2_buf_1
XSMPB sampleb smpd vdd 0 sg13g2_inv_1
XSMP sample sampleb vdd 0 sg13g2_inv_1
XSTRB strobeb strobesrc vdd 0 sg13g2_inv_2

XDUT vdd 0 vbn vbp pd pdb settle rst rstb sample sampleb strobeb vg vgn vgp int dec alkid_core
CDEC dec 0 5f

.control
save v(int) v(xdut.hold) v(xdut.vr) v(dec) v(vgn) v(vgp)
tran 0.2n $&t_stop
meas tran int_end find v(int) at=$&t_read
meas tran hold_end find v(xdut.hold) at=$&t_read
meas tran vr_end find v(xdut.vr) at=$&t_read
meas tran dec_end find v(dec) at=$&t_decided
let window_mv = (int_end - hold_end)*1e3
let vr_mv = vr_end*1e3
let dec_high = dec_end gt half_supply
print window_mv vr_mv dec_high
.endc
.end
