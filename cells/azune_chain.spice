.subckt azune_chain vdd_n vss vmem na_gate k_drive spike spike_b

* SCHMITT STAGE
xp1 upper vmem vdd_n vdd_n sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 na_gate vmem upper vdd_n sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 vss na_gate upper vdd_n sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 na_gate vmem lower spike sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xn1 lower vmem vss spike sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xn3 vdd_n na_gate lower vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* POTASSIUM DRIVER
xkd_p k_drive na_gate vdd_n na_gate sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkd_n k_drive na_gate vss na_gate sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SPIKE BUFFERS
xs_p spike na_gate vdd_n na_gate sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_n spike na_gate vss na_gate sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsb_p spike_b spike vdd_n vdd_n sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb_n spike_b spike vss spike sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE LOAD ESTIMATE
cw_upper upper vss 1f
cw_lower lower vss 1f
cw_na na_gate vss 4f
cw_spike spike vss 5f
cw_spike_b spike_b vss 5f

.ends azune_chain
