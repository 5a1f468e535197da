source $env(KH_TABLE)
set out $env(KH_OUT)
set pdk_gds $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# RULES AND PITCHES (um)
set end_node 0.37      ;# diffusion end to gate, contact included
set node 0.44          ;# contacted diffusion between gates, wide enough for a dogbone
set bare 0.24          ;# uncontacted diffusion between gates
set bare_pads 0.44     ;# the same next to a gate of under 0.3 um, whose contact pad is wider
set gap 0.3            ;# diffusion break
set ring_clear 1.0     ;# ring centre line to the devices
set segment_gap 2.6    ;# ring centre lines of two segments in a row
set channel_clear 0.7  ;# ring centre line to the first track
set pitch 0.75         ;# Metal3 tracks, apart for less coupling
set trunk_pitch 0.7
set npn_pitch_x 6.7

proc grid {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    global drawing
    if {!$drawing} { return }
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc via {layer x y} {
    set pads {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    foreach metal [dict get $pads $layer] {
        rect $metal [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal2 to Metal5 at one point, with pads for the minimum area of Metal3 and Metal4.
proc stack {x y} {
    foreach layer {via2 via3 via4} { via $layer $x $y }
    foreach layer {metal3 metal4} { rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
}

# STRIPE
# One run of diffusion from x0 with its active bottom at y0. Contacted nodes get a
# pin going up (its Via1 left to the caller), every gate a pin going down.
# Returns {width pins contacts}: pins as {side net x y}, contacts as {net x type}.
proc stripe {kind x0 y0 w seq} {
    global end_node node bare bare_pads gap
    set diff [expr {$kind eq "pmos" ? "pdiff" : "ndiff"}]
    set fet [expr {$kind eq "pmos" ? "pfet" : "nfet"}]
    set dc [expr {$kind eq "pmos" ? "pdc" : "ndc"}]
    if {$w < 0.15} { error "stripe narrower than 0.15 um" }
    set dog [expr {$w < 0.3}]
    set mid [expr {$y0 + $w / 2.0}]
    set count [llength $seq]

    # x of every token
    set x $x0
    set places {}
    for {set i 0} {$i < $count} {incr i} {
        set token [lindex $seq $i]
        set type [lindex $token 0]
        set prev [lindex $seq [expr {$i - 1}] 0]
        set next [lindex $seq [expr {$i + 1}] 0]
        switch $type {
            g { set size [lindex $token 2] }
            x { set size $gap }
            b {
                set size $bare
                foreach k [list [expr {$i - 1}] [expr {$i + 1}]] {
                    if {[lindex $seq $k 2] < 0.3} { set size $bare_pads }
                }
            }
            default {
                set size [expr {$prev eq "g" && $next eq "g" ? $node : $end_node}]
            }
        }
        lappend places [list $x [expr {$x + $size}]]
        set x [expr {$x + $size}]
    }
    set width [expr {$x - $x0}]

    # diffusion runs, gates, contacts
    set pins {}
    set contacts {}
    set start $x0
    for {set i 0} {$i < $count} {incr i} {
        set token [lindex $seq $i]
        lassign [lindex $places $i] xa xb
        set type [lindex $token 0]
        if {$type eq "x"} {
            rect $diff $start $y0 [lindex $places [expr {$i - 1}] 1] [expr {$y0 + $w}]
            set start $xb
            continue
        }
        if {$type eq "g"} {
            rect $diff $xa $y0 $xb [expr {$y0 + $w}]
            rect $fet $xa $y0 $xb [expr {$y0 + $w}]
            rect poly $xa [expr {$y0 - 0.18}] $xb $y0
            rect poly $xa [expr {$y0 + $w}] $xb [expr {$y0 + $w + 0.18}]
            continue
        }
        if {$type in {n f}} {
            set prev [lindex $seq [expr {$i - 1}] 0]
            set next [lindex $seq [expr {$i + 1}] 0]
            if {$i == 0 || $prev eq "x"} {
                set xc [expr {$xa + 0.15}]
            } elseif {$i == $count - 1 || $next eq "x"} {
                set xc [expr {$xb - 0.15}]
            } else {
                set xc [expr {($xa + $xb) / 2.0}]
            }
            if {$dog} {
                set da [expr {$prev eq "g" ? $xa + 0.07 : $xa}]
                set db [expr {$next eq "g" ? $xb - 0.07 : $xb}]
                rect $diff $da [expr {$mid - 0.15}] $db [expr {$mid + 0.15}]
                set c1 [expr {$mid - 0.08}]
                set c2 [expr {$mid + 0.08}]
            } else {
                set c1 [expr {$y0 + 0.07}]
                set c2 [expr {$y0 + $w - 0.07}]
            }
            rect $dc [expr {$xc - 0.08}] $c1 [expr {$xc + 0.08}] $c2
            set m2 [expr {max($c2 + 0.05, $c1 - 0.05 + 0.46)}]
            rect metal1 [expr {$xc - 0.11}] [expr {$c1 - 0.05}] [expr {$xc + 0.11}] $m2
            if {$type eq "n"} {
                lappend pins [list up [lindex $token 1] $xc [expr {$m2 - 0.15}]]
            }
            lappend contacts [list [lindex $token 1] $xc $type]
        }
    }
    rect $diff $start $y0 [lindex $places end 1] [expr {$y0 + $w}]

    # gate contacts
    for {set i 0} {$i < $count} {incr i} {
        set token [lindex $seq $i]
        if {[lindex $token 0] eq "g"} {
            lassign [lindex $places $i] xa xb
            lappend pins [gate_pin $xa $xb [lindex $token 3] $y0 $dog]
        }
    }
    return [list $width $pins $contacts]
}

# Each gate is contacted below the stripe on a pad no wider than the contact
# needs, to keep poly off the field. A dogbone's contact pad reaches down, so
# its gate contacts sit lower.
proc gate_pin {xa xb net y0 dog} {
    if {$dog} {
        set y0 [expr {$y0 - 0.1}]
        rect poly $xa [expr {$y0 - 0.18}] $xb [expr {$y0 - 0.08}]
    }
    set xc [expr {($xa + $xb) / 2.0}]
    rect poly [expr {$xc - 0.15}] [expr {$y0 - 0.48}] [expr {$xc + 0.15}] [expr {$y0 - 0.18}]
    rect pc [expr {$xc - 0.08}] [expr {$y0 - 0.41}] [expr {$xc + 0.08}] [expr {$y0 - 0.25}]
    rect metal1 [expr {$xc - 0.13}] [expr {$y0 - 0.56}] [expr {$xc + 0.13}] [expr {$y0 - 0.2}]
    via via1 $xc [expr {$y0 - 0.40}]
    return [list down $net $xc [expr {$y0 - 0.40}]]
}

proc stripe_width {kind w seq} {
    global drawing
    set keep $drawing
    set drawing 0
    set width [lindex [stripe $kind 0 0 $w $seq] 0]
    set drawing $keep
    return $width
}

# PINS OUT OF A BLOCK
# Pins inside a block leave it on Metal2 over the other stripes: up where that
# column is free, else down, else from a Metal1 jog over the next gate. An up pin
# comes with the x of every contact of its stripe, to keep the jog clear of them.
proc leave {pins bottom top} {
    set used {}
    set routed {}
    foreach p $pins {
        lassign $p side net px py xs
        set placed 0
        foreach dx {0 0.6 -0.6 1.2 -1.2 1.8 -1.8 2.4 -2.4 3.0 -3.0} {
            set nx [expr {$px + $dx}]
            set clear 1
            foreach other $xs {
                if {$dx != 0 && abs($other - $px) > 0.01 && $other > min($px, $nx) - 0.7 && $other < max($px, $nx) + 0.7} { set clear 0 }
            }
            if {!$clear || ($dx != 0 && $side eq "down")} { continue }
            set spans [list [list up $py $top] [list down $bottom $py]]
            if {$side eq "down"} { set spans [lreverse $spans] }
            foreach span $spans {
                lassign $span dir a b
                set free 1
                foreach u $used {
                    lassign $u ux ua ub
                    if {abs($ux - $nx) < 0.55 && $a < $ub + 0.3 && $ua < $b + 0.3} { set free 0; break }
                }
                if {$free} {
                    lappend used [list $nx $a $b]
                    lappend routed [list $dir $net $nx $py]
                    if {$side eq "up"} {
                        rect metal1 [expr {min($px, $nx) - 0.11}] [expr {$py - 0.15}] [expr {max($px, $nx) + 0.11}] [expr {$py + 0.15}]
                        via via1 $nx $py
                    }
                    set placed 1
                    break
                }
            }
            if {$placed} { break }
        }
        if {!$placed} { error "no free column for $net at $px" }
    }
    return $routed
}

# SINGLE STRIPE
proc one_stripe {kind stripe x0 y0} {
    lassign $stripe w align seq
    set yb [expr {$y0 + 0.56 + ($w < 0.3 ? 0.1 : 0)}]
    lassign [stripe $kind $x0 $yb $w $seq] width spins contacts
    set xs [lmap c $contacts {lindex $c 1}]
    set top [expr {$yb + max($w + 0.18, 0.48) + 0.3}]
    return [list $width [expr {$top - $y0}] [leave [lmap p $spins {list {*}$p $xs}] $y0 $top]]
}

# CHAIN
# A series string drawn as a matrix: its stripes one above the other, the first
# on top and folded at alternate ends, all crossed by the same poly columns, so a
# gate's poly off the diffusion is little more than the gap between stripes.
# The columns join on a bus below the matrix, brought out once.
proc chain_matrix {kind stripes x0 y0} {
    global end_node node bare
    set diff [expr {$kind eq "pmos" ? "pdiff" : "ndiff"}]
    set fet [expr {$kind eq "pmos" ? "pfet" : "nfet"}]
    set dc [expr {$kind eq "pmos" ? "pdc" : "ndc"}]

    # columns and the diffusion between them
    set cols 0
    set lengths {}
    set gnets {}
    set widths {}
    foreach s $stripes {
        lassign $s w align seq
        set n 0
        foreach t $seq {
            if {[lindex $t 0] eq "g"} { incr n; lappend lengths [lindex $t 2]; lappend gnets [lindex $t 3] }
        }
        set cols [expr {max($cols, $n)}]
        lappend widths $w
    }
    if {[llength [lsort -unique -real $lengths]] != 1 || [llength [lsort -unique $gnets]] != 1 || [llength [lsort -unique -real $widths]] != 1} {
        error "chain segments differ in length, width or gate net"
    }
    set l [lindex $lengths 0]
    set w [lindex $widths 0]
    if {$w < 0.3} { error "chain segments narrower than 0.3 um" }
    set room {}
    for {set b 0} {$b <= $cols} {incr b} { lappend room [expr {$b == 0 || $b == $cols ? $end_node : $bare}] }
    set offsets {}
    foreach s $stripes {
        lassign $s w align seq
        set n [expr {([llength $seq] - 1) / 2}]
        set o [expr {$align eq "left" ? 0 : $cols - $n}]
        lappend offsets $o
        for {set k 0} {$k <= $n} {incr k} {
            set b [expr {$o + $k}]
            if {$b > 0 && $b < $cols && ([lindex $seq [expr {2 * $k}] 0] ne "b" || $k == 0 || $k == $n)} {
                lset room $b [expr {max([lindex $room $b], $node)}]
            }
        }
    }
    set gx {}
    set x $x0
    for {set b 0} {$b < $cols} {incr b} {
        set x [expr {$x + [lindex $room $b]}]
        lappend gx $x
        set x [expr {$x + $l}]
    }
    set right [expr {$x + [lindex $room end]}]

    # stripes from the top down
    set gap [expr {$w >= 0.47 ? 0.3 : 0.45}]
    set count [llength $stripes]
    set bases {}
    for {set i 0} {$i < $count} {incr i} {
        lappend bases [expr {$y0 + 0.56 + ($count - 1 - $i) * ($w + $gap)}]
    }
    set top [expr {[lindex $bases 0] + max($w + 0.18, 0.48) + 0.3}]
    set pins {}
    set above {}
    set now {}
    set folds 0
    foreach s $stripes o $offsets yb $bases {
        lassign $s w align seq
        set n [expr {([llength $seq] - 1) / 2}]
        set xa [expr {$o == 0 ? $x0 : [lindex $gx $o] - $end_node}]
        set last [expr {$o + $n - 1}]
        set xb [expr {$last == $cols - 1 ? $right : [lindex $gx $last] + $l + $end_node}]
        rect $diff $xa $yb $xb [expr {$yb + $w}]
        for {set j $o} {$j <= $last} {incr j} {
            rect $fet [lindex $gx $j] $yb [expr {[lindex $gx $j] + $l}] [expr {$yb + $w}]
        }
        set contacts {}
        set here {}
        for {set k 0} {$k <= $n} {incr k} {
            lassign [lindex $seq [expr {2 * $k}]] type net
            if {$type eq "b"} { continue }
            if {$k == 0} {
                set xc [expr {$xa + 0.15}]
            } elseif {$k == $n} {
                set xc [expr {$xb - 0.15}]
            } else {
                set xc [expr {[lindex $gx [expr {$o + $k}]] - [lindex $room [expr {$o + $k}]] / 2.0}]
            }
            set m2 [expr {max($yb + $w - 0.02, $yb + 0.48)}]
            rect $dc [expr {$xc - 0.08}] [expr {$yb + 0.07}] [expr {$xc + 0.08}] [expr {$yb + $w - 0.07}]
            rect metal1 [expr {$xc - 0.11}] [expr {$yb + 0.02}] [expr {$xc + 0.11}] $m2
            lappend contacts $xc
            if {$type eq "n"} { lappend here [list up $net $xc [expr {$m2 - 0.15}]] }
            # fold: a Metal1 jumper up to the same node in the stripe above
            foreach a $above {
                lassign $a anet ax ay
                if {$anet eq $net && abs($ax - $xc) < 0.01} {
                    rect metal1 [expr {$xc - 0.11}] [expr {$yb + 0.02}] [expr {$xc + 0.11}] [expr {$ay - 0.02}]
                    incr folds
                }
            }
            lappend now [list $net $xc [expr {$yb + $w}]]
        }
        foreach p $here { lappend pins [list {*}$p $contacts] }
        set above $now
        set now {}
    }
    if {$folds != $count - 1} { error "chain of $count stripes with $folds folds" }

    # poly columns and their bus
    set low [lindex $bases end]
    foreach g $gx {
        rect poly $g [expr {$low - 0.48}] [expr {$g + $l}] [expr {[lindex $bases 0] + $w + 0.18}]
    }
    rect poly [lindex $gx 0] [expr {$low - 0.48}] [expr {[lindex $gx end] + $l}] [expr {$low - 0.18}]
    set xc [expr {[lindex $gx [expr {$cols / 2}]] + 0.15}]
    rect pc [expr {$xc - 0.08}] [expr {$low - 0.41}] [expr {$xc + 0.08}] [expr {$low - 0.25}]
    rect metal1 [expr {$xc - 0.13}] [expr {$low - 0.56}] [expr {$xc + 0.13}] [expr {$low - 0.2}]
    via via1 $xc [expr {$low - 0.40}]
    set pins [linsert $pins 0 [list down [lindex $gnets 0] $xc [expr {$low - 0.40}] {}]]
    return [list [expr {$right - $x0}] [expr {$top - $y0}] [leave $pins $y0 $top]]
}

# NPN ROW
# Units from the kit's cell library. Collector and base are joined on a Metal1
# strip beside each unit, the emitters on a Metal2 bar along the row, and a
# dummy's strip goes down to that bar.
proc npn_row {units x0 y0} {
    global npn_pitch_x drawing
    set pins {}
    set x [expr {$x0 + 3.35}]
    set y [expr {$y0 + 3.33}]
    set bar_net [lindex $units 0 2]
    foreach unit $units {
        lassign $unit name net emitter side
        if {$emitter ne $bar_net} { error "$name: emitters on two nets" }
        if {$drawing} {
            box values [grid [expr {$x - 3.35}]] [grid [expr {$y - 3.33}]] [grid [expr {$x - 3.35}]] [grid [expr {$y - 3.33}]]
            getcell npn13G2
            set inst n[incr ::count]
            identify $inst
            units microns
            # Magic's box of the cell differs from its GDS extent: place it by its emitter label
            goto $inst/E
            lassign [box values] lx ly
            select clear; select cell $inst
            move e [grid [expr {$x - $lx}]]um
            move n [grid [expr {$y - 0.005 - $ly}]]um
            select clear
        }
        rect metal1 [expr {$x + 0.9}] [expr {$y + 1.01}] [expr {$x + 1.43}] [expr {$y + 1.25}]
        rect metal1 [expr {$x + 0.9}] [expr {$y - 1.26}] [expr {$x + 1.43}] [expr {$y - 1.02}]
        rect metal1 [expr {$x + 1.13}] [expr {$y - 1.26}] [expr {$x + 1.43}] [expr {$y + 1.6}]
        if {$net eq $emitter} {
            via via1 [expr {$x + 1.28}] $y
        } else {
            set py [expr {$side eq "up" ? $y + 1.45 : $y - 1.1}]
            via via1 [expr {$x + 1.28}] $py
            lappend pins [list $side $net [expr {$x + 1.28}] $py]
        }
        set x [expr {$x + $npn_pitch_x}]
    }
    rect metal2 [expr {$x0 - 1.0}] [expr {$y - 0.3}] [expr {$x - $npn_pitch_x + 1.45}] [expr {$y + 0.3}]
    return [list [expr {$x - $npn_pitch_x + 3.35 - $x0}] 7.11 $pins [list $bar_net [expr {$y - $y0}]]]
}

# RAIL CAPACITOR
# Top plate: TopMetal1 out past the bottom plate, down through an island of Metal5.
proc mim {cap x0 y0} {
    global drawing
    lassign $cap name w l top bottom
    set plate [expr {$w / 2.0 + 0.6}]
    set ox [expr {$x0 + $plate}]
    set oy [expr {$y0 + $l / 2.0 + 0.6}]
    if {$drawing} {
        box values [grid $ox] [grid $oy] [grid $ox] [grid $oy]
        magic::gencell sg13g2::cap_cmim c[incr ::count] w $w l $l guard 0
        units microns
        select clear; select cell c$::count
        lassign [box values] x1 y1 x2 y2
        set dx [expr {$x0 - $x1}]
        set dy [expr {$y0 - $y1}]
        move e ${dx}um
        move n ${dy}um
        select clear
    }
    set tx [expr {$ox + $plate + 0.65}]
    set bx [expr {$ox - $plate + 0.3}]
    rect metal6 [expr {$ox - $plate + 0.8}] [expr {$oy - 0.82}] [expr {$tx + 0.82}] [expr {$oy + 0.82}]
    rect metal5 [expr {$tx - 0.31}] [expr {$oy - 0.31}] [expr {$tx + 0.31}] [expr {$oy + 0.31}]
    rect via5 [expr {$tx - 0.31}] [expr {$oy - 0.31}] [expr {$tx + 0.31}] [expr {$oy + 0.31}]
    stack $tx $oy
    stack $bx $oy
    set pins [list [list stack $top $tx $oy] [list stack $bottom $bx $oy]]
    return [list [expr {2 * $plate + 1.3}] [expr {$l + 1.2}] $pins]
}

# LOGIC
# One column for each gate, its PMOS stripes in one row and its NMOS stripes in
# the row below, so the two halves of a gate line up.
proc column_widths {columns} {
    set widths {}
    foreach column $columns {
        lassign $column key pside nside
        set most 0.0
        foreach {kind stripes} [list pmos $pside nmos $nside] {
            set sum 0.0
            foreach s $stripes {
                lassign $s w align seq
                set sum [expr {$sum + [stripe_width $kind $w $seq] + 0.6}]
            }
            set most [expr {max($most, $sum)}]
        }
        lappend widths $most
    }
    return $widths
}

proc logic_row {kind columns x0 y0} {
    set widths [column_widths $columns]
    set pins {}
    set x $x0
    set tall 0.0
    foreach column $columns cw $widths {
        set stripes [lindex $column [expr {$kind eq "pmos" ? 1 : 2}]]
        set sx $x
        foreach s $stripes {
            lassign $s w align seq
            lassign [stripe $kind $sx [expr {$y0 + 0.66}] $w $seq] width spins
            foreach p $spins {
                lassign $p side net px py
                if {$side eq "up"} { via via1 $px $py }
            }
            lappend pins {*}$spins
            set sx [expr {$sx + $width + 0.6}]
            set tall [expr {max($tall, $w)}]
        }
        set x [expr {$x + $cw}]
    }
    return [list [expr {$x - $x0 - 0.6}] [expr {$tall + 0.66 + 0.5}] $pins]
}

# SEGMENTS
# A segment is one block in its guard ring: p+ in the substrate, or n+ in the
# well of its own body net. Its content is built twice, once to size it and
# once in place.
proc content {item x y} {
    lassign $item type kind data
    switch $type {
        stripe { return [one_stripe $kind $data $x $y] }
        chain { return [chain_matrix $kind $data $x $y] }
        npn { return [npn_row $data $x $y] }
        cap { return [mim $data $x $y] }
        logic { return [logic_row $kind $data $x $y] }
    }
    error "no content $type"
}

proc segment {item body x y} {
    global ring_clear drawing
    lassign $item type kind
    set inner [content $item [expr {$x + $ring_clear}] [expr {$y + $ring_clear}]]
    lassign $inner w h pins extra
    set rw [expr {$w + 2 * $ring_clear}]
    set rh [expr {$h + 2 * $ring_clear}]
    if {$type eq "cap"} { return [list $rw $rh $pins] }
    if {$drawing} {
        box values [grid [expr {$x + $rw / 2.0}]] [grid [expr {$y + $rh / 2.0}]] [grid [expr {$x + $rw / 2.0}]] [grid [expr {$y + $rh / 2.0}]]
        if {$kind eq "pmos"} {
            set ringpar [dict merge $sg13g2::ruleset {plus_diff_type nsd plus_contact_type nsc sub_type nwell}]
        } else {
            set ringpar [dict merge $sg13g2::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub}]
        }
        sg13g2::guard_ring $rw $rh $ringpar
        units microns
    }
    if {$kind eq "pmos"} {
        rect nwell [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + $rw + 0.6}] [expr {$y + $rh + 0.6}]
    }
    if {$type eq "npn"} {
        # emitter bar down to the ring on both sides
        lassign $extra net by
        via via1 $x [expr {$y + $ring_clear + $by}]
        via via1 [expr {$x + $rw}] [expr {$y + $ring_clear + $by}]
        rect metal2 $x [expr {$y + $ring_clear + $by - 0.3}] [expr {$x + $rw}] [expr {$y + $ring_clear + $by + 0.3}]
        if {$net ne $body} { error "npn emitters are not on the ring's net" }
    }

    # pins on the body net go straight to the ring
    set routed {}
    set busy {}
    foreach p $pins {
        lassign $p side net px py
        if {$side eq "up"} { lappend busy $px }
        if {$net ne $body} { lappend routed $p; continue }
        set ry [expr {$side eq "up" ? $y + $rh : $y}]
        rect metal2 [expr {$px - 0.1}] [expr {min($py, $ry) - 0.15}] [expr {$px + 0.1}] [expr {max($py, $ry) + 0.15}]
        via via1 $px $ry
    }
    set rx [expr {$x + $rw / 2.0}]
    for {set k 1} {1} {incr k} {
        set clash 0
        foreach bx $busy {
            if {abs($bx - $rx) < 0.6} { set clash 1 }
        }
        if {!$clash} { break }
        set rx [expr {$rx + ($k % 2 ? 1 : -1) * $k * 0.3}]
    }
    via via1 $rx [expr {$y + $rh}]
    lappend routed [list up $body $rx [expr {$y + $rh}]]
    return [list $rw $rh $routed]
}

# FLOORPLAN
# Rows from the bottom: the npn block, the NMOS chains with their switches, the
# inverter legs and rail diode beside the rail capacitor, the mirror, then the
# logic with every gate's PMOS over its NMOS. VCTAT and VDET run up the middle.
proc one {name index kind} { return [list stripe $kind [lindex [dict get $::stripes $name] $index]] }

# The mirror stripes come widest first: the DL units, the input diode with the
# rail copies, then the other units in two stripes.
proc seg {name index kind} { return [list [one $name $index $kind] [dict get $::bodies $name.$kind]] }
proc chain {name} { return [list [list chain nmos [dict get $::stripes $name]] [dict get $::bodies $name.nmos]] }
set floorplan {}
foreach row $npn { lappend floorplan [list [list [list npn npn $row] VSS]] }
set band [list [seg legs 0 pmos]]
foreach cap $caps { lappend band [list [list cap cap $cap] VSS] }
lappend floorplan [list {*}$band [seg mirror 1 pmos]]
lappend floorplan [list [chain lo_chain] [chain hi_chain]]
lappend floorplan [list [seg legs 1 pmos] [seg mirror 2 pmos]]
set band {}
for {set i 3} {$i < [llength [dict get $stripes mirror]]} {incr i} { lappend band [seg mirror $i pmos] }
lappend floorplan [list [seg mirror 0 pmos] {*}$band]
foreach kind {nmos pmos} {
    set band {}
    foreach name {lo_logic core_logic hi_logic} {
        lappend band [list [list logic $kind [dict get $columns $name]] [dict get $bodies $name.$kind]]
    }
    if {$kind eq "nmos"} { set band [list [seg lo_switch 0 nmos] {*}$band [seg hi_switch 0 nmos]] }
    lappend floorplan $band
}

# PASS 1: SIZES AND PIN COLUMNS
# Channel 2r lies below row r and 2r+1 above it.
set drawing 0
set count 0
set rowinfo {}
set widest 0.0
foreach row $floorplan {
    set x 0.0
    set height 0.0
    set placed {}
    foreach seg $row {
        lassign $seg item body
        lassign [segment $item $body $x 0.0] w h pins
        puts [format "segment %s %s: %.1f x %.1f um" [lindex $item 0] [lindex $item 1] $w $h]
        lappend placed [list $x $item $body]
        set x [expr {$x + $w + $segment_gap}]
        set height [expr {max($height, $h)}]
    }
    set widest [expr {max($widest, $x - $segment_gap)}]
    lappend rowinfo [list $placed $height]
}

# centre the rows
set rows {}
foreach info $rowinfo {
    lassign $info placed height
    set last [lindex $placed end]
    lassign [segment [lindex $last 1] [lindex $last 2] [lindex $last 0] 0.0] w
    set shift [expr {($widest - [lindex $last 0] - $w) / 2.0}]
    set moved {}
    foreach p $placed { lappend moved [list [expr {[lindex $p 0] + $shift}] {*}[lrange $p 1 end]] }
    lappend rows [list $moved $height]
}

proc row_pins {row y} {
    lassign $row placed height
    set pins {}
    foreach p $placed {
        lassign $p x item body
        lassign [segment $item $body $x $y] w h spins
        lappend pins {*}$spins
    }
    return $pins
}

# TRUNKS
# A net seen in more than one channel, or a port, gets a Metal4 trunk. Of the x
# of its pins, the trunk takes the one that adds least wire plus 20 um for each
# track it would add to a channel, so nets crowd no channel for a short cut.
# Trunks that would overlap move aside.
set netpins [dict create]
set taken {}
set r 0
foreach row $rows {
    foreach p [row_pins $row 0.0] {
        lassign $p side net px py
        set ch [expr {2 * $r + ($side eq "down" ? 0 : 1)}]
        dict lappend netpins $net [list $ch $px]
        if {$side eq "stack"} { lappend taken [list $px [expr {2 * $r}] [expr {2 * $r + 1}]] }
    }
    incr r
}

proc pin_spans {net} {
    global netpins
    set spans [dict create]
    foreach cp [dict get $netpins $net] {
        lassign $cp ch px
        if {[dict exists $spans $ch]} {
            lassign [dict get $spans $ch] a b
            dict set spans $ch [list [expr {min($a, $px)}] [expr {max($b, $px)}]]
        } else {
            dict set spans $ch [list $px $px]
        }
    }
    return $spans
}

# spans already placed in a channel, widened by half the gap between tracks
set load [dict create]
set crowded [dict create]
proc crowd {ch a b} {
    global load
    if {![dict exists $load $ch]} { return 1 }
    set a [expr {$a - 0.45}]
    set b [expr {$b + 0.45}]
    set points [list $a]
    foreach span [dict get $load $ch] {
        lassign $span p q
        if {$p >= $a && $p <= $b} { lappend points $p }
    }
    set worst 0
    foreach x $points {
        set n 0
        foreach span [dict get $load $ch] {
            lassign $span p q
            if {$p <= $x && $q >= $x} { incr n }
        }
        set worst [expr {max($worst, $n)}]
    }
    return [expr {$worst + 1}]
}
proc place {ch a b} {
    global load crowded
    set n [crowd $ch $a $b]
    dict lappend load $ch [list [expr {$a - 0.45}] [expr {$b + 0.45}]]
    if {![dict exists $crowded $ch] || [dict get $crowded $ch] < $n} { dict set crowded $ch $n }
}
proc cost {spans x} {
    global crowded
    set total 0.0
    dict for {ch span} $spans {
        lassign $span a b
        set a [expr {min($a, $x)}]
        set b [expr {max($b, $x)}]
        set have [expr {[dict exists $crowded $ch] ? [dict get $crowded $ch] : 0}]
        set total [expr {$total + $b - $a + 20.0 * max(0, [crowd $ch $a $b] - $have)}]
    }
    return $total
}

set spans [dict create]
set trunked {}
dict for {net cps} $netpins {
    set ps [pin_spans $net]
    if {[dict size $ps] < 2 && $net ni $ports} {
        if {[llength $cps] < 2} { error "$net has one pin and no trunk" }
        dict for {ch span} $ps { place $ch {*}$span; dict set spans [list $ch $net] $span }
        continue
    }
    set reach 0.0
    dict for {ch span} $ps { set reach [expr {$reach + [lindex $span 1] - [lindex $span 0]}] }
    lappend trunked [list $net $reach]
}
set trunks [dict create]
foreach entry [lsort -real -decreasing -index 1 $trunked] {
    set net [lindex $entry 0]
    set ps [pin_spans $net]
    set best ""
    foreach cp [dict get $netpins $net] {
        set x [lindex $cp 1]
        set c [cost $ps $x]
        if {$best eq "" || $c < [lindex $best 1] - 1e-6} { set best [list $x $c] }
    }
    set want [lindex $best 0]
    set chans [lsort -integer [dict keys $ps]]
    set lo [lindex $chans 0]
    set hi [lindex $chans end]
    for {set k 0} {1} {incr k} {
        set tx [expr {$want + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * $trunk_pitch}]
        set free 1
        foreach t $taken {
            lassign $t ox olo ohi
            if {abs($ox - $tx) < $trunk_pitch - 0.01 && $lo <= $ohi && $olo <= $hi} { set free 0; break }
        }
        if {$free} { break }
    }
    lappend taken [list $tx $lo $hi]
    dict set trunks $net [list $tx $lo $hi]
    dict for {ch span} $ps {
        lassign $span a b
        set span [list [expr {min($a, $tx)}] [expr {max($b, $tx)}]]
        place $ch {*}$span
        dict set spans [list $ch $net] $span
    }
}

# TRACKS
# Each net's span in a channel, packed left edge first.
set tracks [dict create]
set depth [dict create]
set order [lsort -real -index 1 [lmap key [dict keys $spans] {list $key [lindex [dict get $spans $key] 0]}]]
foreach entry $order {
    set key [lindex $entry 0]
    lassign $key ch net
    lassign [dict get $spans $key] a b
    if {$b - $a < 0.5} {
        set b [expr {$a + 0.5}]
        dict set spans $key [list $a $b]
    }
    set ends [expr {[dict exists $depth $ch] ? [dict get $depth $ch] : {}}]
    set t 0
    while {$t < [llength $ends] && [lindex $ends $t] > $a - 0.9} { incr t }
    if {$t == [llength $ends]} { lappend ends $b } else { lset ends $t $b }
    dict set depth $ch $ends
    dict set tracks $key $t
}

# ROW HEIGHTS
# Rows stand at least 2 um apart, ring to ring, for the spacing of their wells.
proc tracks_in {ch} {
    global depth
    return [expr {[dict exists $depth $ch] ? [llength [dict get $depth $ch]] : 0}]
}
set y 0.0
set base {}
set r 0
foreach row $rows {
    set below [expr {$channel_clear + $pitch * [tracks_in [expr {2 * $r}]]}]
    if {$r > 0} {
        set above [expr {$channel_clear + $pitch * [tracks_in [expr {2 * $r - 1}]]}]
        set below [expr {max($below, 2.0 - $above)}]
    }
    set y [expr {$y + $below}]
    lappend base $y
    set y [expr {$y + [lindex $row 1] + $channel_clear + $pitch * [tracks_in [expr {2 * $r + 1}]]}]
    incr r
}

puts "tracks in each channel: [lmap ch [lsort -integer [dict keys $depth]] {list $ch [tracks_in $ch]}]"

# PASS 2: DRAWING
file delete -force $out
file mkdir $out
cd $out
gds readonly true
gds read $pdk_gds
load kh_zone -silent
snap internal
units microns
set drawing 1

# Tracks below a row fill downwards from its ring, those above upwards.
proc track_y {ch t} {
    global base rows pitch channel_clear
    set r [expr {$ch / 2}]
    if {$ch % 2} {
        return [expr {[lindex $base $r] + [lindex $rows $r 1] + $channel_clear + $pitch * $t}]
    }
    return [expr {[lindex $base $r] - $channel_clear - $pitch * $t}]
}

set r 0
set reach [dict create]
foreach row $rows {
    foreach p [row_pins $row [lindex $base $r]] {
        lassign $p side net px py
        set ch [expr {2 * $r + ($side eq "down" ? 0 : 1)}]
        set key [list $ch $net]
        if {![dict exists $tracks $key]} { continue }
        set ty [track_y $ch [dict get $tracks $key]]
        rect metal2 [expr {$px - 0.1}] [expr {min($py, $ty) - 0.15}] [expr {$px + 0.1}] [expr {max($py, $ty) + 0.15}]
        via via2 $px $ty
    }
    incr r
}
dict for {key t} $tracks {
    lassign $key ch net
    lassign [dict get $spans $key] a b
    set ty [track_y $ch $t]
    if {$b - $a < 0.5} { set b [expr {$a + 0.5}] }
    # as wide as the via pads, so two close vias leave no notch
    rect metal3 [expr {$a - 0.15}] [expr {$ty - 0.15}] [expr {$b + 0.15}] [expr {$ty + 0.15}]
    if {[dict exists $trunks $net]} {
        set tx [lindex [dict get $trunks $net] 0]
        via via3 $tx $ty
        dict lappend reach $net $ty
    }
}
dict for {net trunk} $trunks {
    lassign $trunk tx
    set ys [lsort -real [dict get $reach $net]]
    set lo [lindex $ys 0]
    set hi [expr {max([lindex $ys end], $lo + 0.6)}]
    rect metal4 [expr {$tx - 0.1}] [expr {$lo - 0.15}] [expr {$tx + 0.1}] [expr {$hi + 0.15}]
    dict set trunks $net [list $tx $lo $hi]
}

# PORTS
# Every port is labelled on its trunk, numbered in the order of the .subckt line. A port
# that no device of the schematic uses gets a lone pad under the cell.
select top cell
lassign [box values] bx1 by1 bx2 by2
set index 0
foreach net $ports {
    incr index
    if {![dict exists $trunks $net]} {
        set px [expr {$bx1 + 2.0 * $index}]
        rect metal4 [expr {$px - 0.5}] [expr {$by1 - 3.0}] [expr {$px + 0.5}] [expr {$by1 - 2.0}]
        dict set trunks $net [list $px [expr {$by1 - 3.0}] [expr {$by1 - 2.5}]]
    }
    lassign [dict get $trunks $net] tx lo hi
    box values [grid $tx] [grid $hi] [grid $tx] [grid $hi]
    label $net c metal4
    port make $index
}

# OUTPUT
select top cell
lassign [box values] x1 y1 x2 y2
writeall force
gds write kh_zone.gds
puts [format "kh_zone: %.1f x %.1f um (%.0f um2), %d trunks, %d rows" \
    [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}] [dict size $trunks] [llength $rows]]
quit -noprompt
