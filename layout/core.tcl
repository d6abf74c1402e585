set root [file normalize [file join [file dirname [info script]] ..]]
set ::ota_lib_only 1
source [file join $root layout ota.tcl]
source [file join $root layout rstnet.tcl]
source [file join $root layout cmp.tcl]

namespace eval core {
    proc rect {layer x0 y0 x1 y1} {
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        paint $layer
    }
    proc via1 {x y} {
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
    proc via2 {x y} {
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    proc via3 {x y} {
        rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    proc place {cell x y} {
        box values 0 0 0 0
        getcell $cell child 0 0 parent ${x}um ${y}um
        select clear
    }
    proc pin {name layer x0 y0 x1 y1 index} {
        rect $layer $x0 $y0 $x1 $y1
        label $name c $layer
        port make $index
    }
}

proc draw_core {} {
    ota::draw
    draw_rstnet
    draw_cmp
    load core
    snap internal

    # rstnet | ota | cmp; rstnet sits 26.61 um up so that its inn meets the ota's inn level
    core::place rstnet 0 26.61
    core::place ota 40.25 0
    core::place cmp 130.25 0

    # inn: 4 um of metal2 from C0 and rst2 to the pair's gate
    core::rect metal2 36.0 33.835 40.75 34.095

    # vss
    core::rect metal1 36.0 26.61 38.2 27.61
    core::rect metal1 37.2 0 38.2 27.61
    core::rect metal1 37.2 0 40.5 1.0
    core::rect metal1 126.0 0 130.5 0.8

    # vdd
    core::rect metal1 36.0 70.01 39.7 71.01
    core::rect metal1 38.7 58.7 39.7 71.01
    core::rect metal1 38.7 58.7 40.5 60.2
    core::rect metal1 126.0 58.7 127.6 60.2
    core::rect metal1 126.6 16.25 127.6 60.2
    core::rect metal1 126.6 16.25 130.5 17.1

    # vref: rstnet's spdt and the ota's inp
    core::rect metal2 36.0 63.39 37.6 63.66
    core::via2 37.4 63.525
    core::rect metal3 37.2 47.275 37.6 75.0
    core::via2 37.4 47.475
    core::rect metal2 37.2 47.345 40.75 47.605

    # nbias: under the ota's vss rail to the comparator's bias bar
    core::rect metal2 126.0 0.47 128.4 0.73
    core::rect metal2 128.1 0.47 128.4 3.775
    core::via1 128.25 3.61
    core::rect metal1 128.1 3.445 130.5 3.775

    # drive: the ota output, to the top edge
    core::rect metal2 126.0 50.37 128.2 50.63
    core::via2 128.0 50.5
    core::rect metal3 127.8 50.3 128.2 75.0

    # out: comparator input, up the right gap, over the top on metal4 to rstnet, away from inn
    core::rect metal2 128.7 9.35 130.5 9.65
    core::via2 128.95 9.5
    core::rect metal3 128.75 9.3 129.15 75.0
    core::via3 128.95 73.5
    core::rect metal4 30.075 73.3 129.15 73.7
    core::via3 30.275 73.5
    core::rect metal3 30.075 70.5 30.475 73.7
    core::via2 30.275 70.7

    # ports, in the schematic's order
    core::pin vdd metal1 36.0 70.01 39.7 71.01 1
    core::pin vss metal1 37.2 0 40.5 1.0 2
    core::pin vref metal3 37.2 74.6 37.6 75.0 3
    core::pin pd metal2 0 33.78 0.44 34.15 4
    core::pin inn metal2 37.5 33.835 38.5 34.095 5
    core::pin cr metal2 0 58.86 0.44 59.23 6
    core::pin rst1 metal2 0 45.58 0.44 45.95 7
    core::pin rst2 metal2 0 46.22 0.44 46.59 8
    core::pin rst3 metal2 0 46.86 0.44 47.23 9
    core::pin drive metal3 127.8 74.6 128.2 75.0 10
    core::pin out metal3 128.75 74.6 129.15 75.0 11
    core::pin ref metal2 158.0 9.9 159.25 10.2 12
    core::pin cmpo metal2 158.0 2.15 159.25 2.45 13
    select clear
}

# the block drawings save their generated subcells in the working folder, and Magic would read
# old ones back from it: draw in a fresh one
set work [file join $root build layout cells]
file delete -force $work
file mkdir $work
cd $work
if {[catch {draw_core} message]} {
    puts stderr "core.tcl: $message"
    exit 1
}
save core
gds write [file join $root build layout core.gds]
quit -noprompt
