squarer step response and zero-signal residual
.param vdd=1.2
.include ../cells/alkid_squarer.sp

* SUPPLY AND CONTROLS
VDD VDD 0 {vdd}
VDUT VDDQ 0 {vdd}
VPD PD 0 pulse({vdd} 0 100n 0.5n 0.5n 1 2)
VPDB PDB 0 pulse(0 {vdd} 100n 0.5n 0.5n 1 2)
VSET SETTLE 0 pwl(0 0 100n 0 100.5n {vdd} 300n {vdd} 300.5n 0 530n 0 530.5n {vdd} 560n {vdd} 560.5n 0)

* BIAS STAND-IN
IBN VDD VBN pulse(0 5u 100n 1n 1n 1 2)
XMBN VBN VBN 0 0 sg13_lv_nmos w=2u l=2u ng=1
XMBNOFF VBN PD 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
IBP VBP 0 pulse(0 5u 100n 1n 1n 1 2)
XMBP VBP VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XMBPOFF VBP PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* THRESHOLD LEVELS
* VGN and VGP are replaced by the thresholds of the T1 and T2 copies, taken from a sweep below.
VGN VGN 0 0.22
VGP VGP 0 0.86
VDN DN 0 0.6
VSN SN 0 0.3
XTN DN SN 0 0 sg13_lv_nmos w=0.9u l=1u ng=6
VDP DP 0 {vdd-0.6}
VSP SP 0 0.9
XTP DP SP VDD VDD sg13_lv_pmos w=3.12u l=1u ng=6

* CONVEYOR STAND-IN AND INTEGRATOR CLAMP
* Gate steps are read 3.5 ns after each edge, before the 1.4 MHz high-pass has eaten into them.
* Currents are read 9.5 ns after each edge, once the large NMOS mirror of the negative half has
* slewed to the step; the high-pass has taken 8% of the gate step by then.
* SETTLE closes again between the steps so that the negative step starts from rest.
VSIG SIG 0 pwl(0 0.6 500n 0.6 500.5n 0.8 520n 0.8 520.5n 0.6 600n 0.6 600.5n 0.4 620n 0.4 620.5n 0.6)
XRS SIG VG 0 rppd w=0.5u l=5.8u b=0
VINT INT 0 0.5

XDUT VDDQ 0 VBN VBP PD PDB SETTLE VG VGN VGP INT alkid_squarer

.control
save i(vint) i(vdn) i(vdp) v(sn) v(sp) i(vdut) v(xdut.g1) v(xdut.g2)

* threshold from the steepest slope of sqrt(ID), as the VT loops define it
dc vsn -0.2 1.2 0.005
let rootn = sqrt(abs(i(vdn)))
let slopen = deriv(rootn)
let kn = vecmax(slopen)
let peakn = slopen ge kn
let vtn = mean(peakn*(v(sn) - rootn/slopen))/mean(peakn)
let k2n = kn*kn
set vtn_kept = $&vtn
set k2n_kept = $&k2n
dc vsp -0.4 1.5 0.005
let rootp = sqrt(abs(i(vdp)))
let slopep = -deriv(rootp)
let kp = vecmax(slopep)
let peakp = slopep ge kp
let vtp = mean(peakp*(v(sp) + rootp/slopep))/mean(peakp)
let k2p = kp*kp
set vtp_kept = $&vtp
set k2p_kept = $&k2p
alter vgn dc = $vtn_kept
alter vgp dc = $vtp_kept

tran 0.1n 650n
meas tran i_zero avg i(vint) from=420n to=490n
meas tran i_pos find i(vint) at=510n
meas tran i_neg find i(vint) at=610n
meas tran g1_rest find v(xdut.g1) at=490n
meas tran g1_step find v(xdut.g1) at=504n
meas tran g2_rest find v(xdut.g2) at=590n
meas tran g2_step find v(xdut.g2) at=604n
* High-pass corner of each gate coupling, from the decay of the step toward its bias over 15 ns (case 4.1)
meas tran g1_late find v(xdut.g1) at=519n
meas tran g2_late find v(xdut.g2) at=619n
meas tran idd_rest avg i(vdut) from=420n to=490n
meas tran idd_pd avg i(vdut) from=50n to=95n
let i_zero_na = i_zero*1e9
let i_pos_ua = i_pos*1e6
let i_neg_ua = i_neg*1e6
let k2n_uav2 = $k2n_kept*1e6
let k2p_uav2 = $k2p_kept*1e6
let vgn_mv = $vtn_kept*1e3
let vgp_mv = $vtp_kept*1e3
let dg1_mv = (g1_step - g1_rest)*1e3
let dg2_mv = (g2_step - g2_rest)*1e3
let idd_ua = -idd_rest*1e6
let hp1_mhz = ln((g1_step - g1_rest)/(g1_late - g1_rest))/(2*pi*15n)*1e-6
let hp2_mhz = ln((g2_step - g2_rest)/(g2_late - g2_rest))/(2*pi*15n)*1e-6
let idd_pd_na = -idd_pd*1e9
print i_zero_na i_pos_ua i_neg_ua
print k2n_uav2 k2p_uav2 vgn_mv vgp_mv dg1_mv dg2_mv idd_ua idd_pd_na
print hp1_mhz hp2_mhz
.endc
.end
