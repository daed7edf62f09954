.subckt alkid_bias VDD VSS PD PDB VREF VBN VBP BIASOK

* CORE
XMP1 nbias pbias VDD VDD sg13_lv_pmos w=8u l=2u ng=1      $ unit PMOS
XMP2 pbias pbias VDD VDD sg13_lv_pmos w=8u l=2u ng=1      $ unit PMOS
XMN1 nbias nbias VSS VSS sg13_lv_nmos w=2u l=2u ng=1      $ unit NMOS
XMN2 pbias nbias nsrc VSS sg13_lv_nmos w=8u l=2u ng=4     $ four unit fingers, K = 4
XR1 nsrc nr1 VSS rppd w=1u l=25u b=0                      $ 3 x 6.6k sets IU = 5 uA
XR2 nr1 nr2 VSS rppd w=1u l=25u b=0
XR3 nr2 VSS VSS rppd w=1u l=25u b=0
Cw1 nbias VSS 5f
Cw2 pbias VSS 5f

* START-UP
XMSU pbias kick nbias VSS sg13_lv_nmos w=2u l=0.5u ng=1   $ injects into both diodes
XMSP kick PD VDD VDD sg13_lv_pmos w=0.5u l=6.5u ng=1      $ holds the kick at 1.14 V and 85 C
* XMSN is weaker than a unit, so the kick lets go only once the core is close to its current.
* With a full unit the core crept up its last 5% with a 45 ns time constant at typical.
XMSN kick nbias VSS VSS sg13_lv_nmos w=1.75u l=2u ng=1
XMSD kick PD VSS VSS sg13_lv_nmos w=0.5u l=0.2u ng=1

* OUTPUT LINES
XMPL VBP VBP VDD VDD sg13_lv_pmos w=32u l=2u ng=4         $ four unit fingers, so the line recovers in 30 ns
XMNS VBP nbias VSS VSS sg13_lv_nmos w=8u l=2u ng=4
XMNL VBN VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1          $ unit NMOS
XMPS VBN pbias VDD VDD sg13_lv_pmos w=8u l=2u ng=1
Cw3 VBN VSS 20f
Cw4 VBP VSS 20f

* VBP SLEW BOOST
* The pair is skewed 2:1 so that the boost is off at balance and engages
* only when VBP sits more than about 25 mV above pbias. It then lets go early
* enough at slow that the VBP line does not undershoot far below pbias.
XMBT1 pbt1 nbias VSS VSS sg13_lv_nmos w=2u l=2u ng=1      $ stacked units, about 2.5 uA
XMBT2 pbtail nbias pbt1 VSS sg13_lv_nmos w=2u l=2u ng=1
XMBA pba pbias pbtail VSS sg13_lv_nmos w=6u l=0.5u ng=6
XMBB pbb VBP pbtail VSS sg13_lv_nmos w=3u l=0.5u ng=3
XMBLA pba pba VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XMBLB pbb pbb VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XMBOA pbm pba VDD VDD sg13_lv_pmos w=2u l=1u ng=1        $ full copies, so pbo turns in a few ns
XMBOB pbo pbb VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XMBMA pbm pbm VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1
XMBMB pbo pbm VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMBD pbo PD VSS VSS sg13_lv_nmos w=0.5u l=0.2u ng=1
XMBP VBP pbo VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1        $ weak enough not to overshoot

* VBN SLEW BOOST
XNBT1 nbt1 VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1      $ stacked units, about 2.5 uA
XNBT2 nbtail VBP nbt1 VDD sg13_lv_pmos w=8u l=2u ng=1
XNBA nba nbias nbtail VDD sg13_lv_pmos w=12u l=0.5u ng=6
XNBB nbb VBN nbtail VDD sg13_lv_pmos w=10u l=0.5u ng=5
XNBLA nba nba VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XNBLB nbb nbb VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XNBOA nbm nba VSS VSS sg13_lv_nmos w=1u l=1u ng=1        $ full copies, so nbo turns in a few ns
XNBOB nbo nbb VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XNBMA nbm nbm VDD VDD sg13_lv_pmos w=1u l=1u ng=1
XNBMB nbo nbm VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XNBD nbo PDB VDD VDD sg13_lv_pmos w=0.5u l=0.2u ng=1
XNBP VBN nbo VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1        $ weak enough not to overshoot

* CURRENT DETECTOR
* The replica is a half-scaled copy of XMN2 and its resistor, so at its final
* current it sinks half a unit against the unit on VBP. A 3/4 copy left det at
* 0.5 V at slow, inside the trigger's band, and BIASOK fell after READY.
XDP det VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1           $ unit PMOS
XDN det nbias dsrc VSS sg13_lv_nmos w=4u l=2u ng=2          $ two unit fingers
XDR1 dsrc dr1 VSS rppd w=1u l=25u b=0                     $ six core segments
XDR2 dr1 dr2 VSS rppd w=1u l=25u b=0
XDR3 dr2 dr3 VSS rppd w=1u l=25u b=0
XDR4 dr3 dr4 VSS rppd w=1u l=25u b=0
XDR5 dr4 dr5 VSS rppd w=1u l=25u b=0
XDR6 dr5 VSS VSS rppd w=1u l=25u b=0
XDD det PD VSS VSS sg13_lv_nmos w=0.5u l=0.2u ng=1
XDW det VDD VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1       $ holds not-OK while the bias is absent
Cw5 det VSS 2f

* Schmitt trigger for hysteresis
XSP1 sp det VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XSP2 curb det sp VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XSN2 curb det sn VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XSN1 sn det VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XSP3 sp curb VSS VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XSN3 sn curb VDD VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XKIP curok curb VDD VDD sg13_lv_pmos w=0.5u l=0.2u ng=1
XKIN curok curb VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=1

* VREF DETECTOR
XVP1 vr1 VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1          $ stacked units, about 2.5 uA
XVP2 vdet VBP vr1 VDD sg13_lv_pmos w=8u l=2u ng=1
* The unit on VBN in series holds vdet high until the VBN line too is
* past about half its current.
XVN vdet VREF vns VSS sg13_lv_nmos w=4u l=2u ng=2         $ two unit fingers, trips near 0.4 V
XVNB vns VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1          $ unit NMOS
XVD vdet PDB VDD VDD sg13_lv_pmos w=0.5u l=0.2u ng=1
XVW vdet VSS VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1      $ holds not-OK while the bias is absent
XVIP vrefok vdet VDD VDD sg13_lv_pmos w=0.5u l=0.2u ng=1
XVIN vrefok vdet VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=1

* SUPPLY AGAINST VREF
* The divider compares 0.476 VDD with VREF, so the trip sits at 1.05 V for VREF at 0.5 V.
XRT VDD vdiv VSS rhigh w=0.5u l=190u b=0                  $ 0.52 Mohm
XRB vdiv rsw VSS rhigh w=0.5u l=172u b=0                  $ 0.48 Mohm
XRS rsw PDB VSS VSS sg13_lv_nmos w=0.5u l=0.2u ng=1
XCT1 ct1 VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1          $ stacked units, about 2.5 uA
XCT2 ctail VBP ct1 VDD sg13_lv_pmos w=8u l=2u ng=1
XCA ca VREF ctail VDD sg13_lv_pmos w=4u l=1u ng=2
XCB cb vdiv ctail VDD sg13_lv_pmos w=4u l=1u ng=2
XCLA ca ca VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XCLB cb ca VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XCD cb PDB VDD VDD sg13_lv_pmos w=0.5u l=0.2u ng=1
XCW cb VSS VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1        $ holds not-OK while the bias is absent
XCIP vddok cb VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XCIN vddok cb VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=1
Cw6 vdiv VSS 2f

* SUPPLY LEVEL DETECTOR
* VREF can ramp with VDD, so the supply is also checked against a bandgap bridge of its own. The
* trip is VEB1 + (R1/R2) VT ln 24 plus the comparator's offset, 1.00 V hot to 1.07 V cold, and
* it falls by 25 to 36 mV once levelok is high.
XLSW1 level_vddsw PD level_sw VDD sg13_lv_pmos w=4u l=0.5u ng=1   $ stacked for low leakage at fast
XLSW2 level_sw PD VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1
XLSD level_vddsw PD VSS VSS sg13_lv_nmos w=0.5u l=0.2u ng=1        $ holds the bridge off the pair's gates

* BANDGAP BRIDGE
* Every resistor is made of the same 6.5 kohm rppd segment, so the ratios track.
XLRHA level_vddsw level_xa VSS rppd w=0.5u l=12.5u b=2          $ 3 segments shorted once OK
XLR1A level_xa level_x VSS rppd w=0.5u l=12.5u b=18             $ R1 = 22 segments
XLRHB level_vddsw level_ya VSS rppd w=0.5u l=12.5u b=2
XLR1B level_ya level_y VSS rppd w=0.5u l=12.5u b=18
XLR2 level_y level_q2 VSS rppd w=0.5u l=12.5u b=6               $ 7 segments, 1.8 uA a branch at the trip
XLQ1 VSS VSS level_x pnpMPA a=2p p=6u                           $ unit emitter
XLQ2 VSS VSS level_q2 pnpMPA a=48p p=144u                       $ 24 units
XLHYA level_xa level_okb level_vddsw VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ a few kohm against 19.5 kohm
XLHYB level_ya level_okb level_vddsw VDD sg13_lv_pmos w=1u l=0.13u ng=1
Cw7 level_vddsw VSS 5f
Cw8 level_x VSS 5f
Cw9 level_y VSS 5f
Cw10 level_xa VSS 2f
Cw11 level_ya VSS 2f

* COMPARATOR
* The tail is a resistor on the bridge's own level, so the comparator decides as soon as the
* bridge is up after a release and does not wait for VBN. Y - X moves by about a quarter of a
* supply step, so the input offset counts about four times in the trip.
XLIA level_ca level_x level_tail VSS sg13_lv_nmos w=8u l=2u ng=2  $ 16 um2, offset against gate load
XLIB level_cb level_y level_tail VSS sg13_lv_nmos w=8u l=2u ng=2
XLRT level_tail level_ts VSS rppd w=0.5u l=12.5u b=18           $ about 3 uA
XLTS level_ts PDB VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1          $ breaks the pair's leakage path in power-down
XLMH level_vddm PD VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2        $ long for low leakage at fast
XLLA level_ca level_ca level_vddm VDD sg13_lv_pmos w=4u l=1u ng=1  $ small, so the gates move fast after a release
XLLB level_cb level_cb level_vddm VDD sg13_lv_pmos w=4u l=1u ng=1
XLCA level_out level_ca level_vddm VDD sg13_lv_pmos w=4u l=1u ng=1
XLCB level_nm level_cb level_vddm VDD sg13_lv_pmos w=4u l=1u ng=1
* The 8:9 mirror holds level_out high, not OK, when both sides carry the same current, as they
* do below about 0.6 V where the PNPs are off.
XLNM level_nm level_nm VSS VSS sg13_lv_nmos w=4.5u l=2u ng=1
XLNO level_out level_nm level_ns VSS sg13_lv_nmos w=4u l=2u ng=1
XLNS level_ns PDB VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1          $ as XLTS, under the output mirror
Cw12 level_tail VSS 3f
Cw13 level_vddm VSS 3f
Cw14 level_ca VSS 3f
Cw15 level_cb VSS 3f
Cw16 level_nm VSS 3f
Cw17 level_out VSS 3f

* POWER-DOWN CLAMPS
* Both mirror gates and level_out sit at VDD in power-down, so after a release level_out stays
* high until the side with more current turns its own mirror on.
XLCLA level_ca PDB VDD VDD sg13_lv_pmos w=0.5u l=0.2u ng=1
XLCLB level_cb PDB VDD VDD sg13_lv_pmos w=0.5u l=0.2u ng=1
XLCLM level_nm PD VSS VSS sg13_lv_nmos w=0.5u l=0.2u ng=1
XLCLO level_out PDB VDD VDD sg13_lv_pmos w=0.5u l=0.2u ng=1

* OUTPUT
XLOIP level_outb level_out VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XLOIN level_outb level_out VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XLGP1 level_okb level_outb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XLGP2 level_okb PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XLGN1 level_okb level_outb level_g VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XLGN2 level_g PDB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XLOP levelok level_okb VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XLON levelok level_okb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* XLOC and XLOD hold level_okb high and levelok low on a fast ramp, while the supply is still
* too low for the gates to drive.
XLOC VDD level_okb cap_cmim w=5u l=5u                           $ 37 fF
XLOD levelok VSS cap_cmim w=3u l=3u                             $ 14 fF
Cw18 level_outb VSS 2f
Cw19 level_okb VSS 2f
Cw20 level_g VSS 1f
Cw21 level_sw VSS 2f
Cw22 level_ts VSS 1f
Cw23 level_ns VSS 1f

* BIASOK GATE
XGN1 okb curok g1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGN2 g1 vrefok g2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGN3 g2 vddok g3 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGN4 g3 PDB g4 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGN5 g4 levelok VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGP1 okb curok VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XGP2 okb vrefok VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XGP3 okb vddok VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XGP4 okb PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XGP5 okb levelok VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XOP BIASOK okb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XON BIASOK okb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* POWER-DOWN CLAMPS
XPD1 nbias PD VSS VSS sg13_lv_nmos w=0.5u l=0.2u ng=1
XPD2 pbias PDB VDD VDD sg13_lv_pmos w=0.5u l=0.2u ng=1
XPD3 VBN PD VSS VSS sg13_lv_nmos w=1u l=0.2u ng=1
XPD4 VBP PDB VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1

.ends
