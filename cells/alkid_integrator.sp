.subckt alkid_integrator VDD VSS VBP SETTLE RST RSTB SAMPLE SAMPLEB INT HOLD VR

* WINDOW CAPACITOR
* 4000 um2 gives 6 pF, so one 2 uA threshold current moves INT by 53 mV in 160 ns
XCINT INT VSS cap_cmim w=63.2u l=63.2u

* DUMP SWITCH
* The dump is coarse on purpose: HOLD takes the starting level. At slow, near VR the NMOS has
* only 0.1 to 0.15 V of overdrive and the PMOS half is off, so its width sets the dump: 32 um
* empties Cint into the reservoir within the 10 ns dump (8 um left 8% of the window there).
XMRN INT RST VR VSS sg13_lv_nmos w=32u l=0.13u ng=4
XMRP INT RSTB VR VDD sg13_lv_pmos w=16u l=0.13u ng=8

* VR SOURCE
* Eight bias units feed a diode that sits near 0.36 V at 45 uA, and the reservoir takes each
* dump's charge. The diode must also sink the mean squared current, up to 13 uA at code 0 with
* 120 mV rms at slow: with two units and W/L 4 VR rose by 0.15 V there, into the range where
* neither sampler switch conducts at 1.14 V, and HOLD lost up to 70 mV of the dump.
XMVR1 VR VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XMVR2 VR VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XMVR15 VR VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XMVR16 VR VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XMVR17 VR VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XMVR18 VR VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XMVR19 VR VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XMVR20 VR VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XMVRD VR VR VSS VSS sg13_lv_nmos w=16u l=1u ng=4    ; W/L 16 at four times the current keeps VR within 20 mV of its old level
XCVR VR VSS cap_cmim w=115.5u l=115.5u              ; 20 pF, so a 10 ns dump leaves under a quarter of the window on INT

* VR FAST START
* Twelve more units while SETTLE is high charge Cint and the reservoir within the settle time;
* two units alone needed over 900 ns.
XMVR3 VRFAST VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XMVR4 VRFAST VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XMVR5 VRFAST VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XMVR6 VRFAST VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XMVR7 VRFAST VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XMVR8 VRFAST VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XMVR9 VRFAST VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XMVR10 VRFAST VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XMVR11 VRFAST VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XMVR12 VRFAST VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XMVR13 VRFAST VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XMVR14 VRFAST VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XMVRS VRFAST SETTLE VR VSS sg13_lv_nmos w=4u l=0.13u ng=2
* The copies take the fast units' current at the diode's current density, so VR charges to its
* running level and not above it.
* The copy is a diode of its own behind the switch, so VRDC has a DC path in power-down.
XMVRDC VRDC VRDC VSS VSS sg13_lv_nmos w=24u l=1u ng=4
XMVRDS VR SETTLE VRDC VSS sg13_lv_nmos w=4u l=0.13u ng=2   ; as XMVRS, which brings the same current in

* HOLD SAMPLER
* SAMPLE opens just after RST, so HOLD also keeps the dump switch's charge injection on INT.
* The dump lasts 10 ns, and HOLD must follow INT's fall to VR within it: with the first cut's
* 1 um switch HOLD kept 30% of the fall.
XCH HOLD VSS cap_cmim w=63.2u l=63.2u               ; equal to Cint, so the latch kickback lands alike on both inputs
XMSN INT SAMPLE HOLD VSS sg13_lv_nmos w=32u l=0.13u ng=4  ; HOLD follows INT within the dump at slow, where 8 um lagged
XMSP INT SAMPLEB HOLD VDD sg13_lv_pmos w=8u l=0.13u ng=4   ; takes over once INT rises toward VDD
XMDN HOLD SAMPLEB HOLD VSS sg13_lv_nmos w=16u l=0.13u ng=2  ; half-size dummies take back the injected charge
XMDP HOLD SAMPLE HOLD VDD sg13_lv_pmos w=4u l=0.13u ng=2
.ends alkid_integrator
