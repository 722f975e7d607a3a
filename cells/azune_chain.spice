.subckt azune_chain vdd_n vss vmem na_gate k_drive spike spike_b

* SCHMITT STAGE
xp1 upper vmem vdd_n vdd_n sky130_fd_pr__pfet_01v8_lvt w=1 l=0.75 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 fire_b vmem upper vdd_n sky130_fd_pr__pfet_01v8_lvt w=1 l=0.75 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 vss fire_b upper vdd_n sky130_fd_pr__pfet_01v8_lvt w=1 l=0.75 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets V_L against xp1
xn2 fire_b vmem lower vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide: the pull-down is the slow edge at slow
xn1 lower vmem vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3 vdd_n fire_b lower vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feedback holds lower up until the trip

* FIRE
xfire_p fire fire_b vdd_n vdd_n sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfire_n fire fire_b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* POTASSIUM DRIVER
xkb_p k_drive_b fire vdd_n vdd_n sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkb_n k_drive_b fire vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pulls the driver gate down at slow
xkd_p k_drive k_drive_b vdd_n vdd_n sky130_fd_pr__pfet_01v8_lvt w=16 l=0.42 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 130 nA at slow, L=0.42 to bound leakage at fast
xkd_n k_drive k_drive_b vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ holds k_drive low against xkd_p leakage at fast

* SODIUM GATE
xna_p na_gate fire vdd_n vdd_n sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna_n na_gate fire vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SPIKE BUFFERS
xsb_p spike_b fire vdd_n vdd_n sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb_n spike_b fire vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_p spike spike_b vdd_n vdd_n sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_n spike spike_b vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE LOAD ESTIMATE
cw_upper upper vss 1f
cw_lower lower vss 1f
cw_fire_b fire_b vss 2f
cw_fire fire vss 3f
cw_kdb k_drive_b vss 2f
cw_na na_gate vss 2f
cw_spike spike vss 5f
cw_spike_b spike_b vss 5f

.ends azune_chain
