.subckt azune_leak vss ibias_leak vmem

xref ibias_leak ibias_leak vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 um2 each for about 8% sigma, in subthreshold at any leak
xout vmem ibias_leak vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=4 for under 0.01 nA zero-gate current at fast

cw_bias ibias_leak vss 2f

.ends azune_leak
