VT and DAC level loop gains
.param vdd=1.2
* The operating point after the transient, with XRB raised, failed every gmin and source step at
* slow once alkid_bias gained its supply level detector. 1e12 ohm from every node to ground lets it
* converge, as in the macro fixture: a margin of the solver, not of the circuit.
.options rshunt=1e12
.include ../cells/alkid_bias.sp
.include ../cells/alkid_vtbias.sp
.include ../cells/alkid_dac.sp

* SUPPLIES
VDD vdd 0 {vdd}
VPD pd 0 0
VPDB pdb 0 {vdd}
VREF vref_src 0 0.5
RREF vref_src vref 1k

* BIAS AND ITS LINE LOADS
XBIAS vdd 0 pd pdb vref vbn vbp biasok alkid_bias
XLN dln vbn 0 0 sg13_lv_nmos w=76u l=2u ng=38
XLP dlp vbp vdd vdd sg13_lv_pmos w=304u l=2u ng=38
VLN dln 0 0.6
VLP dlp 0 0.6

* DUT WITH BOTH LOOPS BROKEN
XDUT vdd 0 vbn vbp pd pdb vgn vgp rgn rgp vgnf vgpf 0 alkid_vtbias
LBN vgn rgn 1g
CBN rgn acn 1
VACN acn 0 dc 0 ac 1
LBP vgp rgp 1g
CBP rgp acp 1
VACP acp 0 dc 0 ac 1

* SQUARER AND DAC LOADS
* The DAC on VGN returns its level current there, and that current follows rhigh over the
* corners (1.6 to 3.5 uA). Its own level loop is opened with the other one below, which leaves
* its load on VGN as it is, because that loop does not sense VGN.
XDACN vdd 0 vbn vbp pd pdb vref vgn vdd 0 0 0 intn alkid_dac
VINTN intn 0 0.5
CSQ vgp 0 30f

* DAC LEVEL LOOP OPENED AT XMA'S GATE
* A second VT bias with closed loops gives VGN. XRB is raised to 100 Mohm for the AC run, which
* passes the gate's DC level as the usual large inductor would. XMA's gate leaks about 65 pA at
* fast, so 10 Gohm dropped the gate 0.26 V below OUTA and left the loop off its operating point;
* 100 Mohm drops it under 10 mV, and its conductance is about 2% of the amplifier's output's.
XVTD vdd 0 vbn vbp pd pdb vgnd vgpd vgnd vgpd vgndf vgpdf 0 alkid_vtbias
XDAC vdd 0 vbn vbp pd pdb vref vgnd vdd 0 0 0 intd alkid_dac
VINTD intd 0 0.5
CBD xdac.ag acd 1
VACD acd 0 dc 0 ac 1

* DAC LEVEL LOOP CLOSED, VREF STEP
VREFS vrefs_src 0 pwl(0 0.5 2u 0.5 2.002u 0.52)
RREFS vrefs_src vrefs 1k
XDACS vdd 0 vbn vbp pd pdb vrefs vgnd vdd 0 0 0 intd alkid_dac

.control
* the step moves the level by 0.3 x 20 mV
tran 1n 4u
let level = v(xdacs.vga) - v(vgnd)
meas tran level_before find level at=1.99u
meas tran level_after find level at=3.99u
meas tran level_peak max level from=2u to=4u
let dac_step_overshoot_pct = (level_peak - level_after)/(level_after - level_before)*100
let level_err = abs((level - level_after)/(level_after - level_before))
meas tran t_settle when level_err=0.02 fall=last
let dac_step_settle_ns = (t_settle - 2u)*1e9
print dac_step_overshoot_pct dac_step_settle_ns

* open the DAC loop
altermod xdac.xrb:rmod_rsil rsh=1e8
op
* the opened gate's DC level against OUTA's, which the loop's operating point needs
let dac_gate_drop_mv = (v(xdac.outa) - v(xdac.ag))*1e3
print dac_gate_drop_mv
let vgn_op = v(vgn)
let vgp_op = v(vgp)
echo "vgn = $&vgn_op"
echo "vgp = $&vgp_op"
ac dec 40 1k 10g
let loopn = -v(vgn)/v(rgn)
let loopp = -v(vgp)/v(rgp)
let phn = 180 + 180/pi*cph(loopn)
let php = 180 + 180/pi*cph(loopp)
meas ac pm_n_found find phn when vdb(vgn)=0
meas ac pm_p_found find php when vdb(vgp)=0
meas ac ugf_n_hz when vdb(vgn)=0
meas ac ugf_p_hz when vdb(vgp)=0
let loopd = -v(xdac.outa)/v(xdac.ag)
let phd = 180 + 180/pi*cph(loopd)
let magd = db(loopd)
meas ac pm_dac_found find phd when magd=0
meas ac ugf_dac_hz when magd=0

* The continuous phase may start a whole turn up or down at 1 kHz, so each margin is wrapped
* into -180 to 180 deg.
let pm_n_deg = pm_n_found - 360*floor((pm_n_found + 180)/360)
let pm_p_deg = pm_p_found - 360*floor((pm_p_found + 180)/360)
let pm_dac_deg = pm_dac_found - 360*floor((pm_dac_found + 180)/360)
print pm_n_deg pm_p_deg pm_dac_deg

.endc
.end
