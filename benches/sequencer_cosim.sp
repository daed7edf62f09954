* The sequencer as RTL in d_cosim with Icarus, between bridges with one threshold and real edges.
ABRIDGEIN [sq_clk sq_pd sq_biasok sq_dec] [d_clk d_pd d_biasok d_dec] bridge_in
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p
ASEQ [d_clk d_pd d_biasok d_dec] [d_settle d_rst d_sample d_strobe d_ready d_flag d_hit] null sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/alkid_seq.vvp"] delay=50p
ABRIDGEOUT [d_settle d_rst d_sample d_strobe d_ready d_flag d_hit]
+ [sq_settle sq_rst sq_sample sq_strobe sq_ready sq_flag sq_hit] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p input_load=2f
CSQCLK sq_clk 0 2f
CSQPD sq_pd 0 2f
CSQBOK sq_biasok 0 2f
CSQDEC sq_dec 0 2f
