.subckt azune_shifter vdd_n vdd_io vss spike spike_b ibias_leak ls_out

* SET INPUT
* The body is tied to the gate in a p-well of its own inside a deep n-well, so the
* threshold falls while spike is high. The well junction is drawn as a capacitor
* because the kit's diode model of it stalls the time step.
xset mirror_in spike vss spike sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=5.16 ps=10.32 $ four 1 um fingers, for a third of the spike width at fast
cset_well spike vdd_io 9f $ 3 x 4 um p-well to deep n-well, scaled from the kit value at slow with 1.2 V across it

* WILSON MIRROR
xdiode1 mirror_rail mirror_rail vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode2 mirror_rail mirror_rail vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode3 mirror_rail mirror_rail vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode4 mirror_rail mirror_rail vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode5 mirror_rail mirror_rail vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode6 mirror_rail mirror_rail vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode7 mirror_rail mirror_rail vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode8 mirror_rail mirror_rail vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode9 mirror_rail mirror_rail vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode10 mirror_rail mirror_rail vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode11 mirror_rail mirror_rail vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode12 mirror_rail mirror_rail vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode13 mirror_rail mirror_rail vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode14 mirror_rail mirror_rail vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode15 mirror_rail mirror_rail vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode16 mirror_rail mirror_rail vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror mirror_in mirror_rail vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit against sixteen, so ls_out charges at sixteen times the set current
xoutput ls_out mirror_in mirror_rail mirror_rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least gate on mirror_in

* GATE CLAMP
* Once ls_out is up, the clamp holds mirror_in a threshold below it, so the output
* device is not left fully on when the reset input takes over. It is off while
* ls_out is low and shares the output device's n-well.
xclamp mirror_in mirror_in ls_out mirror_rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same size as the output device

* RESET INPUT
xreset ls_out spike_b vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ two 3 um fingers, for the output fall at slow

* POWER-UP HOLD
* The chain can hold spike high while the rails ramp, and the set side then wins. The
* ramp of vdd_io lifts por through the capacitor, so ls_out is held low until the first
* rise of spike_b discharges por.
xcpor vdd_io por sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xarm por spike_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small gate on spike_b, which sets the output fall
xhold ls_out por vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SPIKE TIMEOUT
* A copy of the leak reference charges timeout while spike_b is low, and spike_b
* clears it after every spike. A spike_b that stays low for longer than a spike, as
* under overload or at a low neuron rail, lets timeout pull ls_out low.
xbias_n bias_p ibias_leak vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the leak
xbias_p bias_p bias_p vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcharge timeout bias_p vdd_io vdd_io sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclear timeout spike_b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clears a spike's charge within the 1.1 us low phase at 80 nA
xtimeout ls_out timeout vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard threshold, so one spike's charge leaves it off

* RAIL SENSE
* Under about 0.27 V on vdd_n at ff and 70 C the chain loses its gain and spike_b
* never falls, so xclear alone would keep timeout low. sense rises to vdd_n below
* about 0.32 V there (0.21 V at tt) and xrail then speeds the charge of timeout.
xsense_p sense vdd_n vdd_n vdd_n sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ off-state leakage against xsense_n
xsense_n sense vdd_n vss vdd_n sky130_fd_pr__nfet_01v8_lvt w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.26 ps=3.26
xrail bias_p sense vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three times xclear

* WIRE LOADS
cmirror_in mirror_in vss 1f
cmirror_rail mirror_rail vss 2f $ with the n-well of the output device and clamp
cls_out ls_out vss 1f
cpor por vss 0.5f
ctimeout timeout vss 0.5f
.ends azune_shifter
