# symmetry trim scans: the node's c0 from DC-shift runs at several codes of a band
if {![namespace exists ::isf]} {
    source [file join [file dirname [info script]] isf.tcl]
}

namespace eval trim {
    variable codes 8
    variable fallback 4
}

# node capacitance averaged over the bias points of one run, from an AC solve at each;
# the .noise run of isf.tcl gives the same figure at far greater cost
proc trim::cnode_deck {name band code vring rows} {
    set folder [file join [bench::get dir] $name]
    set values [file join $folder values.txt]
    set lines [list [bench::head "ring node capacitance, band $band trim $code on vdd_ring $vring" vco] \
        [isf::dut $band $code $vring]]
    set held Vn[string index $isf::node end]
    foreach index {1 2 3} voltage [lrange [lindex $rows 0] 1 3] {
        set line "Vn$index xvco.ring$index 0 $voltage"
        if {"Vn$index" eq $held} { append line " ac 1" }
        lappend lines $line
    }
    lappend lines [osc::nodeset xvco.xdiv xvco.xout xvco.xdummy] [osc::options] ".control"
    # the first print empties the file, as in isf::noise_deck
    set write >
    foreach row $rows {
        lassign $row phase v1 v2 v3
        lappend lines "alter vn1 dc = $v1" "alter vn2 dc = $v2" "alter vn3 dc = $v3" \
            "ac lin 1 1e9 1e9" \
            "let cnode = abs(imag(i($held))) / (2 * pi * 1e9)" "print cnode $write $values" "destroy all"
        set write >>
    }
    lappend lines ".endc" ".end"
    return [bench::deck $name [join $lines \n]]
}

proc trim::cnode_log {name count} {
    set handle [open [file join [bench::get dir] $name values.txt]]
    set text [read $handle]
    close $handle
    set caps [lmap {- value} [regexp -all -inline -line {^cnode\s*=\s*(\S+)} $text] {set value}]
    if {[llength $caps] != $count} { error "$name: [llength $caps] node capacitances, expected $count" }
    foreach value $caps {
        if {![string is double -strict $value] || $value <= 0} { error "$name: node capacitance $value" }
    }
    return [expr {[::tcl::mathop::+ {*}$caps] / double($count)}]
}

# one DC-shift run per {band code} of each configuration; returns {band code} -> figures
# (freq, level, swing, rows and the frequency shift per unit of qmax)
proc trim::runs {configs pairs} {
    set decks {}
    set jobs {}
    foreach pair $pairs {
        lassign $pair band code
        set config [dict get $configs $band]
        dict with config {}
        set plan [isf::plan $freq $supply 0]
        set name trim_ref_[isf::tag $band $code $vc]
        lappend decks [isf::deck $name ref $band $code $vring $plan]
        lappend jobs $pair $name $plan
    }
    bench::run_all $decks
    set result [dict create]
    foreach {pair name plan} $jobs {
        set file [file join [bench::get dir] $name ref.txt]
        set output [isf::python isf bias $file {*}[dict get $plan free] $isf::points]
        set figures [bench::figures $output {level swing}]
        set rows {}
        foreach line [split $output \n] {
            if {[regexp {^point\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> phase v1 v2 v3]} {
                lappend rows [list $phase $v1 $v2 $v3]
            }
        }
        if {[llength $rows] != $isf::points} { error "$name: [llength $rows] bias points, expected $isf::points" }
        set output [isf::python isf shift $file [dict get $figures level] \
            {*}[dict get $plan free] {*}[dict get $plan plus] {*}[dict get $plan minus] {*}[dict get $plan plus2]]
        set shifts [bench::figures $output {freq0 freq1 freq2 freq3}]
        set plus [expr {([dict get $shifts freq1] + [dict get $shifts freq3]) / 2.0}]
        dict set result $pair [dict create freq [dict get $shifts freq0] level [dict get $figures level] \
            swing [dict get $figures swing] rows $rows plus $plus minus [dict get $shifts freq2] \
            current [dict get $plan current]]
    }
    return $result
}

proc trim::c0 {run qmax} {
    set output [isf::python isf dcshift [dict get $run plus] [dict get $run minus] [dict get $run current] $qmax]
    return [dict get [bench::figures $output c0] c0]
}

# codes at which c0 changes sign between two measured codes, by straight lines through
# the measured ones; with no change of sign, the end code nearer zero
proc trim::bracket {measured} {
    set codes [lsort -integer [dict keys $measured]]
    foreach a [lrange $codes 0 end-1] b [lrange $codes 1 end] {
        set ca [dict get $measured $a]
        set cb [dict get $measured $b]
        if {$ca == 0} { return [list $a] }
        if {$ca * $cb < 0} {
            set zero [expr {$a + ($b - $a) * $ca / ($ca - $cb)}]
            set low [expr {max($a, min($b - 1, int(floor($zero))))}]
            return [list $low [expr {$low + 1}]]
        }
    }
    set last [lindex $codes end]
    if {[dict get $measured $last] == 0} { return [list $last] }
    set first [lindex $codes 0]
    return [expr {abs([dict get $measured $first]) < abs([dict get $measured $last]) ? $first : $last}]
}

# node c0 of every band in configs (band -> {vc vring freq supply}) at codes 0, 4 and 7,
# then at the two codes around the change of sign. known holds band -> {qmax c0 of code 4}
# where a run of this bench has measured them; elsewhere qmax comes from an AC solve at the
# code 4 run's bias points. Returns band -> {qmax q c0 {code c0 ...}}.
proc trim::scan {configs {known {}}} {
    variable fallback
    variable codes
    set ends [list 0 $fallback [expr {$codes - 1}]]
    set pairs {}
    dict for {band config} $configs {
        foreach code $ends {
            if {$code == $fallback && [dict exists $known $band]} continue
            lappend pairs [list $band $code]
        }
    }
    set runs [trim::runs $configs $pairs]

    # qmax of the bands that no other run measured
    set decks {}
    dict for {band config} $configs {
        if {[dict exists $known $band]} continue
        set run [dict get $runs [list $band $fallback]]
        set name trim_cnode_[isf::tag $band $fallback [dict get $config vc]]
        lappend decks [trim::cnode_deck $name $band $fallback [dict get $config vring] [dict get $run rows]]
    }
    bench::run_all $decks
    set result [dict create]
    dict for {band config} $configs {
        if {[dict exists $known $band]} {
            set qmax [dict get $known $band qmax]
            set measured [dict create $fallback [dict get $known $band c0]]
        } else {
            set run [dict get $runs [list $band $fallback]]
            set name trim_cnode_[isf::tag $band $fallback [dict get $config vc]]
            set qmax [expr {[trim::cnode_log $name $isf::points] * [dict get $run swing]}]
            set measured [dict create]
        }
        foreach code $ends {
            if {[dict exists $measured $code]} continue
            dict set measured $code [trim::c0 [dict get $runs [list $band $code]] $qmax]
        }
        dict set result $band [dict create qmax $qmax c0 $measured]
    }

    # the codes around the change of sign
    set pairs {}
    dict for {band entry} $result {
        foreach code [trim::bracket [dict get $entry c0]] {
            if {![dict exists $entry c0 $code]} { lappend pairs [list $band $code] }
        }
    }
    set runs [trim::runs $configs $pairs]
    foreach pair $pairs {
        lassign $pair band code
        dict set result $band c0 $code [trim::c0 [dict get $runs $pair] [dict get $result $band qmax]]
    }

    return $result
}

# figures of a scan from fracn.trim: band -> {code c0 fallback_c0 crossing step}, the
# least-|c0| code of each band with a tie going to the code nearer the fallback
proc trim::summary {scan file} {
    isf::write $file "{[join [lmap band [dict keys $scan] {
        set measured [dict get $scan $band c0]
        string cat "\"$band\": {" [join [lmap code [dict keys $measured] {
            string cat "\"$code\": " [isf::json [dict get $measured $code]]
        }] {, }] "}"
    }] {, }]}"
    set output [isf::python trim $file]
    set result [dict create]
    foreach line [split $output \n] {
        if {![regexp {^band (\d+) code (\d) c0_dc (\S+) fallback_c0_dc (\S+) crossing ([01]) step (\S+)$} \
            $line -> band code c0 fallback crossing step]} continue
        dict set result $band [dict create code $code c0 $c0 fallback_c0 $fallback crossing $crossing step $step]
    }
    if {[dict size $result] != [dict size $scan]} {
        error "trim codes for [dict size $result] of [dict size $scan] bands:\n$output"
    }
    return $result
}

# every measured code of a band on one line, for the record
proc trim::line {band measured} {
    return "band $band c0 by code: [join [lmap code [lsort -integer [dict keys $measured]] {
        format "%d:%+.4f" $code [dict get $measured $code]
    }]]"
}

# model bench: the used bands at their lock points, with qmax, c0 of code 4 and Gamma rms
# from the fallback kick runs (results of isf::measure by band)
proc trim::model_report {configs shapes} {
    set known [dict create]
    set rms [dict create]
    dict for {band result} $shapes {
        set entry [dict get $result entry]
        foreach key {c0_dc gamma_rms} {
            if {![regexp "\"$key\": (\[-0-9.eE+\]+)" $entry -> value] || ![string is double -strict $value]} {
                error "band $band: no $key in the fallback ISF entry"
            }
            set $key $value
        }
        dict set known $band [dict create qmax [dict get $result qmax] c0 $c0_dc]
        dict set rms $band $gamma_rms
    }
    set scan [trim::scan $configs $known]
    set summary [trim::summary $scan [file join [bench::get dir] trim_used_bands.json]]
    set missing 0
    set worst 0
    dict for {band figures} $summary {
        puts [trim::line $band [dict get $scan $band c0]]
        if {![dict get $figures crossing]} { incr missing }
        set share [expr {abs([dict get $figures c0]) / [dict get $rms $band]}]
        set worst [expr {max($worst, $share)}]
        bench::say [format band%02d_trim_least_code $band] [dict get $figures code] %d
        bench::say [format band%02d_trim_least_c0_share $band] [expr {[dict get $figures c0] / [dict get $rms $band]}]
        bench::say [format band%02d_trim_fallback_c0_share $band] [expr {[dict get $figures fallback_c0] / [dict get $rms $band]}]
        if {[dict get $figures step] ne "none"} {
            bench::say [format band%02d_trim_step_share $band] [expr {[dict get $figures step] / [dict get $rms $band]}]
        }
    }
    bench::say trim_no_crossing $missing %d
    bench::say trim_least_c0_share $worst
    return [dict create no_crossing $missing least_share $worst]
}

# A trim table given as text, for the model bench's MODEL_TRIM_TABLE: sixteen codes from
# band 0, "-" for a band with no derived code. The bench fails if a used band has none.
proc trim::table {text} {
    variable codes
    set table [regexp -all -inline {\S+} $text]
    if {[llength $table] != 16} {
        error "a trim table holds 16 codes from band 0, not [llength $table]: \"$text\""
    }
    foreach code $table {
        if {$code ne "-" && !([regexp {^[0-9]$} $code] && $code < $codes)} {
            error "trim code \"$code\" is neither 0..[expr {$codes - 1}] nor - in \"$text\""
        }
    }
    if {[lsearch -exact -not $table -] < 0} { error "the trim table \"$text\" holds no code" }
    return $table
}

proc trim::require {table bands} {
    foreach band $bands {
        if {[lindex $table $band] eq "-"} {
            error "the trim table ([join $table]) has no code for band $band, which a channel uses"
        }
    }
}

# codes for params.json: a band with no code holds the fallback, and no channel uses it
proc trim::filled {table} {
    variable fallback
    return [lmap code $table {expr {$code eq "-" ? $fallback : $code}}]
}
