* Whole-macro fixture. The deck defines the supply node vdd, the PD source node pdsrc and the
* tone legs srcp and srcn; this file adds the macro, the host's reference and the tone's source
* impedance. The deck then includes the clock and threshold pins (host_pins.sp, unless it drives
* them itself) and one of the sequencer's views (sequencer_cosim.sp or sequencer_cells.sp).

* SIMULATOR
* The clock's edges set most time points, and reltol 1e-3 takes two fifths of them away.
.options method=gear reltol=1e-3
* With the 32 um dump and sampler switches, the power-down operating point at slow found no
* solution by gmin or source stepping (a singular matrix inside the conveyor's XRLF), and 24 um
* converged: a margin of the solver, not of the circuit. 1e12 ohm from every node to ground, 1 pA
* at a volt, lets it converge (doc/notes/window-settling.rst).
.options rshunt=1e12

.param vref_volts=0.5 vref_start=0.5 vref_on=1n vref_rise=1n
.param fclk=50meg clk_delay=10n thr_code=8
.param thr3={floor(thr_code/8)} thr2={floor(thr_code/4)-2*floor(thr_code/8)}
.param thr1={floor(thr_code/2)-2*floor(thr_code/4)} thr0={thr_code-2*floor(thr_code/2)}

* Parameters that the decks' control sections read
.csparam half_supply={0.5*vdd}

* TONE SOURCE IMPEDANCE
RSRCP srcp inp 50
RSRCN srcn inn 50

* HOST REFERENCE AND PD
VVREF vrefsrc 0 pwl(0 {vref_start} {vref_on} {vref_start} {vref_on+vref_rise} {vref_volts})
RVREF vrefsrc vref 1k
RPD pdsrc pd 50

* MACRO
XDUT vdd 0 inp inn vref clk pd thr3 thr2 thr1 thr0 ready flag hit
+ sq_clk sq_pd sq_biasok sq_dec sq_settle sq_rst sq_sample sq_strobe sq_ready sq_flag sq_hit sq_vdd alkid_top
CREADY ready 0 20f
CFLAG flag 0 20f
CHIT hit 0 20f
