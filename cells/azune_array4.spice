.subckt azune_array4 vdd_n vdd_io vss
+ syn_tail0 syn_in0 syn_ref0 ibias_leak0 spike_out0
+ syn_tail1 syn_in1 syn_ref1 ibias_leak1 spike_out1
+ syn_tail2 syn_in2 syn_ref2 ibias_leak2 spike_out2
+ syn_tail3 syn_in3 syn_ref3 ibias_leak3 spike_out3
xneuron0 vdd_n vdd_io vss syn_tail0 syn_in0 syn_ref0 ibias_leak0 spike_out0 azune
xneuron1 vdd_n vdd_io vss syn_tail1 syn_in1 syn_ref1 ibias_leak1 spike_out1 azune
xneuron2 vdd_n vdd_io vss syn_tail2 syn_in2 syn_ref2 ibias_leak2 spike_out2 azune
xneuron3 vdd_n vdd_io vss syn_tail3 syn_in3 syn_ref3 ibias_leak3 spike_out3 azune
.ends azune_array4
