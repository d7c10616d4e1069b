# shared procedures of the command benches: corner from signoff, ngspice runs, figures
package require Tcl 8.6

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable corner {}
    # ngspice runs side by side; BENCH_WORKERS caps them where cores are shared
    variable workers 2
    if {[info exists ::env(BENCH_WORKERS)]} {
        if {![string is integer -strict $::env(BENCH_WORKERS)] || $::env(BENCH_WORKERS) < 1} {
            error "BENCH_WORKERS must be a positive integer, not '$::env(BENCH_WORKERS)'"
        }
        set workers $::env(BENCH_WORKERS)
    }
    # log lines that a bench measures itself instead of failing on them
    variable tolerated {}
    # Convergence aids, tried in this order on a deck whose operating point fails. The
    # kit's OSDI models give Newton no voltage limiting, so operating points rest on gmin
    # stepping, and at the slow process, 0.665 V and -40 C that failed on 1 to 5 of 64
    # decks of cgm_bias beside the pump under any one setting, a different deck each time.
    variable aids {
        {}
        {.options gminfactor=2}
        {.options rshunt=1e10}
        {.options gminfactor=2 rshunt=1e10}
        {.options rshunt=1e9}
    }
}

# corner as signoff hands it over
proc bench::corner {} {
    variable corner
    foreach key {CORNER PROCESS VDD TEMP HEADER NETLIST DIR RSCALE CSCALE CWIRE SIGMA_VT} {
        if {![info exists ::env(SIGNOFF_$key)] || $::env(SIGNOFF_$key) eq ""} {
            error "SIGNOFF_$key is not set: run this bench through signoff"
        }
        dict set corner [string tolower $key] $::env(SIGNOFF_$key)
    }
    file mkdir [dict get $corner dir]
    return $corner
}

# The loop bench's settling runs are the sign-off run's longest chain, so a bench off
# that path lowers its own priority, and the runs that it starts inherit it. It fills
# the cores around the loop's runs rather than sharing them.
proc bench::give_way {} {
    exec renice -n 10 -p [pid]
}

proc bench::get {key} {
    variable corner
    return [dict get $corner $key]
}

proc bench::path {args} {
    variable root
    return [file join $root {*}$args]
}

proc bench::spiceinit {folder} {
    set file [open [file join $folder .spiceinit] w]
    puts $file "set num_threads=1"
    puts $file "set ng_nomodcheck"
    puts $file "set norefvalue"
    puts $file "set numdgt=10"
    puts $file "osdi $::env(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi"
    close $file
}

# deck head shared by every run: corner header, leaf cells, levels above them
proc bench::head {title {levels {}}} {
    set lines [list "* $title" ".include [bench::get header]" ".include [bench::get netlist]"]
    foreach level $levels {
        lappend lines ".include [bench::path spice $level.spice]"
    }
    return [join $lines \n]
}

# write a deck into its own run folder; returns the deck path
proc bench::deck {name text} {
    set folder [file join [bench::get dir] $name]
    file delete -force $folder
    file mkdir $folder
    bench::spiceinit $folder
    set deck [file join $folder $name.sp]
    set file [open $deck w]
    puts $file $text
    close $file
    return $deck
}

# failures that ngspice reports yet still exits 0 on
proc bench::check_log {name log} {
    variable tolerated
    foreach pattern $tolerated {
        regsub -all -line "^.*$pattern.*$" $log {} log
    }
    # a pause at a deck's own stop condition (on time, or on a node such as an edge
    # count): ngspice reports it as doAnalyses with the last error text it holds, then
    # says the run was interrupted, and resume or the rest of the control section goes on
    regsub -all -line {^\d+\s*: condition met: stop\s+when [^\n]+\ndoAnalyses: [^\n]*\n\s*\n(run )?simulation interrupted$} \
        $log {} log
    # a singular matrix is no failure when gmin or source stepping completes after it;
    # one with no completed stepping later in the log stands
    set lines [split $log \n]
    set completed -1
    for {set index [expr {[llength $lines] - 1}]} {$index >= 0} {incr index -1} {
        set line [lindex $lines $index]
        if {[regexp {[Ss]tepping completed} $line]} {
            set completed $index
        } elseif {$completed > $index && [regexp {^Warning: singular matrix:} $line]} {
            lset lines $index {}
        }
    }
    set log [join $lines \n]
    foreach pattern {
        {[Aa]borted} {Timestep too small} {singular matrix} {[Ee]rror:} {[Ff]atal}
        {no convergence} {doAnalyses: } {simulation\(s\) aborted}
    } {
        if {[regexp -line "^.*$pattern.*$" $log line]} {
            error "run $name failed: $line"
        }
    }
}

# start ngspice in the background; returns a handle for bench::wait
proc bench::start {deck} {
    set folder [file dirname $deck]
    set name [file rootname [file tail $deck]]
    set log [file join $folder $name.log]
    set pipe [open "|sh -c {cd '$folder' && ngspice -b '$name.sp' > '$name.log' 2>&1; echo exit=\$?}" r]
    return [list $pipe $name $log]
}

proc bench::wait {handle} {
    lassign $handle pipe name log
    set status [read $pipe]
    if {[catch {close $pipe} message]} {
        error "run $name: $message"
    }
    set file [open $log]
    set text [read $file]
    close $file
    if {![regexp {exit=0} $status]} {
        error "run $name: ngspice $status\n[string range $text end-2000 end]"
    }
    bench::check_log $name $text
    return $text
}

proc bench::run {deck} {
    return [lindex [bench::run_all [list $deck]] 0]
}

proc bench::text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc bench::no_operating_point {log} {
    return [regexp {operating point could not be simulated|[Gg]min stepping failed|source stepping failed|Transient op failed|operating point failed} $log]
}

# run decks at most $workers at a time; returns logs in the order given. A deck whose
# operating point fails runs again with the next aid ahead of its .end line, its failed
# log kept as NAME.aidN.log. A deck that ends on a time step too small runs again where
# `rerun` is given and, called with the deck, its log's path and the count of earlier
# reruns, returns the deck's next text; it returns an empty text where the failure
# stands. Any other failure, or a failure under every aid, stands.
proc bench::run_all {decks {rerun {}}} {
    variable workers
    variable aids
    set running {}
    set logs [dict create]
    set originals [dict create]
    set reruns [dict create]
    set queue [lmap deck $decks {list $deck 0}]
    while {[llength $queue] || [llength $running]} {
        while {[llength $queue] && [llength $running] < $workers} {
            lassign [lindex $queue 0] deck level
            set queue [lrange $queue 1 end]
            lappend running [list $deck $level [bench::start $deck]]
        }
        lassign [lindex $running 0] deck level handle
        set running [lrange $running 1 end]
        if {![catch {bench::wait $handle} log]} {
            dict set logs $deck $log
            continue
        }
        set path [file rootname $deck].log
        if {![file exists $path]} { error $log }
        if {![bench::no_operating_point [bench::text $path]]} {
            if {$rerun eq "" || ![string match "*Timestep too small*" [bench::text $path]]} { error $log }
            set count [expr {[dict exists $reruns $deck] ? [dict get $reruns $deck] : 0}]
            set text [{*}$rerun $deck $path $count]
            if {$text eq ""} { error $log }
            dict set reruns $deck [incr count]
            dict unset originals $deck
            set handle [open $deck w]
            puts -nonewline $handle $text
            close $handle
            lappend queue [list $deck $level]
            continue
        }
        if {$level + 1 >= [llength $aids]} { error $log }
        file copy -force $path [file rootname $deck].aid$level.log
        if {![dict exists $originals $deck]} { dict set originals $deck [bench::text $deck] }
        set text [dict get $originals $deck]
        set end [string last "\n.end" $text]
        if {$end < 0} { error $log }
        incr level
        set handle [open $deck w]
        puts -nonewline $handle [string replace $text $end $end "\n[lindex $aids $level]\n"]
        close $handle
        puts "note: [file tail $deck] found no operating point, run again with [lindex $aids $level]"
        lappend queue [list $deck $level]
    }
    return [lmap deck $decks {dict get $logs $deck}]
}

# "name = value" lines that ngspice printed; every name asked for must be there
proc bench::figures {log names} {
    set result [dict create]
    foreach name $names {
        set pattern "^\\s*[string tolower $name]\\s*=\\s*(\\S+)"
        if {![regexp -line -nocase $pattern $log -> value]} {
            error "measure $name is missing from the log"
        }
        if {![string is double -strict $value]} {
            error "measure $name did not give a number: $value"
        }
        dict set result $name $value
    }
    return $result
}

proc bench::say {name value {format %.6g}} {
    puts "$name = [format $format $value]"
}

# numeric columns that wrdata wrote
proc bench::table {file} {
    set handle [open $file]
    set rows {}
    foreach line [split [read $handle] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        foreach word $words {
            if {![string is double -strict $word]} { error "$file: unparsed line: $line" }
        }
        lappend rows $words
    }
    close $handle
    if {![llength $rows]} { error "$file holds no rows" }
    return $rows
}

proc bench::cpu_seconds {} {
    # children's user and system time, which is where ngspice runs
    set file [open /proc/[pid]/stat]
    set fields [split [lindex [split [read $file] )] 1]]
    close $file
    set ticks [expr {[lindex $fields 14] + [lindex $fields 15] + [lindex $fields 12] + [lindex $fields 13]}]
    return [expr {$ticks / 100.0}]
}
