set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file delete -force $out
file mkdir $out
cd $out

set schematics {azune_synapse azune_membrane azune_chain}
set ports {vdd_n vss syn_tail syn_in syn_ref vmem spike spike_b k_gate}

# PLACEMENT
# Rows from the bottom, each of NMOS (n) or PMOS (p), plain or inside the
# deep n-well (deep). A row holds wells side by side, each opened by
# {well NET} with NET its body. A deep NMOS well is a p-well hole in the
# n-well over the deep n-well, so a dynamic-threshold device gets a body of
# its own. Other entries are an instance of the schematic, a group of
# parallel instances drawn as one multi-finger device, a dummy copy of an
# instance with every terminal on one net, or a well tap.
set rows {
    {p plain {well syn_tail} {tap syn_tail} {dummy in_a syn_tail} in_a ref_a ref_b in_b {dummy in_a syn_tail} {tap syn_tail}
        {well vss} {tap vss} {dummy sink_a vss} sink_a diode_a diode_b sink_b {dummy sink_a vss} {tap vss}
        {well upper} {tap upper} p2 {tap upper}}
    {n deep {well k_gate} {tap k_gate} {group k1 k2} {tap k_gate}
        {well k_drive} {tap k_drive} n1 n2 {tap k_drive}
        {well spike} {tap spike} sb_n {tap spike}
        {well vss} {tap vss} n3 {tap vss}
        {well na_gate} {tap na_gate} kd_n s_n {tap na_gate}}
    {p deep {well vdd_n} {tap vdd_n} kb p1 p3 sb_p {tap vdd_n}}
    {p plain {well na_gate} {tap na_gate} kd_p s_p na {tap na_gate} {well vss} {tap vss} rk {tap vss}}
}
set capacitors {cm ck}

# Tracks run outward from the devices in this order. The nets that switch
# with na_gate and those that switch against it are kept apart by vdd_n, so
# no track sees a neighbour moving the other way.
set net_order {vmem vss k_gate mirror syn_tail syn_in syn_ref upper lower na_gate spike_b vdd_n spike k_drive}

# Trunks run outward from the core, vmem between the two rails.
set trunk_first {vss vmem vdd_n}

set finger_max 5.0
set pitch 0.56
set device_gap 0.5
set track_gap 0.5
set row_gap 1.0
set segment_gap 2.0
set trunk_pitch 0.75
set trunk_half 0.21

# Well edges from the devices, and the spacing rules between wells
set nwell_margin 0.4
set deep_margin 1.7
set clearance [dict create nwell,nwell 1.27 nwell,deep 4.5 deep,nwell 4.5 deep,deep 6.3]

# GEOMETRY HELPERS
proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via {kind x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $kind]
    box values [grid [expr {$x - $half}]]um [grid [expr {$y - $half}]]um \
        [grid [expr {$x + $half}]]um [grid [expr {$y + $half}]]um
    sky130::via${kind}_draw
}

proc tap {type x y height} {
    box values [grid [expr {$x - 0.085}]]um [grid $y]um [grid [expr {$x + 0.085}]]um [grid [expr {$y + $height}]]um
    if {$type eq "ntap"} {
        paint nsc
        box grow n 0.08um
        box grow s 0.08um
        paint li
        box grow n 0.04um
        box grow s 0.04um
        paint nsd
        box grow n -0.12um
        box grow s -0.12um
    } else {
        sky130::subconn_draw
    }
    sky130::mcon_draw vert
}

# SCHEMATIC SIZES
proc read_devices {names} {
    global root
    set devices [dict create]
    foreach name $names {
        set handle [open [file join $root cells $name.spice]]
        set text [read $handle]
        close $handle
        foreach line [split $text \n] {
            set words [regexp -all -inline {\S+} [lindex [split $line "\$"] 0]]
            set model [lsearch -inline -glob $words sky130_fd_pr__*]
            if {![string match x* [lindex $words 0]] || $model eq ""} continue
            set index [lsearch $words $model]
            set device [dict create model $model nets [lrange $words 1 [expr {$index - 1}]]]
            foreach pair [lrange $words [expr {$index + 1}] end] {
                lassign [split $pair =] key value
                dict set device $key $value
            }
            dict set devices [string range [lindex $words 0] 1 end] $device
        }
    }
    return $devices
}

proc finger_count {width} {
    set centi [expr {round($width * 100)}]
    set count [expr {int(ceil($width / $::finger_max - 1e-6))}]
    while {$centi % $count} {incr count}
    return $count
}

# DEVICE CELLS
# Each cell is written out and its rectangles read back, so that the
# terminals are found in what the generator drew.
proc read_rects {cell} {
    set handle [open $cell.mag]
    set layer ""
    set unit 0.01
    set rects [dict create]
    foreach line [split [read $handle] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set unit [expr {0.01 * $numerator / $denominator}]
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    close $handle
    return $rects
}

proc bounds {rect_lists} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach rect [concat {*}$rect_lists] {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc make_cell {model args} {
    global made
    set key [list $model {*}$args]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::$model {*}$args]
        load $made($key)
        save $made($key)
    }
    return $made($key)
}

# A MOS cell gives its source and drain columns (left to right) and its gate
# pads. Columns alternate between the two diffusion nets.
proc mos_cell {model w l nf} {
    set cell [make_cell $model w $w l $l nf $nf guard 0 topc 1 botc 0]
    set rects [read_rects $cell]
    set columns {}
    set gates {}
    foreach rect [dict get $rects viali] {
        lassign $rect x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        if {$y2 - $y1 > 0.18} {
            lappend columns [list $x [expr {$y1 - 0.06}] [expr {$y2 + 0.06}]]
        } else {
            lappend gates [list $x [expr {$y1 - 0.03}] [expr {$y2 + 0.03}]]
        }
    }
    set body [bounds [dict values [dict remove $rects checkpaint nwell]]]
    return [list $cell [lsort -real -index 0 $columns] [lsort -real -index 0 $gates] $body]
}

# ROW ITEMS
# An item is a cell to place (or none for a tap), its box, and its terminals
# as {x bottom top net side}, with side "down" for straps to the tracks below
# the row and "up" for straps to the tracks above it.
proc mos_item {device nf nets} {
    lassign $nets drain gate source
    set w [expr {[dict get $device w] / double([dict get $device fingers])}]
    lassign [mos_cell [dict get $device model] [grid $w] [dict get $device l] $nf] cell columns gates body
    set terminals {}
    set index 0
    foreach column $columns {
        lassign $column x bottom top
        set net [expr {$index % 2 ? $drain : $source}]
        lappend terminals [list $x $bottom $top $net down]
        incr index
    }
    foreach pad $gates {
        lassign $pad x bottom top
        lappend terminals [list $x $bottom $top $gate up]
    }
    return [list $cell $body $terminals [lindex $nets 3]]
}

# The extractor counts each segment of the snake 0.13 um longer than drawn
# and the whole 4.29 um shorter, so the segments are drawn to suit. The
# segment length is kept on a 0.01 um grid so that its half is on the
# manufacturing grid.
proc resistor_item {device} {
    set segments [expr {2 * int(ceil([dict get $device l] / 18.0))}]
    set l [expr {round((([dict get $device l] + 4.29) / $segments - 0.13) * 100) / 100.0}]
    set cell [make_cell sky130_fd_pr__res_high_po_0p35 l $l nx $segments snake 1 guard 0]
    set rects [read_rects $cell]
    set terminals {}
    foreach contact [lsort -real -index 0 [dict get $rects xpolycontact]] net [lrange [dict get $device nets] 0 1] {
        lassign $contact x1 y1 x2 y2
        lappend terminals [list [expr {($x1 + $x2) / 2}] $y1 $y2 $net down contact]
    }
    lassign [bounds [dict values [dict remove $rects checkpaint]]] x1 y1 x2 y2
    return [list $cell [list [expr {$x1 - 0.3}] $y1 [expr {$x2 + 0.3}] $y2] $terminals [lindex [dict get $device nets] 2]]
}

proc row_item {item devices height} {
    switch [lindex $item 0] {
        tap {
            return [list {} [list -0.2 0 0.2 $height] [list [list 0 0 $height [lindex $item 1] down tap]]]
        }
        well {
            return $item
        }
        dummy {
            set device [dict get $devices [lindex $item 1]]
            set net [lindex $item 2]
            return [mos_item $device [dict get $device fingers] [list $net $net $net $net]]
        }
        group {
            set members [lrange $item 1 end]
            set device [dict get $devices [lindex $members 0]]
            set nf [expr {[dict get $device fingers] * [llength $members]}]
            return [mos_item $device $nf [dict get $device nets]]
        }
        default {
            set device [dict get $devices $item]
            if {[string match *res* [dict get $device model]]} {
                return [resistor_item $device]
            }
            return [mos_item $device [dict get $device fingers] [dict get $device nets]]
        }
    }
}

# BUILD THE ITEMS
set devices [read_devices $schematics]
dict for {name device} $devices {
    if {[dict exists $device w] && [string match *fet* [dict get $device model]]} {
        dict set devices $name fingers [finger_count [dict get $device w]]
    }
}

# Every device of the schematic is placed exactly once
set placed_names $capacitors
foreach row $rows {
    foreach item [lrange $row 2 end] {
        switch [lindex $item 0] {
            tap - well - dummy {}
            group {lappend placed_names {*}[lrange $item 1 end]}
            default {lappend placed_names $item}
        }
    }
}
if {[lsort $placed_names] ne [lsort [dict keys $devices]]} {
    error "placement does not match the schematic: placed [lsort $placed_names], schematic [lsort [dict keys $devices]]"
}

set row_data {}
foreach row $rows {
    set items [lassign $row type mode]
    set height 1.0
    foreach item $items {
        if {[lindex $item 0] ni {tap well}} {
            set name [lindex $item [expr {[lindex $item 0] in {dummy group} ? 1 : 0}]]
            set device [dict get $devices $name]
            if {[dict exists $device fingers]} {
                set height [expr {max($height, [dict get $device w] / double([dict get $device fingers]))}]
            }
        }
    }
    lappend row_data [list $type $mode [lmap item $items {row_item $item $devices $height}]]
}

set cap_cells {}
foreach name $capacitors {
    set device [dict get $devices $name]
    lappend cap_cells [make_cell sky130_fd_pr__cap_mim_m3_1 w [dict get $device w] l [dict get $device l]]
}

# NETS
proc net_rank {net} {
    set index [lsearch $::net_order $net]
    return [expr {$index < 0 ? [llength $::net_order] : $index}]
}

proc by_rank {a b} {
    set difference [expr {[net_rank $a] - [net_rank $b]}]
    return [expr {$difference ? $difference : [string compare $a $b]}]
}

set track_count [dict create]
foreach row $row_data {
    foreach side {down up} {
        set nets {}
        foreach item [lindex $row 2] {
            foreach terminal [lindex $item 2] {
                if {[lindex $terminal 4] eq $side} {lappend nets [lindex $terminal 3]}
            }
        }
        foreach net [lsort -unique $nets] {dict incr track_count $net}
    }
}
set trunk_nets [lsort -command by_rank [lsort -unique [concat \
    [dict keys [dict filter $track_count script {net count} {expr {$count > 1}}]] vmem vss k_gate]]]

# The trunk channel lies left of the rows.
foreach net [lreverse $trunk_first] {
    set trunk_nets [linsert [lsearch -all -inline -not $trunk_nets $net] 0 $net]
}
set trunk_x [dict create]
set index 0
foreach net $trunk_nets {
    dict set trunk_x $net [grid [expr {-1.2 - $index * $trunk_pitch}]]
    incr index
}
set trunk_low [dict create]
set trunk_high [dict create]

# TOP CELL
cellname create azune_core
load azune_core

proc extend_trunk {net y} {
    global trunk_low trunk_high
    if {![dict exists $trunk_low $net] || $y < [dict get $trunk_low $net]} {dict set trunk_low $net $y}
    if {![dict exists $trunk_high $net] || $y > [dict get $trunk_high $net]} {dict set trunk_high $net $y}
}

# ROWS
set y 0.0
set extents {}
set wells {}
set holes {}
set taps {}
set deep_groups {}
set port_rects [dict create]
foreach row $row_data {
    lassign $row type mode items

    # Nets of the tracks on each side
    foreach side {down up} {
        set nets {}
        foreach item $items {
            foreach terminal [lindex $item 2] {
                if {[lindex $terminal 4] eq $side} {lappend nets [lindex $terminal 3]}
            }
        }
        set tracks($side) [lsort -command by_rank [lsort -unique $nets]]
    }

    # Devices share the bottom of their diffusion, raised where a well
    # below needs more room
    set base [expr {$y + [llength $tracks(down)] * $pitch + $track_gap}]
    set kind [expr {$mode eq "deep" ? "deep" : ($type eq "p" ? "nwell" : "")}]
    if {$kind ne ""} {
        set margin [expr {$kind eq "deep" ? $deep_margin : $nwell_margin}]
        set open_group [expr {[llength $deep_groups] && [lindex $deep_groups end 0] eq "open" ? [llength $deep_groups] - 1 : -1}]
        foreach well $wells {
            lassign $well other other_top group
            if {$kind eq "deep" && $other eq "deep" && $group == $open_group} continue
            set base [expr {max($base, $other_top + [dict get $clearance $other,$kind] + $margin)}]
        }
    }
    set base [grid $base]
    set y [expr {$base - [llength $tracks(down)] * $pitch - $track_gap}]

    set x 0.0
    set placed {}
    set top $base
    set segments {}
    foreach item $items {
        if {[lindex $item 0] eq "well"} {
            if {[llength $segments]} {set x [expr {$x + $segment_gap - $device_gap}]}
            lappend segments [list [lindex $item 1] $x $x $base]
            continue
        }
        lassign $item cell body terminals body_net
        lassign [lindex $segments end] well_net
        if {$body_net ne "" && $body_net ne $well_net} {
            error "a device with body $body_net is placed in the $well_net well"
        }
        lassign $body x1 y1 x2 y2
        set bottom 1e9
        foreach terminal $terminals {
            if {[lindex $terminal 4] eq "down"} {set bottom [expr {min($bottom, [lindex $terminal 1])}]}
        }
        set dx [grid [expr {$x - $x1}]]
        set dy [grid [expr {$base - $bottom}]]
        if {$cell ne ""} {
            box values 0 0 0 0
            getcell $cell child 0 0 parent ${dx}um ${dy}um
        }
        set item_top [expr {$y2 + $dy}]
        foreach terminal $terminals {
            lassign $terminal tx tb tt net side kind
            set tx [expr {$tx + $dx}]
            set tb [expr {$tb + $dy}]
            set tt [expr {$tt + $dy}]
            if {$kind eq "tap"} {
                set tap_type [expr {$type eq "p" && $well_net ne "vss" ? "ntap" : "ptap"}]
                lappend taps [list $tap_type $tx $tb [expr {$tt - $tb}]]
            }
            if {$kind eq "contact"} {
                box values [grid [expr {$tx - 0.085}]]um [grid [expr {$tb + 0.1}]]um [grid [expr {$tx + 0.085}]]um [grid [expr {$tt - 0.1}]]um
                sky130::mcon_draw vert
            }
            lappend placed [list $tx $tb $tt $net $side]
            set item_top [expr {max($item_top, $tt)}]
        }
        set top [expr {max($top, $item_top)}]
        set x [expr {$x + $x2 - $x1 + $device_gap}]
        lset segments end 2 [expr {$x - $device_gap}]
        lset segments end 3 [expr {max([lindex $segments end 3], $item_top)}]
        lappend extents [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    set right [expr {$x - $device_gap}]

    # Wells: an n-well for each plain PMOS well, a p-well hole for each deep
    # NMOS well, and the deep n-well later over each run of deep rows
    foreach segment $segments {
        lassign $segment net left segment_right segment_top
        if {$mode eq "plain" && $type eq "p" && $net ne "vss"} {
            rect nwell [expr {$left - $nwell_margin}] [expr {$base - $nwell_margin}] \
                [expr {$segment_right + $nwell_margin}] [expr {$segment_top + $nwell_margin}]
        }
        if {$mode eq "deep" && $type eq "n"} {
            lappend holes [list [expr {$left - $nwell_margin}] [expr {$base - $nwell_margin}] \
                [expr {$segment_right + $nwell_margin}] [expr {$segment_top + $nwell_margin}]]
        }
    }
    if {$mode eq "deep"} {
        if {[llength $deep_groups] && [lindex $deep_groups end 0] eq "open"} {
            lassign [lindex $deep_groups end] state gx1 gy1 gx2 gy2
            lset deep_groups end [list open [expr {min($gx1, 0)}] $gy1 [expr {max($gx2, $right)}] $top]
        } else {
            lappend deep_groups [list open 0 $base $right $top]
        }
        lappend wells [list deep [expr {$top + $deep_margin}] [expr {[llength $deep_groups] - 1}]]
    } else {
        if {[llength $deep_groups]} {lset deep_groups end 0 closed}
        if {$type eq "p"} {lappend wells [list nwell [expr {$top + $nwell_margin}] -1]}
    }

    # Track positions, outward from the devices
    set track_y [dict create]
    set index 0
    foreach net $tracks(down) {
        dict set track_y down,$net [grid [expr {$base - $track_gap - ($index + 0.5) * $pitch}]]
        incr index
    }
    set index 0
    foreach net $tracks(up) {
        dict set track_y up,$net [grid [expr {$top + $track_gap + ($index + 0.5) * $pitch}]]
        incr index
    }

    # Straps on metal1, one via each
    set span [dict create]
    foreach terminal $placed {
        lassign $terminal tx tb tt net side
        set ty [dict get $track_y $side,$net]
        if {$side eq "down"} {
            rect m1 [expr {$tx - 0.13}] [expr {$ty - 0.13}] [expr {$tx + 0.13}] [expr {$tb + 0.2}]
        } else {
            rect m1 [expr {$tx - 0.13}] [expr {$tt - 0.2}] [expr {$tx + 0.13}] [expr {$ty + 0.13}]
        }
        via 1 $tx $ty
        dict lappend span $side,$net $tx
    }

    # Tracks on metal2, run out to the trunk where the net has one
    dict for {key xs} $span {
        set net [lindex [split $key ,] 1]
        set ty [dict get $track_y $key]
        set left [tcl::mathfunc::min {*}$xs]
        set right_end [tcl::mathfunc::max {*}$xs]
        if {[dict exists $trunk_x $net]} {
            set left [dict get $trunk_x $net]
            via 2 $left $ty
            extend_trunk $net $ty
        }
        rect m2 [expr {$left - 0.15}] [expr {$ty - 0.15}] [expr {$right_end + 0.15}] [expr {$ty + 0.15}]
        dict set port_rects $net [list [expr {$left - 0.15}] [expr {$ty - 0.15}] [expr {$right_end + 0.15}] [expr {$ty + 0.15}] metal2]
    }

    set y [expr {$top + $track_gap + [llength $tracks(up)] * $pitch + $row_gap}]
}

# DEEP N-WELL
# The kit's procedure draws the deep n-well with its n-well ring and tap
# ring. The n-well is filled in over the whole island and opened again over
# each NMOS well. The ring reaches vdd_n through the n-well and the taps of
# the PMOS row inside.
foreach group $deep_groups {
    lassign $group state x1 y1 x2 y2
    box values [grid [expr {$x1 - $deep_margin}]]um [grid [expr {$y1 - $deep_margin}]]um \
        [grid [expr {$x2 + $deep_margin}]]um [grid [expr {$y2 + $deep_margin}]]um
    sky130::deep_nwell_draw
    rect nwell [expr {$x1 - $deep_margin + 1.0}] [expr {$y1 - $deep_margin + 1.0}] \
        [expr {$x2 + $deep_margin - 1.0}] [expr {$y2 + $deep_margin - 1.0}]
}
foreach hole $holes {
    box values {*}[lmap value $hole {format %sum [grid $value]}]
    erase nwell
}

# Taps go in last, because Magic turns a p-tap under new n-well into an
# n-tap, and erasing the n-well again does not turn it back.
foreach tap $taps {
    tap {*}$tap
}

# CAPACITORS
# MIM plates sit over the rows. Each bottom plate joins the vss trunk on
# metal3, and each top plate reaches its own trunk on metal4.
set cap_y 0.5
foreach name $capacitors cell $cap_cells {
    lassign [dict get $devices $name nets] plate bottom_net
    set rects [read_rects $cell]
    lassign [bounds [list [dict get $rects metal3]]] x1 y1 x2 y2
    lassign [bounds [list [dict get $rects mimcapcontact]]] cx1 cy1 cx2 cy2
    set dx [grid [expr {0.6 - $x1}]]
    set dy [grid [expr {$cap_y - $y1}]]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${dx}um ${dy}um

    set middle [grid [expr {($cy1 + $cy2) / 2 + $dy}]]
    set vss_x [dict get $trunk_x $bottom_net]
    rect m3 $vss_x [expr {$middle - 1.0}] [expr {$x1 + $dx + 0.1}] [expr {$middle - 0.2}]
    extend_trunk $bottom_net [expr {$middle - 0.6}]

    set plate_x [dict get $trunk_x $plate]
    rect m4 [expr {$plate_x - 0.25}] [expr {$middle + 0.2}] [expr {$cx1 + $dx + 0.5}] [expr {$middle + 1.0}]
    via 3 $plate_x [expr {$middle + 0.6}]
    extend_trunk $plate [expr {$middle + 0.6}]

    set cap_y [expr {$y2 + $dy + 1.5}]
}

# TRUNKS
# A trunk is as wide as the metal3 pads of its via2 and via3. A narrower
# trunk leaves notches between two pads closer than 0.3 um (met3.2).
foreach net $trunk_nets {
    set tx [dict get $trunk_x $net]
    set low [expr {[dict get $trunk_low $net] - 0.3}]
    set high [expr {[dict get $trunk_high $net] + 0.3}]
    rect m3 [expr {$tx - $trunk_half}] $low [expr {$tx + $trunk_half}] $high
    dict set port_rects $net [list [expr {$tx - $trunk_half}] $low [expr {$tx + $trunk_half}] $high metal3]
}

# PORTS
set index 1
foreach net $ports {
    lassign [dict get $port_rects $net] x1 y1 x2 y2 layer
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $net c $layer
    port make $index
    incr index
}

select top cell
puts "azune_core bounding box (um): [lmap value [box values] {magic::i2u $value}]"
save azune_core
gds write azune_core.gds
quit -noprompt
