# global_connect skips dont-touch cells, so the spike clock buffers are
# released while the grid connects their supply pins, and kept again after.
set spike_buffers [get_cells *spike_buffer*]
if { [llength $spike_buffers] != 4 } {
  error "expected 4 spike clock buffers, found [llength $spike_buffers]"
}
unset_dont_touch $spike_buffers
