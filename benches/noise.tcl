# Dynamic range estimates of the channel at the corner: .noise of the read (segment 0) and of the
# reset (rst2 closed), Cint, C_x and the integration node from .ac, without the line fixture, whose
# latches leave the operating point of a .noise to ngspice's transient fallback; then the saturation
# current from a whole-channel run. Each charge takes Cint at this corner. Exits non-zero when a
# simulation fails or an operating point of the noise deck needed a fallback.

package require Tcl 8.6

set root [pwd]
set bench noise
source [file join $root benches decks.tcl]

run_decks [list [deck noise_ac.sp noise]]

# every operating point of the noise deck converged directly: no stepping, no transient fallback
foreach line [split [read_text [file join $dir noise.log]] "\n"] {
    if {[regexp -nocase {gmin stepping|source stepping|transient op} $line]} {
        fail "noise.log: the operating point needed a fallback: $line"
    }
}

# the saturation run is the sat bench's own deck, on the corner's header and netlist, with the fixture
# written in since a command bench's decks have no $ROOT
set text [read_text [file join $root benches sat.sp]]
set text [string map [list ".include \$ROOT/benches/fixture.spice\n" [fixture]] $text]
set text [string map [list {$ROOT} $root] $text]
set title [string range $text 0 [string first "\n" $text]]
set body [string range $text [string length $title] end]
set sat [file join $dir sat.sp]
write_text $sat "$title.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n$body"
run_decks [list $sat]

set tint 2e-6
set cint [expr {[figure cint_ff] * 1e-15}]
set cx [expr {[figure cx_ff] * 1e-15}]
set cpd [expr {[figure cpd_pf] * 1e-12}]
set kt [expr {[figure kt_zj] * 1e-21}]
set qsat [expr {[figure isat_ua] * 1e-6 * $tint}]

set q_read [expr {$cint * [figure v_read_uv] * 1e-6}]
set q_reset [expr {$cx * [figure v_inn_reset_uv] * 1e-6}]
set q_ktc [expr {sqrt($kt * $cpd)}]
set q_ext [expr {hypot($q_read, $q_ktc)}]
set q_single [expr {sqrt($q_read ** 2 + $q_reset ** 2 + $q_ktc ** 2)}]
set q_cds [expr {sqrt(2.0) * $q_read}]

puts "estimates, not measurements: ngspice has no periodic noise analysis and its devices are silent in transient"
puts "dr_db: the specification's estimate, out's noise in segment 0 through Cint and kT of the integration node"
puts "dr_single_db: one read, with the reset sample that rst2 leaves on inn; dr_cds_db: two reads, reset level and signal"
foreach name {v_read_uv v_inn_reset_uv cint_ff cx_ff cpd_pf isat_ua} { show $name [figure $name] }
show q_read_ac [expr {$q_read * 1e18}]
show q_reset_ac [expr {$q_reset * 1e18}]
show q_ktc_ac [expr {$q_ktc * 1e18}]
show qsat_pc [expr {$qsat * 1e12}]
show dr_db [expr {20 * log10($qsat / $q_ext)}]
show dr_single_db [expr {20 * log10($qsat / $q_single)}]
show dr_cds_db [expr {20 * log10($qsat / $q_cds)}]
show ngspice_s $ngspice_s %.1f
exit 0
