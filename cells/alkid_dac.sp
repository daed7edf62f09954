.subckt alkid_dac VDD VSS VBN VBP PD PDB VREF VGN THR3 THR2 THR1 THR0 INT

* REFERENCE DIVIDER
* Equal rhigh units set the 0.3 ratio, so the sheet and head resistance cancel.
XRD0 VREF DV1 VSS rhigh w=1u l=62u b=0
XRD1 DV1 DV2 VSS rhigh w=1u l=62u b=0
XRD2 DV2 DV3 VSS rhigh w=1u l=62u b=0
XRD3 DV3 DV4 VSS rhigh w=1u l=62u b=0
XRD4 DV4 DV5 VSS rhigh w=1u l=62u b=0
XRD5 DV5 DV6 VSS rhigh w=1u l=62u b=0
XRD6 DV6 VD VSS rhigh w=1u l=62u b=0
XRD7 VD DV8 VSS rhigh w=1u l=62u b=0
XRD8 DV8 DV9 VSS rhigh w=1u l=62u b=0
XRD9 DV9 DB VSS rhigh w=1u l=62u b=0
XMDS DB PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; wide so its drop stays below 0.1% of the tap

* LEVEL AMPLIFIER
XMT1 TM VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1 ; two stacked units, about 2.5 uA
XMT2 TAIL VBP TM VDD sg13_lv_pmos w=8u l=2u ng=1
* PMOS pair for the 0.15 V input level, in weak inversion at 31 uS, 2.4 times the load's gm, so
* the load's offset counts less than half at the input.
XMI1 N1 VD TAIL VDD sg13_lv_pmos w=16u l=1u ng=4
XMI2 OUTA X TAIL VDD sg13_lv_pmos w=16u l=1u ng=4
* Load of 9 um2 at W/L 1/4, at a lower gm than the pair: its share of the level's spread is about
* a fifth of the 1u x 2u load's. N1 stays 0.23 V below TAIL at slow.
XML1 N1 N1 VSS VSS sg13_lv_nmos w=1.5u l=6u ng=1
XML2 OUTA N1 VSS VSS sg13_lv_nmos w=1.5u l=6u ng=1
XCC CZ VSS cap_cmim w=35u l=35u ; 1.8 pF dominant pole
* 13 kohm in series: a zero near 7 MHz that gives back the phase of the N1 and DA poles
XRZ1 OUTA RZ1 VSS rppd w=1u l=25u b=0
XRZ2 RZ1 CZ VSS rppd w=1u l=25u b=0
XMOFF OUTA PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* Silicided gate resistor of about 15 ohm. The loops bench raises its sheet resistance to
* open the loop at XMA's gate, so rsil must stay unused elsewhere in that bench.
XRB OUTA AG VSS rsil w=1u l=1u b=0

* START BOOST
* XMQ is a copy of XMA. Until it carries about two fifths of the level current, KS stays high and
* two bias units charge XCC beside the tail. The boost is off once the loop has settled, so
* it takes no part in the loop's phase margin. XMQ reads XCC's plate CZ, not OUTA, so that the
* boost current's drop across XRZ does not end the boost early.
XMBS0 BS0 VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XMBK0 BS0 KS OUTA VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMBS1 BS1 VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XMBK1 BS1 KS OUTA VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMQ KS CZ VSS VSS sg13_lv_nmos w=3u l=6u ng=1
XMQR KS VBP VDD VDD sg13_lv_pmos w=1.5u l=2u ng=1 ; three sixteenths of a unit
XMQU KS PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* LEVEL CURRENT
* XMA runs at the current density of a load device, so the amplifier output rests where its
* own load does and the systematic offset stays small.
XMA DA AG VSS VSS sg13_lv_nmos w=3u l=6u ng=1
* 8 um2 each, so XMPX against XMPG moves the level by about 0.5% rms. DA keeps XMA saturated
* at 1.14 V.
XMPD DA DA SMD VDD sg13_lv_pmos w=2u l=4u ng=1
XMPX X DA SMX VDD sg13_lv_pmos w=2u l=4u ng=1
XMPG VGA DA SMG VDD sg13_lv_pmos w=2u l=4u ng=1
XMPU DA PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XRMD VDD SMD VSS rhigh w=4u l=62u b=0 ; 50 mV of degeneration for the mirror's matching
XRMX VDD SMX VSS rhigh w=4u l=62u b=0
XRMG VDD SMG VSS rhigh w=4u l=62u b=0
XRX1 X RX1 VSS rhigh w=4u l=62u b=0 ; 4u wide, 21 kohm a segment, so the 2.4 uA level current drops 0.3 VREF over three
XRX2 RX1 RX2 VSS rhigh w=4u l=62u b=0
XRX3 RX2 VSS VSS rhigh w=4u l=62u b=0
XRG1 VGA RG1 VSS rhigh w=4u l=62u b=0
XRG2 RG1 RG2 VSS rhigh w=4u l=62u b=0
XRG3 RG2 VGN VSS rhigh w=4u l=62u b=0

* THRESHOLD UNITS
* A unit is four 0.3u x 1u devices of two T1 fingers each in series, so W/L stays at
* 0.15u/2u and T1's channel length is kept. The area is four times that of two single
* fingers in series, for matching.
XSW0 INT THR0 DM0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XU0_0A DM0 VGA UM0_0A VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU0_0B UM0_0A VGA UM0_0B VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU0_0C UM0_0B VGA UM0_0C VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU0_0D UM0_0C VGA VSS VSS sg13_lv_nmos w=0.3u l=1u ng=2
XSW1 INT THR1 DM1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XU1_0A DM1 VGA UM1_0A VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU1_0B UM1_0A VGA UM1_0B VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU1_0C UM1_0B VGA UM1_0C VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU1_0D UM1_0C VGA VSS VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU1_1A DM1 VGA UM1_1A VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU1_1B UM1_1A VGA UM1_1B VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU1_1C UM1_1B VGA UM1_1C VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU1_1D UM1_1C VGA VSS VSS sg13_lv_nmos w=0.3u l=1u ng=2
XSW2 INT THR2 DM2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XU2_0A DM2 VGA UM2_0A VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU2_0B UM2_0A VGA UM2_0B VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU2_0C UM2_0B VGA UM2_0C VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU2_0D UM2_0C VGA VSS VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU2_1A DM2 VGA UM2_1A VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU2_1B UM2_1A VGA UM2_1B VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU2_1C UM2_1B VGA UM2_1C VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU2_1D UM2_1C VGA VSS VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU2_2A DM2 VGA UM2_2A VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU2_2B UM2_2A VGA UM2_2B VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU2_2C UM2_2B VGA UM2_2C VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU2_2D UM2_2C VGA VSS VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU2_3A DM2 VGA UM2_3A VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU2_3B UM2_3A VGA UM2_3B VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU2_3C UM2_3B VGA UM2_3C VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU2_3D UM2_3C VGA VSS VSS sg13_lv_nmos w=0.3u l=1u ng=2
XSW3 INT THR3 DM3 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XU3_0A DM3 VGA UM3_0A VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU3_0B UM3_0A VGA UM3_0B VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU3_0C UM3_0B VGA UM3_0C VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU3_0D UM3_0C VGA VSS VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU3_1A DM3 VGA UM3_1A VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU3_1B UM3_1A VGA UM3_1B VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU3_1C UM3_1B VGA UM3_1C VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU3_1D UM3_1C VGA VSS VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU3_2A DM3 VGA UM3_2A VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU3_2B UM3_2A VGA UM3_2B VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU3_2C UM3_2B VGA UM3_2C VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU3_2D UM3_2C VGA VSS VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU3_3A DM3 VGA UM3_3A VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU3_3B UM3_3A VGA UM3_3B VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU3_3C UM3_3B VGA UM3_3C VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU3_3D UM3_3C VGA VSS VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU3_4A DM3 VGA UM3_4A VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU3_4B UM3_4A VGA UM3_4B VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU3_4C UM3_4B VGA UM3_4C VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU3_4D UM3_4C VGA VSS VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU3_5A DM3 VGA UM3_5A VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU3_5B UM3_5A VGA UM3_5B VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU3_5C UM3_5B VGA UM3_5C VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU3_5D UM3_5C VGA VSS VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU3_6A DM3 VGA UM3_6A VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU3_6B UM3_6A VGA UM3_6B VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU3_6C UM3_6B VGA UM3_6C VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU3_6D UM3_6C VGA VSS VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU3_7A DM3 VGA UM3_7A VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU3_7B UM3_7A VGA UM3_7B VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU3_7C UM3_7B VGA UM3_7C VSS sg13_lv_nmos w=0.3u l=1u ng=2
XU3_7D UM3_7C VGA VSS VSS sg13_lv_nmos w=0.3u l=1u ng=2

* ZERO-SIGNAL REPLICA UNITS
XSR0 RD THR0 DR0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XR0_0A DR0 VGN RM0_0A VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR0_0B RM0_0A VGN RM0_0B VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR0_0C RM0_0B VGN RM0_0C VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR0_0D RM0_0C VGN VSS VSS sg13_lv_nmos w=0.3u l=1u ng=2
XSR1 RD THR1 DR1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XR1_0A DR1 VGN RM1_0A VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR1_0B RM1_0A VGN RM1_0B VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR1_0C RM1_0B VGN RM1_0C VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR1_0D RM1_0C VGN VSS VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR1_1A DR1 VGN RM1_1A VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR1_1B RM1_1A VGN RM1_1B VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR1_1C RM1_1B VGN RM1_1C VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR1_1D RM1_1C VGN VSS VSS sg13_lv_nmos w=0.3u l=1u ng=2
XSR2 RD THR2 DR2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XR2_0A DR2 VGN RM2_0A VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR2_0B RM2_0A VGN RM2_0B VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR2_0C RM2_0B VGN RM2_0C VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR2_0D RM2_0C VGN VSS VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR2_1A DR2 VGN RM2_1A VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR2_1B RM2_1A VGN RM2_1B VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR2_1C RM2_1B VGN RM2_1C VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR2_1D RM2_1C VGN VSS VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR2_2A DR2 VGN RM2_2A VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR2_2B RM2_2A VGN RM2_2B VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR2_2C RM2_2B VGN RM2_2C VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR2_2D RM2_2C VGN VSS VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR2_3A DR2 VGN RM2_3A VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR2_3B RM2_3A VGN RM2_3B VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR2_3C RM2_3B VGN RM2_3C VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR2_3D RM2_3C VGN VSS VSS sg13_lv_nmos w=0.3u l=1u ng=2
XSR3 RD THR3 DR3 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XR3_0A DR3 VGN RM3_0A VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR3_0B RM3_0A VGN RM3_0B VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR3_0C RM3_0B VGN RM3_0C VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR3_0D RM3_0C VGN VSS VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR3_1A DR3 VGN RM3_1A VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR3_1B RM3_1A VGN RM3_1B VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR3_1C RM3_1B VGN RM3_1C VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR3_1D RM3_1C VGN VSS VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR3_2A DR3 VGN RM3_2A VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR3_2B RM3_2A VGN RM3_2B VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR3_2C RM3_2B VGN RM3_2C VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR3_2D RM3_2C VGN VSS VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR3_3A DR3 VGN RM3_3A VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR3_3B RM3_3A VGN RM3_3B VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR3_3C RM3_3B VGN RM3_3C VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR3_3D RM3_3C VGN VSS VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR3_4A DR3 VGN RM3_4A VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR3_4B RM3_4A VGN RM3_4B VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR3_4C RM3_4B VGN RM3_4C VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR3_4D RM3_4C VGN VSS VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR3_5A DR3 VGN RM3_5A VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR3_5B RM3_5A VGN RM3_5B VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR3_5C RM3_5B VGN RM3_5C VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR3_5D RM3_5C VGN VSS VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR3_6A DR3 VGN RM3_6A VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR3_6B RM3_6A VGN RM3_6B VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR3_6C RM3_6B VGN RM3_6C VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR3_6D RM3_6C VGN VSS VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR3_7A DR3 VGN RM3_7A VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR3_7B RM3_7A VGN RM3_7B VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR3_7C RM3_7B VGN RM3_7C VSS sg13_lv_nmos w=0.3u l=1u ng=2
XR3_7D RM3_7C VGN VSS VSS sg13_lv_nmos w=0.3u l=1u ng=2
XMRD RD RD VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 ; weak inversion at 0.3 uA, saturated with INT at 0.95 V
XMRO INT RD VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1
XMRU RD PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* WIRE LOADS
CW1 INT VSS 10f
CW2 VGA VSS 10f
CW3 VGN VSS 5f
CW4 RD VSS 5f
CW5 AG VSS 2f
.ends
