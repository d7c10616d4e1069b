#!/usr/bin/env tclsh
# usage: tclsh scripts/logic.tcl [sim=icarus|verilator top=WRAPPER nint=N nfrac=F gain=G out=PATH]

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build logic]
set sources [lsort [glob [file join $root rtl *.sv]]]
set includes [file join $root rtl]
set wrappers {}
foreach file [lsort [glob -nocomplain [file join $root benches cosim *.sv]]] {
    lappend wrappers [file rootname [file tail $file]]
}
set built_by_default {dsm_cosim}
set defaults {nint 20 nfrac 256 gain 800}
set widths {nint 5 nfrac 16 gain 10 band 4 trim 3 icp 4 skew 5 step_fs 31 gear_fs 31 gear_close 1}

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} { fail "$name is not on PATH" }
    return [lindex $path 0]
}

proc run {args} {
    if {[catch {exec {*}$args 2>@1} message]} {
        fail "[file tail [lindex $args 0]] failed:\n$message"
    }
    return $message
}

# d_cosim runs the images in the libvvp that ships with ngspice, and libvvp
# refuses an image from any other Icarus release, so check the pairing here
proc check_icarus {} {
    set iverilog [tool iverilog]
    tool vvp
    set ngspice [tool ngspice]
    if {![regexp {version (\S+ \(\w+\))} [run $iverilog -V] -> version]} {
        fail "cannot read the version of $iverilog"
    }
    set library [file join [file dirname [file dirname [file normalize $ngspice]]] lib ngspice]
    foreach file {ivlng.so ivlng.vpi libvvp.so} {
        if {![file exists [file join $library $file]]} {
            fail "$library/$file is missing: ngspice was built without Icarus co-simulation"
        }
    }
    set handle [open [file join $library libvvp.so] rb]
    set binary [read $handle]
    close $handle
    if {[string first $version $binary] < 0} {
        fail "$iverilog is Icarus $version, which the libvvp of $ngspice does not run"
    }
    return $iverilog
}

# a wrapper parameter of another name must be a non-negative integer
proc check_setting {key value} {
    global widths
    if {![string is integer -strict $value] || $value < 0} {
        fail "$key = $value is not a non-negative integer"
    }
    if {[dict exists $widths $key] && $value >= (1 << [dict get $widths $key])} {
        fail "$key = $value does not fit [dict get $widths $key] bits"
    }
}

proc image {iverilog top settings path} {
    global root sources includes widths
    set overrides {}
    dict for {key value} $settings {
        check_setting $key $value
        lappend overrides -P $top.[string toupper $key]=$value
    }
    file mkdir [file dirname $path]
    run $iverilog -g2012 -I$includes -o $path -s $top {*}$overrides {*}$sources \
        [file join $root benches cosim $top.sv]
    return $path
}

# vlnggen names its library after the first argument ending in .v, so the
# sources go in through one generated .v file that includes them
proc library {top settings path} {
    global root sources includes widths
    set ngspice [tool ngspice]
    tool verilator
    set overrides {}
    dict for {key value} $settings {
        check_setting $key $value
        lappend overrides -G[string toupper $key]=$value
    }
    set folder [file join [file dirname $path] [file rootname [file tail $path]]_verilator]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder $top.v] w]
    puts $handle "`timescale 1fs/1fs"
    foreach source [concat $sources [list [file join $root benches cosim $top.sv]]] {
        puts $handle "`include \"$source\""
    }
    close $handle
    set here [pwd]
    cd $folder
    set status [catch {exec $ngspice vlnggen -- --timing -sv -I$includes --top-module $top {*}$overrides $top.v 2>@1} message]
    cd $here
    set built [file join $folder $top.so]
    if {$status || ![file exists $built]} { fail "vlnggen failed:\n$message" }
    file rename -force $built $path
    return $path
}

proc lint {} {
    global root sources includes out
    foreach top {fracn_dsm fracn_logic} {
        run [tool verilator] --lint-only -Wall -I$includes --top-module $top {*}$sources
    }

    # abc writes its scratch files under TMPDIR
    set scratch [file join $out yosys]
    file mkdir $scratch
    set ::env(TMPDIR) $scratch
    set script "read_slang [join $sources { }]; synth -top fracn_logic; check -assert"
    run [tool yosys] -q -l [file join $out yosys.log] -p $script
}

# one image from key=value arguments
if {$argc} {
    set settings $defaults
    set given {}
    set top ""
    set path ""
    set simulator icarus
    foreach argument $argv {
        if {![regexp {^(\w+)=(.*)$} $argument -> key value]} {
            fail "argument $argument is not key=value"
        }
        switch -- $key {
            top { set top $value }
            sim { set simulator $value }
            out { set path [file normalize $value] }
            default {
                dict set settings $key $value
                lappend given $key
            }
        }
    }
    if {$top ni $wrappers} { fail "top must be one of $wrappers, not \"$top\"" }
    set handle [open [file join $root benches cosim $top.sv]]
    set wrapper [read $handle]
    close $handle
    foreach key [dict keys $settings] {
        if {![regexp "parameter\\s+\\w+\\s+[string toupper $key]\\M" $wrapper]} {
            if {$key in $given} { fail "$top has no parameter [string toupper $key]" }
            dict unset settings $key
        }
    }
    switch -- $simulator {
        icarus {
            if {$path eq ""} { set path [file join $out $top.vvp] }
            puts [image [check_icarus] $top $settings $path]
        }
        verilator {
            if {$path eq ""} { set path [file join $out $top.so] }
            puts [library $top $settings $path]
        }
        default { fail "sim must be icarus or verilator, not \"$simulator\"" }
    }
    exit 0
}

lint
set iverilog [check_icarus]
foreach top $built_by_default {
    puts [image $iverilog $top $defaults [file join $out $top.vvp]]
}
