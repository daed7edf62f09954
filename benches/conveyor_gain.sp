alkid_conveyor gain, flatness and linearity
.param vdd=1.2
.param amp=0.005
.include ../cells/alkid_bias.sp
.include ../cells/alkid_conveyor.sp

* SUPPLIES AND CONTROLS
Vdd vdd 0 {vdd}
Vdut vddc 0 {vdd}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vset settle 0 pwl(0 0 1n {vdd} 200n {vdd} 201n 0)

* BIAS
* The bias cell on the bench supply, so VBN carries its own spread over the corners and the
* conveyor's supply current stays apart. VREF only sets BIASOK.
Vbref vref 0 0.5
XBIAS vdd 0 pd pdb vref vbn vbp biasok alkid_bias

* TONE
Vcm cm 0 0.6
Vp sp cm dc 0 ac 0.5 sin(0 {amp} 25meg)
Vn sn cm dc 0 ac 0.5 180 sin(0 {-amp} 25meg)
Rsp sp inp 50
Rsn sn inn 50

XDUT vddc 0 vbn vbp pd pdb settle inp inn vg gateok alkid_conveyor
CGATEOK gateok 0 3f

* SQUARER INPUTS
* The gate MIMs and pair of alkid_squarer, biased through large resistors. The MIM sizes are
* copies of the squarer's XC1 and XC2 and change with them.
XC1 vg g1 cap_cmim w=18.5u l=18.5u
XT1 vdd g1 0 0 sg13_lv_nmos w=0.9u l=1u ng=6
XR1 g1 b1 0 rhigh w=0.5u l=340u b=0
Vb1 b1 0 0.3
XC2 vg g2 cap_cmim w=21.2u l=21.2u
XT2 0 g2 vdd vdd sg13_lv_pmos w=3.12u l=1u ng=6
XR2 g2 b2 0 rhigh w=0.5u l=340u b=0
Vb2 b2 0 {vdd-0.4}

.control
save vg inp inn xdut.gnp xdut.gpp

* SMALL SIGNAL
ac lin 3 10meg 150meg
let h = db(mag(v(vg)/(v(inp)-v(inn))))
let h10 = h[0]
let h150 = h[2]
set h10 = "$&h10"
set h150 = "$&h150"
ac lin 1 25meg 25meg
let g = mag(v(vg)/(v(inp)-v(inn)))
let flat10 = abs($h10 - db(g))
let flat150 = abs($h150 - db(g))
let flat_db = flat10
if flat150 gt flat10
  let flat_db = flat150
end
print g flat_db flat10 flat150

let ampsmall = 0.045/g/2
let amplarge = 0.45/g/2
set ampsmall = "$&ampsmall"
set amplarge = "$&amplarge"

* HIGH-PASS CORNERS OF THE GATE COUPLINGS (case 4.1)
* Each follower gate against the input, -3 dB from its level at 25 MHz.
let cn25 = mag(v(xdut.gnp)/v(inp))
let cp25 = mag(v(xdut.gpp)/v(inp))
let cn3 = cn25/sqrt(2)
let cp3 = cp25/sqrt(2)
set cn3 = "$&cn3"
set cp3 = "$&cp3"
ac dec 100 100k 25meg
let cn = mag(v(xdut.gnp)/v(inp))
let cp = mag(v(xdut.gpp)/v(inp))
meas ac hpn_hz when cn=$cn3
meas ac hpp_hz when cp=$cp3
let hp_low_mhz = hpn_hz*1e-6
let hp_high_mhz = hpp_hz*1e-6
if hpn_hz gt hpp_hz
  let hp_low_mhz = hpp_hz*1e-6
  let hp_high_mhz = hpn_hz*1e-6
end
print hp_low_mhz hp_high_mhz

* LARGE SIGNAL
alterparam amp = $ampsmall
reset
tran 50p 2u 1.6u
linearize vg inp inn
let s = sin(2*pi*25e6*time)
let c = cos(2*pi*25e6*time)
let vd = v(inp) - v(inn)
let gsmall = sqrt(mean(v(vg)*s)^2 + mean(v(vg)*c)^2)/sqrt(mean(vd*s)^2 + mean(vd*c)^2)
set gsmall = "$&gsmall"

alterparam amp = $amplarge
reset
tran 50p 2u 1.6u
linearize vg inp inn
let s = sin(2*pi*25e6*time)
let c = cos(2*pi*25e6*time)
let vd = v(inp) - v(inn)
let vgpk = 2*sqrt(mean(v(vg)*s)^2 + mean(v(vg)*c)^2)
let glarge = sqrt(mean(v(vg)*s)^2 + mean(v(vg)*c)^2)/sqrt(mean(vd*s)^2 + mean(vd*c)^2)
let g_tran = $gsmall
let lin_signed = (glarge/g_tran - 1)*100
let lin_pct = abs(lin_signed)
print g_tran vgpk lin_signed lin_pct
.endc
.end
