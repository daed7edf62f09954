alkid_vtbias threshold error
.param vdd=1.2
.include ../cells/alkid_bias.sp
.include ../cells/alkid_vtbias.sp
.include ../cells/alkid_dac.sp

* SUPPLIES
VDD vdd 0 {vdd}
VPD pd 0 0
VPDB pdb 0 {vdd}
VREF vref_src 0 0.5
RREF vref_src vref 1k

* BIAS, DUT WITH LOOPS CLOSED
XBIAS vdd 0 pd pdb vref vbn vbp biasok alkid_bias
XLN dln vbn 0 0 sg13_lv_nmos w=76u l=2u ng=38
XLP dlp vbp vdd vdd sg13_lv_pmos w=304u l=2u ng=38
VLN dln 0 0.6
VLP dlp 0 0.6
XDUT vdd 0 vbn vbp pd pdb vgn vgp vgn vgp vgnf vgpf 0 alkid_vtbias

* DAC AT CODE 8
* Its level string returns its current into VGN, and that current follows rhigh over the corners.
XDAC vdd 0 vbn vbp pd pdb vref vgn vdd 0 0 0 int alkid_dac
VINT int 0 0.5

* T1 AND T2 FOR THE EXTRACTION
VDN dn 0 0.6
VGT gt 0 0.3
XT1 dn gt 0 0 sg13_lv_nmos w=0.9u l=1u ng=6
VSP dp 0 0.6
VSGT vdd gpt 0.3
XT2 dp gpt vdd vdd sg13_lv_pmos w=3.12u l=1u ng=6

.control
op
let vgs_n = v(vgn)
let vsg_p = v(vdd) - v(vgp)
set vgs_n = "$&vgs_n"
set vsg_p = "$&vsg_p"

dc vgt 0 1 1m
let sqn = sqrt(abs(i(vdn)))
let sln = deriv(sqn)
meas dc sln_max max sln
meas dc vgs_max when sln=sln_max*0.99999 cross=1
meas dc sqn_max find sqn at=vgs_max
let vtn = vgs_max - sqn_max/sln_max
let vgn_err_mv = ($vgs_n - vtn)*1000
print vgn_err_mv

dc vsgt 0 1 1m
let sqp = sqrt(abs(i(vsp)))
let slp = deriv(sqp)
meas dc slp_max max slp
meas dc vgp_max when slp=slp_max*0.99999 cross=1
meas dc sqp_max find sqp at=vgp_max
let vtp = vgp_max - sqp_max/slp_max
let vgp_err_mv = ($vsg_p - vtp)*1000
print vgp_err_mv
.endc
.end
