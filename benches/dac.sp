threshold DAC currents against the square law of T1
.param vdd=1.2
.include ../cells/alkid_dac.sp

* SUPPLY AND CONTROLS
VDD VDD 0 {vdd}
VDUT VDDQ 0 {vdd}
VPD PD 0 0
VPDB PDB 0 {vdd}
VT3 THR3 0 0
VT2 THR2 0 0
VT1 THR1 0 0
VT0 THR0 0 {vdd}

* BIAS STAND-IN
* The stand-ins and the T1 copy have no mismatch, so samples show the DAC's own spread.
IBN VDD VBN 5u
XMBN VBN VBN 0 0 sg13_lv_nmos w=2u l=2u ng=1 mm_ok=0
XMBNOFF VBN PD 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
IBP VBP 0 5u
XMBP VBP VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1 mm_ok=0
XMBPOFF VBP PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* THRESHOLD LEVEL AND T1 COPY
VGN VGN 0 0.22
VDN DN 0 0.6
VSN SN 0 0.3
XTN DN SN 0 0 sg13_lv_nmos w=0.9u l=1u ng=6 mm_ok=0

* HOST REFERENCE AND INTEGRATOR CLAMP
VHOST HOST 0 0.5
RHOST HOST VREF 1k
VINT INT 0 0.5

XDUT VDDQ 0 VBN VBP PD PDB VREF VGN THR3 THR2 THR1 THR0 INT alkid_dac

.control
save i(vint) i(vdn) v(sn) i(vdut) v(vref) v(vgn) v(xdut.vga) v(vdd)

* T1 law from the steepest slope of sqrt(ID)
dc vsn -0.2 1.2 0.005
let rootn = sqrt(abs(i(vdn)))
let slopen = deriv(rootn)
let kn = vecmax(slopen)
let peakn = slopen ge kn
let vtn = mean(peakn*(v(sn) - rootn/slopen))/mean(peakn)
let k2n = kn*kn
set vtn_kept = $&vtn
set k2n_kept = $&k2n
alter vgn dc = $vtn_kept

* CODES 1, 8, 15
op
let iu = -i(vint)
let shift = v(xdut.vga) - v(vgn)
let vref_pin = v(vref)
let vdd_level = v(vdd)
set vdd_kept = $&vdd_level
set iu_kept = $&iu
set shift_kept = $&shift
set vref_kept = $&vref_pin
alter vt0 dc = 0
alter vt3 dc = $vdd_kept
op
let i8 = -i(vint)
let idd8 = -i(vdut)
set i8_kept = $&i8
set idd8_kept = $&idd8
alter vt0 dc = $vdd_kept
alter vt1 dc = $vdd_kept
alter vt2 dc = $vdd_kept
op
let i15 = -i(vint)
set i15_kept = $&i15

* CODE 8 OVER THE INTEGRATOR RANGE
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
dc vint 0.35 0.95 0.05
let isink = -i(vint)
let i8_span = (vecmax(isink) - vecmin(isink))/mean(isink)
set span_kept = $&i8_span

* POWER-DOWN
* The stand-ins release VBP and VBN and pull VGN to VSS in power-down, as the bias and VT
* blocks do. With VGN left at threshold the replicas would draw their threshold current
* through XMRU.
alter vpd dc = $vdd_kept
alter vpdb dc = 0
alter ibp dc = 0
alter ibn dc = 0
alter vgn dc = 0
op
let idd_off = -i(vdut)
set off_kept = $&idd_off

let iu_na = $iu_kept*1e9
let i8_ua = $i8_kept*1e6
let i15_ua = $i15_kept*1e6
let law = $k2n_kept/12*(0.3*$vref_kept)^2
let iu_law_ratio = $iu_kept/law
let k2n_uav2 = $k2n_kept*1e6
let vgn_mv = $vtn_kept*1e3
let shift_err_pct = ($shift_kept/(0.3*$vref_kept) - 1)*100
let i8_span_pct = $span_kept*100
let idd8_ua = $idd8_kept*1e6
let idd_pd_na = $off_kept*1e9
print iu_na i8_ua i15_ua iu_law_ratio
print k2n_uav2 vgn_mv shift_err_pct i8_span_pct idd8_ua idd_pd_na
.endc
.end
