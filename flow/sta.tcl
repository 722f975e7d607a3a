# Usage: openroad -no_init -exit flow/sta.tcl, from the project's root, with
# AER_LIBERTY set to one corner's Liberty and AER_POWER to 1 for power.
foreach name {AER_LIBERTY AER_POWER} {
  if { ![info exists env($name)] } {
    error "$name is not set"
  }
}
foreach path [list $env(AER_LIBERTY) build/aer/azune_aer.odb build/aer/azune_aer.spef flow/constraint.sdc] {
  if { ![file readable $path] } {
    error "cannot read $path"
  }
}

# DESIGN
read_liberty $env(AER_LIBERTY)
read_db build/aer/azune_aer.odb
read_spef build/aer/azune_aer.spef
read_sdc flow/constraint.sdc
set_propagated_clock [all_clocks]

# SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# SLEW LIMITS
puts "max slew violations [sta::max_slew_violation_count]"
report_check_types -max_slew -violators

# SPIKE CLOCK BUFFERS
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  if { ![string match *spike_buffer* [$inst getName]] } {
    continue
  }
  set pins {}
  foreach pin {A VPWR VGND} {
    set iterm [$inst findITerm $pin]
    if { $iterm == "NULL" || [$iterm getNet] == "NULL" } {
      lappend pins "-"
    } else {
      lappend pins [[$iterm getNet] getName]
    }
  }
  puts "spike buffer [$inst getName] [[$inst getMaster] getName] [join $pins]"
}

# AREA AND POWER
# Only logic cells count. Taps, fill and decaps are left out.
if { $env(AER_POWER) } {
  set area 0.0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if { [$master getType] == "CORE" } {
      set area [expr { $area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]] }]
    }
  }
  puts [format "cell area %.2f um2" $area]

  # clk and each spike_out toggle as their clocks say (20 MHz, and 200 kHz,
  # the highest spike rate). event_ready changes every other cycle, and rst_n
  # is held.
  set_power_activity -input -activity 0.5
  set_power_activity -input_ports rst_n -activity 0
  report_power -digits 6
}
