namespace eval ::ota {
    # drawing helpers (um, 5 nm grid)
    proc q {v} { return [format %.3f [expr {round($v*200.0)/200.0}]] }
    proc R {layer x1 y1 x2 y2} {
        if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
        if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
        box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
        paint $layer
    }
    # wires: horizontal at y from x1 to x2, vertical at x from y1 to y2 (width w, ends extended w/2)
    proc H {layer y x1 x2 {w 0.26}} {
        set h [expr {$w/2.0}]
        if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
        R $layer [expr {$x1-$h}] [expr {$y-$h}] [expr {$x2+$h}] [expr {$y+$h}]
    }
    proc V {layer x y1 y2 {w 0.26}} {
        set h [expr {$w/2.0}]
        if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
        R $layer [expr {$x-$h}] [expr {$y1-$h}] [expr {$x+$h}] [expr {$y2+$h}]
    }
    # contacts centred at x y
    proc MC {x y} { ;# li-m1
        R mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
        R li [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
        R m1 [expr {$x-0.145}] [expr {$y-0.145}] [expr {$x+0.145}] [expr {$y+0.145}]
    }
    proc V1 {x y} { ;# m1-m2
        R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
        R m1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
        R m2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    }
    proc V2 {x y} { ;# m2-m3
        R via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
        R m2 [expr {$x-0.185}] [expr {$y-0.185}] [expr {$x+0.185}] [expr {$y+0.185}]
        R m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    }
    proc V3 {x y} { ;# m3-m4
        R via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
        R m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
        R m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    }

    # A row of fingers. islands: list of {col gate col gate ... col} (nets, gate labels).
    # bars: dict label -> t|b (which side the gate's poly bar and li strap go).
    # type: nfet nfetlvt pfet pfetlvt. Returns a dict:
    #   cols  : list of {x net}    (m1 stripe centres, stripes span y0..y0+W)
    #   bar,L : {y x1 x2}          (li strap centre y and x extent for label L)
    #   box   : {x1 y1 x2 y2}      diffusion extent
    # Gate bars sit 0.505 um beyond the diffusion; gates of the other side stop 0.13 beyond.
    variable CW 0.29
    variable GB 0.505
    variable dy 0
    proc row {x0 y0 W L type islands bars {gap 0.4}} {
        variable CW ; variable GB
        set cw $CW
        if {[string match n* $type]} {set dt ndiff; set ct ndc} else {set dt pdiff; set ct pdc}
        set res [dict create cols {} gates {}]
        set x $x0
        set gl {}
        foreach isl $islands {
            set xs $x
            set k 0
            foreach tok $isl {
                if {$k % 2 == 0} {
                    set xc [expr {$x + $cw/2.0}]
                    R $ct [expr {$xc-0.085}] [expr {$y0+0.06}] [expr {$xc+0.085}] [expr {$y0+$W-0.06}]
                    R li [expr {$xc-0.085}] [expr {$y0-0.02}] [expr {$xc+0.085}] [expr {$y0+$W+0.02}]
                    R mcon [expr {$xc-0.085}] [expr {$y0+0.06}] [expr {$xc+0.085}] [expr {$y0+$W-0.06}]
                    R m1 [expr {$xc-0.13}] [expr {$y0}] [expr {$xc+0.13}] [expr {$y0+$W}]
                    dict lappend res cols [list $xc $tok]
                    set x [expr {$x + $cw}]
                } else {
                    lappend gl [list $tok $x [expr {$x+$L}]]
                    set x [expr {$x + $L}]
                }
                incr k
            }
            R $dt $xs $y0 $x [expr {$y0+$W}]
            set x [expr {$x + $gap}]
        }
        set x [expr {$x - $gap}]
        # gates
        foreach g $gl {
            lassign $g lab gx1 gx2
            set side [dict get $bars $lab]
            set yt [expr {$y0+$W+0.13}]; set yb [expr {$y0-0.13}]
            if {$side eq "t"} {set yt [expr {$y0+$W+$GB}]} else {set yb [expr {$y0-$GB}]}
            R poly $gx1 $yb $gx2 $yt
            R $type $gx1 $y0 $gx2 [expr {$y0+$W}]
            dict lappend res gates [list $lab $gx1 $gx2]
        }
        # bars
        foreach lab [dict keys $bars] {
            set side [dict get $bars $lab]
            set mine [lsearch -all -inline -index 0 $gl $lab]
            if {![llength $mine]} continue
            set bx1 1e9; set bx2 -1e9
            foreach g $mine {
                lassign $g l gx1 gx2
                set bx1 [expr {min($bx1,$gx1)}]; set bx2 [expr {max($bx2,$gx2)}]
            }
            if {$side eq "t"} {set yb [expr {$y0+$W+$GB}]} else {set yb [expr {$y0-$GB}]}
            R poly $bx1 [expr {$yb-0.165}] $bx2 [expr {$yb+0.165}]
            foreach g $mine {
                lassign $g l gx1 gx2
                R pc [expr {$gx1+0.08}] [expr {$yb-0.085}] [expr {$gx2-0.08}] [expr {$yb+0.085}]
            }
            R li $bx1 [expr {$yb-0.085}] $bx2 [expr {$yb+0.085}]
            dict set res bar,$lab [list $yb $bx1 $bx2]
        }
        dict set res box [list $x0 $y0 $x [expr {$y0+$W}]]
        return $res
    }
    proc colsof {r net} {
        set xs {}
        foreach c [dict get $r cols] { if {[lindex $c 1] eq $net} {lappend xs [lindex $c 0]} }
        return $xs
    }
    # join all columns of net with an m2 track at y (via1 on each stripe)
    proc track {r net y {w 0.26}} {
        set xs [colsof $r $net]
        foreach x $xs { V1 $x $y }
        if {[llength $xs] > 1} { H m2 $y [lindex $xs 0] [lindex $xs end] $w }
        return $xs
    }
    proc rbox {r} { return [dict get $r box] }
    proc bar {r lab} { return [dict get $r bar,$lab] }

    # tap strip: type ptap (psd/psc) or ntap (nsd/nsc); horizontal strip x1..x2 centred y, li + m1 on it
    proc tapstrip {kind x1 x2 y {h 0.5}} {
        if {$kind eq "p"} {set d psd; set c psc} else {set d nsd; set c nsc}
        set hh [expr {$h/2.0}]
        R $d $x1 [expr {$y-$hh}] $x2 [expr {$y+$hh}]
        R $c [expr {$x1+0.12}] [expr {$y-0.085}] [expr {$x2-0.12}] [expr {$y+0.085}]
        R li [expr {$x1+0.04}] [expr {$y-0.085}] [expr {$x2-0.04}] [expr {$y+0.085}]
        R mcon [expr {$x1+0.12}] [expr {$y-0.085}] [expr {$x2-0.12}] [expr {$y+0.085}]
        R m1 [expr {$x1+0.06}] [expr {$y-0.145}] [expr {$x2-0.06}] [expr {$y+0.145}]
    }
    proc vtapstrip {kind x y1 y2 {w 0.5}} {
        if {$kind eq "p"} {set d psd; set c psc} else {set d nsd; set c nsc}
        set hh [expr {$w/2.0}]
        R $d [expr {$x-$hh}] $y1 [expr {$x+$hh}] $y2
        R $c [expr {$x-0.085}] [expr {$y1+0.12}] [expr {$x+0.085}] [expr {$y2-0.12}]
        R li [expr {$x-0.085}] [expr {$y1+0.04}] [expr {$x+0.085}] [expr {$y2-0.04}]
        R mcon [expr {$x-0.085}] [expr {$y1+0.12}] [expr {$x+0.085}] [expr {$y2-0.12}]
        R m1 [expr {$x-0.145}] [expr {$y1+0.06}] [expr {$x+0.145}] [expr {$y2-0.06}]
    }

    # generator cells
    proc mksnake {name l nf} {
        load $name
        sky130::sky130_fd_pr__res_high_po_0p69_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p69_defaults] [list l $l nx $nf snake 1 guard 0]]
        save $name
    }
    # mcon and m1 over a snake's end (its li is 0.69 x 2.16)
    proc headm1 {x y} {
        R mcon [expr {$x-0.265}] [expr {$y-1.0}] [expr {$x+0.265}] [expr {$y+1.0}]
        R m1 [expr {$x-0.295}] [expr {$y-1.06}] [expr {$x+0.295}] [expr {$y+1.06}]
    }
    # place snake cell (finger l, nf fingers at 1.17 pitch) with its first finger at x0 and first end
    # centred at y yh; returns {x0 yh xlast ylast}, the centres of its two ends
    proc psnake {cell l nf x0 yh} {
        set cx [expr {$x0 + ($nf-1)/2.0*1.17}]
        if {$nf % 2} {
            set cy [expr {$yh + $l/2.0 + 1.6}] ; set yl [expr {$cy + $l/2.0 + 1.6}]
        } else {
            set cy [expr {$yh + $l/2.0 + 0.26}] ; set yl $yh
        }
        place $cell $cx $cy
        set xl [expr {$x0 + ($nf-1)*1.17}]
        headm1 $x0 $yh ; headm1 $xl $yl
        return [list $x0 $yh $xl $yl]
    }
    proc mkmim {name w l} {
        load $name
        sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
        save $name
    }
    # place cell with its origin at x y
    proc place {cell x y {name ""}} {
        box values [q $x]um [q $y]um [q $x]um [q $y]um
        if {$name eq ""} { getcell $cell child 0 0 } else { getcell $cell child 0 0 ; identify $name }
    }


    # extend the m1 stripe of column xc of row r to y
    proc ext {r xc y} {
        lassign [rbox $r] x1 y1 x2 y2
        if {$y > $y2} { R m1 [expr {$xc-0.13}] [expr {$y2-0.1}] [expr {$xc+0.13}] [expr {$y+0.16}] } \
        else { R m1 [expr {$xc-0.13}] [expr {$y-0.16}] [expr {$xc+0.13}] [expr {$y1+0.1}] }
    }
    # li patch joining column xc with the gate bar lab (diode or dummy tie)
    proc diode {r xc lab} {
        lassign [rbox $r] x1 y1 x2 y2
        lassign [bar $r $lab] yb bx1 bx2
        if {$yb > $y2} { set ya [expr {$y2-0.1}]; set yz [expr {$yb+0.085}] } else { set ya [expr {$yb-0.085}]; set yz [expr {$y1+0.1}] }
        if {$xc < $bx1} { set xa [expr {$xc-0.085}]; set xz [expr {$bx1+0.1}] } elseif {$xc > $bx2} { set xa [expr {$bx2-0.1}]; set xz [expr {$xc+0.085}] } else { set xa [expr {$xc-0.085}]; set xz [expr {$xc+0.085}] }
        R li $xa $ya $xz $yz
    }
    # contact on gate bar lab at x (li->m1), optionally up to m2
    proc gpad {r lab x {m2 1}} {
        set yb [lindex [bar $r $lab] 0]
        MC $x $yb
        if {$m2} { V1 $x $yb }
        return $yb
    }
    proc by {r lab} { return [lindex [bar $r $lab] 0] }

    # n-tap ring (li only) with outer box x1 y1 x2 y2 and side width w
    proc ntapring {x1 y1 x2 y2 {w 0.5}} {
        foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1+$w}]  $x1 [expr {$y2-$w}] $x2 $y2 \
                                $x1 $y1 [expr {$x1+$w}] $y2  [expr {$x2-$w}] $y1 $x2 $y2] {
            R nsd $a $b $c $d
        }
        set h [expr {$w/2.0}]
        # contacts and li along each side
        R nsc [expr {$x1+0.8}] [expr {$y1+$h-0.085}] [expr {$x2-0.8}] [expr {$y1+$h+0.085}]
        R nsc [expr {$x1+0.8}] [expr {$y2-$h-0.085}] [expr {$x2-0.8}] [expr {$y2-$h+0.085}]
        R nsc [expr {$x1+$h-0.085}] [expr {$y1+0.4}] [expr {$x1+$h+0.085}] [expr {$y2-0.4}]
        R nsc [expr {$x2-$h-0.085}] [expr {$y1+0.4}] [expr {$x2-$h+0.085}] [expr {$y2-0.4}]
        R li [expr {$x1+$h-0.085}] [expr {$y1+$h-0.085}] [expr {$x2-$h+0.085}] [expr {$y1+$h+0.085}]
        R li [expr {$x1+$h-0.085}] [expr {$y2-$h-0.085}] [expr {$x2-$h+0.085}] [expr {$y2-$h+0.085}]
        R li [expr {$x1+$h-0.085}] [expr {$y1+$h-0.085}] [expr {$x1+$h+0.085}] [expr {$y2-$h+0.085}]
        R li [expr {$x2-$h-0.085}] [expr {$y1+$h-0.085}] [expr {$x2-$h+0.085}] [expr {$y2-$h+0.085}]
    }
    proc lab {name layer x y} {
        R $layer [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
        box values [q $x]um [q $y]um [q $x]um [q $y]um
        label $name c $layer
        port make
    }

    # m1 strap over a gate bar with mcons at gate centres, broken where the listed m1 stripes cross it
    proc strap {r lab crossing} {
        lassign [bar $r $lab] yb bx1 bx2
        set cuts [lsort -real $crossing]
        set segs {}
        set a $bx1
        foreach c $cuts {
            if {$c < $bx1 - 0.3 || $c > $bx2 + 0.3} continue
            lappend segs [list $a [expr {$c-0.27}]]
            set a [expr {$c+0.27}]
        }
        lappend segs [list $a $bx2]
        foreach s $segs {
            lassign $s sa sz
            set n 0
            foreach g [dict get $r gates] {
                lassign $g l gx1 gx2
                if {$l ne $lab} continue
                set gc [expr {($gx1+$gx2)/2.0}]
                if {$gc-0.115 >= $sa && $gc+0.115 <= $sz} {
                    R mcon [expr {$gc-0.085}] [expr {$yb-0.085}] [expr {$gc+0.085}] [expr {$yb+0.085}]
                    incr n
                }
            }
            if {$n > 0} { R m1 $sa [expr {$yb-0.145}] $sz [expr {$yb+0.145}] }
        }
    }

    # a y of the input-pair region as first laid out (pair at PY 35.4), moved with the pair
    proc Y {v} { variable dy; return [expr {$v + $dy}] }

# the cell
    # draws cell ota (and its subcells ota_*) in the current Magic session
    proc draw {} {
        # placement
        # Finger widths keep each device in the model bin of its schematic W (the kit bins on the whole W,
        # while each drawn finger is extracted as a device of its own): fingers of 7 um or more wherever the
        # schematic's W is.
        # resistors as kit snakes (one device each, contacts at the two ends only); finger lengths so that
        # Magic's extracted l (fingers plus bends) is the schematic's: 16.99, 93.48, 55.03, 40.01, 32.01
        mksnake ota_rd 8.0 2
        mksnake ota_rdr 8.58 11
        mksnake ota_rs 7.87 7
        mksnake ota_rz1 9.86 4
        mksnake ota_rz2 7.86 4
        mkmim ota_mim21 21 21
        mkmim ota_mim16 16 16
        load ota
        set TOP 58.0
        # column L: input pair (own n-well on tail), rings
        set PX 4.0 ; set PY 34.47
        variable dy
        set dy [expr {$PY - 35.4}]
        set pair [row $PX $PY 12.5 1 pfetlvt {{tail DL tail A f2 A tail B f1 B tail B f1 B tail A f2 A tail A f2 A tail B f1 B tail B f1 B tail A f2 A tail DR tail}} {DL t DR t A t B b}]
        # XMT above the pair (7 x 7.43): its tail columns straight over the pair's c5, c7, c9, c11
        set TX [expr {$PX + 5*1.29}]
        set xmt [row $TX [expr {$TOP-7.43}] 7.43 1 pfetlvt {{tail G vdd G tail G vdd G tail G vdd G tail G vdd}} {G b}]
        # sinks XMS1 (outer) / XMS2 (inner), A B B A, 11 um fingers
        set SX 4.0 ; set SY 18.77
        set snk [row $SX $SY 11 2 nfet {{s1 G f1} {f2 G s2 G f2} {f1 G s1}} {G b}]
        # cascodes XMC1 / XMC2, one 10 um finger each
        set CX 17.0 ; set CY [expr {$SY + 1.0}]
        set cas [row $CX $CY 10 0.5 nfetlvt {{f1 G m} {f2 G n}} {G b}]
        # top band (vdd well)
        # XMBF, XMBC, XMBS (5 um each)
        set pbb [row 21.0 [expr {$TOP-5}] 5 1 pfetlvt {{sg G vdd G vcn} {vdd G vbn}} {G b}]
        # XMPD (1 x 10) and XMPM (2 x 10)
        set pba [row 30.2 [expr {$TOP-10}] 10 1 pfetlvt {{pb G vdd G nbias G vdd}} {G b}]
        set MX 38.0
        set mir [row $MX [expr {$TOP-2}] 2 2 pfetlvt {{m G m G vdd G p G vdd G m G m}} {G b}]
        set QX 53.0
        set pb1 [row $QX [expr {$TOP-5.71}] 5.71 1 pfetlvt {{vq G vdd}} {G b}]
        set UX 55.5
        set u2 [row $UX [expr {$TOP-0.42}] 0.42 8 pfet {{su G vdd}} {G b}]
        set OX 76.0
        set p6 [row $OX [expr {$TOP-10}] 10 1 pfetlvt {{out G vdd G out G vdd G out}} {G b}]
        # XMN6 (1 x 10) right of CC1
        set n6 [row 83.2 36.5 10 1 nfetlvt {{out G vss}} {G t}]
        # bottom NMOS bias row (column M)
        set NY 3.0
        set sr  [row 34.5 $NY 4 2 nfet {{sg G sr}} {G t}]
        set cb  [row 37.5 $NY 0.5 2 nfet {{vss G vcn}} {G t}]
        set nbr [row 40.5 $NY 2 1 nfet {{nbias G vss} {ns G pb G ns G pb G ns}} {G t}]
        set ur  [row 48.5 $NY 1 1 nfet {{vss U3 su} {nbias U1 pb}} {U3 t U1 t}]
        set bk  [row 52.5 $NY 0.5 1 nfet {{vss G vbp}} {G t}]
        set nb1 [row 54.5 $NY 1.43 1 nfetlvt {{vss G vm}} {G t}]
        # class AB and its bias (column M, upper)
        set nbc [row 40.0 40.0 2 0.5 nfetlvt {{vm G vbn} {p G n}} {G t}]
        set pcr [row 47.5 44.0 4 0.5 pfetlvt {{p G n}} {G b}]
        set pb2 [row 52.0 44.0 4 0.5 pfetlvt {{vq G vbp}} {G b}]
        # resistor bank above the vss rail (column L): RD1, RD2, RDR, RS; first ends at y 3.3
        set HB 3.3
        set res [dict create]
        dict set res RD1 [psnake ota_rd 8.0 2 3.0 $HB]
        dict set res RD2 [psnake ota_rd 8.0 2 5.94 $HB]
        dict set res RDR [psnake ota_rdr 8.58 11 8.88 $HB]
        dict set res RS  [psnake ota_rs 7.87 7 22.35 $HB]
        # RZ1, RZ2 under the MIMs, both ends at the bottom
        dict set res RZ1 [psnake ota_rz1 9.86 4 61.0 25.3]
        dict set res RZ2 [psnake ota_rz2 7.86 4 61.0 5.2]
        # MIMs (column R)
        set C1X 71.0 ; set C1Y 30.5
        place ota_mim21 $C1X $C1Y
        set C2X 68.5 ; set C2Y 10.2
        place ota_mim16 $C2X $C2Y

        # routing
        set XR 86.0
        set YT 60.2
        # rails
        R m1 0 0 $XR 1.2
        tapstrip p 0.3 [expr {$XR-0.3}] 0.6
        R m1 0 58.7 $XR $YT
        R nwell 10.0 50.39 82.0 59.9
        R nwell 30.0 47.8 34.6 59.9
        R nwell 75.6 47.6 81.9 59.9
        tapstrip n 10.4 81.5 59.45
        foreach r [list $xmt $pbb $pba $mir $pb1 $u2 $p6] {
            foreach x [colsof $r vdd] { ext $r $x 58.9 }
        }
        # input pair: n-well on tail with an n+ ring, p+ ring on vss outside it
        R nwell 2.92 [Y 33.65] 28.59 [Y 49.65]
        ntapring 3.1 [Y 33.83] 28.41 [Y 49.47]
        foreach x [colsof $xmt tail] { ext $pair $x [expr {$TOP-7.43+0.1}] ; MC $x [Y 49.22] }
        track $pair tail [Y 41.65]
        track $pair f1 [Y 38.5]
        track $pair f2 [Y 44.8]
        diode $pair 4.145 DL
        diode $pair 27.365 DR
        # p+ tap left of the sinks, going on as the left side of the p+ ring; riser to the vss rail
        vtapstrip p 2.3 $SY [Y 50.45]
        V m1 2.3 1.0 [expr {$SY+0.2}] 0.29
        R psd 2.05 [Y 32.85] 29.39 [Y 33.35]
        R psd 2.05 [Y 49.95] 29.39 [Y 50.45]
        R psd 28.89 [Y 32.85] 29.39 [Y 50.45]
        R psc 2.8 [Y 33.015] 28.6 [Y 33.185]
        R psc 2.8 [Y 50.115] 28.6 [Y 50.285]
        R psc 29.055 [Y 33.6] 29.225 [Y 49.7]
        R li 2.215 [Y 33.015] 29.225 [Y 33.185]
        R li 2.215 [Y 50.115] 29.225 [Y 50.285]
        R li 29.055 [Y 33.015] 29.225 [Y 50.285]
        # inp (top bar) and inn (bottom bar) to the left edge on m2
        gpad $pair A 6.08
        H m2 [by $pair A] 0.13 25.5
        foreach x {8.66 14.5 17.0 21.5} { V1 $x [by $pair A] }
        gpad $pair B 8.66
        H m2 [by $pair B] 0.13 10.0
        V1 10.0 [by $pair B]
        # f1 / f2 buses below the pair
        set F1Y [Y 31.5] ; set F2Y [Y 32.3]
        foreach x {9.305 22.205} { ext $pair $x $F1Y ; V1 $x $F1Y }
        foreach x {6.725 24.785} { ext $pair $x $F2Y ; V1 $x $F2Y }
        foreach r [list $snk $cas] {
            foreach x [colsof $r f1] { ext $r $x $F1Y ; V1 $x $F1Y }
            foreach x [colsof $r f2] { ext $r $x $F2Y ; V1 $x $F2Y }
        }
        R m1 6.565 [expr {$F2Y-0.16}] 7.285 [expr {$F2Y+0.16}]
        R m2 6.565 [expr {$F2Y-0.16}] 7.285 [expr {$F2Y+0.16}]
        H m2 $F1Y 6.435 22.205
        H m2 $F2Y 6.725 24.785
        # top band: XMT gate, pb diode, current-source drains to the trunks
        set YPBT [by $xmt G]
        gpad $xmt G 18.98
        H m2 $YPBT 18.98 30.345
        diode $pba 30.345 G
        V1 30.345 $YPBT
        MC 21.79 [by $pbb G] ; V m1 21.79 [by $pbb G] $YPBT ; V1 21.79 $YPBT
        # trunks (m1) down column M: pb 30.345, nbias 32.925, sg 35.5, vcn 36.2, vbn 36.9
        set YNB 10.4 ; set YPB 11.2 ; set YSG 8.3 ; set YVC 9.0
        ext $pba 30.345 $YPB ; V1 30.345 $YPB
        ext $pba 32.925 $YNB ; V1 32.925 $YNB
        foreach {x y xt yend} {21.145 50.75 35.5 8.3  23.725 51.35 36.2 9.0  25.705 51.95 36.9 45.0} {
            ext $pbb $x $y ; V1 $x $y ; H m2 $y $x $xt ; V1 $xt $y
            V m1 $xt $y $yend ; V1 $xt $yend
        }
        # nbias to the start-up PMOS gate
        V1 32.925 52.8 ; H m2 52.8 32.925 63.3
        V m2 63.3 52.8 [by $u2 G]
        gpad $u2 G 63.3
        # sinks
        gpad $snk G 13.5
        set ysg [by $snk G]
        H m2 $ysg 13.5 35.5 ; V1 35.5 $ysg
        lassign [dict get $res RD1] - - x1 hb
        V1 $x1 $hb ; V m2 $x1 $hb [expr {$SY+0.5}] ; V1 $x1 [expr {$SY+0.5}]
        V1 4.145 [Y 30.2] ; V1 14.685 [Y 30.2] ; H m2 [Y 30.2] 4.145 14.685
        lassign [dict get $res RD2] - - x2 hb
        V1 $x2 $hb ; V m2 $x2 $hb [expr {$SY-1.2}] ; H m2 [expr {$SY-1.2}] $x2 9.415
        V1 9.415 [expr {$SY-1.2}] ; ext $snk 9.415 [expr {$SY-1.2}]
        # cascodes: gate vcn, drains m and n
        gpad $cas G 18.28
        H m2 [by $cas G] 18.28 36.2 ; V1 36.2 [by $cas G]
        set YM [expr {$CY+7.5}] ; set YNC [expr {$CY+6.3}]
        V1 17.935 $YM ; H m2 $YM 17.935 38.145 ; V1 38.145 $YM
        V1 19.415 $YNC ; H m2 $YNC 19.415 42.415 ; V1 42.415 $YNC
        # resistor bank: first ends to the vss rail, far ends of RDR (sr) and RS (ns)
        foreach name {RD1 RD2 RDR RS} {
            lassign [dict get $res $name] x0 y0
            R m1 [expr {$x0-0.295}] 1.0 [expr {$x0+0.295}] $y0
        }
        lassign [dict get $res RDR] - - xl yl
        V1 $xl $yl ; H m2 $yl $xl 36.935 ; V1 36.935 $yl ; ext $sr 36.935 $yl
        lassign [dict get $res RS] - - xl yl
        V1 $xl $yl ; H m2 $yl $xl 47.785
        foreach x [colsof $nbr ns] { ext $nbr $x $yl ; V1 $x $yl }
        # bottom NMOS row
        diode $sr 34.645 G ; ext $sr 34.645 $YSG ; V1 34.645 $YSG ; H m2 $YSG 34.645 35.5
        diode $cb 39.935 G ; ext $cb 39.935 $YVC ; V1 39.935 $YVC ; H m2 $YVC 36.2 39.935
        diode $nbr 40.645 G ; ext $nbr 40.645 $YNB ; V1 40.645 $YNB
        foreach x [colsof $nbr pb] { ext $nbr $x $YPB ; V1 $x $YPB }
        foreach r [list $cb $nbr $ur $bk $nb1] { foreach x [colsof $r vss] { ext $r $x 1.0 } }
        ext $ur 50.625 $YNB ; V1 50.625 $YNB
        ext $ur 51.915 $YPB ; V1 51.915 $YPB
        gpad $ur U3 49.29 0 ; V m1 49.29 [by $ur U3] $YNB ; V1 49.29 $YNB
        gpad $ur U1 51.27 ; H m2 [by $ur U1] 49.935 51.27 ; V1 49.935 [by $ur U1]
        gpad $bk G 53.29 0 ; V m1 53.29 [by $bk G] $YNB ; V1 53.29 $YNB
        H m2 $YNB 32.925 53.29
        H m2 $YPB 30.345 51.915
        # nbias out to the right edge over the vss rail
        V m2 53.29 $YNB 0.6 ; H m2 0.6 53.29 [expr {$XR-0.13}]
        diode $nb1 55.935 G
        # mirror XMP3/XMP4 (gate m), T_m down to the cascode drain m
        diode $mir 38.145 G
        diode $mir 51.885 G
        track $mir m 57.0
        ext $mir 38.145 $YM
        # vbn: XMBS drain to XMNB2 (diode) and XMNC gate
        H m2 45.0 36.9 40.935
        diode $nbc 40.935 G
        ext $nbc 40.935 45.0 ; V1 40.935 45.0
        # vm: XMNB1 (diode, bottom row) to XMNB2 source
        ext $nb1 55.935 12.0 ; V1 55.935 12.0 ; H m2 12.0 40.145 55.935 ; V1 40.145 12.0
        ext $nbc 40.145 12.0
        # n: cascode drain -> XMNC source, XMPC drain, XMN6 gate, RZ1
        set YN 43.7 ; set YP 49.0
        ext $nbc 42.415 $YNC
        ext $nbc 42.415 $YN ; V1 42.415 $YN
        ext $pcr 48.435 $YN ; V1 48.435 $YN
        H m2 $YN 42.415 84.0
        V m2 84.0 $YN [by $n6 G]
        gpad $n6 G 84.0
        # p: mirror drain -> XMNC drain, XMPC source and well, XMP6 gate, RZ2
        ext $mir 45.015 $YP ; V1 45.015 $YP
        ext $nbc 41.625 $YP ; V1 41.625 $YP
        ext $pcr 47.645 $YP ; V1 47.645 $YP
        gpad $p6 G 76.79
        V m2 76.79 [by $p6 G] $YP
        H m2 $YP 41.625 76.79
        # XMPC well (p) with its tap on the left
        R nwell 46.17 43.82 48.76 48.18
        vtapstrip n 46.6 44.0 48.0
        V m1 46.6 47.9 $YP ; V1 46.6 $YP
        # vq: XMPB1 (diode) -> XMPB2 source and well
        diode $pb1 53.145 G
        R nwell 50.92 43.82 53.26 48.18
        vtapstrip n 51.35 44.0 48.0
        ext $pb1 53.145 48.5 ; ext $pb2 52.145 48.5
        H m1 48.5 51.35 53.145 ; V m1 51.35 47.9 48.5
        # vbp: XMPB2 (diode) -> XMPC gate, XMBK drain
        diode $pb2 52.935 G
        R li 48.2 [expr {[by $pcr G]-0.085}] 52.4 [expr {[by $pcr G]+0.085}]
        ext $pb2 52.935 42.5 ; H m1 42.5 52.935 53.935
        ext $bk 53.935 42.5
        # su: XMU2 drain -> XMU3 drain, XMU1 gate
        ext $ur 49.935 49.5 ; V1 49.935 49.5 ; H m2 49.5 49.935 55.645 ; V1 55.645 49.5
        ext $u2 55.645 49.5
        # substrate taps away from the rails
        # between sinks and cascodes, tied over m2 to the left tap
        vtapstrip p 15.9 [expr {$SY+0.5}] [expr {$SY+11}]
        V1 2.3 [Y 29.5] ; V1 15.9 [Y 29.5] ; H m2 [Y 29.5] 2.3 15.9
        # under XMNB2/XMNC (li only), fed from a riser at x 57
        R psd 39.6 39.05 43.2 39.55
        R psc 39.8 39.215 43.0 39.385
        R li 39.7 39.215 43.65 39.385
        MC 43.5 39.3 ; V1 43.5 39.3
        V m1 57.0 1.0 39.3 ; V1 57.0 39.3 ; H m2 39.3 43.5 57.0
        # XMN6: tap strip on its right, riser on the right edge
        vtapstrip p 85.4 36.5 46.5
        V m1 85.4 1.0 36.6 0.5
        ext $n6 84.635 36.0 ; H m1 36.0 84.635 85.4
        # out: XMP6 drains, XMN6 drain, MIM top plates, to the right edge
        track $p6 out 50.5
        H m2 50.5 81.305 [expr {$XR-0.13}]
        ext $n6 83.345 50.5 ; V1 83.345 50.5
        # RZ1 (under CC1): zn - RZ1 - n ; RZ2 (under CC2): zp - RZ2 - p
        # the bottom plates are reached on m3 tabs left of the caps (no via2 under capm)
        foreach name {RZ1 RZ2} {
            lassign [dict get $res $name] x0 y0
            set yz [q [expr {$y0+0.45}]]
            V1 $x0 $yz ; H m2 $yz 59.1 $x0
            R m3 58.8 [expr {$yz-0.4}] 59.65 [expr {$yz+0.4}] ; V2 59.1 $yz
        }
        lassign [dict get $res RZ1] - - xl yl
        set yb [q [expr {$yl-0.45}]]
        V1 $xl $yb ; H m2 $yb 57.8 $xl ; V m2 57.8 $yb $YN
        lassign [dict get $res RZ2] - - xl yl
        set yb [q [expr {$yl-0.45}]]
        V1 58.5 $YP ; V m1 58.5 $YP $yb ; V1 58.5 $yb ; H m2 $yb 58.5 $xl ; V1 $xl $yb
        # MIM top plates (out): CC2 to CC1 on m4, CC1 down to m2 and over to XMN6's drain
        R m4 66.0 17.5 68.0 20.7
        R m4 78.6 40.5 80.4 43.0
        R m3 78.7 42.4 81.0 43.2
        V3 79.1 42.8 ; V2 80.6 42.8
        H m2 42.8 80.6 83.345 ; V1 83.345 42.8
        # m1 straps over the long gate bars
        strap $pair A [colsof $xmt tail]
        strap $pair B {9.305 22.205}
        strap $xmt G [colsof $xmt tail]
        strap $snk G {9.415}
        strap $cas G {}
        strap $pbb G {21.145 23.725 25.705}
        strap $pba G {30.345 32.925}
        strap $mir G {38.145 45.015}
        strap $p6 G {}
        # ports
        lab inp m2 0.3 [by $pair A]
        lab inn m2 0.3 [by $pair B]
        lab out m2 [expr {$XR-0.3}] 50.5
        lab nbias m2 [expr {$XR-0.3}] 0.6
        lab vdd m1 [expr {$XR/2}] 59.45
        lab vss m1 20.0 0.6

    }
}

# standalone: build, check, write
if {![info exists ::ota_lib_only]} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    file mkdir [file join $root build layout]
    cd [file join $root build layout]
    foreach f [glob -nocomplain ota.mag ota_*.mag] { file delete $f }
    ota::draw
    select top cell
    drc check
    drc catchup
    set errs 0
    foreach {why boxes} [drc listall why] {
        puts "DRC: $why at [lrange $boxes 0 2]"
        incr errs [llength $boxes]
    }
    save ota
    gds write ota
    puts "ota: wrote [file join [pwd] ota.gds], $errs DRC error tiles"
    if {$errs > 0} { exit 1 }
    quit -noprompt
}
