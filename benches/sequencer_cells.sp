* The routed sequencer (make flow) on the kit's standard-cell SPICE, on the macro's switched
* supply.
.include ../build/flow/alkid_seq_cells.spice
XSEQ sq_clk sq_pd sq_biasok sq_dec sq_settle sq_rst sq_sample sq_strobe sq_ready sq_flag sq_hit
+ sq_vdd 0 alkid_seq_cells
