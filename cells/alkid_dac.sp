.subckt alkid_dac VDD VSS VBN VBP PD PDB VREF VGN THR3 THR2 THR1 THR0 INT

* REFERENCE DIVIDER
* Equal rhigh units set the 0.3 ratio, so the sheet and head resistance cancel.
XRD0 VREF DV1 VSS rhigh w=0.5u l=31u b=0
XRD1 DV1 DV2 VSS rhigh w=0.5u l=31u b=0
XRD2 DV2 DV3 VSS rhigh w=0.5u l=31u b=0
XRD3 DV3 DV4 VSS rhigh w=0.5u l=31u b=0
XRD4 DV4 DV5 VSS rhigh w=0.5u l=31u b=0
XRD5 DV5 DV6 VSS rhigh w=0.5u l=31u b=0
XRD6 DV6 VD VSS rhigh w=0.5u l=31u b=0
XRD7 VD DV8 VSS rhigh w=0.5u l=31u b=0
XRD8 DV8 DV9 VSS rhigh w=0.5u l=31u b=0
XRD9 DV9 DB VSS rhigh w=0.5u l=31u b=0
XMDS DB PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; wide so its drop stays below 0.1% of the tap

* LEVEL AMPLIFIER
XMT TAIL VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1 ; one bias unit, 5 uA
XMI1 N1 VD TAIL VDD sg13_lv_pmos w=4u l=1u ng=2 ; PMOS pair for the 0.15 V input level
XMI2 OUTA X TAIL VDD sg13_lv_pmos w=4u l=1u ng=2
XML1 N1 N1 VSS VSS sg13_lv_nmos w=2.5u l=2u ng=1 ; five times XMA
XML2 OUTA N1 VSS VSS sg13_lv_nmos w=2.5u l=2u ng=1
XCC OUTA VSS cap_cmim w=36u l=36u ; 2 pF dominant pole, ten times below the mirror pole
XMOFF OUTA PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* LEVEL CURRENT
* XMA is a fifth of a load device at a fifth of its current, so the amplifier output
* rests where its own load does and the systematic offset stays small.
XMA DA OUTA VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMPD DA DA VDD VDD sg13_lv_pmos w=0.7u l=2.8u ng=1 ; 2 um2 for XMPX against XMPG, short enough to keep the mirror pole out of the level loop
XMPX X DA VDD VDD sg13_lv_pmos w=0.7u l=2.8u ng=1
XMPG VGA DA VDD VDD sg13_lv_pmos w=0.7u l=2.8u ng=1
XMPU DA PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XRX1 X RX1 VSS rhigh w=0.5u l=31u b=0
XRX2 RX1 RX2 VSS rhigh w=0.5u l=31u b=0
XRX3 RX2 VSS VSS rhigh w=0.5u l=31u b=0
XRG1 VGA RG1 VSS rhigh w=0.5u l=31u b=0
XRG2 RG1 RG2 VSS rhigh w=0.5u l=31u b=0
XRG3 RG2 VGN VSS rhigh w=0.5u l=31u b=0

* THRESHOLD UNITS
* A unit is two 0.15u x 1u devices in series, which keeps T1's channel length.
* A single 0.15u x 2u device sits about 20 mV lower in threshold and gives 25% more current.
XSW0 INT THR0 DM0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XU0_0A DM0 VGA UM0_0 VSS sg13_lv_nmos w=0.15u l=1u ng=1
XU0_0B UM0_0 VGA VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XSW1 INT THR1 DM1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XU1_0A DM1 VGA UM1_0 VSS sg13_lv_nmos w=0.15u l=1u ng=1
XU1_0B UM1_0 VGA VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XU1_1A DM1 VGA UM1_1 VSS sg13_lv_nmos w=0.15u l=1u ng=1
XU1_1B UM1_1 VGA VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XSW2 INT THR2 DM2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XU2_0A DM2 VGA UM2_0 VSS sg13_lv_nmos w=0.15u l=1u ng=1
XU2_0B UM2_0 VGA VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XU2_1A DM2 VGA UM2_1 VSS sg13_lv_nmos w=0.15u l=1u ng=1
XU2_1B UM2_1 VGA VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XU2_2A DM2 VGA UM2_2 VSS sg13_lv_nmos w=0.15u l=1u ng=1
XU2_2B UM2_2 VGA VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XU2_3A DM2 VGA UM2_3 VSS sg13_lv_nmos w=0.15u l=1u ng=1
XU2_3B UM2_3 VGA VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XSW3 INT THR3 DM3 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XU3_0A DM3 VGA UM3_0 VSS sg13_lv_nmos w=0.15u l=1u ng=1
XU3_0B UM3_0 VGA VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XU3_1A DM3 VGA UM3_1 VSS sg13_lv_nmos w=0.15u l=1u ng=1
XU3_1B UM3_1 VGA VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XU3_2A DM3 VGA UM3_2 VSS sg13_lv_nmos w=0.15u l=1u ng=1
XU3_2B UM3_2 VGA VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XU3_3A DM3 VGA UM3_3 VSS sg13_lv_nmos w=0.15u l=1u ng=1
XU3_3B UM3_3 VGA VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XU3_4A DM3 VGA UM3_4 VSS sg13_lv_nmos w=0.15u l=1u ng=1
XU3_4B UM3_4 VGA VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XU3_5A DM3 VGA UM3_5 VSS sg13_lv_nmos w=0.15u l=1u ng=1
XU3_5B UM3_5 VGA VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XU3_6A DM3 VGA UM3_6 VSS sg13_lv_nmos w=0.15u l=1u ng=1
XU3_6B UM3_6 VGA VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XU3_7A DM3 VGA UM3_7 VSS sg13_lv_nmos w=0.15u l=1u ng=1
XU3_7B UM3_7 VGA VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1

* ZERO-SIGNAL REPLICA UNITS
XSR0 RD THR0 DR0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XR0_0A DR0 VGN RM0_0 VSS sg13_lv_nmos w=0.15u l=1u ng=1
XR0_0B RM0_0 VGN VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XSR1 RD THR1 DR1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XR1_0A DR1 VGN RM1_0 VSS sg13_lv_nmos w=0.15u l=1u ng=1
XR1_0B RM1_0 VGN VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XR1_1A DR1 VGN RM1_1 VSS sg13_lv_nmos w=0.15u l=1u ng=1
XR1_1B RM1_1 VGN VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XSR2 RD THR2 DR2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XR2_0A DR2 VGN RM2_0 VSS sg13_lv_nmos w=0.15u l=1u ng=1
XR2_0B RM2_0 VGN VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XR2_1A DR2 VGN RM2_1 VSS sg13_lv_nmos w=0.15u l=1u ng=1
XR2_1B RM2_1 VGN VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XR2_2A DR2 VGN RM2_2 VSS sg13_lv_nmos w=0.15u l=1u ng=1
XR2_2B RM2_2 VGN VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XR2_3A DR2 VGN RM2_3 VSS sg13_lv_nmos w=0.15u l=1u ng=1
XR2_3B RM2_3 VGN VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XSR3 RD THR3 DR3 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XR3_0A DR3 VGN RM3_0 VSS sg13_lv_nmos w=0.15u l=1u ng=1
XR3_0B RM3_0 VGN VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XR3_1A DR3 VGN RM3_1 VSS sg13_lv_nmos w=0.15u l=1u ng=1
XR3_1B RM3_1 VGN VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XR3_2A DR3 VGN RM3_2 VSS sg13_lv_nmos w=0.15u l=1u ng=1
XR3_2B RM3_2 VGN VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XR3_3A DR3 VGN RM3_3 VSS sg13_lv_nmos w=0.15u l=1u ng=1
XR3_3B RM3_3 VGN VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XR3_4A DR3 VGN RM3_4 VSS sg13_lv_nmos w=0.15u l=1u ng=1
XR3_4B RM3_4 VGN VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XR3_5A DR3 VGN RM3_5 VSS sg13_lv_nmos w=0.15u l=1u ng=1
XR3_5B RM3_5 VGN VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XR3_6A DR3 VGN RM3_6 VSS sg13_lv_nmos w=0.15u l=1u ng=1
XR3_6B RM3_6 VGN VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XR3_7A DR3 VGN RM3_7 VSS sg13_lv_nmos w=0.15u l=1u ng=1
XR3_7B RM3_7 VGN VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XMRD RD RD VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 ; weak inversion at 0.3 uA, saturated with INT at 0.95 V
XMRO INT RD VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1
XMRU RD PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* WIRE LOADS
CW1 INT VSS 10f
CW2 VGA VSS 10f
CW3 VGN VSS 5f
CW4 RD VSS 5f
.ends
