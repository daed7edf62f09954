* Blocks of the signal chain for the model's parameters, wired as in alkid_top. INT is held at
* vint through lint (a short in transients, an open at 1 MHz for INT's capacitance), and the core's
* VGN and VGP can be moved off their loops so that one half of the squarer stays off.

.param amp_mv=0 freq=25meg thr_code=0 vref_volts=0.5
.param vint=0.42 lint=1p iac=0 shift_n=0 shift_p=0 t_settle=100n
.param thr3={floor(thr_code/8)} thr2={floor(thr_code/4)-2*floor(thr_code/8)}
.param thr1={floor(thr_code/2)-2*floor(thr_code/4)} thr0={thr_code-2*floor(thr_code/2)}
.csparam half_supply={0.5*vdd}

VSUP vdd 0 {vdd}
VPD pd 0 0
VVREF vrefsrc 0 {vref_volts}
RVREF vrefsrc vref 1k
VTHR3 thr3 0 {thr3*vdd}
VTHR2 thr2 0 {thr2*vdd}
VTHR1 thr1 0 {thr1*vdd}
VTHR0 thr0 0 {thr0*vdd}

* TONE
* It crosses zero as SETTLE falls, so the couplings store none of it.
BTONEP srcp 0 V = 0.6 + {amp_mv*1e-3/sqrt(2)}*sin({2*pi*freq}*time)
BTONEN srcn 0 V = 0.6 - {amp_mv*1e-3/sqrt(2)}*sin({2*pi*freq}*time)
RSRCP srcp inp 50
RSRCN srcn inn 50

* CONTROLS
* SETTLE until t_settle, then one open window: RST and SAMPLE low, no strobe.
VSETTLE settlesrc 0 pwl(0 {vdd} {t_settle} {vdd} {t_settle+100p} 0)
VRST rstsrc 0 0
VSTROBE strobesrc 0 0
XPDB pdb pd vdd 0 sg13g2_inv_2
XSETTLE settle settlesrc pd vdd 0 sg13g2_or2_2
XRSTB rstb rstsrc pd vdd 0 sg13g2_nor2_2
XRST rst rstb vdd 0 sg13g2_inv_2
XSMPD smpd rstsrc pd vdd 0 sg13g2_or2_1
XSMPB sampleb smpd vdd 0 sg13g2_inv_1
XSMP sample sampleb vdd 0 sg13g2_inv_1
XSTRB strobeb strobesrc pdb vdd 0 sg13g2_nand2_2

* BLOCKS
XBIAS vdd 0 pd pdb vref vbn vbp biasok alkid_bias
XVT vdd 0 vbn vbp pd pdb vgnl vgpl vgnl vgpl vgnloop vgploop settle alkid_vtbias
VSHIFTN vgnloop vgn {shift_n}
VSHIFTP vgp vgploop {shift_p}
XCONV vdd 0 vbn vbp pd pdb settle inp inn vg alkid_conveyor
XCORE vdd 0 vbn vbp pd pdb settle rst rstb sample sampleb strobeb vg vgn vgp int dec alkid_core
XDAC vdd 0 vbn vbp pd pdb vref vgnl thr3 thr2 thr1 thr0 int alkid_dac
CWVG vg 0 20f
CWVGN vgn 0 20f
CWVGP vgp 0 20f
CDEC dec 0 5f

* INTEGRATOR NODE
VINT inthold 0 {vint}
LINT inthold int {lint}
IAC 0 int dc 0 ac {iac}
