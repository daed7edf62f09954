.subckt alkid_conveyor VDD VSS VBN VBP PD PDB SETTLE INP INN VG

* GATE BIAS REPLICAS
XMB1 GNREF VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1      ; one VBP unit, 5 uA into the NMOS replica
XMR1 GNREF GNREF MID VSS sg13_lv_nmos w=10u l=0.3u ng=2 ; half of a follower, so each follower runs at twice its current
XMR2 GPREF GPREF MID MID sg13_lv_pmos w=20u l=0.3u ng=4 ; half of a follower
XMB2 GPREF VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1      ; one VBN unit, 5 uA out of the PMOS replica
XMD1 GNREF PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD2 GPREF PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* MIDPOINT AND OUTPUT REFERENCE
* MID anchors the replicas and the X nodes at half supply. REF takes the output return
* on its own divider, so that mirror offsets move VG and leave the follower headroom alone.
XMD3 DIVTOP PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XRD1 DIVTOP MID VSS rhigh w=0.5u l=60u b=0
XRD2 MID VSS VSS rhigh w=0.5u l=60u b=0
XRD3 DIVTOP REF VSS rhigh w=0.5u l=18u b=0              ; raised ratio offsets the sinking mirror error
XRD4 REF VSS VSS rhigh w=0.5u l=30u b=0

* SETTLE INVERTER
XMI1 SETTLEB SETTLE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMI2 SETTLEB SETTLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* INPUT LEG P
XCNP INP GNP cap_cmim w=26u l=26u                        ; 1 pF, so the gate capacitance costs under 3 percent
XCPP INP GPP cap_cmim w=26u l=26u
XRNP GNREF GNP VSS rppd w=0.5u l=208u b=0               ; about 110 kohm, high-pass near 1.4 MHz; rppd for a small spread over the corners
XRPP GPREF GPP VSS rppd w=0.5u l=208u b=0
XSNP GNP SETTLEB GNREF VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XSPP GPP SETTLE GPREF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNP AP GNP XP VSS sg13_lv_nmos w=20u l=0.3u ng=4        ; wide for weak inversion, low VGS and high gm per current
XMPP BP GPP XP XP sg13_lv_pmos w=40u l=0.3u ng=8         ; bulk at source to keep VSG low
XMAP AP AP VDD VDD sg13_lv_pmos w=10u l=0.25u ng=2
XMBP BP BP VSS VSS sg13_lv_nmos w=4u l=0.25u ng=1

* INPUT LEG N
XCNN INN GNN cap_cmim w=26u l=26u
XCPN INN GPN cap_cmim w=26u l=26u
XRNN GNREF GNN VSS rppd w=0.5u l=208u b=0
XRPN GPREF GPN VSS rppd w=0.5u l=208u b=0
XSNN GNN SETTLEB GNREF VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XSPN GPN SETTLE GPREF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNN AN GNN XN VSS sg13_lv_nmos w=20u l=0.3u ng=4
XMPN BN GPN XN XN sg13_lv_pmos w=40u l=0.3u ng=8
XMAN AN AN VDD VDD sg13_lv_pmos w=10u l=0.25u ng=2
XMBN BN BN VSS VSS sg13_lv_nmos w=4u l=0.25u ng=1

* INPUT RESISTOR
* The centre tap stays open. Tied to MID, the followers drove MID through Rin and MID set the
* replicas that bias the followers, so MID crept for microseconds after release.
XRIP XP RTAP VSS rppd w=1u l=9.5u b=0
XRIN RTAP XN VSS rppd w=1u l=9.5u b=0
XCIN XP XN cap_cmim w=22u l=22u                          ; lead zero against the mirror and output poles

* OUTPUTS
* Each leg drives its own output at six times its follower currents. ZN carries the opposite
* current into REF, so REF stays an AC ground without a low-impedance driver.
XMOP VG AP VDD VDD sg13_lv_pmos w=60u l=0.25u ng=12
XMON VG BP VSS VSS sg13_lv_nmos w=24u l=0.25u ng=6
XRZP VG REF VSS rppd w=1u l=23u b=0
XMOPN ZN AN VDD VDD sg13_lv_pmos w=60u l=0.25u ng=12
XMONN ZN BN VSS VSS sg13_lv_nmos w=24u l=0.25u ng=6
XRZN ZN REF VSS rppd w=1u l=23u b=0
XCD ZN VSS cap_cmim w=7.3u l=7.3u                        ; stands in for the squarer load on VG

* WIRE LOADS
Cw1 VG VSS 20f
Cw2 ZN VSS 20f
Cw3 XP VSS 5f
Cw4 XN VSS 5f
Cw5 MID VSS 10f
Cw6 REF VSS 10f
Cw7 AP VSS 5f
Cw8 AN VSS 5f
Cw9 BP VSS 5f
Cw10 BN VSS 5f
.ends alkid_conveyor
