.subckt azune_membrane vdd_n vss vmem na_gate k_drive k_gate

* MEMBRANE CAPACITOR
xcm vmem vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* SODIUM BRANCH
xna vmem na_gate vdd_n vdd_n sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ under 0.2 nA off at fast

* POTASSIUM BRANCH
xk1 vmem k_gate vss k_gate sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xk2 vmem k_gate vss k_gate sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* POTASSIUM GATE
xrk k_drive k_gate vss sky130_fd_pr__res_high_po w=0.35 l=320
xkb k_gate na_gate k_drive vdd_n sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck k_gate vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* WIRE LOAD ESTIMATE
cw_vmem vmem vss 10f
cw_kgate k_gate vss 5f
cw_kdrive k_drive vss 3f

.ends azune_membrane
