source $env(KH_TABLE)
set out $env(KH_OUT)
set pdk_gds $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# GRID AND PITCHES (um)
set pitch 1.0          ;# M3 tracks and M4 trunks, wide to cut coupling between long tracks
set gap 0.6            ;# between devices in a row
set inner 1.2          ;# ring centre line to the first device
set ring_clear 0.9     ;# ring centre line to device bodies, top and bottom
set channel_clear 0.6  ;# ring to the first track

proc draw_grid {v} { return [expr {round($v / 0.005) * 0.005}] }

proc draw_rect {layer x1 y1 x2 y2} {
    box values [draw_grid $x1] [draw_grid $y1] [draw_grid $x2] [draw_grid $y2]
    paint $layer
}

proc draw_via {layer x y} {
    set pads {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    foreach metal [dict get $pads $layer] {
        draw_rect $metal [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    draw_rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# KIT CELLS
# Start from nothing: an old kh_zone.mag would be loaded, and a generator
# called with an existing instance name edits it in place.
file delete -force $out
file mkdir $out
cd $out
gds readonly true
gds read $pdk_gds
load kh_zone -silent
snap internal
units microns

# DEVICES
# Each device is placed, then its pins are found by their labels. Pins on the
# up side (drain, source, collector, emitter, body) go to the channel above the
# row, gates and bases to the channel below.
set count 0
set y 0.0
set xmax 0.0

proc draw_place_mos {kind name w l x y} {
    box values [draw_grid $x] [draw_grid $y] [draw_grid $x] [draw_grid $y]
    magic::gencell sg13g2::sg13_lv_$kind $name w $w l $l nf 1 m 1 guard 0 topc 0 botc 1 gate_to_polycont 0.5
    units microns
    select clear; select cell $name
    return [box values]
}

proc draw_place_cap {name w l x y} {
    box values [draw_grid $x] [draw_grid $y] [draw_grid $x] [draw_grid $y]
    magic::gencell sg13g2::cap_cmim $name w $w l $l guard 0
    units microns
    select clear; select cell $name
    return [box values]
}

# Metal2 to Metal5 at one point, with pads for the minimum area of Metal3 and Metal4.
proc draw_stack {x y} {
    foreach layer {via2 via3 via4} { draw_via $layer $x $y }
    foreach layer {metal3 metal4} { draw_rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
}

proc draw_place {kind name w l x y} {
    switch $kind {
        nmos - pmos { return [draw_place_mos $kind $name $w $l $x $y] }
        npn { return [draw_place_npn $name $x $y] }
        cap { return [draw_place_cap $name $w $l $x $y] }
    }
    error "no drawing for $kind"
}

# Size of a device, drawn once away from the layout and deleted.
set sizes {}
proc draw_measure {kind w l} {
    global sizes
    set key "$kind $w $l"
    if {![dict exists $sizes $key]} {
        lassign [draw_place $kind probe $w $l -500 -500] x1 y1 x2 y2
        select clear; select cell probe
        delete
        dict set sizes $key [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    }
    return [dict get $sizes $key]
}

proc draw_place_npn {name x y} {
    box values [draw_grid $x] [draw_grid $y] [draw_grid $x] [draw_grid $y]
    getcell npn13G2
    identify $name
    select clear; select cell $name
    return [box values]
}

set channels {}
foreach row $rows {
    lassign $row rname kind body devices

    # gate channel
    set down_nets {}
    foreach dev $devices {
        lassign $dev dname w l dpins
        foreach {pin net} $dpins {
            if {$pin in {G B} && $kind ne "cap"} { if {$net ni $down_nets} { lappend down_nets $net } }
        }
    }
    set gate_base $y
    set y [expr {$y + $pitch * ([llength $down_nets] + 1) + $channel_clear}]
    set ring_bottom $y

    # devices, centred on the row
    set top 0.0
    foreach dev $devices {
        lassign $dev dname w l dpins
        lassign [draw_measure $kind $w $l] width height
        set top [expr {max($top, $height / 2.0)}]
    }
    set centre [expr {$ring_bottom + $top + $ring_clear}]
    set ring_top [expr {$centre + $top + $ring_clear}]
    set x $inner
    set placed {}
    foreach dev $devices {
        lassign $dev dname w l dpins
        incr count
        set inst d$count
        lassign [draw_measure $kind $w $l] width height
        set bb [draw_place $kind $inst $w $l $x [expr {$centre - $height / 2.0}]]
        lappend placed [list $inst $kind $dpins]
        set x [expr {[lindex $bb 2] + $gap}]
        if {$kind eq "npn"} { set x [expr {$x + 0.4}] }
        if {$kind eq "cap"} { set x [expr {$x + 2.5}] }
    }
    set xr [expr {$x - $gap + $inner}]

    # pins
    set up_nets {}
    set row_pins {}
    foreach item $placed {
        lassign $item inst dkind dpins
        if {$dkind eq "cap"} {
            # Top plate: TopMetal1 out past the bottom plate, down through an island of Metal5.
            select clear; select cell $inst
            lassign [box values] x1 y1 x2 y2
            set plate [expr {($x2 - $x1) / 2.0}]
            set ox [expr {($x1 + $x2) / 2.0}]
            set oy [expr {($y1 + $y2) / 2.0}]
            set tx [expr {$ox + $plate + 0.65}]
            set bx [expr {$ox - $plate + 0.3}]
            draw_rect metal6 [expr {$ox - $plate + 0.8}] [expr {$oy - 0.82}] [expr {$tx + 0.82}] [expr {$oy + 0.82}]
            draw_rect metal5 [expr {$tx - 0.31}] [expr {$oy - 0.31}] [expr {$tx + 0.31}] [expr {$oy + 0.31}]
            draw_rect via5 [expr {$tx - 0.31}] [expr {$oy - 0.31}] [expr {$tx + 0.31}] [expr {$oy + 0.31}]
            draw_stack $tx $oy
            draw_stack $bx $oy
            foreach {pin net} $dpins {
                if {$pin eq "T"} { lappend row_pins [list up $net $tx $oy] } else { lappend row_pins [list up $net $bx $oy] }
            }
        } elseif {$dkind eq "npn"} {
            # the kit cell's emitter label sits 5 nm below its origin
            goto $inst/E
            lassign [box values] ox oy
            set oy [expr {$oy + 0.005}]
            foreach {pin net} $dpins {
                switch $pin {
                    C { set px [expr {$ox - 0.5}]; set py [expr {$oy + 1.16}]; draw_via via1 $px $py; lappend row_pins [list up $net $px $py] }
                    E { set px [expr {$ox + 0.5}]; set py [expr {$oy + 0.6}]; lappend row_pins [list up $net $px $py] }
                    B { set px [expr {$ox + 0.5}]; set py [expr {$oy - 1.17}]; draw_via via1 $px $py; lappend row_pins [list down $net $px $py] }
                }
            }
        } else {
            foreach {pin net} $dpins {
                goto $inst/$pin
                lassign [box values] px py
                # Metal1 of a narrow source or drain is under its minimum area.
                if {$pin ne "G"} { draw_rect metal1 [expr {$px - 0.1}] [expr {$py - 0.1}] [expr {$px + 0.1}] [expr {$py + 0.45}] }
                lappend row_pins [list [expr {$pin eq "G" ? "down" : "up"}] $net $px $py]
            }
        }
    }

    # guard ring: p+ in the substrate, n+ in the well of a PMOS row
    if {$kind eq "cap"} {
        set ring_top [expr {$ring_top - $ring_clear}]
    } else {
        set middle [expr {($ring_top + $ring_bottom) / 2.0}]
        box values [draw_grid [expr {$xr / 2.0}]] [draw_grid $middle] [draw_grid [expr {$xr / 2.0}]] [draw_grid $middle]
        if {$kind eq "pmos"} {
            set ringpar [dict merge $sg13g2::ruleset {plus_diff_type nsd plus_contact_type nsc sub_type nwell}]
        } else {
            set ringpar [dict merge $sg13g2::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub}]
        }
        sg13g2::guard_ring $xr [expr {$ring_top - $ring_bottom}] $ringpar
        units microns
        if {$kind eq "pmos"} {
            draw_rect nwell -0.6 [expr {$ring_bottom - 0.6}] [expr {$xr + 0.6}] [expr {$ring_top + 0.6}]
        }
        draw_via via1 0.5 $ring_top
        lappend row_pins [list up $body 0.5 $ring_top]
    }
    set xmax [expr {max($xmax, $xr + 1.0)}]

    # channel above
    foreach p $row_pins {
        lassign $p side net
        if {$side eq "up" && $net ni $up_nets} { lappend up_nets $net }
    }
    set up_base [expr {$ring_top + $channel_clear}]
    set y [expr {$up_base + $pitch * ([llength $up_nets] + 1) + 0.6}]

    lappend channels [list $gate_base $down_nets $up_base $up_nets $row_pins]
}

# TRACKS AND TRUNKS
# A net that meets more than one channel, or a port, gets a Metal4 trunk on the
# right of the rows; its Metal3 track in every channel runs out to that trunk.
set seen {}
foreach ch $channels {
    lassign $ch gate_base down_nets up_base up_nets
    foreach net [concat $down_nets $up_nets] { dict incr seen $net }
}
set trunks {}
set tx [expr {$xmax + 1.0}]
foreach net [concat $ports [dict keys $seen]] {
    if {[dict exists $trunks $net]} { continue }
    if {$net in $ports || [dict get $seen $net] > 1} {
        dict set trunks $net [list $tx 1e9 -1e9]
        set tx [expr {$tx + $pitch}]
    }
}

proc track_y {base nets net pitch} {
    return [expr {$base + $pitch * ([lsearch -exact $nets $net] + 1)}]
}

foreach ch $channels {
    lassign $ch gate_base down_nets up_base up_nets row_pins
    set spans {}
    foreach p $row_pins {
        lassign $p side net px py
        if {$side eq "up"} {
            set ty [track_y $up_base $up_nets $net $pitch]
            draw_rect metal2 [expr {$px - 0.1}] [expr {$py - 0.15}] [expr {$px + 0.1}] [expr {$ty + 0.15}]
        } else {
            set ty [track_y $gate_base $down_nets $net $pitch]
            draw_rect metal2 [expr {$px - 0.1}] [expr {$ty - 0.15}] [expr {$px + 0.1}] [expr {$py + 0.15}]
        }
        draw_via via2 $px $ty
        set key "$net $ty"
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] a b
            dict set spans $key [list [expr {min($a, $px)}] [expr {max($b, $px)}]]
        } else {
            dict set spans $key [list $px $px]
        }
    }
    dict for {key span} $spans {
        lassign $key net ty
        lassign $span a b
        if {[dict exists $trunks $net]} {
            lassign [dict get $trunks $net] tx lo hi
            set b [expr {max($b, $tx)}]
            draw_via via3 $tx $ty
            dict set trunks $net [list $tx [expr {min($lo, $ty)}] [expr {max($hi, $ty)}]]
        }
        if {$b - $a < 0.5} { set b [expr {$a + 0.5}] }
        draw_rect metal3 [expr {$a - 0.15}] [expr {$ty - 0.1}] [expr {$b + 0.15}] [expr {$ty + 0.1}]
    }
}

dict for {net trunk} $trunks {
    lassign $trunk tx lo hi
    if {$lo > $hi} { error "trunk $net reaches no channel" }
    if {$hi - $lo < 0.6} { set hi [expr {$lo + 0.6}] }
    draw_rect metal4 [expr {$tx - 0.1}] [expr {$lo - 0.15}] [expr {$tx + 0.1}] [expr {$hi + 0.15}]
}

# PORTS
# Every port is labelled on its trunk, numbered in the order of the .subckt line.
set index 0
foreach net $ports {
    incr index
    lassign [dict get $trunks $net] tx lo hi
    box values [draw_grid $tx] [draw_grid $hi] [draw_grid $tx] [draw_grid $hi]
    label $net c metal4
    port make $index
}

# OUTPUT
select top cell
writeall force
gds write kh_zone.gds
puts "kh_zone: $count devices, [dict size $trunks] trunks, [llength $rows] rows"
quit -noprompt
