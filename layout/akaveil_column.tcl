# akaveil column layout

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out

# Start from nothing, because load would read an old cell
foreach file [glob -nocomplain [file join $out *.mag]] { file delete $file }

# Routing grid (um)
set grid(track_pitch) 0.50
set grid(track_width) 0.30
set grid(stub_width) 0.26
set grid(link_pitch) 0.80
set grid(link_width) 0.40
set grid(bus_pitch) 1.20
set grid(bus_width) 0.60
# Room on the left for the deep n-well ring
set grid(margin) 1.60
set grid(device_gap) 0.50
set grid(cell_pitch) 1.20
set grid(row_gap) 0.40

# Deep n-well rules (um)
# Ring overlap outside and inside the deep n-well edge (nwell.5a, 7), p-tap to
# n-well (diff/tap.11), any other n-well to deep n-well (nwell.7)
set rule(ring_outside) 0.40
set rule(ring_inside) 1.03
set rule(ptap_nwell) 0.13
set rule(dnwell_nwell) 4.5

# Row line of each cell, indexed by cell position
for {set row 0} {$row < 16} {incr row} { set row_line($row) ROW$row }

snap internal
drc off

proc i {value} { return [expr {round($value * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}

# Read one subcircuit's devices
proc read_devices {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    set text [regsub -all {\n\+} $text " "]
    set devices {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {![regexp -nocase {^x} $line]} { continue }
        set words {}
        set params [dict create]
        foreach word $line {
            if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } else {
                lappend words $word
            }
        }
        set model [regsub {^sky130_fd_pr__} [lindex $words end] ""]
        dict set params name [lindex $words 0]
        dict set params model $model
        dict set params nets [lrange $words 1 end-1]
        lappend devices [dict get $params name] $params
    }
    return $devices
}

# Device generator cells, one for each size
proc device_cell {model w l kind} {
    global generated
    set key "$model $w $l"
    if {[info exists generated($key)]} { return $generated($key) }
    set parameters [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [list w $w l $l nf 1 m 1 guard 0 viasrc 100 viadrn 100 viagate 100]]
    if {$kind eq "p"} {
        dict set parameters topc 0
        dict set parameters botc 1
    } else {
        dict set parameters topc 1
        dict set parameters botc 0
    }
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$parameters]
    load $name
    box values -100000 -100000 100000 100000
    select clear
    select area allfets
    set gate [select bbox]
    select clear
    select area pc
    set contact [select bbox]
    select clear
    set scale 0.005
    set info [dict create name $name]
    dict set info gate_x [expr {([lindex $gate 0] + [lindex $gate 2]) * $scale / 2}]
    dict set info diff_bottom [expr {[lindex $gate 1] * $scale}]
    dict set info diff_top [expr {[lindex $gate 3] * $scale}]
    dict set info pad_y [expr {([lindex $contact 1] + [lindex $contact 3]) * $scale / 2}]
    dict set info pad_outer [expr {$kind eq "p" ? [lindex $contact 1] * $scale : [lindex $contact 3] * $scale}]
    dict set info half_width [expr {$l / 2.0 + 0.145 + 0.2}]
    dict set info sd_offset [expr {$l / 2.0 + 0.145}]
    set generated($key) $info
    return $info
}

# Plan a block: x places of devices and the tracks of each channel
#
# A row is a dict: kind (n or p), devices (list of device dicts or "-" for an
# empty slot), pitch (0 for packed), tap (net of its tap strip), sd and gate
# (track nets in order, optional).  Every row has its source-drain channel on
# the side away from its gates.  With shared_gate, an n row and the p row
# above it use one gate channel.  A track entry "A|B" puts net A left of the
# mirror axis and net B right of it on one track.
#
# A row with axis (two device names) is shifted so that the midpoint of those
# two devices lies on the block's mirror axis, and every device right of the
# axis has its source and drain swapped, so that it is drawn as the mirror
# image of its partner.  Devices named in flip are swapped as well.
proc plan_block {rows shared_gate} {
    global grid
    set planned {}
    set width 0
    foreach row $rows {
        set kind [dict get $row kind]
        set x $grid(margin)
        set previous 0
        set slots {}
        foreach device [dict get $row devices] {
            if {[dict get $row pitch] > 0} {
                if {$device ne "-"} {
                    set info [device_cell [dict get $device model] [dict get $device w] [dict get $device l] $kind]
                    lappend slots [list $device $info [expr {$x + [dict get $row pitch] / 2.0}]]
                }
                set x [expr {$x + [dict get $row pitch]}]
                continue
            }
            set info [device_cell [dict get $device model] [dict get $device w] [dict get $device l] $kind]
            set half [dict get $info half_width]
            if {$previous > 0} {
                set x [expr {$x + $previous + $grid(device_gap) + $half}]
            } else {
                set x [expr {$x + $half}]
            }
            set previous $half
            lappend slots [list $device $info $x]
        }
        if {[dict get $row pitch] == 0} { set x [expr {$x + $previous}] }
        dict set row slots $slots
        dict set row tap_x [expr {$x + 0.6}]
        lappend planned $row
    }

    # Find the mirror axis, the rightmost of the rows' own axes
    set axis ""
    foreach row $planned {
        if {![dict exists $row axis]} { continue }
        set centre [row_axis $row]
        if {$axis eq "" || $centre > $axis} { set axis $centre }
    }

    # Shift the mirrored rows onto the axis and swap their right halves
    set shifted {}
    foreach row $planned {
        set shift 0
        if {[dict exists $row axis]} { set shift [expr {$axis - [row_axis $row]}] }
        set flip [expr {[dict exists $row flip] ? [dict get $row flip] : {}}]
        set slots {}
        foreach slot [dict get $row slots] {
            lassign $slot device info x
            set x [expr {$x + $shift}]
            set name [dict get $device name]
            if {$name in $flip || ([dict exists $row axis] && $x > $axis)} {
                lassign [dict get $device nets] drain gate source body
                dict set device nets [list $source $gate $drain $body]
            }
            lappend slots [list $device $info $x]
        }
        dict set row slots $slots
        dict set row tap_x [expr {[dict get $row tap_x] + $shift}]
        dict set row end_x [expr {[dict get $row tap_x] + 0.6}]
        if {[dict get $row end_x] > $width} { set width [dict get $row end_x] }
        lappend shifted $row
    }
    return [list $shifted $width $axis]
}

# Midpoint of the two devices that a row names as its axis
proc row_axis {row} {
    set xs {}
    foreach slot [dict get $row slots] {
        if {[dict get [lindex $slot 0] name] in [dict get $row axis]} { lappend xs [lindex $slot 2] }
    }
    if {[llength $xs] != 2} { error "row axis [dict get $row axis] not found" }
    return [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}]
}

# Nets that a row sends into its source-drain and gate channels
proc channel_nets {row} {
    set sd {}
    set gate {}
    foreach slot [dict get $row slots] {
        set nets [dict get [lindex $slot 0] nets]
        foreach net [list [lindex $nets 0] [lindex $nets 2]] {
            if {$net ni $sd} { lappend sd $net }
        }
        if {[lindex $nets 1] ni $gate} { lappend gate [lindex $nets 1] }
    }
    if {[dict get $row tap] ni $sd} { lappend sd [dict get $row tap] }
    if {[dict exists $row sd]} { set sd [dict get $row sd] }
    if {[dict exists $row gate]} { set gate [dict get $row gate] }
    return [list $sd $gate]
}

proc draw_tracks {channel nets width} {
    global grid
    set tracks {}
    set y [expr {[dict get $channel bottom] + 0.25}]
    foreach entry $nets {
        foreach net [split $entry |] {
            lappend tracks [list $net [expr {$y + $grid(track_pitch) / 2.0}]]
        }
        set y [expr {$y + $grid(track_pitch)}]
    }
    return $tracks
}

# Note where a track is tapped, so that it is drawn only as long as it must be
proc mark {net y x} {
    global marks
    lappend marks($net,$y) $x
}

# Draw each track from its first tap to its last, and bus nets out to their bus
#
# In a mirrored block (mirror(axis) set) three rules keep the two halves
# equal.  A net of a mirror pair takes the hull of its own span and its
# partner's mirrored span, on the partner's nearest track.  A track that
# crosses the axis reaches past the outer pair links on both sides, so that
# every pair link crosses it.  A bus track with no tap is a shield and runs
# from mirror(shield) left of the axis out to its bus.
proc finish_tracks {tracks} {
    global grid marks buses bus_x mirror
    set mirrored [info exists mirror(axis)]
    set drawn {}
    foreach track $tracks {
        lassign $track net y
        if {[list $net $y] in $drawn} { continue }
        lappend drawn [list $net $y]
        set xs [track_taps $net $y]
        if {$net in $buses} {
            if {$mirrored && [llength $xs] == 0} { lappend xs [expr {$mirror(axis) - $mirror(shield)}] }
            lappend xs $bus_x($net)
        }
        if {[llength $xs] == 0} { error "track $net at $y has no tap" }
        set xs [lsort -real $xs]
        set low [lindex $xs 0]
        set high [lindex $xs end]
        if {$mirrored} {
            set axis $mirror(axis)
            if {[dict exists $mirror(pairs) $net]} {
                set partner [dict get $mirror(pairs) $net]
                set nearest ""
                foreach other $tracks {
                    lassign $other other_net other_y
                    if {$other_net ne $partner || abs($other_y - $y) > $grid(track_pitch) + 0.01} { continue }
                    if {$nearest eq "" || abs($other_y - $y) < abs($nearest - $y)} { set nearest $other_y }
                }
                if {$nearest ne ""} {
                    foreach x [track_taps $partner $nearest] {
                        set low [expr {min($low, 2 * $axis - $x)}]
                        set high [expr {max($high, 2 * $axis - $x)}]
                    }
                }
            } elseif {$low < $axis && $high > $axis} {
                set low [expr {min($low, $axis - $mirror(reach))}]
                set high [expr {max($high, $axis + $mirror(reach))}]
            }
        }
        set half [expr {$grid(track_width) / 2}]
        rect m2 [expr {$low - 0.25}] [expr {$y - $half}] [expr {$high + 0.25}] [expr {$y + $half}]
    }
}

proc track_taps {net y} {
    global marks
    return [expr {[info exists marks($net,$y)] ? $marks($net,$y) : {}}]
}

proc channel_height {count} {
    global grid
    return [expr {$count * $grid(track_pitch) + 0.5}]
}

proc track_of {tracks net} {
    foreach track $tracks {
        if {[lindex $track 0] eq $net} { return [lindex $track 1] }
    }
    error "no track for net $net"
}

# Vias with their metal ends, long in the given direction (v or h)
proc via1_at {x y {direction v}} {
    lassign [expr {$direction eq "v" ? {0.13 0.16} : {0.16 0.13}}] half_x half_y
    rect m1 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    rect m2 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y {direction h}} {
    lassign [expr {$direction eq "v" ? {0.14 0.185} : {0.185 0.14}}] half_x half_y
    rect m2 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    rect m3 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc stub {x y1 y2} {
    global grid
    set half [expr {$grid(stub_width) / 2}]
    rect m1 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Tap strip of a row, joined to its channel by one stub
#
# With a pitch, the contacts are cut into one piece per slot, so that every
# slot sees the same contact squares.
proc tap_strip {kind model x1 x2 y {pitch 0} {slots 0}} {
    global grid
    if {$kind eq "p"} {
        set diffusion nsd
        set contact nsc
    } elseif {[string match *nvt $model]} {
        set diffusion mvpsd
        set contact mvpsc
    } else {
        set diffusion psd
        set contact psc
    }
    rect $diffusion $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    if {$pitch > 0} {
        for {set slot 0} {$slot < $slots} {incr slot} {
            set left [expr {$grid(margin) + $slot * $pitch}]
            rect $contact [expr {$left + 0.12}] [expr {$y - 0.085}] [expr {$left + $pitch - 0.12}] [expr {$y + 0.085}]
        }
    } else {
        rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    }
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
}

# Draw a planned block into the edit cell and return its tracks, its height
# and the top of its n-well
proc draw_block {rows shared_gate width} {
    global grid
    set y 0.0
    set well_top 0.0
    set all_tracks {}
    set count [llength $rows]
    for {set index 0} {$index < $count} {incr index} {
        set row [lindex $rows $index]
        set kind [dict get $row kind]
        lassign [channel_nets $row] sd_nets gate_nets
        set slots [dict get $row slots]
        set tall 0
        foreach slot $slots {
            set info [lindex $slot 1]
            set extent [expr {[dict get $info diff_top] - [dict get $info diff_bottom]}]
            if {$extent > $tall} { set tall $extent }
        }
        set model [dict get [lindex [lindex $slots 0] 0] model]
        set sharing [expr {$shared_gate && $kind eq "n" && $index + 1 < $count}]

        if {$kind eq "n"} {
            set sd_channel [dict create bottom $y top [expr {$y + [channel_height [llength $sd_nets]]}]]
            set tap_y [expr {[dict get $sd_channel top] + 0.45}]
            set diff_bottom [expr {$tap_y + 0.2 + 0.5}]
            set pad_top 0
            foreach slot $slots {
                set info [lindex $slot 1]
                set top [expr {$diff_bottom - [dict get $info diff_bottom] + [dict get $info pad_outer]}]
                if {$top > $pad_top} { set pad_top $top }
            }
            set gate_bottom [expr {$pad_top + 0.3}]
            if {$sharing} {
                lassign [channel_nets [lindex $rows [expr {$index + 1}]]] upper_sd upper_gate
                foreach net $upper_gate { if {$net ni $gate_nets} { lappend gate_nets $net } }
            }
            set gate_channel [dict create bottom $gate_bottom top [expr {$gate_bottom + [channel_height [llength $gate_nets]]}]]
            set sd_tracks [draw_tracks $sd_channel $sd_nets $width]
            set gate_tracks [draw_tracks $gate_channel $gate_nets $width]
            tap_strip n $model [expr {$grid(margin) - 0.4}] [expr {[dict get $row tap_x] + 0.3}] $tap_y [dict get $row pitch] [llength [dict get $row devices]]
            set y_next [dict get $gate_channel top]
        } else {
            if {[info exists shared_channel]} {
                set gate_channel $shared_channel
                set gate_tracks $shared_tracks
                unset shared_channel
            } else {
                set gate_channel [dict create bottom $y top [expr {$y + [channel_height [llength $gate_nets]]}]]
                set gate_tracks [draw_tracks $gate_channel $gate_nets $width]
            }
            set pad_depth 0
            foreach slot $slots {
                set info [lindex $slot 1]
                set depth [expr {[dict get $info diff_top] - [dict get $info pad_outer]}]
                if {$depth > $pad_depth} { set pad_depth $depth }
            }
            set diff_top [expr {[dict get $gate_channel top] + 0.3 + $pad_depth}]
            set tap_y [expr {$diff_top + 0.5 + 0.2}]
            set sd_channel [dict create bottom [expr {$tap_y + 0.45}] top [expr {$tap_y + 0.45 + [channel_height [llength $sd_nets]]}]]
            set sd_tracks [draw_tracks $sd_channel $sd_nets $width]
            tap_strip p $model [expr {$grid(margin) - 0.4}] [expr {[dict get $row tap_x] + 0.3}] $tap_y [dict get $row pitch] [llength [dict get $row devices]]
            rect nwell [expr {$grid(margin) - 0.8}] [expr {$diff_top - $pad_depth - 0.25}] [expr {[dict get $row tap_x] + 0.7}] [expr {$tap_y + 0.6}]
            set well_top [expr {max($well_top, $tap_y + 0.6)}]
            set y_next [dict get $sd_channel top]
        }
        lappend all_tracks {*}$sd_tracks
        if {!([info exists shared_tracks] && $kind eq "p" && $gate_tracks eq $shared_tracks)} {
            lappend all_tracks {*}$gate_tracks
        }

        # Place devices and their stubs
        foreach slot $slots {
            lassign $slot device info x
            lassign [dict get $device nets] drain gate source body
            if {$body ne [dict get $row tap]} {
                error "[dict get $device name]: body $body is not the row's tap net [dict get $row tap]"
            }
            if {$kind eq "n"} {
                set gate_y [expr {$diff_bottom - [dict get $info diff_bottom]}]
            } else {
                set gate_y [expr {$diff_top - [dict get $info diff_top]}]
            }
            getcell [dict get $info name] child 0 0 parent [i [expr {$x - [dict get $info gate_x]}]] [i $gate_y]
            identify [dict get $device name]
            set diff_center [expr {$gate_y + ([dict get $info diff_top] + [dict get $info diff_bottom]) / 2.0}]
            set pad [expr {$gate_y + [dict get $info pad_y]}]
            set offset [dict get $info sd_offset]
            foreach {net side} [list $drain -1 $source 1] {
                set sx [expr {$x + $side * $offset}]
                set ty [track_of $sd_tracks $net]
                stub $sx $diff_center $ty
                via1_at $sx $ty
                mark $net $ty $sx
            }
            set ty [track_of $gate_tracks $gate]
            stub $x $pad $ty
            via1_at $x $ty
            mark $gate $ty $x
        }

        # Join the tap strip to its track
        set tx [dict get $row tap_x]
        rect mcon [expr {$tx - 0.085}] [expr {$tap_y - 0.085}] [expr {$tx + 0.085}] [expr {$tap_y + 0.085}]
        rect m1 [expr {$tx - 0.16}] [expr {$tap_y - 0.2}] [expr {$tx + 0.16}] [expr {$tap_y + 0.2}]
        set ty [track_of $sd_tracks [dict get $row tap]]
        stub $tx $tap_y $ty
        via1_at $tx $ty
        mark [dict get $row tap] $ty $tx

        if {$sharing} {
            set shared_channel $gate_channel
            set shared_tracks $gate_tracks
            set y [dict get $gate_channel bottom]
        } else {
            set y [expr {$y_next + $grid(row_gap)}]
        }
        if {$kind eq "p"} { set y [expr {$y_next + $grid(row_gap)}] }
    }
    return [list $all_tracks $y $well_top]
}

# Links join the tracks of one net across channels
#
# Links are set one pitch apart from start, or with places at the x that it
# gives each net.
proc draw_links {tracks skip start {places {}}} {
    global grid
    set x $start
    set nets {}
    foreach track $tracks {
        set net [lindex $track 0]
        if {$net in $skip || $net in $nets} { continue }
        lappend nets $net
    }
    set links {}
    foreach net $nets {
        set ys {}
        foreach track $tracks {
            if {[lindex $track 0] eq $net} { lappend ys [lindex $track 1] }
        }
        if {[llength $ys] < 2} { continue }
        if {[dict size $places] > 0} {
            if {![dict exists $places $net]} { error "no link place for $net" }
            set link_x [dict get $places $net]
        } else {
            set link_x $x
            set x [expr {$x + $grid(link_pitch)}]
        }
        set ys [lsort -real $ys]
        set half [expr {$grid(link_width) / 2}]
        rect m3 [expr {$link_x - $half}] [expr {[lindex $ys 0] - 0.25}] [expr {$link_x + $half}] [expr {[lindex $ys end] + 0.25}]
        foreach y $ys {
            via2_at $link_x $y
            mark $net $y $link_x
        }
        lappend links [list $net $link_x]
    }
    return $links
}

# Netlists
set cell_devices [read_devices [file join $root spice akaveil_cell.spice]]
set latch_devices [read_devices [file join $root spice akaveil_latch.spice]]
set follower_devices [read_devices [file join $root spice akaveil_follower.spice]]

proc pick {devices names} {
    set picked {}
    foreach name $names {
        if {$name eq "-"} { lappend picked - ; continue }
        lappend picked [dict get $devices $name]
    }
    return $picked
}

proc of_model {devices pattern} {
    set picked {}
    dict for {name device} $devices {
        if {[string match $pattern [dict get $device model]]} { lappend picked $device }
    }
    return $picked
}

# Cell geometry (um, from the cell's lower left corner)
#
# Shapes within 1.0 um of a stage 1 or 2 diffusion repeat every slot, which is
# what the pair check compares. Everything that tells the nets apart (the
# gate straps, the V3 strap and the supply vias) lies beyond that band.
set cell(vss_y) 0.30
set cell(v3_y) 0.78
set cell(ntap_y) 1.50
set cell(n_bottom) 2.20
set cell(strap_bottom) 1.15
set cell(v2_y) 4.42
set cell(vm1_y) 5.32
set cell(p_bottom) 6.54
set cell(ptap_y) 8.24
set cell(return_y) 8.75
set cell(vvdd_y) 9.20
set cell(vnw_y) 9.80
set cell(height) 10.10
set cell(track_x) 0.60
set cell(slots) 6

# Poly columns sit right of the gates, away from the drain straps
set cell(poly_shift) 0.09

# Poly contact with the kit generator's enclosures
proc poly_contact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc hstrap {layer x1 x2 y} {
    rect $layer $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

proc vstrap {layer x y1 y2} {
    rect $layer [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# A dummy cell has drain, gate and source of every device on VSS, so that LVS
# drops it whatever its body
proc dummy_devices {devices} {
    set shorted {}
    dict for {name device} $devices {
        dict set device nets [list VSS VSS VSS [lindex [dict get $device nets] 3]]
        dict set shorted $name $device
    }
    return $shorted
}

# Deep n-well with an n-well ring that straddles its edge
proc dnwell_ring {left bottom right top} {
    global rule
    rect dnwell $left $bottom $right $top
    set x1 [expr {$left - $rule(ring_outside)}]
    set y1 [expr {$bottom - $rule(ring_outside)}]
    set x2 [expr {$right + $rule(ring_outside)}]
    set y2 [expr {$top + $rule(ring_outside)}]
    rect nwell $x1 $y1 $x2 [expr {$bottom + $rule(ring_inside)}]
    rect nwell $x1 [expr {$top - $rule(ring_inside)}] $x2 $y2
    rect nwell $x1 $y1 [expr {$left + $rule(ring_inside)}] $y2
    rect nwell [expr {$right - $rule(ring_inside)}] $y1 $x2 $y2
}

# Draw one cell into the edit cell
#
# NMOS row: sw, 3a, 3b, 2, 1 and a shorted unit device; PMOS row the same
# without sw. Stage 2 sits left of stage 1, so V2 leaves to the left and never
# crosses VM1. Every unit slot joins its NMOS and PMOS gates in poly and its
# two drains with a metal-2 strap. The NMOS tap strip is VPW. With dummy set,
# every signal net is tied to VSS and the top supply track is VSS.
proc draw_cell {name devices dummy} {
    global grid cell bus_x
    set pitch $grid(cell_pitch)
    set shift $cell(poly_shift)
    set spare [dict create name xspare_n model nfet_01v8 w 1 l 0.15 nets {VSS VSS VSS VPW}]
    set n_slots [concat [pick $devices {xsw xn3a xn3b xn2 xn1}] [list $spare]]
    set p_slots [concat [pick $devices {xp3a xp3b xp2 xp1}] [list [dict create name xspare_p model pfet_01v8 w 1 l 0.15 nets {VSS VSS VSS VNW}]]]
    set slots [llength $n_slots]
    if {$slots != $cell(slots)} { error "$name has $slots NMOS slots, the deep n-well is sized for $cell(slots)" }
    set top_net [expr {$dummy ? "VSS" : "VVDD"}]
    set right_x [expr {$grid(margin) + $slots * $pitch}]
    set tap_x [expr {$right_x + 0.6}]

    # Make the device cells first, because making one loads it
    foreach device $n_slots { device_cell [dict get $device model] [dict get $device w] [dict get $device l] n }
    foreach device $p_slots { device_cell [dict get $device model] [dict get $device w] [dict get $device l] p }
    load $name

    # Supply tracks out to their buses, and tap strips
    foreach net [list VSS $top_net VNW] y [list $cell(vss_y) $cell(vvdd_y) $cell(vnw_y)] {
        rect m2 $cell(track_x) [expr {$y - 0.15}] [expr {$bus_x($net) + 0.4}] [expr {$y + 0.15}]
    }
    tap_strip n nfet_01v8 $grid(margin) [expr {$tap_x + 0.3}] $cell(ntap_y) $pitch $slots
    tap_strip p pfet_01v8 [expr {$grid(margin) - 0.4}] [expr {$tap_x + 0.3}] $cell(ptap_y) $pitch $slots
    foreach tap_y [list $cell(ntap_y) $cell(ptap_y)] {
        rect mcon [expr {$tap_x - 0.085}] [expr {$tap_y - 0.085}] [expr {$tap_x + 0.085}] [expr {$tap_y + 0.085}]
        rect m1 [expr {$tap_x - 0.16}] [expr {$tap_y - 0.2}] [expr {$tap_x + 0.16}] [expr {$tap_y + 0.2}]
    }
    stub $tap_x $cell(ptap_y) $cell(vnw_y)
    via1_at $tap_x $cell(vnw_y)

    # VPW track from the NMOS tap strip out to its bus
    # It leaves from the strip's right end, so the matching windows of stages 1
    # and 2 stay as they were.
    via1_at $tap_x $cell(ntap_y)
    rect m2 [expr {$tap_x - 0.13}] [expr {$cell(ntap_y) - 0.15}] [expr {$bus_x(VPW) + 0.4}] [expr {$cell(ntap_y) + 0.15}]
    set p_top [expr {$cell(p_bottom) + 1.0}]
    rect nwell [expr {$grid(margin) - 0.8}] [expr {$cell(p_bottom) - 0.7}] [expr {$tap_x + 0.7}] [expr {$cell(ptap_y) + 0.6}]

    # Place the NMOS row, sources to VSS
    set slot 0
    foreach device $n_slots {
        set x [expr {$grid(margin) + ($slot + 0.5) * $pitch}]
        set info [device_cell [dict get $device model] [dict get $device w] [dict get $device l] n]
        set gate_y [expr {$cell(n_bottom) - [dict get $info diff_bottom]}]
        getcell [dict get $info name] child 0 0 parent [i [expr {$x - [dict get $info gate_x]}]] [i $gate_y]
        identify [dict get $device name]
        set centre [expr {$cell(n_bottom) + [dict get $device w] / 2.0}]
        set drain_x [expr {$x - [dict get $info sd_offset]}]
        set source_x [expr {$x + [dict get $info sd_offset]}]
        set pad [expr {$gate_y + [dict get $info pad_y]}]
        rect m1 [expr {$x - 0.16}] [expr {$pad - 0.115}] [expr {$x + 0.16}] [expr {$pad + 0.185}]
        if {[dict get $device name] eq "xsw"} {
            set cell(sw_x) $x
            set cell(read_x) $drain_x
            set cell(read_y) $centre
            set cell(row_y) [expr {$gate_y + [dict get $info pad_y]}]
            via1_at $drain_x $centre
            via1_at $source_x $centre
            vstrap m2 $source_x [expr {$cell(v3_y) - 0.13}] [expr {$centre + 0.13}]
            set sw_source $source_x
        } else {
            set column($slot) [list $x [expr {$gate_y + [dict get $info pad_y]}] $drain_x $centre $source_x]
            stub $source_x $centre $cell(vss_y)
            via1_at $source_x $cell(vss_y)
        }
        incr slot
    }

    # Place the PMOS row, sources to the top track, and join each slot
    set slot 1
    foreach device $p_slots {
        set x [expr {$grid(margin) + ($slot + 0.5) * $pitch}]
        set info [device_cell [dict get $device model] [dict get $device w] [dict get $device l] p]
        set gate_y [expr {$p_top - [dict get $info diff_top]}]
        getcell [dict get $info name] child 0 0 parent [i [expr {$x - [dict get $info gate_x]}]] [i $gate_y]
        identify [dict get $device name]
        set centre [expr {$cell(p_bottom) + 0.5}]
        set source_x [expr {$x + [dict get $info sd_offset]}]
        lassign $column($slot) gx n_pad drain_x n_centre
        if {$slot < $slots - 1} {
            stub $source_x $centre $cell(vvdd_y)
            via1_at $source_x $cell(vvdd_y)
        } else {
            set spare_source [list $source_x $centre]
        }
        set p_pad [expr {$gate_y + [dict get $info pad_y]}]
        rect m1 [expr {$x - 0.16}] [expr {$p_pad - 0.185}] [expr {$x + 0.16}] [expr {$p_pad + 0.115}]
        rect poly [expr {$gx + $shift - 0.075}] [expr {$n_pad + 0.1}] [expr {$gx + $shift + 0.075}] [expr {$p_pad - 0.1}]
        via1_at $drain_x $n_centre
        via1_at $drain_x $centre
        rect m2 [expr {$drain_x - 0.13}] $cell(strap_bottom) [expr {$drain_x + 0.01}] [expr {$centre + 0.13}]
        incr slot
    }

    # V2 strap over the stage 3 gates, VM1 strap over its own gates.
    # VM1 runs on to the right so that both straps have the same length.
    lassign $column(1) x3a - v3a_x
    lassign $column(2) x3b - v3b_x
    lassign $column(3) x2 - v2_x
    lassign $column(4) x1 - vm1_x
    lassign $column(5) xs - vs_x - vs_source
    set left [expr {$x3a + $shift - 0.145}]
    set length [expr {$v2_x + 0.16 - $left}]
    foreach x [list $x3a $x3b] { poly_contact [expr {$x + $shift}] $cell(v2_y) }
    hstrap m1 $left [expr {$left + $length}] $cell(v2_y)
    via1_at $v2_x $cell(v2_y)
    set left [expr {$x2 + $shift - 0.145}]
    foreach x [list $x2 $x1] { poly_contact [expr {$x + $shift}] $cell(vm1_y) }
    hstrap m1 $left [expr {$left + $length}] $cell(vm1_y)
    via1_at $vm1_x $cell(vm1_y)

    # V3 strap below the NMOS row
    hstrap m2 [expr {$sw_source - 0.13}] [expr {$v3b_x + 0.13}] $cell(v3_y)
    foreach x [list $v3a_x $v3b_x] { vstrap m2 $x [expr {$cell(v3_y) - 0.13}] $cell(strap_bottom) }

    # Spare slot: gate and drains to VSS below, PMOS source back round the right
    poly_contact [expr {$xs + $shift}] $cell(v2_y)
    hstrap m1 [expr {$vs_x - 0.16}] [expr {$xs + $shift + 0.145}] $cell(v2_y)
    via1_at $vs_x $cell(v2_y)
    vstrap m2 $vs_x [expr {$cell(vss_y) - 0.1}] $cell(strap_bottom)
    lassign $spare_source source_x centre
    set return_x [expr {$xs + 0.6}]
    stub $source_x $centre $cell(return_y)
    via1_at $source_x $cell(return_y)
    rect m2 [expr {$source_x - 0.16}] [expr {$cell(return_y) - 0.16}] [expr {$return_x + 0.13}] [expr {$cell(return_y) + 0.16}]
    vstrap m2 $return_x [expr {$cell(v2_y) - 0.13}] [expr {$cell(return_y) + 0.16}]
    hstrap m2 [expr {$vs_x - 0.16}] [expr {$return_x + 0.13}] $cell(v2_y)

    # Dummy ties to VSS
    if {$dummy} {
        rect m2 [expr {$sw_source - 0.13}] [expr {$cell(vss_y) + 0.1}] [expr {$sw_source + 0.13}] $cell(v3_y)
        foreach x [list $vm1_x $v2_x] { vstrap m2 $x [expr {$cell(vss_y) - 0.1}] $cell(strap_bottom) }
        rect m2 $cell(read_x) [expr {$cell(read_y) - 0.11}] $sw_source [expr {$cell(read_y) + 0.11}]
        rect m1 [expr {$sw_source - 0.115}] [expr {$cell(n_bottom) + 0.3}] [expr {$sw_source + 0.115}] [expr {$cell(row_y) + 0.115}]
    }
    return [list [list VSS $cell(vss_y)] [list $top_net $cell(vvdd_y)] [list VNW $cell(vnw_y)] [list VPW $cell(ntap_y)]]
}

# Latch rows: the input pair is split in two fingers each, ABBA, with a dummy
# at each end
#
# The first row holds only the two precharge switches, mirrored about the
# axis, so that VMID, READ and VMIDL share a channel with no clocked net. In the
# pair's gate channel READ and VMIDL lie farthest from the devices, each
# between VDDA shields, so that the clock stubs of xckp and xtail end before
# them and both inputs cross the same tracks and links.
#
# The other rows are mirrored about the axis between xcn1 and xcn2: the OP
# half on the left, the ON half on the right. OP and ON, and P1 and P2, share
# a track where their halves meet, and lie on adjacent tracks between two
# shields where the cross-coupled gates make them cross. OP is the lower of
# the two in both gate channels, so its gate stubs are the longer ones in the
# top row and the shorter ones in the n row.
proc latch_rows {devices} {
    set in1 [dict get $devices xin1]
    set in2 [dict get $devices xin2]
    set finger_w [expr {[dict get $in1 w] / 2.0}]
    foreach {name device} [list xin1a $in1 xin1b $in1 xin2a $in2 xin2b $in2] {
        dict set device w $finger_w
        dict set device name $name
        set finger($name) $device
    }
    set dummy [dict create name xpairdummy model [dict get $in1 model] w $finger_w l [dict get $in1 l] nets {VDDA VDDA VDDA VDDA}]
    set pair [list [dict replace $dummy name xdl] $finger(xin1a) $finger(xin2a) $finger(xin2b) $finger(xin1b) [dict replace $dummy name xdr]]
    return [list \
        [dict create kind n devices [pick $devices {xpre xprel}] pitch 0 tap VSS axis {xpre xprel} \
            sd {VMIDL VSS VMID VSS READ}] \
        [dict create kind n devices [pick $devices {xckn xq5 xq6 xq4 xr3 xr1 xcn1 xcn2 xr2 xr4 xb3 xb4 xon}] pitch 0 tap VSS \
            axis {xcn1 xcn2} sd {CKB|BIT Q|QB VSS P1|P2 OP|ON} gate {VSS OP ON VSS CKB STROBE EN_B Q QB}] \
        [dict create kind p devices [concat [pick $devices {xckp xtail}] $pair] pitch 0 tap VDDA \
            axis {xin2a xin2b} sd {P1 VDDA P2 TAIL CKB} gate {VDDA READ VDDA VMIDL VDDA VDDA STROBE CKB VDDA}] \
        [dict create kind p devices [pick $devices {xq3 xq2 xq1 xcp1 xcp2 xb1 xb2 xop}] pitch 0 tap VDDA \
            axis {xcp1 xcp2} sd {P1|P2 OP|ON VDDA Q1|B1 Q2|BIT Q|QB} gate {VDDA OP ON VDDA EN_B Q QB}]]
}

# Follower rows: bleed, stack on VBIAS, header
# The stack is found by its gate, not by its model, so that the layout draws
# whatever device the netlist names.
proc follower_rows {devices} {
    set stack {}
    set thin {}
    dict for {name device} $devices {
        if {![string match nfet* [dict get $device model]]} { continue }
        if {[lindex [dict get $device nets] 1] eq "VBIAS"} {
            lappend stack $device
        } else {
            lappend thin $device
        }
    }
    return [list \
        [dict create kind n devices $thin pitch 0 tap VSS] \
        [dict create kind n devices [lreverse $stack] pitch 0 tap VSS] \
        [dict create kind p devices [of_model $devices pfet_01v8] pitch 0 tap VDDA]]
}


# Column buses beyond the devices, left to right; READ runs over the row switches
set buses {VSS VVDD VNW VPW VDDA EN_B READ}
set right_buses {VSS VVDD VNW VPW VDDA EN_B}

# Plan the latch and follower, then size the column
#
# The latch's devices start right of the READ bus, the VMIDL link and their
# shields, so that no latch track but READ's, VMIDL's and a VSS tie reaches
# under them.
set grid(latch_margin) [expr {$grid(margin) + 3.8}]
proc with_latch_margin {script} {
    global grid
    set saved $grid(margin)
    set grid(margin) $grid(latch_margin)
    set result [uplevel 1 $script]
    set grid(margin) $saved
    return $result
}
lassign [with_latch_margin {plan_block [latch_rows $latch_devices] 0}] latch_plan latch_width latch_axis
lassign [plan_block [follower_rows $follower_devices] 0] follower_plan follower_width

# Deep n-well edges
# The sides and the bottom lie 1.16 um outside the cells' NMOS tap strip. The
# top lies 0.4 um inside the upper dummy's PMOS strip, which is the top of the
# ring. Bottom and top are taken from the lower and upper dummy's origin.
set tap_end [expr {$grid(margin) + $cell(slots) * $grid(cell_pitch) + 0.9}]
set dnwell(left) [expr {$grid(margin) - $rule(ptap_nwell) - $rule(ring_inside)}]
set dnwell(right) [expr {$tap_end + $rule(ptap_nwell) + $rule(ring_inside)}]
set dnwell(low) [expr {$cell(ntap_y) - 0.2 - $rule(ptap_nwell) - $rule(ring_inside)}]
set dnwell(high) [expr {$cell(ptap_y) + 0.6 - $rule(ring_outside)}]
if {$dnwell(left) < $rule(ring_outside)} { error "deep n-well ring crosses the left edge" }
set cell_width [expr {$dnwell(right) + $rule(ring_outside)}]
set device_width [expr {max($cell_width, $latch_width, $follower_width, 17.0)}]
set bus_x0 [expr {$device_width + 1.0}]
set index 0
foreach net $right_buses {
    set bus_x($net) [expr {$bus_x0 + $index * $grid(bus_pitch)}]
    incr index
}
set bus_x(READ) [expr {$grid(margin) + $grid(cell_pitch) / 2.0 - [dict get [device_cell nfet_01v8 0.42 0.15 n] sd_offset]}]
set width [expr {$bus_x0 + [llength $right_buses] * $grid(bus_pitch)}]
puts "column width $width um"

# Draw the block cells
#
# A shield is a metal-3 line on VSS over the whole block, tied at the lowest
# VSS track, which runs out to it.
proc block_cell {name plan shared width link_start {places {}} {shields {}}} {
    global marks buses grid
    array unset marks
    load $name
    lassign [draw_block $plan $shared $width] tracks height well_top
    set links [draw_links $tracks $buses $link_start $places]
    if {[llength $shields] > 0} {
        set tie [track_of [lsort -index 1 -real $tracks] VSS]
        set half [expr {$grid(link_width) / 2}]
        foreach x $shields {
            rect m3 [expr {$x - $half}] [expr {$tie - 0.25}] [expr {$x + $half}] $height
            via2_at $x $tie
            mark VSS $tie $x
        }
    }
    finish_tracks $tracks
    return [list $tracks $height $links $well_top]
}

set cell_tracks [draw_cell akaveil_cell $cell_devices 0]
set dummy_tracks [draw_cell akaveil_cell_dummy [dummy_devices $cell_devices] 1]
set cell_height $cell(height)
set dummy_height $cell(height)

# Mirror the latch about its axis
set mirror(axis) $latch_axis
set mirror(pairs) {OP ON ON OP P1 P2 P2 P1}
set mirror(reach) [expr {1.5 * $grid(link_pitch) + 0.45}]

# Shields reach just past the outer gates on OP and ON (xq4, xb3)
set mirror(shield) 5.6

# Set the pair links about the axis, VMIDL three pitches right of the READ bus
# between VSS shields, and the outer links in mirrored pairs beyond them
set places [dict create \
    P1 [expr {$latch_axis - 1.5 * $grid(link_pitch)}] OP [expr {$latch_axis - 0.5 * $grid(link_pitch)}] \
    ON [expr {$latch_axis + 0.5 * $grid(link_pitch)}] P2 [expr {$latch_axis + 1.5 * $grid(link_pitch)}] \
    VMIDL [expr {$bus_x(READ) + 3 * $grid(link_pitch)}]]
set shields [list [expr {$bus_x(READ) + 1.5 * $grid(link_pitch)}] [expr {$bus_x(READ) + 4.5 * $grid(link_pitch)}]]
set index 0
foreach left {CKB STROBE Q} right {BIT QB -} {
    set x [expr {$bus_x(READ) + ($index + 6) * $grid(link_pitch)}]
    dict set places $left $x
    if {$right ne "-"} { dict set places $right [expr {2 * $latch_axis - $x}] }
    incr index
}
lassign [with_latch_margin {block_cell akaveil_latch $latch_plan 0 $width $bus_x(READ) $places $shields}] latch_tracks latch_height latch_links latch_well_top
set latch_marks [array get marks]
array unset mirror
lassign [block_cell akaveil_follower $follower_plan 0 $width [expr {$grid(margin) + 0.4}]] follower_tracks follower_height follower_links
set follower_marks [array get marks]

# Latch matching capacitor below the latch, top plate on VMIDL
#
# The bottom plate is placed over the VSS bus and 1.3 um clear of the VDDA
# bus, because the kit keeps other metal 3 1.2 um from a bottom plate. For the
# same reason the top plate is reached in metal 4 from above, and the via
# down to VMIDL sits on its lowest track, well clear of the plate.
load akaveil_latch
set match [dict get $latch_devices xmatch]
set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w [dict get $match w] l [dict get $match l]]]
set match_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {*}$parameters]
load $match_cell
box values -100000 -100000 100000 100000
select clear
select area m3
set plate [lmap value [select bbox] {expr {$value * 0.005}}]
select clear
load akaveil_latch
set match_x [expr {$bus_x(VDDA) - $grid(bus_width) / 2 - 1.3 - [lindex $plate 2]}]
if {$match_x + [lindex $plate 2] < $bus_x(VSS) + $grid(bus_width) / 2} { error "matching capacitor does not reach the VSS bus" }
set match_half [expr {[dict get $match w] / 2.0 + 0.5}]
set match_y [expr {-$match_half - 1.0}]
getcell $match_cell child 0 0 parent [i $match_x] [i $match_y]
identify xmatch
foreach link $latch_links {
    if {[lindex $link 0] eq "VMIDL"} { set vmidl_x [lindex $link 1] }
}
set vmidl_low [track_of [lsort -index 1 -real $latch_tracks] VMIDL]
set top_plate_x [expr {$match_x - 0.5}]
rect m4 [expr {$top_plate_x - 0.4}] [expr {$match_y - 0.4}] [expr {$top_plate_x + 0.4}] [expr {$vmidl_low + 0.3}]
rect m4 [expr {$vmidl_x - 0.3}] [expr {$vmidl_low - 0.3}] $top_plate_x [expr {$vmidl_low + 0.3}]
rect via3 [expr {$vmidl_x - 0.16}] [expr {$vmidl_low - 0.16}] [expr {$vmidl_x + 0.16}] [expr {$vmidl_low + 0.16}]
rect m3 [expr {$vmidl_x - 0.2}] [expr {$vmidl_low - 0.25}] [expr {$vmidl_x + 0.2}] [expr {$vmidl_low + 0.25}]
set latch_bottom [expr {$match_y - $match_half - 0.5}]

# Stack the column: latch, dummy, 16 cells, dummy, follower, decap
load akaveil_column
set placed {}
set y [expr {-$latch_bottom}]
proc place {name y} {
    getcell $name child 0 0 parent 0 [i $y]
}
place akaveil_latch $y
identify xlatch
lappend placed [list latch $y $latch_tracks]
set latch_y $y
set y [expr {$y + $latch_height + 1.0}]

# Keep the latch's n-well 4.5 um below the deep n-well
set y [expr {max($y, $latch_y + $latch_well_top + $rule(dnwell_nwell) - $dnwell(low))}]
place akaveil_cell_dummy $y
identify xdummy_low
lappend placed [list dummy $y $dummy_tracks]
set dummy_low_y $y
set y [expr {$y + $cell_height + 0.3}]
for {set row 0} {$row < 16} {incr row} {
    place akaveil_cell $y
    identify xcell$row
    lappend placed [list cell$row $y $cell_tracks]
    set cell_y($row) $y
    set y [expr {$y + $cell_height + 0.3}]
}
place akaveil_cell_dummy $y
identify xdummy_high
lappend placed [list dummy $y $dummy_tracks]
set dummy_high_y $y
set y [expr {$y + $dummy_height + 1.0}]

# Deep n-well under the dummies and cells
# Every cell's PMOS strip joins the ring at both sides, so the isolated p-well
# is split into one island per NMOS row, each tied to VPW by its own track.
dnwell_ring $dnwell(left) [expr {$dummy_low_y + $dnwell(low)}] $dnwell(right) [expr {$dummy_high_y + $dnwell(high)}]
place akaveil_follower $y
identify xfollower
lappend placed [list follower $y $follower_tracks]
set follower_y $y
set y [expr {$y + $follower_height + 1.0}]

# Decoupling capacitor on VVDD above the follower, bottom plate on the VSS bus
set decap [dict get [read_devices [file join $root spice akaveil_column.spice]] xdecap]
set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w [dict get $decap w] l [dict get $decap l]]]
set decap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {*}$parameters]
load akaveil_column
set decap_half [expr {[dict get $decap w] / 2.0 + 0.95}]
set decap_x [expr {$bus_x(VSS) - $decap_half + 0.6}]
set decap_y [expr {$y + 1.5 + $decap_half}]
getcell $decap_cell child 0 0 parent [i $decap_x] [i $decap_y]
identify xdecap
set top [expr {$decap_y + $decap_half}]

# Buses and their vias
set bus_top(VSS) [expr {$decap_y - [dict get $decap l] / 2.0 + 0.3}]
set bus_top(VVDD) [expr {$y + 0.6}]
set bus_top(VDDA) [expr {$follower_y + $follower_height}]
set bus_top(EN_B) [expr {$follower_y + $follower_height}]
set bus_bottom(EN_B) 0
set bus_top(READ) [expr {$cell_y(15) + $cell(read_y) + 0.2}]
set bus_top(VNW) [expr {$dummy_high_y + $dummy_height}]
set bus_top(VPW) $bus_top(VNW)
set bus_bottom(VSS) 0
set bus_bottom(VDDA) 0
set bus_bottom(VNW) [expr {$dummy_low_y}]
set bus_bottom(VPW) $dummy_low_y
set bus_bottom(READ) [expr {$latch_y + [lindex [lsort -real [lmap track $latch_tracks {expr {[lindex $track 0] eq "READ" ? [lindex $track 1] : 1e9}}]] 0] - 0.2}]
set bus_bottom(VVDD) [expr {$dummy_low_y}]
foreach net $buses {
    set half [expr {$grid(bus_width) / 2}]
    rect m3 [expr {$bus_x($net) - $half}] $bus_bottom($net) [expr {$bus_x($net) + $half}] $bus_top($net)
}
foreach block $placed {
    lassign $block what base tracks
    foreach track $tracks {
        lassign $track net ty
        if {$net in $buses} { via2_at $bus_x($net) [expr {$base + $ty}] }
    }
}
for {set row 0} {$row < 16} {incr row} {
    via2_at $bus_x(READ) [expr {$cell_y($row) + $cell(read_y)}] v
}

# Decap top plate to the VVDD bus
set via_y [expr {$bus_top(VVDD) - 0.4}]
set plate_x [expr {$decap_x + 6.0}]
rect m3 [expr {$bus_x(VVDD) - 0.3}] [expr {$via_y - 0.3}] [expr {$bus_x(VVDD) + 0.3}] [expr {$via_y + 0.3}]
rect via3 [expr {$bus_x(VVDD) - 0.16}] [expr {$via_y - 0.16}] [expr {$bus_x(VVDD) + 0.16}] [expr {$via_y + 0.16}]
rect m4 [expr {$plate_x - 0.3}] [expr {$via_y - 0.3}] [expr {$bus_x(VVDD) + 0.3}] [expr {$via_y + 0.3}]
rect m4 [expr {$plate_x - 0.3}] [expr {$via_y - 0.3}] [expr {$plate_x + 0.3}] [expr {$decap_y - 6.0}]


# Row lines: each enters from the left edge and ends on its own switch gate
# The last stretch, under the READ bus, is metal 1, so that the row edge
# couples little into READ.
for {set row 0} {$row < 16} {incr row} {
    set line_y [expr {$cell_y($row) + $cell(row_y)}]
    rect m2 0 [expr {$line_y - 0.15}] 0.76 [expr {$line_y + 0.15}]
    via1_at 0.6 $line_y h
    rect m1 0.44 [expr {$line_y - 0.085}] [expr {$cell(sw_x) + 0.13}] [expr {$line_y + 0.085}]
}

# Port labels on metal in the top cell
proc port_label {name layer x y} {
    box values [i [expr {$x - 0.1}]] [i [expr {$y - 0.1}]] [i [expr {$x + 0.1}]] [i [expr {$y + 0.1}]]
    paint $layer
    label $name c $layer
    port make
}

# Label a block's port at the near end of its track
proc track_label {net tracks mark_list base} {
    array set marked $mark_list
    set y [track_of $tracks $net]
    port_label $net m2 [lindex [lsort -real $marked($net,$y)] 0] [expr {$base + $y}]
}
for {set row 0} {$row < 16} {incr row} {
    port_label $row_line($row) m2 0.15 [expr {$cell_y($row) + $cell(row_y)}]
}
foreach net {PRE STROBE VMID BIT} {
    track_label $net $latch_tracks $latch_marks $latch_y
}
foreach net {VBIAS VBLEED} {
    track_label $net $follower_tracks $follower_marks $follower_y
}
foreach net {VSS VDDA EN_B} {
    port_label $net m3 $bus_x($net) 0.3
}
foreach net {VNW VPW} {
    port_label $net m3 $bus_x($net) [expr {$bus_bottom($net) + 0.3}]
}

# Write the layout
select top cell
puts "column bbox [box values]"
cellname delete (UNNAMED)
writeall force
gds write [file join $out akaveil_column.gds]
puts "wrote [file join $out akaveil_column.gds]"
quit -noprompt
