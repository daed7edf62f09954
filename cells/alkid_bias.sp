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

* SUPPLY DETECTOR
* The divider compares 0.476 VDD with VREF, so the trip sits at 1.05 V.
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

* BIASOK GATE
XGN1 okb curok g1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGN2 g1 vrefok g2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGN3 g2 vddok g3 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGN4 g3 PDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGP1 okb curok VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XGP2 okb vrefok VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XGP3 okb vddok VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XGP4 okb PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XOP BIASOK okb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XON BIASOK okb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* POWER-DOWN CLAMPS
XPD1 nbias PD VSS VSS sg13_lv_nmos w=0.5u l=0.2u ng=1
XPD2 pbias PDB VDD VDD sg13_lv_pmos w=0.5u l=0.2u ng=1
XPD3 VBN PD VSS VSS sg13_lv_nmos w=1u l=0.2u ng=1
XPD4 VBP PDB VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1

.ends
