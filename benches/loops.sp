alkid_vtbias loop gain
.param vdd=1.2
.include ../cells/alkid_bias.sp
.include ../cells/alkid_vtbias.sp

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
XDUT vdd 0 vbn vbp pd pdb vgn vgp rgn rgp alkid_vtbias
LBN vgn rgn 1g
CBN rgn acn 1
VACN acn 0 dc 0 ac 1
LBP vgp rgp 1g
CBP rgp acp 1
VACP acp 0 dc 0 ac 1

* SQUARER AND DAC LOADS
CDAC vgn 0 50f
IDAC vgn 0 2u
CSQ vgp 0 30f

.control
op
let vgn_op = v(vgn)
let vgp_op = v(vgp)
echo "vgn = $&vgn_op"
echo "vgp = $&vgp_op"
ac dec 40 1k 10g
let loopn = -v(vgn)/v(rgn)
let loopp = -v(vgp)/v(rgp)
let phn = 180 + 180/pi*cph(loopn)
let php = 180 + 180/pi*cph(loopp)
meas ac pm_n_deg find phn when vdb(vgn)=0
meas ac pm_p_deg find php when vdb(vgp)=0
meas ac ugf_n_hz when vdb(vgn)=0
meas ac ugf_p_hz when vdb(vgp)=0
.endc
.end
