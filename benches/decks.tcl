# deck templates, ngspice runs and their logs, for the command benches; the bench sets `bench` and
# `root` before it sources this file

proc fail {message} {
    global bench
    puts "$bench: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set" }
}
set dir $env(SIGNOFF_DIR)
foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] {
    if {![file readable $path]} { fail "cannot read $path" }
}
if {[auto_execok ngspice] eq ""} { fail "ngspice is not installed" }

proc read_text {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc write_text {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# writes a deck from its template, with the corner's header and netlist and the project's root
proc deck {template name {more {}}} {
    global root dir env
    set text [read_text [file join $root benches $template]]
    set map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @ROOT@ $root]
    set text [string map [concat $more $map] $text]
    set path [file join $dir $name.sp]
    write_text $path $text
    return $path
}

# the line fixture as deck text, with the project's root for its own include
proc fixture {} {
    global root
    string map [list {$ROOT} $root] [read_text [file join $root benches fixture.spice]]
}

# ngspice start-up for every deck: one thread, the kit's HSPICE-compatible behaviour
write_text [file join $dir .spiceinit] \
    "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

set ngspice_s 0.0

# run decks one at a time; each log must hold its analysis time and no error
proc run_decks {decks} {
    set failed {}
    foreach deck $decks {
        if {[catch {exec ngspice -b $deck > [file rootname $deck].log 2>@1} message]} {
            lappend failed "[file tail $deck]: $message"
        }
    }
    foreach deck $decks { check_log [file rootname $deck].log }
    if {$failed ne {}} { fail "ngspice failed: [join $failed {; }]" }
}

# figures a log printed as `name = number`, its analysis time, and no error or failed measure
proc check_log {log} {
    global ngspice_s figures
    set text [read_text $log]
    foreach line [split $text "\n"] {
        # a failed gmin step is a warning while a later one converges; a failed source step means
        # the operating point failed, which ngspice would otherwise turn into a transient one
        if {[regexp {^Warning: (Dynamic |True )?gmin stepping failed} $line]} continue
        if {[regexp -nocase {^\s*(error|.*\merror:)} $line] || [regexp -nocase {\mfailed\M} $line]} {
            fail "[file tail $log]: $line"
        }
    }
    set times [regexp -all -inline {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text]
    if {[llength $times] == 0} { fail "[file tail $log]: no analysis time" }
    # the last report holds the run's whole time
    set ngspice_s [expr {$ngspice_s + [lindex $times end]}]
    foreach {all name value} [regexp -all -line -inline {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$} $text] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            fail "[file tail $log]: $name = $value is not a number"
        }
        set figures($name) $value
    }
}

proc figure {name} {
    global figures
    if {![info exists figures($name)]} { fail "no figure $name" }
    return $figures($name)
}

proc show {name value {fmt %.6g}} { puts "$name = [format $fmt $value]" }
