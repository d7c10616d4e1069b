set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# name: process, vdd, temperature, resistor and capacitor scale
set crossings {
    ss_0p665v_m40c       {ss 0.665 -40 1.2}
    ff_0p665v_125c       {ff 0.665 125 0.8}
    ss_0p665v_125c_rc0p8 {ss 0.665 125 0.8}
    ff_0p735v_m40c_rc1p2 {ff 0.735 -40 1.2}
}

# the shortest bench whose cells hold each block (bench times in the README, and the
# cp and dtc benches' own cpu_s, as no row runs them in CI)
set benches {
    lpf    {lpf rgear cp cgm_bias}
    preset {preset vreg ring clkrestore}
    cp     {pfd sense_ff}
    dtc    {refbuf dtc}
    div    {tspc23 retime_ff outbuf}
}

# CROSSINGS and CROSSING_BENCHES narrow a run; the configuration keeps every crossing
set corners $crossings
foreach {variable table} {CROSSINGS crossings CROSSING_BENCHES benches} {
    if {![info exists ::env($variable)] || [string trim $::env($variable)] eq ""} continue
    set names [dict keys [set $table]]
    set chosen {}
    foreach name $::env($variable) {
        if {$name ni $names} { error "$variable: no entry $name among $names" }
        dict set chosen $name [dict get [set $table] $name]
    }
    set $table $chosen
}
set workers [expr {[info exists ::env(BENCH_WORKERS)] ? $::env(BENCH_WORKERS) : 2}]

# scratch configuration: signoff/fracn.toml on a limits copy with the crossings as corners
set folder [file join build crossings]
file mkdir $folder
set limits [file join $folder fracn.limits.toml]
set config [file join $folder crossings.toml]
set handle [open signoff/fracn.limits.toml]
set text [read $handle]
close $handle
dict for {name corner} $corners {
    lassign $corner process vdd temp scale
    append text "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp\n"
    append text "params = {rscale = $scale, cscale = $scale, cwire = 0.15e-15, sigma_vt = 0.015}\n"
}
set handle [open $limits w]
puts -nonewline $handle $text
close $handle
set handle [open signoff/fracn.toml]
set text [read $handle]
close $handle
if {![regsub -line {^include = "signoff/fracn.limits.toml"$} $text "include = \"$limits\"" text]} {
    error "signoff/fracn.toml: no include line of the limits"
}
set handle [open $config w]
puts -nonewline $handle $text
close $handle

set commit [exec git rev-parse --short HEAD]
if {[catch {exec git diff --quiet HEAD -- . :!runs/crossings.txt}]} { append commit " with changes" }
set record [open runs/crossings.txt a]
fconfigure $record -buffering line

# each bench at each crossing, its temperature pinned over the rows' own sweep
set failed 0
dict for {name corner} $crossings {
    set temp [lindex $corner 2]
    foreach {bench blocks} $benches {
        set out [file join $folder $bench.$name]
        set command [list signoff sim $config $bench --corner $name --at temp=$temp --out $out]
        set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
        puts $record "\nmake crossings: [join $command] on commit $commit, BENCH_WORKERS=$workers, $date"
        puts $record "blocks: [join $blocks {, }]"
        puts "$bench at $name"
        set status [catch {exec env BENCH_WORKERS=$workers nice -n 5 {*}$command 2>@1} output]
        puts $output
        foreach line [split $output \n] {
            if {![string match "Not a sign-off*" $line]} { puts $record $line }
        }

        # aids the bench took, and the end of its log where it failed
        foreach log [glob -nocomplain -directory $out spec/$bench/*/command.log] {
            set handle [open $log]
            set lines [split [string trimright [read $handle]] \n]
            close $handle
            foreach line $lines {
                if {[string match "note: *" $line]} { puts $record "  $line" }
            }

            # the summary line leaves figures out past a count, so they follow it from the log
            if {[regexp -line {: .* and \d+ more$} $output]} {
                set figures {}
                foreach line $lines {
                    if {[regexp {^(\w+) = (\S+)$} $line -> key value]} { lappend figures $key=$value }
                }
                puts $record "  figures: [join $figures {, }]"
            }
            if {$status} {
                foreach line [lrange $lines end-5 end] { puts $record "  | $line" }
            }
        }
        set met [regexp -all -line {^row \S+, met:} $output]
        set rows [regexp -all -line {^row } $output]
        if {$status} {
            incr failed
            puts $record "result: failed or missed a row, $met of $rows rows met"
        } else {
            puts $record "result: ran, $met of $rows rows met"
        }
    }
}
close $record
if {$failed} {
    puts "$failed bench runs failed or missed a row; see runs/crossings.txt"
    exit 1
}
