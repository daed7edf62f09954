.subckt alkid_vtbias VDD VSS VBN VBP PD PDB VGN VGP RGN RGP VGNF VGPF SETTLE

* NMOS LOOP
* The replicas carry one bias unit plus VGN over a resistor. The unit falls with the cold
* and slow corner, where T1's threshold current does not, and VGN rises there, so the sum
* follows the threshold current of T1 at every corner. 50 copies of T1 share it.
XNS rdn VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1           $ unit PMOS
XNF VDD rdn VGN VSS sg13_lv_nmos w=4u l=2u ng=2           $ VGS near 0.38 V puts rdn at 0.6 V
XNB1 VGN VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1          $ unit NMOS
XNB2 VGN VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1          $ unit NMOS

* VGN OVER A RESISTOR
* The DAC's level current (0.3 VREF over its rhigh string, 1.6 to 3.5 uA from slow to fast)
* returns into VGN and comes out of XNF's two units, so at typical and slow XNF runs below XYF's
* density and yn sits under VGN. XYR and the replica count are set with that current in place.
* A wider XYF matched the densities better but leaked 28 nA more in power-down at fast.
XYF yd rdn yn VSS sg13_lv_nmos w=2.3u l=2u ng=1
XYR yn VSS VSS rppd w=0.5u l=59.4u b=0                    $ 31 kohm
XYD yd yd VDD VDD sg13_lv_pmos w=4u l=4u ng=1
XYM rdn yd VDD VDD sg13_lv_pmos w=4u l=4u ng=1
XYU yd PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* PMOS LOOP BIAS
* As for the NMOS loop, VSG of VGP over a resistor adds to a share of one bias unit.
XPS rdp VBN VSS VSS sg13_lv_nmos w=0.75u l=2u ng=1        $ 0.37 of a unit
XZF zd rdp zp zp sg13_lv_pmos w=16u l=0.3u ng=4           $ own well, follows XPF
XZR VDD zp VSS rppd w=0.5u l=180u b=0                     $ 94 kohm, 3.6 uA at typical
XZD zd zd VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XZM rdp zd VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XZU zd PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* NMOS LOOP POLE AND CLAMPS
XND1 rdn PD VSS VSS sg13_lv_nmos w=0.5u l=0.2u ng=1
XND2 VGN PD VSS VSS sg13_lv_nmos w=1u l=0.2u ng=1
Cw1 VGN VSS 10f
Cw2 rdn VSS 5f
Cw5 yd VSS 2f
* rdn also carries about 0.35 pF of gates and drains. A small XNC puts the crossover above the
* pole-zero pair that XNF's output resistance makes with the VGN filter, whose lag took the
* margin below 60 deg at fast with 1 pF.
XNC rdn VSS cap_cmim w=13u l=13u                          $ 0.25 pF
Cw6 yn VSS 2f
Cw7 zd VSS 2f
Cw8 zp VSS 2f

* NMOS REPLICAS
XRN rdn RGN VSS VSS sg13_lv_nmos w=0.9u l=1u ng=6 m=50    $ 50 copies of T1

* PMOS LOOP
XRP rdp RGP VDD VDD sg13_lv_pmos w=3.12u l=1u ng=6 m=24   $ 24 copies of T2
XPF VSS rdp VGP VGP sg13_lv_pmos w=80u l=0.3u ng=16       $ own well and wide, so that rdp stays near 0.6 V
XPB1 VGP VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1          $ unit PMOS
XPB2 VGP VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1          $ unit PMOS
XPC rdp VSS cap_cmim w=14u l=14u                          $ dominant pole, 0.3 pF, small for a fast start
XPD1 rdp PDB VDD VDD sg13_lv_pmos w=0.5u l=0.2u ng=1
XPD2 VGP PDB VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1
Cw3 VGP VSS 10f
Cw4 rdp VSS 5f

* NMOS LOOP START BOOST
* Until XQN, six copies of T1 at VGN, outweighs a fiftieth of a unit, KN stays high and three
* bias units charge the pole capacitor beside XNS. The boost is off in steady state, so it takes
* no part in the loop's phase margin.
XQN KN VGN VSS VSS sg13_lv_nmos w=5.4u l=1u ng=36
XQNR KN VBP VDD VDD sg13_lv_pmos w=0.3u l=4u ng=1
XQNU KN PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XQNIP KNB KN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XQNIN KNB KN VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XNK1 BN VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1           $ unit PMOS
XNK2 BN VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1           $ unit PMOS
XNK3 BN VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1           $ unit PMOS
XNKS rdn KNB BN VDD sg13_lv_pmos w=1u l=0.13u ng=1
Cw9 KN VSS 2f

* PMOS LOOP START BOOST
* As for the NMOS loop, with six copies of T2 at VGP against a twenty-seventh of a unit.
XQP KPB VGP VDD VDD sg13_lv_pmos w=18.72u l=1u ng=36
XQPR KPB VBN VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1
XQPU KPB PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XQPIP KP KPB VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XQPIN KP KPB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XPK1 BP VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1           $ unit NMOS
XPKS rdp KP BP VSS sg13_lv_nmos w=1u l=0.13u ng=1
Cw10 KPB VSS 2f

* GATE BIAS FILTERS
* The squarer's bias resistors carry the gate couplings' tone current, up to 3 uA at 25 MHz.
* The RC keeps it out of the followers, where the replicas would rectify it and shift VGN.
* The resistor is low so that the gate couplings' recovery after SETTLE, which flows through
* it, moves VGNF and VGPF little. The DAC stays on VGN, because its level current returns
* through it.
XRFN VGN VGNF VSS rppd w=2u l=38.5u b=0                  $ 5 kohm, 48 ns with XCFN
XCFN VGNF VSS cap_cmim w=80u l=80u                      $ 9.6 pF
XRFP VGP VGPF VSS rppd w=2u l=38.5u b=0
XCFP VGPF VDD cap_cmim w=80u l=80u

* FILTER PRECHARGE
* While SETTLE is high, copies of XNF and XPF at their current density drive the filter
* capacitors from the loops' own pole nodes, so the filters start near their level when
* SETTLE falls. Both copies are off in power-down.
XENP ENB SETTLE VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XENQ ENB PDB VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XENN ENB SETTLE ENS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XENM ENS PDB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XEIP EN ENB VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XEIN EN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XNGS NGD ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XNG NGD rdn VGNF VSS sg13_lv_nmos w=8u l=2u ng=4          $ twice XNF
XNGT VGNF EN NGB VSS sg13_lv_nmos w=2u l=0.13u ng=1
XNGB1 NGB VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1         $ unit NMOS
XNGB2 NGB VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1         $ unit NMOS
XNGB3 NGB VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1         $ unit NMOS
XNGB4 NGB VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1         $ unit NMOS
XPGS PGD EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XPG PGD rdp VGPF VGPF sg13_lv_pmos w=40u l=0.3u ng=8      $ half XPF, own well
XPGT VGPF ENB PGB VDD sg13_lv_pmos w=2u l=0.13u ng=1
XPGB1 PGB VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1         $ unit PMOS
Cw11 ENB VSS 2f
Cw12 EN VSS 2f

.ends
