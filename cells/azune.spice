.subckt azune vdd_n vdd_io vss syn_tail syn_in syn_ref ibias_leak spike_out
* k_gate leaves the core as a probe pin, so the benches reach it by one name
* in the schematic and in the extracted core.
xcore vdd_n vss syn_tail syn_in syn_ref vmem spike spike_b k_gate azune_core
xleak vss ibias_leak vmem azune_leak
xshifter vdd_n vdd_io vss spike spike_b ibias_leak ls_out azune_shifter
xbuffer vdd_io vss ls_out spike_out azune_buffer
.ends azune
