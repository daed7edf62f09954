* Signal chain without the sequencer, for window, latch and block measurements. The blocks are
* wired as in alkid_top, and the frame controls come from pulse sources through the same kit
* cells. With t_frame far beyond the run and rst_initial=0, one window stays open from the start.
* tone_phase is the tone's phase at time zero (pi/4 by default).
* shift_n and shift_p move the core's VGN and VGP off their loops.

.param amp_mv=49 freq=25meg thr_code=8 vref_volts=0.5 tone_phase=0.7853981633974483 shift_n=0 shift_p=0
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
BTONEP srcp 0 V = 0.6 + {amp_mv*1e-3/sqrt(2)}*sin({2*pi*freq}*time + {tone_phase})
BTONEN srcn 0 V = 0.6 - {amp_mv*1e-3/sqrt(2)}*sin({2*pi*freq}*time + {tone_phase})
RSRCP srcp inp 50
RSRCN srcn inn 50

* FRAME CONTROLS
* SETTLE until t_settle, then frames as the sequencer makes them: the first window opens 20 ns
* later, and each frame ends with a 10 ns strobe and then a 10 ns dump, so the latch decides
* before the dump and HOLD's sampling begin. settle_initial and rst_initial set the operating
* point that .noise sees.
.param t_open={t_settle+20n}
VSETTLE settlesrc 0 pwl(0 {settle_initial*vdd} {t_settle} {settle_initial*vdd} {t_settle+100p} 0)
VRST rstsrc 0 pulse({rst_initial*vdd} 0 {t_open} 100p 100p {t_frame-10n-100p} {t_frame})
VSTROBE strobesrc 0 pulse(0 {vdd} {t_open+t_frame-20n} 100p 100p {10n-100p} {t_frame})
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
XCONV vdd 0 vbn vbp pd pdb settle inp inn vg gateok alkid_conveyor
XCORE vdd 0 vbn vbp pd pdb settle rst rstb sample sampleb strobeb vg vgn vgp int dec alkid_core
XDAC vdd 0 vbn vbp pd pdb vref vgnl thr3 thr2 thr1 thr0 int alkid_dac
CWVG vg 0 20f
CWVGN vgn 0 20f
CWVGP vgp 0 20f
CDEC dec 0 5f
CGATEOK gateok 0 3f

* LATCH OFFSET STAIRCASE
* Zero while windows are measured. For the latch offset, a bench current into INT steps by
* stair_step every frame from stair_low, changing halfway through each dump, so each window
* integrates one known current on Cint and INT still floats as it does in operation.
.param stair_low=0 stair_step=0
BSTAIR 0 int I = (time > t_open) * (stair_low + stair_step*floor((time - t_open + 5n)/t_frame))
