alkid_bias start-up
.param vdd=1.2
.include ../cells/alkid_bias.sp

* RELEASE FROM POWER-DOWN AT 100 NS
VDDA vdda 0 {vdd}
VPDA pda 0 pwl(0 {vdd} 100n {vdd} 101n 0)
VPDBA pdba 0 pwl(0 0 100n 0 101n {vdd})
VREFA vrefa_src 0 0.5
RREFA vrefa_src vrefa 1k
XBA vdda 0 pda pdba vrefa vbna vbpa oka alkid_bias
XLNA dlna vbna 0 0 sg13_lv_nmos w=80u l=2u ng=40
XLPA dlpa vbpa vdda vdda sg13_lv_pmos w=320u l=2u ng=40
VLNA dlna 0 0.6
VLPA dlpa 0 0.6

* 1 US SUPPLY RAMP WITH PD LOW
VDDB vddb 0 pwl(0 0 1u {vdd})
VREFB vrefb_src 0 0.5
RREFB vrefb_src vrefb 1k
XBB vddb 0 0 vddb vrefb vbnb vbpb okb alkid_bias
XLNB dlnb vbnb 0 0 sg13_lv_nmos w=80u l=2u ng=40
XLPB dlpb vbpb vddb vddb sg13_lv_pmos w=320u l=2u ng=40
VLNB dlnb 0 0.6
VLPB dlpb 0 0.6

* SLOW SUPPLY TRIANGLE WITH PD LOW
* 0.9 to 1.2 V and back at 25 mV/us reads the supply level detector's trip and hysteresis.
VDDD vddd 0 pwl(0 0 1u 0.9 13u 1.2 25u 0.9)
VREFD vrefd_src 0 0.5
RREFD vrefd_src vrefd 1k
XBD vddd 0 0 vddd vrefd vbnd vbpd okd alkid_bias

* VREF HELD AT 0.25 V
VDDC vddc 0 {vdd}
VREFC vrefc_src 0 0.25
RREFC vrefc_src vrefc 1k
XBC vddc 0 0 vddc vrefc vbnc vbpc okc alkid_bias

.control
save i(vdda) i(vlna) i(vlpa) i(vlnb) i(vlpb) v(oka) v(okb) v(okc) v(vddb) v(vddd) v(xbd.levelok)
tran 0.2n 2u

* final currents and leakage
meas tran ina_end find i(vlna) at=1.9u
meas tran ipa_end find i(vlpa) at=1.9u
meas tran inb_end find i(vlnb) at=1.9u
meas tran ipb_end find i(vlpb) at=1.9u
meas tran idda_end find i(vdda) at=1.9u
meas tran idda_pd find i(vdda) at=90n
let ibias_ua = (-idda_end - ipa_end)*1e6
let ipd_na = -idda_pd*1e9

* settling to 2 percent on both line loads
let ena = abs(i(vlna)/ina_end - 1)
let epa = abs(i(vlpa)/ipa_end - 1)
let enb = abs(i(vlnb)/inb_end - 1)
let epb = abs(i(vlpb)/ipb_end - 1)
let erra = (ena + epa + abs(ena - epa))/2
let errb = (enb + epb + abs(enb - epb))/2
meas tran ta when erra=0.02 fall=last
meas tran tb when errb=0.02 fall=last
let release_ns = (ta - 101n)*1e9
let ramp_ns = (tb - 0.95u)*1e9

* BIASOK
meas tran tok when v(oka)=0.5 rise=1
meas tran vdd_at_ok find v(vddb) when v(okb)=0.5 rise=1
meas tran ok_vref_low max v(okc) from=0.5u to=2u
let biasok_ns = (tok - 101n)*1e9

print release_ns ramp_ns biasok_ns ibias_ua ipd_na vdd_at_ok ok_vref_low

* SUPPLY LEVEL TRIP
* A second run, 25 us long with a coarser step, for the triangle. levelok is read at 0.45 V, half
* the triangle's lowest supply.
tran 2n 25u
meas tran vdd_level_up find v(vddd) when v(xbd.levelok)=0.45 rise=1 td=1u
meas tran vdd_level_down find v(vddd) when v(xbd.levelok)=0.45 fall=1 td=13u
print vdd_level_up vdd_level_down
.endc
.end
