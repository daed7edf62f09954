* Signal chain without the sequencer, for window and latch measurements. The blocks are wired
* as in alkid_top, but here INT is a bench node, so a bench source can force it through RFORCE.

.param amp_mv=49 freq=25meg thr_code=8 vref_volts=0.5 rforce=1e12 force_level=0.4 force_step=0
.param thr3={floor(thr_code/8)} thr2={floor(thr_code/4)-2*floor(thr_code/8)}
.param thr1={floor(thr_code/2)-2*floor(thr_code/4)} thr0={thr_code-2*floor(thr_code/2)}
.param t_settle=300n t_frame=180n settle_initial=1 rst_initial=1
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
BTONEP srcp 0 V = 0.6 + {amp_mv*1e-3/sqrt(2)}*sin({2*pi*freq}*time + {pi/4})
BTONEN srcn 0 V = 0.6 - {amp_mv*1e-3/sqrt(2)}*sin({2*pi*freq}*time + {pi/4})
RSRCP srcp inp 50
RSRCN srcn inn 50

* FRAME CONTROLS
* SETTLE until t_settle, then frames of 160 ns windows; each strobe is 10 ns, each dump 10 ns.
* settle_initial and rst_initial set the operating point that .noise sees.
VSETTLE settlesrc 0 pwl(0 {settle_initial*vdd} {t_settle} {settle_initial*vdd} {t_settle+100p} 0)
VRST rstsrc 0 pulse({rst_initial*vdd} 0 {t_settle+20n} 100p 100p {t_frame-20n} {t_frame})
VSTROBE strobesrc 0 pulse(0 {vdd} {t_settle+t_frame} 100p 100p {10n-100p} {t_frame})
XPDB pdb pd vdd 0 sg13g2_inv_2
XSETTLE settle settlesrc vdd 0 sg13g2_buf_2
XRSTB rstb rstsrc vdd 0 sg13g2_inv_2
XRST rst rstb vdd 0 sg13g2_inv_2
XSMPD smpd rstsrc vdd 0 sg13g2_buf_1
XSMPB sampleb smpd vdd 0 sg13g2_inv_1
XSMP sample sampleb vdd 0 sg13g2_inv_1
XSTRB strobeb strobesrc vdd 0 sg13g2_inv_2

* BLOCKS
XBIAS vdd 0 pd pdb vref vbn vbp biasok alkid_bias
XVT vdd 0 vbn vbp pd pdb vgn vgp vgn vgp alkid_vtbias
XCONV vdd 0 vbn vbp pd pdb settle inp inn vg alkid_conveyor
XCORE vdd 0 vbn vbp pd pdb settle rst rstb sample sampleb strobeb vg vgn vgp int dec alkid_core
XDAC vdd 0 vbn vbp pd pdb vref vgn thr3 thr2 thr1 thr0 int alkid_dac
CWVG vg 0 20f
CWVGN vgn 0 20f
CWVGP vgp 0 20f
CDEC dec 0 5f

* INT FORCING
* Off (1e12 ohm) while windows are measured. For the latch offset, INT is held at
* force_level while HOLD samples it and then stepped by force_step before the strobe.
VFORCE forcesrc 0 pwl(0 {force_level} {t_settle+t_frame+20n} {force_level}
+ {t_settle+t_frame+21n} {force_level+force_step})
RFORCE forcesrc int {rforce}
