# Comparator core layout

set out_dir build/layout
file mkdir $out_dir
cd $out_dir
drc off
snap internal
load comparator_core -force

proc um {value} { return [format %.3fum $value] }

proc paint_box {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a cut of one via type with the given half size, centred on x y
proc cut {type x y {half 0.1}} {
    paint_box $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vertical and horizontal wires, given by their centre line
proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    paint_box $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}
proc hwire {layer y x1 x2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    paint_box $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# Step from metal1 up to metal4, one via after the other along +x
# Stacked cuts would share a metal plane in Magic, so each cut is moved by 0.6 um.
proc climb {x y} {
    paint_box metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 1.4}] [expr {$y + 0.2}]
    paint_box metal2 [expr {$x + 0.4}] [expr {$y - 0.2}] [expr {$x + 1.4}] [expr {$y + 0.2}]
    paint_box metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.8}] [expr {$y + 0.2}]
    cut via1 [expr {$x + 1.2}] $y
    cut via2 [expr {$x + 0.6}] $y
    cut via3 $x $y
}

# Pin positions of a generated transistor with one finger and a guard ring, about its centre
# Loading a generated cell to read its labels changes the edit cell in batch mode, so the
# positions follow the generator's own spacings instead.
proc pins {w l} {
    set sd [expr {$l / 2.0 + 0.19}]
    return [dict create D [list [expr {-$sd}] 0] S [list $sd 0] \
        G [list 0 [expr {$w / 2.0 + 0.22}]] B [list 0 [expr {-($w / 2.0 + 0.59)}]]]
}

# Stubs of every channel, rails of every row
set stubs {}
set rails {}
set row_top {}

# Place one row of transistors on a common bottom edge y, from x0 to the right
# Each entry is: name model w l drain gate source, and a bulk where it is not the row's. The
# guard ring goes to a Metal1 rail below the row on rail_net, or to the source where rail_net
# is "source", or up a stub of its own beside the drain. Terminals on the ring's net are tied
# to the ring in Metal1.
proc mos_row {row x0 y rail_net devices {gap 2.6}} {
    global stubs rails row_top
    set x $x0
    set top -1e9
    set placed {}
    foreach device $devices {
        lassign $device name model w l drain gate source
        set p [sg13g2::${model}_defaults]
        dict set p w $w
        dict set p l $l
        dict set p guard 1
        box [um $x] [um $y] [um $x] [um $y]
        magic::gencell sg13g2::$model $name {*}$p
        select cell $name
        lassign [box values] llx lly urx ury
        set width [expr {$urx - $llx}]
        set height [expr {$ury - $lly}]
        move to [um $x] [um $y]
        select clear
        set xc [expr {$x + $width / 2.0}]
        set yc [expr {$y + $height / 2.0}]
        lappend placed [list $name $model $xc $yc $width [pins $w $l] $drain $gate $source \
            [lindex $device 7]]
        set x [expr {$x + $width + $gap}]
        set top [expr {max($top, $y + $height)}]
    }
    dict set row_top $row $top

    foreach entry $placed {
        lassign $entry name model xc yc width pin drain gate source bulk
        lassign [dict get $pin G] gx gy
        lassign [dict get $pin D] dx dy
        lassign [dict get $pin S] sx sy
        lassign [dict get $pin B] bx by
        set half [expr {$gy - 0.22}]
        set ring [expr {$sx + 0.59}]
        set out [expr {$ring + 0.45}]

        # net of the guard ring
        if {$bulk eq ""} { set bulk $rail_net }
        if {$bulk eq "source"} { set bulk $source }

        # give the bottom gate contact its minimum Metal2 area
        vwire metal2 [expr {$xc + $gx}] [expr {$yc - $gy}] [expr {$yc - $gy - 0.6}] 0.23

        # Terminals on the ring's net are tied to the ring. Where no rail joins the ring, the
        # first of them keeps its stub as well.
        set joined [expr {$bulk eq $rail_net}]

        # take drain and source out beside the ring and up, or tie them to the ring
        foreach {px py net side} [list $sx $sy $source 1 $dx $dy $drain -1] {
            if {$half < 0.25} {
                # widen the contact metal of a narrow unit to the minimum Metal1 area
                paint_box metal1 [expr {$xc + $px - $side * 0.05}] [expr {$yc + $py - 0.2}] \
                    [expr {$xc + $px + $side * 0.25}] [expr {$yc + $py + 0.2}]
            }
            if {$net eq $bulk} {
                paint_box metal1 [expr {$xc + $px}] [expr {$yc + $py - 0.3}] \
                    [expr {$xc + $side * $ring}] [expr {$yc + $py + 0.3}]
                if {$joined} {
                    hwire metal2 [expr {$yc + $py}] [expr {$xc + $px}] [expr {$xc + $px + $side * 0.6}] 0.29
                    continue
                }
                set joined 1
            }
            set xo [expr {$xc + $side * $out}]
            hwire metal2 [expr {$yc + $py}] [expr {$xc + $px}] [expr {$xo + $side * 0.15}] 0.29
            dict lappend stubs $row [list $net $xo [expr {$yc + $py - 0.145}] 0.23]
        }

        # take a gate on another net straight up, or tie it to the ring top
        if {$gate eq $bulk && $joined} {
            vwire metal1 [expr {$xc + $gx}] [expr {$yc + $gy}] [expr {$yc + $half + 0.67}] 0.23
            vwire metal2 [expr {$xc + $gx}] [expr {$yc + $gy}] [expr {$yc + $gy + 0.6}] 0.23
        } else {
            dict lappend stubs $row [list $gate [expr {$xc + $gx}] [expr {$yc + $gy}] 0.23]
        }

        # join the ring to the rail, or to its own net where no terminal shares it
        if {$bulk eq $rail_net} {
            vwire metal1 [expr {$xc + $bx}] [expr {$yc + $by}] [expr {$y - 0.9}] 0.6
        } elseif {$bulk ni [list $drain $gate $source]} {
            set xb [expr {$xc - $out - 0.8}]
            set yb [expr {$yc + $by + 0.4}]
            paint_box metal1 [expr {$xc - $ring + 0.1}] [expr {$yb - 0.2}] [expr {$xb - 0.2}] [expr {$yb + 0.2}]
            paint_box metal2 [expr {$xb - 0.15}] [expr {$yb - 0.2}] [expr {$xb + 0.15}] [expr {$yb + 0.2}]
            cut via1 $xb $yb
            dict lappend stubs $row [list $bulk $xb [expr {$yb + 0.1}] 0.3]
        }
    }
    if {$rail_net ne "source"} {
        dict set rails $row [list $rail_net [expr {$y - 1.0}] [expr {$x - $gap}]]
    }
}

# Place one row of rhigh resistors standing on y, each entry: name top_net bottom_net
# The top contact goes straight up, the bottom one out beside the ring and up, and the ring
# (substrate) down to the rail.
proc res_row {row x0 y rail_net devices w l {gap 2.0}} {
    global stubs rails row_top
    set x $x0
    set top -1e9
    foreach device $devices {
        lassign $device name top_net bottom_net
        set p [sg13g2::rhigh_defaults]
        dict set p w $w
        dict set p l $l
        dict set p bar 0
        box [um $x] [um $y] [um $x] [um $y]
        magic::gencell sg13g2::rhigh $name {*}$p
        select cell $name
        lassign [box values] llx lly urx ury
        set width [expr {$urx - $llx}]
        set height [expr {$ury - $lly}]
        move to [um $x] [um $y]
        select clear
        set xc [expr {$x + $width / 2.0}]
        set yc [expr {$y + $height / 2.0}]
        set contact [expr {$l / 2.0 + 0.28}]
        dict lappend stubs $row [list $top_net $xc [expr {$yc + $contact}] 0.3]
        set xo [expr {$xc + $width / 2.0 + 0.45}]
        hwire metal2 [expr {$yc - $contact}] $xc [expr {$xo + 0.15}] 0.3
        dict lappend stubs $row [list $bottom_net $xo [expr {$yc - $contact - 0.15}] 0.3]
        vwire metal1 $xc [expr {$yc - $l / 2.0 - 0.99}] [expr {$y - 0.9}] 0.6
        set x [expr {$x + $width + $gap}]
        set top [expr {max($top, $y + $height)}]
    }
    dict set row_top $row $top
    dict set rails $row [list $rail_net [expr {$y - 1.0}] [expr {$x - $gap}]]
}

# Gencell names the instance, so the row list uses the schematic's device names
proc unit {name model w l drain gate source {bulk ""}} {
    return [list $name $model $w $l $drain $gate $source $bulk]
}
proc dummies {prefix count model w l net} {
    set result {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend result [unit ${prefix}$i $model $w $l $net $net $net]
    }
    return $result
}

set NMOS sg13_hv_nmos
set PMOS sg13_hv_pmos

# Rows from the bottom: latch PMOS, latch NMOS, loads, cascodes, switches, pair, tail, holders
# and resistors
set x0 0.0

# Strobed NMOS half of the StrongARM latch, with the SR latch and inverter NMOS
# A unit listed with drain and source exchanged is drawn mirrored, which LVS accepts. Each pair
# in these rows is placed as a mirror image about its middle, so both halves see the same
# neighbours.
set latch_n [concat \
    [list [unit MS0 $NMOS 4 0.45 VSSA STROBE XT]] \
    [dummies DSL 1 $NMOS 7 1 VSSA] \
    [list [unit MS1A $NMOS 7 1 XT OUT1 X1] [unit MS2A $NMOS 7 1 X2 OUT2 XT] \
          [unit MS2B $NMOS 7 1 XT OUT2 X2] [unit MS1B $NMOS 7 1 X1 OUT1 XT]] \
    [dummies DSR 1 $NMOS 7 1 VSSA] \
    [list [unit MV2 $NMOS 1 0.45 SET LP VSSA] [unit MS3 $NMOS 4 0.9 LP LN X1] \
          [unit MS4 $NMOS 4 0.9 X2 LP LN] [unit MV4 $NMOS 1 0.45 VSSA LN RST] \
          [unit MR4 $NMOS 1 0.45 VSSA RST DEC] [unit MR5 $NMOS 1 0.45 DEC DECB VSSA] \
          [unit MR6 $NMOS 1 0.45 DEC AZ VSSA] [unit MR9 $NMOS 1 0.45 DECB SET VSSA] \
          [unit MR10 $NMOS 1 0.45 DECB DEC VSSA]]]

# PMOS half of the latch and its inverters mirrored about the middle, a NOR half at each end
set latch_p [list \
    [unit MR8 $PMOS 2 0.45 DECB DEC NR3] [unit MR7 $PMOS 2 0.45 VDDA SET NR3] \
    [unit MV1 $PMOS 2 0.45 SET LP VDDA] [unit MS9 $PMOS 1 0.45 X1 STROBE VDDA] \
    [unit MS7 $PMOS 1 0.45 LP STROBE VDDA] [unit MS5 $PMOS 4 0.9 LP LN VDDA] \
    [unit MS6 $PMOS 4 0.9 VDDA LP LN] [unit MS8 $PMOS 1 0.45 VDDA STROBE LN] \
    [unit MS10 $PMOS 1 0.45 VDDA STROBE X2] [unit MV3 $PMOS 2 0.45 VDDA LN RST] \
    [unit MR1 $PMOS 2 0.45 NR1 RST VDDA] [unit MR2 $PMOS 2 0.45 NR2 DECB NR1] \
    [unit MR3 $PMOS 2 0.45 DEC AZ NR2]]

# Auto-zero switches with their dummies outside and MSH between, then the common-mode sense and
# its bias, then the holder gate drive
set switch [list \
    [unit MZD1 $NMOS 1 0.45 INP AZB INP] [unit MZ1 $NMOS 2 0.45 OUT1 AZ INP] \
    [unit MSH $NMOS 2 0.45 INP CLAMP INN] \
    [unit MZ2 $NMOS 2 0.45 INN AZ OUT2] [unit MZD2 $NMOS 1 0.45 INN AZB INN] \
    [unit MXA $NMOS 1 0.45 VDDA OUT1 CMTAIL] [unit MXR1 $NMOS 1 0.45 CMOUT CMREF CMTAIL] \
    [unit MXR2 $NMOS 1 0.45 CMTAIL CMREF CMOUT] [unit MXB $NMOS 1 0.45 CMTAIL OUT2 VDDA] \
    [unit MRR $NMOS 0.55 2.6 CMREF CMREF VSSA] [unit MNB $NMOS 4 2 CMBIAS CMBIAS VSSA] \
    [unit MXS1 $NMOS 4 2 CMTAIL CMBIAS VSSA] [unit MXS2 $NMOS 4 2 CMTAIL CMBIAS VSSA] \
    [unit MQX $NMOS 0.68 2.6 CLG CLS VSSA] [unit MQP $NMOS 1 0.45 CLG CLAMPB VSSA] \
    [unit MQP2 $NMOS 1 0.45 CLS CLAMPB VSSA] [unit MGN $NMOS 1 0.45 HG CLAMP CLG]]

# Load units, OUT1 and OUT2 interleaved as ABBA
set side1 {{ML1 2.5 OUT1} {MB1A1 2.5 OUT1} {MB1B1 2.8 OUT2} {MB1A2 2.5 OUT1}
           {MB1B2 2.8 OUT2} {MB1A3 2.5 OUT1} {MB1B3 2.8 OUT2}}
set side2 {{ML2 2.5 OUT2} {MB2A1 2.5 OUT2} {MB2B1 2.8 OUT1} {MB2A2 2.5 OUT2}
           {MB2B2 2.8 OUT1} {MB2A3 2.5 OUT2} {MB2B3 2.8 OUT1}}
set load [dummies DLL 1 $NMOS 0.45 2.5 VSSA]
set order {1 2 2 1 1 2 2 1 1 2 2 1 1 2}
set next1 0
set next2 0
foreach side $order {
    if {$side == 1} {
        lassign [lindex $side1 $next1] name l gate
        lappend load [unit $name $NMOS 0.45 $l OUT1 $gate VSSA]
        incr next1
    } else {
        lassign [lindex $side2 $next2] name l gate
        lappend load [unit $name $NMOS 0.45 $l OUT2 $gate VSSA]
        incr next2
    }
}
lappend load {*}[dummies DLR 1 $NMOS 0.45 2.5 VSSA]

# Cascodes, each in its own well tied to its source
set cascode [list [unit MC1 $PMOS 12 0.45 OUT1 VBC D1] [unit MC2 $PMOS 12 0.45 D2 VBC OUT2 D2]]

# Input pair as ABBA halves in one well on TAIL, a dummy at each end
set pair [concat [dummies DIL 1 $PMOS 20 0.45 TAIL] \
    [list [unit MI1A $PMOS 20 0.45 D1 INP TAIL] [unit MI2A $PMOS 20 0.45 D2 INN TAIL] \
          [unit MI2B $PMOS 20 0.45 D2 INN TAIL] [unit MI1B $PMOS 20 0.45 D1 INP TAIL]] \
    [dummies DIR 1 $PMOS 20 0.45 TAIL]]

# Tail units with a dummy at each end, then the bias mirrors, the common-mode load and the
# holder bias
set tail [dummies DTL 1 $PMOS 8 2 VDDA]
for {set i 1} {$i <= 10} {incr i} { lappend tail [unit MT$i $PMOS 8 2 TAIL TAILGATE VDDA] }
set tail [concat $tail [dummies DTR 1 $PMOS 8 2 VDDA] [list \
    [unit MRB $PMOS 8 2 CMREF IBP VDDA] [unit MBB $PMOS 8 2 CMBIAS IBP VDDA] \
    [unit MF0 $PMOS 5 2 CMOUT CMOUT VDDA] [unit MH $PMOS 1 0.45 TAILGATE AZB CMOUT] \
    [unit MGP $PMOS 1 0.45 HG CLAMP VDDA] [unit MQB2 $PMOS 2 0.5 QB2 IBP VDDA] \
    [unit MQE1 $PMOS 1 0.45 CLS CLAMPB QB1] [unit MQE2 $PMOS 1 0.45 CLG CLAMPB QB2]]]

# Track order in every channel and spine order from the core outwards, in groups
# A VSSA shield is drawn between two groups, and at the open end of a group that holds a
# differential pair, so each pair sees only its partner and a shield. Two shields are drawn
# where the rank doubles them, because one shield still lets the nearer half of a pair couple
# more to the next group. A gap keeps one free slot between the halves of a pair whose
# coupling would load its differential mode.
set rank {
    VSSA VDDA shield
    OUT1 gap OUT2 shield INP gap INN shield A VREFN shield D1 D2 shield
    X1 X2 shield shield LP LN shield shield SET RST shield shield
    STROBE XT DEC DECB NR1 NR2 NR3 shield
    TAIL TAILGATE VBC IBP CMOUT CMREF CMBIAS CMTAIL shield
    HBP CLS QB1 QB2 CLG HG RQ1 RQ2 RQ3 AZ AZB CLAMP CLAMPB
}
set pairs {INP INN OUT1 OUT2 D1 D2 LP LN X1 X2 SET RST}
set groups {}
set group {}
foreach entry $rank {
    if {$entry eq "shield"} {
        lappend groups $group
        set group {}
    } else {
        lappend group $entry
    }
}
lappend groups $group

# Order the given nets by rank, with the shields and gaps they need
proc slots {present} {
    global groups pairs
    foreach net $present {
        if {[lsearch -exact [concat {*}$groups] $net] < 0} { error "layout: net $net has no rank" }
    }
    set result {}
    set paired 0
    set double 0
    set index 0
    foreach group $groups {
        if {[llength $group] == 0} {
            set double [llength $result]
            incr index
            continue
        }
        set members {}
        foreach entry $group {
            if {$entry eq "gap" || $entry in $present} { lappend members $entry }
        }
        # keep a gap only between two present nets
        while {[lindex $members 0] eq "gap"} { set members [lrange $members 1 end] }
        while {[lindex $members end] eq "gap"} { set members [lrange $members 0 end-1] }
        if {[llength $members]} {
            set has_pair [expr {[llength [lmap net $members { if {$net ni $pairs} continue; set net }]] > 0}]
            if {$double} { lappend result shield[expr {$index - 1}] }
            if {[llength $result] || $has_pair} { lappend result shield$index }
            lappend result {*}$members
            set double 0
            set paired $has_pair
        }
        incr index
    }
    if {$paired} { lappend result shield$index }
    if {[lindex $result 0] eq "shield0"} { set result [lrange $result 1 end] }
    return $result
}

# Other half of a pair, or the net itself
proc partner {net} {
    global pairs
    set index [lsearch -exact $pairs $net]
    if {$index < 0} { return $net }
    return [lindex $pairs [expr {$index ^ 1}]]
}

# Nets on either side of the shield at position k of an ordered slot list, up to the next shields
proc beside {order k} {
    set result {}
    foreach step {-1 1} {
        for {set i [expr {$k + $step}]} {$i >= 0 && $i < [llength $order]} {incr i $step} {
            set slot [lindex $order $i]
            if {[string match shield* $slot]} { break }
            if {$slot ne "gap"} { lappend result $slot }
        }
    }
    return $result
}

# Draw the stubs of one row's channel and its tracks, return the channel's far edge
set tracks {}
proc channel {row base {direction 1}} {
    global stubs tracks pairs
    set order [slots [lsort -unique [lmap stub [dict get $stubs $row] {lindex $stub 0}]]]
    set index 0
    set track_y {}
    foreach slot $order {
        dict set track_y $slot [expr {$base + $direction * (0.7 + $index * 1.0)}]
        incr index
    }
    # A stub of either half of a pair runs on to the farther track of the two, so both halves
    # have stubs of one length and each crosses its partner's track.
    set reach {}
    foreach stub [dict get $stubs $row] {
        lassign $stub net x y width layer
        if {$layer eq ""} { set layer metal2 }
        set ty [dict get $track_y $net]
        set end $ty
        set other [partner $net]
        if {[dict exists $track_y $other]} {
            set end [expr {$direction * max($direction * $ty, $direction * [dict get $track_y $other])}]
        }
        vwire $layer $x $y [expr {$end + $direction * 0.2}] $width
        if {$layer eq "metal2"} { cut via2 $x $ty } else { cut via3 $x $ty }
        if {![dict exists $reach $net]} {
            dict set reach $net [list $x $x]
        } else {
            lassign [dict get $reach $net] low high
            dict set reach $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        }
    }

    # Tracks run from the spines on the left, so a stub left of a mirrored pair crosses it and
    # its mirror image on the right may not. Carry each pair's tracks on to the right until every
    # pair farther from the row crosses it with as many stubs of one half as of the other.
    set far {}
    set level {}
    for {set k 0} {$k < [llength $pairs]} {incr k 2} {
        set high -1e9
        foreach net [lrange $pairs $k [expr {$k + 1}]] {
            if {[dict exists $reach $net]} {
                set high [expr {max($high, [lindex [dict get $reach $net] 1])}]
                dict set level $k [lsearch -exact $order $net]
            }
        }
        if {$high > -1e9} { dict set far $k $high }
    }
    set changed 1
    while {$changed} {
        set changed 0
        dict for {k high} $far {
            foreach j [dict keys $far] {
                if {[dict get $level $j] <= [dict get $level $k]} { continue }
                set crossing {}
                set beyond {}
                foreach net [lrange $pairs $j [expr {$j + 1}]] {
                    dict set crossing $net 0
                    dict set beyond $net 1e9
                }
                foreach stub [dict get $stubs $row] {
                    lassign $stub net x
                    if {![dict exists $crossing $net]} { continue }
                    if {$x <= $high} {
                        dict incr crossing $net
                    } else {
                        dict set beyond $net [expr {min([dict get $beyond $net], $x)}]
                    }
                }
                lassign [dict values $crossing] first second
                lassign [dict values $beyond] first_beyond second_beyond
                set next [expr {$first < $second ? $first_beyond : ($second < $first ? $second_beyond : 1e9)}]
                if {$next < 1e9} {
                    set high $next
                    dict set far $k $high
                    set changed 1
                }
            }
        }
    }
    dict for {k high} $far {
        foreach net [lrange $pairs $k [expr {$k + 1}]] {
            if {[dict exists $reach $net]} { dict set reach $net [list [lindex [dict get $reach $net] 0] $high] }
        }
    }

    set position 0
    foreach slot $order {
        set ty [dict get $track_y $slot]
        if {[string match shield* $slot]} {
            # a shield reaches as far as the groups beside it
            set high -1e9
            foreach net [beside $order $position] {
                set high [expr {max($high, [lindex [dict get $reach $net] 1] + 0.25)}]
            }
            lappend tracks [list VSSA $ty {} $high $row $slot [beside $order $position]]
        } elseif {$slot ne "gap"} {
            lassign [dict get $reach $slot] low high
            lappend tracks [list $slot $ty [expr {$low - 0.25}] [expr {$high + 0.25}] $row]
        }
        incr position
    }
    return [expr {$base + $direction * (0.5 + $index * 1.0)}]
}

# Input holder in four fingers, its well switch, then the replica
set hold {}
foreach i {4 3 2 1} { lappend hold [unit MHP$i $PMOS 5 0.45 VSSA HG INP HBP] }
lappend hold [unit MSP $PMOS 8 0.45 INP CLAMPB HBP]
lappend hold [unit MQF $PMOS 5 0.45 VSSA CLG CLS QB1]

# High-resistance poly: the holder well's feed, then the reference chain
set resistors {{RHP VDDA HBP} {RQ1 VDDA RQ1} {RQ2 RQ1 RQ2} {RQ3 RQ2 RQ3} {RQ4 RQ3 QB1}}

# Place the transistor rows, each with its channel above
set y 0.0
foreach {row rail_net} {latch_p VDDA latch_n VSSA load VSSA cascode source switch VSSA pair source
                        tail VDDA hold source resistors VSSA} {
    puts "layout: row $row"
    if {$row eq "resistors"} {
        res_row $row $x0 $y $rail_net $resistors 0.5 23
    } elseif {$row eq "cascode"} {
        # separate wells on D1 and D2
        mos_row $row $x0 $y $rail_net [set $row] 8.0
    } elseif {$row eq "hold"} {
        mos_row $row $x0 $y $rail_net [set $row] 3.0
    } elseif {$row eq "load"} {
        mos_row $row $x0 $y $rail_net [set $row] 0.9
    } elseif {$row in {switch latch_n}} {
        mos_row $row $x0 $y $rail_net [set $row] 1.6
    } else {
        mos_row $row $x0 $y $rail_net [set $row]
    }
    set y [expr {[channel $row [expr {[dict get $row_top $row] + 0.6}]] + 2.6}]
}

# C1 and C2 units, common-centroid in two rows with a ring of dummies, and CQ beside them
# Each unit takes its top and bottom plates down to Metal4 stubs into the channel below its row.
set cap_w 18.2
set cap_nets {C2 {A INP} C1 {VREFN INN} D {VSSA VSSA} Q {CLG VSSA}}
set cap_size {C2 18.2 C1 18.2 D 18.2 Q 11.5}
set cap_rows {
    {D D  D  D  D  D Q}
    {D C1 C2 C2 C1 D}
    {D C2 C1 C1 C2 D}
    {D D  D  D  D  D}
}
set cap_pitch [expr {$cap_w + 1.2 + 2.4}]
set cap_count {C1 0 C2 0 D 0 Q 0}
set cap_row 0
foreach pattern $cap_rows {
    puts "layout: capacitor row $cap_row"
    set row cap$cap_row
    set nets [lsort -unique [concat {*}[lmap kind $pattern {dict get $cap_nets $kind}]]]
    set bottom [expr {$y + [llength $nets] * 1.0 + 6.5}]
    set column 0
    set row_high 0
    foreach kind $pattern {
        set index [dict get $cap_count $kind]
        dict incr cap_count $kind
        set name ${kind}[string index abcdefghijklmnopqrstuvwxyz $index]
        if {$kind eq "D"} { set name CD$index }
        if {$kind eq "Q"} { set name CQ }
        set cap_w [dict get $cap_size $kind]
        set p [sg13g2::cap_cmim_defaults]
        dict set p w $cap_w
        dict set p l $cap_w
        set x [expr {$x0 + $column * $cap_pitch}]
        box [um $x] [um $bottom] [um $x] [um $bottom]
        magic::gencell sg13g2::cap_cmim $name {*}$p
        select cell $name
        move to [um $x] [um $bottom]
        lassign [box values] llx lly urx ury
        select clear
        set row_high [expr {max($row_high, $ury)}]
        set cx [expr {($llx + $urx) / 2.0}]
        lassign [dict get $cap_nets $kind] top_net bottom_net

        # top plate: TopMetal2 strap out of the MIM, down to TopMetal1 and Metal5 islands
        # TopMetal1 must keep 0.6 um from the MIM edge, so it cannot leave the plate itself.
        paint_box metal7 [expr {$cx - 1.0}] [expr {$lly + 3.3}] [expr {$cx + 1.0}] [expr {$lly - 3.5}]
        paint_box metal6 [expr {$cx - 1.0}] [expr {$lly - 0.9}] [expr {$cx + 1.0}] [expr {$lly - 5.4}]
        paint_box metal5 [expr {$cx - 0.6}] [expr {$lly - 3.5}] [expr {$cx + 0.6}] [expr {$lly - 5.4}]
        cut via6 $cx [expr {$lly + 2.3}] 0.95
        cut via6 $cx [expr {$lly - 2.0}] 0.95
        cut via5 $cx [expr {$lly - 4.2}] 0.31
        cut via4 $cx [expr {$lly - 5.1}]
        dict lappend stubs $row [list $top_net $cx [expr {$lly - 5.0}] 0.3 metal4]

        # bottom plate: Via4 in the Metal5 margin below the MIM
        set bx [expr {$cx - 6.0}]
        cut via4 $bx [expr {$lly + 0.3}]
        dict lappend stubs $row [list $bottom_net $bx [expr {$lly + 0.45}] 0.3 metal4]
        incr column
    }
    channel $row [expr {$lly - 5.8}] -1
    set y [expr {$row_high + 1.2}]
    incr cap_row
}

# Metal4 spines on the left for the ports and every net that spans more than one channel
set spine_pitch 1.2
set spine_width 0.4
set ports {VDDA VSSA IBP VBC A VREFN AZ AZB STROBE DEC CLAMP CLAMPB}
set channels {}
foreach track $tracks {
    if {[llength $track] < 6} { dict incr channels [lindex $track 0] }
}
dict for {row rail} $rails { dict incr channels [lindex $rail 0] }
set nets {}
dict for {net count} $channels {
    if {$count > 1 || $net in $ports} { lappend nets $net }
}

# A joins its two capacitor channels by a spine in the gap between the middle columns, which
# keeps its tracks to the span of the C2 units.
set inner_spines [dict create A [expr {$x0 + 3 * $cap_pitch - ($cap_pitch - 18.2) / 2.0}]]
set spine_x $inner_spines
set spine_order [slots [lmap net $nets { if {[dict exists $inner_spines $net]} continue; set net }]]
set span {}
set index 0
foreach net $spine_order {
    if {$net ne "gap"} { dict set spine_x $net [expr {$x0 - 3.0 - $index * $spine_pitch}] }
    incr index
}

# Every shield track starts on the VSSA spine, so VSSA must run innermost.
if {[lindex $spine_order 0] ne "VSSA"} { error "layout: VSSA is not the innermost spine" }
proc extend {net y} {
    global span
    if {![dict exists $span $net]} {
        dict set span $net [list $y $y]
    } else {
        lassign [dict get $span $net] low high
        dict set span $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    }
}

# Run both tracks of a differential pair to the same ends, so that each sees the same
# neighbours over the same length
set far {}
foreach track $tracks {
    lassign $track net ty low high row
    set index [lsearch -exact $pairs $net]
    if {$index < 0} { continue }
    set key $row/[expr {$index / 2}]
    if {![dict exists $far $key] || [dict get $far $key] < $high} { dict set far $key $high }
}
set balanced {}
foreach track $tracks {
    lassign $track net ty low high row
    set index [lsearch -exact $pairs $net]
    if {$index >= 0} { lset track 3 [dict get $far $row/[expr {$index / 2}]] }
    lappend balanced $track
}
set tracks $balanced

# join each track to its spine
foreach track $tracks {
    lassign $track net ty low high row shield neighbours
    if {$shield ne ""} {
        # a shield starts as far out as the tracks beside it
        set sx [dict get $spine_x VSSA]
        set start $sx
        foreach other $neighbours {
            foreach net [list $other [partner $other]] {
                if {[dict exists $spine_x $net]} { set start [expr {min($start, [dict get $spine_x $net])}] }
            }
        }
        hwire metal3 $ty [expr {$start - 0.25}] $high 0.3
        cut via3 $sx $ty
        extend VSSA $ty
        continue
    }
    if {[dict exists $spine_x $net]} {
        set sx [dict get $spine_x $net]
        set start $sx
        if {[dict exists $spine_x [partner $net]]} {
            set start [expr {min($sx, [dict get $spine_x [partner $net]])}]
        }
        hwire metal3 $ty [expr {min($start - 0.25, $low)}] [expr {max($high, $start + 0.25)}] 0.2
        cut via3 $sx $ty
        extend $net $ty
    } else {
        hwire metal3 $ty $low $high 0.2
    }
}

# join each bulk rail to its spine
dict for {row rail} $rails {
    lassign $rail net ry reach
    set sx [dict get $spine_x $net]
    hwire metal1 $ry [expr {$sx - 0.2}] $reach 0.6
    climb $sx $ry
    extend $net $ry
}

# give both spines of a pair the same span
dict for {net range} $span {
    if {[dict exists $span [partner $net]]} {
        lassign $range low high
        lassign [dict get $span [partner $net]] other_low other_high
        dict set span $net [list [expr {min($low, $other_low)}] [expr {max($high, $other_high)}]]
    }
}

# Give each shield spine the span of the spines beside it, and tie it to VSSA by carrying the
# lowest shield track in that span out to it
dict for {net x} $spine_x {
    if {![string match shield* $net]} { continue }
    set low 1e9
    set high -1e9
    foreach other [beside $spine_order [lsearch -exact $spine_order $net]] {
        lassign [dict get $span $other] other_low other_high
        set low [expr {min($low, $other_low)}]
        set high [expr {max($high, $other_high)}]
    }
    set tie {}
    foreach track $tracks {
        set ty [lindex $track 1]
        if {[lindex $track 5] eq ""} { continue }
        set distance [expr {max($low - $ty, $ty - $high, 0)}]
        if {$tie eq "" || $distance < [lindex $tie 0] ||
            ($distance == [lindex $tie 0] && $ty < [lindex $tie 1])} {
            set tie [list $distance $ty]
        }
    }
    set ty [lindex $tie 1]
    hwire metal3 $ty [expr {$x - 0.25}] [dict get $spine_x VSSA] 0.3
    cut via3 $x $ty
    dict set span $net [list [expr {min($low, $ty)}] [expr {max($high, $ty)}]]
}
dict for {net range} $span {
    lassign $range low high
    vwire metal4 [dict get $spine_x $net] [expr {$low - 0.4}] [expr {$high + 0.4}] $spine_width
}

# Label the ports at the top of their spines
set index 1
foreach net $ports {
    set sx [dict get $spine_x $net]
    set high [lindex [dict get $span $net] 1]
    set half [expr {$spine_width / 2.0}]
    paint_box metal4 [expr {$sx - $half}] [expr {$high + 0.4}] [expr {$sx + $half}] [expr {$high + 2.0}]
    box [um [expr {$sx - $half}]] [um [expr {$high + 1.0}]] [um [expr {$sx + $half}]] [um [expr {$high + 2.0}]]
    label $net c metal4
    port make $index
    incr index
}

# Write the GDS
select top cell
lassign [box values] llx lly urx ury
puts [format "layout: comparator_core %.2f x %.2f um" [expr {$urx - $llx}] [expr {$ury - $lly}]]
gds write comparator_core.gds
puts "layout: wrote $out_dir/comparator_core.gds"
quit -noprompt
