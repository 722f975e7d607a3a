.subckt azune_shifter vdd_io vss spike spike_b ls_out

* SET INPUT
* The body is tied to the gate in a p-well of its own inside a deep n-well, so the
* threshold drops while spike is high. At ss, 0 C and 0.36 V this gives about eight
* times the current of a grounded body for the same gate area.
xset mirror_in spike vss spike sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ two fingers, shared drain
xset_well spike vdd_io sky130_fd_pr__model__parasitic__diode_pw2dn area=9 perim=12 $ p-well to deep n-well, 3 x 3 um

* WILSON MIRROR
xdiode1 mirror_rail mirror_rail vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode2 mirror_rail mirror_rail vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror mirror_in mirror_rail vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output current twice the input
* The output device sits in an n-well tied to its source, which keeps its threshold
* low with mirror_rail a diode drop under the rail.
xoutput ls_out mirror_in mirror_rail mirror_rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RESET INPUT
xreset1 ls_out spike_b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ two fingers, shared drain
xreset2 ls_out spike_b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.29 as=0.58 pd=2.58 ps=5.16

* WIRE LOADS
cmirror_in mirror_in vss 1f
cmirror_rail mirror_rail vss 1f
cls_out ls_out vss 1f
.ends azune_shifter
