.subckt azune_membrane vdd_n vss vmem na_gate k_drive k_gate

* MEMBRANE CAPACITOR
xcm vmem vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ with the device load, C_vmem near 0.4 pF for 100 to 150 fC a spike

* SODIUM BRANCH
xna vmem na_gate vdd_n vdd_n sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ under 0.2 nA off at fast

* POTASSIUM BRANCH
* Eight fingers of 10 um at L=0.5 give 250 nA at slow with the gate at the
* rail. L=0.5 gives nearly three times the current per gate area of L=1 there.
xk1 vmem k_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xk2 vmem k_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xk3 vmem k_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xk4 vmem k_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xk5 vmem k_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xk6 vmem k_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xk7 vmem k_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xk8 vmem k_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* POTASSIUM GATE
xrk k_drive k_gate vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 93 kOhm, about 20 ns with C_kgate at fast
xck k_gate vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ linear part of C_kgate beside the M_k gate

* WIRE LOAD ESTIMATE
cw_vmem vmem vss 10f
cw_kgate k_gate vss 5f
cw_kdrive k_drive vss 3f

.ends azune_membrane
