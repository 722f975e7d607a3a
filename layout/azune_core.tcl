set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file delete -force $out
file mkdir $out
cd $out

set schematics {azune_synapse azune_membrane azune_chain}
set ports {vdd_n vss syn_tail syn_in syn_ref vmem spike spike_b k_gate}

# PLACEMENT
# Rows from the bottom, each of one kind: sub (NMOS and resistor on the
# substrate), nwell (PMOS) or deep (NMOS in p-well holes of the deep n-well
# island, whose own n-well is its vdd_n well and may hold PMOS devices with
# their body on vdd_n). A row holds wells from the
# left, each its body net and then its devices: an instance, {group A B}
# drawn as one multi-finger device, or {dummy A}, a copy of A with every
# terminal on the body. A well led by sub lies on the substrate beside the
# island.
set rows {
    {deep {k_gate {group k1 k2}} {k_drive n1 n2} {vss n3} {sub vss rk}}
    {deep {na_gate kd_n s_n} {spike sb_n} {vdd_n sb_p}}
    {nwell {vdd_n kb p1 p3} {upper p2} {na_gate kd_p s_p na} {syn_tail {dummy in_a} in_a ref_a ref_b in_b {dummy in_a}}}
    {sub {vss {dummy sink_a} sink_a diode_a diode_b sink_b {dummy sink_a}}}
}
set capacitors {cm ck}

# Tracks run outward from the devices in this order, vdd_n between nets
# that switch with na_gate and nets that switch against it
set net_order {vmem na_gate spike_b vdd_n spike k_drive k_gate vss upper lower mirror syn_tail syn_in syn_ref}

# Trunks are placed in this order, each where it adds the least track
set trunk_order {vss vmem na_gate k_drive spike k_gate spike_b vdd_n}

set finger_max 5.0
set resistor_segment 18.0
set pitch 0.56           ;# track pitch
set device_gap 0.5
set track_gap 0.5
set row_gap 1.0
set tap_limit 8.0        ;# a wider well gets a tap at each end
set trunk_pitch 0.75
set trunk_space 2.2      ;# between trunks whose spans overlap
set trunk_half 0.21

# Well edges beyond the devices, gaps between wells in a row, and spacing
# from the wells below
set margin {nwell 0.4 deep 1.7 sub 0.0}
set well_gap {nwell 2.1 deep 2.0 sub 1.0}
set clearance {nwell,nwell 1.27 nwell,deep 4.5 deep,nwell 4.5 deep,sub 1.0 sub,deep 1.0 sub,sub 0.5}

# GEOMETRY
proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %sum [grid $value]}]
    if {$layer ne ""} {paint $layer}
}

proc via {kind x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $kind]
    rect {} [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::via${kind}_draw
}

# The kit's substrate contact, drawn for either type
proc tap {type x y height} {
    rect ${type}sc [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + $height}]
    pushbox
    box grow n 0.08um; box grow s 0.08um
    paint li
    box grow n 0.04um; box grow s 0.04um
    paint ${type}sd
    popbox
    sky130::mcon_draw vert
}

# A generated cell and its rectangles by layer, in um. Magic writes a cell
# at half the unit (magscale 1 2) only where its geometry needs it.
proc make_cell {model args} {
    global made
    set key [list $model {*}$args]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::$model {*}$args]
        load $made($key)
        save $made($key)
        if {[cellname list exists azune_core] ne 0} {load azune_core}
    }
    set cell $made($key)
    set handle [open $cell.mag]
    set rects [dict create]
    set unit 0.01
    foreach line [split [read $handle] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {set unit [expr {0.01 * $numerator / $denominator}]}
        regexp {^<< (\S+) >>} $line -> layer
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $unit}}]
        }
    }
    close $handle
    return [list $cell $rects]
}

proc bounds {rects} {
    lmap index {0 1 2 3} op {min min max max} {tcl::mathfunc::$op {*}[lmap rect $rects {lindex $rect $index}]}
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
}

# SCHEMATIC SIZES
set devices [dict create]
foreach name $schematics {
    set handle [open [file join $root cells $name.spice]]
    foreach line [split [read $handle] \n] {
        set words [regexp -all -inline {\S+} [lindex [split $line "\$"] 0]]
        set index [lsearch -glob $words sky130_fd_pr__*]
        if {![string match x* [lindex $words 0]] || $index < 0} continue
        set device [dict create model [lindex $words $index] nets [lrange $words 1 [expr {$index - 1}]]]
        foreach pair [lrange $words [expr {$index + 1}] end] {dict set device {*}[split $pair =]}
        if {[string match *fet* [lindex $words $index]]} {
            set width [dict get $device w]
            set count [expr {int(ceil($width / $finger_max - 1e-6))}]
            while {round($width * 100) % $count} {incr count}
            dict set device fingers $count
        }
        dict set devices [string range [lindex $words 0] 1 end] $device
    }
    close $handle
}

# DEVICE ITEMS
# An item is a cell, its offset, width and height, and its terminals
# {x bottom top net side kind}.
# Source, drain and tap straps go down to the tracks below the row and gate
# straps up. Source and drain columns alternate from the left.
#
# The extractor counts each segment of the resistor's snake 0.13 um longer
# than drawn and the whole 4.29 um shorter, so the segments are drawn to
# suit, on a 0.01 um grid so that their half is on the manufacturing grid.
proc item {entry body} {
    global devices placed resistor_segment
    lassign $entry kind name
    if {$kind ni {dummy group}} {set name $kind}
    set device [dict get $devices $name]
    set nets [dict get $device nets]
    set terminals {}
    if {[string match *res* [dict get $device model]]} {
        lappend placed $name
        set segments [expr {2 * int(ceil([dict get $device l] / (2 * $resistor_segment)))}]
        set l [expr {round((([dict get $device l] + 4.29) / $segments - 0.13) * 100) / 100.0}]
        lassign [make_cell sky130_fd_pr__res_high_po_0p35 l $l nx $segments snake 1 guard 0] cell rects
        foreach contact [lsort -real -index 0 [dict get $rects xpolycontact]] net [lrange $nets 0 1] {
            lassign $contact x1 y1 x2 y2
            lappend terminals [list [expr {($x1 + $x2) / 2}] $y1 $y2 $net down contact]
        }
        lassign [bounds [concat {*}[dict values [dict remove $rects checkpaint]]]] x1 y1 x2 y2
        return [shift $cell [expr {$x1 - 0.3}] [expr {$x2 + 0.3}] $y2 $terminals]
    }

    set nf [dict get $device fingers]
    switch $kind {
        dummy {set nets [lrepeat 4 $body]}
        group {
            lappend placed {*}[lrange $entry 1 end]
            set nf [expr {$nf * ([llength $entry] - 1)}]
        }
        default {lappend placed $name}
    }
    if {[lindex $nets 3] ne $body} {error "$name has body [lindex $nets 3] but is placed in the $body well"}
    set w [grid [expr {[dict get $device w] / double([dict get $device fingers])}]]
    lassign [make_cell [dict get $device model] w $w l [dict get $device l] nf $nf guard 0 topc 1 botc 0] cell rects
    set index 0
    foreach rect [lsort -real -index 0 [dict get $rects viali]] {
        lassign $rect x1 y1 x2 y2
        if {$y2 - $y1 > 0.18} {
            lappend terminals [list [expr {($x1 + $x2) / 2}] [expr {$y1 - 0.06}] [expr {$y2 + 0.06}] [lindex $nets [expr {$index % 2 ? 0 : 2}]] down]
            incr index
        } else {
            lappend terminals [list [expr {($x1 + $x2) / 2}] [expr {$y1 - 0.03}] [expr {$y2 + 0.03}] [lindex $nets 1] up]
        }
    }
    lassign [bounds [concat {*}[dict values [dict remove $rects checkpaint nwell]]]] x1 y1 x2 y2
    return [shift $cell $x1 $x2 $y2 $terminals]
}

# The item with its left edge and lowest terminal at the origin
proc shift {cell x1 x2 y2 terminals} {
    set y1 [tcl::mathfunc::min {*}[lmap terminal $terminals {lindex $terminal 1}]]
    set terminals [lmap terminal $terminals {
        lassign $terminal x bottom top
        lreplace $terminal 0 2 [expr {$x - $x1}] [expr {$bottom - $y1}] [expr {$top - $y1}]
    }]
    return [list $cell [grid [expr {-$x1}]] [grid [expr {-$y1}]] [grid [expr {$x2 - $x1}]] [expr {$y2 - $y1}] $terminals]
}

# ROWS
# The items of a row and their wells from the left, each with a tap at its
# left
proc row_wells {kind wells} {
    global device_gap tap_limit margin well_gap clearance island_right
    set segments {}
    set x 0.0
    set previous ""
    foreach well $wells {
        set well_kind [expr {[lindex $well 0] eq "sub" ? "sub" : $kind}]
        if {$well_kind ne $kind} {set well [lrange $well 1 end]}
        set body [lindex $well 0]
        set items [lmap entry [lrange $well 1 end] {item $entry $body}]
        set width [tcl::mathop::+ 0 {*}[lmap item $items {lindex $item 3}]]
        set tap [list {} 0 0 0.4 1.0 [list [list 0.2 0 1.0 $body down tap]]]
        set items [concat [list $tap] $items [expr {$width > $tap_limit ? [list $tap] : {}}]]

        if {$previous eq $well_kind} {
            set x [expr {$x + [dict get $well_gap $kind]}]
        } elseif {$previous ne ""} {
            set x [expr {$x + [dict get $margin $previous] + [dict get $clearance $previous,$well_kind] + [dict get $margin $well_kind]}]
        }
        set previous $well_kind
        set left $x
        foreach item $items {set x [grid [expr {$x + [lindex $item 3] + $device_gap}]]}
        set x [expr {$x - $device_gap}]
        lappend segments [list $well_kind $body $left $x] $items
        if {$well_kind eq "deep"} {set island_right [expr {max($island_right, $x)}]}
    }
    return $segments
}

# Draws one row above y and returns the bottom of the next. A well beside
# the island moves right of its widest row. The devices share the bottom of
# their diffusion, raised where a well below needs more room. The tracks
# are kept for the trunks.
proc draw_row {kind segments y} {
    global pitch track_gap device_gap row_gap margin clearance net_order island_right
    global below island holes taps tracks

    array set found {up {} down {}}
    set segments [concat {*}[lmap {well items} $segments {
        lassign $well well_kind body left right
        if {$well_kind ne $kind} {
            set move [expr {max(0, $island_right + [dict get $margin deep] + [dict get $clearance deep,sub] - $left)}]
            set well [list $well_kind $body [expr {$left + $move}] [expr {$right + $move}]]
        }
        foreach item $items {
            foreach terminal [lindex $item 5] {lappend found([lindex $terminal 4]) [lindex $terminal 3]}
        }
        list $well $items
    }]]
    foreach side {down up} {
        set ranked [lmap net [lsort -unique $found($side)] {list [lsearch $net_order $net] $net}]
        set sides($side) [lmap pair [lsort -integer -index 0 $ranked] {lindex $pair 1}]
    }

    set base [expr {$y + [llength $sides(down)] * $pitch + $track_gap}]
    foreach {well items} $segments {
        lassign $well well_kind body left right
        foreach other $below {
            lassign $other other_kind other_top other_left other_right
            if {($well_kind eq "deep" && $other_kind eq "deep") || ![dict exists $clearance $other_kind,$well_kind]} continue
            set room [expr {[dict get $clearance $other_kind,$well_kind] + [dict get $margin $well_kind]}]
            if {$left - $room < $other_right && $right + $room > $other_left} {
                set base [expr {max($base, $other_top + $room)}]
            }
        }
    }
    set base [grid $base]

    # Devices and wells
    set top $base
    set placed {}
    foreach {well items} $segments {
        lassign $well well_kind body x right
        set well_top $base
        foreach item $items {
            lassign $item cell dx dy item_width item_height terminals
            if {$cell ne ""} {place $cell [expr {$x + $dx}] [expr {$base + $dy}]}
            set well_top [expr {max($well_top, $base + $item_height)}]
            foreach terminal $terminals {
                lassign $terminal tx tb tt net side type
                set tx [expr {$tx + $x}]
                set tb [expr {$tb + $base}]
                set tt [expr {$tt + $base}]
                if {$type eq "tap"} {
                    set ntap [expr {$well_kind eq "nwell" || ($well_kind eq "deep" && $body eq "vdd_n")}]
                    lappend taps [list [expr {$ntap ? "n" : "p"}] $tx $tb [expr {$tt - $tb}]]
                }
                if {$type eq "contact"} {
                    rect {} [expr {$tx - 0.085}] [expr {$tb + 0.1}] [expr {$tx + 0.085}] [expr {$tt - 0.1}]
                    sky130::mcon_draw vert
                }
                lappend placed [list $tx $tb $tt $net $side]
                set well_top [expr {max($well_top, $tt)}]
            }
            set x [grid [expr {$x + $item_width + $device_gap}]]
        }

        set grow [dict get $margin nwell]
        set edges [list [expr {[lindex $well 2] - $grow}] [expr {$base - $grow}] [expr {$right + $grow}] [expr {$well_top + $grow}]]
        if {$well_kind eq "nwell"} {rect nwell {*}$edges}
        if {$well_kind eq "deep" && $body ne "vdd_n"} {lappend holes $edges}
        if {$well_kind eq "deep"} {
            lassign $island x1 y1 x2 y2
            set island [list 0 [expr {min($y1, $base)}] [expr {max($x2, $right)}] [expr {max($y2, $well_top)}]]
        }
        if {$well_kind eq $kind} {set top [expr {max($top, $well_top)}]}
        set grow [dict get $margin $well_kind]
        lappend below [list $well_kind [expr {$well_top + $grow}] [expr {[lindex $well 2] - $grow}] [expr {$right + $grow}]]
    }

    # Straps on metal1, one via each
    set spans [dict create]
    foreach terminal $placed {
        lassign $terminal tx tb tt net side
        set index [lsearch $sides($side) $net]
        if {$side eq "down"} {
            set ty [grid [expr {$base - $track_gap - ($index + 0.5) * $pitch}]]
            rect m1 [expr {$tx - 0.13}] [expr {$ty - 0.13}] [expr {$tx + 0.13}] [expr {$tb + 0.2}]
        } else {
            set ty [grid [expr {$top + $track_gap + ($index + 0.5) * $pitch}]]
            rect m1 [expr {$tx - 0.13}] [expr {$tt - 0.2}] [expr {$tx + 0.13}] [expr {$ty + 0.13}]
        }
        via 1 $tx $ty
        dict lappend spans [list $net $ty] $tx
    }
    dict for {key xs} $spans {lappend tracks [list {*}$key $xs]}
    return [expr {$top + $track_gap + [llength $sides(up)] * $pitch + $row_gap}]
}

# TRUNKS
# A trunk is a metal3 column over a net's tracks, with a via2 on each. It is
# as wide as the metal3 pads of its via2 and via3, since a narrower trunk
# leaves notches between two pads closer than 0.3 um (met3.2).
proc draw_trunk {net x low high} {
    global tracks trunk_half port_rects
    foreach track $tracks {
        if {[lindex $track 0] eq $net} {via 2 $x [lindex $track 1]}
    }
    set edges [list [expr {$x - $trunk_half}] [expr {$low - 0.3}] [expr {$x + $trunk_half}] [expr {$high + 0.3}]]
    rect m3 {*}$edges
    dict set port_rects $net [list {*}$edges metal3]
}

# BUILD
set placed $capacitors
set below {}
set island {0 1e9 0 -1e9}
set port_rects [dict create]
set holes {}
set taps {}
set tracks {}
cellname create azune_core
load azune_core

set island_right 0.0
set layouts [lmap row $rows {list [lindex $row 0] [row_wells [lindex $row 0] [lrange $row 1 end]]}]
set y 0.0
foreach layout $layouts {set y [draw_row {*}$layout $y]}
set width [tcl::mathfunc::max {*}[lmap well $below {lindex $well 3}]]
if {[lsort $placed] ne [lsort [dict keys $devices]]} {
    error "placement does not match the schematic: placed [lsort $placed], schematic [lsort [dict keys $devices]]"
}

# DEEP N-WELL
# The kit's procedure draws the deep n-well with its n-well ring and tap
# ring. The n-well is filled in over the island and opened over each NMOS
# well. Taps go in last, because Magic turns a p-tap under new n-well into
# an n-tap, and erasing the n-well again does not turn it back.
set deep [dict get $margin deep]
lassign $island x1 y1 x2 y2
rect {} [expr {$x1 - $deep}] [expr {$y1 - $deep}] [expr {$x2 + $deep}] [expr {$y2 + $deep}]
sky130::deep_nwell_draw
rect nwell [expr {$x1 - $deep + 1.0}] [expr {$y1 - $deep + 1.0}] [expr {$x2 + $deep - 1.0}] [expr {$y2 + $deep - 1.0}]
foreach hole $holes {
    rect {} {*}$hole
    erase nwell
}
foreach entry $taps {tap {*}$entry}

# CAPACITORS
# MIM plates are stacked beside the island, over the resistor. The bottom
# plates join the vss trunk on metal3, so no other trunk may cross them.
# Each top plate leaves upwards on metal4 and turns to its trunk above the
# cell, clear of the bottom plate's metal4 at the side.
set vss_x [grid [expr {$x2 + $deep + 0.5}]]
set cap_y $y1
set keepout {}
set plates {}
set reach [dict create]
foreach name $capacitors {
    set device [dict get $devices $name]
    lassign [make_cell sky130_fd_pr__cap_mim_m3_1 w [dict get $device w] l [dict get $device l]] cell rects
    lassign [bounds [dict get $rects metal3]] x1 y1 x2 y2
    lassign [bounds [dict get $rects mimcapcontact]] cx1 cy1 cx2 cy2
    set dx [grid [expr {$vss_x + 1.8 - $x1}]]
    set dy [grid [expr {$cap_y - $y1}]]
    place $cell $dx $dy
    set middle [expr {($cy1 + $cy2) / 2 + $dy}]
    rect m3 $vss_x [expr {$middle - 1.0}] [expr {$x1 + $dx + 0.1}] [expr {$middle - 0.2}]
    dict lappend reach vss [expr {$middle - 0.6}]
    lappend keepout [list $vss_x [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    lappend plates [list [lindex [dict get $device nets] 0] [expr {($cx1 + $cx2) / 2 + $dx}] $middle [expr {$y2 + $dy + 1.0}]]
    set cap_y [expr {$y2 + $dy + 2.0}]
}
foreach plate $plates {dict lappend reach [lindex $plate 0] [lindex $plate 3]}
foreach track $tracks {dict lappend reach {*}[lrange $track 0 1]}

# Each trunk goes on the column that adds the least track, clear of the
# plates and of the trunks already placed. The vss trunk is fixed.
set nets {}
foreach net [concat $trunk_order [lsort [dict keys $reach]]] {
    if {$net ni $nets && [llength [lsort -unique [dict get $reach $net]]] > 1} {lappend nets $net}
}
set taken {}
foreach net $nets {
    set ys [lsort -real [dict get $reach $net]]
    set low [lindex $ys 0]
    set high [lindex $ys end]
    set best {}
    for {set column [expr {int(floor((-1.2 - $vss_x) / $trunk_pitch))}]} {$vss_x + $column * $trunk_pitch < $width} {incr column} {
        set x [grid [expr {$vss_x + $column * $trunk_pitch}]]
        set cost [expr {$net eq "vss" && $column ? 1e9 : 0.0}]
        foreach area [concat $taken [expr {$net eq "vss" ? {} : $keepout}]] {
            lassign $area x1 y1 x2 y2
            if {$x > $x1 - $trunk_space && $x < $x2 + $trunk_space && $high > $y1 - 1.0 && $low < $y2 + 1.0} {set cost 1e9}
        }
        foreach track $tracks {
            lassign $track track_net ty xs
            if {$track_net eq $net} {set cost [expr {$cost + max(0, [tcl::mathfunc::min {*}$xs] - $x, $x - [tcl::mathfunc::max {*}$xs])}]}
        }
        if {$best eq "" || $cost < [lindex $best 1]} {set best [list $x $cost]}
    }
    set x [lindex $best 0]
    lappend taken [list $x $low $x $high]
    dict set trunk_x $net $x
    draw_trunk $net $x $low $high
}

# Tracks on metal2, run out to their trunk. Pads closer than 0.9 um are
# joined at their full height, since the gap between two pads taller than
# the track would be a metal2 notch (met2.2).
foreach track $tracks {
    lassign $track net y xs
    if {[dict exists $trunk_x $net]} {lappend xs [dict get $trunk_x $net]}
    set xs [lsort -real $xs]
    set edges [list [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}]]
    rect m2 {*}$edges
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 0.9} {rect m2 $a [expr {$y - 0.19}] $b [expr {$y + 0.19}]}
    }
    if {![dict exists $port_rects $net]} {dict set port_rects $net [list {*}$edges metal2]}
}

foreach plate $plates {
    lassign $plate net cx middle exit
    set x [dict get $trunk_x $net]
    rect m4 [expr {$cx - 0.4}] $middle [expr {$cx + 0.4}] [expr {$exit + 0.4}]
    rect m4 [expr {min($x, $cx) - 0.25}] [expr {$exit - 0.4}] [expr {max($x, $cx) + 0.25}] [expr {$exit + 0.4}]
    via 3 $x $exit
}

# PORTS
set index 1
foreach net $ports {
    lassign [dict get $port_rects $net] x1 y1 x2 y2 layer
    rect {} $x1 $y1 $x2 $y2
    label $net c $layer
    port make $index
    incr index
}

select top cell
puts "azune_core bounding box (um): [lmap value [box values] {magic::i2u $value}]"
save azune_core
gds write azune_core.gds
quit -noprompt
