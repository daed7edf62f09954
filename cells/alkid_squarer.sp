.subckt alkid_squarer VDD VSS VBN VBP PD PDB SETTLE VG VGN VGP INT

* SETTLE COMPLEMENT
XMSI1 SETTLEB SETTLE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMSI2 SETTLEB SETTLE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* T1 GATE COUPLING AND BIAS
XC1 G1 VG cap_cmim w=18.5u l=18.5u ; 515f, about 20x the G1 load with the rppd end of XR1; 0.952 at 25 MHz, as G2
XMP1N VGN PDB B1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XR1 B1 G1 VSS rppd w=0.5u l=390u b=0 ; about 200 kohm, corner 1.4 MHz; rppd alone keeps it in 1 to 2 MHz over the corners
XMS1 VGN SETTLE G1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ; four times the first cut: at slow 0.3 um left G1 off VGN when SETTLE fell (window-settling)
XMD1 G1 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* T2 GATE COUPLING AND BIAS
XC2 G2 VG cap_cmim w=21.2u l=21.2u ; 675f, about 20x the G2 load with the rppd end of XR2; 0.952 at 25 MHz, as G1
XMP2P VGP PD B2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XR2 B2 G2 VSS rppd w=0.5u l=270u b=0 ; about 140 kohm, corner 1.4 MHz, rppd alone as for XR1
XMS2 VGP SETTLEB G2 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; with XMS1, the two gates store offsets within 8% of each other at slow
XMD2 G2 PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* SQUARE-LAW PAIR
XT1 D1 G1 VSS VSS sg13_lv_nmos w=0.9u l=1u ng=6
XT2 D2 G2 VDD VDD sg13_lv_pmos w=3.12u l=1u ng=6

* SIGNAL MIRRORS
* The mirrors carry no standing bias. A diode and its copy keep the mean current at any speed,
* and a bias would multiply the output conductance seen at INT.
XMH VDDM PD VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; shared header, drop under 10 mV at peak
XMN2 D2 D2 VSS VSS sg13_lv_nmos w=1.2u l=4u ng=1 ; 4.8 um2, since at 0.23 uA this pair set most of the residual's spread
XMN2O D1 D2 VSS VSS sg13_lv_nmos w=1.2u l=4u ng=1
XMP1 D1 D1 VDDM VDD sg13_lv_pmos w=5u l=0.5u ng=2 ; W/L 10 for VDSAT near 0.1 V, short for speed
XMP1O INT D1 VDDM VDD sg13_lv_pmos w=5u l=0.5u ng=2

* REPLICA GATES
XMRS1 VGN PDB GR1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRD1 GR1 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMRS2 VGP PD GR2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMRD2 GR2 PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* ZERO-SIGNAL REPLICA
* Same chain as the signal path plus XMN3R, so the replica current is sunk from INT.
XT1R D1R GR1 VSS VSS sg13_lv_nmos w=0.9u l=1u ng=6
XT2R D2R GR2 VDD VDD sg13_lv_pmos w=3.12u l=1u ng=6
XMN2R D2R D2R VSS VSS sg13_lv_nmos w=1.2u l=4u ng=1
XMN2RO D1R D2R VSS VSS sg13_lv_nmos w=1.2u l=4u ng=1
XMP1R D1R D1R VDDM VDD sg13_lv_pmos w=5u l=0.5u ng=2
XMP1RO D3R D1R VDDM VDD sg13_lv_pmos w=5u l=0.5u ng=2
XMN3R D3R D3R VSS VSS sg13_lv_nmos w=0.6u l=16u ng=1 ; VGS near 0.5 V, so D3R sits where the bench holds INT; 9.6 um2 for matching
XMN3RO INT D3R VSS VSS sg13_lv_nmos w=0.6u l=16u ng=1
.ends
