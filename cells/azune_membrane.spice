.subckt azune_membrane vdd_n vss vmem na_gate k_drive k_gate

* MEMBRANE CAPACITOR
xcm vmem vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ with the denser wiring, 2 nA under 20 kHz at sf and 0.36 V

* SODIUM BRANCH
* M_na has its body on na_gate (dynamic threshold), in the n-well of the
* potassium driver's PMOS. It is a plain device at rest, and as na_gate sags
* before the trip its threshold falls with it. That regenerates the upstroke
* at fast and low tails, where the synapse's output fades near the trip.
xna vmem na_gate vdd_n na_gate sky130_fd_pr__pfet_01v8_lvt w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 0.17 nA off at ff, 70 C and 0.44 V

* POTASSIUM BRANCH
* M_k has its body on k_gate (dynamic threshold), which gives several times
* the current of a grounded body at slow for the same gate load.
xk1 vmem k_gate vss k_gate sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two fingers reset vmem in 0.5 us at slow
xk2 vmem k_gate vss k_gate sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ second finger

* POTASSIUM GATE
* The bypass PMOS charges k_gate straight from k_drive while na_gate is low,
* so R_k onto C_k delays only the turn-off of M_k.
xrk k_drive k_gate vss sky130_fd_pr__res_high_po w=0.35 l=320 $ with C_k and the M_k gate, above 50 ns at fast
xkb k_gate na_gate k_drive vdd_n sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck k_gate vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends azune_membrane
