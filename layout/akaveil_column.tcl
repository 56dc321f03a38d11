# akaveil column layout

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join [pwd] build layout]
file mkdir $out
cd $out
foreach file [glob -nocomplain *.mag] { file delete $file }
snap internal
drc off

proc i {value} { return [expr {round($value * 200.0)}] }
proc rect {layer x1 y1 x2 y2} { box values [i $x1] [i $y1] [i $x2] [i $y2]; paint $layer }
proc square {layer x y hx {hy ""}} {
    if {$hy eq ""} { set hy $hx }
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# Contact of type (a diffusion or poly contact, "" for none, or a metal to
# start from) with its li pad, then cuts and pads up to top
proc stack {type x y {top li}} {
    set layers {li m1 m2 m3}
    if {$type ni {"" m1 m2}} { square $type $x $y 0.085; square li $x $y 0.165 0.085 }
    foreach layer [lrange $layers [expr {max(1, [lsearch $layers $type] + 1)}] [lsearch $layers $top]] {
        switch $layer {
            m1 { square mcon $x $y 0.085; square m1 $x $y 0.16 0.13 }
            m2 { square m1 $x $y 0.16 0.13; square via1 $x $y 0.13; square m2 $x $y 0.16 0.13 }
            m3 { square m2 $x $y 0.14 0.185; square via2 $x $y 0.14; square m3 $x $y 0.185 }
        }
    }
}

# Devices of one subcircuit: name -> {nets model w l ...}
proc read_devices {file} {
    set handle [open $file]
    set lines [split [regsub -all {\n\+} [read $handle] " "] "\n"]
    close $handle
    set devices {}
    foreach line [lsearch -all -inline -regexp $lines {^[xX]}] {
        set nets [lsearch -all -inline -not [lrange $line 1 end] *=*]
        set device [dict create nets [lrange $nets 0 end-1] model [regsub {^sky130_fd_pr__} [lindex $nets end] ""]]
        foreach word [lsearch -all -inline [lrange $line 1 end] *=*] { dict set device {*}[split [string tolower $word] =] }
        dict set devices [lindex $line 0] $device
    }
    return $devices
}

proc pin {name layer x y} { square $layer $x $y 0.1; label $name c $layer; port make }

# Cell geometry (um)
# Band 0 holds the row switch and the well taps. Above it, stage 3's two pairs
# share one island, then stage 2, stage 1 and a spare pair follow, a gate every
# 1.0 um, so that stages 1 and 2 see the same shapes within 1 um.
array set cell {height 5.6 width 7.0}
array set gate {row 0.475 3a 1.475 3b 2.075 2 3.075 1 4.075 spare 5.075}
array set x {
    read 0.35 row 1.475 vss 1.985 ndrain 2.555 vpw 2.615 vnw 3.63 pdrain 3.635 vvdd 4.205
    pc 4.745 tie 6.0 v3 5.87 v2 6.32 vm1 6.80
}

# Islands of the N and P strips, and a poly line over both with its contact and
# a stub that leaves on the source row past the pair window (on the gate row
# for stage 3a, which no pair sees)
proc island {g1 {g2 ""}} {
    if {$g2 eq ""} { set g2 $g1 }
    rect ndiff 1.77 [expr {$g1 - 0.34}] 2.77 [expr {$g2 + 0.34}]
    rect pdiff 3.42 [expr {$g1 - 0.34}] 4.42 [expr {$g2 + 0.34}]
}
proc gate_line {g {stub source}} {
    global x
    set c [expr {$g - 0.06}]
    set y [expr {$stub eq "source" ? $g - 0.215 : $c}]
    rect poly 1.64 [expr {$g - 0.075}] $x(pc) [expr {$g + 0.075}]
    square poly $x(pc) $c 0.165 0.135
    stack pc $x(pc) $c
    rect li [expr {$x(pc) - 0.085}] [expr {$g - 0.3}] [expr {$x(pc) + 0.165}] [expr {$c + 0.085}]
    rect li $x(pc) [expr {$y - 0.085}] [expr {$x(vm1) + 0.085}] [expr {$y + 0.085}]
}

# Source row onto the rails (a dummy's PMOS source onto VSS), drain row joined
# in metal 1 out to end, and a gate stub tied up to its drain row
proc sources {y dummy} {
    global x
    stack ndiffc $x(vss) $y m2
    stack pdiffc $x(vvdd) $y [expr {$dummy ? "m1" : "m2"}]
    if {$dummy} { rect m1 $x(vss) [expr {$y - 0.13}] $x(vvdd) [expr {$y + 0.13}] }
}
proc drains {y end {start ndrain}} {
    global x
    stack ndiffc $x($start) $y m1
    stack pdiffc $x(pdrain) $y m1
    rect m1 [expr {$x($start) - 0.16}] [expr {$y - 0.01}] [expr {$end + 0.16}] [expr {$y + 0.13}]
}
proc tie {g {from -0.3}} {
    global x
    rect li [expr {$x(tie) - 0.085}] [expr {$g + $from}] [expr {$x(tie) + 0.085}] [expr {$g + 0.3}]
    stack "" $x(tie) [expr {$g + 0.215}] m1
}

# Draw one cell; a dummy has every device on VSS
proc draw_cell {name dummy} {
    global cell gate x
    load $name
    rect nwell 0 0 1.43 $cell(height)
    rect nwell 3.24 0 $cell(width) $cell(height)

    # Band 0: row switch, p-tap on VPW and n-tap on VNW
    lassign [lmap offset {0 -0.215 0.215 0.425} {expr {$gate(row) + $offset}}] g s d r
    foreach {layer x1 x2} {ndiff 1.77 2.19 psd 2.46 2.77 nsd 3.42 3.84} { rect $layer $x1 [expr {$g - 0.34}] $x2 [expr {$g + 0.34}] }
    rect poly 1.40 [expr {$g - 0.075}] 2.32 [expr {$g + 0.075}]
    rect poly 1.40 [expr {$g - 0.075}] 1.55 $r
    square poly $x(row) $r 0.165 0.135
    foreach {type at y top} [list pc row $r li ndiffc vss $s m1 ndiffc vss $d m1 psc vpw $g li "" vpw $s m2 nsc vnw $s m2] { stack $type $x($at) $y $top }
    rect li [expr {$x(vpw) - 0.085}] [expr {$s - 0.085}] [expr {$x(vpw) + 0.085}] $g

    # Stage 3's pairs on one island, stages 2 and 1 and the spare pair one each
    set low [expr {$gate(3a) - 0.215}]
    set high [expr {$gate(3b) + 0.215}]
    island $gate(3a) $gate(3b)
    sources [expr {$gate(3a) + 0.215}] $dummy
    foreach band {2 1 spare} {
        island $gate($band)
        sources [expr {$gate($band) - 0.215}] $dummy
    }
    gate_line $gate(3a) gate
    foreach band {3b 2 1 spare} { gate_line $gate($band) }

    # Dummy: every drain row, gate and the switch tied to VSS
    if {$dummy} {
        drains $low $x(tie) vss
        tie [expr {$low - 0.215}] 0.13
        foreach band {3b 2 1 spare} {
            drains [expr {$gate($band) + 0.215}] $x(tie) vss
            stack m1 $x(vss) [expr {$gate($band) + 0.215}] m2
            tie $gate($band)
        }
        stack "" $x(row) $r m1
        rect m1 1.315 [expr {$s - 0.13}] 2.145 [expr {$low + 0.13}]
        foreach y [list $s $d $low] { stack m1 $x(vss) $y m2 }
        return
    }

    # Spare pair: NMOS drain on VSS, PMOS drain and both gates on VVDD
    # Its ties lie beyond the pair window, so its island looks like the others.
    set y [expr {$gate(spare) + 0.215}]
    stack ndiffc $x(ndrain) $y m1
    rect m1 [expr {$x(vss) - 0.16}] [expr {$y - 0.13}] $x(ndrain) [expr {$y + 0.13}]
    stack m1 $x(vss) $y m2
    drains $y $x(tie) pdrain
    stack m1 $x(vvdd) $y m2
    tie $gate(spare)

    # Row line and READ, with a VSS patch that shields READ from the row line
    stack "" $x(row) $r m3
    rect m3 0 [expr {$r - 0.15}] $cell(width) [expr {$r + 0.15}]
    rect m1 [expr {$x(read) - 0.16}] [expr {$s - 0.13}] $x(vss) [expr {$s + 0.13}]
    rect m2 [expr {$x(read) - 0.15}] [expr {$r - 0.5}] [expr {$x(read) + 0.15}] [expr {$r + 0.53}]
    rect m2 [expr {$x(read) - 0.15}] [expr {$r + 0.33}] $x(vss) [expr {$r + 0.66}]

    # V3 from the switch up to stage 3
    # The lower V3 row leaves under stage 3a's stub, so that V2 and V3 cross only once.
    set under [expr {$r + 0.05}]
    rect m1 [expr {$x(vss) - 0.07}] $d [expr {$x(vss) + 0.07}] $low
    drains $low $x(pdrain) vss
    rect m1 [expr {$x(pdrain) - 0.16}] [expr {$under - 0.13}] [expr {$x(pdrain) + 0.16}] $low
    rect m1 [expr {$x(pdrain) - 0.07}] [expr {$under - 0.13}] [expr {$x(v3) + 0.13}] [expr {$under + 0.13}]
    drains $high $x(v3)
    rect m1 [expr {$x(v3) - 0.13}] $under [expr {$x(v3) + 0.13}] $high

    # V2 and VM1 verticals of one length, VM1's running on above stage 1
    # V2's strap stops at its own vertical, so that it passes under no VM1 wire,
    # and a spur below stage 3a's via makes up the metal 1 it lacks.
    drains [expr {$gate(2) + 0.215}] $x(v2)
    drains [expr {$gate(1) + 0.215}] $x(vm1)
    set spur [expr {$x(vm1) - $x(v2)}]
    rect m1 [expr {$x(v2) - 0.07}] [expr {$gate(3a) - 0.19 - $spur}] [expr {$x(v2) + 0.07}] [expr {$gate(3a) - 0.19}]
    foreach net {v2 v2 vm1 vm1} y [list [expr {$gate(3a) - 0.06}] [expr {$gate(3b) - 0.215}] [expr {$gate(2) - 0.215}] [expr {$gate(1) - 0.215}]] {
        stack "" $x($net) $y m2
    }
    foreach net {v2 vm1} drain {2 1} bottom [list [expr {$gate(3a) - 0.22}] [expr {$gate(2) - 0.375}]] {
        stack m1 $x($net) [expr {$gate($drain) + 0.215}] m2
        rect m2 [expr {$x($net) - 0.16}] $bottom [expr {$x($net) + 0.16}] [expr {$bottom + 2.185}]
    }
}

# Latch

# Paint in depth below the top edge, and also mirrored about x = 3.5 while mirror is set
proc area {layer x1 d1 x2 d2} {
    global mirror height
    lassign [lmap v [list $x1 $d1 $x2 $d2] {expr $v}] x1 d1 x2 d2
    rect $layer $x1 [expr {$height - $d2}] $x2 [expr {$height - $d1}]
    if {$mirror} { rect $layer [expr {7.0 - $x2}] [expr {$height - $d2}] [expr {7.0 - $x1}] [expr {$height - $d1}] }
}
proc pad {layer x d hx {hy ""}} { area $layer "$x-$hx" "$d-[expr {$hy eq "" ? $hx : $hy}]" "$x+$hx" "$d+[expr {$hy eq "" ? $hx : $hy}]" }
proc tower {type x d top} { foreach x [expr {$::mirror ? [list [expr $x] [expr 7.0-($x)]] : [expr $x]}] { stack $type $x [expr $::height-($d)] $top } }
proc cut1 {x d} { pad via1 $x $d 0.13; pad m1 $x $d 0.16 0.13; pad m2 $x $d 0.13 0.16 }
proc cut2 {x d} { pad m2 $x $d 0.14 0.185; pad via2 $x $d 0.14; pad m3 $x $d 0.185 }
proc cut3 {x d {half 0.25}} { pad m3 $x $d $half; pad via3 $x $d 0.16; pad m4 $x $d 0.2 }
proc gate {x l d1 d2} { area poly "$x-$l/2.0" $d1 "$x+$l/2.0" $d2 }

# Poly contact with its li pad upright, so that it fits between contacted gates
proc gate_contact {x d {top li}} { pad poly $x $d 0.135 0.165; pad pc $x $d 0.085; pad li $x $d 0.085 0.165; if {$top ne "li"} { tower "" $x $d $top } }

# Contacts across a diffusion strip whose top is d and width w
proc diff_contact {kind x d w {top li}} {
    set count [expr {max(1, int(($w - 0.1) / 0.34))}]
    for {set k 0} {$k < $count} {incr k} { pad ${kind}diffc $x "$d+$w/2.0+($k-($count-1)/2.0)*0.34" 0.085 }
    pad li $x "$d+$w/2.0" 0.085 [expr {($count - 1) * 0.17 + 0.165}]; if {$top ne "li"} { tower "" $x "$d+$w/2.0" $top }
}

proc draw_latch {devices} {
    global mirror height
    dict for {name device} $devices { foreach key {w l} { set $key\($name) [dict get $device $key] } }
    set p [expr {$l(xin1) + 0.28}]; set wf [expr {$w(xin1) / 2.0}]; set wt [expr {$w(xtail) / 2.0}]
    set b [expr {7.45 + $wf}]; set t [expr {3.5 - $p}]; set height [expr {$b + 5.04 + $l(xmatch)}]
    set lines {VSS 0.4 VMID 1.1 EN_B 1.8 PRE 2.5 STROBE 3.2 VDDA 3.9}
    set mirror 0; area nwell 0 3.655 7.0 $b+5.2; foreach {net d} $lines { area m3 0 $d-0.2 7.0 $d+0.2 }

    # Draw precharge switches, resets and the cross-coupled pair
    set mirror 1
    area ndiff 0.45 0.19 1.5 0.19+$w(xpre); gate 0.97 $l(xpre) 0.06 2.665; gate_contact 0.97 2.5 m3
    diff_contact n 0.6 0.19 $w(xpre) m2; diff_contact n 1.35 0.19 $w(xpre) m2; area m2 1.28 0.4 1.42 1.1; cut2 1.35 1.1
    area ndiff 1.8 0.19 3.1 0.19+$w(xr1); gate 2.2 $l(xr1) 0.06 0.975; gate 2.7 $l(xr3) 0.06 0.975; foreach {x top} {1.95 li 2.45 m3 2.95 m2} { diff_contact n $x 0.19 $w(xr1) $top }
    area ndiff 1.72 1.9 2.65 1.9+$w(xcn1); gate 2.185 $l(xcn1) 1.77 3.7; gate 2.185 $l(xcp1) 3.68 4.805
    diff_contact n 1.87 1.9 $w(xcn1) m1; diff_contact n 2.5 1.9 $w(xcn1) m1; area li 1.785 0.4 1.955 2.4; area m1 2.37 0.4 2.6 2.32
    area pdiff 1.72 3.835 2.65 3.835+$w(xcp1); diff_contact p 1.87 3.835 $w(xcp1) m2; diff_contact p 2.5 3.835 $w(xcp1) m2
    area m1 1.74 2.32 2.0 4.255; area m2 2.88 0.4 3.02 3.43; area m2 2.43 3.17 3.02 3.43; area m2 2.43 3.3 2.57 7.2
    set mirror 0
    area poly 2.125 0.825 4.875 0.975; gate_contact 3.5 0.93 m2; pad psd 3.5 0.4 0.13 0.205; tower psc 3.5 0.4 m3
    area li 1.785 2.4 1.955 3.1; area li 1.785 2.93 4.98 3.1; gate_contact 4.815 3.015; gate_contact 2.185 3.515
    area li 2.02 3.43 5.215 3.6; area li 5.045 3.43 5.215 4.255; area m2 4.43 6.7 4.57 6.8

    # Draw the tail and the input pair, with a dummy at each end
    # A VDDA shield in metal 2 runs between each input line and the core, so that
    # READ and VMIDL do not each see only their own half.
    set mirror 1
    set c [expr {5.35 + $wt / 2}]; set e [expr {7.45 + $wf / 2}]; set x0 [expr {3.5 - 2 * $p - 0.57}]
    area pdiff $t-0.15 5.35 3.5 5.35+$wt; gate 3.5-$p/2 $l(xtail) 4.835 5.48+$wt; gate_contact 3.5-$p/2 5.0 m1
    diff_contact p $t 5.35 $wt; diff_contact p 3.5 5.35 $wt m1; area m1 2.97 $c-0.13 3.5 $c+0.13; area li $t-0.085 $c $t+0.085 $e
    area m2 2.9 3.9 3.04 $b+1.5; cut2 2.97 3.9; cut1 2.97 $c; cut1 2.97 $b+1.5; area m2 1.8 4.255 1.94 $b+2.35
    area pdiff 3.35-2*$p 7.45 3.5 $b; area pdiff $x0-$p-0.15 7.45 $x0+0.15 $b; foreach x [list 3.5-2*$p $t 3.5 $x0 $x0-$p] { diff_contact p $x 7.45 $wf }
    foreach x [list 3.5-1.5*$p 3.5-$p/2 $x0-$p/2] d {1.1 0.7 1.5} {
        gate $x $l(xin1) 7.32 $b+0.32; gate_contact $x $b+0.32; area li $x-0.085 $b+0.32 $x+0.085 $b+$d; tower "" $x $b+$d m1
    }
    foreach x [list $x0 $x0-$p] { area li $x-0.085 $e $x+0.085 $b+1.5; tower "" $x $b+1.5 m1 }
    area li 3.415-2*$p 7.2 3.585-2*$p $e; tower "" 3.5-2*$p 7.2 m1; area m2 1.28 1.5 1.42 $b+1.5; cut1 1.35 $b+1.5
    area m2 1.8 $b+2.22 3.255 $b+2.48; gate_contact 3.185 $b+2.35 m2; set mirror 0
    # Give P1 the m1 line at the gate ends and P2 the one beside the tail, to even out their totals
    area m1 1.81 6.685 5.19 6.915; area m1 1.81 7.085 5.19 7.315; cut1 2.5 7.2; cut1 4.5 6.8; area m1 2.72 6.285 4.28 6.515
    area li 3.415 6.8 3.585 $e; tower "" 3.5 6.8 m1; foreach x {2.72 4.28} { tower "" $x 6.4 m1 }
    area m1 3.5-$p/2 4.87 3.5+$p/2 5.13; cut1 3.5 5.0; area m1 0.45 $b+0.585 6.55 $b+0.815; area m1 0.45 $b+0.985 6.55 $b+1.215

    # Join READ and VMIDL to the gate lines of the devices that the netlist names
    lassign [expr {[lindex [dict get $devices xin1 nets] 1] eq "READ" ? {1.1 0.7} : {0.7 1.1}}] read vmidl
    area m2 0.53 0 0.67 $b+$read; cut1 0.6 $b+$read; area m2 6.33 0.4 6.47 $b+$vmidl; cut1 6.4 $b+$vmidl; cut2 6.4 $b+$vmidl; cut3 6.4 $b+$vmidl
    area m2 3.43 0.93 3.57 $b+1.9; cut1 3.5 $b+1.9; area nsd 0.3 $b+1.29 6.7 $b+1.71; area m1 0.3 $b+1.37 6.7 $b+1.63; tower nsc 0.45 $b+1.5 m1; tower nsc 6.55 $b+1.5 m1

    # Draw the set-reset latch with the strobe and output inverters
    set k [expr {$b + 1.9}]; set j3 [expr {$b + 2.75}]; set j2 [expr {$b + 3.15}]; set r [expr {$b + 3.55}]
    set pt [expr {$b + 3.9}]; set pc [expr {$pt + 0.42}]; set pb [expr {$pt + 0.84}]; set qb [expr {$pb + 0.32}]
    set q [expr {$qb + 0.45}]; set nt [expr {$q + 0.28}]; set nc [expr {$nt + 0.21}]; set s [expr {$nt + 0.9}]
    area m1 0.27 $k-0.13 3.63 $k+0.13; cut1 0.4 $k; area m2 0.33 $k 0.47 $nc; cut3 3.2 3.2 0.2; area m4 3.05 3.2 3.35 $j3+0.15
    area m4 0.7 $j3-0.15 3.35 $j3+0.15; cut3 0.9 $j3; cut2 0.9 $j3; cut1 0.9 $j3; gate_contact 0.715 $j3 m1
    cut3 3.9 1.8 0.2; area m4 3.75 1.8 4.05 $j2; cut3 3.9 $j2; area m3 2.4 $j2-0.15 4.15 $j2+0.15; gate_contact 2.555 $j2 m3
    area m1 0.25 $r-0.115 6.75 $r+0.115; area m1 6.2 $b+1.5 6.43 $r
    foreach {x1 x2} {0.25 1.18 1.46 4.91 5.18 6.11} kind {ckp q1 op} { area pdiff $x1 $pt $x2 $pt+$w(x$kind); area ndiff $x1 $nt $x2 $nt+$w(xon) }
    foreach {x top} {0.4 m2 1.03 li 1.61 m1 3.5 li 4.76 m1 5.33 li 5.96 m1} { diff_contact p $x $pt [expr {$x < 1.2 ? $w(xckp) : $w(xq1)}] $top }
    foreach {x top} {0.4 m2 1.03 li 1.61 m1 2.24 li 2.87 m1 3.5 li 4.13 m1 4.76 li 5.33 li 5.96 m2} { diff_contact n $x $nt $w(xon) $top }
    foreach x {1.03 3.5 5.33} { area li $x-0.085 $r $x+0.085 $pc; tower "" $x $r m1 }
    foreach x {1.03 2.24 3.5 4.76 5.33} { area li $x-0.085 $nc $x+0.085 $s; tower psc $x $s m1 }
    foreach {x d} [list 0.715 $j3 1.925 $qb 2.555 $j2 3.185 $b+2.35 3.815 $b+2.35 4.445 $qb 5.645 $qb] {
        gate $x $l(xon) [expr min($d-0.1,$pt)] $nt+0.55; gate $x $l(xop) $pt-0.13 $pb+0.16
    }
    area li 1.84 $qb-0.085 5.73 $qb+0.085; gate_contact 1.925 $qb; gate_contact 5.645 $qb; gate_contact 4.445 $q
    area li 1.525 $q-0.085 4.53 $q+0.085; foreach {x d} [list 4.13 $qb 4.76 $qb 1.61 $q 2.87 $q] { tower "" $x $d m1 }
    foreach {x d1 d2} [list 1.61 $pc $nc 2.87 $q $nc 4.76 $pc $qb 4.13 $qb $nc 5.96 $pc $nc] { area m1 $x-0.115 $d1 $x+0.115 $d2 }
    area m2 5.89 $nc 6.03 $height; area psd 0.25 $s-0.17 6.75 $s+0.17; area m1 0.25 $s-0.13 6.75 $s+0.13

    # Draw the matching capacitor, bottom plate on VSS and top plate on VMIDL
    set x1 [expr {3.5 - $w(xmatch) / 2}]; set x2 [expr {3.5 + $w(xmatch) / 2}]; set d1 [expr {$b + 4.75}]; set d2 [expr {$d1 + $l(xmatch)}]
    area m3 $x1-0.14 $d1-0.14 $x2+0.14 $d2+0.14; area m3 0.1 $s-0.25 $x1 $s+0.25; cut1 1.2 $s; cut2 1.2 $s
    # Strap the NMOS taps and the bottom plate up to the VSS line in metal 4, as the m3 lines leave no lower path
    area m4 0.1 0.4 0.4 $s; cut3 0.3 0.4 0.2; cut3 0.3 $s 0.2
    area mimcap $x1 $d1 $x2 $d2; area mimcc $x1+0.1 $d1+0.1 $x2-0.1 $d2-0.1; area m4 $x1 $d1 $x2 $d2
    area m4 6.25 $b+$vmidl 6.55 $d1+0.3; area m4 $x2-0.1 $d1 6.55 $d1+0.3
    set result [dict create height $height bit {5.96 0}]; foreach {net d} $lines { dict set result $net [expr {$height - $d}] }; return $result
}

# Follower and decap

# Draw the follower: bleed on the left, the native stack folded into two rows,
# the header above them
proc draw_follower {devices} {
    set natives [dict values [dict filter $devices script {name device} {expr {[lindex [dict get $device nets] 1] eq "VBIAS"}}]]
    lassign [list [llength $natives] [dict get [lindex $natives 0] w] [dict get [lindex $natives 0] l]] count nw nl
    foreach {key name} {b xbl h xhd} { set ${key}w [dict get $devices $name w]; set ${key}l [dict get $devices $name l] }

    # Paint the stack's layers for the model that the netlist names
    lassign [expr {[dict get [lindex $natives 0] model] eq "nfet_03v3_nvt" ? {mvndiff mvndiffc nnfet} : {ndiff ndiffc nfet}}] diff contact channel

    # Fold the stack into two rows that share each gate and join at the left
    set top [expr {2 * $nw + 0.6}]
    foreach row {0 1} gates [list [expr {$count / 2}] [expr {$count - $count / 2}]] {
        set y [expr {0.3 + $row * ($nw + 0.3)}]
        set end($row) [expr {2.6 + $gates * ($nl + 0.25)}]
        rect $diff 2.4 $y [expr {$end($row) + 0.285}] [expr {$y + $nw}]
        rect $contact [expr {$end($row) + 0.055}] [expr {$y + 0.06}] [expr {$end($row) + 0.225}] [expr {$y + $nw - 0.06}]
        rect li [expr {$end($row) + 0.055}] [expr {$y - 0.02}] [expr {$end($row) + 0.225}] [expr {$y + $nw + 0.02}]
        for {set x 2.85} {$x < $end($row)} {set x [expr {$x + $nl + 0.25}]} {
            rect poly $x [expr {$y - 0.13}] [expr {$x + $nl}] [expr {$top + 0.13}]
            rect $channel $x $y [expr {$x + $nl}] [expr {$y + $nw}]
        }
    }
    rect $diff 2.4 0.3 2.7 $top
    rect poly 2.85 [expr {$top + 0.13}] $end(1) [expr {$top + 0.46}]

    # Keep the header's n-well 0.93 um above the stack, clear of the stack's HVI
    set well [expr {max(3.5, $top + 0.93, $bl + 1.75)}]
    set drain [expr {$end(1) + 0.14}]
    set gate [expr {$end(1) - $hl}]
    set bx [expr {0.75 + $bw / 2.0}]
    set ptop [expr {$well + 0.2 + $hw}]
    set lines [dict create VBLEED [expr {0.585 + $bl / 2.0}] VBIAS [expr {$top + 0.295}] VDDA [expr {$ptop - $hw / 2.0}] EN_B [expr {$ptop + 0.32}] VSS [expr {$ptop + 1.15}]]
    dict with lines { set tap [expr {($VBLEED + $VBIAS) / 2.0 - 0.02}] }
    foreach {layer x1 y1 x2 y2} [list \
        ndiff 0.75 0.3 [expr {0.75 + $bw}] [expr {$bl + 0.87}] poly 0.31 0.585 [expr {0.88 + $bw}] [expr {0.585 + $bl}] \
        psd [expr {$bx - 0.25}] [expr {$bl + 1.14}] [expr {$bx + 0.25}] [expr {$bl + 1.55}] \
        li [expr {$bx - 0.085}] [expr {$bl + 0.725}] [expr {$bx + 0.085}] $VSS \
        nwell 0 $well 7.0 [expr {$ptop + 0.2}] pdiff [expr {$gate - 0.285}] [expr {$well + 0.2}] [expr {$drain + 0.145}] $ptop \
        poly $gate [expr {$well + 0.07}] [expr {$gate + $hl}] [expr {$ptop + 0.485}] \
        pdiffc [expr {$drain - 0.085}] [expr {$well + 0.26}] [expr {$drain + 0.085}] [expr {$ptop - 0.06}] \
        li [expr {$drain - 0.085}] [expr {$nw + 0.58}] [expr {$drain + 0.085}] [expr {$ptop + 0.02}] \
        nsd [expr {$gate - 1.165}] [expr {$VDDA - 0.2}] [expr {$gate - 0.715}] [expr {$VDDA + 0.2}] \
        m1 $bx 0.315 $drain 0.575 m2 4.055 0 4.355 [expr {$tap + 0.185}] m4 4.005 [expr {$tap - 0.2}] 4.405 [expr {$VSS + 0.2}]] {
        rect $layer $x1 $y1 $x2 $y2
    }

    # Drop every net onto its line, and VVDD from its rail up to metal 4 for the decap
    foreach {type x y layer} [list ndiffc $bx 0.445 m1 ndiffc $bx [expr {$bl + 0.725}] li psc $bx [expr {$bl + 1.345}] li \
        "" [expr {$end(0) + 0.14}] 0.445 m1 pc 0.475 $VBLEED m3 pc [expr {2.85 + $nl / 2.0}] $VBIAS m3 \
        pc [expr {$gate + $hl / 2.0}] $EN_B m3 pdiffc [expr {$gate - 0.14}] $VDDA m3 nsc [expr {$gate - 0.94}] $VDDA m3 "" $bx $VSS m3] {
        stack $type $x $y $layer
    }
    foreach {layer half_x half_y} {via1 0.13 0.13 via2 0.14 0.14 m3 0.37 0.165 via3 0.16 0.16} {
        square $layer 4.205 [expr {$layer eq "via1" ? 0.445 : $tap}] $half_x $half_y
    }
    dict for {net y} $lines { rect m3 0 [expr {$y - ($net eq "VSS" ? 0.2 : 0.15)}] 7.0 [expr {$y + ($net eq "VSS" ? 0.2 : 0.15)}] }
    return [dict replace $lines height [expr {round(($VSS + 0.2) * 200) / 200.0}]]
}

# Draw equal MIMs on one bottom plate, starting 0.8 um up to keep the
# follower's m3 lines 1.34 um clear (capm.11)
proc draw_decap {device} {
    set x [expr {(7.0 - [dict get $device w]) / 2.0}]
    set length [dict get $device l]
    set y 0.8
    for {set count [expr {[dict exists $device m] ? [dict get $device m] : 1}]} {$count > 0} {incr count -1} {
        rect mimcap $x $y [expr {7.0 - $x}] [expr {$y + $length}]
        rect mimcc 4.045 [expr {$y + 0.08}] 4.365 [expr {$y + $length - 0.08}]
        set y [expr {$y + $length + 0.84}]
    }
    rect m3 0 0 7.0 [expr {$y - 0.7}]
    rect m4 4.005 0 4.405 [expr {$y - 0.9}]
    return [dict create height [expr {round(($y - 0.7) * 200) / 200.0}]]
}

# Blocks
draw_cell akaveil_cell 0
draw_cell akaveil_cell_dummy 1
load akaveil_latch
set latch [draw_latch [read_devices [file join $root spice akaveil_latch.spice]]]
load akaveil_follower
set follower [draw_follower [read_devices [file join $root spice akaveil_follower.spice]]]
load akaveil_decap
draw_decap [dict get [read_devices [file join $root spice akaveil_column.spice]] xdecap]

# Stack the latch, the ring, the cells between two dummies, the ring, the follower and the decap
load akaveil_column
proc place {name y instance} { getcell $name child 0 0 parent 0 [i $y]; identify $instance }
set ring_low [expr {[dict get $latch height] + 0.6}]
set base [expr {$ring_low + 1.635}]
set dummy_high [expr {$base + 17 * $cell(height)}]
set ring_high [expr {$dummy_high + $cell(height) + 0.205}]
set array_top [expr {$ring_high + 1.43}]
set follower_y [expr {$array_top + 0.6}]
place akaveil_latch 0 xlatch
place akaveil_cell_dummy $base xdummy_low
for {set row 0} {$row < 16} {incr row} {
    set cell_y($row) [expr {$base + ($row + 1) * $cell(height)}]
    place akaveil_cell $cell_y($row) xcell$row
}
place akaveil_cell_dummy $dummy_high xdummy_high
place akaveil_follower $follower_y xfollower
place akaveil_decap [expr {$follower_y + [dict get $follower height]}] xdecap

# Deep n-well under the dummies and cells, inside an n-well ring on VNW
# The cells' n-well strips are the ring's sides; the bands close it.
rect dnwell 0.40 [expr {$ring_low + 0.40}] 5.0 [expr {$array_top - 0.40}]
foreach {x1 y1 x2 y2} [list 0 $ring_low $cell(width) [expr {$ring_low + 1.43}] 0 $ring_high $cell(width) $array_top \
    0 $ring_low 1.43 $array_top 3.24 $ring_low $cell(width) $array_top] { rect nwell $x1 $y1 $x2 $y2 }

# READ in metal 1 from the latch's metal 2 up to cell 15
set join [expr {[dict get $latch height] + 0.4}]
rect m2 0.53 [expr {$join - 0.4}] 0.67 [expr {$join + 0.13}]
stack m1 0.6 $join m2
rect m1 [expr {$x(read) - 0.13}] [expr {$join - 0.13}] 0.73 [expr {$join + 0.13}]
rect m1 [expr {$x(read) - 0.07}] $join [expr {$x(read) + 0.07}] [expr {$cell_y(15) + 0.3}]

# VSS from the latch to the follower, VVDD from the follower down, VPW and VNW out above the array
set vnw_y [expr {$array_top - 1.0}]
set vpw_y [expr {$array_top - 0.3}]
set vss_top [expr {$follower_y + [dict get $follower VSS]}]
rect m2 [expr {$x(vss) - 0.15}] [dict get $latch VSS] [expr {$x(vss) + 0.15}] [expr {$array_top + 7.0}]
rect m2 [expr {$x(vvdd) - 0.15}] [expr {$base - 0.5}] [expr {$x(vvdd) + 0.15}] $follower_y
foreach y [list [dict get $latch VSS] $vss_top] { stack m2 $x(vss) $y m3 }
foreach net {vpw vnw} y [list $vpw_y $vnw_y] {
    rect m2 [expr {$x($net) - 0.15}] $base [expr {$x($net) + 0.15}] [expr {$y + 0.2}]
    rect m3 0 [expr {$y - 0.15}] $cell(width) [expr {$y + 0.15}]
    stack m2 $x($net) $y m3
}

# EN_B and VDDA in metal 4 from the latch up to the follower
foreach {net center half} {EN_B 4.90 0.15 VDDA 6.30 0.5} {
    set low [dict get $latch $net]
    set high [expr {$follower_y + [dict get $follower $net]}]
    rect m4 [expr {$center - $half}] [expr {$low - 0.2}] [expr {$center + $half}] [expr {$high + 0.2}]
    foreach y [list $low $high] { square via3 $center $y 0.16; square m3 $center $y 0.2; square m4 $center $y 0.165 }
}

# Ports on metal in the top cell
for {set row 0} {$row < 16} {incr row} { pin ROW$row m3 0.15 [expr {$cell_y($row) + $gate(row) + 0.425}] }
pin VNW m3 0.15 $vnw_y
pin VPW m3 0.15 $vpw_y
foreach net {VBIAS VBLEED VDDA EN_B} { pin $net m3 0.15 [expr {$follower_y + [dict get $follower $net]}] }
foreach net {VSS PRE STROBE VMID} { pin $net m3 0.15 [dict get $latch $net] }
pin BIT m2 [lindex [dict get $latch bit] 0] 0.1

# Write the layout
select top cell
cellname delete (UNNAMED)
writeall force
gds write [file join $out akaveil_column.gds]
puts "wrote [file join $out akaveil_column.gds]"
quit -noprompt
