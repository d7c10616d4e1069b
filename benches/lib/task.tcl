# runs one bench command in a process of its own for loop::spawn, and prints its result
set here [file dirname [info script]]
foreach library {bench cp osc dtc div preset cosim loop} {
    source [file join $here $library.tcl]
}
bench::corner
if {[llength $argv] != 1} { error "task.tcl takes one command" }
set result [uplevel #0 [lindex $argv 0]]
puts "task result: $result"
