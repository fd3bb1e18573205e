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
# enclose it by 0.03 all round and 0.06 along the longer side
proc via {type x0 y0 x1 y1} {
    set metals {mcon {li metal1} via1 {metal1 metal2} via2 {metal2 metal3}
        via3 {metal3 metal4}}
    foreach metal [dict get $metals $type] {
        rect $metal $x0 $y0 $x1 $y1
    }
    set dx 0.03
    set dy 0.03
    if {$x1 - $x0 > $y1 - $y0} {set dx 0.06} else {set dy 0.06}
    rect $type [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 - $dx}] [expr {$y1 - $dy}]
}

# paint, label and export a port
proc pin {net layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $net c $layer
    port make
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

# Gilbert quad: two rows of nf=2 units in one diffusion strip each,
# ABBA within a row so that each switch pair shares a centroid. Units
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
    set xline1 4.6
    set xvert {lgp -1.3 lgn -2.0}
    set xout {outp 6.8 outn 7.8}
    # tail capacitor: a on its top plate, b on its bottom plate, the a via
    # stack's metal3 1.34 um clear of the capacitor (capm.11); b's via2 sits
    # in the bottom plate's margin at the right, clear of the top plate (capm.8)
    set xstack 9.0
    set xcap 34.5
    set wcap 44.0
    set xtail [dict create a [expr {$xstack + 1.3}] b [expr {$xcap + $wcap / 2.0 + 0.3}]]

    foreach {src row units} $rows {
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
    ring 1.7 $ycentre 8.6 [expr {$rowgap + 2 * 4.29 + 1.2}] p
    set ringbot [expr {$ycentre - ($rowgap + 2 * 4.29 + 1.2) / 2.0}]

    # tail capacitor across a and b: a reaches the top plate on metal4 from a
    # via stack at the left, b the bottom plate through via2 under it. The
    # generator's 30 um limit is a default of its dialog, not a rule.
    device Cab sky130_fd_pr__cap_mim_m3_1 $xcap $ycentre 0 w $wcap l $wcap \
        wmax $wcap lmax $wcap
    set y0 [expr {$yrow(a) - 0.65}]
    set y1 [expr {$yrow(a) + 0.65}]
    via via2 $xstack $y0 [expr {$xstack + 1.3}] $y1
    via via3 $xstack $y0 [expr {$xstack + 1.3}] $y1
    pin a metal4 $xstack $y0 [expr {$xcap - 20.0}] $y1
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
    pin VSS metal1 -2.6 $ys0 6.0 $ys1
}

# gain ladder: four res_high_po bars of one width side by side with a
# dummy at each end, the tap switches below them and the decoder from
# kit cells below the switches. The bars' lengths share no unit and a
# series split would add a contact head (about 58 ohm) at each joint, so
# each resistor is one bar.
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

# super source follower. Top row: the PMOS mirror (1:10:1, the 10 split
# round the two unit devices) and the shunt device M2 in one n-well.
# Middle: the follower M1 in its own p-well over deep n-well, body ring
# on ssfo. Bottom: the NMOS mirror (1:30, the 30 split round the diode).
proc ssf {} {
    set pmirror {dummy 1 MP1 5 MP0 1 MP2 1 MP1 5 dummy 1}
    set nmirror {dummy 1 MN1 20 MN0 1 MN1 20 dummy 1}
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
        if {$name eq "MP0"} {
            set xc [expr {$xd - 0.395}]
            rect metal1 [expr {$xc - 0.115}] [expr {$yp + 1.9}] [expr {$xc + 0.115}] [expr {$yp + 2.3}]
            set xib $xc
        }
        if {$name eq "MP2"} {set xnb [expr {$xd - 0.395}]}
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
            set xc [expr {$xd - 0.24}]
            rect metal1 [expr {$xc - 0.115}] [expr {$yn + 1.9}] [expr {$xc + 0.115}] [expr {$yn + 2.3}]
            set xnb0 $xc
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
    rect metal2 [expr {$xm1 - $half}] [expr {$yf + 1.2}] [expr {$xm1 + $half}] [expr {$yf + 2.3}]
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

# draw one block, write its .mag and GDS, and count Magic's DRC errors on a
# flat copy (a generator cell alone has pads under the minimum area that
# its wiring covers)
proc build {cell} {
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
