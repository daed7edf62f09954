* Whole-macro fixture. The deck defines the supply node vdd, the PD source node pdsrc and the
* tone legs srcp and srcn; this file adds the macro and the bench's other sources, and the deck
* includes one of the sequencer's views after it (sequencer_cosim.sp or sequencer_cells.sp).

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

* HOST REFERENCE, CLOCK AND PINS
VVREF vrefsrc 0 pwl(0 {vref_start} {vref_on} {vref_start} {vref_on+vref_rise} {vref_volts})
RVREF vrefsrc vref 1k
VCLK clksrc 0 pulse(0 {vdd} {clk_delay} 100p 100p {0.5/fclk-100p} {1/fclk})
RCLK clksrc clk 50
RPD pdsrc pd 50
VTHR3 thr3src 0 {thr3*vdd}
VTHR2 thr2src 0 {thr2*vdd}
VTHR1 thr1src 0 {thr1*vdd}
VTHR0 thr0src 0 {thr0*vdd}
RTHR3 thr3src thr3 1k
RTHR2 thr2src thr2 1k
RTHR1 thr1src thr1 1k
RTHR0 thr0src thr0 1k

* MACRO
XDUT vdd 0 inp inn vref clk pd thr3 thr2 thr1 thr0 ready flag hit
+ sq_clk sq_pd sq_biasok sq_dec sq_settle sq_rst sq_sample sq_strobe sq_ready sq_flag sq_hit sq_vdd alkid_top
CREADY ready 0 20f
CFLAG flag 0 20f
CHIT hit 0 20f
