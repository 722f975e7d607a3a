.subckt azune_buffer vdd_io vss ls_out spike_out

* FIRST INVERTER
* Equal sizes trip near 0.65 V at slow, under the 0.82 V or more that ls_out holds
* while the set input is on. L=0.5 keeps the crowbar current there to a few nA.
xfirst_n ls_out_b ls_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfirst_p ls_out_b ls_out vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT INVERTER
xout_n spike_out ls_out_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small input, so ls_out_b moves fast
xout_p spike_out ls_out_b vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* WIRE LOADS
cls_out_b ls_out_b vss 1f
.ends azune_buffer
