# dobgain core layout

# Coordinates are in um. Each block is one Magic cell drawn from the kit's
# device generators; the devices are placed by their origin (the centre of
# their diffusion) and wired by painted rectangles.

tech unlock *
snap internal
set gencells [dict create]

# the generators' finger pitch by gate length; below 0.185 um a multi-finger
# device is drawn at the pitch of 0.185 um
set fingerpitch {0.15 0.48 0.3 0.59 0.35 0.64 0.5 0.79 1 1.29}

# paint one rectangle
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# a via with both its metals; the cut area is inset so that the metals
# enclose it by 0.03 all round and 0.06 along the longer side (via4: 0.12
# all round, for metal5's wider enclosure)
proc via {type x0 y0 x1 y1} {
    set metals {mcon {li metal1} via1 {metal1 metal2} via2 {metal2 metal3}
        via3 {metal3 metal4} via4 {metal4 metal5}}
    foreach metal [dict get $metals $type] {
        rect $metal $x0 $y0 $x1 $y1
    }
    set dx 0.03
    set dy 0.03
    if {$x1 - $x0 > $y1 - $y0} {set dx 0.06} else {set dy 0.06}
    if {$type eq "via4"} {
        set dx 0.12
        set dy 0.12
    }
    rect $type [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 - $dx}] [expr {$y1 - $dy}]
}

# paint, label and export a port; the first rectangle of each port is
# kept for the cells that place this one
proc pin {net layer x0 y0 x1 y1} {
    global pins drawing
    rect $layer $x0 $y0 $x1 $y1
    label $net c $layer
    port make
    if {![info exists pins($drawing,$net)]} {
        set pins($drawing,$net) [list $x0 $y0 $x1 $y1]
    }
}

# a port's rectangle in the coordinates of the cell that placed its block
proc pinof {cell net} {
    global pins placed
    if {![info exists pins($cell,$net)]} {
        error "no port $net drawn in $cell: build it in the same session"
    }
    lassign $pins($cell,$net) x0 y0 x1 y1
    lassign $placed($cell) dx dy
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# place a kit device with its origin at x y. The generator runs once for
# each set of parameters, under a name of its own: given the name of an
# instance that exists, gencell redraws that instance instead.
proc device {name type x y orient args} {
    global gencells
    set key [list $type {*}$args]
    if {![dict exists $gencells $key]} {
        set scratch gen[dict size $gencells]
        box values 0 0 0 0
        magic::gencell sky130::$type $scratch {*}$args
        dict set gencells $key [instance list celldef $scratch]
        select cell $scratch
        delete
    }
    box values ${x}um ${y}um ${x}um ${y}um
    getcell [dict get $gencells $key] $orient child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# substrate or well ring centred on x y, w by h between contact centres,
# with metal1 on the sides named in sides (l r t b)
proc ring {x y w h type {sides {t b}}} {
    if {$type eq "p"} {
        set kind {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set kind {plus_diff_type nsd plus_contact_type nsc sub_type nwell \
                  guard_sub_type nwell guard_sub_surround 0.18}
    }
    # the side vias stop short of the corners, where they would meet
    set metal {full_metal 1}
    foreach side {l r t b} cover {80 80 100 100} {
        dict set metal viag$side [expr {$side in $sides ? $cover : 0}]
    }
    box values ${x}um ${y}um ${x}um ${y}um
    sky130::guard_ring $w $h [dict merge $sky130::ruleset $kind $metal]
}

# a multi-finger device at x y with a via from each source/drain column
# to the metal2 band of its net; the columns alternate between the nets
# even and odd (the generator puts a drain on column 0), and bands maps
# a net to its band's y span about y
proc fingers {name type x y w l nf even odd bands} {
    global fingerpitch
    device $name $type $x $y 0 w $w l $l nf $nf guard 0
    set pitch [dict get $fingerpitch $l]
    for {set j 0} {$j <= $nf} {incr j} {
        set net [expr {$j % 2 ? $odd : $even}]
        if {![dict exists $bands $net]} continue
        lassign [dict get $bands $net] b0 b1
        set xc [expr {$x + ($j - $nf / 2.0) * $pitch}]
        via via1 [expr {$xc - 0.16}] [expr {$y + $b0}] [expr {$xc + 0.16}] [expr {$y + $b1}]
    }
}

# kit cell with its lower left corner at x y
proc stdcell {name cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# contact from a kit cell's li pin at x y up to a metal2 stub
# reaching y1
proc pinstub {x y y1} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via via1 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.1}] [expr {min($y, $y1)}] [expr {$x + 0.1}] [expr {max($y, $y1)}]
}

# gate contacts of a multi-finger device at x y strapped on metal1; with
# l < 0.26 the generator puts them on alternate sides (odd fingers on
# top), so both sides are strapped and joined at xjoin. Returns the y
# span of the two straps.
proc gates {x y w l nf ypad xjoin} {
    global fingerpitch
    set pitch [dict get $fingerpitch $l]
    set x0 [expr {$x - ($nf - 1) / 2.0 * $pitch}]
    set x1 [expr {$x + ($nf - 1) / 2.0 * $pitch}]
    set yt0 [expr {$y + $ypad - 0.115}]
    set yt1 [expr {$y + $ypad + 0.115}]
    set yb0 [expr {$y - $ypad - 0.115}]
    set yb1 [expr {$y - $ypad + 0.115}]
    rect metal1 [expr {min($x0, $xjoin) - 0.145}] $yt0 [expr {max($x1, $xjoin) + 0.145}] $yt1
    rect metal1 [expr {min($x0, $xjoin) - 0.145}] $yb0 [expr {max($x1, $xjoin) + 0.145}] $yb1
    rect metal1 [expr {$xjoin - 0.15}] $yb0 [expr {$xjoin + 0.15}] $yt1
    return [list $yb0 $yb1 $yt0 $yt1]
}

# via stack between two metals, all on one rectangle
proc stack {from to x0 y0 x1 y1} {
    set cuts {metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5}
    set i0 [lsearch $cuts $from]
    set i1 [lsearch $cuts $to]
    for {set i [expr {$i0 + 1}]} {$i < $i1} {incr i 2} {
        via [lindex $cuts $i] $x0 $y0 $x1 $y1
    }
}

# single fingers of several devices in one diffusion strip (l >= 0.26, so
# every finger has a gate contact above and below). cols names the net of
# each source/drain column and gates the gate of each finger; a finger
# whose gate is "tie" is a dummy at an end of the strip, its gate strapped
# to the outer column. lines maps each gate net to its metal1 line, above
# (1) or below (-1), which stubs join; a contact that no stub takes is
# lengthened to the minimum metal1 area. bands maps a net to the y span of
# its metal2 band about y. Returns the x of each finger.
proc strip {name type x y w l cols fgates lines bands} {
    global fingerpitch
    set nf [llength $fgates]
    device $name $type $x $y 0 w $w l $l nf $nf guard 0
    set pitch [dict get $fingerpitch $l]
    set ypad [expr {$w / 2.0 + ([string match *pfet* $type] ? 0.32 : 0.275)}]
    set xs {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend xs [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
    }

    # columns to their bands
    for {set j 0} {$j <= $nf} {incr j} {
        set net [lindex $cols $j]
        if {![dict exists $bands $net]} continue
        lassign [dict get $bands $net] b0 b1
        set xc [expr {$x + ($j - $nf / 2.0) * $pitch}]
        via via1 [expr {$xc - 0.16}] [expr {$y + $b0}] [expr {$xc + 0.16}] [expr {$y + $b1}]
    }

    # gate lines and their stubs
    dict for {net side} $lines {
        set yl [expr {$y + $side * ($ypad + 0.55)}]
        set yp [expr {$y + $side * $ypad}]
        set used {}
        foreach g $fgates xf $xs {
            if {$g ne $net} continue
            lappend used $xf
            rect metal1 [expr {$xf - 0.145}] [expr {min($yp, $yl)}] [expr {$xf + 0.145}] [expr {max($yp, $yl)}]
        }
        rect metal1 [expr {[lindex $used 0] - 0.145}] [expr {$yl - 0.15}] \
            [expr {[lindex $used end] + 0.145}] [expr {$yl + 0.15}]
    }
    foreach g $fgates xf $xs {
        if {$g eq "tie"} continue
        set side [expr {-[dict get $lines $g]}]
        set y0 [expr {$y + $side * ($ypad - 0.115)}]
        set y1 [expr {$y + $side * ($ypad + 0.2)}]
        rect metal1 [expr {$xf - 0.145}] [expr {min($y0, $y1)}] [expr {$xf + 0.145}] [expr {max($y0, $y1)}]
    }

    # dummies at each end: upper contacts strapped to the outer column,
    # lower ones lengthened
    foreach end {0 1} {
        set run {}
        set order [expr {$end ? [lreverse $xs] : $xs}]
        set gorder [expr {$end ? [lreverse $fgates] : $fgates}]
        foreach g $gorder xf $order {
            if {$g ne "tie"} break
            lappend run $xf
        }
        if {![llength $run]} continue
        set xo [expr {$end ? [lindex $run 0] + $pitch / 2.0 : [lindex $run 0] - $pitch / 2.0}]
        set xi [lindex $run end]
        set yp [expr {$y + $ypad}]
        rect metal1 [expr {min($xo - 0.115, $xi - 0.145)}] [expr {$yp - 0.115}] \
            [expr {max($xo + 0.115, $xi + 0.145)}] [expr {$yp + 0.115}]
        rect metal1 [expr {$xo - 0.115}] [expr {$y + $w / 2.0 - 0.3}] [expr {$xo + 0.115}] [expr {$yp + 0.115}]
        foreach xf $run {
            rect metal1 [expr {$xf - 0.145}] [expr {$y - $ypad - 0.2}] [expr {$xf + 0.145}] [expr {$y - $ypad + 0.115}]
        }
    }
    return $xs
}

# two-finger units at l = 0.15 in one diffusion strip, sharing their
# source columns, with the drain on the middle column. The gate contacts
# alternate sides, so each side has two gate lines: a contact goes to the
# near line by a stub and to the far one by a metal2 jumper. units names
# the device of each unit (or dummy, shorted to the source), drain and
# gate map a device to its nets, bands a net to its metal2 band's y span,
# and top and bottom list the near and far nets of each side.
proc pairs {prefix type x y w units drain gate src bands top bottom} {
    set ypad [expr {$w / 2.0 + ([string match *pfet* $type] ? 0.32 : 0.275)}]
    set u 0
    foreach unit $units {
        set xu [expr {$x + 0.96 * $u}]
        device ${prefix}$u $type $xu $y 0 w $w l 0.15 nf 2 guard 0
        if {$unit eq "dummy"} {
            rect metal1 [expr {$xu - 0.115}] [expr {$y + $w / 2.0 - 0.1}] \
                [expr {$xu + 0.595}] [expr {$y + $ypad + 0.115}]
            rect metal1 [expr {$xu - 0.595}] [expr {$y - $ypad - 0.115}] \
                [expr {$xu + 0.115}] [expr {$y - $w / 2.0 + 0.1}]
            set nets [list $src $src $src]
        } else {
            set nets [list $src [dict get $drain $unit] $src]
            foreach side {1 -1} lines [list $top $bottom] {
                lassign $lines near far
                set xp [expr {$xu + 0.24 * $side}]
                set yp [expr {$y + $side * $ypad}]
                if {[dict get $gate $unit] eq $near} {
                    set yl [expr {$y + $side * ($ypad + 0.55)}]
                    rect metal1 [expr {$xp - 0.145}] [expr {min($yp, $yl)}] \
                        [expr {$xp + 0.145}] [expr {max($yp, $yl)}]
                } else {
                    set yv0 [expr {$yp - $side * 0.135}]
                    set yv1 [expr {$yp + $side * 0.245}]
                    set yf [expr {$y + $side * ($ypad + 1.25)}]
                    via via1 [expr {$xp - 0.16}] [expr {min($yv0, $yv1)}] \
                        [expr {$xp + 0.16}] [expr {max($yv0, $yv1)}]
                    rect metal2 [expr {$xp - 0.1}] [expr {min($yv0, $yf)}] \
                        [expr {$xp + 0.1}] [expr {max($yv0, $yf)}]
                    via via1 [expr {$xp - 0.16}] [expr {$yf - 0.19}] \
                        [expr {$xp + 0.16}] [expr {$yf + 0.19}]
                }
            }
        }
        foreach side {-1 0 1} net $nets {
            if {![dict exists $bands $net]} continue
            if {$unit eq "dummy" && $side != -1} continue
            lassign [dict get $bands $net] b0 b1
            set xc [expr {$xu + 0.48 * $side}]
            via via1 [expr {$xc - 0.16}] [expr {$y + $b0}] [expr {$xc + 0.16}] [expr {$y + $b1}]
        }
        incr u
    }

    # gate lines over the whole strip
    set x0 [expr {$x - 0.7}]
    set x1 [expr {$x + 0.96 * ($u - 1) + 0.7}]
    foreach side {1 -1} {
        foreach d {0.55 1.25} {
            set yl [expr {$y + $side * ($ypad + $d)}]
            rect metal1 $x0 [expr {$yl - 0.15}] $x1 [expr {$yl + 0.15}]
        }
    }
}

# Gilbert quad: two rows of nf=2 units in one diffusion strip each,
# ABBAABBA within a row so that each switch pair shares a centroid. Units
# share their outer (source) columns; the middle column is the drain.
# l=0.15 forces alternate gate contacts, so each unit has one on top and
# one below, and each row has gate lines on both sides; the two lines
# between the rows serve both rows.
proc quad {} {
    set pitch 0.96
    set rowgap 7.6
    set drain {M6 outp M7 outn M8 outn M9 outp}
    set gate {M6 lgp M7 lgn M8 lgp M9 lgn}
    set rows {
        a 0 {dummy M6 M7 M7 M6 dummy}
        b 1 {dummy M9 M8 M8 M9 dummy}
    }
    # the ABBA group of each row drawn twice between its dummies
    set groups 2
    set nunits [expr {2 + 4 * $groups}]
    set xright [expr {$pitch * ($nunits - 1)}]
    # gate line on each side of a row, nearest first
    set lines {
        a {top {lgp lgn} bottom {lgn lgp}}
        b {top {lgp lgn} bottom {lgn lgp}}
    }
    # bands of metal2 over each row, from its centre
    set bands {
        a {outp 1.0 2.3 a -0.65 0.65 outn -2.3 -1.0}
        b {outn 1.0 2.3 b -0.65 0.65 outp -2.3 -1.0}
    }
    set xline0 -2.3
    set xline1 [expr {$xright - 0.2}]
    set xvert {lgp -1.3 lgn -2.0}
    set xout [list outp [expr {$xright + 2.0}] outn [expr {$xright + 3.0}]]
    # tail capacitor: a on its top plate, b on its bottom plate, the a via
    # stack's metal3 1.34 um clear of the capacitor (capm.11); b's via2 sits
    # in the bottom plate's margin at the right, clear of the top plate (capm.8)
    set xstack [expr {$xright + 4.2}]
    set wcap 27.4
    set xcap [expr {$xright + 7.7 + $wcap / 2.0}]
    set xtail [dict create a [expr {$xstack + 1.3}] b [expr {$xcap + $wcap / 2.0 + 0.3}]]

    foreach {src row pattern} $rows {
        set units [concat dummy [lrepeat $groups {*}[lrange $pattern 1 end-1]] dummy]
        set y [expr {-$rowgap * $row}]
        set yrow($src) $y

        # units, sharing source columns
        set u 0
        foreach unit $units {
            set x [expr {$pitch * $u}]
            device ${unit}_${src}$u sky130_fd_pr__nfet_01v8 $x $y 0 \
                w 5 l 0.15 nf 2 guard 0
            if {$unit eq "dummy"} {
                # dummy gates to their own source, so the device is shorted
                rect metal1 [expr {$x - 0.115}] [expr {$y + 2.45}] \
                    [expr {$x + 0.595}] [expr {$y + 2.89}]
                rect metal1 [expr {$x - 0.595}] [expr {$y - 2.89}] \
                    [expr {$x + 0.115}] [expr {$y - 2.45}]
                set column($u) [list $src $src $src]
            } else {
                set column($u) [list $src [dict get $drain $unit] $src]
                set unitgate($u) [dict get $gate $unit]
            }
            incr u
        }

        # source and drain bands, one via on each column of the band's net
        foreach {net b0 b1} [dict get $bands $src] {
            set xend [expr {$net eq $src ? [dict get $xtail $src] : \
                [dict get $xout $net] + 0.3}]
            rect metal2 -0.61 [expr {$y + $b0}] $xend [expr {$y + $b1}]
            for {set u 0} {$u < [llength $units]} {incr u} {
                foreach side {-1 0 1} name $column($u) {
                    if {$name ne $net} continue
                    set xc [expr {$pitch * $u + 0.48 * $side}]
                    via via1 [expr {$xc - 0.16}] [expr {$y + $b0 + 0.1}] \
                        [expr {$xc + 0.16}] [expr {$y + $b1 - 0.1}]
                }
            }
        }

        # gate lines, stubs to the near line, jumpers to the far one
        foreach side {top bottom} sign {1 -1} {
            lassign [dict get $lines $src $side] nearnet farnet
            foreach net [list $nearnet $farnet] d0 {3.25 3.95} d1 {3.59 4.29} {
                set ya [expr {$y + $sign * $d0}]
                set yb [expr {$y + $sign * $d1}]
                rect metal1 $xline0 [expr {min($ya, $yb)}] $xline1 [expr {max($ya, $yb)}]
                set yline($net,$src,$side) [list [expr {min($ya, $yb)}] [expr {max($ya, $yb)}]]
            }
            for {set u 1} {$u < [llength $units] - 1} {incr u} {
                set xp [expr {$pitch * $u + 0.24 * $sign}]
                set ypad [expr {$y + $sign * 2.66}]
                if {$unitgate($u) eq $nearnet} {
                    set yl [expr {$y + $sign * 3.59}]
                    rect metal1 [expr {$xp - 0.145}] [expr {min($ypad, $yl)}] \
                        [expr {$xp + 0.145}] [expr {max($ypad, $yl)}]
                } else {
                    set yv0 [expr {$y + $sign * 2.64}]
                    set yv1 [expr {$y + $sign * 3.02}]
                    set yl0 [expr {$y + $sign * 3.93}]
                    set yl1 [expr {$y + $sign * 4.31}]
                    via via1 [expr {$xp - 0.16}] [expr {min($yv0, $yv1)}] \
                        [expr {$xp + 0.16}] [expr {max($yv0, $yv1)}]
                    rect metal2 [expr {$xp - 0.1}] [expr {min($yv0, $yl1)}] \
                        [expr {$xp + 0.1}] [expr {max($yv0, $yl1)}]
                    via via1 [expr {$xp - 0.16}] [expr {min($yl0, $yl1)}] \
                        [expr {$xp + 0.16}] [expr {max($yl0, $yl1)}]
                }
            }
        }
    }

    # gate lines joined at the left, ports above the ring
    set ytop [expr {4.29 + 1.6}]
    set ybot [expr {-$rowgap - 4.29}]
    foreach {net x} $xvert {
        pin $net metal2 [expr {$x - 0.16}] $ybot [expr {$x + 0.16}] $ytop
        foreach key [array names yline $net,*] {
            lassign $yline($key) y0 y1
            via via1 [expr {$x - 0.16}] [expr {$y0 - 0.02}] [expr {$x + 0.16}] [expr {$y1 + 0.02}]
        }
    }

    # drains to metal3 at the right
    foreach {net x} $xout {
        set ys {}
        foreach src {a b} {
            foreach {name b0 b1} [dict get $bands $src] {
                if {$name ne $net} continue
                set y0 [expr {$yrow($src) + $b0}]
                set y1 [expr {$yrow($src) + $b1}]
                via via2 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $y1
                lappend ys $y0 $y1
            }
        }
        pin $net metal3 [expr {$x - 0.3}] [expr {[tcl::mathfunc::min {*}$ys] - 4.0}] \
            [expr {$x + 0.3}] [expr {[tcl::mathfunc::max {*}$ys]}]
    }

    # substrate ring; metal1 above and below
    set ycentre [expr {-$rowgap / 2.0}]
    ring [expr {($xright - 1.4) / 2.0}] $ycentre [expr {$xright + 3.8}] \
        [expr {$rowgap + 2 * 4.29 + 1.2}] p
    set ringbot [expr {$ycentre - ($rowgap + 2 * 4.29 + 1.2) / 2.0}]

    # tail capacitor across a and b: a reaches the top plate on metal4 from a
    # via stack at the left, b the bottom plate through via2 under it
    device Cab sky130_fd_pr__cap_mim_m3_1 $xcap $ycentre 0 w $wcap l $wcap
    set y0 [expr {$yrow(a) - 0.65}]
    set y1 [expr {$yrow(a) + 0.65}]
    via via2 $xstack $y0 [expr {$xstack + 1.3}] $y1
    via via3 $xstack $y0 [expr {$xstack + 1.3}] $y1
    pin a metal4 $xstack $y0 [expr {$xcap - $wcap / 2.0 + 2.0}] $y1
    set xb [dict get $xtail b]
    set y0 [expr {$yrow(b) - 0.65}]
    set y1 [expr {$yrow(b) + 0.65}]
    via via2 [expr {$xb - 0.8}] $y0 $xb $y1
    set xstrip [expr {$xcap + $wcap / 2.0 + 0.67}]
    pin b metal4 [expr {$xstrip - 0.2}] [expr {$ycentre - 5.0}] [expr {$xstrip + 0.2}] \
        [expr {$ycentre + 5.0}]

    # ring to VSS below the switches
    set ys0 [expr {$ringbot - 0.85}]
    set ys1 [expr {$ringbot + 0.15}]
    pin VSS metal1 -2.6 $ys0 [expr {$xright + 1.2}] $ys1
}

# gain ladder: five res_high_po bars of one width side by side with a
# dummy at each end (the first segment in two halves, R3A and R3B, with
# tm between them), the tap switches below them, the decoder from kit
# cells below the switches and the roll-off capacitor at the left. The
# other lengths share no unit and a series split would add a contact head
# (about 58 ohm) at each joint, so each of them is one bar.
proc ladder {} {
    set pitch 7.0
    set bars {dummy 2.0 R3A 2.0 R3B 2.0 R2 1.63 R1 2.86 R0 4.53 dummy 4.53}
    # switch under each gap, drain net, gate net
    set switches {S3 t3 s3 S2 t2 s2 S1 t1 s1 S0 t0 s0}
    set yswitch -10.5
    set yrow -21.0

    # resistor row, centred on y 0
    set k 0
    foreach {name l} $bars {
        set x [expr {$pitch * $k}]
        set rname [expr {$name eq "dummy" ? "dummy$k" : $name}]
        device $rname sky130_fd_pr__res_high_po_5p73 $x 0 0 l $l guard 0
        set xr($name) $x
        set top($k) [expr {$l / 2.0 + 2.02}]
        incr k
    }
    set hw 2.845
    set ring_top 6.2

    # series string: bottom ends join R3A and R3B (tm), R2 and R1; top
    # ends R3B and R2, R1 and R0. The shorter bar's head is extended to
    # the longer one's.
    set ytm [expr {-$top(1)}]
    rect metal1 [expr {$xr(R3A) - $hw}] $ytm [expr {$xr(R3B) + $hw}] [expr {$ytm + 0.8}]
    set yt3 $top(2)
    rect metal1 [expr {$xr(R3B) - $hw}] [expr {$yt3 - 0.6}] [expr {$xr(R2) + $hw}] $yt3
    rect metal1 [expr {$xr(R2) - $hw}] 1.0 [expr {$xr(R2) + $hw}] $yt3
    set yt2 [expr {-$top(4)}]
    rect metal1 [expr {$xr(R2) - $hw}] $yt2 [expr {$xr(R1) + $hw}] [expr {$yt2 + 0.8}]
    rect metal1 [expr {$xr(R2) - $hw}] $yt2 [expr {$xr(R2) + $hw}] -1.0
    set yt1 $top(5)
    rect metal1 [expr {$xr(R1) - $hw}] [expr {$yt1 - 0.6}] [expr {$xr(R0) + $hw}] $yt1
    rect metal1 [expr {$xr(R1) - $hw}] 2.0 [expr {$xr(R1) + $hw}] $yt1

    # dummies shorted end to end and tied to the ring
    foreach k {0 6} {
        set x [expr {$pitch * $k}]
        rect metal1 [expr {$x - $hw}] [expr {-$top($k)}] [expr {$x + $hw}] $ring_top
    }

    # taps down the gaps on metal2 to the switch drains
    set tapy [dict create t3 [expr {$yt3 - 0.3}] t2 [expr {$yt2 + 0.4}] \
        t1 [expr {$yt1 - 0.3}] t0 [expr {-$top(5) + 0.3}]]
    set k 2
    foreach {sname drain gnet} $switches {
        set x [expr {$pitch * ($k + 0.5)}]
        set ytap [dict get $tapy $drain]
        if {$drain eq "t0"} {
            # R0's bottom end reached over its own bar edge
            rect metal1 [expr {$xr(R0) + $hw - 0.6}] [expr {-$top(5)}] [expr {$x + 0.3}] [expr {-$top(5) + 0.6}]
        }
        via via1 [expr {$x - 0.2}] [expr {$ytap - 0.25}] [expr {$x + 0.2}] [expr {$ytap + 0.25}]
        rect metal2 [expr {$x - 0.2}] [expr {$yswitch + 1.0}] [expr {$x + 0.2}] [expr {$ytap + 0.25}]
        set xs($sname) $x
        incr k
    }

    # ssfo from R3A's top end, up over the ring
    via via1 [expr {$xr(R3A) - 1.0}] [expr {$top(1) - 1.0}] [expr {$xr(R3A) + 1.0}] [expr {$top(1) - 0.2}]
    pin ssfo metal2 [expr {$xr(R3A) - 1.0}] [expr {$top(1) - 1.0}] [expr {$xr(R3A) + 1.0}] [expr {$ring_top + 1.5}]

    # roll-off capacitor at the left, turned so that its bottom-plate strip
    # faces away; tm reaches the top plate on metal4 from a via stack whose
    # metal3 keeps 1.34 um from the capacitor (capm.11)
    set wcap 30.0
    set xcap -23.0
    set ycap -5.0
    device CF sky130_fd_pr__cap_mim_m3_1 $xcap $ycap 180 w $wcap l $wcap
    set xstack [expr {$xcap + $wcap / 2.0 + 2.1}]
    set ym [expr {$ytm + 0.4}]
    via via1 [expr {$xr(R3A) + 3.0}] [expr {$ym - 0.3}] [expr {$xr(R3A) + 3.8}] [expr {$ym + 0.3}]
    rect metal2 $xstack [expr {$ym - 0.3}] [expr {$xr(R3A) + 3.8}] [expr {$ym + 0.3}]
    via via2 $xstack [expr {$ym - 0.65}] [expr {$xstack + 1.3}] [expr {$ym + 0.65}]
    via via3 $xstack [expr {$ym - 0.65}] [expr {$xstack + 1.3}] [expr {$ym + 0.65}]
    rect metal4 [expr {$xcap + $wcap / 2.0 - 1.0}] [expr {$ym - 0.65}] [expr {$xstack + 1.3}] [expr {$ym + 0.65}]

    # tap switches: X on the even columns, the tap on the odd ones
    set y $yswitch
    foreach {sname drain gnet} $switches {
        set x $xs($sname)
        fingers $sname sky130_fd_pr__nfet_01v8 $x $y 5 0.15 8 X $drain \
            [dict create X {-2.2 -1.1} $drain {1.1 2.2}]
        rect metal2 [expr {$x - 2.1}] [expr {$y + 1.0}] [expr {$x + 2.1}] [expr {$y + 2.3}]
        set span [gates $x $y 5 0.15 8 2.775 [expr {$x + 2.6}]]
        set ygate($sname) [lindex $span 0]
    }
    set xleft [expr {$xs(S3) - 2.6}]
    set xright [expr {$xs(S0) + 2.6}]
    pin X metal2 [expr {$xleft - 1.5}] [expr {$y - 2.2}] $xright [expr {$y - 1.1}]

    # one substrate ring round the bars and the switches
    set ring_bot [expr {$y - 4.2}]
    ring [expr {3.0 * $pitch}] [expr {($ring_top + $ring_bot) / 2.0}] \
        [expr {6 * $pitch + 7.0}] [expr {$ring_top - $ring_bot}] p

    # decoder row: taps at both ends
    set x [expr {$xs(S3) + 1.0}]
    set cells {T0 tapvpwrvgnd_1 0.46 I1 inv_1 1.38 I0 inv_1 1.38 A3 and2_1 2.3
        A2 and2_1 2.3 A1 and2_1 2.3 A0 and2_1 2.3 T1 tapvpwrvgnd_1 0.46}
    foreach {name cell width} $cells {
        stdcell X$name sky130_fd_sc_hd__$cell $x $yrow
        set xcell($name) $x
        set x [expr {$x + $width}]
    }
    set xend $x
    set ypin [expr {$yrow + 1.19}]

    # decoder nets: inputs and inverted inputs on metal1 lines below the row
    set lines {G1 -0.8 G0 -1.4 g1n -2.0 g0n -2.6}
    set sinks {
        G1 {I1 0.445 A3 0.69 A2 0.69}
        G0 {I0 0.445 A3 1.15 A1 1.15}
        g1n {I1 0.905 A1 0.69 A0 0.69}
        g0n {I0 0.905 A2 1.15 A0 1.15}
    }
    foreach {net dy} $lines {
        set yl [expr {$yrow + $dy}]
        if {$net in {G1 G0}} {
            pin $net metal1 [expr {$xcell(T0) - 3.0}] [expr {$yl - 0.15}] [expr {$xend - 0.5}] [expr {$yl + 0.15}]
        } else {
            rect metal1 [expr {$xcell(T0) - 0.5}] [expr {$yl - 0.15}] [expr {$xend - 0.5}] [expr {$yl + 0.15}]
        }
        foreach {name dx} [dict get $sinks $net] {
            set xp [expr {$xcell($name) + $dx}]
            pinstub $xp $ypin $yl
            via via1 [expr {$xp - 0.16}] [expr {$yl - 0.19}] [expr {$xp + 0.16}] [expr {$yl + 0.19}]
        }
    }

    # decoder outputs on metal1 lines above the row, up to the switch gates
    set outs {A3 S3 0.6 A2 S2 1.2 A1 S1 1.8 A0 S0 2.4}
    foreach {name sname dy} $outs {
        set yl [expr {$yrow + 2.72 + $dy}]
        set xp [expr {$xcell($name) + 2.07}]
        set xg [expr {$xs($sname) - 1.68}]
        rect metal1 [expr {min($xp, $xg) - 0.16}] [expr {$yl - 0.15}] [expr {max($xp, $xg) + 0.16}] [expr {$yl + 0.15}]
        pinstub $xp $ypin $yl
        via via1 [expr {$xp - 0.16}] [expr {$yl - 0.19}] [expr {$xp + 0.16}] [expr {$yl + 0.19}]
        via via1 [expr {$xg - 0.16}] [expr {$yl - 0.19}] [expr {$xg + 0.16}] [expr {$yl + 0.19}]
        rect metal2 [expr {$xg - 0.16}] $yl [expr {$xg + 0.16}] $ygate($sname)
        via via1 [expr {$xg - 0.16}] [expr {$ygate($sname) - 0.15}] [expr {$xg + 0.16}] [expr {$ygate($sname) + 0.23}]
    }

    # rails: VDD on the row's top rail, VSS from the bottom rail to the ring
    set xv [expr {$xs(S3) - 3.0}]
    pin VDD metal1 [expr {$xv - 0.4}] [expr {$yrow + 2.48}] $xcell(I1) [expr {$yrow + 2.96}]
    rect metal1 [expr {$xv - 0.4}] [expr {$yrow - 0.24}] $xcell(I1) [expr {$yrow + 0.24}]
    via via1 [expr {$xv - 0.2}] [expr {$yrow - 0.24}] [expr {$xv + 0.2}] [expr {$yrow + 0.24}]
    rect metal2 [expr {$xv - 0.2}] $yrow [expr {$xv + 0.2}] $ring_bot
    pin VSS metal1 [expr {$xv - 0.4}] [expr {$ring_bot - 0.3}] [expr {$xv + 0.4}] [expr {$ring_bot + 0.1}]
    via via1 [expr {$xv - 0.2}] [expr {$ring_bot - 0.3}] [expr {$xv + 0.2}] [expr {$ring_bot + 0.1}]

    # capacitor's bottom plate to the ring, from its margin at the left
    set xm [expr {$xcap - $wcap / 2.0 - 0.75}]
    via via2 $xm [expr {$ring_bot - 0.3}] [expr {$xm + 1.3}] [expr {$ring_bot + 0.3}]
    rect metal2 $xm [expr {$ring_bot - 0.3}] 0.2 [expr {$ring_bot + 0.3}]
    via via1 -0.6 [expr {$ring_bot - 0.3}] 0.2 [expr {$ring_bot + 0.3}]
}

# super source follower. Top row: the PMOS mirror (5:50:5, the 50 split
# round the two 5-finger devices) and the shunt device M2 in one n-well.
# Middle: the follower M1 in its own p-well over deep n-well, body ring
# on ssfo. Bottom: the NMOS sink (2:80, the 80 split round the diode).
proc ssf {} {
    set pmirror {dummy 1 MP1 25 MP0 5 MP2 5 MP1 25 dummy 1}
    set nmirror {dummy 1 MN1 40 MN0 2 MN1 40 dummy 1}
    set pdrain {MP0 ib MP1 nd MP2 nbias}
    set ndrain {MN0 nbias MN1 ssfo}
    set nfollow 16
    set gap 0.4
    set yp 0.0
    set yf -16.0
    set yn -29.0
    # band spans about each row's centre
    set A {-1.9 -1.2}
    set B {-0.9 -0.2}
    set C {0.2 0.9}

    # PMOS mirror: gates on a strap over the top contacts, ib diode to it
    set x 0.0
    set first {}
    set k 0
    foreach {name n} $pmirror {
        set width [expr {$n * 0.79 + 0.29}]
        set xd [expr {$x + $width / 2.0}]
        set net [expr {$name eq "dummy" ? "VDD" : [dict get $pdrain $name]}]
        fingers P$name[incr k] sky130_fd_pr__pfet_01v8 $xd $yp 4 0.5 $n $net VDD \
            [dict create VDD $A nd $B nbias $C]
        set x0 [expr {$xd - ($n - 1) * 0.395}]
        set x1 [expr {$xd + ($n - 1) * 0.395}]
        if {$name eq "dummy"} {
            rect metal1 [expr {$xd - 0.51}] [expr {$yp + 1.9}] [expr {$xd + 0.51}] [expr {$yp + 2.435}]
        } else {
            if {$first eq ""} {set first $x0}
            set last $x1
        }
        # MP0's drain columns up to the strap; nbias's band spans MP2
        if {$name eq "MP0"} {
            for {set j 0} {$j <= $n} {incr j 2} {
                set xc [expr {$xd + ($j - $n / 2.0) * 0.79}]
                rect metal1 [expr {$xc - 0.115}] [expr {$yp + 1.9}] [expr {$xc + 0.115}] [expr {$yp + 2.3}]
            }
            set xib [expr {$xd - 0.395}]
        }
        if {$name eq "MP2"} {set xnb [expr {$xd + $n / 2.0 * 0.79}]}
        set x [expr {$x + $width + $gap}]
    }
    set pleft -0.54
    set pend $x
    rect metal1 [expr {$first - 0.23}] [expr {$yp + 2.205}] [expr {$last + 0.23}] [expr {$yp + 2.435}]

    # shunt device M2: source VDD, drain ssfo, gate nd joined at its left
    # so that the nd band stays off M2's drain columns
    set half [expr {($nfollow * 0.48 + 0.29) / 2.0}]
    set nshunt 24
    set half2 [expr {($nshunt * 0.64 + 0.29) / 2.0}]
    set xm2 [expr {$pend + 1.6 + $half2}]
    fingers M2 sky130_fd_pr__pfet_01v8_lvt $xm2 $yp 5 0.35 $nshunt ssfo VDD \
        [dict create VDD $A ssfo $C]
    set xj2 [expr {$xm2 - $half2 - 0.6}]
    gates $xm2 $yp 5 0.35 $nshunt 2.82 $xj2
    set pright [expr {$xm2 + $half2 + 0.6}]

    # follower M1: drain nd, source ssfo, gate ifg joined at its left
    set xm1 [expr {($pleft + $pright) / 2.0}]
    fingers M1 sky130_fd_pr__nfet_01v8 $xm1 $yf 5 0.15 $nfollow nd ssfo \
        [dict create nd {1.2 2.3} ssfo {-2.3 -1.2}]
    set xj1 [expr {$xm1 - $half - 0.5}]
    gates $xm1 $yf 5 0.15 $nfollow 2.775 $xj1

    # NMOS mirror: at l 0.15 the gate contacts alternate sides, so the gates
    # are strapped above and below the row and joined in the wider gap
    # after the left dummy
    set x 0.0
    set k 0
    set gaps {1.0 0.4 0.4 1.0 0.4}
    foreach {name n} $nmirror {
        set width [expr {$n * 0.48 + 0.29}]
        set xd [expr {$x + $width / 2.0}]
        set net [expr {$name eq "dummy" ? "VSS" : [dict get $ndrain $name]}]
        fingers N$name[incr k] sky130_fd_pr__nfet_01v8 $xd $yn 4 0.15 $n $net VSS \
            [dict create VSS $A ssfo $B nbias $C]
        if {$name eq "dummy"} {
            rect metal1 [expr {$xd - 0.4}] [expr {$yn + 1.9}] [expr {$xd + 0.4}] [expr {$yn + 2.39}]
            rect metal1 [expr {$xd - 0.4}] [expr {$yn - 2.39}] [expr {$xd + 0.4}] [expr {$yn - 1.9}]
        }
        if {$name eq "MN0"} {
            for {set j 0} {$j <= $n} {incr j 2} {
                set xc [expr {$xd + ($j - $n / 2.0) * 0.48}]
                rect metal1 [expr {$xc - 0.115}] [expr {$yn + 1.9}] [expr {$xc + 0.115}] [expr {$yn + 2.3}]
            }
            set xnb0 [expr {$xd + $n / 2.0 * 0.48}]
        }
        set gap [lindex $gaps [expr {$k - 1}]]
        set x [expr {$x + $width + $gap}]
    }
    set xjoin 1.27
    set xlast [expr {$x - 0.4 - 0.77 - 1.0 - 0.385}]
    foreach side {1 -1} {
        set yc [expr {$yn + $side * 2.275}]
        rect metal1 [expr {$xjoin - 0.15}] [expr {$yc - 0.115}] [expr {$xlast + 0.145}] [expr {$yc + 0.115}]
    }
    rect metal1 [expr {$xjoin - 0.15}] [expr {$yn - 2.39}] [expr {$xjoin + 0.15}] [expr {$yn + 2.39}]
    set nend $x

    # rings: n-well round the top row, p-well and deep n-well round M1,
    # substrate round the bottom row
    set right [expr {max($pright, $nend) + 1.0}]
    set xl -1.6
    rect nwell [expr {$xl - 0.3}] [expr {$yp - 4.1}] [expr {$pright + 1.3}] [expr {$yp + 4.1}]
    ring [expr {($xl + $pright + 1.0) / 2.0}] $yp [expr {$pright + 1.0 - $xl}] 7.6 n {l r t b}
    set pl [expr {$xm1 - $half - 1.3}]
    set pr [expr {$xm1 + $half + 0.8}]
    ring [expr {($pl + $pr) / 2.0}] $yf [expr {$pr - $pl}] 7.6 p {l r t b}
    box values [expr {$pl - 2.2}]um [expr {$yf - 6.0}]um [expr {$pr + 2.2}]um [expr {$yf + 6.0}]um
    sky130::deep_nwell_draw
    set nr [expr {$nend + 0.6}]
    ring [expr {($xl + $nr) / 2.0}] $yn [expr {$nr - $xl}] 7.2 p {l r t b}

    # nd riser on metal3 from the top row's band down onto M1's drain band
    set xnd [expr {$pend + 0.35}]
    set xso [expr {$right + 2.0}]
    rect metal2 $pleft [expr {$yp + [lindex $B 0]}] [expr {$xj2 + 0.18}] [expr {$yp + [lindex $B 1]}]
    via via1 [expr {$xj2 - 0.18}] [expr {$yp + [lindex $B 0]}] [expr {$xj2 + 0.18}] [expr {$yp + [lindex $B 1]}]
    rect metal2 [expr {$xm1 - $half}] [expr {$yf + 1.2}] [expr {max($xm1 + $half, $xnd + 0.3)}] [expr {$yf + 2.3}]
    via via2 [expr {$xnd - 0.3}] [expr {$yp + [lindex $B 0]}] [expr {$xnd + 0.3}] [expr {$yp + [lindex $B 1]}]
    via via2 [expr {$xnd - 0.3}] [expr {$yf + 1.2}] [expr {$xnd + 0.3}] [expr {$yf + 2.3}]
    rect metal3 [expr {$xnd - 0.3}] [expr {$yf + 1.2}] [expr {$xnd + 0.3}] [expr {$yp + [lindex $B 1]}]

    # ssfo riser on metal3 at the right, through all three rows
    rect metal2 [expr {$xm2 - $half2}] [expr {$yp + [lindex $C 0]}] [expr {$xso + 0.3}] [expr {$yp + [lindex $C 1]}]
    rect metal2 [expr {$xm1 - $half}] [expr {$yf - 2.3}] [expr {$xso + 0.3}] [expr {$yf - 1.2}]
    via via1 [expr {$pr - 0.2}] [expr {$yf - 2.3}] [expr {$pr + 0.2}] [expr {$yf - 1.2}]
    rect metal2 $pleft [expr {$yn + [lindex $B 0]}] [expr {$xso + 0.3}] [expr {$yn + [lindex $B 1]}]
    foreach y [list [expr {$yp + [lindex $C 0]}] [expr {$yf - 2.3}] [expr {$yn + [lindex $B 0]}]] {
        via via2 [expr {$xso - 0.3}] $y [expr {$xso + 0.3}] [expr {$y + 0.7}]
    }
    pin ssfo metal3 [expr {$xso - 0.3}] [expr {$yn + [lindex $B 0]}] [expr {$xso + 0.3}] [expr {$yp + [lindex $C 1]}]

    # left-hand riser on metal3: nbias from MP2 to the NMOS diode
    set xnbias [expr {$xl - 1.5}]
    rect metal2 [expr {$xnbias - 0.3}] [expr {$yp + [lindex $C 0]}] [expr {$xnb + 0.16}] [expr {$yp + [lindex $C 1]}]
    rect metal2 [expr {$xnbias - 0.3}] [expr {$yn + [lindex $C 0]}] [expr {$xnb0 + 0.16}] [expr {$yn + [lindex $C 1]}]
    via via2 [expr {$xnbias - 0.3}] [expr {$yp + [lindex $C 0]}] [expr {$xnbias + 0.3}] [expr {$yp + [lindex $C 1]}]
    via via2 [expr {$xnbias - 0.3}] [expr {$yn + [lindex $C 0]}] [expr {$xnbias + 0.3}] [expr {$yn + [lindex $C 1]}]
    rect metal3 [expr {$xnbias - 0.3}] [expr {$yn + [lindex $C 0]}] [expr {$xnbias + 0.3}] [expr {$yp + [lindex $C 1]}]

    # supplies: bands out over the left side of their rings
    pin VDD metal2 [expr {$xl - 3.0}] [expr {$yp + [lindex $A 0]}] [expr {$xm2 + $half2}] [expr {$yp + [lindex $A 1]}]
    via via1 [expr {$xl - 0.2}] [expr {$yp + [lindex $A 0]}] [expr {$xl + 0.2}] [expr {$yp + [lindex $A 1]}]
    pin VSS metal2 [expr {$xl - 3.0}] [expr {$yn + [lindex $A 0]}] $nend [expr {$yn + [lindex $A 1]}]
    via via1 [expr {$xl - 0.2}] [expr {$yn + [lindex $A 0]}] [expr {$xl + 0.2}] [expr {$yn + [lindex $A 1]}]

    # deep n-well ring to VDD through a spine down from the top ring
    set xs [expr {$pl - 2.2 + 0.7}]
    set ytop [expr {$yf + 6.03}]
    via mcon [expr {$xs - 0.3}] [expr {$ytop - 0.2}] [expr {$xs + 0.3}] [expr {$ytop + 0.2}]
    via via1 [expr {$xs - 0.3}] [expr {$ytop - 0.2}] [expr {$xs + 0.3}] [expr {$ytop + 0.2}]
    rect metal2 [expr {$xs - 0.3}] [expr {$ytop - 0.2}] [expr {$xs + 0.3}] [expr {$yp + [lindex $A 1]}]

    # ib from the mirror strap, up over the top ring
    via via1 [expr {$xib - 0.16}] [expr {$yp + 2.13}] [expr {$xib + 0.16}] [expr {$yp + 2.51}]
    pin ib metal2 [expr {$xib - 0.16}] [expr {$yp + 2.13}] [expr {$xib + 0.16}] [expr {$yp + 5.0}]

    # ifg from M1's gate join, out to the left
    via via1 [expr {$xj1 - 0.18}] [expr {$yf - 0.2}] [expr {$xj1 + 0.18}] [expr {$yf + 0.2}]
    pin ifg metal2 [expr {$xl - 3.0}] [expr {$yf - 0.2}] [expr {$xj1 + 0.15}] [expr {$yf + 0.2}]
}

# micromixer input. Top row: the PMOS bias mirror and the start-up
# current source in one n-well. Second row: the branch-b mirror halves in
# one common-centroid strip, with the reference diode and the start-up
# switches at its left. Third row: the cascodes M5 and M4C, each in its own
# p-well over one deep n-well, M5 split round M4C. Bottom row: the
# degeneration resistors in the same order. The gate resistors, the
# coupling capacitors and the start-up inverter stand at the left, the
# start-up capacitor at the top right. X enters at the left; a and b leave
# at the right.
proc mixin {} {
    set y1 12.0
    set y2 0.0
    set y3 -14.0
    set y4 -27.0
    set xright 25.0
    set ybottom -37.0

    # bias mirror: 50 uA in, 80 uA out, 10 uA a finger
    set pmirror {dummy 1 MP1 4 MP0 5 MP1 4 dummy 1}
    set pdrain {MP0 ib MP1 dref}
    set pbands [dict create VDD {-1.85 -1.25} dref {-0.95 -0.35} ib {0.85 1.45}]
    set x -28.0
    set k 0
    set first {}
    foreach {name n} $pmirror {
        set width [expr {$n * 1.29 + 0.29}]
        set xd [expr {$x + $width / 2.0}]
        set net [expr {$name eq "dummy" ? "VDD" : [dict get $pdrain $name]}]
        fingers P$name[incr k] sky130_fd_pr__pfet_01v8 $xd $y1 4 1 $n $net VDD $pbands
        if {$name eq "dummy"} {
            rect metal1 [expr {$xd - 0.76}] [expr {$y1 + 1.9}] [expr {$xd + 0.76}] [expr {$y1 + 2.435}]
        } else {
            if {$first eq ""} {set first [expr {$xd - ($n - 1) * 0.645}]}
            set last [expr {$xd + ($n - 1) * 0.645}]
        }
        if {$name eq "MP0"} {
            set xib [expr {$xd - $n * 0.645}]
            rect metal1 [expr {$xib - 0.115}] [expr {$y1 + 1.9}] [expr {$xib + 0.115}] [expr {$y1 + 2.3}]
        }
        set x [expr {$x + $width + 0.4}]
    }
    set pend $x
    rect metal2 -28.0 [expr {$y1 - 0.95}] $pend [expr {$y1 - 0.35}]
    rect metal2 [expr {$xib - 0.16}] [expr {$y1 + 0.85}] [expr {$xib + 10 * 0.645 + 0.16}] [expr {$y1 + 1.45}]
    rect metal1 [expr {$first - 0.48}] [expr {$y1 + 2.205}] [expr {$last + 0.48}] [expr {$y1 + 2.435}]

    # start-up current source: 0.3 uA into tmr
    set xmt [expr {$pend + 0.6 + 4.3}]
    device XMT sky130_fd_pr__pfet_01v8 $xmt $y1 0 w 0.42 l 8 nf 1 guard 0
    set xtmr [expr {$xmt - 4.145}]
    set xvmt [expr {$xmt + 4.145}]
    via via1 [expr {$xtmr - 0.16}] [expr {$y1 - 0.25}] [expr {$xtmr + 0.16}] [expr {$y1 + 0.25}]
    via via1 [expr {$xvmt - 0.16}] [expr {$y1 - 0.25}] [expr {$xvmt + 0.16}] [expr {$y1 + 0.25}]
    rect metal2 [expr {$xvmt - 0.16}] [expr {$y1 - 1.85}] [expr {$xvmt + 0.16}] [expr {$y1 + 0.3}]
    rect metal2 -28.0 [expr {$y1 - 1.85}] [expr {$xvmt + 0.16}] [expr {$y1 - 1.25}]
    via via1 [expr {$xmt - 0.4}] [expr {$y1 + 0.34}] [expr {$xmt + 0.4}] [expr {$y1 + 0.72}]

    # ib: the mirror strap and XMT's gate, out over the top of the ring
    set xpin [expr {$first + 1.0}]
    via via1 [expr {$xpin - 0.16}] [expr {$y1 + 2.13}] [expr {$xpin + 0.16}] [expr {$y1 + 2.51}]
    rect metal2 [expr {$xpin - 0.16}] [expr {$y1 + 2.13}] [expr {$xpin + 0.16}] [expr {$y1 + 6.6}]
    rect metal2 [expr {$xpin - 0.16}] [expr {$y1 + 6.0}] [expr {$xmt + 0.4}] [expr {$y1 + 6.6}]
    rect metal2 [expr {$xmt - 0.4}] [expr {$y1 + 0.34}] [expr {$xmt + 0.4}] [expr {$y1 + 6.6}]
    pin ib metal2 [expr {$xpin - 0.16}] [expr {$y1 + 6.0}] [expr {$xpin + 0.44}] [expr {$y1 + 6.6}]

    # n-well and its ring round the top row
    set nl -29.4
    set nr [expr {$xvmt + 1.3}]
    rect nwell [expr {$nl - 0.3}] [expr {$y1 - 4.1}] [expr {$nr + 0.3}] [expr {$y1 + 4.1}]
    ring [expr {($nl + $nr) / 2.0}] $y1 [expr {$nr - $nl}] 7.6 n {l r t b}
    via via1 [expr {$nl - 0.2}] [expr {$y1 - 1.85}] [expr {$nl + 0.2}] [expr {$y1 - 1.25}]
    rect metal2 [expr {$nl - 0.2}] [expr {$y1 - 1.85}] -28.0 [expr {$y1 - 1.25}]

    # branch-b mirror: 28 pairs sharing a drain, X and m4d in the order
    # x m m x, each pair one g3x and one g3g finger, the order within a
    # pair mirrored about the centre; two dummies at each end
    set cols {VSS VSS VSS}
    set fg {tie tie}
    for {set i 0} {$i < 28} {incr i} {
        lappend cols [expr {$i % 4 == 0 || $i % 4 == 3 ? "X" : "m4d"}] VSS
        lappend fg {*}[expr {$i < 14 ? {g3x g3g} : {g3g g3x}}]
    }
    lappend cols VSS VSS
    lappend fg tie tie
    set bbands [dict create VSS {-1.85 -1.25} X {-0.95 -0.35} m4d {-0.05 0.55}]
    strip MB sky130_fd_pr__nfet_01v8 0.0 $y2 4 0.3 $cols $fg {g3g 1 g3x -1} $bbands
    set xarr 17.85
    rect metal2 -22.8 [expr {$y2 - 1.85}] $xarr [expr {$y2 - 1.25}]
    rect metal2 [expr {-$xarr}] [expr {$y2 - 0.95}] $xarr [expr {$y2 - 0.35}]
    rect metal2 [expr {-$xarr}] [expr {$y2 - 0.05}] $xarr [expr {$y2 + 0.55}]

    # reference diode, 80 uA
    set xmr -20.2
    fingers XMR sky130_fd_pr__nfet_01v8 $xmr $y2 4 0.3 4 dref VSS \
        [dict create VSS {-1.85 -1.25} dref {0.2 0.7}]
    gates $xmr $y2 4 0.3 4 2.275 -22.9
    set xd0 [expr {$xmr - 1.18}]
    rect metal1 [expr {$xd0 - 0.115}] [expr {$y2 + 1.9}] [expr {$xd0 + 0.115}] [expr {$y2 + 2.3}]

    # start-up switches: g3g | dref and dref | g3x, gates on their lower contacts
    set xsg -27.0
    set xsx -25.0
    device XSG sky130_fd_pr__nfet_01v8_lvt $xsg $y2 0 w 2 l 0.15 nf 1 guard 0
    device XSX sky130_fd_pr__nfet_01v8_lvt $xsx $y2 0 w 2 l 0.15 nf 1 guard 0
    foreach xs [list $xsg $xsx] {
        rect metal1 [expr {$xs - 0.145}] [expr {$y2 + 1.16}] [expr {$xs + 0.145}] [expr {$y2 + 1.46}]
    }
    rect metal1 -28.1 [expr {$y2 - 1.39}] [expr {$xsx + 0.145}] [expr {$y2 - 1.16}]
    via via1 -28.1 [expr {$y2 - 1.465}] -27.78 [expr {$y2 - 1.085}]
    # dref band from XSG and XSX to the diode
    via via1 [expr {$xsg + 0.08}] [expr {$y2 + 0.2}] [expr {$xsg + 0.4}] [expr {$y2 + 0.7}]
    via via1 [expr {$xsx - 0.4}] [expr {$y2 + 0.2}] [expr {$xsx - 0.08}] [expr {$y2 + 0.7}]
    rect metal2 [expr {$xsg + 0.08}] [expr {$y2 + 0.2}] [expr {$xd0 + 2.36 + 0.16}] [expr {$y2 + 0.7}]
    # g3g from XSG up to the upper gate line, g3x from XSX down to the lower
    set xgg [expr {$xsg - 0.24}]
    set xgx [expr {$xsx + 0.24}]
    via via1 [expr {$xgg - 0.16}] [expr {$y2 + 0.2}] [expr {$xgg + 0.16}] [expr {$y2 + 0.7}]
    rect metal2 [expr {$xgg - 0.16}] [expr {$y2 + 0.2}] [expr {$xgg + 0.16}] [expr {$y2 + 3.0}]
    via via1 [expr {$xgx - 0.16}] [expr {$y2 - 0.9}] [expr {$xgx + 0.16}] [expr {$y2 - 0.4}]
    rect metal2 [expr {$xgx - 0.16}] [expr {$y2 - 3.0}] [expr {$xgx + 0.16}] [expr {$y2 - 0.4}]
    set yg [expr {$y2 + 2.825}]
    rect metal1 [expr {$xgg - 0.16}] [expr {$yg - 0.15}] -15.5 [expr {$yg + 0.15}]
    via via1 [expr {$xgg - 0.16}] [expr {$yg - 0.19}] [expr {$xgg + 0.16}] [expr {$yg + 0.19}]
    set yx [expr {$y2 - 2.825}]
    rect metal1 [expr {$xgx - 0.16}] [expr {$yx - 0.15}] -16.0 [expr {$yx + 0.15}]
    via via1 [expr {$xgx - 0.16}] [expr {$yx - 0.19}] [expr {$xgx + 0.16}] [expr {$yx + 0.19}]

    # substrate ring round the second row
    set sl -28.6
    set sr 19.4
    ring [expr {($sl + $sr) / 2.0}] $y2 [expr {$sr - $sl}] 8.0 p {l r t b}
    via via1 [expr {$sr - 0.2}] [expr {$y2 - 1.85}] [expr {$sr + 0.2}] [expr {$y2 - 1.25}]
    rect metal2 $xarr [expr {$y2 - 1.85}] $xright [expr {$y2 - 1.25}]
    pin VSS metal2 [expr {$xright - 0.6}] [expr {$y2 - 1.85}] $xright [expr {$y2 - 1.25}]

    # cascodes: M5 in two halves of 7 round M4C, a dummy at each outer end
    set xh 12.57
    set m5a [list s5 s5]
    set g5a [list tie]
    for {set i 0} {$i < 7} {incr i} {
        lappend m5a [expr {$i % 2 ? "s5" : "a"}]
        lappend g5a g5
    }
    set m4c [list s4c s4c]
    set g4c [list tie]
    for {set i 0} {$i < 14} {incr i} {
        lappend m4c [expr {$i % 2 ? "s4c" : "b"}]
        lappend g4c vcas
    }
    lappend m4c s4c
    lappend g4c tie
    set cbands [dict create s5 {-1.85 -1.25} s4c {-1.85 -1.25} a {0.95 1.55} b {0.95 1.55}]
    strip M5A sky130_fd_pr__nfet_01v8 [expr {-$xh}] $y3 4 0.3 $m5a $g5a {g5 1} $cbands
    strip M4C sky130_fd_pr__nfet_01v8 0.0 $y3 4 0.3 $m4c $g4c {vcas 1} $cbands
    strip M5B sky130_fd_pr__nfet_01v8 $xh $y3 4 0.3 [lreverse $m5a] [lreverse $g5a] {g5 1} $cbands
    set hw5 [expr {8 * 0.59 / 2.0}]
    set hw4 [expr {16 * 0.59 / 2.0}]
    foreach {xc hw net} [list [expr {-$xh}] $hw5 s5 0.0 $hw4 s4c $xh $hw5 s5] {
        set drain [expr {$net eq "s5" ? "a" : "b"}]
        rect metal2 [expr {$xc - $hw - 1.0}] [expr {$y3 - 1.85}] [expr {$xc + $hw}] [expr {$y3 - 1.25}]
        rect metal2 [expr {$xc - $hw}] [expr {$y3 + 0.95}] [expr {$xc + $hw}] [expr {$y3 + 1.55}]
        # body ring on the source
        set rl [expr {$xc - $hw - 1.0}]
        set rr [expr {$xc + $hw + 1.0}]
        ring $xc $y3 [expr {$rr - $rl}] 8.0 p {l r t b}
        via via1 [expr {$rl - 0.2}] [expr {$y3 - 1.85}] [expr {$rl + 0.2}] [expr {$y3 - 1.25}]
        set ringx($net,$xc) [list $rl $rr]
    }

    # the two M5 halves' sources joined on metal4 under their rings
    foreach xc [list [expr {-$xh}] $xh] {
        stack metal2 metal4 [expr {$xc - 0.6}] [expr {$y3 - 1.85}] [expr {$xc + 0.6}] [expr {$y3 - 1.25}]
    }
    rect metal4 [expr {-$xh - 0.6}] [expr {$y3 - 1.85}] [expr {$xh + 0.6}] [expr {$y3 - 1.25}]

    # one deep n-well under the three p-wells, n-well strips between them
    set dl [expr {-$xh - $hw5 - 1.0 - 2.2}]
    set dr [expr {$xh + $hw5 + 1.0 + 2.2}]
    set db [expr {$y3 - 4.0 - 2.2}]
    set dt [expr {$y3 + 4.0 + 2.2}]
    box values ${dl}um ${db}um ${dr}um ${dt}um
    sky130::deep_nwell_draw
    foreach sign {-1 1} {
        set xc [expr {$sign * ($hw4 + 1.0 + ($xh - $hw5 - $hw4 - 2.0) / 2.0)}]
        rect nwell [expr {$xc - 0.6}] [expr {$db + 0.9}] [expr {$xc + 0.6}] [expr {$dt - 0.9}]
    }
    # deep n-well ring to VDD on a metal3 riser at the right
    set xv [expr {$dr - 1.0}]
    via mcon [expr {$xv - 0.3}] [expr {$dt + 0.03 - 0.2}] [expr {$xv + 0.3}] [expr {$dt + 0.03 + 0.2}]
    via via1 [expr {$xv - 0.3}] [expr {$dt + 0.03 - 0.2}] [expr {$xv + 0.3}] [expr {$dt + 0.03 + 0.2}]
    set xvr 21.5
    rect metal2 [expr {$xv - 0.3}] [expr {$dt - 0.17}] [expr {$xvr + 0.3}] [expr {$dt + 0.23}]
    via via2 [expr {$xvr - 0.3}] [expr {$dt - 0.17}] [expr {$xvr + 0.3}] [expr {$dt + 0.23}]
    rect metal2 $nr [expr {$y1 - 1.85}] [expr {$xvr + 0.3}] [expr {$y1 - 1.25}]
    via via1 [expr {$nr - 0.2}] [expr {$y1 - 1.85}] [expr {$nr + 0.2}] [expr {$y1 - 1.25}]
    via via2 [expr {$xvr - 0.3}] [expr {$y1 - 1.85}] [expr {$xvr + 0.3}] [expr {$y1 - 1.25}]
    pin VDD metal3 [expr {$xvr - 0.3}] [expr {$dt - 0.17}] [expr {$xvr + 0.3}] [expr {$y1 - 1.25}]

    # g5: both halves' gate lines joined on metal4, down the left to the pin
    set yg5 [expr {$y3 + 2.275 + 0.55}]
    foreach xc [list [expr {-$xh}] $xh] {
        stack metal1 metal4 [expr {$xc - 0.6}] [expr {$yg5 - 0.15}] [expr {$xc + 0.6}] [expr {$yg5 + 0.45}]
    }
    set xg5 [expr {$dl - 1.5}]
    rect metal4 $xg5 [expr {$yg5 - 0.15}] [expr {$xh + 0.6}] [expr {$yg5 + 0.45}]
    pin g5 metal4 $xg5 $ybottom [expr {$xg5 + 0.8}] [expr {$yg5 + 0.45}]

    # vcas from M4C's gate line down to the pin
    set xvc -3.5
    stack metal1 metal3 [expr {$xvc - 0.3}] [expr {$yg5 - 0.15}] [expr {$xvc + 0.3}] [expr {$yg5 + 0.45}]
    pin vcas metal3 [expr {$xvc - 0.3}] $ybottom [expr {$xvc + 0.3}] [expr {$yg5 + 0.45}]

    # a: both halves' drains on metal4 to the right; b on metal3 down and right
    set ya [expr {$y3 + 1.25}]
    foreach xc [list [expr {-$xh}] $xh] {
        stack metal2 metal4 [expr {$xc - 0.6}] [expr {$ya - 0.3}] [expr {$xc + 0.6}] [expr {$ya + 0.3}]
    }
    pin a metal4 [expr {-$xh - 0.6}] [expr {$ya - 0.3}] $xright [expr {$ya + 0.3}]
    set xbp 1.5
    set yb [expr {$ybottom + 2.0}]
    via via2 [expr {$xbp - 0.3}] [expr {$ya - 0.3}] [expr {$xbp + 0.3}] [expr {$ya + 0.3}]
    rect metal3 [expr {$xbp - 0.3}] $yb [expr {$xbp + 0.3}] [expr {$ya + 0.3}]
    pin b metal3 [expr {$xbp - 0.3}] $yb $xright [expr {$yb + 0.6}]

    # degeneration: s5 over X and s4c over m4d, bars in the order of the wells
    set l5 3.3
    set xrs [list RS5 [expr {-$xh}] $l5 RS4C -3.1 2.8 RS4CB 3.1 2.8 RS5B $xh $l5]
    set hb 2.865
    set rtop [expr {2.8 / 2.0 + 2.02}]
    set rtop5 [expr {$l5 / 2.0 + 2.02}]
    foreach {name xc l} $xrs {
        device $name sky130_fd_pr__res_high_po_5p73 $xc $y4 0 l $l guard 0
    }
    foreach xc [list [expr {-$xh}] $xh] {
        rect metal1 [expr {$xc - 2.5}] [expr {$y4 + $rtop5 - 1.0}] [expr {$xc + 2.5}] [expr {$y3 - 4.0}]
    }
    rect metal1 -5.5 [expr {$y4 + $rtop - 1.0}] 5.5 [expr {$y3 - 4.0}]
    rect metal1 [expr {-3.1 - $hb}] [expr {$y4 - $rtop}] [expr {3.1 + $hb}] [expr {$y4 - $rtop + 1.0}]
    # X down from the mirror's band onto RS5 and RS5B, m4d onto RS4C
    set ylow [expr {$y4 - $rtop + 0.5}]
    set ylow5 [expr {$y4 - $rtop5 + 0.5}]
    foreach xc {-10.5 10.5} {
        via via2 [expr {$xc - 0.3}] [expr {$y2 - 0.95}] [expr {$xc + 0.3}] [expr {$y2 - 0.35}]
        rect metal3 [expr {$xc - 0.3}] [expr {$ylow5 - 0.3}] [expr {$xc + 0.3}] [expr {$y2 - 0.35}]
        stack metal1 metal3 [expr {$xc - 0.3}] [expr {$ylow5 - 0.3}] [expr {$xc + 0.3}] [expr {$ylow5 + 0.3}]
    }
    set xm -1.5
    via via2 [expr {$xm - 0.3}] [expr {$y2 - 0.05}] [expr {$xm + 0.3}] [expr {$y2 + 0.55}]
    rect metal3 [expr {$xm - 0.3}] [expr {$ylow - 0.3}] [expr {$xm + 0.3}] [expr {$y2 + 0.55}]
    stack metal1 metal3 [expr {$xm - 0.3}] [expr {$ylow - 0.3}] [expr {$xm + 0.3}] [expr {$ylow + 0.3}]
    # substrate ring round the bars, metal only at the bottom
    ring 0.0 $y4 [expr {2 * $xh + 8.0}] 10.0 p {l r b}

    # gate resistors: 200 kohm each as eight 25 um segments in series,
    # both ends at the bottom; RGX on bars 0-7, RGG on 8-15
    set xrg -42.0
    set yrg 0.0
    device RG sky130_fd_pr__res_high_po_0p35 $xrg $yrg 0 l 25 nx 16 guard 0
    set rp 0.83
    set rhead 13.5
    for {set i 0} {$i < 16} {incr i} {
        set xb($i) [expr {$xrg + ($i - 7.5) * $rp}]
    }
    foreach start {0 8} {
        for {set i 0} {$i < 7} {incr i} {
            set j [expr {$start + $i}]
            set side [expr {$i % 2 ? -1 : 1}]
            rect metal1 [expr {$xb($j) - 0.125}] [expr {$yrg + $side * $rhead - 0.4}] \
                [expr {$xb([expr {$j + 1}]) + 0.125}] [expr {$yrg + $side * $rhead + 0.4}]
        }
    }
    # dref to both starts on metal2 below the bars
    set yd [expr {$yrg - $rhead - 0.6}]
    foreach j {0 8} {
        via via1 [expr {$xb($j) - 0.16}] [expr {$yd - 0.25}] [expr {$xb($j) + 0.16}] [expr {$yd + 0.25}]
    }
    rect metal2 [expr {$xb(0) - 0.16}] [expr {$yd - 0.25}] -23.6 [expr {$yd + 0.25}]
    set xdr -23.9
    via via2 [expr {$xdr - 0.3}] [expr {$yd - 0.25}] [expr {$xdr + 0.3}] [expr {$yd + 0.25}]
    via via2 [expr {$xdr - 0.3}] [expr {$y2 + 0.2}] [expr {$xdr + 0.3}] [expr {$y2 + 0.7}]
    via via2 [expr {$xdr - 0.3}] [expr {$y1 - 0.95}] [expr {$xdr + 0.3}] [expr {$y1 - 0.35}]
    rect metal3 [expr {$xdr - 0.3}] [expr {$yd - 0.25}] [expr {$xdr + 0.3}] [expr {$y1 - 0.35}]
    # g3x from bar 7, g3g from bar 15
    set yr [expr {$yrg - $rhead + 0.6}]
    via via1 [expr {$xb(7) - 0.16}] [expr {$yr - 0.25}] [expr {$xb(7) + 0.16}] [expr {$yr + 0.25}]
    rect metal2 [expr {$xb(7) - 0.16}] [expr {$yr - 0.25}] [expr {$xb(7) + 0.16}] [expr {$yx + 0.3}]
    rect metal2 [expr {-70.0 - 15.8 - 0.75}] [expr {$yx - 0.3}] [expr {$xgx + 0.16}] [expr {$yx + 0.3}]
    stack metal1 metal3 [expr {$xb(15) - 0.3}] [expr {$yr - 0.25}] [expr {$xb(15) + 0.3}] [expr {$yr + 0.25}]
    set xgm [expr {$xb(15)}]
    rect metal3 [expr {$xgm - 0.3}] -30.3 [expr {$xgm + 0.3}] [expr {$yg + 0.3}]
    rect metal3 [expr {$xgm - 0.3}] [expr {$yg - 0.3}] [expr {$xgg + 0.3}] [expr {$yg + 0.3}]
    via via2 [expr {$xgg - 0.3}] [expr {$yg - 0.3}] [expr {$xgg + 0.3}] [expr {$yg + 0.3}]

    # coupling capacitors, turned so that the bottom-plate margin is at the
    # left: X over g3x, gb over g3g; bottom plates reached on metal2 under them
    set xcap -70.0
    set wc 31.6
    foreach {name yc top bottom ybot} [list XCX 4.0 X g3x $yx XCG -29.6 gb g3g -30.0] {
        device $name sky130_fd_pr__cap_mim_m3_1 $xcap $yc 180 w $wc l $wc wmax $wc lmax $wc
        set xm0 [expr {$xcap - $wc / 2.0 - 0.75}]
        via via2 $xm0 [expr {$ybot - 0.3}] [expr {$xm0 + 1.3}] [expr {$ybot + 0.3}]
        set ytop($name) $yc
    }
    rect metal2 [expr {$xcap - $wc / 2.0 - 0.75}] -30.3 [expr {$xgm + 0.3}] -29.7
    via via2 [expr {$xgm - 0.3}] -30.3 [expr {$xgm + 0.3}] -29.7
    # X: the mirror's band up to metal4, left onto XCX's top plate
    set xx -16.0
    stack metal2 metal4 [expr {$xx - 0.6}] [expr {$y2 - 0.95}] [expr {$xx}] [expr {$y2 - 0.35}]
    pin X metal4 [expr {$xcap}] [expr {$y2 - 0.95}] $xx [expr {$y2 - 0.35}]
    # gb: XCG's top plate, down to the pin
    pin gb metal4 [expr {$xcap + 10.0}] $ybottom [expr {$xcap + 10.8}] [expr {-29.6}]

    # g5 dummy load, turned so that its bottom-plate strip is away from the
    # g5 wire; bottom plate to the bars' ring
    set xcd -27.0
    set ycd -28.0
    device XCD sky130_fd_pr__cap_mim_m3_1 $xcd $ycd 180 w 8 l 8
    rect metal4 [expr {$xcd - 1.0}] [expr {$ycd - 0.4}] [expr {$xg5 + 0.8}] [expr {$ycd + 0.4}]
    set xcm [expr {$xcd - 4.0 - 0.75}]
    via via2 $xcm [expr {$ycd - 0.3}] [expr {$xcm + 1.3}] [expr {$ycd + 0.3}]
    rect metal2 $xcm [expr {$ycd - 0.3}] [expr {-$xh - 4.0 + 0.2}] [expr {$ycd + 0.3}]
    via via1 [expr {-$xh - 4.0 - 0.2}] [expr {$ycd - 0.3}] [expr {-$xh - 4.0 + 0.2}] [expr {$ycd + 0.3}]

    # start-up timer: XCT on tmr, inverter tmr -> settle
    set xct 16.0
    set yct 23.0
    device XCT sky130_fd_pr__cap_mim_m3_1 $xct $yct 0 w 15.8 l 15.8
    # tmr: XMT's drain up to metal3, right to XCT's top plate and left to
    # the inverter; the stack's metal3 keeps 1.34 um from the capacitor
    set ytm [expr {$y1 + 5.0}]
    rect metal2 [expr {$xtmr - 0.16}] [expr {$y1 - 0.3}] [expr {$xtmr + 0.16}] [expr {$ytm + 0.3}]
    via via2 [expr {$xtmr - 0.3}] [expr {$ytm - 0.3}] [expr {$xtmr + 0.3}] [expr {$ytm + 0.3}]
    set xst [expr {$xct - 7.9 - 0.73 - 1.34 - 1.3}]
    set xa -33.095
    rect metal3 [expr {$xa - 0.3}] [expr {$ytm - 0.3}] [expr {$xst + 1.3}] [expr {$ytm + 0.3}]
    stack metal3 metal4 $xst [expr {$ytm - 0.65}] [expr {$xst + 1.3}] [expr {$ytm + 0.65}]
    rect metal4 $xst [expr {$ytm - 0.65}] [expr {$xct - 3.0}] [expr {$ytm + 0.65}]
    # bottom plate to VSS, from the margin at the right down to the VSS band
    set xcm [expr {$xct + 7.9 - 0.73 + 0.25}]
    via via2 $xcm [expr {$yct - 0.3}] [expr {$xcm + 1.2}] [expr {$yct + 0.3}]
    rect metal2 $xcm [expr {$y2 - 1.85}] [expr {$xcm + 1.2}] [expr {$yct + 0.3}]

    # inverter with a tap, between the first two rows at the left; its
    # rails reach the rings of both rows
    set xi -34.0
    set yi 5.0
    stdcell XT sky130_fd_sc_hd__tapvpwrvgnd_1 $xi $yi
    stdcell XIT sky130_fd_sc_hd__inv_1 [expr {$xi + 0.46}] $yi
    set ypi [expr {$yi + 1.19}]
    set xy [expr {$xi + 0.46 + 0.905}]
    pinstub $xa $ypi [expr {$yi + 2.3}]
    via via2 [expr {$xa - 0.3}] [expr {$yi + 2.0}] [expr {$xa + 0.3}] [expr {$yi + 2.6}]
    rect metal3 [expr {$xa - 0.3}] [expr {$yi + 2.0}] [expr {$xa + 0.3}] $ytm
    rect metal1 $xi [expr {$yi + 2.48}] -29.2 [expr {$yi + 2.96}]
    rect metal1 -29.6 [expr {$yi + 2.48}] -29.2 [expr {$y1 - 3.6}]
    rect metal1 $xi [expr {$yi - 0.24}] -28.4 [expr {$yi + 0.24}]
    rect metal1 -28.8 [expr {$y2 + 3.8}] -28.4 [expr {$yi + 0.24}]
    # settle down to the switches' gate strap, on metal2 over the ring
    pinstub $xy $ypi [expr {$y2 - 1.275}]
    rect metal2 [expr {$xy - 0.1}] [expr {$y2 - 1.465}] -27.78 [expr {$y2 - 1.085}]

    # restart: a second inverter EN -> enb beside the first, and the timer's
    # reset switch XSR between the rows at the right of the n-well
    set xr0 [expr {$xi + 0.46 + 1.38}]
    stdcell XIR sky130_fd_sc_hd__inv_1 $xr0 $yi
    # its n-well joined to the top row's, closer than their spacing
    rect nwell [expr {$xr0 + 1.0}] [expr {$yi + 1.305}] -29.0 [expr {$y1 - 3.0}]
    set xen [expr {$xr0 + 0.445}]
    set xeb [expr {$xr0 + 0.905}]
    pinstub $xen $ypi 20.0
    pin EN metal2 [expr {$xen - 0.1}] $ypi [expr {$xen + 0.1}] 20.0
    set xsr 7.2
    set ysr 7.6
    device XSR sky130_fd_pr__nfet_01v8 $xsr $ysr 0 w 1 l 0.15 nf 1 guard 0
    # enb along the gap between the rows onto XSR's lower gate contact
    set ye [expr {$ypi - 0.19}]
    pinstub $xeb $ypi $ypi
    rect metal2 [expr {$xeb - 0.16}] $ye [expr {$xsr + 0.16}] [expr {$ye + 0.38}]
    rect metal1 [expr {$xsr - 0.145}] $ye [expr {$xsr + 0.145}] [expr {$ysr - 0.66}]
    via via1 [expr {$xsr - 0.16}] $ye [expr {$xsr + 0.16}] [expr {$ye + 0.38}]
    rect metal1 [expr {$xsr - 0.145}] [expr {$ysr + 0.66}] [expr {$xsr + 0.145}] [expr {$ysr + 0.96}]
    # drain up to tmr's metal3 line, clear of XCT's plate; source right to
    # XCT's VSS riser
    set xd0 [expr {$xsr - 0.24}]
    via via1 [expr {$xd0 - 0.16}] [expr {$ysr - 0.19}] [expr {$xd0 + 0.16}] [expr {$ysr + 0.19}]
    rect metal2 [expr {$xd0 - 0.16}] [expr {$ysr - 0.19}] [expr {$xd0 + 0.16}] [expr {$ysr + 1.3}]
    set xt [expr {$xst + 0.7}]
    rect metal2 $xt [expr {$ysr + 0.7}] [expr {$xd0 + 0.16}] [expr {$ysr + 1.3}]
    via via2 $xt [expr {$ysr + 0.7}] [expr {$xt + 0.6}] [expr {$ysr + 1.3}]
    rect metal3 $xt [expr {$ysr + 0.7}] [expr {$xt + 0.6}] [expr {$ytm + 0.3}]
    set xs0 [expr {$xsr + 0.24}]
    via via1 [expr {$xs0 - 0.16}] [expr {$ysr - 0.19}] [expr {$xs0 + 0.16}] [expr {$ysr + 0.19}]
    rect metal2 [expr {$xs0 - 0.16}] [expr {$ysr - 0.19}] [expr {$xcm + 1.2}] [expr {$ysr + 0.19}]

    # cascode-gate capacitor XCV below the b line, right of the op-amp: vcas
    # on metal4 onto its top plate, its bottom plate up to the VSS band
    set xcv 32.5
    set ycv -56.0
    device XCV sky130_fd_pr__cap_mim_m3_1 $xcv $ycv 0 w 32 l 32 wmax 32 lmax 32
    set yv -45.0
    via via3 [expr {$xvc - 0.3}] $ybottom [expr {$xvc + 0.3}] [expr {$ybottom + 0.6}]
    rect metal4 [expr {$xvc - 0.3}] [expr {$yv - 0.3}] [expr {$xvc + 0.3}] [expr {$ybottom + 0.6}]
    rect metal4 [expr {$xvc - 0.3}] [expr {$yv - 0.3}] [expr {$xcv - 13.0}] [expr {$yv + 0.3}]
    set xvm [expr {$xcv + 16.0 - 0.73 + 0.25}]
    via via2 $xvm [expr {$ycv - 0.3}] [expr {$xvm + 1.2}] [expr {$ycv + 0.3}]
    rect metal2 $xvm [expr {$ycv - 0.3}] [expr {$xvm + 1.2}] [expr {$y2 - 1.25}]
    rect metal2 [expr {$xright - 0.6}] [expr {$y2 - 1.85}] [expr {$xvm + 1.2}] [expr {$y2 - 1.25}]
}

# active-cascode op-amp. Top row, in one n-well: the bias mirror, the input
# pair (two-finger units ABBA ABBA ABBA with a dummy at each end, so that
# both devices share a centroid) and the PMOS output sources with their
# diode. Second row: the NMOS bias, the first-stage loads (ABBA), the
# second-stage devices (ABBA ABBA) and the common-mode pair. Bottom row:
# the resistors and the capacitors.
proc opamp {} {
    set ya 0.0
    set yb -14.0
    set yc -32.0

    # bias mirror: 10 uA a finger; MT 12 in three pairs each side of MP3
    # and MP0, the ib diode
    set cols {VDD VDD VDD}
    set fg {tie tie}
    foreach d {tail tail tail nbc ib tail tail tail} {
        lappend cols $d VDD
        lappend fg ib ib
    }
    lappend cols VDD VDD
    lappend fg tie tie
    set bp [dict create VDD {0.35 0.75} tail {-0.25 0.15} nbc {-0.85 -0.45} ib {-0.85 -0.45}]
    strip BP sky130_fd_pr__pfet_01v8 0.0 $ya 2 0.5 $cols $fg {ib -1} $bp
    set xnbc -0.79
    set xib 0.79
    rect metal2 -8.0 [expr {$ya + 0.35}] 8.0 [expr {$ya + 0.75}]
    rect metal2 -7.2 [expr {$ya - 0.25}] 11.0 [expr {$ya + 0.15}]
    # ib: the diode's drain down to its gate line, and out at the left
    set yib [expr {$ya - 1.32 - 0.55}]
    set xis [expr {$xib + 0.395}]
    rect metal2 [expr {$xib - 0.16}] [expr {$yib - 0.19}] [expr {$xib + 0.16}] [expr {$ya - 0.45}]
    rect metal2 [expr {$xib - 0.16}] [expr {$yib - 0.19}] [expr {$xis + 0.16}] [expr {$yib + 0.19}]
    via via1 [expr {$xis - 0.16}] [expr {$yib - 0.19}] [expr {$xis + 0.16}] [expr {$yib + 0.19}]
    via via1 -6.085 [expr {$yib - 0.19}] -5.765 [expr {$yib + 0.19}]
    pin ib metal2 -10.5 [expr {$yib - 0.19}] -5.765 [expr {$yib + 0.19}]

    # input pair, source on tail
    set xip 10.16
    set units {dummy M1 M2 M2 M1 M1 M2 M2 M1 M1 M2 M2 M1 dummy}
    set ib [dict create tail {-0.35 0.35} o1p {0.85 1.65} o1n {-1.65 -0.85}]
    pairs IP sky130_fd_pr__pfet_01v8 $xip $ya 4 $units {M1 o1p M2 o1n} {M1 inp M2 inn} \
        tail $ib {inp inn} {inn inp}
    set xipr [expr {$xip + 0.96 * 13}]
    rect metal2 [expr {$xip - 0.64}] [expr {$ya - 0.35}] [expr {$xipr + 0.64}] [expr {$ya + 0.35}]
    rect metal2 [expr {$xip - 0.16}] [expr {$ya + 0.85}] [expr {$xipr + 0.16}] [expr {$ya + 1.65}]
    rect metal2 [expr {$xip - 0.16}] [expr {$ya - 1.65}] [expr {$xipr + 0.16}] [expr {$ya - 0.85}]
    # inp and inn: both lines of each net joined on metal3 at the right, out at the top
    set ytop [expr {$ya + 7.0}]
    foreach net {inp inn} xv {24.1 25.1} dn {0.55 1.25} ds {1.25 0.55} {
        foreach side {1 -1} d [list $dn $ds] {
            set yl [expr {$ya + $side * (2.32 + $d)}]
            rect metal1 $xipr [expr {$yl - 0.15}] [expr {$xv + 0.3}] [expr {$yl + 0.15}]
            stack metal1 metal3 [expr {$xv - 0.3}] [expr {$yl - 0.19}] [expr {$xv + 0.3}] [expr {$yl + 0.19}]
        }
        pin $net metal3 [expr {$xv - 0.3}] [expr {$ya - 2.32 - 1.7}] [expr {$xv + 0.3}] $ytop
    }

    # PMOS output sources: pairs sharing a drain, outp and outn in the order
    # ABBA ABBA ABBA ABBA ABBA, two dummies at each end; the diode MPD at the right
    set cols {VDD VDD VDD}
    set fg {tie tie}
    foreach d [lrepeat 5 outp outn outn outp] {
        lappend cols $d VDD
        lappend fg cmp cmp
    }
    lappend cols VDD VDD
    lappend fg tie tie
    set nmo [expr {[llength $fg]}]
    set hmo [expr {$nmo * 0.64 / 2.0}]
    set xmo [expr {26.72 + $hmo}]
    set mb [dict create VDD {-2.3 -1.7} outp {-1.3 -0.7} outn {-0.3 0.3}]
    strip MO sky130_fd_pr__pfet_01v8_lvt $xmo $ya 5 0.35 $cols $fg {cmp 1} $mb
    # the diode: two fingers, cmp on the middle column, strapped to both
    # upper gate contacts
    set xmpd [expr {$xmo + $hmo + 1.4 + 0.64}]
    fingers MPD sky130_fd_pr__pfet_01v8_lvt $xmpd $ya 5 0.35 2 VDD cmp [dict create VDD {-2.3 -1.7}]
    rect metal1 [expr {$xmpd - 0.465}] [expr {$ya + 2.705}] [expr {$xmpd + 0.465}] [expr {$ya + 2.935}]
    rect metal1 [expr {$xmpd - 0.115}] [expr {$ya + 2.3}] [expr {$xmpd + 0.115}] [expr {$ya + 2.935}]
    foreach xg [list [expr {$xmpd - 0.32}] [expr {$xmpd + 0.32}]] {
        rect metal1 [expr {$xg - 0.145}] [expr {$ya - 3.2}] [expr {$xg + 0.145}] [expr {$ya - 2.705}]
    }
    set ycmp [expr {$ya + 2.82 + 0.55}]
    rect metal1 [expr {$xmo + 5.0}] [expr {$ycmp - 0.15}] [expr {$xmpd + 0.145}] [expr {$ycmp + 0.15}]
    rect metal1 [expr {$xmpd - 0.145}] [expr {$ya + 2.82}] [expr {$xmpd + 0.145}] $ycmp
    rect metal2 26.0 [expr {$ya - 1.3}] [expr {$xmo + $hmo}] [expr {$ya - 0.7}]
    rect metal2 26.0 [expr {$ya - 0.3}] [expr {$xmo + $hmo}] [expr {$ya + 0.3}]
    rect metal2 [expr {$xmo - $hmo}] [expr {$ya - 2.3}] [expr {$xmpd + 2.2}] [expr {$ya - 1.7}]

    # n-well and its ring
    set nl -9.4
    set nr [expr {$xmpd + 0.64 + 1.48}]
    rect nwell [expr {$nl - 0.3}] [expr {$ya - 5.0}] [expr {$nr + 0.3}] [expr {$ya + 5.0}]
    ring [expr {($nl + $nr) / 2.0}] $ya [expr {$nr - $nl}] 9.4 n {l r t b}
    via via1 [expr {$nr - 0.2}] [expr {$ya - 2.3}] [expr {$nr + 0.2}] [expr {$ya - 1.7}]
    rect metal2 [expr {$xmpd + 2.2}] [expr {$ya - 2.3}] [expr {$nr + 1.5}] [expr {$ya - 1.7}]
    pin VDD metal2 [expr {$nr + 0.9}] [expr {$ya - 2.3}] [expr {$nr + 1.5}] [expr {$ya - 1.7}]
    via via1 [expr {$nl - 0.2}] [expr {$ya + 0.35}] [expr {$nl + 0.2}] [expr {$ya + 0.75}]
    rect metal2 [expr {$nl - 0.2}] [expr {$ya + 0.35}] -7.0 [expr {$ya + 0.75}]

    # NMOS bias: the nbc diode MND and the tail source MCT, gates strapped
    # both sides and joined at the left
    set xmnd -2.6
    set xmct 0.5
    fingers MND sky130_fd_pr__nfet_01v8 $xmnd $yb 2 0.5 1 nbc VSS [dict create VSS {-0.85 -0.45}]
    fingers MCT sky130_fd_pr__nfet_01v8 $xmct $yb 2 0.5 4 ct VSS [dict create VSS {-0.85 -0.45} ct {-0.25 0.15}]
    foreach side {1 -1} {
        set yc0 [expr {$yb + $side * 1.275}]
        rect metal1 -3.9 [expr {$yc0 - 0.115}] [expr {$xmct + 1.185 + 0.23}] [expr {$yc0 + 0.115}]
    }
    rect metal1 -3.9 [expr {$yb - 1.39}] -3.6 [expr {$yb + 1.39}]
    set xd [expr {$xmnd - 0.395}]
    rect metal1 [expr {$xd - 0.115}] [expr {$yb + 0.9}] [expr {$xd + 0.115}] [expr {$yb + 1.3}]
    rect metal2 -4.0 [expr {$yb - 0.85}] 2.3 [expr {$yb - 0.45}]
    rect metal2 [expr {$xmct - 1.6}] [expr {$yb - 0.25}] [expr {$xmct + 1.8}] [expr {$yb + 0.15}]
    # nbc from MP3 in the top row on metal3
    via via2 [expr {$xnbc - 0.3}] [expr {$ya - 0.85}] [expr {$xnbc + 0.3}] [expr {$ya - 0.45}]
    rect metal2 [expr {$xnbc - 0.3}] [expr {$ya - 0.85}] [expr {$xnbc + 0.3}] [expr {$ya - 0.45}]
    rect metal3 [expr {$xnbc - 0.3}] [expr {$yb + 1.275 - 0.3}] [expr {$xnbc + 0.3}] [expr {$ya - 0.45}]
    stack metal1 metal3 [expr {$xnbc - 0.3}] [expr {$yb + 1.16}] [expr {$xnbc + 0.3}] [expr {$yb + 1.54}]

    # first-stage loads, ABBA, gates on cmg
    set xml 12.0
    set cols {VSS VSS o1p VSS o1n VSS o1n VSS o1p VSS VSS}
    set fg {tie cmg cmg cmg cmg cmg cmg cmg cmg tie}
    set lb [dict create VSS {-0.85 -0.45} o1n {-0.25 0.15} o1p {0.35 0.75}]
    strip ML sky130_fd_pr__nfet_01v8 $xml $yb 2 0.5 $cols $fg {cmg 1} $lb
    rect metal2 -4.8 [expr {$yb - 0.85}] [expr {$xml + 4.0}] [expr {$yb - 0.45}]
    rect metal2 3.1 [expr {$yb + 0.35}] [expr {$xml + 6.2}] [expr {$yb + 0.75}]
    rect metal2 [expr {$xml - 4.0}] [expr {$yb - 0.25}] [expr {$xml + 5.2}] [expr {$yb + 0.15}]

    # second stages, ABBA ABBA: outp from o1p, outn from o1n
    set cols {VSS VSS VSS}
    set fg {tie tie}
    foreach d {outp outn outn outp outp outn outn outp} {
        lappend cols $d VSS
        set g [expr {$d eq "outp" ? "o1p" : "o1n"}]
        lappend fg $g $g
    }
    lappend cols VSS VSS
    lappend fg tie tie
    set xms 25.0
    set sb [dict create VSS {-1.85 -1.25} outp {-0.95 -0.35} outn {-0.05 0.55}]
    strip MS sky130_fd_pr__nfet_01v8 $xms $yb 4 0.3 $cols $fg {o1p 1 o1n -1} $sb
    rect metal2 [expr {$xms - 5.9}] [expr {$yb - 1.85}] [expr {$xms + 5.9}] [expr {$yb - 1.25}]
    rect metal2 [expr {$xms - 5.9}] [expr {$yb - 0.95}] [expr {$xms + 5.9}] [expr {$yb - 0.35}]
    rect metal2 [expr {$xms - 5.9}] [expr {$yb - 0.05}] [expr {$xms + 5.9}] [expr {$yb + 0.55}]
    # o1p and o1n from the loads' bands to the second stages' gate lines
    set xo1p [expr {$xml + 6.0}]
    rect metal2 [expr {$xo1p - 0.2}] [expr {$yb + 0.35}] [expr {$xo1p + 0.2}] [expr {$yb + 2.825}]
    via via1 [expr {$xo1p - 0.2}] [expr {$yb + 2.825 - 0.19}] [expr {$xo1p + 0.2}] [expr {$yb + 2.825 + 0.19}]
    rect metal1 [expr {$xo1p - 0.2}] [expr {$yb + 2.825 - 0.15}] [expr {$xms - 4.0}] [expr {$yb + 2.825 + 0.15}]
    set xo1n [expr {$xml + 5.0}]
    rect metal2 [expr {$xo1n - 0.2}] [expr {$yb - 2.825}] [expr {$xo1n + 0.2}] [expr {$yb + 0.15}]
    via via1 [expr {$xo1n - 0.2}] [expr {$yb - 2.825 - 0.19}] [expr {$xo1n + 0.2}] [expr {$yb - 2.825 + 0.19}]
    rect metal1 [expr {$xo1n - 0.2}] [expr {$yb - 2.825 - 0.15}] [expr {$xms - 2.8}] [expr {$yb - 2.825 + 0.15}]
    # o1p and o1n down from the input pair's bands on metal3
    foreach net {o1p o1n} xq {14.0 11.0} yra {1.25 -1.25} yrb {0.55 -0.05} {
        via via2 [expr {$xq - 0.3}] [expr {$ya + $yra - 0.4}] [expr {$xq + 0.3}] [expr {$ya + $yra + 0.4}]
        via via2 [expr {$xq - 0.3}] [expr {$yb + $yrb - 0.2}] [expr {$xq + 0.3}] [expr {$yb + $yrb + 0.2}]
        rect metal3 [expr {$xq - 0.3}] [expr {$yb + $yrb - 0.2}] [expr {$xq + 0.3}] [expr {$ya + $yra + 0.4}]
    }

    # common-mode pair: MC1 from VDD on cms, MC2 from cmp on vcmf, source ct
    set xmc 37.0
    set cb [dict create ct {-0.35 0.35} VDD {0.85 1.65} cmp {-1.65 -0.85}]
    pairs MC sky130_fd_pr__nfet_01v8 $xmc $yb 4 {dummy MC1 MC2 dummy} {MC1 VDD MC2 cmp} \
        {MC1 cms MC2 vcmf} ct $cb {cms vcmf} {vcmf cms}
    set xmcr [expr {$xmc + 0.96 * 3}]
    rect metal2 [expr {$xmc - 0.64}] [expr {$yb - 0.35}] [expr {$xmcr + 0.64}] [expr {$yb + 0.35}]

    # both lines of each gate net joined on metal3 at the right
    foreach net {cms vcmf} xv {40.9 41.8} dn {0.55 1.25} ds {1.25 0.55} {
        foreach side {1 -1} d [list $dn $ds] {
            set yl [expr {$yb + $side * (2.275 + $d)}]
            rect metal1 $xmcr [expr {$yl - 0.15}] [expr {$xv + 0.3}] [expr {$yl + 0.15}]
            stack metal1 metal3 [expr {$xv - 0.3}] [expr {$yl - 0.19}] [expr {$xv + 0.3}] [expr {$yl + 0.19}]
        }
        rect metal3 [expr {$xv - 0.3}] [expr {$yb - 2.275 - 1.7}] [expr {$xv + 0.3}] [expr {$yb + 2.275 + 1.7}]
    }
    # cmp from the diode's gate line down to MC2's drain
    set xcmp 42.7
    rect metal2 [expr {$xmc + 1.76}] [expr {$yb - 1.65}] [expr {$xcmp + 0.3}] [expr {$yb - 0.85}]
    via via2 [expr {$xcmp - 0.3}] [expr {$yb - 1.55}] [expr {$xcmp + 0.3}] [expr {$yb - 0.95}]
    stack metal1 metal3 [expr {$xcmp - 0.3}] [expr {$ycmp - 0.15}] [expr {$xcmp + 0.3}] [expr {$ycmp + 0.45}]
    rect metal1 [expr {$xcmp - 0.3}] [expr {$ycmp - 0.15}] [expr {$xmpd}] [expr {$ycmp + 0.15}]
    rect metal3 [expr {$xcmp - 0.3}] [expr {$yb - 1.55}] [expr {$xcmp + 0.3}] [expr {$ycmp + 0.45}]
    # VDD down to MC1's drain
    set xvd 44.9
    rect metal2 [expr {$xmc + 0.8}] [expr {$yb + 0.85}] [expr {$xvd + 0.3}] [expr {$yb + 1.65}]
    via via2 [expr {$xvd - 0.3}] [expr {$yb + 0.95}] [expr {$xvd + 0.3}] [expr {$yb + 1.55}]
    via via2 [expr {$xvd - 0.3}] [expr {$ya - 2.3}] [expr {$xvd + 0.3}] [expr {$ya - 1.7}]
    rect metal3 [expr {$xvd - 0.3}] [expr {$yb + 0.95}] [expr {$xvd + 0.3}] [expr {$ya - 1.7}]
    # ct on metal4 from MCT to the pair
    stack metal2 metal4 [expr {$xmct - 0.3}] [expr {$yb - 0.25}] [expr {$xmct + 0.3}] [expr {$yb + 0.15}]
    stack metal2 metal4 [expr {$xmc + 1.0}] [expr {$yb - 0.25}] [expr {$xmc + 1.6}] [expr {$yb + 0.15}]
    rect metal4 [expr {$xmct - 0.3}] [expr {$yb - 0.25}] [expr {$xmc + 1.6}] [expr {$yb + 0.15}]

    # substrate ring round the second row
    set sl -4.6
    set sr 42.6
    set rb [expr {$yb - 4.5}]
    ring [expr {($sl + $sr) / 2.0}] $yb [expr {$sr - $sl}] 9.0 p {l r t b}
    via via1 [expr {$sl - 0.2}] [expr {$yb - 0.85}] [expr {$sl + 0.2}] [expr {$yb - 0.45}]
    rect metal2 [expr {$xms + 5.5}] $rb [expr {$xms + 5.9}] [expr {$yb - 1.25}]
    via via1 [expr {$xms + 5.5}] [expr {$rb - 0.2}] [expr {$xms + 5.9}] [expr {$rb + 0.2}]

    # resistors: RC1 and RC2 (80 kohm) as four 20 um segments each, RS1 and
    # RS2 (40 kohm) as two; the outer taps on the top ends
    set xrr 8.0
    set yrr -35.0
    set rhead 11.0
    device RR sky130_fd_pr__res_high_po_0p35 $xrr $yrr 0 l 20 nx 12 guard 0
    for {set i 0} {$i < 12} {incr i} {
        set xr($i) [expr {$xrr + ($i - 5.5) * 0.83}]
    }
    foreach {i side} {0 -1 2 -1 4 -1 6 -1 8 -1 10 -1 1 1 3 1 5 1 9 1} {
        set j [expr {$i + 1}]
        rect metal1 [expr {$xr($i) - 0.125}] [expr {$yrr + $side * $rhead - 0.4}] \
            [expr {$xr($j) + 0.125}] [expr {$yrr + $side * $rhead + 0.4}]
    }
    set yt [expr {$yrr + $rhead}]
    # o1p onto bar 0 and RZP; o1n onto bar 7 and RZN; cmg from bars 3 and 4
    # up to the loads' gate line
    set xrz 1.0
    set yrz -26.0
    # at l 0.5 the generator draws 0.34 um of resistor body, which Magic's
    # 0.35 um width rule (poly.1a) flags: 0.51 is the shortest clean bar
    device RZ sky130_fd_pr__res_high_po_0p35 $xrz $yrz 0 l 0.51 nx 2 guard 0
    set xzn [expr {$xrz - 0.415}]
    set xzp [expr {$xrz + 0.415}]
    foreach {xr0 yr0 ylow} [list $xr(0) [expr {$yb + 0.55}] $yt $xr(7) [expr {$yb - 0.05}] $yt] {
        via via2 [expr {$xr0 - 0.3}] [expr {$yr0 - 0.2}] [expr {$xr0 + 0.3}] [expr {$yr0 + 0.2}]
        rect metal3 [expr {$xr0 - 0.3}] [expr {$ylow - 0.3}] [expr {$xr0 + 0.3}] [expr {$yr0 + 0.2}]
        stack metal1 metal3 [expr {$xr0 - 0.3}] [expr {$ylow - 0.3}] [expr {$xr0 + 0.3}] [expr {$ylow + 0.3}]
    }
    rect metal2 [expr {$xzp - 0.16}] [expr {$yt - 0.6}] [expr {$xr(0)}] [expr {$yt + 0.1}]
    via via1 [expr {$xzp - 0.16}] [expr {$yt - 0.6}] [expr {$xzp + 0.16}] [expr {$yt - 0.2}]
    set yon [expr {$yt + 1.0}]
    rect metal2 [expr {$xzn - 0.16}] [expr {$yon - 0.2}] [expr {$xr(7) + 0.3}] [expr {$yon + 0.2}]
    via via2 [expr {$xr(7) - 0.3}] [expr {$yon - 0.3}] [expr {$xr(7) + 0.3}] [expr {$yon + 0.3}]
    rect metal2 [expr {$xzn - 0.16}] [expr {$yt - 0.6}] [expr {$xzn + 0.16}] [expr {$yon + 0.2}]
    via via1 [expr {$xzn - 0.16}] [expr {$yt - 0.6}] [expr {$xzn + 0.16}] [expr {$yt - 0.2}]
    set xcmg [expr {($xr(3) + $xr(4)) / 2.0}]
    stack metal1 metal3 [expr {$xcmg - 0.3}] [expr {$yt - 0.3}] [expr {$xcmg + 0.3}] [expr {$yt + 0.3}]
    rect metal3 [expr {$xcmg - 0.3}] [expr {$yt - 0.3}] [expr {$xcmg + 0.3}] [expr {$yb + 1.825 + 0.45}]
    stack metal1 metal3 [expr {$xcmg - 0.3}] [expr {$yb + 1.825 - 0.15}] [expr {$xcmg + 0.3}] [expr {$yb + 1.825 + 0.45}]
    rect metal1 [expr {$xcmg - 0.3}] [expr {$yb + 1.825 - 0.15}] [expr {$xml - 2.0}] [expr {$yb + 1.825 + 0.15}]

    # outp, cms and outn on metal2 tracks above the bars, highest first
    set tracks [list outp $xr(8) -20.0 cms [expr {($xr(9) + $xr(10)) / 2.0}] -20.8 outn $xr(11) -21.6]
    set xend [dict create outp 27.0 cms 36.5 outn 43.5]
    foreach {net x0 yk} $tracks {
        via via1 [expr {$x0 - 0.16}] [expr {$yt - 0.25}] [expr {$x0 + 0.16}] [expr {$yt + 0.25}]
        rect metal2 [expr {$x0 - 0.16}] [expr {$yt - 0.25}] [expr {$x0 + 0.16}] [expr {$yk + 0.2}]
        rect metal2 [expr {$x0 - 0.16}] [expr {$yk - 0.2}] [expr {[dict get $xend $net] + 0.3}] [expr {$yk + 0.2}]
        set ytrack($net) $yk
    }
    # cms up to the pair's gate lines
    set xc 36.5
    via via2 [expr {$xc - 0.3}] [expr {-20.8 - 0.3}] [expr {$xc + 0.3}] [expr {-20.8 + 0.3}]
    set ycf [expr {$yb - 2.275 - 1.25}]
    rect metal3 [expr {$xc - 0.3}] -21.1 [expr {$xc + 0.3}] [expr {$ycf + 0.15}]
    stack metal1 metal3 [expr {$xc - 0.3}] [expr {$ycf - 0.45}] [expr {$xc + 0.3}] [expr {$ycf + 0.15}]
    # outp and outn up through the second stages to the output sources and
    # on to the pins at the top
    set ytop [expr {$ya + 7.0}]
    foreach net {outp outn} xv {27.0 29.5} ybs {-0.65 0.25} yas {-1.0 0.0} {
        via via2 [expr {$xv - 0.3}] [expr {$ytrack($net) - 0.2}] [expr {$xv + 0.3}] [expr {$ytrack($net) + 0.2}]
        via via2 [expr {$xv - 0.3}] [expr {$yb + $ybs - 0.3}] [expr {$xv + 0.3}] [expr {$yb + $ybs + 0.3}]
        via via2 [expr {$xv - 0.3}] [expr {$ya + $yas - 0.3}] [expr {$xv + 0.3}] [expr {$ya + $yas + 0.3}]
        pin $net metal3 [expr {$xv - 0.3}] [expr {$ytrack($net) - 0.2}] [expr {$xv + 0.3}] $ytop
    }
    # outp's riser runs on down onto XCCP's bottom plate
    rect metal3 26.7 -24.6 27.3 -19.8

    # Miller capacitors: top plates czp and czn on metal4 from RZP and RZN;
    # outn reaches XCCN's bottom plate through via2 in its margin
    set yk -30.5
    device XCCP sky130_fd_pr__cap_mim_m3_1 22.0 $yk 0 w 12.2 l 12.2
    foreach {name xc net} {XCCN 37.5 outn} {
        device $name sky130_fd_pr__cap_mim_m3_1 $xc $yk 0 w 12.2 l 12.2
        set xm [expr {$xc + 6.1 - 0.73 + 0.18}]
        via via2 $xm [expr {$yk - 0.3}] [expr {$xm + 0.9}] [expr {$yk + 0.3}]
        set xdown [dict get $xend $net]
        rect metal2 [expr {min($xm, $xdown - 0.3)}] [expr {$yk - 0.3}] [expr {max($xm + 0.9, $xdown + 0.3)}] [expr {$yk + 0.3}]
        rect metal2 [expr {$xdown - 0.3}] [expr {$yk - 0.3}] [expr {$xdown + 0.3}] [expr {$ytrack($net) + 0.2}]
    }
    set yzb [expr {$yrz - 1.3}]
    stack metal1 metal4 [expr {$xzp - 0.3}] [expr {$yzb - 0.3}] [expr {$xzp + 0.3}] [expr {$yzb + 0.3}]
    rect metal4 [expr {$xzp - 0.3}] [expr {$yzb - 0.3}] 20.0 [expr {$yzb + 0.3}]
    set yzn [expr {$yzb - 0.9}]
    stack metal1 metal4 [expr {$xzn - 0.3}] [expr {$yzn - 0.3}] [expr {$xzn + 0.3}] [expr {$yzn + 0.3}]
    set yover -23.0
    rect metal4 -0.6 [expr {$yzn - 0.3}] [expr {$xzn + 0.3}] [expr {$yzn + 0.3}]
    rect metal4 -0.6 [expr {$yzn - 0.3}] 0.0 [expr {$yover + 0.3}]
    rect metal4 -0.6 [expr {$yover - 0.3}] 35.3 [expr {$yover + 0.3}]
    rect metal4 34.7 -26.0 35.3 [expr {$yover + 0.3}]

    # common-mode reference filter: RF (50 kohm) as four 12.5 um segments,
    # both ends at the bottom; vcm on bar 0, vcmf on bar 3 to XCF's top plate
    # and up the right of the bars to the pair's gate line
    set xrf 47.0
    set yrf -29.0
    device RF sky130_fd_pr__res_high_po_0p35 $xrf $yrf 0 l 12.5 nx 4 guard 0
    set fhead 7.25
    for {set i 0} {$i < 4} {incr i} {
        set xf($i) [expr {$xrf + ($i - 1.5) * 0.83}]
    }
    foreach {i side} {0 1 1 -1 2 1} {
        set j [expr {$i + 1}]
        rect metal1 [expr {$xf($i) - 0.125}] [expr {$yrf + $side * $fhead - 0.4}] \
            [expr {$xf($j) + 0.125}] [expr {$yrf + $side * $fhead + 0.4}]
    }
    set yfb [expr {$yrf - $fhead}]
    set ybottom -48.0
    stack metal1 metal3 [expr {$xf(0) - 0.3}] [expr {$yfb - 0.3}] [expr {$xf(0) + 0.3}] [expr {$yfb + 0.3}]
    pin vcm metal3 [expr {$xf(0) - 0.3}] $ybottom [expr {$xf(0) + 0.3}] [expr {$yfb + 0.3}]
    stack metal1 metal4 [expr {$xf(3) - 0.3}] [expr {$yfb - 0.3}] [expr {$xf(3) + 0.3}] [expr {$yfb + 0.3}]
    set xcf 63.0
    device XCF sky130_fd_pr__cap_mim_m3_1 $xcf -31.0 0 w 22 l 22
    rect metal4 [expr {$xf(3) - 0.3}] [expr {$yfb - 0.3}] [expr {$xcf - 8.0}] [expr {$yfb + 0.3}]
    set xup [expr {$xf(3) + 0.85}]
    set yup -21.0
    rect metal3 [expr {$xf(3) - 0.3}] [expr {$yfb - 0.3}] [expr {$xup + 0.3}] [expr {$yfb + 0.3}]
    rect metal3 [expr {$xup - 0.3}] [expr {$yfb - 0.3}] [expr {$xup + 0.3}] [expr {$yup + 0.3}]
    # onto MC2's stub, clear of MC1's jumper
    set xq [expr {$xmc + 2 * 0.96 - 0.24}]
    rect metal3 [expr {$xq - 0.3}] [expr {$yup - 0.3}] [expr {$xup + 0.3}] [expr {$yup + 0.3}]
    set ycn [expr {$yb - 2.275 - 0.55}]
    rect metal3 [expr {$xq - 0.3}] [expr {$yup - 0.3}] [expr {$xq + 0.3}] [expr {$ycn + 0.15}]
    stack metal1 metal3 [expr {$xq - 0.3}] [expr {$ycn - 0.3}] [expr {$xq + 0.3}] [expr {$ycn + 0.15}]
    # XCF's bottom plate to the ring
    set xm [expr {$xcf + 11.0 - 0.73 + 0.18}]
    via via2 $xm -31.3 [expr {$xm + 1.2}] -30.7
    rect metal2 $xm -31.3 [expr {$xm + 1.2}] [expr {$rb - 0.5}]
    rect metal2 41.8 [expr {$rb - 0.7}] [expr {$xm + 1.2}] [expr {$rb - 0.3}]
    rect metal2 41.8 [expr {$rb - 0.7}] 42.2 [expr {$rb + 0.2}]
    via via1 41.8 [expr {$rb - 0.2}] 42.2 [expr {$rb + 0.2}]
    pin VSS metal2 [expr {$xm}] [expr {$rb - 0.7}] [expr {$xm + 1.2}] [expr {$rb - 0.3}]
}

# V-to-I stage: the micromixer input at the right with the op-amp below
# it, the ladder at the lower left beside the op-amp and the follower above
# the ladder. The four blocks are placed by their origins and wired from
# their ports. ssfo drops straight from the follower onto the ladder; X
# runs on metal5 from the ladder past the op-amp's inn to the mixer; g5 and
# gb rise from the op-amp's outputs. VDD and VSS are metal5 straps round the
# blocks. a and b leave at the right, the side facing the quad.
proc vtoi {} {
    global placed pins
    # the follower right-aligned on its ssfo riser, over the ladder's ssfo pin
    set xladder -109.3
    lassign $pins(ladder,ssfo) lx0 _ lx1 _
    lassign $pins(ssf,ssfo) sx0 _ sx1 _
    set xssf [expr {$xladder + ($lx0 + $lx1) / 2.0 - ($sx0 + $sx1) / 2.0}]
    set place [list ssf $xssf -12.7 ladder $xladder -58.8 mixin 0.0 0.0 opamp -50.0 -55.6]
    foreach {cell dx dy} $place {
        box values ${dx}um ${dy}um ${dx}um ${dy}um
        getcell $cell child 0 0 parent ${dx}um ${dy}um
        lappend extent {*}[lmap v [box values] {expr {$v / 200.0}}]
        identify X$cell
        select clear
        set placed($cell) [list $dx $dy]
    }
    set xmin [tcl::mathfunc::min {*}[lmap {x0 y0 x1 y1} $extent {set x0}]]
    set ymin [tcl::mathfunc::min {*}[lmap {x0 y0 x1 y1} $extent {set y0}]]
    set xmax [tcl::mathfunc::max {*}[lmap {x0 y0 x1 y1} $extent {set x1}]]
    set ymax [tcl::mathfunc::max {*}[lmap {x0 y0 x1 y1} $extent {set y1}]]

    # ssfo: the follower's riser down onto the ladder's pin
    lassign [pinof ssf ssfo] x0 y0 x1 y1
    lassign [pinof ladder ssfo] _ _ _ ly1
    via via2 $x0 [expr {$ly1 - 0.6}] $x1 $ly1
    rect metal3 $x0 [expr {$ly1 - 0.6}] $x1 [expr {$y0 + 0.1}]

    # X: the ladder's band up to metal5, across to a metal5 spine that rises
    # past the op-amp's inn to the mixer's metal4 line
    lassign [pinof ladder X] _ ay0 ax1 ay1
    set yl [expr {($ay0 + $ay1) / 2.0}]
    set xs [expr {$ax1 - 2.4}]
    stack metal2 metal5 $xs [expr {$yl - 0.8}] [expr {$xs + 1.6}] [expr {$yl + 0.8}]
    lassign [pinof mixin X] mx0 my0 _ my1
    set yx [expr {($my0 + $my1) / 2.0}]
    set xv [expr {$mx0 + 24.2}]
    rect metal5 $xs [expr {$yl - 0.8}] [expr {$xv + 1.6}] [expr {$yl + 0.8}]
    rect metal5 $xv [expr {min($yl, $yx) - 0.8}] [expr {$xv + 1.6}] [expr {max($yl, $yx) + 0.8}]
    via via4 $xv [expr {$yx - 0.8}] [expr {$xv + 1.6}] [expr {$yx + 0.8}]
    lassign [pinof opamp inn] nx0 _ nx1 ny1
    set yn [expr {$ny1 + 2.6}]
    via via4 $xv [expr {$yn - 0.8}] [expr {$xv + 1.6}] [expr {$yn + 0.8}]
    rect metal4 $xv [expr {$yn - 0.3}] $nx1 [expr {$yn + 0.3}]
    via via3 $nx0 [expr {$yn - 0.3}] $nx1 [expr {$yn + 0.3}]
    rect metal3 $nx0 [expr {$ny1 - 0.1}] $nx1 [expr {$yn + 0.3}]

    # g5 and gb from the op-amp's outputs, turning on metal4
    lassign [pinof opamp outp] px0 _ px1 py1
    lassign [pinof mixin g5] gx0 gy0 gx1 _
    set yg [expr {$py1 + 7.6}]
    rect metal3 $px0 [expr {$py1 - 0.1}] $px1 [expr {$yg + 0.3}]
    via via3 $px0 [expr {$yg - 0.3}] $px1 [expr {$yg + 0.3}]
    rect metal4 $px0 [expr {$yg - 0.3}] $gx1 [expr {$yg + 0.3}]
    rect metal4 $gx0 [expr {$yg - 0.3}] $gx1 [expr {$gy0 + 0.1}]
    lassign [pinof opamp outn] qx0 _ qx1 qy1
    lassign [pinof mixin gb] bx0 by0 bx1 _
    set ygb [expr {$qy1 + 5.6}]
    rect metal3 $qx0 [expr {$qy1 - 0.1}] $qx1 [expr {$ygb + 0.3}]
    via via3 $qx0 [expr {$ygb - 0.3}] $qx1 [expr {$ygb + 0.3}]
    rect metal4 $bx0 [expr {$ygb - 0.3}] $qx1 [expr {$ygb + 0.3}]
    rect metal4 $bx0 [expr {$ygb - 0.3}] $bx1 [expr {$by0 + 0.1}]

    # supplies: VDD along the top and down the right, VSS along the bottom,
    # up the left and up the right, clear of the blocks
    lassign [pinof ssf VSS] fx0 fy0 _ fy1
    set xleft [expr {$xmin - 4.0}]
    set ytop [expr {$ymax + 2.6}]
    set ybot [expr {$ymin - 5.2}]
    set xvdd [expr {$xmax + 4.2}]
    set xvss [expr {$xmax + 8.2}]
    lassign [pinof ssf VDD] dx0 dy0 _ dy1
    pin VDD metal5 [expr {$dx0 - 2.9}] $ytop [expr {$xvdd + 1.6}] [expr {$ytop + 1.6}]
    pin VSS metal5 $xleft $ybot [expr {$xvss + 1.6}] [expr {$ybot + 1.6}]

    # vref: inp up to metal4 and out to the left edge
    lassign [pinof opamp inp] ix0 _ ix1 iy1
    set yr [expr {$iy1 + 0.6}]
    rect metal3 $ix0 [expr {$iy1 - 0.1}] $ix1 [expr {$yr + 0.3}]
    via via3 $ix0 [expr {$yr - 0.3}] $ix1 [expr {$yr + 0.3}]
    pin vref metal4 $xleft [expr {$yr - 0.3}] $ix1 [expr {$yr + 0.3}]

    # vcas: the mixer's pin down to the op-amp's vcm on metal4
    lassign [pinof mixin vcas] cx0 cy0 cx1 _
    lassign [pinof opamp vcm] vx0 _ vx1 vy1
    via via3 $cx0 $cy0 $cx1 [expr {$cy0 + 0.6}]
    pin vcas metal4 $cx0 [expr {$vy1 - 0.6}] $cx1 [expr {$cy0 + 0.6}]
    rect metal4 [expr {min($vx0, $cx0)}] [expr {$vy1 - 0.6}] [expr {max($vx1, $cx1)}] $vy1
    via via3 $vx0 [expr {$vy1 - 0.6}] $vx1 $vy1

    # follower: VDD and VSS from the left ends of their bands
    set yc [expr {($dy0 + $dy1) / 2.0}]
    rect metal2 [expr {$dx0 - 2.9}] $dy0 [expr {$dx0 + 0.1}] $dy1
    stack metal2 metal5 [expr {$dx0 - 2.9}] [expr {$yc - 0.8}] [expr {$dx0 - 1.3}] [expr {$yc + 0.8}]
    rect metal5 [expr {$dx0 - 2.9}] [expr {$yc - 0.8}] [expr {$dx0 - 1.3}] [expr {$ytop + 1.6}]
    set yc [expr {($fy0 + $fy1) / 2.0}]
    rect metal2 $xleft $fy0 [expr {$fx0 + 0.1}] $fy1
    stack metal2 metal5 $xleft [expr {$yc - 0.8}] [expr {$xleft + 1.6}] [expr {$yc + 0.8}]
    rect metal5 $xleft $ybot [expr {$xleft + 1.6}] [expr {$yc + 0.8}]

    # ladder: VDD from its decoder rail, VSS from the bottom of its ring
    # (the ring runs 0.1 um above its VSS pin's centre)
    lassign [pinof ladder VDD] ex0 ey0 _ ey1
    set yc [expr {($ey0 + $ey1) / 2.0}]
    rect metal1 [expr {$ex0 - 4.1}] $ey0 $ex0 $ey1
    stack metal1 metal5 [expr {$ex0 - 4.1}] [expr {$yc - 0.8}] [expr {$ex0 - 2.5}] [expr {$yc + 0.8}]
    rect metal5 [expr {$ex0 - 4.1}] [expr {$yc - 0.8}] [expr {$ex0 - 2.5}] [expr {$ytop + 1.6}]
    lassign [pinof ladder VSS] ux0 uy0 _ uy1
    set yc [expr {($uy0 + $uy1) / 2.0 + 0.1}]
    stack metal1 metal5 [expr {$ux0 - 9.9}] [expr {$yc - 0.8}] [expr {$ux0 - 8.3}] [expr {$yc + 0.8}]
    rect metal5 [expr {$ux0 - 9.9}] $ybot [expr {$ux0 - 8.3}] [expr {$yc + 0.8}]

    # mixer: VDD from the top of its riser, VSS from its band on metal4 under
    # the VDD trunk
    lassign [pinof mixin VDD] hx0 _ _ hy1
    stack metal3 metal5 [expr {$hx0 - 0.5}] [expr {$hy1 - 1.6}] [expr {$hx0 + 1.1}] $hy1
    rect metal5 [expr {$hx0 - 0.5}] [expr {$hy1 - 1.6}] [expr {$xvdd + 1.6}] $hy1
    lassign [pinof mixin VSS] kx0 ky0 kx1 ky1
    set yc [expr {($ky0 + $ky1) / 2.0}]
    rect metal2 $kx0 $ky0 [expr {$kx1 + 1.6}] $ky1
    stack metal2 metal4 $kx1 [expr {$yc - 0.8}] [expr {$kx1 + 1.6}] [expr {$yc + 0.8}]
    rect metal4 $kx1 [expr {$yc - 0.8}] [expr {$xvss + 1.6}] [expr {$yc + 0.8}]
    via via4 $xvss [expr {$yc - 0.8}] [expr {$xvss + 1.6}] [expr {$yc + 0.8}]
    rect metal5 $xvss $ybot [expr {$xvss + 1.6}] [expr {$yc + 0.8}]

    # op-amp: VDD on metal5 to the trunk, VSS on metal2 under it
    lassign [pinof opamp VDD] ox0 oy0 ox1 oy1
    set yc [expr {($oy0 + $oy1) / 2.0}]
    rect metal2 $ox0 $oy0 [expr {$ox1 + 2.9}] $oy1
    stack metal2 metal5 [expr {$ox1 + 1.3}] [expr {$yc - 0.8}] [expr {$ox1 + 2.9}] [expr {$yc + 0.8}]
    rect metal5 [expr {$ox1 + 1.3}] [expr {$yc - 0.8}] [expr {$xvdd + 1.6}] [expr {$yc + 0.8}]
    rect metal5 $xvdd [expr {$yc - 0.8}] [expr {$xvdd + 1.6}] [expr {$ytop + 1.6}]
    lassign [pinof opamp VSS] wx0 wy0 _ wy1
    set yc [expr {($wy0 + $wy1) / 2.0}]
    rect metal2 $wx0 $wy0 [expr {$xvss + 1.6}] $wy1
    stack metal2 metal5 $xvss [expr {$yc - 0.8}] [expr {$xvss + 1.6}] [expr {$yc + 0.8}]

    # the remaining ports, labelled over the blocks' own pins: a and b at
    # their right ends, the others at their left
    foreach {cell net name layer} {ssf ifg ifg metal2 ladder G1 G1 metal1 ladder G0 G0 metal1
            ssf ib ib_ssf metal2 mixin ib ib_mix metal2 opamp ib ib_op metal2
            mixin EN EN metal2 mixin a a metal4 mixin b b metal3} {
        lassign [pinof $cell $net] x0 y0 x1 y1
        if {$name in {a b}} {
            pin $name $layer [expr {max($x0, $x1 - 2.0)}] $y0 $x1 $y1
        } else {
            pin $name $layer $x0 $y0 [expr {min($x1, $x0 + 2.0)}] $y1
        }
    }
}

# draw one block, write its .mag and GDS, and count Magic's DRC errors on a
# flat copy (a generator cell alone has pads under the minimum area that
# its wiring covers)
proc build {cell} {
    global drawing
    set drawing $cell
    load $cell -silent
    cellname writeable $cell true
    $cell
    select top cell
    writeall force
    gds write $cell.gds

    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    drc check
    drc catchup
    foreach {rule boxes} [drc listall why] {
        set at {}
        foreach b [lrange $boxes 0 3] {
            lappend at [lmap v [lrange $b 0 1] {expr {$v / 200.0}}]
        }
        puts "$cell: [llength $boxes] x $rule at $at"
    }
    puts "$cell: Magic DRC [drc listall count total]"
    load $cell
    cellname delete ${cell}_flat
}

foreach cell $env(CELLS) {
    build $cell
}
quit -noprompt
