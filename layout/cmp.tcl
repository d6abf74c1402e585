proc cmp_rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc cmp_dev {name type x y args} {
    set p [dict merge [sky130::${type}_defaults] $args]
    catch {set p [sky130::${type}_check $p]}
    set cell ${type}_[magic::get_gencell_hash $p]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        cellname create $cell
        pushstack $cell
        sky130::${type}_draw $p
        property library sky130
        property gencell $type
        property parameters $p
        popstack
    }
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

# via stacks, painted after all wiring
proc cmp_via1 {x y} {
    global cmp_vias
    lappend cmp_vias [list 1 $x $y]
}

proc cmp_via2 {x y} {
    global cmp_vias
    lappend cmp_vias [list 2 $x $y]
}

proc cmp_stack {x y} {
    cmp_via1 $x $y
    cmp_via2 $x $y
}

proc cmp_paint_vias {} {
    global cmp_vias
    foreach v $cmp_vias {
        lassign $v k x y
        if {$k == 1} {
            cmp_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            cmp_rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
        } else {
            cmp_rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
            cmp_rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
        }
    }
    foreach v $cmp_vias {
        lassign $v k x y
        if {$k == 1} {
            cmp_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        } else {
            cmp_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        }
    }
}

# horizontal m2 track, vertical m3 column
proc cmp_h2 {x1 x2 y} {
    cmp_rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc cmp_v3 {x y1 y2} {
    cmp_rect metal3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

proc cmp_port {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

proc draw_cmp {} {
    global cmp_vias
    set cmp_vias {}
    load cmp
    set oldsnap [snap]
    set oldunits [units]
    snap internal
    units internal
    set pitch 2.3
    set x0 1.6
    set xr 28.0
    set top 17.1
    # row origins
    set yn0 2.455
    set yn1 6.855
    set yp1 11.6
    set yp0 14.655

    set n18 sky130_fd_pr__nfet_01v8
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set p18 sky130_fd_pr__pfet_01v8
    set plvt sky130_fd_pr__pfet_01v8_lvt
    set top1 {nf 1 guard 0 topc 1 botc 0}
    set bot1 {nf 1 guard 0 topc 0 botc 1}
    for {set i 0} {$i < 12} {incr i} {
        set x($i) [expr {$x0 + $i * $pitch}]
    }

    # bias and mirror (gates up)
    cmp_dev MTN $n18 $x(0) $yn0 w 2 l 1 {*}$top1
    cmp_dev MB1 $n18 $x(1) $yn0 w 2 l 1 {*}$top1
    cmp_dev MB2 $n18 $x(2) $yn0 w 2 l 1 {*}$top1
    cmp_dev MML $nlvt $x(3) $yn0 w 2 l 1 {*}$top1
    cmp_dev MMR $nlvt $x(4) $yn0 w 2 l 1 {*}$top1
    # quarter tail unit, gate level with the bar
    cmp_dev MTN2 $n18 $x(5) [expr {$yn0 + 0.75}] w 0.5 l 1 {*}$top1
    # n pair, abba
    cmp_dev MN1a $nlvt $x(2) $yn1 w 4 l 0.5 {*}$top1
    cmp_dev MN2a $nlvt $x(3) $yn1 w 4 l 0.5 {*}$top1
    cmp_dev MN2b $nlvt $x(4) $yn1 w 4 l 0.5 {*}$top1
    cmp_dev MN1b $nlvt $x(5) $yn1 w 4 l 0.5 {*}$top1
    # second stage beside the pairs: short r and s
    cmp_dev MS $nlvt $x(6) $yn1 w 1 l 0.25 {*}$top1
    cmp_dev MIN $n18 $x(7) $yn1 w 0.5 l 0.15 {*}$top1
    cmp_dev MSL $plvt $x(6) $yp1 w 2 l 1 {*}$top1
    cmp_dev MIP $p18 $x(7) $yp1 w 1 l 0.15 {*}$top1
    # p pair, abba (gates down)
    cmp_dev MP1a $plvt $x(2) $yp1 w 2 l 1 {*}$bot1
    cmp_dev MP2a $plvt $x(3) $yp1 w 2 l 1 {*}$bot1
    cmp_dev MP2b $plvt $x(4) $yp1 w 2 l 1 {*}$bot1
    cmp_dev MP1b $plvt $x(5) $yp1 w 2 l 1 {*}$bot1
    # loads, bias and tail sources (gates down)
    cmp_dev MLA $plvt $x(0) $yp0 w 2 l 1 {*}$bot1
    cmp_dev MCA $plvt $x(1) $yp0 w 2 l 1 {*}$bot1
    cmp_dev MCB $plvt $x(2) $yp0 w 2 l 1 {*}$bot1
    cmp_dev MLB $plvt $x(3) $yp0 w 2 l 1 {*}$bot1
    cmp_dev MPB1 $plvt $x(4) $yp0 w 2 l 1 {*}$bot1
    cmp_dev MPB2 $plvt $x(5) $yp0 w 2 l 1 {*}$bot1
    for {set i 1} {$i <= 4} {incr i} {
        cmp_dev MTP$i $plvt $x([expr {$i + 5}]) $yp0 w 2 l 1 {*}$bot1
    }

    # well and taps
    cmp_rect nwell 0.2 10.2 [expr {$xr - 0.2}] $top
    cmp_rect psd 0.5 0.15 [expr {$xr - 0.5}] 0.65
    cmp_rect psc 0.7 0.315 [expr {$xr - 0.7}] 0.485
    cmp_rect locali 0.5 0.235 [expr {$xr - 0.5}] 0.565
    cmp_rect viali 0.8 0.315 [expr {$xr - 0.8}] 0.485
    cmp_rect nsd 0.5 16.4 [expr {$xr - 0.5}] 16.9
    cmp_rect nsc 0.7 16.565 [expr {$xr - 0.7}] 16.735
    cmp_rect locali 0.5 16.485 [expr {$xr - 0.5}] 16.815
    cmp_rect viali 0.8 16.565 [expr {$xr - 0.8}] 16.735
    # rails
    cmp_rect metal1 0 0 $xr 0.8
    cmp_rect metal1 0 16.25 $xr $top

    # sources to rails
    foreach i {0 2 3 4} {
        cmp_rect metal1 [expr {$x($i) + 0.53}] 0.8 [expr {$x($i) + 0.76}] 1.4
    }
    cmp_rect metal1 [expr {$x(6) + 0.155}] 0.8 [expr {$x(6) + 0.385}] 6.5
    cmp_rect metal1 [expr {$x(7) - 0.335}] 0.8 [expr {$x(7) - 0.105}] 6.75
    for {set i 0} {$i <= 9} {incr i} {
        cmp_rect metal1 [expr {$x($i) + 0.53}] 15.75 [expr {$x($i) + 0.76}] 16.25
    }

    # gate bars: nbias, l (n side); da, db, pb (p side)
    cmp_rect metal1 0 3.445 [expr {$x(2) + 0.48}] 3.775
    cmp_rect metal1 [expr {$x(3) - 0.76}] 3.445 [expr {$x(4) + 0.48}] 3.775
    cmp_rect metal1 [expr {$x(0) - 0.76}] 13.35 [expr {$x(1) + 0.48}] 13.68
    cmp_rect metal1 [expr {$x(2) - 0.48}] 13.35 [expr {$x(3) + 0.48}] 13.68
    cmp_rect metal1 [expr {$x(4) - 0.76}] 13.35 [expr {$x(9) + 0.48}] 13.68
    # diodes
    cmp_rect metal1 [expr {$x(3) - 0.76}] 3.25 [expr {$x(3) - 0.53}] 3.5
    foreach i {0 3 4 5} {
        cmp_rect metal1 [expr {$x($i) - 0.76}] 13.6 [expr {$x($i) - 0.53}] 13.9
    }
    # quarter tail unit: source, gate pad
    cmp_rect metal1 [expr {$x(5) - 0.76}] 0.8 [expr {$x(5) - 0.53}] 3.0
    cmp_rect metal1 [expr {$x(5) - 0.48}] 3.445 [expr {$x(5) + 0.48}] 3.775
    cmp_rect metal1 [expr {$x(5) - 0.145}] 3.445 [expr {$x(5) + 0.145}] 4.46
    # pbm link
    cmp_rect metal1 [expr {$x(1) + 0.53}] 2.71 [expr {$x(2) - 0.53}] 3.01
    # gate pads of small devices
    cmp_rect metal1 [expr {$x(6) - 0.145}] 7.36 [expr {$x(6) + 0.145}] 8.96
    cmp_rect metal1 [expr {$x(7) - 0.145}] 7.11 [expr {$x(7) + 0.145}] 8.36
    cmp_rect metal1 [expr {$x(6) - 0.145}] 12.59 [expr {$x(6) + 0.145}] 13.68
    cmp_rect metal1 [expr {$x(7) - 0.145}] 12.2 [expr {$x(7) + 0.145}] 12.6
    # pair gates
    foreach i {2 3 4 5} {
        cmp_rect metal1 [expr {$x($i) - 0.15}] 8.86 [expr {$x($i) + 0.15}] 10.575
    }

    # tn
    cmp_stack [expr {$x(0) - 0.645}] 2.30
    cmp_v3 [expr {$x(0) - 0.645}] 2.30 5.3
    cmp_via2 [expr {$x(0) - 0.645}] 5.3
    cmp_h2 [expr {$x(0) - 0.645}] [expr {$x(5) + 0.645}] 5.3
    cmp_via1 [expr {$x(5) + 0.645}] 3.05
    cmp_rect metal2 [expr {$x(5) + 0.495}] 3.05 [expr {$x(5) + 0.795}] 5.3
    # nbias to MTN2
    cmp_via1 4.6 3.61
    cmp_rect metal2 4.45 3.61 4.75 4.45
    cmp_h2 4.45 $x(5) 4.3
    cmp_via1 $x(5) 4.3
    foreach i {2 3 4 5} {cmp_via1 [expr {$x($i) + 0.395}] 5.3}
    # da
    cmp_h2 $x(0) [expr {$x(5) - 0.395}] 7.5
    cmp_via1 [expr {$x(2) - 0.395}] 7.5
    cmp_via1 [expr {$x(5) - 0.395}] 7.5
    cmp_via2 $x(0) 7.5
    cmp_v3 $x(0) 7.5 13.515
    cmp_stack $x(0) 13.515
    # db
    set xdb [expr {$x(3) - 0.395}]
    cmp_h2 $xdb [expr {$x(4) - 0.395}] 8.1
    cmp_stack $xdb 8.1
    cmp_via1 [expr {$x(4) - 0.395}] 8.1
    cmp_v3 $xdb 8.1 13.515
    cmp_stack $xdb 13.515
    # pb
    set xpb 12.3
    cmp_via1 [expr {$x(1) - 0.645}] 1.74
    cmp_h2 [expr {$x(1) - 0.645}] $xpb 1.74
    cmp_via2 $xpb 1.74
    cmp_v3 $xpb 1.74 13.515
    cmp_stack $xpb 13.515
    # tp
    set xtp [expr {$x(5) + 0.645}]
    foreach i {2 3 4 5} {cmp_via1 [expr {$x($i) + 0.645}] 11.78}
    cmp_h2 [expr {$x(2) + 0.645}] $xtp 11.78
    cmp_via2 $xtp 11.78
    cmp_v3 $xtp 11.78 14.3
    cmp_via2 $xtp 14.3
    foreach i {6 7 8 9} {cmp_via1 [expr {$x($i) - 0.645}] 14.3}
    cmp_h2 $xtp [expr {$x(9) - 0.645}] 14.3
    # l
    set xl [expr {$x(2) - 0.645}]
    cmp_stack $xl 14.86
    cmp_v3 $xl 3.61 14.86
    # l below tp: tp shields r from l
    cmp_stack $xl 11.22
    cmp_h2 $xl [expr {$x(5) - 0.645}] 11.22
    cmp_via1 [expr {$x(5) - 0.645}] 11.22
    cmp_via2 $xl 3.61
    cmp_h2 $xl $x(3) 3.61
    cmp_via1 $x(3) 3.61
    # r
    set xr3 [expr {$x(4) - 0.645}]
    set xrc [expr {$x(1) - 0.645}]
    cmp_stack $xr3 2.30
    cmp_v3 $xr3 2.30 12.34
    cmp_via2 $xr3 8.8
    cmp_h2 $xr3 $x(6) 8.8
    cmp_via1 $x(6) 8.8
    cmp_stack $xr3 12.34
    cmp_h2 $xrc $xr3 12.34
    cmp_via1 [expr {$x(3) - 0.645}] 12.34
    cmp_via2 $xrc 12.34
    cmp_v3 $xrc 12.34 14.86
    cmp_stack $xrc 14.86
    # s
    set xs [expr {$x(6) - 0.27}]
    cmp_stack $xs 6.7
    cmp_v3 $xs 6.7 12.4
    cmp_via2 $xs 8.2
    cmp_h2 $xs $x(7) 8.2
    cmp_via1 $x(7) 8.2
    cmp_via2 $xs 12.4
    cmp_h2 [expr {$x(6) - 0.645}] $x(7) 12.4
    cmp_via1 [expr {$x(6) - 0.645}] 11.9
    cmp_rect metal2 [expr {$x(6) - 0.835}] 11.71 [expr {$xs + 0.19}] 12.59
    cmp_via1 $x(7) 12.4
    # vdd of the second stage
    set xv [expr {$x(6) + 0.645}]
    cmp_stack $xv 11.6
    cmp_v3 $xv 11.6 16.6
    cmp_stack $xv 16.6
    cmp_h2 $xv [expr {$x(7) - 0.22}] 11.6
    cmp_via1 [expr {$x(7) - 0.22}] 11.6
    # outp
    set xo [expr {$x(7) + 0.22}]
    cmp_via2 $xo 2.30
    cmp_v3 $xo 2.30 10.7
    cmp_via1 $xo 6.75
    cmp_via2 $xo 6.75
    cmp_stack $xo 10.7
    cmp_rect metal1 [expr {$xo - 0.115}] 10.55 [expr {$xo + 0.115}] 11.3
    cmp_h2 $xo $xr 2.30
    # inp, inn
    cmp_h2 0 $x(5) 9.5
    cmp_via1 $x(2) 9.5
    cmp_via1 $x(5) 9.5
    cmp_h2 $x(3) $xr 10.05
    cmp_via1 $x(3) 10.05
    cmp_via1 $x(4) 10.05

    cmp_paint_vias

    # ports
    cmp_port vdd metal1 0 16.25 $xr $top 1
    cmp_port vss metal1 0 0 $xr 0.8 2
    cmp_port inp metal2 0 9.35 0.3 9.65 3
    cmp_port inn metal2 [expr {$xr - 0.3}] 9.9 $xr 10.2 4
    cmp_port outp metal2 [expr {$xr - 0.3}] 2.15 $xr 2.45 5
    cmp_port nbias metal1 0 3.445 0.3 3.775 6
    select clear
    box values 0 0 0 0
    snap $oldsnap
    units {*}$oldunits
}
