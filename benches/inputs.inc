.param leak_reference = 1.2n

* BIAS MIRRORS
* pfet_01v8 1:1 mirrors on the bench supply, L=16 to stay flat against the
* pin voltage. The tail mirror is 16 um2: its gate slews by the reference
* current alone at power-up, so 64 um2 held the first spike back by about
* 30 us at the nominal tail. The leak mirror keeps 64 um2 for about 1% sigma.
xtail_diode ref_tail ref_tail vbench vbench sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_out tail_meter ref_tail vbench vbench sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
vtail_meter tail_meter syn_tail 0
.param leak_mirror_w = 4 leak_mirror_l = 16
xleak_diode ref_leak ref_leak vbench vbench sky130_fd_pr__pfet_01v8 w={leak_mirror_w} l={leak_mirror_l} ad={0.29*leak_mirror_w} as={0.29*leak_mirror_w} pd={2*leak_mirror_w+0.58} ps={2*leak_mirror_w+0.58}
xleak_out leak_meter ref_leak vbench vbench sky130_fd_pr__pfet_01v8 w={leak_mirror_w} l={leak_mirror_l} ad={0.29*leak_mirror_w} as={0.29*leak_mirror_w} pd={2*leak_mirror_w+0.58} ps={2*leak_mirror_w+0.58}
vleak_meter leak_meter ibias_leak 0

* SYNAPSE INPUTS
rsyn_in syn_in_source syn_in 10k
rsyn_ref vdd_n syn_ref 10k
