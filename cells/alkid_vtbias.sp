.subckt alkid_vtbias VDD VSS VBN VBP PD PDB VGN VGP RGN RGP

* NMOS LOOP
* One unit current spread over 24 copies of T1 is 0.23 uA in each, which is
* the current of T1 at its threshold at VDS = 0.6 V.
XNS rdn VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1           $ unit PMOS
XRN1 rdn RGN VSS VSS sg13_lv_nmos w=0.9u l=1u ng=6
XRN2 rdn RGN VSS VSS sg13_lv_nmos w=0.9u l=1u ng=6
XRN3 rdn RGN VSS VSS sg13_lv_nmos w=0.9u l=1u ng=6
XRN4 rdn RGN VSS VSS sg13_lv_nmos w=0.9u l=1u ng=6
XRN5 rdn RGN VSS VSS sg13_lv_nmos w=0.9u l=1u ng=6
XRN6 rdn RGN VSS VSS sg13_lv_nmos w=0.9u l=1u ng=6
XRN7 rdn RGN VSS VSS sg13_lv_nmos w=0.9u l=1u ng=6
XRN8 rdn RGN VSS VSS sg13_lv_nmos w=0.9u l=1u ng=6
XRN9 rdn RGN VSS VSS sg13_lv_nmos w=0.9u l=1u ng=6
XRN10 rdn RGN VSS VSS sg13_lv_nmos w=0.9u l=1u ng=6
XRN11 rdn RGN VSS VSS sg13_lv_nmos w=0.9u l=1u ng=6
XRN12 rdn RGN VSS VSS sg13_lv_nmos w=0.9u l=1u ng=6
XRN13 rdn RGN VSS VSS sg13_lv_nmos w=0.9u l=1u ng=6
XRN14 rdn RGN VSS VSS sg13_lv_nmos w=0.9u l=1u ng=6
XRN15 rdn RGN VSS VSS sg13_lv_nmos w=0.9u l=1u ng=6
XRN16 rdn RGN VSS VSS sg13_lv_nmos w=0.9u l=1u ng=6
XRN17 rdn RGN VSS VSS sg13_lv_nmos w=0.9u l=1u ng=6
XRN18 rdn RGN VSS VSS sg13_lv_nmos w=0.9u l=1u ng=6
XRN19 rdn RGN VSS VSS sg13_lv_nmos w=0.9u l=1u ng=6
XRN20 rdn RGN VSS VSS sg13_lv_nmos w=0.9u l=1u ng=6
XRN21 rdn RGN VSS VSS sg13_lv_nmos w=0.9u l=1u ng=6
XRN22 rdn RGN VSS VSS sg13_lv_nmos w=0.9u l=1u ng=6
XRN23 rdn RGN VSS VSS sg13_lv_nmos w=0.9u l=1u ng=6
XRN24 rdn RGN VSS VSS sg13_lv_nmos w=0.9u l=1u ng=6
XNF VDD rdn VGN VSS sg13_lv_nmos w=4u l=2u ng=2           $ VGS near 0.38 V puts rdn at 0.6 V
XNB1 VGN VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1          $ unit NMOS
XNB2 VGN VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1          $ unit NMOS
XNC rdn VSS cap_cmim w=26u l=26u                          $ dominant pole, 1 pF
XND1 rdn PD VSS VSS sg13_lv_nmos w=0.5u l=0.2u ng=1
XND2 VGN PD VSS VSS sg13_lv_nmos w=1u l=0.2u ng=1
Cw1 VGN VSS 10f
Cw2 rdn VSS 5f

* PMOS LOOP
XPS rdp VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1           $ unit NMOS
XRP1 rdp RGP VDD VDD sg13_lv_pmos w=3.12u l=1u ng=6
XRP2 rdp RGP VDD VDD sg13_lv_pmos w=3.12u l=1u ng=6
XRP3 rdp RGP VDD VDD sg13_lv_pmos w=3.12u l=1u ng=6
XRP4 rdp RGP VDD VDD sg13_lv_pmos w=3.12u l=1u ng=6
XRP5 rdp RGP VDD VDD sg13_lv_pmos w=3.12u l=1u ng=6
XRP6 rdp RGP VDD VDD sg13_lv_pmos w=3.12u l=1u ng=6
XRP7 rdp RGP VDD VDD sg13_lv_pmos w=3.12u l=1u ng=6
XRP8 rdp RGP VDD VDD sg13_lv_pmos w=3.12u l=1u ng=6
XRP9 rdp RGP VDD VDD sg13_lv_pmos w=3.12u l=1u ng=6
XRP10 rdp RGP VDD VDD sg13_lv_pmos w=3.12u l=1u ng=6
XRP11 rdp RGP VDD VDD sg13_lv_pmos w=3.12u l=1u ng=6
XRP12 rdp RGP VDD VDD sg13_lv_pmos w=3.12u l=1u ng=6
XRP13 rdp RGP VDD VDD sg13_lv_pmos w=3.12u l=1u ng=6
XRP14 rdp RGP VDD VDD sg13_lv_pmos w=3.12u l=1u ng=6
XRP15 rdp RGP VDD VDD sg13_lv_pmos w=3.12u l=1u ng=6
XRP16 rdp RGP VDD VDD sg13_lv_pmos w=3.12u l=1u ng=6
XRP17 rdp RGP VDD VDD sg13_lv_pmos w=3.12u l=1u ng=6
XRP18 rdp RGP VDD VDD sg13_lv_pmos w=3.12u l=1u ng=6
XRP19 rdp RGP VDD VDD sg13_lv_pmos w=3.12u l=1u ng=6
XRP20 rdp RGP VDD VDD sg13_lv_pmos w=3.12u l=1u ng=6
XRP21 rdp RGP VDD VDD sg13_lv_pmos w=3.12u l=1u ng=6
XRP22 rdp RGP VDD VDD sg13_lv_pmos w=3.12u l=1u ng=6
XRP23 rdp RGP VDD VDD sg13_lv_pmos w=3.12u l=1u ng=6
XRP24 rdp RGP VDD VDD sg13_lv_pmos w=3.12u l=1u ng=6
XPF VSS rdp VGP VGP sg13_lv_pmos w=80u l=0.3u ng=16       $ own well and wide, so that rdp stays near 0.6 V
XPB1 VGP VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1          $ unit PMOS
XPB2 VGP VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1          $ unit PMOS
XPC rdp VSS cap_cmim w=26u l=26u                          $ dominant pole, 1 pF
XPD1 rdp PDB VDD VDD sg13_lv_pmos w=0.5u l=0.2u ng=1
XPD2 VGP PDB VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1
Cw3 VGP VSS 10f
Cw4 rdp VSS 5f

.ends
