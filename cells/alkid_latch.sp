.subckt alkid_latch VDD VSS STROBEB INP INN DEC

* TAIL
XMT TAIL STROBEB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2

* INPUT PAIR
* PMOS inputs because INT and HOLD sit near VR (0.35 to 0.4 V) at the trip.
* 32 um2 each: the input pair set most of the offset, and at 8 um2 the latch alone read a
* sigma of 2.2 mV over 20 samples, at 32 um2 1.35 mV.
XM1 X1 INP TAIL VDD sg13_lv_pmos w=32u l=1u ng=16
XM2 X2 INN TAIL VDD sg13_lv_pmos w=32u l=1u ng=16

* REGENERATION
* 4 um2 a device: with both pairs at 0.13 um the offset sigma was 3.95 mV over 20 samples, now 2.83 mV.
* The decision comes 2.0 ns (slow) to 2.2 ns (typical) after the strobe, 20 ns before it is read.
XM3 OUTA OUTB X1 VDD sg13_lv_pmos w=8u l=0.5u ng=4
XM4 OUTB OUTA X2 VDD sg13_lv_pmos w=8u l=0.5u ng=4
XM5 OUTA OUTB VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XM6 OUTB OUTA VSS VSS sg13_lv_nmos w=4u l=1u ng=2

* RESET
XM7 OUTA STROBEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM8 OUTB STROBEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM9 X1 STROBEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM10 X2 STROBEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* SR HOLD
* OUTB wins when INP is above INN, and sets DEC.
* Equal inverters isolate the outputs, because a NOR input loads by the SR's own state and gave 10 mV of offset.
XINVA OUTAN OUTA VDD VSS sg13g2_inv_1
XINVB OUTBN OUTB VDD VSS sg13g2_inv_1
XNANDA DEC DECB OUTBN VDD VSS sg13g2_nand2_1
XNANDB DECB DEC OUTAN VDD VSS sg13g2_nand2_1

* WIRE LOADS
CWA OUTA VSS 3f
CWB OUTB VSS 3f
CWDEC DEC VSS 5f
.ends alkid_latch
