.subckt alkid_conveyor VDD VSS VBN VBP PD PDB SETTLE INP INN VG GATEOK

* LOCAL REFERENCE
* Two thirds of the current come from one bias unit on VBN, which holds over the supply. The
* rest comes from (VDD - VSG) / R, which falls less than the unit at the cold corners.
XMREF PREF PREF VDD VDD sg13_lv_pmos w=20u l=1u ng=4
XMREFS PREF PDB REFT VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ; one switch for both branches, so one device leaks in power-down
XRREF REFT VSS VSS rppd w=0.5u l=520u b=0          ; 1.7 uA at slow
XMREFV REFT VBN VSS VSS sg13_lv_nmos w=1.9u l=2u ng=1 ; about one bias unit
XMREFU PREF PDB VDD VDD sg13_lv_pmos w=0.5u l=0.25u ng=1

* NMOS LINE
XMSN NREF PREF VDD VDD sg13_lv_pmos w=20u l=1u ng=4
XMND NREF NREF VSS VSS sg13_lv_nmos w=12u l=1u ng=2  ; full unit current, since NREF also holds the 96 um gate of XMB
XMNDD NREF PD VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

* FOLLOWER REPLICA
* One NMOS and one PMOS replica in series with the PMOS gate at VSS, so nothing sets the
* replica midpoint but the devices themselves. Power-down holds GNREF at VDD, near its level.
XMSR GNREF PREF VDD VDD sg13_lv_pmos w=20u l=1u ng=4
XMRN GNREF GNREF XR VSS sg13_lv_nmos w=4u l=0.5u ng=1 ; a third of a follower
XMRP RPB VSS XR XR sg13_lv_pmos w=8u l=0.5u ng=2
XMRS RPB PDB VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1
XMRU GNREF PDB VDD VDD sg13_lv_pmos w=0.5u l=0.25u ng=1

* GATE DETECTOR
* A copy of the replica stack with its gates on GNP and GNN carries the replica's current once
* the follower gates are at their level, and GATEOK rises when it passes two thirds of that, 10
* to 20 mV below the level. A power-up with PD low starts the couplings from 0 V, far below the
* level that power-down leaves, so the sequencer waits for GATEOK. The stack runs only while
* SETTLE is high, and its mirror hangs from the output header, so power-down leaves it no supply.
XMDNP SD GNP XRS VSS sg13_lv_nmos w=4u l=0.5u ng=1    ; each as XMRN
XMDNN SD GNN XRS VSS sg13_lv_nmos w=4u l=0.5u ng=1
XMDP DPB VSS XRS XRS sg13_lv_pmos w=16u l=0.5u ng=4   ; two of XMRP
XMDS DPB SETTLE DPQ VSS sg13_lv_nmos w=2u l=0.25u ng=1
XMDQ DPQ PDB VSS VSS sg13_lv_nmos w=1u l=1u ng=1      ; long, since SETTLE is high in power-down too
XMDM SD SD VDDO VDD sg13_lv_pmos w=20u l=0.5u ng=4    ; wide, so SD leaves the sensing pair 60 mV above VDSAT at slow
XMDO DET SD VDDO VDD sg13_lv_pmos w=10u l=0.5u ng=2   ; half of XMDM, one replica current at the level
XMDK DET NREF VSS VSS sg13_lv_nmos w=6u l=1u ng=2     ; half of XMND, 0.65 to 0.67 of the mirrored level current
* Until the bias runs, DET has no pull-down but XMDD in power-down, and a fast supply step can
* lift it. BIASOK is low until then anyway, and the boost has no current to switch.
XMDD DET PD VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1
XMDI1 DETB DET VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMDI2 DETB DET VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDI3 GATEOK DETB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMDI4 GATEOK DETB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* CHARGE BOOST
* About four replica currents into GNREF while SETTLE is high and the gates are low. The fast
* path then charges the couplings from 0 V in about 200 ns at slow, where one replica current
* took over 600 ns.
XMBS BST PREF VDD VDD sg13_lv_pmos w=40u l=0.5u ng=8
XMBW BSW DET BST VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMBX GNREF SETTLEB BSW VDD sg13_lv_pmos w=4u l=0.13u ng=1

* SETTLE INVERTER
XMI1 SETTLEB SETTLE VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
XMI2 SETTLEB SETTLE VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1

* INPUT LEG P
* While SETTLE is high the NMOS gate also sees XRFP, a 6 MHz corner that lets the tone through,
* so little of it is stored when the corner returns to 1.2 MHz.
XCNP INP GNP cap_cmim w=31.6u l=31.6u             ; 1.5 pF, 0.98 of the tone reaches the gate
XCPP INP GPP cap_cmim w=31.6u l=31.6u
XRNP GNREF GNP VSS rppd w=0.5u l=140u b=0          ; 78 kohm at slow, 1.2 to 1.8 MHz over the corners
XRPP VSS GPP VSS rppd w=0.5u l=140u b=0
XRFP GNP FNP VSS rppd w=0.5u l=30u b=0
XSFP FNP SETTLEB GNREF VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; small, for little charge on release
XMNP AP GNP XP VSS sg13_lv_nmos w=12u l=0.5u ng=3
XMPP BP GPP XP XP sg13_lv_pmos w=24u l=0.5u ng=6    ; bulk at source

* INPUT LEG N
* Drains sit near the rails through switches that open in power-down.
XCNN INN GNN cap_cmim w=31.6u l=31.6u
XCPN INN GPN cap_cmim w=31.6u l=31.6u
XRNN GNREF GNN VSS rppd w=0.5u l=140u b=0
XRPN VSS GPN VSS rppd w=0.5u l=140u b=0
XRFN GNN FNN VSS rppd w=0.5u l=30u b=0
XSFN FNN SETTLEB GNREF VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNN AN GNN XN VSS sg13_lv_nmos w=12u l=0.5u ng=3
XMPN BN GPN XN XN sg13_lv_pmos w=24u l=0.5u ng=6
XMAN AN PD VDD VDD sg13_lv_pmos w=2u l=0.25u ng=1
XMBN BN PDB VSS VSS sg13_lv_nmos w=1u l=0.25u ng=1

* INPUT RESISTOR
* The centre tap stays open (see conveyor-centre-tap). XCIN cancels the pole that Cf and the
* output Cgd make across Rz.
* A third of Rin is rsil. Its temperature coefficient lowers Rin at the cold corners and its wider
* process spread raises Rin with wcs passives, so G holds where the followers alone would move it.
XRIP XP RSP VSS rppd w=1u l=4.18u b=0
XRSP RSP RTAP VSS rsil w=0.5u l=34u b=0
XRSN RTAP RSN VSS rsil w=0.5u l=34u b=0
XRIN RSN XN VSS rppd w=1u l=4.18u b=0
XCIN XP XN cap_cmim w=13u l=13u

* FOLD
XMA AP PREF VDD VDD sg13_lv_pmos w=100u l=1u ng=20   ; with XMSM, 1.4 times the 22 uA signal peak at slow
XMB BP NREF VSS VSS sg13_lv_nmos w=96u l=1u ng=16
XMCP ZP VCP AP VDD sg13_lv_pmos w=10u l=0.25u ng=2
XMCN ZN VCN BP VSS sg13_lv_nmos w=15u l=0.25u ng=3 ; wide, for a small VDSAT at ff and 1.14 V

* VG SERVO
* The servo holds the mean of VG at VDD / 2 by trimming the current into AP. XCLP hangs from
* VT, so the filter starts at zero error on release. While SETTLE is high XRLF shortens the
* filter from 1 us to about 0.25 us and a stiff divider holds VT against the filter current. The
* pair and its mirror hang from the output header, so power-down leaves them no supply.
XMVT VTT PD VDD VDD sg13_lv_pmos w=4u l=0.25u ng=1
XRVT1 VTT VT VSS rhigh w=0.5u l=148u b=0
XRVT2 VT VSS VSS rhigh w=0.5u l=148u b=0
XSVT1 VTT SETTLEB VTS1 VDD sg13_lv_pmos w=2u l=0.13u ng=1
XRVT3 VTS1 VT VSS rhigh w=0.5u l=14.8u b=0
XRVT4 VT VTS2 VSS rhigh w=0.5u l=14.8u b=0
XSVT2 VTS2 SETTLE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XRLP VG VGL VSS rhigh w=0.5u l=368u b=0
XRLF VG VGLF VSS rhigh w=0.5u l=100u b=0
XSLN VGLF SETTLE VGL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSLP VGLF SETTLEB VGL VDD sg13_lv_pmos w=1u l=0.13u ng=1
XCLP VGL VT cap_cmim w=26u l=26u
XMS1 SP VGL ST VSS sg13_lv_nmos w=8u l=2u ng=2
XMS2 VDDO VT ST VSS sg13_lv_nmos w=8u l=2u ng=2
XMST ST NREF VSS VSS sg13_lv_nmos w=12u l=1u ng=2
XMSD SP SP VDDO VDD sg13_lv_pmos w=2.5u l=0.25u ng=1 ; short, so SP slews in tens of ns on release
XMSM AP SP VDDO VDD sg13_lv_pmos w=20u l=0.25u ng=4

* CASCODE GATES
XMCPH CPH PD VDD VDD sg13_lv_pmos w=2u l=0.25u ng=1
XRCP CPH CPA VSS rppd w=0.5u l=90u b=0             ; 0.14 V across XMA at slow
XMCPR VCP VCP CPA VDD sg13_lv_pmos w=1.5u l=0.25u ng=1
XMCPS VCP NREF VSS VSS sg13_lv_nmos w=6u l=1u ng=1
XMCNS VCN PREF VDD VDD sg13_lv_pmos w=10u l=1u ng=2
XMCNR VCN VCN CNA VSS sg13_lv_nmos w=1.5u l=0.25u ng=1
XRCN CNA VSS VSS rppd w=0.5u l=66u b=0             ; 0.12 V across XMB at slow
XMCND VCN PD VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1

* CLASS-AB CONTROL
XMOPR FPA FPA VDDO VDD sg13_lv_pmos w=6u l=0.25u ng=1 ; on VDDO, so the header drop cancels
XMFPR VFP VFP FPA FPA sg13_lv_pmos w=8u l=0.25u ng=2
XMFPS VFP NREF VSS VSS sg13_lv_nmos w=12u l=1u ng=2
XMFNS VFN PREF VDD VDD sg13_lv_pmos w=20u l=1u ng=4
XMFNR VFN VFN FNA VSS sg13_lv_nmos w=4u l=0.25u ng=1
XMONR FNA FNA VSS VSS sg13_lv_nmos w=2u l=0.25u ng=1
XMFND VFN PD VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1
XMFP ZN VFP ZP ZP sg13_lv_pmos w=16u l=0.25u ng=4
XMFN ZP VFN ZN VSS sg13_lv_nmos w=10u l=0.25u ng=2

* OUTPUT
* Power-down opens the header and pulls ZN low, so ZP, VG and ZN rest at VSS with no current
* through Rz.
XMOH VDDO PD VDD VDD sg13_lv_pmos w=20u l=0.25u ng=4
XMOP VG ZP VDDO VDD sg13_lv_pmos w=16u l=0.25u ng=4
XMON VG ZN VSS VSS sg13_lv_nmos w=8u l=0.25u ng=2
XMZD ZN PD VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1
XRZA ZP VG VSS rppd w=0.5u l=73.9u b=0             ; Rz = Rza || Rzb, 20 kohm at slow
XRZB VG ZN VSS rppd w=0.5u l=73.9u b=0
XCFA ZP VG cap_cmim w=2u l=2u                       ; damps the output loop
XCFB VG ZN cap_cmim w=2u l=2u

* WIRE LOADS
Cw1 VG VSS 20f
Cw2 ZP VSS 10f
Cw3 ZN VSS 10f
Cw4 XP VSS 10f
Cw5 XN VSS 10f
Cw6 AP VSS 10f
Cw7 BP VSS 10f
Cw8 GNREF VSS 5f
Cw9 SD VSS 5f
Cw10 DET VSS 5f
Cw11 DETB VSS 2f
Cw12 GATEOK VSS 5f
Cw13 XRS VSS 5f
Cw14 BSW VSS 2f
.ends alkid_conveyor
