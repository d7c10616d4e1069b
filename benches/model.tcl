source [file join [file dirname [info script]] lib isf.tcl]
source [file join [file dirname [info script]] lib cp.tcl]
source [file join [file dirname [info script]] lib dtc.tcl]
source [file join [file dirname [info script]] lib div.tcl]
source [file join [file dirname [info script]] lib pushing.tcl]
source [file join [file dirname [info script]] lib preset.tcl]
source [file join [file dirname [info script]] lib noise.tcl]
source [file join [file dirname [info script]] lib lpf.tcl]
source [file join [file dirname [info script]] lib trim.tcl]
source [file join [file dirname [info script]] lib pool.tcl]
if {[file exists [file join [file dirname [info script]] lib vreg.tcl]]} {
    source [file join [file dirname [info script]] lib vreg.tcl]
}

bench::corner
bench::give_way
# "loop" measures only what the linear loop needs and prints its rows
set mode [lindex $argv 0]
if {[llength $argv] > 1 || $mode ni {"" loop}} {
    error "usage: tclsh benches/model.tcl ?loop?"
}
# numpy starts a BLAS thread for every core at import, which cost more CPU than most of
# the bench's short measures; one thread a process, as for ngspice
set ::env(OPENBLAS_NUM_THREADS) 1
set fref 250e6
set channels {16.0 16.0625 20.00390625 20.5 23.99609375 24.0}
# fractions of the control window at which each used band's tuning curve is taken; the
# window's outer tenths are left out, where the slowest bands take several ns a run
set fractions {0.2 0.35 0.5 0.65 0.8}
set params [dict create]
set missing {}

proc number {value} { return [isf::json $value] }
proc numbers {values} { return [isf::json_list $values] }

proc interpolate {xs ys x} {
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {$x >= min($x0, $x1) && $x <= max($x0, $x1)} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
        }
    }
    error "$x lies outside [lindex $xs 0] .. [lindex $xs end]"
}

# frequency of a measured band with vc at the preset, held to the ends of its curve
proc at_preset {rows preset} {
    set xs [lmap row $rows {lindex $row 0}]
    return [interpolate $xs [lmap row $rows {dict get [lindex $row 1] freq_hz}] \
        [expr {min(max($preset, [lindex $xs 0]), [lindex $xs end])}]]
}

# Band search as the logic and the model run it: four binary steps from band 8, each
# keeping the slower band while it still runs at or above N fref at the preset. Returns
# the band of each channel, and the trial bands that have no curve yet, in which case the
# bands are not final.
proc search {curves channels fref preset} {
    set result {}
    set wanted {}
    foreach n $channels {
        set band 0
        foreach bit {8 4 2 1} {
            set trial [expr {$band | $bit}]
            if {![dict exists $curves $trial]} {
                lappend wanted $trial
                break
            }
            if {[at_preset [dict get $curves $trial] $preset] >= $n * $fref} { set band $trial }
        }
        lappend result $band
    }
    return [list $result [lsort -unique -integer $wanted]]
}

# tuning curves of the bands that band search visits: a trial band at the two curve points
# around the preset, which give its frequency there as the three would, and the band that
# each channel ends on at all five points (band 0 also at the window top), until the search
# on the refined curves ends on the same bands
proc tuning {lo hi preset vcs top channels fref} {
    set coarse [list [lindex $vcs 0] [lindex $vcs 2] [lindex $vcs 4]]
    if {$preset >= [lindex $coarse 0] && $preset <= [lindex $coarse 1]} {
        set around [lrange $coarse 0 1]
    } elseif {$preset >= [lindex $coarse 1] && $preset <= [lindex $coarse 2]} {
        set around [lrange $coarse 1 2]
    } else {
        set around $coarse
    }
    set curves [dict create]
    set refined {}
    for {set pass 0} {1} {incr pass} {
        lassign [search $curves $channels $fref $preset] channel_band wanted
        set points {}
        foreach band $wanted {
            foreach vc $around { lappend points [list $band 4 $vc] }
        }
        if {![llength $wanted]} {
            foreach band [lsort -unique -integer $channel_band] {
                if {$band in $refined} continue
                lappend refined $band
                set have [expr {[dict exists $curves $band] ? [lmap row [dict get $curves $band] {lindex $row 0}] : {}}]
                foreach vc $vcs {
                    if {$vc ni $have} { lappend points [list $band 4 $vc] }
                }
            }
            if {![llength $points]} break
        }
        if {$pass == 12} { error "the channels' landing does not settle: $channel_band" }
        foreach point $points figures [osc::measure $points] {
            lassign $point band - vc
            set rows [expr {[dict exists $curves $band] ? [dict get $curves $band] : {}}]
            dict set curves $band [lsort -real -index 0 [concat $rows [list [list $vc $figures]]]]
        }
        # band 0 keeps its point at the top of the window, the ring's fastest
        if {[dict exists $curves 0] && 0 in $refined && $hi ni [lmap row [dict get $curves 0] {lindex $row 0}]} {
            dict set curves 0 [concat [dict get $curves 0] [list [list $hi $top]]]
        }
    }
    return [list $curves $channel_band]
}

# control window, as the oscillator bench takes it
proc window {} {
    lassign [cp::window] pump_lo pump_hi
    return [osc::window $pump_lo $pump_hi]
}

# preset voltage and its Thevenin resistance at vc, with preset_en high and the filter on
proc preset_point {} {
    set folder [file join [bench::get dir] model_preset]
    set values [file join $folder values.txt]
    bench::run [bench::deck model_preset [join [list \
        [bench::head "preset operating point"] \
        "Vdd vdd 0 {vdd}" "Ven en 0 {vdd}" \
        "Xpreset en vc c1top vdd 0 preset" "Xlpf vc c1top 0 lpf" "Itest 0 vc 0" \
        [preset::nodeset] \
        ".control" "op" "print v(vc) > $values" "alter itest dc = 10u" "op" "print v(vc) >> $values" \
        ".endc" ".end"] \n]]
    set handle [open $values]
    set text [read $handle]
    close $handle
    set levels [lmap {- value} [regexp -all -inline -line {^v\(vc\)\s*=\s*(\S+)} $text] {set value}]
    if {[llength $levels] != 2 || ![string is double -strict [lindex $levels 0]] || ![string is double -strict [lindex $levels 1]]} {
        error "preset operating point: $text"
    }
    return $levels
}

# the ring's fastest point: band 0 at the window top
proc ring_top {} {
    lassign [pool::join window] lo hi
    return [lindex [osc::measure [list [list 0 4 $hi]]] 0]
}

# the divider at the ring's top frequency; as in the div bench, the write five clock cycles
# after div_clk, and the first write, which follows the supply ramp's edge, skipped
proc divider_top {} {
    set fmax [format %.4g [dict get [pool::join top] freq_hz]]
    div::run_all [list [div::ratio_deck model_div_top $fmax [expr {5.0 / $fmax}] 6 3]]
    set top [bench::figures [div::post ratio model_div_top $fmax --skip 1 --least 2] {ratio_errors}]
    if {[dict get $top ratio_errors] != 0} {
        error "the divider miscounts at the ring's top frequency $fmax Hz (band 0 at the window top)"
    }
    return $fmax
}

# pump currents of every code at mid-window
proc pump_currents {} {
    lassign [pool::join window] lo hi
    return [cp::code_currents [lsearch -all [lrepeat 16 x] x] [expr {($lo + $hi) / 2.0}]]
}

# pump currents, the pfd's reset pulse, and the pump's noise
proc pump {fref} {
    lassign [pool::join window] lo hi
    set mid [expr {($lo + $hi) / 2.0}]
    set currents [pump_currents]
    set pfd [cp::pfd $mid 0]
    set up [expr {[lindex $currents 7 0] * 1e-6}]
    set dn [expr {[lindex $currents 7 1] * 1e-6}]
    set noise [noise::pump 7 $mid [expr {($up + $dn) / 2.0}] [expr {[dict get $pfd reset_ps] * 1e-12}] $fref]
    return [list $currents $pfd $noise]
}

# R1, C1 and C2 at this corner from the lpf netlist, and the share of R1 left with the
# gear resistor switched in at mid-window
proc filter {} {
    set lpf [dict create]
    foreach words [lindex [dict get [isf::subckts] lpf] 1] {
        if {![regexp {^\{([0-9.eE+-]+)\*(rscale|cscale)\}$} [lindex $words 3] -> value scale]} continue
        set value [expr {$value * [bench::get $scale]}]
        switch -glob -- "[string index [lindex $words 0] 0] [lsort [lrange $words 1 2]]" {
            "r *" { dict set lpf r_ohm $value }
            "c c1top vss" { dict set lpf c1_f $value }
            "c vc vss" { dict set lpf c2_f $value }
        }
    }
    foreach key {r_ohm c1_f c2_f} {
        if {![dict exists $lpf $key]} { error "no $key in the lpf netlist" }
    }
    dict set lpf gear_r_scale [pool::join gear]
    bench::say r1_ohm [dict get $lpf r_ohm]
    bench::say c1_pf [expr {[dict get $lpf c1_f] * 1e12}]
    bench::say c2_pf [expr {[dict get $lpf c2_f] * 1e12}]
    bench::say gear_r_share [dict get $lpf gear_r_scale]
    return "{[join [lmap key {r_ohm c1_f c2_f gear_r_scale} {format {"%s": %s} $key [number [dict get $lpf $key]]}] {, }]}"
}

proc gear {} {
    lassign [pool::join window] lo hi
    return [lpf::gear_share [expr {($lo + $hi) / 2.0}]]
}

proc regulator {folder} {
    lassign [pool::join window] lo hi
    file mkdir $folder
    # at mid-window; the regulator bench runs the transient that checks the ring's AC load
    vreg::measure $folder [expr {($lo + $hi) / 2.0}] 0
}

# tuning curves of the bands that band search visits, and the band of each channel
proc curves {fractions channels fref} {
    lassign [pool::join window] lo hi
    lassign [pool::join preset] preset_v
    set vcs [lmap fraction $fractions {expr {$lo + $fraction * ($hi - $lo)}}]
    return [tuning $lo $hi $preset_v $vcs [pool::join top] $channels $fref]
}

# regulator transfer functions and noise, on the frequencies that both tables share
proc regulator_json {folder} {
    set tables {}
    foreach name {vc_to_ring vdd_to_ring ring_noise} {
        set handle [open [file join $folder $name.csv]]
        set rows {}
        foreach line [lrange [split [string trim [read $handle]] \n] 1 end] {
            lappend rows [split $line ,]
        }
        close $handle
        dict set tables $name $rows
    }
    # the noise table starts a decade above the transfer tables; keep the frequencies of both
    set noise [dict create]
    foreach row [dict get $tables ring_noise] {
        dict set noise [format %.6e [lindex $row 0]] [lindex $row 1]
    }
    set kept [dict create vc_to_ring {} vdd_to_ring {} ring_noise {}]
    foreach a [dict get $tables vc_to_ring] b [dict get $tables vdd_to_ring] {
        set key [format %.6e [lindex $a 0]]
        if {$key ne [format %.6e [lindex $b 0]]} { error "vreg transfer tables are on different frequencies" }
        if {![dict exists $noise $key]} continue
        dict lappend kept vc_to_ring $a
        dict lappend kept vdd_to_ring $b
        dict lappend kept ring_noise [list [lindex $a 0] [dict get $noise $key]]
    }
    if {[llength [dict get $kept ring_noise]] < 10} { error "vreg noise and transfer tables share too few frequencies" }
    set tables $kept
    set freqs [lmap row [dict get $tables vc_to_ring] {lindex $row 0}]
    return "{\"freq_hz\": [numbers $freqs],\
 \"ring_per_vc\": \[[join [lmap row [dict get $tables vc_to_ring] {numbers [lrange $row 1 2]}] {, }]\],\
 \"ring_per_vdd\": \[[join [lmap row [dict get $tables vdd_to_ring] {numbers [lrange $row 1 2]}] {, }]\],\
 \"noise_v2_per_hz\": [numbers [lmap row [dict get $tables ring_noise] {lindex $row 1}]]}"
}

# ring tuning, lock points, pushing, and the ISF and noise runs at the lock points
proc ring {fractions channels fref table} {
    lassign [pool::join window] lo hi
    lassign [curves $fractions $channels $fref] curves channel_band
    set used [lsort -unique -integer $channel_band]
    trim::require $table $used

    # lock point of each channel on its band, and the ring's pushing there
    set lock [dict create]
    set ring_pushing {}
    set pin_points {}
    foreach n $channels band $channel_band {
        set rows [dict get $curves $band]
        set target [expr {$n * $fref}]
        set xs [lmap row $rows {lindex $row 0}]
        set fs [lmap row $rows {dict get [lindex $row 1] freq_hz}]
        # a straight line through the outer points reaches the window ends
        set slope_lo [expr {([lindex $fs 1] - [lindex $fs 0]) / ([lindex $xs 1] - [lindex $xs 0])}]
        set slope_hi [expr {([lindex $fs end] - [lindex $fs end-1]) / ([lindex $xs end] - [lindex $xs end-1])}]
        set xs [list $lo {*}$xs $hi]
        set fs [list [expr {[lindex $fs 0] - $slope_lo * ([lindex $xs 1] - $lo)}] {*}$fs \
            [expr {[lindex $fs end] + $slope_hi * ($hi - [lindex $xs end-1])}]]
        if {[catch {interpolate $fs $xs $target} vc]} {
            error "channel N = $n ($target Hz) is out of reach of band $band inside the window $lo .. $hi V"
        }
        set vrings [lmap row $rows {dict get [lindex $row 1] vring_v}]
        set supplies [lmap row $rows {dict get [lindex $row 1] supply_a}]
        set inner [lrange $xs 1 end-1]
        set clamped [expr {min(max($vc, [lindex $inner 0]), [lindex $inner end])}]
        set vring [interpolate $inner $vrings $clamped]
        set supply [interpolate $inner $supplies $clamped]
        # df/dvdd_ring between the two curve points around the lock point
        set k [expr {max(0, min([llength $inner] - 2, [lsearch -bisect -real $inner $clamped]))}]
        set ring_slope [expr {([lindex $fs $k+2] - [lindex $fs $k+1]) / double([lindex $vrings $k+1] - [lindex $vrings $k])}]
        if {![dict exists $lock $band]} {
            dict set lock $band [dict create vc $vc vring $vring freq $target supply $supply]
        }
        lappend ring_pushing $ring_slope
        lappend pin_points [dict create band $band trim 4 vc $vc vring $vring freq $target supply $supply]
    }
    set ring_push [dict get [bench::figures [isf::python pushing worst {*}$ring_pushing] worst] worst]

    # the vco's own vdd pin at each lock point, vdd_ring held
    set pin_pushing [isf::pin_pushing $pin_points]
    foreach n $channels value $pin_pushing {
        puts [format "ring pin pushing at N=%s: %.4g MHz/V" $n [expr {$value / 1e6}]]
    }
    set pin_push [dict get [bench::figures [isf::python pushing worst {*}$pin_pushing] worst] worst]

    # ring ISF and noise: kicks at the fallback code, DC shift and threshold steps at both codes
    set fallback {}
    set tabled {}
    foreach band $used {
        set config [dict merge [dict get $lock $band] [dict create band $band trim 4]]
        lappend fallback $config
        if {[llength $table] && [lindex $table $band] != 4} {
            lappend tabled [dict merge $config [dict create trim [lindex $table $band]]]
        }
    }
    set isf_entries {}
    set noise_entries {}
    set shapes [dict create]
    foreach result [isf::measure $fallback] {
        set band [dict get $result band]
        set entry [string map [list "\{" "\{\"band\": $band, \"trim\": 4, "] [dict get $result entry]]
        dict set shapes $band $result
        lappend isf_entries $entry
        lappend noise_entries [isf::noise_entries $result]
    }
    # node c0 over the trim codes at the used bands' lock points; a failed scan leaves its row
    # without a figure and the model's rows still run
    if {[catch {trim::model_report [dict create {*}[concat {*}[lmap band $used {list $band [dict get $lock $band]}]]] $shapes} message]} {
        puts "trim scan failed: $message"
    }

    if {[llength $tabled]} {
        foreach result [isf::measure $tabled 0] {
            set band [dict get $result band]
            set trim [dict get $result trim]
            set base [dict get $shapes $band]
            set file [isf::write [file join [bench::get dir] isf_retrim_b$band.json] [dict get $result entry]]
            set shape [isf::write [file join [bench::get dir] isf_shape_b$band.json] [dict get $base entry]]
            set entry [isf::python isf retrim $shape $file]
            dict set result entry $entry
            lappend isf_entries [string map [list "\{" "\{\"band\": $band, \"trim\": $trim, "] $entry]
            lappend noise_entries [isf::noise_entries $result]
        }
    }
    return [dict create curves $curves ring_push $ring_push pin_push $pin_push isf $isf_entries noise $noise_entries]
}

# corner, run, channels, window and preset of the params file
proc heading {bench fref channels} {
    if {[catch {exec git -C [bench::path] rev-parse --short HEAD} commit]} { set commit "no git checkout" }
    set params [dict create]
    foreach key {corner process vdd temp} {
        dict set params $key [number [bench::get $key]]
    }
    dict set params run [number "$bench at [bench::get corner], commit $commit"]
    dict set params fref_hz [number $fref]
    dict set params channels [numbers $channels]
    lassign [pool::join window] lo hi
    dict set params window_v [numbers [list $lo $hi]]
    bench::say window_lo_v $lo
    bench::say window_hi_v $hi
    lassign [pool::join preset] preset_v
    dict set params preset_v [number $preset_v]
    bench::say preset_v $preset_v
    return $params
}

proc bands_json {curves} {
    return "{\"bands\": \[[join [lmap band [lsort -integer [dict keys $curves]] {
        set rows [dict get $curves $band]
        format "{\"band\": %d, \"vc_v\": %s, \"freq_hz\": %s}" $band [numbers [lmap row $rows {lindex $row 0}]] \
            [numbers [lmap row $rows {dict get [lindex $row 1] freq_hz}]]
    }] {, }]\]}"
}

# pump currents in A; the reset pulse only where the pfd was run
proc pump_json {currents {reset_ps {}}} {
    set ups [lmap pair $currents {expr {[lindex $pair 0] * 1e-6}}]
    set dns [lmap pair $currents {expr {[lindex $pair 1] * 1e-6}}]
    bench::say icp7_up_ua [expr {[lindex $ups 7] * 1e6}]
    set reset [expr {$reset_ps eq "" ? "" : ", \"reset_pulse_s\": [number [expr {$reset_ps * 1e-12}]]"}]
    return "{\"codes\": [numbers [lsearch -all [lrepeat 16 x] x]], \"up_a\": [numbers $ups], \"dn_a\": [numbers $dns]$reset}"
}

proc params_file {params} {
    set file [file join [bench::get dir] params.json]
    isf::write $file "{\n[join [lmap key [dict keys $params] {format {  "%s": %s} $key [dict get $params $key]}] ",\n"]\n}"
    return $file
}

# the params file, and the model run on it with the options given
proc model_run {params options} {
    set file [params_file $params]
    if {![file exists [bench::path model report.py]]} {
        error "params.json is written, but the model package (model/report.py) is not there to run"
    }
    if {[catch {exec env PYTHONPATH=[bench::path] MODEL_WORKERS=$bench::workers python3 -m model.report {*}$options $file 2>@1} output]} {
        error "model: $output"
    }
    return $output
}

# trim table as the registers hold it at reset
set table_file [bench::path rtl fracn_trim_table.svh]
set table {}
if {[file exists $table_file]} {
    set handle [open $table_file]
    set codes [lmap {- code} [regexp -all -inline {3'd([0-7])} [read $handle]] {set code}]
    close $handle
    if {[llength $codes] != 16} { error "$table_file holds [llength $codes] codes, not 16" }
    # band 15 is listed first
    set table [lreverse $codes]
} else {
    lappend missing "the trim table ($table_file)"
}
# another table for a study outside the sign-off, such as the table derived at this corner
if {[info exists ::env(MODEL_TRIM_TABLE)] && [string trim $::env(MODEL_TRIM_TABLE)] ne ""} {
    set table [trim::table $::env(MODEL_TRIM_TABLE)]
    puts "note: trim table from MODEL_TRIM_TABLE, band 0 first: [join $table] (- not derived),\
 in place of the register defaults"
} elseif {[llength $table]} {
    puts "note: trim table from the register defaults, band 0 first: [join $table]"
}

# Loop mode: the window, preset, the tuning curves that band search visits and the lock
# points on them, the pump currents, the filter and gear, and the regulator's transfer,
# each measured as the whole bench does, then the linear loop of every channel.
set vreg_folder [file join [bench::get dir] model_vreg]
if {$mode eq "loop"} {
    pool::task window 2 window
    pool::task preset 2 preset_point
    pool::task top 2 ring_top
    pool::task curves 2 curves $fractions $channels $fref
    pool::task pump 1 pump_currents
    pool::task gear 1 gear
    pool::task regulator 1 regulator $vreg_folder
    pool::run

    set params [heading "model bench, loop mode," $fref $channels]
    dict set params osc [bands_json [lindex [pool::join curves] 0]]
    dict set params pump [pump_json [pool::join pump]]
    dict set params lpf [filter]
    pool::join regulator
    dict set params vreg [regulator_json $vreg_folder]
    set output [model_run $params --loop]
    puts $output
    bench::say cpu_s [bench::cpu_seconds]
    exit 0
}

# Every group of runs is a task on the bench's workers. The two long chains of runs that
# each wait for the one before (the ring's window, tuning, ISF, noise and trim runs, and
# the sense flop's decision search) go first whenever a worker frees, so that neither is
# left to run alone at the end; the runs that need nothing from them fill the gaps.
pool::task window 2 window
pool::task preset 2 preset_point
pool::task top 2 ring_top
pool::task ring 2 ring $fractions $channels $fref $table
pool::task sense 2 cp::sense 0
pool::task divider 1 divider_top
pool::task pump 1 pump $fref
pool::task gear 1 gear
if {[llength [info commands vreg::measure]]} {
    pool::task regulator 1 regulator $vreg_folder
}
pool::task dtc 0 dtc::curve model_dtc
pool::task delay 0 div::delay 5e9
pool::task pushing 0 pushing::measure
pool::task edges 0 noise::edges $fref
pool::run

set params [dict merge $params [heading "model bench" $fref $channels]]
lassign [pool::join preset] preset_v loaded_v
dict set params preset_r_ohm [number [expr {($loaded_v - $preset_v) / 10e-6}]]

set ring [pool::join ring]
dict set params osc [bands_json [dict get $ring curves]]
set ring_push [dict get $ring ring_push]
dict set params ring_pushing_hz_per_v [number $ring_push]
bench::say ring_pushing_ghz_per_v [expr {$ring_push / 1e9}]
set pin_push [dict get $ring pin_push]
dict set params ring_pin_pushing_hz_per_v [number $pin_push]
bench::say ring_pin_pushing_mhz_per_v [expr {$pin_push / 1e6}]

lassign [pool::join pump] currents pfd pump_noise
dict set params pump [pump_json $currents [dict get $pfd reset_ps]]

# timing noise at the PFD: the pump, and the edges of the reference and feedback paths,
# the dtc's at each of its codes
lassign [pool::join edges] edge_entries edge_tables
set timing [list "{\"name\": \"cp\", \"path\": \"reference\", \"time_s2_per_hz\": [number $pump_noise],\
 \"flicker_s2\": 0, \"flicker_exponent\": 0}" {*}$edge_entries]
dict set params ref_noise "\[[join $timing {, }]\]"
if {![dict exists $edge_tables dtc]} { error "no dtc edge noise by code from noise::edges" }
dict set params dtc_edges [dict get $edge_tables dtc]

dict set params lpf [filter]

# dtc transfer, sense flop, divider delay and the divider at the ring's top frequency
set delays [pool::join dtc]
dict set params dtc "{\"codes\": [numbers [lsearch -all [lrepeat 256 x] x]], \"delay_s\": [numbers $delays]}"
set sense [pool::join sense]
dict set params sense "{\"offset_s\": [number [expr {[dict get $sense sense_offset_ps] * 1e-12}]],\
 \"skew_step_s\": [number [expr {[dict get $sense sense_step_ps] * 1e-12}]]}"
set div_delay [pool::join delay]
set fmax [pool::join divider]
dict set params div "{\"delay_s\": [number $div_delay], \"fmax_hz\": [number $fmax]}"
bench::say div_delay_ps [expr {$div_delay * 1e12}]
bench::say ring_top_ghz [expr {[dict get [pool::join top] freq_hz] / 1e9}]

# delay pushing of the blocks on the reference and feedback paths and of the output buffer
set push [pool::join pushing]
set dtc_codes [dict get $push dtc_codes]
dict unset push dtc_codes
dict set params pushing_s_per_v "{[join [lmap block [dict keys $push] {format {"%s": %s} $block [number [dict get $push $block]]}] {, }]}"
dict set params dtc_pushing "{\"codes\": [numbers [dict keys $dtc_codes]], \"s_per_v\": [numbers [dict values $dtc_codes]]}"
dict for {block value} $push { bench::say push_${block}_ps_per_mv [expr {$value * 1e12 / 1e3}] }
dict for {code value} $dtc_codes { bench::say push_dtc_code${code}_ps_per_mv [expr {$value * 1e12 / 1e3}] }

# regulator transfer functions and noise
if {[llength [info commands vreg::measure]]} {
    dict set params vreg [regulator_json $vreg_folder]
} else {
    dict set params vreg null
    lappend missing "the regulator's transfer functions and noise (benches/lib/vreg.tcl)"
}

if {[llength $table]} {
    dict set params trim_table [numbers [trim::filled $table]]
}
dict set params isf "\[[join [dict get $ring isf] {, }]\]"
dict set params noise "\[[join [lmap entries [dict get $ring noise] {string range $entries 1 end-1}] {, }]\]"

bench::say cpu_s [bench::cpu_seconds]
if {[llength $missing]} {
    params_file $params
    error "params.json is incomplete, so the model does not run. Missing: [join $missing {; }]"
}
# the relock and spur runs of the model go on the bench's workers, which are free by now
puts [model_run $params {}]
