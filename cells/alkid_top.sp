.subckt alkid_top VDD VSS INP INN VREF CLK PD THR3 THR2 THR1 THR0 READY FLAG HIT
+ SQ_CLK SQ_PD SQ_BIASOK SQ_DEC SQ_SETTLE SQ_RST SQ_SAMPLE SQ_STROBE SQ_READY SQ_FLAG SQ_HIT SQ_VDD

* SEQUENCER SUPPLY
* The sequencer's state is reset in power-down anyway, so its supply is switched off there: its
* 16 flip-flops alone leak 0.32 uA at fast, more than its share of the power-down row. Every
* driver that its outputs reach is forced while the sequencer is held in reset, so no input
* floats into a conducting stack.
XMSQH SQ_VDD PD VDD VDD sg13_lv_pmos w=40u l=0.5u ng=8   ; 300 ohm at slow, 10 nA off at fast
XCSQ SQ_VDD VSS cap_cmim w=36.5u l=36.5u                 ; 2 pF carries the clock edges' charge

* INPUTS AND CLOCK GATE
XPDB PDB PD VDD VSS sg13g2_inv_2
XPDBUF SQ_PD PD VDD VSS sg13g2_buf_1
XCLKG SQ_CLK CLK PDB VDD VSS sg13g2_and2_1
XBOK SQ_BIASOK BIASOK VDD VSS sg13g2_buf_1
XDEC SQ_DEC DEC VDD VSS sg13g2_buf_1

* SEQUENCER RELEASE
* The sequencer also waits for the conveyor's follower gates, which a power-up with PD low
* leaves at 0 V. Once READY is up the check no longer counts, so a common-mode step at the input
* cannot reset the frames.
XGATEH GATEHOLD GATEOK SQ_READY VDD VSS sg13g2_or2_1
XBIASOK BIASOK REFOK GATEHOLD VDD VSS sg13g2_and2_1

* SEQUENCER RESET STATE
* HELD is high while PD or a low BIASOK holds the sequencer in reset. It forces every driver to
* the sequencer's reset state, which also covers the 2 ns that the switched supply takes to come
* up after PD falls, before BIASOK can rise.
XRUN RUN PDB BIASOK VDD VSS sg13g2_and2_1
XHELD HELD RUN VDD VSS sg13g2_inv_1

* SWITCH DRIVERS
* The forcing also closes the dump and HOLD's sampler, so INT, HOLD and VR have a DC path in
* power-down. SETTLE and STROBEB are high.
XSETTLE SETTLE SQ_SETTLE HELD VDD VSS sg13g2_or2_2
XRSTB RSTB SQ_RST HELD VDD VSS sg13g2_nor2_2
XRST RST RSTB VDD VSS sg13g2_inv_2
* SAMPLE takes one more stage than RST, so HOLD opens after the dump switch.
XSMPD SMPD SQ_SAMPLE HELD VDD VSS sg13g2_or2_1
XSMPB SAMPLEB SMPD VDD VSS sg13g2_inv_1
XSMP SAMPLE SAMPLEB VDD VSS sg13g2_inv_1
XSTRB STROBEB SQ_STROBE RUN VDD VSS sg13g2_nand2_2

* OUTPUT DRIVERS
XREADY READY SQ_READY RUN VDD VSS sg13g2_and2_2
XFLAG FLAG SQ_FLAG RUN VDD VSS sg13g2_and2_2
XHIT HIT SQ_HIT RUN VDD VSS sg13g2_and2_2

* ANALOG BLOCKS
XBIAS VDD VSS PD PDB VREF VBN VBP REFOK alkid_bias
XVT VDD VSS VBN VBP PD PDB VGNL VGPL VGNL VGPL VGN VGP SETTLE alkid_vtbias
XCONV VDD VSS VBN VBP PD PDB SETTLE INP INN VG GATEOK alkid_conveyor
XCORE VDD VSS VBN VBP PD PDB SETTLE RST RSTB SAMPLE SAMPLEB STROBEB VG VGN VGP INT DEC alkid_core
XDAC VDD VSS VBN VBP PD PDB VREF VGNL THR3 THR2 THR1 THR0 INT alkid_dac

* WIRE LOADS
CWVBN VBN VSS 30f
CWVBP VBP VSS 30f
CWVG VG VSS 20f
CWVGN VGN VSS 20f
CWVGP VGP VSS 20f
CWRST RST VSS 10f
CWSMP SAMPLE VSS 10f
CWSTRB STROBEB VSS 10f
.ends alkid_top
