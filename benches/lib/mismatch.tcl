# threshold mismatch on the blocks of one drawn chip, through the decks of the other benches
if {![namespace exists ::bench]} {
    source [file join [file dirname [info script]] bench.tcl]
}

namespace eval mismatch {
    variable cells {cp dtc sense_ff}
    # pool task -> chip name, chip name -> seed (empty for the nominal chip)
    variable tasks [dict create]
    variable seeds [dict create]
    # seed,instance -> device -> delvtrand
    variable drawn [dict create]
    # netlist file -> its subcircuits
    variable bodies [dict create]
}

# Every run of a chip's task goes to that chip's own folder, and a drawn chip's decks get
# its draws as they are written, so the block procedures of the other benches serve as
# they are.
if {![llength [info commands ::bench::corner_get]]} {
    rename ::bench::get ::bench::corner_get
    rename ::bench::deck ::bench::plain_deck
}

proc bench::get {key} {
    set value [bench::corner_get $key]
    set chip [mismatch::chip]
    if {$key eq "dir" && $chip ne ""} { return [file join $value $chip] }
    return $value
}

proc bench::deck {name text} {
    set deck [bench::plain_deck $name $text]
    set chip [mismatch::chip]
    if {$chip ne "" && [dict get $mismatch::seeds $chip] ne ""} {
        mismatch::apply $deck [dict get $mismatch::seeds $chip] [bench::corner_get sigma_vt]
    }
    return $deck
}

# chip of the running pool task, or empty outside one
proc mismatch::chip {} {
    variable tasks
    if {![llength [info commands ::pool::current]]} { return "" }
    set task [pool::current]
    if {$task eq "" || ![dict exists $tasks $task]} { return "" }
    return [dict get $tasks $task]
}

# a task whose runs belong to one chip
proc mismatch::task {chip seed name priority args} {
    variable tasks
    variable seeds
    dict set tasks $name $chip
    dict set seeds $chip $seed
    pool::task $name $priority {*}$args
}

# subcircuit bodies as written, continuation lines joined, through the includes:
# name -> {ports lines}
proc mismatch::subckts {file} {
    variable bodies
    if {[dict exists $bodies $file]} { return [dict get $bodies $file] }
    set top $file
    set result [dict create]
    set files [list $file]
    set seen {}
    while {[llength $files]} {
        set files [lassign $files file]
        if {$file in $seen} continue
        lappend seen $file
        set handle [open $file]
        set text [read $handle]
        close $handle
        regsub -all {\n\+} $text { } text
        set name {}
        foreach line [split $text \n] {
            set words [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".include"} {
                lappend files [file join [file dirname $file] [string trim [lindex $words 1] {"'}]]
            } elseif {$first eq ".subckt"} {
                set name [string tolower [lindex $words 1]]
                dict set result $name [list [lrange $words 2 end] {}]
            } elseif {$first eq ".ends"} {
                set name {}
            } elseif {$name ne "" && [llength $words] && [string index $first 0] ne "*"} {
                lassign [dict get $result $name] ports body
                dict set result $name [list $ports [concat $body [list [string trim $line]]]]
            }
        }
    }
    dict set bodies $top $result
    return $result
}

# delvtrand of each device of the instances, drawn once a seed and instance
proc mismatch::draws {seed sigma instances devices} {
    variable drawn
    set wanted {}
    foreach instance $instances {
        if {![dict exists $drawn $seed,$instance]} {
            foreach device [dict get $devices $instance] { lappend wanted "$instance $device" }
        }
    }
    if {[llength $wanted]} {
        set file [file join [bench::corner_get dir] draws_$seed.txt]
        set handle [open $file w]
        puts $handle [join $wanted \n]
        close $handle
        set output [exec env PYTHONPATH=[bench::path] python3 -m model.mismatch draws $seed $sigma $file 2>@1]
        set count 0
        foreach line [split $output \n] {
            if {![regexp {^(\S+) (\S+) (\S+)$} $line -> instance device value] || ![string is double -strict $value]} {
                error "unparsed draw: $line"
            }
            dict set drawn $seed,$instance $device $value
            incr count
        }
        if {$count != [llength $wanted]} { error "[llength $wanted] draws asked for, $count given" }
    }
    return [dict create {*}[concat {*}[lmap instance $instances {list $instance [dict get $drawn $seed,$instance]}]]]
}

# Every top-level instance of a drawn cell gets a copy of the cell with a delvtrand on each
# device, drawn for that instance; returns the count of devices drawn. A deck with no such
# instance fails, since its draws would reach nothing.
proc mismatch::apply {deck seed sigma} {
    variable cells
    set bodies [mismatch::subckts [bench::corner_get netlist]]
    set handle [open $deck]
    set lines [split [read $handle] \n]
    close $handle

    set instances {}
    set cell_of [dict create]
    set devices [dict create]
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set cell [string tolower [lindex $words end]]
        if {[string match -nocase x* [lindex $words 0]] && $cell in $cells} {
            set instance [string tolower [lindex $words 0]]
            if {$instance in $instances} { error "$deck names $instance twice" }
            if {![dict exists $bodies $cell]} { error "cell $cell is not in [bench::corner_get netlist]" }
            lappend instances $instance
            dict set cell_of $instance [list $cell $index]
            set names {}
            foreach body [lindex [dict get $bodies $cell] 1] {
                set name [lindex $body 0]
                if {![string match -nocase n* $name]} continue
                if {[regexp -nocase {delvtrand} $body]} { error "$cell $name already sets delvtrand" }
                lappend names [string tolower $name]
            }
            if {![llength $names]} { error "cell $cell has no device to draw" }
            dict set devices $instance $names
        }
        incr index
    }
    if {![llength $instances]} { error "[file tail $deck] has no instance of [join $cells {, }] to draw" }
    set values [mismatch::draws $seed $sigma $instances $devices]

    set copies {}
    set count 0
    foreach instance $instances {
        lassign [dict get $cell_of $instance] cell index
        set copy ${cell}_mm_$instance
        lappend copies ".subckt $copy [lindex [dict get $bodies $cell] 0]"
        foreach body [lindex [dict get $bodies $cell] 1] {
            set name [string tolower [lindex $body 0]]
            if {[string match n* $name]} {
                append body " delvtrand=[dict get $values $instance $name]"
                incr count
            }
            lappend copies $body
        }
        lappend copies ".ends"
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        lset lines $index [join [lreplace $words end end $copy]]
    }
    set netlist [lsearch -exact $lines ".include [bench::corner_get netlist]"]
    if {$netlist < 0} { error "[file tail $deck] does not include the corner's netlist" }
    set file [file join [file dirname $deck] mismatch.spice]
    set handle [open $file w]
    puts $handle [join $copies \n]
    close $handle
    set lines [linsert $lines [expr {$netlist + 1}] ".include $file"]
    set handle [open $deck w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return $count
}

# pump currents of every code at vc, in A: {up dn}
proc mismatch::pump {vc} {
    set currents [cp::code_currents [lsearch -all [lrepeat 16 x] x] $vc]
    return [list [lmap pair $currents {expr {[lindex $pair 0] * 1e-6}}] [lmap pair $currents {expr {[lindex $pair 1] * 1e-6}}]]
}

# rising-edge delay of the listed codes, in s, in one deck
proc mismatch::dtc {codes} {
    set log [bench::run [dtc::deck mm_dtc $codes]]
    return [dtc::delays $log $codes]
}

# Sense flop: the skew trim's clock step, and the decision points at code 0 after a late
# and after an early sample. A drawn chip starts its search from the nominal chip's late
# point and its early point one nominal hysteresis above its own late point.
proc mismatch::sense {{nominal {}}} {
    set logs [bench::run_all [lmap code {-16 15} {cp::sense_deck $code}]]
    foreach code {-16 15} log $logs {
        set delay($code) [dict get [bench::figures $log delay] delay]
    }
    set step [expr {($delay(15) - $delay(-16)) / 31.0}]
    if {!($step > 0)} { error "the skew trim's clock delay does not rise with code" }
    if {$nominal eq ""} {
        set late [dict get [cp::decision_points [dict create {0 late} $cp::decision_first]] {0 late}]
        set start [cp::decision_start [expr {[dict get $late source] + $cp::decision_near / 2}] $cp::decision_near]
    } else {
        set start [cp::decision_start [dict get $nominal late_source] $cp::decision_near]
        set late [dict get [cp::decision_points [dict create {0 late} $start]] {0 late}]
        set start [cp::decision_start [expr {[dict get $late source] + [dict get $nominal early_source] \
            - [dict get $nominal late_source]}] [expr {$cp::decision_near / 4}]]
    }
    set early [dict get [cp::decision_points [dict create {0 early} $start]] {0 early}]
    return [dict create clock_step_s $step late_s [dict get $late offset] early_s [dict get $early offset] \
        late_source [dict get $late source] early_source [dict get $early source]]
}
