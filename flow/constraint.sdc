current_design azune_aer

# CLOCKS
create_clock -name clk -period 50 [get_ports clk]

# One clock a neuron. Pulses come at least 5 us apart and are at least 50 ns
# wide, so the tightest of each is taken.
foreach neuron {0 1 2 3} {
  create_clock -name spike$neuron -period 5000 -waveform {0 50} [get_ports "spike_out\[$neuron\]"]
}

# Every spike_out is asynchronous to clk and to the others. The toggles cross
# into clk through the two-flop synchroniser.
set_clock_groups -asynchronous -group clk -group spike0 -group spike1 -group spike2 -group spike3

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# INPUTS
# spike_out edges are the worst 10 to 90% times of the macro's output at slow
# (rise 1.55 ns at 0.44 V, fall 4.38 ns at 0.36 V), which overstate the
# Liberty's 20 to 80% slew. Both are over the 1.5 ns max_transition that the
# kit gives every input, clkbuf_1 A included, and only the slow Liberty's
# tables reach that far.
set_input_transition -rise 1.55 [get_ports spike_out*]
set_input_transition -fall 4.38 [get_ports spike_out*]
set_input_transition 0.5 [get_ports {clk rst_n event_ready}]

set_input_delay -clock clk -max 10 [get_ports event_ready]
set_input_delay -clock clk -min 1 [get_ports event_ready]

# rst_n is asserted at any time and released through two flops on clk, so it
# is left untimed. The toggle flops take it directly, and its release must
# come while no spike_out pulse is high.
set_false_path -from [get_ports rst_n]

# OUTPUTS
set outputs [get_ports {event_valid event_addr* overflow lost_spikes*}]
set_output_delay -clock clk -max 10 $outputs
set_output_delay -clock clk -min 0 $outputs
set_load 0.01 $outputs

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
