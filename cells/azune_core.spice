.subckt azune_core vdd_n vss syn_tail syn_in syn_ref vmem spike spike_b k_gate
xsynapse vss syn_tail syn_in syn_ref vmem azune_synapse
xmembrane vdd_n vss vmem na_gate k_drive k_gate azune_membrane
xchain vdd_n vss vmem na_gate k_drive spike spike_b azune_chain
.ends azune_core
