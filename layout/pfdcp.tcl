# drawing primitives: coordinates in um, in the cell being edited

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# via stack from metal$lower to metal$upper centred on x y, with 0.1 um of metal around each cut
proc via {lower upper x y} {
    set c 0.1
    set m 0.2
    for {set k $lower} {$k < $upper} {incr k} {
        rect via$k [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
        rect metal$k [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $m}] [expr {$y + $m}]
        rect metal[expr {$k + 1}] [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $m}] [expr {$y + $m}]
    }
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

# the labels of a generated cell, as name -> {x y} in the cell's own um
proc cell_labels {cell} {
    set file $cell.mag
    load $cell
    select top cell
    set bbox [box values]
    select clear
    save $cell
    set f [open $file]
    set labels [dict create bbox $bbox]
    while {[gets $f line] >= 0} {
        if {[lindex $line 0] eq "rlabel"} {
            lassign [lrange $line 2 5] x0 y0 x1 y1
            dict lappend labels [lindex $line end] \
                [list [expr {($x0 + $x1) * 0.0025}] [expr {($y0 + $y1) * 0.0025}]]
        }
    }
    close $f
    return $labels
}

# a kit device from Magic's generator with its lower left corner at x y; returns its bounding box
# and its labels (terminal name -> list of {x y}) in the top cell's um
proc device {gen name x y params} {
    set top [cellname list self]
    box 0 0 0 0
    set p [sg13g2::${gen}_defaults]
    foreach {k v} $params { dict set p $k $v }
    magic::gencell sg13g2::$gen $name {*}$p
    select cell $name
    set def [instance list celldef $name]
    move to ${x}um ${y}um
    lassign [box values] cx0 cy0 cx1 cy1
    select clear
    set labels [cell_labels $def]
    load $top
    lassign [dict get $labels bbox] ox0 oy0
    dict unset labels bbox
    set shift_x [expr {$cx0 - $ox0}]
    set shift_y [expr {$cy0 - $oy0}]
    set out [dict create bbox [list $cx0 $cy0 $cx1 $cy1]]
    dict for {k pts} $labels {
        foreach pt $pts {
            dict lappend out $k [list [expr {[lindex $pt 0] + $shift_x}] [expr {[lindex $pt 1] + $shift_y}]]
        }
    }
    return $out
}

# a MOS from the generator, gate contacts on top joined (botc 0, conn_gates 1), no vias of its
# own; adds to device's result the source and drain strips, strip k at x0 + k * pitch, drains
# on even k, each as {x y_bottom y_top} of its metal1
proc mos {gen name x y w l nf} {
    set d [device $gen $name $x $y [list w $w l $l nf $nf botc 0 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0]]
    set dl [expr {[dict exists $d D0] ? "D0" : "D"}]
    set sl [expr {[dict exists $d S1] ? "S1" : "S"}]
    lassign [lindex [dict get $d $dl] 0] x0 yc
    set pitch [expr {[lindex [lindex [dict get $d $sl] 0] 0] - $x0}]
    set half [expr {$w / 2.0 - 0.07}]
    set drains {}
    set sources {}
    for {set k 0} {$k <= $nf} {incr k} {
        set strip [list [expr {$x0 + $k * $pitch}] [expr {$yc - $half}] [expr {$yc + $half}]]
        if {$k % 2 == 0} { lappend drains $strip } else { lappend sources $strip }
    }
    dict set d drains $drains
    dict set d sources $sources
    dict set d gate_y [lindex [lindex [dict get $d G] 0] 1]
    return $d
}

# pump part of pfdcp

proc cp_pitch {l} { expr {$l + 0.38} }

proc cp_width {item} {
    switch [dict get $item kind] {
        gap { return [dict get $item w] }
        res { return 3.04 }
        mos {
            set edge [expr {[dict get $item type] eq "p" ? 0.92 : 0.30}]
            return [expr {[dict get $item nf] * [cp_pitch [dict get $item l]] + $edge}]
        }
    }
}

proc cp_mos {name type w l nets gate} {
    dict create kind mos name $name type $type w $w l $l nf [expr {[llength $nets] - 1}] \
        nets $nets gate $gate
}

proc cp_res {name r1 r2 l} { dict create kind res name $name type n nets [list $r1 $r2] l $l }

proc cp_gap {w} { dict create kind gap w $w }

# strips for a common-source row: rail, pair net, rail, ..., rail, then the single finger
proc cp_pairs {rail pairs {single ""}} {
    set strips {}
    foreach net $pairs { lappend strips $rail $net }
    lappend strips $rail
    if {$single ne ""} { lappend strips $single }
    return $strips
}

# a cascode group: source net on even strips, drain net on odd strips
proc cp_group {source drain nf} {
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$k % 2 ? $drain : $source}]
    }
    return $strips
}

proc cp_dummy {name type l w} {
    set rail [expr {$type eq "p" ? "vdd" : "vss"}]
    cp_mos $name $type $w $l [list $rail $rail $rail] tie
}

# cap sides (um): vrep to vss, and the replica's miller cap
set cp_vrep_cap 25.8
set cp_miller_cap 17

proc cp_bands {} {
    # up source row: the reference pairs run A B B A through the up pairs, so both centroids
    # sit at the middle. The 81st up finger stands alone at the end.
    set pairs [lrepeat 56 pus]
    foreach p {2 5 9 12 16 19 23 26 30 33 37 40 44 47 51 54} net {pcs m2s m2s pcs pcs m2s m2s pcs pcs m2s m2s pcs pcs m2s m2s pcs} {
        lset pairs $p $net
    }
    set p1 [list [cp_dummy pd1 p 1 2] [cp_mos pup p 2 1 [cp_pairs vdd $pairs pus] pref] [cp_dummy pd2 p 1 2]]

    set p2 [list [cp_dummy pd3 p 0.5 2]]
    set i 0
    foreach {source drain nf} {pus pu 20 pcs pref 8 pus pu 20 m2s nb 16 pus pu 20 pcs pref 8 pus pu 21} {
        lappend p2 [cp_mos pc[incr i] p 2 0.5 [cp_group $source $drain $nf] vcp]
    }
    lappend p2 [cp_dummy pd4 p 0.5 2]

    # steering pairs, each under its own inputs (up upb dn dnb on the top edge); the gap puts
    # them under the middle of the PFD, which sits right of the replica amplifier
    lappend p2 [cp_gap 22.4] \
        [cp_mos pswi p 4 0.13 [cp_group pu vrep 4] up] \
        [cp_mos psw p 4 0.13 [cp_group pu vctrl 4] upb] \
        [cp_gap 2.0] \
        [cp_mos nsw n 4 0.13 [cp_group nd vctrl 3] dn] \
        [cp_mos nswi n 4 0.13 [cp_group nd vrep 3] dnb]

    set pairs [lrepeat 48 nds]
    foreach p {2 8 14 20 27 33 39 45} { lset pairs $p ncs }
    set n1 [list [cp_dummy nd1 n 1 1] [cp_mos ndn n 1 1 [cp_pairs vss $pairs] nb] [cp_dummy nd2 n 1 1]]

    # dac: base and bits interleaved with the reference on one gate line, the vcp copy at the end
    set pairs [concat [lrepeat 6 vcp] {nrs dsum nrs dsum d2 nrs dsum d1 dsum nrs d2 dsum nrs dsum nrs}]
    set n2 [list [cp_dummy nd3 n 1 1] [cp_mos dac n 1 1 [cp_pairs vss $pairs d0] icp_ref] \
        [cp_dummy nd4 n 1 1] [cp_gap 1.0] [cp_dummy nd5 n 0.5 1]]
    set i 0
    foreach {source drain nf} {nds nd 20 ncs nb 8 nds nd 41 ncs nb 8 nds nd 20} {
        lappend n2 [cp_mos nc[incr i] n 1 0.5 [cp_group $source $drain $nf] vcn]
    }
    lappend n2 [cp_dummy nd6 n 0.5 1]

    # bias, ladder and the replica's miller resistor, beside the two caps
    set misc [list \
        [cp_mos pvc p 6 2 {vdd vcp vdd vcn vdd} vcp] \
        [cp_gap 2.0] \
        [cp_mos nvcn n 4 2 {vcn vss} vcn] \
        [cp_mos nrefc n 6 0.5 {icp_ref nrs} vcn] \
        [cp_mos ndc n 4 0.5 {dsum pref dsum} vcn] \
        [cp_mos sw0 n 1 0.13 {dsum d0} cp0] \
        [cp_mos sw1 n 1 0.13 {dsum d1} cp1] \
        [cp_mos sw2 n 1 0.13 {dsum d2} cp2] \
        [cp_mos ntp n 5 0.13 {vctrl tap} loop_open] \
        [cp_mos nlf n 5 0.13 {vss lfoot vss} loop_open] \
        [cp_gap 0.5] \
        [cp_res rlt vdd tap 9.4] \
        [cp_gap 0.5] \
        [cp_res rlb tap lfoot 9.4] \
        [cp_gap 0.5] \
        [cp_res rz o1 oz 8]]

    # replica amplifier, on top beside the PFD: folded cascode input pairs of both kinds, then
    # its output stage
    set pairs [concat {pb pb pb nc tp fa fb} [lrepeat 15 vrep]]
    set replica [list \
        [cp_mos ppc p 4 2 {vdd pc} pc] \
        [cp_mos pbias p 4 1 [cp_pairs vdd $pairs] pb] \
        [cp_mos pi1 p 4 1 {tp gb tp gb tp} vctrl] \
        [cp_mos pi2 p 4 1 {tp ga tp ga tp} vrep] \
        [cp_mos pca p 4 0.5 {fa ma fa} pc] \
        [cp_mos pcb p 4 0.5 {fb o1 fb} pc] \
        [cp_gap 2.0] \
        [cp_mos nca n 4 0.5 {ma ga} nc] \
        [cp_mos ncb n 4 0.5 {gb o1} nc] \
        [cp_mos nm n 2 1 {ga vss gb} ma] \
        [cp_mos ni1 n 4 1 {fb tn fb} vctrl] \
        [cp_mos ni2 n 4 1 {fa tn fa} vrep] \
        [cp_mos nb1 n 4 1 {pb vss pb vss ib_cp} ib_cp] \
        [cp_mos nb2 n 4 1 {pc vss tn} ib_cp] \
        [cp_mos nnc n 1 1 {nc vss} nc] \
        [cp_mos no n 4 1 [cp_pairs vss {vrep vrep vrep vrep}] o1]]

    return [list $misc $n2 $n1 $p1 $p2 $replica]
}

# strip k of an item placed at x
proc cp_strip_x {item x k} {
    set s0 [expr {[dict get $item type] eq "p" ? 0.46 : 0.15}]
    expr {$x + $s0 + $k * [cp_pitch [dict get $item l]]}
}

proc cp_r {v} { expr {round($v * 200) / 200.0} }

# bands from the bottom, each a tie row, a channel of metal2 tracks and a row of devices whose
# strips drop to the tracks, with metal3 columns at the sides joining a net's tracks
proc draw_cp {} {
    set bands [cp_bands]
    set step 0.65
    set left_pins {vss vdd icp_ref ib_cp cp0 cp1 cp2 loop_open}
    set right_pins {vss vdd vctrl}
    set top_pins {up upb dn dnb}
    set right_nets {vss vdd vrep vctrl nd}

    # which nets need a column
    set seen [dict create]
    set b 0
    foreach band $bands {
        foreach item $band {
            if {[dict get $item kind] eq "gap"} continue
            set nets [dict get $item nets]
            if {[dict exists $item gate]} { lappend nets [dict get $item gate] }
            foreach net $nets { dict set seen $net $b 1 }
        }
        incr b
    }
    set left_nets {vss vdd}
    dict for {net where} $seen {
        if {$net in $right_nets || $net in $top_pins || $net eq "tie"} continue
        if {[dict size $where] > 1 || $net in $left_pins} { lappend left_nets $net }
    }
    set column [dict create]
    set i 0
    foreach net $left_nets { dict set column L $net [expr {1.4 + 0.8 * $i}]; incr i }
    set x_start [expr {1.4 + 0.8 * ($i - 1) + 1.4}]

    # x of every item
    set right_end 0
    set places {}
    set ends {}
    foreach band $bands {
        set x $x_start
        set row {}
        foreach item $band {
            lappend row [cp_r $x]
            set x [expr {$x + [cp_width $item] + ([dict get $item kind] eq "mos" ? 0.4 : 0)}]
        }
        lappend places $row
        lappend ends $x
        set right_end [expr {max($right_end, $x)}]
    }
    set n_right [llength $right_nets]
    set width [cp_r [expr {$right_end + 1.0 + 0.8 * ($n_right - 1) + 1.4}]]
    set i 0
    foreach net $right_nets { dict set column R $net [expr {$width - 1.4 - 0.8 * $i}]; incr i }

    # vrep cap in the lower right corner, the miller cap right of the first band's row, each
    # with its top plate riser to the left of it
    set cap_x [cp_r [expr {$width - 1.4 - 0.8 * ($n_right - 1) - 1.0 - $::cp_vrep_cap - 1.2}]]
    set cap_riser [expr {$cap_x - 2.0}]
    set miller_x [cp_r [expr {[lindex $ends 0] + 3.5}]]
    set miller_riser [expr {$miller_x - 2.0}]
    if {$miller_x + $::cp_miller_cap + 0.4 + 1.64 > $cap_riser - 1.0} {
        error "cp: miller cap runs into the vrep cap"
    }

    set y_band 0.3
    set wells {}
    set pins [dict create]
    set risers {}
    set under 0
    set rails {}
    set b 0
    foreach band $bands row $places {
        # connection points on tracks: net -> list of x
        set points [dict create]
        set segments {}
        foreach item $band x $row {
            set kind [dict get $item kind]
            if {$kind eq "gap"} continue
            set type [dict get $item type]
            set tie [expr {$type eq "p" ? "vdd" : "vss"}]
            set x1 [expr {$x + [cp_width $item]}]
            if {[llength $segments] && [lindex $segments end 0] eq $type} {
                lset segments end 2 $x1
            } else {
                lappend segments [list $type $x $x1]
            }
            if {$kind eq "res"} {
                lassign [dict get $item nets] r1 r2
                dict lappend points $r1 [expr {$x + 1.52 + 0.75}]
                dict lappend points $r2 [expr {$x + 1.52}]
                continue
            }
            set k 0
            foreach net [dict get $item nets] {
                if {$net ne $tie} { dict lappend points $net [cp_strip_x $item $x $k] }
                incr k
            }
            set gate [dict get $item gate]
            if {$gate ne "tie" && $gate ni $top_pins} {
                dict lappend points $gate [cp_r [expr {($x + $x1) / 2.0}]]
            }
        }
        if {$b == 0} {
            dict lappend points vrep $cap_riser [expr {$miller_x + 8.0}]
            dict lappend points oz $miller_riser
        }

        # tracks, extended to their columns, packed into slots
        set tracks {}
        dict for {net xs} $points {
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            set side ""
            if {[dict exists $column R $net] && ($net ni {vdd vss} || $x0 > $width / 2)} {
                set side R
                set x1 [expr {[dict get $column R $net] + 0.2}]
            } elseif {[dict exists $column L $net]} {
                set side L
                set x0 [expr {[dict get $column L $net] - 0.2}]
            }
            lappend tracks [list $net $x0 $x1 $side]
        }
        # on top, the tracks to the right-hand columns take the lowest slots, to pass under the PFD
        set order [lsort -real -index 1 $tracks]
        if {$b == [llength $bands] - 1} {
            set order [concat [lsearch -all -inline -exact -index 3 $order R] \
                [lsearch -all -inline -not -exact -index 3 $order R]]
        }
        set slot_end {}
        set slot_of [dict create]
        foreach track $order {
            lassign $track net x0 x1 side
            set s 0
            while {$s < [llength $slot_end] && [lindex $slot_end $s] > $x0 - 0.6} { incr s }
            if {$s == [llength $slot_end]} { lappend slot_end $x1 } else { lset slot_end $s $x1 }
            dict set slot_of $net [list $s $x0 $x1 $side]
        }
        set n_slots [llength $slot_end]
        set base [cp_r [expr {$y_band + 1.3 + $step * ($n_slots - 1) + 0.55}]]
        set track_y [dict create]
        dict for {net t} $slot_of {
            lassign $t s x0 x1 side
            set y [cp_r [expr {$y_band + 1.3 + $step * $s}]]
            dict set track_y $net $y
            rect metal2 [cp_r $x0] [expr {$y - 0.2}] [cp_r $x1] [expr {$y + 0.2}]
            if {$side ne ""} { lappend risers $net [dict get $column $side $net] $y }
            if {$side eq "R"} { set under [expr {max($under, $y + 0.2)}] }
        }

        # tie rows, with the band's rail on metal2
        set yt [expr {$y_band + 0.7}]
        set first 1
        foreach seg $segments {
            lassign $seg type x0 x1
            set rail [expr {$type eq "p" ? "vdd" : "vss"}]
            set m0 $x0
            set m1 $x1
            if {$type eq "p"} {
                set x0 [expr {$x0 + 0.35}]
                set x1 [expr {$x1 - 0.35}]
                rect ntap $x0 $y_band $x1 [expr {$y_band + 0.8}]
                rect ntapc [expr {$x0 + 0.2}] [expr {$y_band + 0.2}] [expr {$x1 - 0.2}] [expr {$y_band + 0.6}]
            } else {
                rect ptap $x0 $y_band $x1 [expr {$y_band + 0.8}]
                rect ptapc [expr {$x0 + 0.2}] [expr {$y_band + 0.2}] [expr {$x1 - 0.2}] [expr {$y_band + 0.6}]
            }
            rect metal1 $m0 [expr {$y_band + 0.1}] $m1 $yt
            if {$first} {
                set m0 [expr {[dict get $column L $rail] - 0.3}]
                lappend risers $rail [dict get $column L $rail] [expr {$y_band + 0.4}]
            }
            if {$seg eq [lindex $segments end]} {
                set m1 [expr {[dict get $column R $rail] + 0.3}]
                lappend risers $rail [dict get $column R $rail] [expr {$y_band + 0.4}]
            }
            rect metal2 $m0 [expr {$y_band + 0.1}] $m1 $yt
            for {set xv [expr {$x0 + 0.5}]} {$xv < $x1 - 0.4} {set xv [expr {$xv + 2.0}]} {
                via 1 2 [cp_r $xv] [expr {$y_band + 0.4}]
            }
            set first 0
        }

        # the row
        set inputs 0
        set top $base
        set p_top $base
        foreach item $band x $row {
            set kind [dict get $item kind]
            if {$kind eq "gap"} continue
            set name [dict get $item name]
            if {$kind eq "res"} {
                # Magic writes rppd without EXTBlock (111/0), so the GDS needs it added after
                set y [expr {$base - 0.25}]
                set d [device rppd cp_$name $x $y [list w 1 l [dict get $item l] bar 0 guard 1]]
                lassign [dict get $d bbox] bx0 by0 bx1 by1
                set cx [expr {$x + 1.52}]
                set y1 [lindex [dict get $d R1] 0 1]
                set y2 [lindex [dict get $d R2] 0 1]
                lassign [dict get $item nets] r1 r2
                set xr [expr {$cx + 0.75}]
                rect metal2 [expr {$cx - 0.45}] [expr {$y1 - 0.3}] [expr {$xr + 0.25}] [expr {$y1 + 0.3}]
                rect metal3 [expr {$xr - 0.2}] [dict get $track_y $r1] [expr {$xr + 0.2}] $y1
                via 2 3 $xr $y1
                via 2 3 $xr [dict get $track_y $r1]
                rect metal2 [expr {$cx - 0.45}] [expr {$y2 - 0.3}] [expr {$cx + 0.45}] [expr {$y2 + 0.3}]
                rect metal3 [expr {$cx - 0.2}] [dict get $track_y $r2] [expr {$cx + 0.2}] $y2
                via 2 3 $cx $y2
                via 2 3 $cx [dict get $track_y $r2]
                # body: the guard ring down to the tie row
                rect metal1 [expr {$cx - 1.1}] [expr {$yt - 0.05}] [expr {$cx - 0.84}] [expr {$by0 + 0.5}]
                set top [expr {max($top, $by1)}]
                continue
            }
            set type [dict get $item type]
            set tie [expr {$type eq "p" ? "vdd" : "vss"}]
            set gen [expr {$type eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
            set y [expr {$base - ($type eq "p" ? 0.38 : 0.25)}]
            set d [mos $gen cp_$name $x $y [dict get $item w] [dict get $item l] [dict get $item nf]]
            set strips {}
            set drains [dict get $d drains]
            set sources [dict get $d sources]
            for {set k 0} {$k <= [dict get $item nf]} {incr k} {
                lappend strips [lindex [expr {$k % 2 ? $sources : $drains}] [expr {$k / 2}]]
            }
            set gy [dict get $d gate_y]
            set k 0
            foreach net [dict get $item nets] strip $strips {
                lassign $strip sx sy0 sy1
                if {abs($sx - [cp_strip_x $item $x $k]) > 0.003 || abs($sy0 - $base) > 0.003} {
                    error "cp: $name strip $k at $sx $sy0, expected [cp_strip_x $item $x $k] $base"
                }
                if {$net eq $tie} {
                    rect metal1 [expr {$sx - 0.13}] [expr {$yt - 0.05}] [expr {$sx + 0.13}] [expr {$sy0 + 0.05}]
                } else {
                    set ty [dict get $track_y $net]
                    rect metal1 [expr {$sx - 0.13}] [expr {$ty - 0.2}] [expr {$sx + 0.13}] [expr {$sy0 + 0.05}]
                    via 1 2 $sx $ty
                }
                incr k
            }
            set gate [dict get $item gate]
            lassign [dict get $d bbox] bx0 by0 bx1 by1
            set xg [cp_r [expr {($bx0 + $bx1) / 2.0}]]
            if {$gate eq "tie"} {
                lassign [lindex $strips 1] sx sy0 sy1
                rect metal1 [expr {$sx - 0.13}] [expr {$sy1 - 0.05}] [expr {$sx + 0.13}] $gy
            } elseif {$gate in $top_pins} {
                via 1 3 $xg [expr {$gy + 0.25}]
                dict set pins $gate [list $xg [expr {$gy + 0.25}]]
                set inputs 1
            } else {
                set ty [dict get $track_y $gate]
                via 1 3 $xg [expr {$gy + 0.25}]
                rect metal3 [expr {$xg - 0.2}] $ty [expr {$xg + 0.2}] [expr {$gy + 0.25}]
                via 2 3 $xg $ty
            }
            set top [expr {max($top, $gy + 0.45, $by1)}]
            if {$type eq "p"} { set p_top [expr {max($p_top, $by1)}] }
        }

        foreach seg $segments {
            lassign $seg type x0 x1
            if {$type eq "p"} { lappend wells [list $b $x0 [expr {$y_band - 0.3}] $x1 $p_top] }
        }
        if {$b == 0} {
            set vrep_y [dict get $track_y vrep]
            set oz_y [dict get $track_y oz]
            set pin_y [expr {$base + 1.0}]
        }
        if {$inputs} { set pin_top [cp_r [expr {$top + 1.6}]] }
        set y_band [cp_r [expr {$top + 0.6}]]
        incr b
    }

    # wells, joined between bands
    foreach well $wells {
        lassign $well b x0 y0 x1 y1
        rect nwell $x0 $y0 $x1 $y1
        foreach upper $wells {
            lassign $upper bu u0 v0 u1 v1
            if {$bu == $b + 1 && $u0 < $x1 && $u1 > $x0} {
                rect nwell [expr {max($x0, $u0)}] $y1 [expr {min($x1, $u1)}] $v0
            }
        }
    }

    # inputs straight up from the switch gates, right of the replica amplifier
    foreach net $top_pins {
        lassign [dict get $pins $net] xg yg
        rect metal3 [expr {$xg - 0.2}] $yg [expr {$xg + 0.2}] $pin_top
        rect metal3 [expr {$xg - 0.4}] [expr {$pin_top - 0.8}] [expr {$xg + 0.4}] $pin_top
        dict set pins $net [list metal3 [expr {$xg - 0.4}] [expr {$pin_top - 0.8}] [expr {$xg + 0.4}] $pin_top]
    }

    # side pins, each on metal2 to its column
    set y $pin_y
    foreach net $left_pins {
        set xc [dict get $column L $net]
        rect metal2 0.2 [expr {$y - 0.2}] [expr {$xc + 0.2}] [expr {$y + 0.2}]
        via 2 3 0.4 $y
        lappend risers $net $xc $y
        rect metal3 0 [expr {$y - 0.4}] 0.8 [expr {$y + 0.4}]
        dict set pins $net [list metal3 0 [expr {$y - 0.4}] 0.8 [expr {$y + 0.4}]]
        set y [expr {$y + 1.3}]
    }
    set y $pin_y
    foreach net $right_pins {
        set xc [dict get $column R $net]
        set xp [expr {$width - 0.4}]
        rect metal2 [expr {$xc - 0.2}] [expr {$y - 0.2}] [expr {$xp + 0.2}] [expr {$y + 0.2}]
        via 2 3 $xp $y
        lappend risers $net $xc $y
        set key [expr {$net eq "vctrl" ? $net : "${net}_r"}]
        rect metal3 [expr {$width - 0.8}] [expr {$y - 0.4}] $width [expr {$y + 0.4}]
        dict set pins $key [list metal3 [expr {$width - 0.8}] [expr {$y - 0.4}] $width [expr {$y + 0.4}]]
        set y [expr {$y + 1.3}]
    }

    # columns
    set spans [dict create]
    foreach {net xc y} $risers {
        via 2 3 $xc $y
        if {[dict exists $spans $xc]} {
            lassign [dict get $spans $xc] n y0 y1
            dict set spans $xc [list $n [expr {min($y0, $y)}] [expr {max($y1, $y)}]]
        } else {
            dict set spans $xc [list $net $y $y]
        }
    }
    dict for {xc span} $spans {
        lassign $span net y0 y1
        rect metal3 [expr {$xc - 0.2}] [expr {$y0 - 0.2}] [expr {$xc + 0.2}] [expr {$y1 + 0.2}]
    }

    # vrep cap: top plate over to a riser onto the vrep track, bottom plate down to the tie row
    device cap_cmim cp_crep $cap_x 0 [list w $::cp_vrep_cap l $::cp_vrep_cap]
    via 2 5 $cap_riser $vrep_y
    rect metal5 [expr {$cap_riser - 0.8}] [expr {$vrep_y - 0.8}] [expr {$cap_riser + 0.8}] [expr {$vrep_y + 0.8}]
    rect metal6 [expr {$cap_riser - 1.0}] [expr {$vrep_y - 1.0}] [expr {$cap_x + 3.0}] [expr {$vrep_y + 1.0}]
    rect via5 [expr {$cap_riser - 0.5}] [expr {$vrep_y - 0.5}] [expr {$cap_riser + 0.5}] [expr {$vrep_y + 0.5}]
    via 2 5 [expr {$cap_x + 3.0}] 0.7
    via 2 5 [expr {$cap_x + 6.0}] 0.7

    # miller cap: top plate over to a riser onto the oz track, bottom plate down to vrep's
    device cap_cmim cp_cc $miller_x 0 [list w $::cp_miller_cap l $::cp_miller_cap]
    via 2 5 $miller_riser $oz_y
    rect metal5 [expr {$miller_riser - 0.8}] [expr {$oz_y - 0.8}] [expr {$miller_riser + 0.8}] [expr {$oz_y + 0.8}]
    rect metal6 [expr {$miller_riser - 1.0}] [expr {$oz_y - 1.0}] [expr {$miller_x + 3.0}] [expr {$oz_y + 1.0}]
    rect via5 [expr {$miller_riser - 0.5}] [expr {$oz_y - 0.5}] [expr {$miller_riser + 0.5}] [expr {$oz_y + 0.5}]
    via 2 5 [expr {$miller_x + 8.0}] $vrep_y

    set out [dict create]
    dict for {net r} $pins {
        dict set out $net [list [lindex $r 0] {*}[lmap v [lrange $r 1 end] {cp_r $v}]]
    }
    # the PFD's room beside the top row: right of the row's end and above its tracks
    return [list $out [cp_r [lindex $ends end]] [cp_r $under]]
}

# pfd part of pfdcp: ref side left, fb side its mirror image, reset and hold gates on the axis.
# each 0.62 um column belongs to one net, so metal3 never crosses and any track order works.

set pfd_pitch 0.62

# ref side columns, index 0 next to the centre; the transmission gate's own gates take the vdd
# and vss columns
set pfd_side_columns {
    rst n1r xr n1r ref yr n2r xr n2r - - -
    yr gr -
    gr - - - - upb - - -
    yr vdd cr vss
    cr - - - - up - - -
}

# ref side devices: name type w_finger nf d g s first_column last_column
set pfd_side_devices {
    {xm1r  p 2 1 n1r rst vdd  0 1}
    {xm2r  p 2 1 xr ref n1r   2 4}
    {xm4r  p 4 6 yr xr vdd    5 11}
    {xm3r  n 3 2 xr rst vss   0 3}
    {xm5r  n 4 2 yr ref n2r   4 6}
    {xm6r  n 4 2 n2r xr vss   7 9}
    {xm7r  p 3 2 gr yr vdd    12 14}
    {xm8r  n 3 1 gr yr vss    12 14}
    {xm11r p 2.25 2 upb gr vdd 15 23}
    {xm12r n 3.75 8 upb gr vss 15 23}
    {xm9r  n 3 1 cr vdd yr    24 27}
    {xm10r p 3 1 cr vss yr    24 27}
    {xm13r p 3 2 up cr vdd    28 36}
    {xm14r n 3.75 8 up cr vss 28 36}
}

# fb side: the same footprint; its outputs have wider pmos and narrower nmos than the ref side's
set pfd_fb_nets {
    ref fb n1r n1f xr xf yr yf n2r n2f gr gf cr cf upb dnb up dn
}
set pfd_fb_sizes {
    xm11r {4 8} xm12r {3 1} xm13r {4 8} xm14r {3.5 1}
}

# reset nor of two pmos stacks with swapped inputs, and the hold gates; ref turns back at the
# column marked +
set pfd_centre_columns {
    yr rst nh - sn1 - - yf rst rp nh - holdb
    + - hold rp - yr - - sn2 - nh rst yf
}

# the resistor row is name rppd l top_net bottom_net top_column bottom_column. Its top end, next
# to the channel, takes rst, whose load the resistor slows.
set pfd_centre_devices {
    {xm15 p 2.5 4 sn1 yr vdd   0 4}
    {xm16 p 2.5 4 rp yf sn1    4 10}
    {xmh2 p 1 1 rp holdb vdd   9 12}
    {xmh3 p 1 1 holdb hold vdd 12 16}
    {xm18 p 2.5 4 rp yr sn2    15 21}
    {xm17 p 2.5 4 sn2 yf vdd   21 25}
    {xm19 n 1 1 rst yr nh      0 3}
    {xrr  rppd 1.6 rst rp 8 9}
    {xmh1 n 4 1 nh holdb vss   10 12}
    {xmh4 n 0.5 1 holdb hold vss 12 16}
    {xm20 n 1 1 rst yf nh      22 25}
}

proc pfd_snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc pfd_x {g} {
    return [pfd_snap [expr {0.31 + $::pfd_pitch * $g}]]
}

# a mos with its gate bar at gate_y and its strips centred on xc; pmos are flipped so the gate
# faces the channel below
proc pfd_mos {type name w nf xc gate_y} {
    set gen [expr {$type eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    set d [mos $gen $name 0 0 $w 0.13 $nf]
    lassign [dict get $d bbox] bx0 by0 bx1 by1
    select cell $name
    set flip [expr {$type eq "p"}]
    if {$flip} {
        upsidedown
    }
    set gy [dict get $d gate_y]
    if {$flip} { set gy [expr {$by0 + $by1 - $gy}] }
    set strips [concat [dict get $d drains] [dict get $d sources]]
    set xs [lsort -real [lmap s $strips {lindex $s 0}]]
    set dx [pfd_snap [expr {$xc - ([lindex $xs 0] + [lindex $xs end]) / 2.0}]]
    set dy [pfd_snap [expr {$gate_y - $gy}]]
    box ${bx0}um ${by0}um ${bx1}um ${by1}um
    move to [pfd_snap [expr {$bx0 + $dx}]]um [pfd_snap [expr {$by0 + $dy}]]um
    select clear
    set out [dict create gate_y [expr {$gy + $dy}] gates {}]
    foreach key {drains sources} {
        set moved {}
        foreach s [dict get $d $key] {
            lassign $s x y0 y1
            if {$flip} {
                lassign [list [expr {$by0 + $by1 - $y1}] [expr {$by0 + $by1 - $y0}]] y0 y1
            }
            lappend moved [list [expr {$x + $dx}] [expr {$y0 + $dy}] [expr {$y1 + $dy}]]
        }
        dict set out $key $moved
    }
    foreach g [dict get $d G] {
        dict lappend out gates [expr {[lindex $g 0] + $dx}]
    }
    return $out
}

proc pfd_rppd {name l x top_y} {
    set d [device rppd $name 0 0 [list w 0.5 l $l bar 0 guard 0]]
    lassign [dict get $d bbox] bx0 by0 bx1 by1
    set dx [pfd_snap [expr {$x - ($bx0 + $bx1) / 2.0}]]
    set dy [pfd_snap [expr {$top_y - $by1}]]
    select cell $name
    box ${bx0}um ${by0}um ${bx1}um ${by1}um
    move to [pfd_snap [expr {$bx0 + $dx}]]um [pfd_snap [expr {$by0 + $dy}]]um
    select clear
    set r1 [lindex [dict get $d R1] 0]
    set r2 [lindex [dict get $d R2] 0]
    if {[lindex $r1 1] < [lindex $r2 1]} { lassign [list $r2 $r1] r1 r2 }
    return [list [expr {[lindex $r1 0] + $dx}] [expr {[lindex $r1 1] + $dy}] \
        [expr {[lindex $r2 0] + $dx}] [expr {[lindex $r2 1] + $dy}]]
}

proc draw_pfd {} {
    set p $::pfd_pitch

    # column plan: two free columns for the left pins, ref side, centre, fb side, two free
    set side [llength $::pfd_side_columns]
    set centre [llength $::pfd_centre_columns]
    set c0 [expr {2 + $side}]
    set f0 [expr {$c0 + $centre}]
    set ncol [expr {$f0 + $side + 2}]
    set width [pfd_snap [expr {$ncol * $p}]]
    set column [lrepeat $ncol -]
    set devices {}
    set fbmap [dict create {*}$::pfd_fb_nets]

    for {set i 0} {$i < $side} {incr i} {
        set net [lindex $::pfd_side_columns $i]
        lset column [expr {$c0 - 1 - $i}] $net
        if {[dict exists $fbmap $net]} { set net [dict get $fbmap $net] }
        lset column [expr {$f0 + $i}] $net
    }
    for {set j 0} {$j < $centre} {incr j} {
        lset column [expr {$c0 + $j}] [lindex $::pfd_centre_columns $j]
    }

    # devices with global column ranges; ref side mirrored
    foreach dev $::pfd_side_devices {
        lassign $dev name type
        lassign [lrange $dev end-1 end] lo hi
        lappend devices [lreplace $dev end-1 end [expr {$c0 - 1 - $hi}] [expr {$c0 - 1 - $lo}]]
        set fdev [lreplace $dev end-1 end [expr {$f0 + $lo}] [expr {$f0 + $hi}]]
        lset fdev 0 [string range $name 0 end-1]f
        if {[dict exists $::pfd_fb_sizes $name]} {
            lassign [dict get $::pfd_fb_sizes $name] w nf
            lset fdev 2 $w
            lset fdev 3 $nf
        }
        for {set k 4} {$k < 7} {incr k} {
            set net [lindex $fdev $k]
            if {[dict exists $fbmap $net]} { lset fdev $k [dict get $fbmap $net] }
        }
        lappend devices $fdev
    }
    foreach dev $::pfd_centre_devices {
        lassign [lrange $dev end-1 end] lo hi
        lappend devices [lreplace $dev end-1 end [expr {$c0 + $lo}] [expr {$c0 + $hi}]]
    }

    # nets that need a track: more than one column, or a pin on the left edge
    set left_pins {ref fb hold}
    set cols_of [dict create]
    for {set g 0} {$g < $ncol} {incr g} {
        set net [lindex $column $g]
        if {$net ni {- + vdd vss}} { dict lappend cols_of $net $g }
    }
    # ref turns back at the free centre column, so its wire is as long as fb's
    set turn [expr {$c0 + [lsearch $::pfd_centre_columns +]}]
    lset column $turn ref
    set segments [dict create]
    dict for {net gs} $cols_of {
        if {$net eq "ref"} {
            dict set segments ref [list $turn]
            dict set segments ref.back [concat $gs $turn]
        } elseif {[llength $gs] > 1 || $net in $left_pins} {
            dict set segments $net $gs
        }
    }

    # tracks: the inputs in a channel of their own above the vdd ties, pins two tracks apart, so
    # they pass no inner net; the rest first fit in the main channel
    set top_of [dict create ref 0 ref.back 1 fb 2 hold 4]
    set track_of [dict create]
    set used [dict create]
    set spans [dict create]
    dict for {seg gs} $segments {
        set xs [lmap g $gs {pfd_x $g}]
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {$seg in $left_pins} { set x0 0.1 }
        dict set spans $seg [list $x0 $x1]
    }
    set order [lsort -real -index 1 [lmap {seg s} $spans {list $seg [lindex $s 0]}]]
    foreach item $order {
        set seg [lindex $item 0]
        if {[dict exists $top_of $seg]} continue
        lassign [dict get $spans $seg] x0 x1
        for {set t 0} {1} {incr t} {
            set free 1
            if {[dict exists $used $t]} {
                foreach s [dict get $used $t] {
                    if {$x0 < [lindex $s 1] + 0.22 && $x1 > [lindex $s 0] - 0.22} { set free 0 }
                }
            }
            if {$free} break
        }
        dict set track_of $seg $t
        dict lappend used $t [list $x0 $x1]
    }
    set ntrack [expr {[tcl::mathfunc::max {*}[dict values $track_of]] + 1}]

    # rows: vss ties, nmos (gates up), channel, pmos (gates down), vdd ties
    set nmos_top 6.0
    set track0 [expr {$nmos_top + 0.95}]
    set pmos_bottom [pfd_snap [expr {$track0 + $p * ($ntrack - 1) + 0.95}]]
    set vss_y0 0.45
    set vss_y1 1.15
    set vdd_y0 [pfd_snap [expr {$pmos_bottom + 4.75}]]
    set vdd_y1 [pfd_snap [expr {$vdd_y0 + 0.7}]]

    # devices
    set points [dict create]
    set extent {p {} n {}}
    foreach dev $devices {
        lassign $dev name type
        if {$type eq "rppd"} {
            lassign $dev name type l top bottom gt gb
            # top contact on the nmos first strap level, so a strap can end on it
            lassign [pfd_rppd $name $l [pfd_x $gt] [expr {$nmos_top - 0.12}]] tx ty bx by
            # the generator's own via1 stays alone: a second cut over it is no 0.19 square
            rect metal2 [expr {$tx - 0.2}] [expr {$ty - 0.2}] [expr {$tx + 0.2}] [expr {$ty + 0.2}]
            via 2 3 $tx $ty
            rect metal2 [expr {min($bx, [pfd_x $gb]) - 0.2}] [expr {$by - 0.2}] \
                [expr {max($bx, [pfd_x $gb]) + 0.2}] [expr {$by + 0.2}]
            via 2 3 [pfd_x $gb] $by
            dict lappend points $gt $ty
            dict lappend points $gb $by
            dict lappend extent n [list $name [expr {$tx - 0.45}] [expr {$tx + 0.45}]]
            continue
        }
        lassign $dev name type w nf dnet gnet snet lo hi
        set xc [expr {([pfd_x $lo] + [pfd_x $hi]) / 2.0}]
        set rail [expr {$type eq "p" ? "vdd" : "vss"}]
        set sign [expr {$type eq "p" ? 1 : -1}]
        set gate_y [expr {$type eq "p" ? $pmos_bottom - 0.22 : $nmos_top + 0.22}]
        set d [pfd_mos $type $name $w $nf $xc $gate_y]
        set gate_y [dict get $d gate_y]

        # the column of each of the device's nets within its cell
        set colx [dict create]
        foreach net [list $dnet $gnet $snet] {
            if {$net eq $rail} continue
            set found ""
            for {set g $lo} {$g <= $hi} {incr g} {
                if {[lindex $column $g] eq $net} { set found $g; break }
            }
            if {$found eq ""} { error "$name: no column for $net in $lo..$hi" }
            dict set colx $net $found
        }

        # source and drain straps: the first net next to the gate, the second 0.64 um further, so
        # that two 0.4 um straps over a run past 1 um keep 0.24 um apart (kit rule Mn.e)
        set level 0
        foreach key {drains sources} net [list $dnet $snet] {
            set strips [dict get $d $key]
            if {$net eq $rail} {
                foreach s $strips {
                    lassign $s x y0 y1
                    if {$type eq "p"} {
                        rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $vdd_y0
                    } else {
                        rect metal1 [expr {$x - 0.13}] $vss_y1 [expr {$x + 0.13}] $y0
                    }
                }
                continue
            }
            lassign [lindex $strips 0] x y0 y1
            set end [expr {$type eq "p" ? $y0 : $y1}]
            set y [pfd_snap [expr {$end + $sign * (0.2 + $level * 0.64)}]]
            incr level
            set g [dict get $colx $net]
            set xs [list [pfd_x $g]]
            foreach s $strips {
                via 1 2 [lindex $s 0] $y
                lappend xs [lindex $s 0]
            }
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            rect metal2 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
            via 2 3 [pfd_x $g] $y
            dict lappend points $g $y
        }

        # gate: bar stretched to the column, pad on the channel side of the bar
        set g [dict get $colx $gnet]
        set xs [concat [dict get $d gates] [pfd_x $g]]
        rect metal1 [tcl::mathfunc::min {*}$xs] [expr {$gate_y - 0.08}] \
            [tcl::mathfunc::max {*}$xs] [expr {$gate_y + 0.08}]
        set y [pfd_snap [expr {$gate_y - $sign * 0.12}]]
        via 1 3 [pfd_x $g] $y
        dict lappend points $g $y

        set xs [lmap s [concat [dict get $d drains] [dict get $d sources]] {lindex $s 0}]
        set dx0 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set dx1 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        dict lappend extent $type [list $name $dx0 $dx1]
    }

    # neighbours in a row need 0.3 um between diffusions (metal follows within 0.05)
    foreach type {p n} {
        set row [lsort -real -index 1 [dict get $extent $type]]
        for {set k 1} {$k < [llength $row]} {incr k} {
            lassign [lindex $row [expr {$k - 1}]] a a0 a1
            lassign [lindex $row $k] b b0 b1
            if {$b0 - $a1 < 0.3} { error "$a and $b too close ([expr {$b0 - $a1}] um)" }
        }
    }

    # channels: 0.2 um lines with pads at the vias, to keep the reset loop's load down
    set track_y [dict create]
    dict for {seg t} $track_of {
        dict set track_y $seg [pfd_snap [expr {$track0 + $p * $t}]]
    }
    dict for {seg t} $top_of {
        dict set track_y $seg [pfd_snap [expr {$vdd_y1 + 0.6 + $p * $t}]]
    }
    dict for {seg y} $track_y {
        lassign [dict get $spans $seg] x0 x1
        rect metal2 $x0 [expr {$y - 0.1}] $x1 [expr {$y + 0.1}]
        foreach g [dict get $segments $seg] {
            via 2 3 [pfd_x $g] $y
            dict lappend points $g $y
        }
    }

    # pins
    set pins [dict create]
    foreach net $left_pins {
        set y [dict get $track_y $net]
        via 2 3 0.3 $y
        rect metal3 0 [expr {$y - 0.3}] 0.6 [expr {$y + 0.3}]
        dict set pins $net [list metal3 0 [pfd_snap [expr {$y - 0.3}]] 0.6 [pfd_snap [expr {$y + 0.3}]]]
    }
    foreach net {up upb dn dnb} {
        set g [lsearch $column $net]
        set x [pfd_x $g]
        rect metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.6
        dict lappend points $g 0.2
        dict set pins $net [list metal3 [pfd_snap [expr {$x - 0.3}]] 0 [pfd_snap [expr {$x + 0.3}]] 0.6]
    }

    # the transmission gates' vdd and vss columns end on their rails
    for {set g 0} {$g < $ncol} {incr g} {
        set net [lindex $column $g]
        if {$net eq "vss"} {
            set y [expr {($vss_y0 + $vss_y1) / 2.0}]
        } elseif {$net eq "vdd"} {
            set y [expr {($vdd_y0 + $vdd_y1) / 2.0}]
        } else {
            continue
        }
        via 1 3 [pfd_x $g] $y
        dict lappend points $g $y
    }

    # metal3 columns
    dict for {g ys} $points {
        set x [pfd_x $g]
        rect metal3 [expr {$x - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {$x + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }

    # rails and tie rows
    rect metal1 0.1 $vss_y0 [expr {$width - 0.1}] $vss_y1
    rect psubdiff 0.8 0.55 [expr {$width - 0.8}] 1.05
    rect psubdiffcont 0.95 0.72 [expr {$width - 0.95}] 0.88
    rect metal1 0.1 $vdd_y0 [expr {$width - 0.1}] $vdd_y1
    rect nwell 0.5 [expr {$pmos_bottom - 0.6}] [expr {$width - 0.5}] [expr {$vdd_y1 + 0.4}]
    rect nsubdiff 0.8 [expr {$vdd_y0 + 0.1}] [expr {$width - 0.8}] [expr {$vdd_y1 - 0.1}]
    rect nsubdiffcont 0.95 [expr {$vdd_y0 + 0.27}] [expr {$width - 0.95}] [expr {$vdd_y1 - 0.27}]
    foreach net {vss vdd} y0 [list $vss_y0 $vdd_y0] y1 [list $vss_y1 $vdd_y1] {
        set y [expr {($y0 + $y1) / 2.0}]
        set rects {}
        foreach x [list 0.3 [expr {$width - 0.3}]] {
            via 1 3 $x $y
            set r [list metal3 [pfd_snap [expr {$x - 0.3}]] [pfd_snap [expr {$y - 0.3}]] \
                [pfd_snap [expr {$x + 0.3}]] [pfd_snap [expr {$y + 0.3}]]]
            rect {*}$r
            lappend rects {*}$r
        }
        dict set pins $net $rects
    }
    return $pins
}

# assembly: the pump at the origin, the PFD above it, centred on the pump's switch inputs
proc rect_of {pins name} { lrange [dict get $pins $name] 1 4 }

proc draw_pfdcp {} {
    load cp -quiet
    lassign [draw_cp] cp_pins clear_x clear_y
    load pfd -quiet
    set pfd_pins [draw_pfd]
    load pfdcp -quiet

    # the PFD 6 um above the switch inputs and centred on them, unless the replica amplifier
    # beside it or its tracks below push it aside
    lassign [rect_of $cp_pins up] u0 - - top
    lassign [rect_of $cp_pins dnb] - - d1 -
    set pfd_width [lindex [dict get $pfd_pins vss] 8]
    set px [cp_r [expr {max(($u0 + $d1 - $pfd_width) / 2.0, $clear_x + 1.5)}]]
    set py [cp_r [expr {max($top + 6.0, $clear_y + 1.0)}]]
    box 0um 0um 0um 0um
    getcell cp
    identify xcp
    box ${px}um ${py}um ${px}um ${py}um
    getcell pfd
    identify xpfd

    # up, upb, dn, dnb: metal3 down from the PFD, a metal4 jog, metal3 down to the switches
    set jog_y [lmap d {1.4 2.4 3.4 4.4} {expr {$py - $d}}]
    foreach net {up upb dn dnb} y $jog_y {
        lassign [rect_of $pfd_pins $net] a0 - a1 -
        lassign [rect_of $cp_pins $net] b0 b1 b2 b3
        set xa [expr {$px + ($a0 + $a1) / 2.0}]
        set xb [expr {($b0 + $b2) / 2.0}]
        rect metal3 [expr {$xa - 0.3}] $y [expr {$xa + 0.3}] $py
        rect metal3 [expr {$xb - 0.3}] $b3 [expr {$xb + 0.3}] $y
        via 3 4 $xa $y
        via 3 4 $xb $y
        rect metal4 [expr {min($xa, $xb) - 0.2}] [expr {$y - 0.2}] [expr {max($xa, $xb) + 0.2}] [expr {$y + 0.2}]
        pin $net metal3 [expr {$xb - 0.3}] [expr {$y - 0.3}] [expr {$xb + 0.3}] [expr {$y + 0.3}]
    }

    # supplies: metal4 columns right of the pump and the PFD joining both parts' right-hand pins
    set cx1 [lindex [rect_of $cp_pins vss_r] 2]
    set cx [expr {max($cx1, $px + $pfd_width)}]
    foreach net {vss vdd} x [list [expr {$cx + 1.38}] [expr {$cx + 2.88}]] {
        lassign [rect_of $cp_pins ${net}_r] - c1 - c3
        set yc [expr {($c1 + $c3) / 2.0}]
        lassign [lrange [dict get $pfd_pins $net] 6 9] p0 p1 p2 p3
        set yp [expr {$py + ($p1 + $p3) / 2.0}]
        rect metal3 [expr {$cx1 - 0.4}] [expr {$yc - 0.3}] [expr {$x + 0.3}] [expr {$yc + 0.3}]
        rect metal3 [expr {$px + $p0}] [expr {$yp - 0.3}] [expr {$x + 0.3}] [expr {$yp + 0.3}]
        via 3 4 $x $yc
        via 3 4 $x $yp
        rect metal4 [expr {$x - 0.3}] $yc [expr {$x + 0.3}] $yp
        pin $net metal4 [expr {$x - 0.3}] [expr {$yc + 1.0}] [expr {$x + 0.3}] [expr {$yc + 2.0}]
    }

    # the other ports on the parts' own pins
    foreach net {icp_ref ib_cp cp0 cp1 cp2 loop_open vctrl} {
        lassign [dict get $cp_pins $net] layer x0 y0 x1 y1
        pin $net $layer $x0 $y0 $x1 $y1
    }
    foreach net {ref fb hold} {
        lassign [dict get $pfd_pins $net] layer x0 y0 x1 y1
        pin $net $layer [expr {$px + $x0}] [expr {$py + $y0}] [expr {$px + $x1}] [expr {$py + $y1}]
    }
}

draw_pfdcp
save pfdcp
gds write pfdcp.gds
quit -noprompt
