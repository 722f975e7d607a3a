.subckt azune_chain vdd_n vss vmem na_gate k_drive spike spike_b

* SCHMITT STAGE
* The Schmitt output is na_gate itself, as in the published circuit, so the
* trip reaches M_na and the potassium driver through no further stage. The
* pull-down pair has its body on k_drive: at the trip the body is at vss, and
* once the spike starts the lowered threshold holds na_gate down through the
* reset. Its body load sits on k_drive, whose driver is strong, rather than
* on spike. The upper PMOS of the pull-up pair sits in an n-well of its own
* on upper. At the release xp3 holds upper below vdd_n, and a body at
* vdd_n would raise its threshold just when na_gate must rise.
xp1 upper vmem vdd_n vdd_n sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ L=0.35 for the release at slow
xp2 na_gate vmem upper upper sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ body on its source, so the release is not slowed by body effect
xp3 vss na_gate upper vdd_n sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sets V_L against xp1
xn2 na_gate vmem lower k_drive sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide, the trip is an NMOS edge at slow
xn1 lower vmem vss k_drive sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xn2
xn3 vdd_n na_gate lower vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sets V_H against xn1

* POTASSIUM DRIVER
* Both devices have their body on na_gate (dynamic threshold). Each is strong
* while on and has its normal threshold while off.
xkd_p k_drive na_gate vdd_n na_gate sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ charges k_gate and the Schmitt body; leaks little enough at fast
xkd_n k_drive na_gate vss na_gate sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ turns M_k off through R_k at the release

* SPIKE BUFFERS
xs_p spike na_gate vdd_n na_gate sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_n spike na_gate vss na_gate sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the fall of spike is the slow edge at slow
xsb_p spike_b spike vdd_n vdd_n sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half of xsb_n, as at 2 and 4 um, which keeps the shifter reset at the loop's DC point
xsb_n spike_b spike vss spike sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide, so the reset input lets go early in the rise of spike; body on spike lets spike_b rise before spike is fully down

.ends azune_chain
