# The channel's real-number model at the corner: block simulations give every parameter of its law
# (params.txt), Icarus sweeps the model over both ranges, the reconstruction gives the extended range's
# INL, and six transistor lines of the whole channel check the model's output at the read. The decks
# run one at a time; ngspice_s is the sum of their analysis times. Exits non-zero when a simulation, a
# measure or a step fails.

package require Tcl 8.6

set root [pwd]
set bench model
source [file join $root benches decks.tcl]
lappend auto_path [file join $root recon]
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not installed" }
}
if {[catch {package require recon} message]} { fail "no reconstruction: $message" }

# block simulations
# test current of each segment's lag run: mid-segment currents of the line bench
set lag_current {50e-9 170e-9 530e-9 1.61e-6 2.4e-6}
set lag_top_current 2e-6

# writes the lag deck: one channel_analog a segment, each reset, joined and stepped to its current
proc lag_deck {} {
    global lag_current lag_top_current
    set inst {}
    set saves {}
    set meas {}
    # copies 3z and 4z carry no current: the drift that is left of the largest joinings, subtracted
    # from the ramp (in segments 1 and 2 it was under 0.03 mV over the 300 ns at ff_hot)
    foreach n {0 1 2 3 4 3z 4z top} {
        if {$n eq "top"} {
            set seg 0; set cur $lag_top_current
        } elseif {[string match *z $n]} {
            set seg [string index $n 0]; set cur 0
        } else {
            set seg $n; set cur [lindex $lag_current $n]
        }
        append inst "* segment $seg, $cur A ($n)\n"
        append inst "vrf_$n rf_$n 0 0.4\nrrf_$n rf_$n vref_$n 20\n"
        append inst "vrc_$n rc_$n 0 0.4\nrrc_$n rc_$n vrefc_$n 20\n"
        append inst "vtp_$n tp_$n 0 1.4\nrtp_$n tp_$n vtop_$n 20\n"
        foreach r {rst1 rst2 rst3} { append inst "r${r}_$n ${r}_s ${r}_$n 200\n" }
        set ctl {}
        foreach what {pre pre_b act act_b} {
            for {set k 1} {$k <= 4} {incr k} {
                set joined [expr {$k <= $seg}]
                switch $what {
                    pre   { set src [expr {$joined ? "pf_s" : "hi_s"}] }
                    pre_b { set src [expr {$joined ? "pfb_s" : "lo_s"}] }
                    act   { set src [expr {$joined ? "ar_s" : "lo_s"}] }
                    act_b { set src [expr {$joined ? "arb_s" : "hi_s"}] }
                }
                append inst "r${what}${k}_$n $src ${what}${k}_$n 200\n"
                lappend ctl ${what}${k}_$n
            }
        }
        # the reference on the next tap; t4 from segment 3 on
        set tap [expr {min($seg + 1, 4)}]
        for {set k 1} {$k <= 4} {incr k} { lappend ctl [expr {$k == $tap ? "hi_s" : "lo_s"}] }
        for {set k 1} {$k <= 4} {incr k} { lappend ctl [expr {$k == $tap ? "lo_s" : "hi_s"}] }
        # the top copy's current starts at 15 ns, since the ota slews at ~3 mV/ns at ss_cold
        set start [expr {$n eq "top" ? "15n" : "305n"}]
        set rise [expr {$n eq "top" ? "15.5n" : "305.5n"}]
        append inst "ipd_$n pd_$n 0 pwl(0 0 $start 0 $rise $cur)\ncpd_$n pd_$n 0 0.5p\ncload_$n out_$n 0 1p\n"
        append inst "xclk_$n cmpo_$n 0 0 0 vdd vdd q_$n sky130_fd_sc_hd__dfxtp_1\n"
        append inst "xch_$n vdd 0 vref_$n vrefc_$n vtop_$n pd_$n inn_$n out_$n out_$n cmpo_$n rst1_$n rst2_$n rst3_$n\n"
        append inst "+ [join $ctl { }] channel_analog\n\n"
        lappend saves v(out_$n)
        if {$n eq "0"} {
            # the reset level: segment 0 at zero current, 260 to 300 ns after the loop closed
            lappend saves v(pd_0)
            append meas "meas tran vout0 avg v(out_0) from=265n to=305n\necho \"vout0_v = \$&vout0\"\n"
            append meas "meas tran vpd0 avg v(pd_0) from=265n to=305n\necho \"vpd0_v = \$&vpd0\"\n"
        }
        if {$n eq "top"} {
            append meas "meas tran vmax_top max v(out_$n) from=15n to=605n\necho \"vmax_v = \$&vmax_top\"\n"
        } else {
            append meas "meas tran va_$n find v(out_$n) at=305n\nmeas tran vb_$n find v(out_$n) at=605n\n"
            append meas "let dv_$n = vb_$n - va_$n\necho \"lag_dv$n = \$&dv_$n\"\n"
        }
    }
    deck model_lag.sp lag [list @INSTANCES@ $inst @SAVES@ "save [join $saves { }]" @MEASURES@ $meas]
}

# the ladder first: the charge run holds out and pd at its taps and vrefc
run_decks [list [deck model_ladder.sp ladder]]
set ladder_map {}
foreach k {1 2 3 4} { lappend ladder_map @T$k@ [figure t${k}_v] }
lappend ladder_map @VREFC@ [figure vrefc_v]
set block_decks [list \
    [lag_deck] \
    [deck model_inj.sp inj $ladder_map] \
    [deck model_cmp.sp cmp] \
    [deck model_ac.sp ac] \
    [deck model_cmpd.sp cmpd] \
    [deck model_bank.sp bank]]
run_decks $block_decks

if {[figure joined] != 4} { fail "the counter joined [figure joined] of 4 capacitors in the charge run" }

# the parameter set, SI units
set p [recon::nominal]
dict set p vref 0.4
dict set p vrefc [figure vrefc_v]
foreach k {1 2 3 4} { dict set p t$k [figure t${k}_v] }
dict set p vtop [figure vtop_v]
# Cint: the bank's pd-to-out (cr joined to out) in segment 0, plus the core's own pd-to-out coupling
dict set p c0 [expr {([figure cseg0_ff] + [figure cpo_ff]) * 1e-15}]
foreach k {1 2 3 4} {
    set j [expr {$k - 1}]
    dict set p c$k [expr {([figure cseg${k}_ff] - [figure cseg${j}_ff]) * 1e-15}]
}
dict set p cc0 [expr {[figure cc0_ff] * 1e-15}]
dict set p coi [expr {[figure coi_ff] * 1e-15}]
# pd to ground: the fixture's photodiode (0.5 pF), the pd wire load of spice/channel.spice (10 fF),
# what the bank puts on pd besides Cint, and the core's pd load besides C0 and its pd-to-out coupling
set cpd_bank [expr {([figure cpd_all_ff] - [figure cseg0_ff]) * 1e-15}]
set cpd_core [expr {([figure cpd_core_ff] - [figure cc0_ff] - [figure cpo_ff]) * 1e-15}]
dict set p cpd [expr {0.5e-12 + 10e-15 + $cpd_bank + $cpd_core}]
dict set p vout0 [figure vout0_v]
dict set p vpd0 [figure vpd0_v]
dict set p ron1 [figure ron1_ohm]
foreach k {1 2 3 4} { dict set p q$k [expr {[figure q${k}_fc] * 1e-15}] }
foreach k {1 2 3 4} {
    dict set p vos$k [expr {[figure vos${k}_mv] * 1e-3}]
    dict set p td$k [expr {[figure td${k}_ns] * 1e-9}]
}
dict set p vmax [figure vmax_v]
dict set p tint 2e-6
dict set p thold 1.84e-6

# lag: the ramp's time offset against D_n, less the drift of the copy without current in segments 3
# and 4; the step's ramp is centred 0.25 ns after 305 ns, 299.75 ns after rst1 falls
foreach n {0 1 2 3 4} {
    set i [lindex $lag_current $n]
    set drift [expr {$n < 3 ? 0.0 : [figure lag_dv${n}z]}]
    dict set p tau$n [expr {299.75e-9 - ([figure lag_dv$n] - $drift) * [recon::gain $p $n] / $i}]
}

# the currents that reach a level at the read, by the reconstruction's law: full scale of each range
set isat [recon::law $p 4 [dict get $p vtop]]
set ilin [recon::law $p 0 [dict get $p vtop]]
# t4's threshold: the crossing of t4 + vos4 in segment 3 whose trip reaches the counter as hold rises
set ith [recon::law [dict replace $p tint [expr {[dict get $p thold] - [dict get $p td4]}]] 3 \
    [expr {[dict get $p t4] + [dict get $p vos4]}]]

set f [open [file join $dir params.txt] w]
puts $f "# channel model parameters at $env(SIGNOFF_CORNER), from the block simulations of benches/model.tcl"
foreach name $recon::names { puts $f [format "%-6s %.9g" $name [dict get $p $name]] }
close $f

foreach k {1 2 3 4} { show t${k}_v [dict get $p t$k] }
show vtop_v [dict get $p vtop]
show vrefc_v [dict get $p vrefc]
foreach k {0 1 2 3 4} { show c${k}_ff [expr {[dict get $p c$k] * 1e15}] }
show cc0_ff [expr {[dict get $p cc0] * 1e15}]
show cpd_ff [expr {[dict get $p cpd] * 1e15}]
show coi_ff [expr {[dict get $p coi] * 1e15}]
show vout0_v [dict get $p vout0]
show vpd0_v [dict get $p vpd0]
show ron1_ohm [dict get $p ron1]
foreach k {1 2 3 4} { show q${k}_fc [expr {[dict get $p q$k] * 1e15}] }
foreach n {0 1 2 3 4} { show tau${n}_ns [expr {[dict get $p tau$n] * 1e9}] }
foreach k {1 2 3 4} { show vos${k}_mv [expr {[dict get $p vos$k] * 1e3}] }
foreach k {1 2 3 4} { show td${k}_ns [expr {[dict get $p td$k] * 1e9}] }
show vmax_v [dict get $p vmax]
show isat_ua [expr {$isat * 1e6}]
show ifs_lin_na [expr {$ilin * 1e9}]
show ith4_ua [expr {$ith * 1e6}]

# transistor lines, written here and run after the sweep
set agree [list \
    i50n      50e-9          1 \
    i530n     530e-9         1 \
    under_t4  [expr {0.98 * $ith}]  1 \
    over_t4   [expr {1.02 * $ith}]  1 \
    top       [expr {0.95 * $isat}] 1 \
    lin60n    60e-9          0]

set line_decks {}
foreach {tag cur rng} $agree {
    lappend line_decks [deck model_line.sp line_$tag [list @FIXTURE@ [fixture] \
        @CURRENT@ [format %.9g $cur] @RANGE@ $rng @TAG@ $tag]]
}

# Icarus sweep
set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set vvp [file join $dir model_sweep.vvp]
if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $vvp \
        [file join $root model channel.sv] [file join $root rtl seg_counter.sv] \
        [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v] \
        [file join $root benches model_sweep.sv] 2>@1} message]} {
    fail "iverilog: $message"
}

# log-spaced currents, 150 a range (over 100 of them in the linear range's INL span), plus each range's 0.95 of full scale and the agreement currents
set lines {}
set points 150
foreach rng {1 0} {
    for {set n 0} {$n < $points} {incr n} {
        lappend lines [expr {50e-12 * pow(2.5e-6 / 50e-12, double($n) / ($points - 1))}] $rng
    }
}
lappend lines [expr {0.95 * $isat}] 1 [expr {0.95 * $ilin}] 0
foreach {tag cur rng} $agree { lappend lines $cur $rng }
set f [open [file join $dir sweep_lines.txt] w]
foreach {cur rng} $lines { puts $f [format "%.9e %d" $cur $rng] }
close $f

set records [file join $dir sweep.txt]
if {[catch {exec vvp -n $vvp +params=[file join $dir params.txt] +lines=[file join $dir sweep_lines.txt] \
        +out=$records >& [file join $dir sweep.log]} message]} {
    fail "model sweep: $message (see sweep.log)"
}
set model {}
foreach line [split [read_text $records] "\n"] {
    if {[string trim $line] eq ""} continue
    if {[llength $line] != 4} { fail "bad sweep record: $line" }
    lappend model $line
}
if {[llength $model] != [llength $lines] / 2} {
    fail "the sweep wrote [llength $model] records for [expr {[llength $lines] / 2}] lines"
}

# reconstruction and INL
set nominal [recon::nominal]
set fs_ext [expr {0.04e-12 * (1 + 3 + 9 + 27 + 81) / 2e-6}]
set fs_lin [expr {0.2e-12 * 1.0 / 2e-6}]

# end-point fit over 0 to 0.95 of full scale: worst deviation in % of fs
proc inl {pairs top fs} {
    set span {}
    foreach {i r} $pairs { if {$i <= $top * (1 + 1e-9)} { lappend span [list $i $r] } }
    set span [lsort -real -index 0 $span]
    if {[llength $span] < 100} { fail "only [llength $span] currents in the INL span" }
    lassign [lindex $span 0] i0 r0
    lassign [lindex $span end] i1 r1
    set slope [expr {($r1 - $r0) / ($i1 - $i0)}]
    set worst 0.0
    foreach point $span {
        lassign $point i r
        set dev [expr {abs($r - ($r0 + $slope * ($i - $i0)))}]
        if {$dev > $worst} { set worst $dev }
    }
    expr {100.0 * $worst / $fs}
}

set ext {}
set lin {}
set saturated 0
set sweep_count [expr {2 * $points + 2}]
foreach record [lrange $model 0 [expr {$sweep_count - 1}]] {
    lassign $record cur vout code rng
    if {[catch {recon::current $nominal $vout $code $rng} result]} {
        fail "reconstruction of the model's record `$record`: $result"
    }
    if {[dict get $result saturated]} { incr saturated; continue }
    if {$rng == 1} { lappend ext $cur [dict get $result current] } else { lappend lin $cur [dict get $result current] }
}
set inl_pct [inl $ext [expr {0.95 * $isat}] $fs_ext]
set inl_lin_pct [inl $lin [expr {0.95 * $ilin}] $fs_lin]
show inl_pct $inl_pct
show inl_lin_pct $inl_lin_pct
show sweep_saturated $saturated %d

# agreement with the transistors
run_decks $line_decks

set worst 0.0
set misses 0
set n 0
foreach {tag cur rng} $agree {
    lassign [lindex $model [expr {$sweep_count + $n}]] mcur mvout mcode mrng
    incr n
    set vt [figure vout_$tag]
    set code [expr {int(round([figure code_$tag]))}]
    set tcode [format %03b $code]
    set codes {000 0 001 1 011 2 010 3 110 4}
    set tseg [expr {[dict exists $codes $tcode] ? [dict get $codes $tcode] : -1}]
    set mseg [expr {[dict exists $codes $mcode] ? [dict get $codes $mcode] : -1}]
    set diff [expr {1000.0 * ($mvout - $vt)}]
    set counted [expr {abs($diff)}]
    # a segment that differs is a gross miss: it counts as a whole tap step at least
    if {$tseg != $mseg || $tseg < 0} {
        incr misses
        set counted [expr {max($counted, 200.0)}]
        puts "model: $tag: segment differs, transistors $tcode, model $mcode"
    }
    if {$counted > $worst} { set worst $counted }
    show iph_${tag}_a $cur %.6g
    show vout_${tag}_v $vt
    show model_${tag}_v $mvout
    show diff_${tag}_mv $diff
    show seg_${tag} $tseg %d
    show model_seg_${tag} $mseg %d
}
show agree_mv $worst
show agree_seg_misses $misses %d
show ngspice_s $ngspice_s %.1f
exit 0
