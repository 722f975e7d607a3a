.subckt azune_shifter vdd_io vss spike spike_b ls_out

* SET PATH (SPIKE)
* The lvt drains sit under cascodes, so their large drain capacitance only moves by a
* few hundred mV while the diode node above swings about 0.8 V.
xset_input1 set_cascode spike set_foot vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 ad=1.015 as=2.03 pd=7.29 ps=14.58 $ 2 x 7 um, shared drain, about 40 nA at ss 0 C 0.36 V
xset_input2 set_cascode spike set_foot vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 ad=1.015 as=2.03 pd=7.29 ps=14.58 $ L=0.5 gives most current per fF of gate
xset_cascode set_diode vdd_io set_cascode vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small drain on set_diode
xset_footer set_foot state_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ cuts the input current once state is high
xset_diode set_diode set_diode vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit load, longer than the mirror
xset_mirror1 set_gate set_diode vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two units, little gate load on set_diode
xset_mirror2 set_gate set_diode vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched unit
xset_gate_diode set_gate set_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, holds set_gate low between events
xset_gate_mirror1 set_pull set_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gain 2
xset_gate_mirror2 set_pull set_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched unit
xset_pull_diode set_pull set_pull vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xset_pull1 state set_pull vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.5 leaks less than the diode
xset_pull2 state set_pull vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched unit
* While state is high set_diode is held at vdd_io, so the cut chain carries no current.
xset_restore set_diode state_b vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch

* RESET PATH (SPIKE_B)
xreset_input1 reset_cascode spike_b reset_foot vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 ad=1.015 as=2.03 pd=7.29 ps=14.58 $ same as the set input, equal pin loads
xreset_input2 reset_cascode spike_b reset_foot vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 ad=1.015 as=2.03 pd=7.29 ps=14.58 $ second finger
xreset_cascode reset_diode vdd_io reset_cascode vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the set cascode
xreset_footer reset_foot ls_out vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ cuts the input current once state is low
xreset_diode reset_diode reset_diode vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit load
xreset_mirror1 reset_gate reset_diode vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two units
xreset_mirror2 reset_gate reset_diode vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched unit
xreset_gate_diode reset_gate reset_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xreset_pull1 state reset_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four units, one stage fewer than the set path
xreset_pull2 state reset_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched unit
xreset_pull3 state reset_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched unit
xreset_pull4 state reset_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched unit
xreset_restore reset_diode ls_out vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds reset_diode high while state is low

* KEEPERS
* Each keeper runs through a long diode, so it gives only nA near mid-rail and the
* mirrors win during a transition, while it still covers leakage at ff.
xkeep_high_diode keep_high keep_high vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ current limit
xkeep_high_switch state state_b keep_high vdd_io sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xkeep_low_switch state state_b keep_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xkeep_low_diode keep_low keep_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ current limit

* OUTPUT INVERTERS
xstate_n state_b state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.15 leaks least at the few hundred mV state idles at
xstate_p state_b state vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xout_n ls_out state_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives the buffer and two gates
xout_p ls_out state_b vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* WIRE LOADS
cset_diode set_diode vss 2f $ seven gates and the cascode, about 30 um
creset_diode reset_diode vss 2f $ same
cstate state vss 2f $ eight drains, keepers and an inverter
cset_gate set_gate vss 1f $ short local net
cset_pull set_pull vss 1f $ short local net
creset_gate reset_gate vss 1f $ short local net
cset_cascode set_cascode vss 1f $ input drains to cascode
creset_cascode reset_cascode vss 1f $ input drains to cascode
cset_foot set_foot vss 1f $ short local net
creset_foot reset_foot vss 1f $ short local net
cstate_b state_b vss 1f $ short local net
cls_out ls_out vss 1f $ short local net
ckeep_high keep_high vss 0.5f $ keeper stack
ckeep_low keep_low vss 0.5f $ keeper stack
.ends azune_shifter
