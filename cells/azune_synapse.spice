.subckt azune_synapse vss syn_tail syn_in syn_ref vmem

* INPUT PAIR
* Well tied to syn_tail, so the pair sees no body effect. Split in two
* fingers each for the ABBA group.
xin_a vmem syn_in syn_tail syn_tail sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 um in all at L=1: 40 nA at slow with syn_tail under 0.5 V
xin_b vmem syn_in syn_tail syn_tail sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second finger of the ABBA group
xref_a mirror syn_ref syn_tail syn_tail sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_b mirror syn_ref syn_tail syn_tail sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MIRROR LOAD
xdiode_a mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=2 for 0.01 nA off-state drain leakage at fast
xdiode_b mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_a vmem mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_b vmem mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends azune_synapse
