.subckt azune_buffer vdd_io vss ls_out spike_out

* FIRST INVERTER
xfirst_n ls_out_b ls_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, limits crowbar on a slow ls_out edge
xfirst_p ls_out_b ls_out vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, about 6 uA peak at ss

* OUTPUT INVERTER
xout_n spike_out ls_out_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sub-ns edges into inv_1 plus 10 fF at ss
xout_p spike_out ls_out_b vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for similar edges

* WIRE LOADS
cls_out_b ls_out_b vss 1f $ short local net
.ends azune_buffer
