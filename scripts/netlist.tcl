#!/usr/bin/env tclsh
# xschem leaf cells to SPICE subcircuits, with {cwire} on every local net

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build netlist]
file mkdir $out
if {![file isdirectory [file join $::env(HOME) .xschem]]} {
    file mkdir [file join $::env(HOME) .xschem]
}

proc subckt_nets {text} {
    set ports {}
    set nets {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* +}} continue
        set words [regexp -all -inline {\S+} $line]
        set kind [string tolower [string index [lindex $words 0] 0]]
        switch -- $kind {
            . {
                if {[string tolower [lindex $words 0]] eq ".subckt"} {
                    set ports [lrange $words 2 end]
                }
            }
            n { lappend nets {*}[lrange $words 1 4] }
            r - c { lappend nets {*}[lrange $words 1 2] }
            default { error "unexpected device line in a leaf cell: $line" }
        }
    }
    if {$ports eq ""} { error "no .subckt line" }
    set local {}
    foreach net [lsort -unique $nets] {
        if {$net ni $ports && $net ne "0"} { lappend local $net }
    }
    return [list $ports $local]
}

proc netlist_cell {sch} {
    global root out
    set cell [file rootname [file tail $sch]]
    set raw [file join $out $cell.raw.spice]
    file delete -force $raw
    set status [catch {
        exec xschem --rcfile [file join $root xschemrc] -n -s -q -x \
            --tcl {set undo_type memory} -o $out -N $cell.raw.spice $sch 2>@1
    } message]
    if {![file exists $raw]} { error "xschem wrote no netlist for $cell: $message" }
    set file [open $raw]
    set text [read $file]
    close $file
    lassign [subckt_nets $text] ports local
    set ground [expr {"vss" in $ports ? "vss" : "0"}]
    set wires {}
    foreach net $local {
        lappend wires "Cw_[string map {# _ . _} $net] $net $ground {cwire}"
    }
    set ends [string last ".ends" $text]
    if {$ends < 0} { error "no .ends in $cell" }
    set body [string range $text 0 [expr {$ends - 1}]]
    set file [open [file join $out $cell.spice] w]
    puts $file "* $cell: netlisted from xschem/cells/$cell.sch by scripts/netlist.tcl, with wire loads"
    puts -nonewline $file $body
    if {[llength $wires]} {
        puts $file "* wire load of every local net"
        puts $file [join $wires \n]
    }
    puts $file ".ends"
    close $file
    file delete $raw
    return [llength $local]
}

set cells [lsort [glob -nocomplain [file join $root xschem cells *.sch]]]
if {[llength $argv]} {
    set cells [lmap name $argv {file join $root xschem cells $name.sch}]
}
if {![llength $cells]} { error "no schematics under xschem/cells" }
foreach sch $cells {
    set count [netlist_cell $sch]
    puts "[file rootname [file tail $sch]]: $count local nets"
}
