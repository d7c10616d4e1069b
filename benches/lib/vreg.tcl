# regulator decks: ring load, AC, loop gain and noise of vreg on the real cgm_bias
# sourcing bench.tcl again would clear a corner already read
if {![namespace exists ::bench]} {
    source [file join [file dirname [info script]] bench.tcl]
}
if {![namespace exists ::cp]} {
    source [file join [file dirname [info script]] cp.tcl]
}
if {![namespace exists ::osc]} {
    source [file join [file dirname [info script]] osc.tcl]
}

namespace eval vreg {
    # band search aims here at mid-window
    variable target 5e9
    # small sine on the ideal ring supply: whole periods after one settling ns give the
    # ring's admittance, far below its own frequency and near the regulator's bandwidth
    variable modulation 250e6
    variable amplitude 0.01
    variable settle 1e-9
    variable periods 4
    # bands 0 and 15 only place the band that is measured, from their frequencies
    variable pick_periods 2
    variable trim 4
    variable sweep "dec 20 1e3 1e10"
    # the same regulator on the running ring in a transient, with a sine on vc, must agree
    # with the AC table at that frequency, or the ring's equivalent load is wrong
    variable check_frequency 50e6
    variable check_amplitude 0.005
    variable check_start 20e-9
    variable check_limit_pct 10
    variable check_limit_deg 10
    variable noise_sweep "dec 20 1e4 1e9"
}

# mid-window vc of the pump at code 7, where band search leaves a 5 GHz channel
proc vreg::control {} {
    lassign [cp::window] lo hi
    return [format %.4f [expr {($lo + $hi) / 2.0}]]
}

# ring with its three clkrestore taps on an ideal vdd_ring at vc with a sine on it
proc vreg::ring_deck {band vc {periods {}}} {
    variable modulation
    variable amplitude
    variable settle
    variable trim
    if {$periods eq ""} { set periods $vreg::periods }
    set name vreg_ring_b[format %02d $band]
    set file [file join [bench::get dir] $name $name.txt]
    set stop [expr {$settle + $periods / $modulation}]
    set lines [list [bench::head "ring load, band $band at $vc V"] \
        "Vdd vdd 0 {vdd}" \
        "Vring vdd_ring 0 DC $vc SIN($vc $amplitude $modulation $settle)" \
        "Ven en 0 {vdd}" \
        {*}[osc::bits b 4 $band] \
        {*}[osc::bits t 3 $trim] \
        "Xring en ring1 ring2 ring3 b0 b1 b2 b3 t0 t1 t2 vdd_ring vdd 0 ring" \
        "Xdiv ring1 clk_div vdd 0 clkrestore" \
        "Xout ring2 clk_out vdd 0 clkrestore" \
        "Xdummy ring3 dummy vdd 0 clkrestore" \
        "Cw_ring1 ring1 0 {cwire}" "Cw_ring2 ring2 0 {cwire}" "Cw_ring3 ring3 0 {cwire}" \
        "Cw_dummy dummy 0 {cwire}" \
        ".ic v(ring1)=0 v(ring2)=$vc" \
        [osc::nodeset xdiv xout xdummy] \
        [osc::options] \
        ".save v(ring1) v(vdd_ring) i(vring)" \
        ".control" \
        "tran $osc::step $stop 0 $osc::step" \
        "set wr_singlescale" \
        "wrdata $file v(ring1) v(vdd_ring) i(vring)" \
        ".endc" ".end"]
    return [list [bench::deck $name [join $lines \n]] $file]
}

proc vreg::load_figures {file} {
    variable modulation
    variable settle
    set status [catch {
        exec env PYTHONPATH=[bench::path] python3 -m fracn.vreg load $file $modulation $settle 2>@1
    } output]
    if {$status} { error "[file tail $file]: $output" }
    return [bench::figures $output {current_a supply_v freq_hz conductance_s capacitance_f}]
}

# the band nearest the target at vc, from bands 0 and 15 and the period's straight line
# in the band code between them, then that band itself
proc vreg::ring_load {vc} {
    variable target
    set decks {}
    set files {}
    foreach band {0 15} {
        lassign [vreg::ring_deck $band $vc $vreg::pick_periods] deck file
        lappend decks $deck
        lappend files $file
    }
    bench::run_all $decks
    lassign [lmap file $files {vreg::load_figures $file}] fast slow
    set period0 [expr {1.0 / [dict get $fast freq_hz]}]
    set period15 [expr {1.0 / [dict get $slow freq_hz]}]
    set code [expr {round(15 * (1.0 / $target - $period0) / ($period15 - $period0))}]
    set band [expr {min(15, max(0, $code))}]
    lassign [vreg::ring_deck $band $vc] deck file
    bench::run $deck
    set load [vreg::load_figures $file]
    dict set load band $band
    return $load
}

# the vreg subcircuit as netlisted for this corner
proc vreg::cell_text {} {
    set files [list [bench::get netlist]]
    set handle [open [bench::get netlist]]
    foreach line [split [read $handle] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> path]} { lappend files $path }
    }
    close $handle
    foreach path $files {
        set handle [open $path]
        set cell {}
        set inside 0
        foreach line [split [read $handle] \n] {
            set first [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
            set name [string tolower [lindex [regexp -all -inline {\S+} $line] 1]]
            if {$first eq ".subckt" && $name eq "vreg"} { set inside 1 }
            if {$inside} { lappend cell $line }
            if {$inside && $first eq ".ends"} break
        }
        close $handle
        if {[llength $cell] && [string tolower [lindex [regexp -all -inline {\S+} [lindex $cell end]] 0]] eq ".ends"} {
            return [join $cell \n]
        }
    }
    error "no vreg subcircuit in the netlist"
}

# the same cell with the loop opened at the feedback pair: every device whose gate is
# vdd_ring takes it from a new port fb instead, so a probe can sit between the two
proc vreg::open_cell {} {
    set lines {}
    set opened 0
    foreach line [split [vreg::cell_text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^\.subckt$} [lindex $words 0]]} {
            if {[lindex $words 2] ne "vc" || [lindex $words 3] ne "vdd_ring"} {
                error "vreg ports changed: [lrange $words 2 end]"
            }
            set line ".subckt vreg_open vc vdd_ring fb [join [lrange $words 4 end]]"
        } elseif {[string match -nocase n* [lindex $words 0]] && [lindex $words 2] eq "vdd_ring"} {
            set line [join [lreplace $words 2 2 fb]]
            incr opened
        }
        lappend lines $line
    }
    if {!$opened} { error "no device of vreg takes its gate from vdd_ring" }
    return [join $lines \n]
}

# the ring in AC: its DC current at vc, and its conductance and capacitance at the sine.
# The conductance is a controlled source, so the load adds no thermal noise of its own.
proc vreg::load_lines {suffix load vc} {
    set g [dict get $load conductance_s]
    set dc [expr {[dict get $load current_a] - $g * [dict get $load supply_v]}]
    return [list \
        "Gload$suffix ring$suffix 0 ring$suffix 0 $g" \
        "Iload$suffix ring$suffix 0 DC $dc" \
        "Cload$suffix ring$suffix 0 [dict get $load capacitance_f]"]
}

# one bias cell and one regulator on their own supply; vdd and vc take AC magnitudes
proc vreg::copy {suffix vc load vdd_ac vc_ac {cell vreg} {extra {}}} {
    set ports [expr {$cell eq "vreg" ? "vc$suffix ring$suffix" : "vc$suffix ring$suffix fb$suffix"}]
    return [list \
        "Vdd$suffix vdd$suffix 0 DC {vdd} AC $vdd_ac" \
        "Xbias$suffix nbias$suffix vdd$suffix 0 cgm_bias" \
        "Vc$suffix vc$suffix 0 DC $vc AC $vc_ac" \
        "Xreg$suffix $ports nbias$suffix vdd$suffix 0 $cell" \
        "Cw_nbias$suffix nbias$suffix 0 {cwire}" "Cw_ring$suffix ring$suffix 0 {cwire}" \
        {*}[vreg::load_lines $suffix $load $vc] \
        {*}$extra]
}

# four copies in one AC run: vc driven (closed loop), vdd driven (rejection), and the
# loop opened at the feedback pair's gates with Middlebrook's voltage and current
# injections (Tian's probe). Breaking at the amplifier input, a gate, leaves the loading
# of both sides in place, and the two injections make the result exact wherever it is cut.
proc vreg::ac_deck {vc load} {
    variable sweep
    set name vreg_ac
    set file [file join [bench::get dir] $name $name.txt]
    set lines [list [bench::head "vreg closed loop, supply and loop gain at vc $vc V"] [vreg::open_cell]]
    lappend lines {*}[vreg::copy _cl $vc $load 0 1]
    lappend lines {*}[vreg::copy _ps $vc $load 1 0]
    lappend lines {*}[vreg::copy _tv $vc $load 0 0 vreg_open [list "Vz_tv fb_tv ring_tv DC 0 AC 1"]]
    lappend lines {*}[vreg::copy _ti $vc $load 0 0 vreg_open \
        [list "Vz_ti fb_ti ring_ti DC 0 AC 0" "Iz_ti 0 fb_ti DC 0 AC 1"]]
    lappend lines [osc::options] \
        ".control" \
        "op" \
        "print v(ring_cl) v(ring_tv) v(ring_ti) i(vdd_cl) i(vdd_ps) i(vdd_tv) v(xreg_cl.gate)" \
        "ac $sweep" \
        "set wr_singlescale" \
        "wrdata $file v(ring_cl) v(ring_ps) v(ring_tv) v(fb_tv) i(vz_ti)" \
        ".endc" ".end"
    return [list [bench::deck $name [join $lines \n]] $file]
}

# output noise at vdd_ring; Sparse, since KLU breaks .noise
proc vreg::noise_deck {vc load} {
    variable noise_sweep
    set name vreg_noise
    set file [file join [bench::get dir] $name $name.txt]
    set lines [list [bench::head "vreg output noise at vc $vc V"]]
    lappend lines {*}[vreg::copy "" $vc $load 0 1] \
        [osc::options] \
        ".control" \
        "noise v(ring) vc $noise_sweep" \
        "setplot noise1" \
        "set wr_singlescale" \
        "wrdata $file onoise_spectrum" \
        ".endc" ".end"
    return [list [bench::deck $name [join $lines \n]] $file]
}

# vco with its next stages on the real cgm_bias, a small sine on vc after the
# regulator has settled from the stopped ring's operating point
proc vreg::check_deck {vc band} {
    variable check_frequency
    variable check_amplitude
    variable check_start
    variable trim
    set name vreg_check
    set file [file join [bench::get dir] $name $name.txt]
    set stop [expr {$check_start + 2.0 / $check_frequency}]
    set lines [list [bench::head "vco on its regulator, sine on vc at $vc V" vco] \
        "Vdd vdd 0 {vdd}" \
        "Xbias nbias vdd 0 cgm_bias" \
        "Vc vc 0 DC $vc SIN($vc $check_amplitude $check_frequency $check_start)" \
        "Ven en 0 {vdd}" \
        {*}[osc::bits b 4 $band] \
        {*}[osc::bits t 3 $trim] \
        "Xvco vc en b0 b1 b2 b3 t0 t1 t2 nbias clk_div clk_out vdd_ring vdd 0 vco" \
        "Cw_nbias nbias 0 {cwire}" "Cw_vdd_ring vdd_ring 0 {cwire}" \
        "Cw_clk_div clk_div 0 {cwire}" "Cw_clk_out clk_out 0 {cwire}"]
    dict for {stage sizes} $osc::loads {
        lappend lines \
            "NPL$stage load_$stage clk_$stage vdd vdd pmos_lvt l=20e-9 nfin=[dict get $sizes pmos]" \
            "NNL$stage load_$stage clk_$stage 0 0 nmos_lvt l=20e-9 nfin=[dict get $sizes nmos]" \
            "CL$stage load_$stage 0 1f"
    }
    lappend lines \
        ".ic v(xvco.ring1)=0 v(xvco.ring2)=$vc" \
        [osc::nodeset xvco.xdiv xvco.xout xvco.xdummy] \
        [osc::options] \
        ".save v(vc) v(vdd_ring)" \
        ".control" \
        "tran $osc::step $stop 0 $osc::step" \
        "set wr_singlescale" \
        "wrdata $file v(vc) v(vdd_ring)" \
        ".endc" ".end"
    return [list [bench::deck $name [join $lines \n]] $file]
}

proc vreg::check_figures {file folder} {
    variable check_frequency
    variable check_start
    variable check_limit_pct
    variable check_limit_deg
    set status [catch {
        exec env PYTHONPATH=[bench::path] python3 -m fracn.vreg check $file \
            $check_frequency $check_start [file join $folder vc_to_ring.csv] 2>@1
    } output]
    if {$status} { error "vreg check: $output" }
    set check [bench::figures $output {check_gain_pct check_phase_deg}]
    if {abs([dict get $check check_gain_pct]) > $check_limit_pct
            || abs([dict get $check check_phase_deg]) > $check_limit_deg} {
        error "the running ring disagrees with its AC load at $check_frequency Hz: $check"
    }
    return $check
}

proc vreg::op_value {log name} {
    set pattern "^[string map {( \\( ) \\) . \\.} $name]\\s*=\\s*(\\S+)"
    if {![regexp -line -nocase $pattern $log -> value] || ![string is double -strict $value]} {
        error "no $name in the vreg operating point"
    }
    return $value
}

# every figure of the regulator at this corner, with the transfer tables written into
# folder: vc_to_ring.csv and vdd_to_ring.csv (freq_hz,re,im), loop_gain.csv (freq_hz,re,im)
# and ring_noise.csv (freq_hz,v2_per_hz). vc defaults to mid-window; check 0 leaves out
# the transient that checks the ring's AC load.
proc vreg::measure {folder {vc {}} {check 1}} {
    if {$vc eq ""} { set vc [vreg::control] }
    set load [vreg::ring_load $vc]
    lassign [vreg::ac_deck $vc $load] ac_deck ac_file
    lassign [vreg::noise_deck $vc $load] noise_deck noise_file
    set decks [list $ac_deck $noise_deck]
    # the long transient first, so the AC and noise runs fill the other worker
    if {$check} {
        lassign [vreg::check_deck $vc [dict get $load band]] check_deck check_file
        set decks [linsert $decks 0 $check_deck]
    }
    set ac_log [lindex [bench::run_all $decks] end-1]

    set vring [vreg::op_value $ac_log v(ring_cl)]
    foreach suffix {tv ti} {
        if {abs([vreg::op_value $ac_log v(ring_$suffix)] - $vring) > 1e-4} {
            error "the opened regulator ($suffix) does not sit at the closed one's operating point"
        }
    }
    # supply current less the ring's, at the voltage the regulator holds
    set ring_current [expr {[dict get $load current_a] + [dict get $load conductance_s] * ($vring - [dict get $load supply_v])}]
    set supply [expr {-[vreg::op_value $ac_log i(vdd_cl)]}]

    set status [catch {
        exec env PYTHONPATH=[bench::path] python3 -m fracn.vreg regulator $ac_file $noise_file $folder 2>@1
    } output]
    if {$status} { error "vreg figures: $output" }
    set figures [bench::figures $output {
        bw_mhz peaking_db loop_pm_deg loop_ugf_mhz loop_dc_db psrr_100k_db psrr_10m_db
        noise_1m_nv_rthz noise_10m_nv_rthz noise_100m_nv_rthz noise_nv_rthz
    }]
    if {$check} {
        set figures [dict merge $figures [vreg::check_figures $check_file $folder]]
    }
    dict set figures vc_v $vc
    dict set figures offset_mv [expr {1e3 * ($vring - $vc)}]
    dict set figures band [dict get $load band]
    dict set figures ring_ghz [expr {[dict get $load freq_hz] / 1e9}]
    dict set figures ring_ma [expr {1e3 * [dict get $load current_a]}]
    dict set figures ring_g_ms [expr {1e3 * [dict get $load conductance_s]}]
    dict set figures ring_c_pf [expr {1e12 * [dict get $load capacitance_f]}]
    dict set figures regulator_uw [expr {1e6 * [bench::get vdd] * ($supply - $ring_current)}]
    set files [dict create]
    foreach name {vc_to_ring vdd_to_ring loop_gain ring_noise} {
        dict set files $name [file join $folder $name.csv]
    }
    return [dict create figures $figures files $files]
}
