.subckt azune_buffer vdd_io vss ls_out spike_out

* FIRST INVERTER
* Weak long pfet against a wider nfet puts the trip near 0.6 V at slow, under the
* level that ls_out reaches a diode drop below vdd_io. The long pfet also limits the
* crowbar current while ls_out sits there.
xfirst_n ls_out_b ls_out vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfirst_p ls_out_b ls_out vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT INVERTER
xout_n spike_out ls_out_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_p spike_out ls_out_b vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
cls_out_b ls_out_b vss 1f
.ends azune_buffer
