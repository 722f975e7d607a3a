# The spike clock buffers come from the RTL. Without dont-touch the flow
# removes them, and each toggle flop would see the 3.5 ns edge of spike_out.
set spike_buffers [get_cells *spike_buffer*]
if { [llength $spike_buffers] != 4 } {
  error "expected 4 spike clock buffers, found [llength $spike_buffers]"
}
set_dont_touch $spike_buffers
