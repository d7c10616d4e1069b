# closed-loop runs: the settling run and the ten-cycle run

namespace eval loop {
    variable fref 250e6
    # the ten-cycle run's ring within 200 ppm of N fref: 0.8 ps of error a cycle
    variable lock_tolerance 2e-4
    variable ten_tail 0.5e-9
    # the lock rule: mean frequency and peak phase error about its mean over the last cycles
    variable lock_ppm 100
    variable lock_residual 25e-12
    variable lock_cycles 64
    # the settling run stops at the first check, every 8 cycles, where its last lock_cycles
    # meet half the lock rule's limits
    variable stop_every 8
    variable stop_margin 0.5
    # charge tolerance of the behavioural runs. 1e-15 halves the time points round the
    # reference and feedback edges, and serves the step run, which starts in lock; the
    # settling run at the slow corner ended on a time step too small with it, at 11 ns
    # and again at 263 ns when it took 1e-15 only from there
    variable settle_chgtol 1e-16
    # a chain run that ends on a time step too small or finds no operating point runs once
    # more with these. The kit's gate-current model (igcmod=1) stops Newton on a PMOS pass
    # device whose source and drain sit low while its gate is high, at random points of a
    # long run, and a smaller charge tolerance keeps the steps below the size where it does.
    variable chain_aid ".options gminfactor=2 chgtol=1e-17"
    variable step_chgtol 1e-15
    # relative tolerances of the settling and step runs. At 1e-3 the slow corner's settling
    # run ended on a time step too small at 7 ns and its step run at 3 ns, in the sense flop,
    # and their aided reruns (chgtol 1e-17) take about as many points as 1e-4 does at the
    # charge tolerances here, because the charge part of the error bound scales with both.
    # The settling run takes 3e-4 (its window at the slow corner met at the same cycle,
    # residual within 0.002 ps of 1e-4, on 28 % less wall time); the step run at 3e-4 and
    # chgtol 1e-15 ended on a time step too small at 3 ns there, so it keeps 1e-4.
    variable settle_reltol 3e-4
    variable step_reltol 1e-4
    # relative tolerance of the whole macro, one value for the lock search and the ten-cycle
    # run, so that the ten-cycle run starts at the vc that the search found. At 1e-3 the
    # ring runs some 800 ppm slower than at 1e-4, a steady drift that the search takes up.
    variable macro_reltol 1e-3
    # the settling run closes in the fast-lock gear, as the sequencer's own close does. Its
    # timer loads 448 and counts two cycles on the co-simulation wrapper's clock before the
    # handover, so 446 reference cycles of the run are in the gear.
    variable gear_cycles 446
    # a settling run whose limit reaches this has a worker to itself (the slow corner's
    # limit is about 1.24 us, typical's 670 ns)
    variable settle_alone 1000e-9
    # blocks that the settling run holds; each is "cell" (transistors) or "behav"
    variable blocks {refbuf dtc pfd cp sense_ff lpf rgear preset cgm_bias vreg}
    variable ports {
        refbuf {ref_in ref_sq clk_ref vdd 0}
        dtc {ref_sq ref_d d0 d1 d2 d3 d4 d5 d6 d7 vdd 0}
        pfd {ref_d div_a pfd_en up upb dn dnb vdd 0}
        cp {up upb dn dnb vc i0 i1 i2 i3 nbias vdd 0}
        sense_ff {ref_d div_a early s0 s1 s2 s3 s4 vdd 0}
        lpf {vc c1top 0}
        rgear {gear vc c1top vdd 0}
        preset {preset_en vc c1top vdd 0}
        cgm_bias {nbias vdd 0}
        vreg {vc vdd_ring nbias vdd 0}
    }
}

# static control bits tie to the rails, as the logic's outputs hold them
proc loop::bits {names value} {
    set lines {}
    set index 0
    foreach name $names {
        set rail [expr {($value >> $index) & 1 ? "vdd" : "0"}]
        lappend lines "R_$name $name $rail 1"
        incr index
    }
    return [join $lines \n]
}

# blocks that models leaves out are not placed
proc loop::instances {models} {
    variable blocks
    variable ports
    set lines {}
    foreach block $blocks {
        if {![dict exists $models $block]} continue
        set kind [dict get $models $block]
        set name [expr {$kind eq "behav" ? "${block}_behav" : $block}]
        lappend lines "X$block [dict get $ports $block] $name"
    }
    return [join $lines \n]
}

# wire load of the other nets between placed blocks, and of the nets that leave them for
# the behavioural ring and the logic
proc loop::wires {models} {
    variable ports
    set count {}
    dict for {block nets} $ports {
        if {![dict exists $models $block]} continue
        foreach net [lsort -unique $nets] { dict incr count $net }
    }
    set lines {}
    foreach net [lsort [dict keys $count]] {
        if {$net in {vdd 0 vc c1top ref_d div_a}} continue
        if {[dict get $count $net] > 1 || $net in {vdd_ring clk_ref early}} {
            lappend lines "Cw_$net $net 0 {cwire}"
        }
    }
    return [join $lines \n]
}

proc loop::includes {models} {
    set lines {}
    dict for {block kind} $models {
        if {$kind eq "behav"} {
            lappend lines ".include [bench::path benches behav $block.spice]"
        }
    }
    return [join $lines \n]
}

# 250 MHz square with 30 ps edges rising at t0 + k/fref. Its corners are breakpoints,
# which restart the step small at every edge: a smooth source let long steps run
# into the edges and ended on a time step too small
proc loop::reference {t0} {
    variable fref
    set period [expr {1.0 / $fref}]
    set high [expr {$period / 2 - 30e-12}]
    return "Vref ref_src 0 pulse(0 {vdd} $t0 30p 30p $high $period)"
}

# pwl table of a behavioural source from x and y lists
proc loop::pwl {xs ys} {
    set pairs {}
    foreach x $xs y $ys { lappend pairs "$x, $y" }
    return [join $pairs ", "]
}

# logic outputs that change once: held from the operating point, then one 20 ps edge
proc loop::logic_step {name from to at} {
    set levels [lmap level [list $from $to] {expr {$level ? "{vdd}" : 0}}]
    return "V$name ${name}_src 0 pwl(0 [lindex $levels 0] $at [lindex $levels 0] [expr {$at + 20e-12}] [lindex $levels 1])\nR$name ${name}_src $name 1k"
}

# settling run: ring and divider behavioural, every other block as models says.
# The preset holds vc and C1 at mid-window through the operating point and lets go
# at the release, when the pump is let in.
proc loop::settling_deck {name cfg} {
    set models [dict get $cfg models]
    set release [dict get $cfg release]
    return "[bench::head "closed loop, settling run" {}]
[loop::includes $models]

Vdd vdd 0 {vdd}

* reference: 50 ohm source, 30 ps edges, pin and ESD capacitance
[loop::reference [dict get $cfg tref0]]
Rref ref_src ref_in 50
Cpad ref_in 0 200f

* analog blocks
[loop::instances $models]
[expr {[dict get $models preset] ne "cell" ? "" : [dict exists $cfg vlock] ? [preset::nodeset] : [loop::preset_nodeset xpreset]}]
Cw_vc vc 0 {cwire}
Cw_c1 c1top 0 {cwire}
Cw_ref ref_d 0 {cwire}
Cw_div div_a 0 {cwire}
[loop::wires $models]

* control bits from the logic
[loop::settle_controls $cfg]
[expr {[dict exists $cfg vlock] ? ".ic v(vc)=[dict get $cfg vlock] v(c1top)=[dict get $cfg vlock]" : ""}]

* behavioural ring: frequency and supply current follow vdd_ring
Bring_load vdd_ring 0 I = pwl(v(vdd_ring), [loop::pwl [dict get $cfg load_v] [dict get $cfg load_i]])
aring vdd_ring ring_clk ring_model
.model ring_model d_osc(cntl_array=\[[dict get $cfg osc_v]\] freq_array=\[[dict get $cfg osc_f]\]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-13 fall_delay=1e-13)

* behavioural divider with the modulator and the dtc code path
[dict get $cfg divider]
[loop::divider_output [dict get $cfg codes]]

.options method=trap reltol=[dict get $cfg reltol] rshunt=1e10 gminfactor=2 chgtol=[dict get $cfg chgtol]
.save v(ref_d) v(div_a) v(vc) v(c1top) v(vdd_ring) v(early) v(gear)
.tran 1p [dict get $cfg tstop] 0 [dict get $cfg tmax]
.control
set num_threads=1
set wr_singlescale
[loop::run_commands $cfg]
wrdata $name.dat v(ref_d) v(div_a) v(vc) v(c1top) v(vdd_ring) v(early) v(gear)
eprvcd ring_clk div_dig > $name.vcd
quit
.endc
.end
"
}

# the run's commands: a plain run, or with `window` in cfg, a run that stops at the first
# check where the last `window` reference cycles meet the lock rule at `margin` of its
# limits.
# Checks fall 2 ns after a reference source edge, every `every` cycles, so that the
# last reference edge and its feedback edge are both in the data. Each error is the first
# feedback edge less the first reference edge after 1 ns before the source edge; an edge
# more than 1 ns early or missing reads a cycle off and fails the check, and a measure that
# fails leaves its error at 1 s, which no check takes as met even where every measure failed.
proc loop::run_commands {cfg} {
    variable fref
    if {![dict exists $cfg window]} { return run }
    set period [expr {1.0 / $fref}]
    set cycles [dict get $cfg window]
    set every [dict get $cfg every]
    set margin [dict get $cfg margin]
    set residual [expr {$margin * $loop::lock_residual}]
    set drift [expr {$margin * $loop::lock_ppm * 1e-6 * $cycles * $period}]
    set tref0 [dict get $cfg tref0]
    set first [expr {int(ceil(([dict get $cfg release] - $tref0) / $period)) + $cycles + 1}]
    set level [expr {[bench::get vdd] / 2}]
    set stop [dict get $cfg tstop]
    return [join [list \
        "let cycle = $first" \
        "let tcheck = $tref0 + cycle * $period + 2e-9" \
        "stop when time > \$&tcheck" \
        "run" \
        "let locked = 0" \
        "let errors = vector([expr {$cycles + 1}])" \
        "while locked eq 0" \
        "  let index = 0" \
        "  while index <= $cycles" \
        "    let start_at = $tref0 + (cycle - $cycles + index) * $period - 1e-9" \
        "    let edge_error = 1" \
        "    meas tran edge_error trig v(ref_d) val=$level rise=1 td=\$&start_at targ v(div_a) val=$level rise=1 td=\$&start_at" \
        "    let errors\[\$&index\] = edge_error" \
        "    let index = index + 1" \
        "  end" \
        "  let spread = vecmax(abs(errors - mean(errors)))" \
        "  let walk = abs(errors\[$cycles\] - errors\[0\])" \
        "  if spread <= $residual and walk <= $drift and vecmax(abs(errors)) < $period" \
        "    let locked = 1" \
        "    echo window met at cycle \$&cycle: residual \$&spread s, drift \$&walk s" \
        "    break" \
        "  end" \
        "  let cycle = cycle + $every" \
        "  let tcheck = $tref0 + cycle * $period + 2e-9" \
        "  if tcheck >= $stop" \
        "    delete all" \
        "    resume" \
        "    echo window not met by the end of the run" \
        "    break" \
        "  end" \
        "  delete all" \
        "  stop when time > \$&tcheck" \
        "  resume" \
        "end"] \n]
}

# ngspice runs one after another in the background, as one worker; returns a handle for
# loop::wait_chain. Every run after the first is taken only where loop::claim gets it
# first, so that the other worker can take it when it is free sooner.
proc loop::start_chain {decks} {
    variable chain_aid
    set commands {}
    set runs {}
    foreach deck $decks {
        set folder [file dirname $deck]
        set name [file rootname [file tail $deck]]
        set text [bench::text $deck]
        set end [string last "\n.end" $text]
        set aid [open [file join $folder $name.aid.sp] w]
        puts -nonewline $aid [expr {$end < 0 ? "$text\n$chain_aid\n" : [string replace $text $end $end "\n$chain_aid\n"]}]
        close $aid
        set again "mv '$name.log' '$name.aid0.log'; echo $name=again; ngspice -b '$name.aid.sp' > '$name.log' 2>&1; status=\$?"
        set run "ngspice -b '$name.sp' > '$name.log' 2>&1; status=\$?; if grep -q -e 'Timestep too small' -e 'could not be simulated'\
            '$name.log'; then $again; fi; echo $name=\$status"
        if {[llength $runs]} {
            set run "if mkdir claimed 2>/dev/null; then $run; else echo $name=taken; fi"
        }
        lappend commands "cd '$folder' && $run"
        lappend runs [list $name [file join $folder $name.log]]
    }
    set pipe [open "|sh -c {[join $commands {; }]}" r]
    return [list $pipe $runs]
}

# a bench command in a tclsh of its own, with one ngspice run at a time, beside the
# caller's runs; returns a handle for loop::collect
proc loop::spawn {command} {
    set script [bench::path benches lib task.tcl]
    return [open |[list env BENCH_WORKERS=1 tclsh $script $command 2>@1] r]
}

# the result of a spawned command, once it has ended; its other output is printed here
proc loop::collect {handle} {
    set text [read $handle]
    if {[catch {close $handle} message]} { error "spawned command failed: $text\n$message" }
    set text "\n$text"
    set marker [string last "\ntask result: " $text]
    if {$marker < 0} { error "spawned command gave no result:$text" }
    set before [string trim [string range $text 0 $marker] \n]
    if {$before ne ""} { puts $before }
    return [string trimright [string range $text [expr {$marker + 14}] end] \n]
}

# claims a run of a chain for the caller; 1 where no worker had it
proc loop::claim {deck} {
    return [expr {![catch {exec mkdir [file join [file dirname $deck] claimed]}]}]
}

# logs of a chain's runs in order, once all have ended, with an empty log for a run that
# the caller claimed; fails where any run failed
proc loop::wait_chain {handle} {
    lassign $handle pipe runs
    set status [read $pipe]
    if {[catch {close $pipe} message]} { error "run chain: $message" }
    set logs {}
    foreach run $runs {
        lassign $run name log
        if {[regexp -line "^$name=taken$" $status]} {
            lappend logs {}
            continue
        }
        if {![file exists $log]} { error "run $name: no log" }
        set file [open $log]
        set text [read $file]
        close $file
        if {![regexp -line "^$name=0$" $status]} {
            error "run $name: ngspice [regexp -inline -line "^$name=.*$" $status]\n[string range $text end-2000 end]"
        }
        if {[regexp -line "^$name=again$" $status]} {
            puts "note: run $name ended on a time step too small or found no operating point,\
run again with [string range $loop::chain_aid 9 end] (first log $name.aid0.log)"
        }
        bench::check_log $name $text
        lappend logs $text
    }
    return $logs
}

# control bits of the settling and step runs: the whole logic through d_cosim where cfg
# holds its image (`logic`), otherwise tied to the rails. The logic's ratio and code bits
# go to the behavioural divider as q and code nodes. The settling run holds the preset
# until the release, and both runs let the pump in there.
proc loop::settle_controls {cfg} {
    set release [dict get $cfg release]
    set hold [expr {[dict exists $cfg vlock] ? "" : $release}]
    if {![dict exists $cfg logic]} {
        return [join [list \
            [expr {$hold eq "" ? [loop::bits {preset_en} 0] : [loop::logic_step preset_en 1 0 $hold]}] \
            [loop::logic_step pfd_en 0 1 $release] \
            [loop::bits {i0 i1 i2 i3} [dict get $cfg icp]] \
            [loop::bits {s0 s1 s2 s3 s4} 0] \
            [loop::bits {gear} 0]] \n]
    }
    set nodes {}
    foreach bit {0 1 2 3} { dict set nodes p$bit q$bit }
    foreach bit {0 1 2 3 4 5 6 7} { dict set nodes d$bit code$bit }
    return [loop::logic [dict get $cfg logic] div_a {gear i0 i1 i2 i3 s0 s1 s2 s3 s4 preset_en cp_en} \
        $release $hold $nodes]
}

# div_a and the code bits from the behavioural divider: the modulator's code through the
# bridge, or a dtc code step at a set time, from a source whose corners are breakpoints
proc loop::divider_output {codes} {
    set bridge ".model div_dac dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)"
    if {$codes eq "cosim"} {
        return "adiv_dac \[div_dig code0 code1 code2 code3 code4 code5 code6 code7\] \[div_a d0 d1 d2 d3 d4 d5 d6 d7\] div_dac\n$bridge"
    }
    lassign $codes before after at
    set lines [list "adiv_dac \[div_dig\] \[div_a\] div_dac" $bridge]
    for {set bit 0} {$bit < 8} {incr bit} {
        set levels [lmap code [list $before $after] {expr {($code >> $bit) & 1 ? "{vdd}" : 0}}]
        lappend lines "Vd$bit d${bit}_src 0 pwl(0 [lindex $levels 0] $at [lindex $levels 0] [expr {$at + 20e-12}] [lindex $levels 1])" \
            "Rd$bit d${bit}_src d$bit 1k"
    }
    return [join $lines \n]
}

# verilator library of a d_cosim wrapper with its settings fixed, in the run folder.
# icarus cannot step back when ngspice rejects a time step after a ring edge, and its
# time reversals ended settling runs on a time step too small
proc loop::image {folder top nint nfrac gain} {
    set image [file join $folder ${top}_${nint}_${nfrac}_$gain.so]
    exec tclsh [bench::path scripts logic.tcl] sim=verilator top=$top nint=$nint nfrac=$nfrac \
        gain=$gain out=$image 2>@1
    if {![file exists $image]} { error "no co-simulation image $image" }
    return $image
}

# behavioural divider: an xspice state machine counting ring edges, so that it steps
# back with ngspice when a time step is rejected (a co-simulated counter cannot, and
# miscounted a cycle in a settling run). A state is (count, length); div_clk is high for
# the first four counts, and the length of the next cycle is taken from the ratio bits
# at the edge that ends a cycle, which is the ratio written after the div_clk edge
# before: the two-cycle latency of the transistor divider.
proc loop::divider_states {file nint} {
    set lines [list "* behavioural divider, written by loop::divider_states"]
    for {set length 16} {$length <= 25} {incr length} {
        for {set count 0} {$count < $length} {incr count} {
            set state [expr {($length - 16) * 32 + $count}]
            set out [expr {$count < 4 ? "1s" : "0s"}]
            for {set word 0} {$word < 16} {incr word} {
                set bits [join [lmap bit {0 1 2 3} {expr {($word >> $bit) & 1}}] " "]
                if {$count < $length - 1} {
                    set next [expr {$state + 1}]
                } else {
                    set next [expr {min($word, 9) * 32}]
                }
                lappend lines "$state $out $bits -> $next"
            }
        }
    }
    set handle [open $file w]
    puts $handle [join $lines \n]
    close $handle
    # the reset state is count 4, so that div_clk starts low
    return [expr {($nint - 16) * 32 + 4}]
}

# behavioural divider and the modulator RTL through d_cosim, clocked by div_clk.
# The state machine puts its edge out 1 ps after the ring edge and a buffer adds the
# rest of the divider delay. A second bridge, loaded by a resistor alone, ramps from the
# early edge to the time of the late one, so that the ramp end posts the start of the
# div_a edge as a breakpoint of the analog solver: dac_bridge posts the start of its own
# ramp only once it is there, and the slow and fast settling runs ended there on a time
# step too small. `image` empty holds the ratio and code bits static ({ratio code}), and
# with `static` empty too the whole logic drives the q and code nodes.
proc loop::behav_divider {file nint image delay {static {}}} {
    set lead 1e-12
    set rest [expr {$delay - $lead}]
    set reset [loop::divider_states $file $nint]
    set lines [list \
        "adiv \[q0 q1 q2 q3\] ring_clk div_reset \[div_early\] divider" \
        ".model divider d_state(clk_delay=$lead reset_delay=1e-12 state_file=\"$file\" reset_state=$reset)" \
        "adiv_reset div_reset divider_low" \
        ".model divider_low d_pulldown" \
        "adiv_delay div_early div_dig div_delay" \
        ".model div_delay d_buffer(rise_delay=$rest fall_delay=$rest)" \
        "aherald \[div_early\] \[herald\] herald_dac" \
        ".model herald_dac dac_bridge(out_low=0 out_high=1 t_rise=$rest t_fall=$rest)" \
        "Rherald herald 0 1meg"]
    if {$image ne ""} {
        lappend lines \
            "adsm \[div_dig\] \[q0 q1 q2 q3 code0 code1 code2 code3 code4 code5 code6 code7\] dsm_model" \
            ".model dsm_model d_cosim(simulation=\"$image\" delay=40e-12)"
    } elseif {[llength $static]} {
        set word [expr {[lindex $static 0] - 16}]
        foreach bit {0 1 2 3} {
            lappend lines "aq$bit q$bit [expr {($word >> $bit) & 1 ? "logic_one" : "logic_zero"}]"
        }
        lappend lines ".model logic_one d_pullup" ".model logic_zero d_pulldown"
    }
    return [join $lines \n]
}

proc loop::python {args} {
    set status [catch {exec env PYTHONPATH=[bench::path] python3 -m fracn.loop {*}$args 2>@1} output]
    if {$status} { error "fracn.loop $args: $output" }
    return $output
}

# where the settling run stopped, from its log: {cycle seconds}, the cycle empty where the
# window was not met before the run's end
proc loop::settle_stop {log cfg} {
    variable fref
    if {[regexp -line {^window met at cycle (\S+):} $log -> cycle]} {
        if {![string is double -strict $cycle]} { error "settling run: unreadable stop cycle '$cycle'" }
        set cycle [expr {int(round($cycle))}]
        return [list $cycle [expr {[dict get $cfg tref0] + $cycle / $fref + 2e-9}]]
    }
    if {[regexp -line {^window not met by the end of the run} $log]} {
        return [list {} [dict get $cfg tstop]]
    }
    error "settling run: its log says neither where the window was met nor that it was not"
}

proc loop::settle_figures {folder n nint} {
    set output [loop::python settle $folder/settle.dat $folder/settle.vcd --n $n --nint $nint \
        --vdd [bench::get vdd] --gear]
    return [bench::figures $output {settle_locked settle_residual_ps settle_freq_error_ppm
        settle_mean_error_ps settle_initial_error_ps settle_count_errors settle_gear_cycles}]
}

# lock voltage of the ten-cycle run on the transistor ring: runs of the macro with the
# pump off, each moving vc by the frequency error over kv (the fitted slope, then the
# slope of the last two runs), until the ring runs within lock_tolerance of the target.
# Returns the configuration at that vc and the folder of its run.
# The regulator starts from an operating point loaded with the ring's own current. The
# vco's supply column also holds the regulator's bias and the buffers, and a start with
# that as the load left the pass gate 1.3 mA too far on, to drift through the run.
proc loop::transistor_lock {cfg rows vstart target kv} {
    variable lock_tolerance
    set band [dict get $cfg band]
    set trim [dict get $cfg trim]
    lassign [loop::first_estimate $rows $vstart $target $band $trim] vc load start
    set points {}
    for {set run 1} {$run <= 4} {incr run} {
        dict set cfg vlock $vc
        if {$run > 1} { set start [loop::static_ic $vc $load $band $trim] }
        dict set cfg start $start
        set deck [bench::deck lock$run [loop::ten_deck lock$run $cfg]]
        loop::run_macro $deck
        set folder [file dirname $deck]
        set output [loop::python frequency $folder/lock$run.dat --vdd [bench::get vdd] --after 6e-9]
        set frequency [dict get [bench::figures $output ring_hz] ring_hz]
        set error [expr {$frequency / $target - 1}]
        puts [format "lock search %d: vc %.6f V, ring load %.3f mA, ring %.6f GHz, %+.0f ppm" $run $vc \
            [expr {$load * 1e3}] [expr {$frequency / 1e9}] [expr {$error * 1e6}]]
        if {abs($error) <= $lock_tolerance} {
            dict set cfg ring_ppm [expr {$error * 1e6}]
            dict set cfg search_runs $run
            return [list $cfg $folder]
        }
        lappend points [list $vc $frequency]
        if {[llength $points] >= 2} {
            lassign [lindex $points end-1] v0 f0
            lassign [lindex $points end] v1 f1
            if {$v1 != $v0 && $f1 != $f0} { set kv [expr {($f1 - $f0) / ($v1 - $v0)}] }
        }
        set vc [expr {$vc + ($target - $frequency) / $kv}]
    }
    error "the transistor ring is not within [expr {$lock_tolerance * 1e6}] ppm of the target after four runs"
}

# first vc of the lock search: the fitted tuning's vdd_ring at the target, and the vc at
# which the static blocks' operating point, loaded with the ring's own current there,
# regulates to it. The oscillator bench holds nbias with a source and loads its regulator
# with the whole vco current, so its lock voltage is about 0.5 mV off the macro's, which
# is some 4000 ppm of ring frequency. Returns {vc load start}, start being the operating
# point at that vc.
proc loop::first_estimate {rows vstart target band trim} {
    set output [loop::python supply-at --vring [join [lmap row $rows {lindex $row 1}] ,] \
        --freq [join [lmap row $rows {lindex $row 2}] ,] --target $target]
    set vring [dict get [bench::figures $output vring_v] vring_v]
    set load [lindex [loop::ring_load $band $trim [list $vring]] 0]
    set vc $vstart
    for {set pass 1} {$pass <= 4} {incr pass} {
        set start [loop::static_ic $vc $load $band $trim]
        set regulated [loop::start_value $start vdd_ring]
        puts [format "lock estimate %d: vc %.6f V, vdd_ring %.6f V against %.6f V" $pass $vc $regulated $vring]
        if {abs($regulated - $vring) <= 1e-6} { return [list $vc $load $start] }
        set vc [expr {$vc + $vring - $regulated}]
    }
    error "the static operating point does not regulate to [format %.6f $vring] V"
}

# a node's value in a start state from loop::static_ic
proc loop::start_value {start node} {
    foreach item $start {
        if {[regexp "^v\\(xana\\.$node\\)=(\\S+)$" $item -> value]} { return $value }
    }
    error "the start state holds no $node"
}

# mean current of the ring on an ideal vdd_ring at each value given, with the buffers and
# wire loads of the vco level on its nodes, in band and trim; one run a value
proc loop::ring_load {band trim vrings} {
    set handle [open [bench::path spice vco.spice]]
    set text [read $handle]
    close $handle

    # the vco level without its regulator, so that a source holds vdd_ring
    set level {}
    set dropped 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^xreg\s} $line]} {
            incr dropped
            continue
        }
        lappend level [regsub -nocase {^\.subckt vco } $line ".subckt vco_ring "]
    }
    set level [join $level \n]
    if {$dropped != 1 || ![string match -nocase "*.subckt vco_ring *" $level]} {
        error "vco.spice: no single regulator instance to leave out"
    }

    set decks {}
    set files {}
    foreach vring $vrings {
        set name ring_load_[string map {. p} [format %.5f $vring]]
        set file [file join [bench::get dir] $name $name.txt]
        lappend decks [bench::deck $name [join [list \
            [bench::head "ring on an ideal vdd_ring at $vring"] \
            $level \
            "Vdd vdd 0 {vdd}" \
            "Vring vdd_ring 0 $vring" \
            "Xvco vdd_ring vdd b0 b1 b2 b3 t0 t1 t2 0 clk_div clk_out vdd_ring vdd 0 vco_ring" \
            [loop::bits {b0 b1 b2 b3} $band] \
            [loop::bits {t0 t1 t2} $trim] \
            "Cser clk_out 0 10f" \
            "Cw_clk_div clk_div 0 {cwire}" "Cw_clk_out clk_out 0 {cwire}" \
            ".ic v(xvco.ring1)=0 v(xvco.ring2)=$vring [osc::coupling $vring]" \
            [osc::nodeset xvco.xdiv xvco.xout xvco.xdummy] \
            [osc::options] \
            ".save v(xvco.ring1) i(vring)" \
            ".control" \
            "tran $osc::step 3e-9 0 $osc::step" \
            "set wr_singlescale" \
            "wrdata $file v(xvco.ring1) i(vring)" \
            ".endc" ".end"] \n]]
        lappend files $file
    }
    bench::run_all $decks
    return [lmap file $files {
        dict get [bench::figures [loop::python ring-current $file --after 1e-9] ring_a] ring_a
    }]
}

# slope of the fitted tuning at vc, between its two nearest points
proc loop::slope {vcs fs vc} {
    set pairs [lsort -real -index 0 [lmap v $vcs f $fs {list $v $f}]]
    foreach a [lrange $pairs 0 end-1] b [lrange $pairs 1 end] {
        lassign $a v0 f0
        lassign $b v1 f1
        if {$v0 <= $vc && $vc <= $v1} { return [expr {($f1 - $f0) / ($v1 - $v0)}] }
    }
    error "$vc lies outside the fitted tuning"
}

# the model's settling in the gear: pump current at the gear code, R at its share with
# rgear beside it, until the gear's end
proc loop::predicted_settle {fit_vc fit_f vstart n icp r c1 c2 lsb delay gear_icp gear_share} {
    set output [loop::python predict --fit-vc [join $fit_vc ,] --fit-f [join $fit_f ,] --vstart $vstart \
        --n $n --icp $icp --r $r --c1 $c1 --c2 $c2 --lsb $lsb --div-delay $delay \
        --gear-icp $gear_icp --gear-r-share $gear_share --gear-cycles $loop::gear_cycles]
    return [expr {[dict get [bench::figures $output predicted_settle_ns] predicted_settle_ns] * 1e-9}]
}

# settling run length: the release, the predicted settling with half more, the judged
# window and 40 ns, on a 10 ns grid. The window opens where the model has the error within
# half the lock residual of its final value. In the manual close the transistor loop got
# there 14 % sooner than the model at the slow corner, but in the gear later: its window
# was met at 905 ns against the model's 879 ns at the slow corner, and at 553 ns against
# 503 ns at typical (loop bench on 29b04a1 and d2d947d).
# The run ends before the gear does, so that no window is judged across the gear's end:
# it fails where the predicted settling and its window do not fit, and the margin is cut
# at eight cycles short of the gear's last reference edge after tref0.
proc loop::settle_length {predicted tref0} {
    variable fref
    variable lock_cycles
    variable gear_cycles
    set needed [expr {1e-9 + $predicted + $lock_cycles / $fref}]
    set gear_end [expr {$tref0 + ($gear_cycles - 8) / $fref}]
    if {$needed > $gear_end} {
        error [format "the predicted settling and its window end at %.0f ns, past the gear's end at %.0f ns" \
            [expr {$needed * 1e9}] [expr {$gear_end * 1e9}]]
    }
    set stop [expr {ceil(($needed + 0.5 * $predicted + 40e-9) / 10e-9) * 10e-9}]
    return [expr {min($stop, floor($gear_end / 10e-9) * 10e-9)}]
}

# per-cycle error of the step run into its folder, its shape, and the model's step with
# the loop parameters that this bench measured
proc loop::step_figures {folder cfg kv icp r c1 c2 n lsb delay lsbs cycles} {
    set output [loop::python step $folder/step.dat --vdd [bench::get vdd] --step-edge [dict get $cfg step_edge] \
        --csv $folder/step_error.csv --cycles $cycles --lsbs $lsbs --kv $kv --icp $icp --r $r --c1 $c1 --c2 $c2 \
        --n $n --lsb $lsb --div-delay $delay]
    foreach line [split $output \n] {
        if {[string match "note:*" $line]} { puts $line }
    }
    set names {step_peak_ps step_overshoot_pct step_pre_drift_ps model_peak_ps model_overshoot_pct}
    foreach optional {step_zero_cycle model_zero_cycle} {
        if {[regexp -line "^$optional = " $output]} { lappend names $optional }
    }
    lappend names step_mismatch_pct
    return [bench::figures $output $names]
}

# moves the reference of the ten-cycle run so that its edge at the second feedback edge
# after 1 ns of the alignment run (one whole divider cycle done) lands `offset` from it
# (negative: reference early), lets the pump in 1 ns before, and runs ten cycles from there.
# The run ends ten_tail after the last judged feedback edge is due: the judgment takes
# nothing later than that edge, and an edge that comes later than the tail has walked
# far past the step limit.
proc loop::align {cfg folder offset cycles lsb dtc_delay} {
    variable fref
    set output [loop::python align $folder/[file tail $folder].dat --vdd [bench::get vdd] --offset=$offset \
        --lsb $lsb --dtc-delay $dtc_delay]
    set figures [bench::figures $output {first shift}]
    set first [dict get $figures first]
    dict set cfg tref0 [expr {[dict get $cfg tref0] + [dict get $figures shift]}]
    dict set cfg enable_at [expr {$first - 1e-9}]
    dict set cfg first $first
    dict set cfg stop [expr {$first + $cycles / $fref + $loop::ten_tail}]
    return $cfg
}

proc loop::ten_figures {folder cfg cycles} {
    set output [loop::python ten $folder/ten.dat --vdd [bench::get vdd] --first [dict get $cfg first] \
        --cycles $cycles --c1 [expr {400e-12 * [bench::get cscale]}] --c2 [expr {16e-12 * [bench::get cscale]}] \
        --nint [dict get $cfg nint]]
    return [bench::figures $output {ten_count_errors ten_first_error_ps ten_error_drift_ps ten_step_max_ps
        ten_step_mean_ps ten_charge_fc ten_sign_ok ten_pass}]
}

# modulator and dtc code path through d_cosim, clocked by div_clk; an integer channel
# given as {ratio code} holds the program and code bits static instead
proc loop::modulator {cosim} {
    if {[llength $cosim] == 2} {
        lassign $cosim ratio code
        return "[loop::bits {p0 p1 p2 p3} [expr {$ratio - 16}]]\n[loop::bits {d0 d1 d2 d3 d4 d5 d6 d7} $code]"
    }
    return [join [list \
        "* modulator and dtc code path through d_cosim, clocked by div_clk" \
        "adiv_adc \[div_clk\] \[div_dig\] div_adc" \
        ".model div_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)" \
        "adsm \[div_dig\] \[q0 q1 q2 q3 c0 c1 c2 c3 c4 c5 c6 c7\] dsm_model" \
        ".model dsm_model d_cosim(simulation=\"$cosim\" delay=40e-12)" \
        "adsm_dac \[q0 q1 q2 q3 c0 c1 c2 c3 c4 c5 c6 c7\] \[p0 p1 p2 p3 d0 d1 d2 d3 d4 d5 d6 d7\] dsm_dac" \
        ".model dsm_dac dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)"] \n]
}

# control bits of the ten-cycle deck: the whole logic through d_cosim where cfg holds its
# image (`logic`), otherwise tied to the rails with the modulator alone (`cosim`)
proc loop::controls {cfg} {
    set enable [dict get $cfg enable_at]
    if {![dict exists $cfg logic]} {
        set pump [expr {$enable eq "" ? [loop::bits {pfd_en} 0] : [loop::logic_step pfd_en 0 1 $enable]}]
        return [join [list \
            [expr {[dict exists $cfg release] ? [loop::logic_step preset_en 1 0 [dict get $cfg release]] \
                : [loop::bits {preset_en} 0]}] \
            [loop::bits {ring_en} 1] \
            [loop::bits {gear} 0] \
            [loop::bits {i0 i1 i2 i3} [dict get $cfg icp]] \
            [loop::bits {s0 s1 s2 s3 s4} 0] \
            [loop::bits {b0 b1 b2 b3} [dict get $cfg band]] \
            [loop::bits {t0 t1 t2} [dict get $cfg trim]] \
            $pump "" \
            [loop::modulator [dict get $cfg cosim]]] \n]
    }
    if {[dict exists $cfg release]} { error "the logic releases the preset itself: no release with a logic image" }
    return [loop::logic [dict get $cfg logic] div_clk [cosim::names] $enable ""]
}

# the whole logic through d_cosim, its outputs named in `pins` bridged onto the nets of
# their names (cp_en onto pfd_en), the rest left on digital nodes (see cosim::instance).
# The logic enables the pump and lets the preset go at the handover, 40 ps into the run,
# so the pump enable is ANDed with the bench's own, which comes at `enable` (never where
# empty), and a nonempty `release` ORs the preset with a hold of the bench's until then.
# These keep the pump off through the lock search and the preset on until the release,
# and let the pump in where the alignment or the release needs it.
proc loop::logic {image div_net pins enable release {nodes {}}} {
    set lines [list [cosim::instance $image clk_ref $div_net early $nodes] \
        ".model bench_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)" \
        [loop::bench_bit bench_pump 0 1 $enable] \
        "apump \[l_cp_en bench_pump\] pump_en pump_and" \
        ".model pump_and d_and(rise_delay=1e-12 fall_delay=1e-12)"]
    if {$release ne ""} {
        lappend lines [loop::bench_bit bench_preset 1 0 $release] \
            "apreset \[l_preset_en bench_preset\] preset_on preset_or" \
            ".model preset_or d_or(rise_delay=1e-12 fall_delay=1e-12)"
    }
    set digital {}
    set analog {}
    foreach name [cosim::names] {
        if {$name ni $pins} continue
        if {$name eq "cp_en"} {
            lappend digital pump_en
            lappend analog pfd_en
        } elseif {$name eq "preset_en" && $release ne ""} {
            lappend digital preset_on
            lappend analog preset_en
        } else {
            lappend digital l_$name
            lappend analog $name
        }
    }
    lappend lines [cosim::drive $digital $analog]
    # the bridged nets start at zero, as the wrapper holds its outputs: without this guess
    # the fast corner's step run failed gmin and source stepping at its operating point
    lappend lines ".nodeset [join [lmap net $analog {string cat v($net)=0}]]"
    return [join $lines \n]
}

# a bench control bit as the digital node `name`: `from` until `at`, then `to` (`from`
# throughout where `at` is empty), from a source whose corners are breakpoints
proc loop::bench_bit {name from to at} {
    set levels [lmap level [list $from $to] {expr {$level ? "{vdd}" : 0}}]
    if {$at eq ""} {
        set source "V$name ${name}_v 0 [lindex $levels 0]"
    } else {
        set source "V$name ${name}_v 0 pwl(0 [lindex $levels 0] $at [lindex $levels 0] [expr {$at + 20e-12}] [lindex $levels 1])"
    }
    return "$source\na$name \[${name}_v\] \[$name\] bench_adc"
}

# ten-cycle run: the analog macro on transistors, the ring started at its running point.
# With no enable time the pump stays off, and the run only times the feedback edges.
proc loop::ten_deck {name cfg} {
    variable fref
    set vlock [dict get $cfg vlock]
    set stop [dict get $cfg stop]
    return "[bench::head "closed loop on transistors" {vco mmd fracn_analog}]

Vdd vdd 0 {vdd}

* reference: 50 ohm source, 30 ps edges, pin and ESD capacitance
[loop::reference [dict get $cfg tref0]]
Rref ref_src ref_in 50
Cpad ref_in 0 200f

Xana ref_in clk_out clk_ref div_clk early b0 b1 b2 b3 t0 t1 t2 i0 i1 i2 i3 s0 s1 s2 s3 s4
+ preset_en pfd_en ring_en gear p0 p1 p2 p3 d0 d1 d2 d3 d4 d5 d6 d7 vdd 0 fracn_analog

* next stages: the serializer input and the logic's clock and data inputs
Cser clk_out 0 10f
[loop::logic_load clk_ref]
[loop::logic_load div_clk]
[loop::logic_load early]
Cw_clk_out clk_out 0 {cwire}
Cw_clk_ref clk_ref 0 {cwire}
Cw_div div_clk 0 {cwire}
Cw_early early 0 {cwire}

* control bits from the logic
[loop::controls $cfg]

* static blocks from their operating point at the lock voltage, the ring from a
* definite state, the divider's dynamic nodes at zero
.ic v(xana.vc)=$vlock v(xana.xvco.ring1)=0 v(xana.xvco.ring2)=$vlock [join [dict get $cfg start]]
.ic [join [loop::divider_ic xana.xmmd]]
* every block switches at ring rate here, so a looser charge tolerance and a 4 ps
* ceiling serve: feedback edges agreed with 1e-16 and 2 ps to 0.3 ps
.options method=trap reltol=$loop::macro_reltol rshunt=1e10 chgtol=1e-15
.save v(xana.ref_d) v(div_clk) v(xana.clk_div) v(xana.vc) v(xana.c1top) v(p0) v(p1) v(p2) v(p3) i(vdd)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
[expr {[dict exists $cfg extra] ? [dict get $cfg extra] : ""}]
.tran 1p $stop 0 4p
.control
set num_threads=1
set wr_singlescale
run
wrdata $name.dat v(xana.ref_d) v(div_clk) v(xana.clk_div) v(xana.vc) v(xana.c1top) v(p0) v(p1) v(p2) v(p3) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
quit
.endc
.end
"
}

# a whole-macro run from loop::ten_deck. One that ends on a time step too small runs once
# more at reltol 1e-4, with its failed log kept as NAME.reltol.log; the ring runs some
# 600 ppm faster there than at the macro's own tolerance
proc loop::run_macro {deck} {
    return [lindex [bench::run_all [list $deck] loop::tighten_macro] 0]
}

proc loop::tighten_macro {deck path count} {
    variable macro_reltol
    set text [bench::text $deck]
    set name [file rootname [file tail $deck]]
    if {$count > 0} { return {} }
    if {![regsub -line "^(\\.options method=trap reltol=)$macro_reltol " $text {\11e-4 } text]} {
        error "$name: no reltol=$macro_reltol to tighten"
    }
    file copy -force $path [file join [file dirname $deck] $name.reltol.log]
    puts "note: run $name ended on a time step too small at reltol $macro_reltol, run again at 1e-4\
(first log $name.reltol.log)"
    return $text
}

# a minimum inverter as the logic's input on a macro output
proc loop::logic_load {net} {
    return "NPL_$net load_$net $net vdd vdd pmos_lvt l=20e-9 nfin=2\nNNL_$net load_$net $net 0 0 nmos_lvt l=20e-9 nfin=2\nCw_load_$net load_$net 0 {cwire}"
}

# local nets of a leaf cell, from its netlist's wire loads
proc loop::local_nets {cell} {
    set handle [open [bench::path build netlist $cell.spice]]
    set nets [lmap {all net} [regexp -all -inline -line {^Cw_\S+\s+(\S+)\s} [read $handle]] {set net}]
    close $handle
    return $nets
}

# the divider's storage nodes have no DC path, so they get an initial value of zero,
# which gives the operating point a definite state to start the divider from
proc loop::divider_ic {instance} {
    set handle [open [bench::path spice mmd.spice]]
    set text [read $handle]
    close $handle
    set nodes {}
    foreach {all name cell} [regexp -all -inline -line {^(X\S+)\s.*\s(\S+)$} $text] {
        foreach net [loop::local_nets $cell] {
            lappend nodes "v($instance.[string tolower $name].$net)=0"
        }
    }
    foreach {all net} [regexp -all -inline -line {^Cw_\S+\s+(\S+)\s} $text] {
        lappend nodes "v($instance.$net)=0"
    }
    if {![llength $nodes]} { error "no divider nodes found" }
    return $nodes
}

# operating point of the blocks that hold state in a transistor run: bias, pump with its
# switches open, filter at vc, preset off, and the vco with its ring stopped and the
# running ring's load on vdd_ring. The ten-cycle run starts from these nodes (the band
# capacitors' bottom plates among them, which would otherwise start at zero and hold the
# ring slow for tens of ns), since the divider's dynamic nodes have no operating point.
proc loop::static_ic {vc load band trim} {
    set deck [bench::deck static_op [join [list \
        [bench::head "static blocks at vc $vc" vco] \
        "Vdd vdd 0 {vdd}" \
        "Vc vc 0 $vc" \
        "Xbias nbias vdd 0 cgm_bias" \
        "Xcp 0 vdd 0 vdd vc vdd vdd vdd 0 nbias vdd 0 cp" \
        "Xlpf vc c1top 0 lpf" \
        "Xpreset 0 vc c1top vdd 0 preset" \
        "Xvco vc 0 b0 b1 b2 b3 t0 t1 t2 nbias clk_div ring_out vdd_ring vdd 0 vco" \
        [loop::bits {b0 b1 b2 b3} $band] \
        [loop::bits {t0 t1 t2} $trim] \
        "Iload vdd_ring 0 $load" \
        [preset::nodeset] \
        [osc::nodeset xvco.xdiv xvco.xout xvco.xdummy] \
        ".options rshunt=1e10" \
        ".control" "op" "print all" ".endc" ".end"] \n]]
    set log [bench::run $deck]
    set nodes {}
    foreach {all name value} [regexp -all -inline -line {^(\S+)\s*=\s*(\S+)$} $log] {
        set name [string tolower $name]
        if {![string is double -strict $value] || [string match *#* $name]} continue
        if {$name in {xvco.ring1 xvco.ring2 xvco.ring3}} continue
        if {[regexp {^(xbias|xcp|xpreset|xvco)\.} $name] || $name in {nbias vdd_ring c1top clk_div ring_out}} {
            lappend nodes "v(xana.$name)=$value"
        }
    }
    if {[llength $nodes] < 10} { error "static operating point: too few nodes" }
    return $nodes
}

# presets of a channel at this corner, as the sequencer would set them: mid-window from
# the preset divider, band by search at mid-window, the oscillator fitted in that band
proc loop::presets {channel trim} {
    set n [loop::ratio {*}$channel]
    set target [expr {$n * $loop::fref}]
    set vmid [loop::preset_value]
    set band [loop::band_search $trim $vmid $target]
    set tuning [loop::fit $band $trim $vmid]
    return [dict create n $n target $target vmid $vmid band $band tuning $tuning]
}

# supply current of the vco in the fitted band at vc
proc loop::load_at {tuning vc} {
    return [loop::interpolate [lmap row $tuning {lindex $row 0}] [lmap row $tuning {lindex $row 3}] $vc]
}

proc loop::ratio {nint nfrac} {
    return [expr {$nint + $nfrac / 65536.0}]
}

# the preset cell's inner nodes with en high; without a guess the operating point goes
# through gmin stepping, which reports a singular matrix
proc loop::preset_nodeset {instance} {
    set vdd [bench::get vdd]
    set guesses {}
    foreach {node value} [list en_1 0 gate_on $vdd en_3 0 supply_on $vdd mid [expr {0.607 * $vdd}] bottom 0] {
        lappend guesses "v($instance.$node)=$value"
    }
    return ".nodeset [join $guesses]"
}

# the preset divider's value, from an operating point of the cell with the filter
proc loop::preset_value {} {
    set deck [bench::deck preset_op [join [list \
        [bench::head "preset value"] \
        "Vdd vdd 0 {vdd}" \
        "Xpreset vdd vc c1top vdd 0 preset" \
        "Xlpf vc c1top 0 lpf" \
        [loop::preset_nodeset xpreset] \
        ".options rshunt=1e10" \
        ".control" "op" "print v(vc)" ".endc" ".end"] \n]]
    set log [bench::run $deck]
    if {![regexp -line {^v\(vc\)\s*=\s*(\S+)} $log -> value] || ![string is double -strict $value]} {
        error "no preset value in the operating point"
    }
    return $value
}

# band search as the sequencer does it: a binary search for the highest band code
# (most capacitance) whose frequency at mid-window is still at or above the target,
# then the nearer of it and the next code
proc loop::band_search {trim vmid target} {
    set band 0
    set measured {}
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set trial [expr {$band | (1 << $bit)}]
        set frequency [lindex [osc::tuning $trial $trim [list $vmid]] 0 1]
        dict set measured $trial $frequency
        if {$frequency >= $target} { set band $trial }
    }
    foreach code [list $band [expr {min($band + 1, 15)}]] {
        if {![dict exists $measured $code]} {
            dict set measured $code [lindex [osc::tuning $code $trim [list $vmid]] 0 1]
        }
    }
    set other [expr {min($band + 1, 15)}]
    if {abs([dict get $measured $other] - $target) < abs([dict get $measured $band] - $target)} {
        set band $other
    }
    return $band
}

# the chosen band around mid-window: {vc vdd_ring freq supply} rows
proc loop::fit {band trim vmid} {
    set vcs [lmap offset {-0.06 -0.03 -0.015 0 0.015 0.03 0.06} {format %.4f [expr {$vmid + $offset}]}]
    set rows {}
    foreach vc $vcs point [osc::tuning $band $trim $vcs] {
        lappend rows [list $vc {*}$point]
    }
    return $rows
}

# vc and vdd_ring at which the fitted ring runs at the target frequency
proc loop::lock_voltage {rows target} {
    set rows [lsort -real -index 2 $rows]
    foreach a [lrange $rows 0 end-1] b [lrange $rows 1 end] {
        lassign $a vc0 vr0 f0
        lassign $b vc1 vr1 f1
        if {$f0 <= $target && $target <= $f1} {
            set share [expr {($target - $f0) / ($f1 - $f0)}]
            return [list [expr {$vc0 + $share * ($vc1 - $vc0)}] [expr {$vr0 + $share * ($vr1 - $vr0)}]]
        }
    }
    error "the target [expr {$target / 1e9}] GHz lies outside the fitted band"
}

# dtc slope over the codes that one oscillator period uses, least squares, and the
# delay at code 16: {lsb base} in seconds
proc loop::dtc_fit {} {
    set codes {}
    for {set code 16} {$code <= 144} {incr code 8} { lappend codes $code }
    set log [bench::run [dtc::deck loop_dtc $codes]]
    set delays [dtc::delays $log $codes]
    set count [llength $codes]
    set mx [expr {[tcl::mathop::+ {*}$codes] / double($count)}]
    set my [expr {[tcl::mathop::+ {*}$delays] / double($count)}]
    set sxy 0.0
    set sxx 0.0
    foreach x $codes y $delays {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
    }
    set lsb [expr {$sxy / $sxx}]
    if {$lsb <= 0} { error "the dtc delay does not rise with code" }
    return [list $lsb [lindex $delays 0]]
}

# settling run configuration: behavioural ring from the fit, reference 100 ps early, the
# run's length from the predicted settling
proc loop::settle_config {models rows vmid logic delay dtc_base nint predicted} {
    variable lock_cycles
    variable stop_every
    variable stop_margin
    set cfg [loop::behav_config $models $rows $vmid $delay $dtc_base $nint -100e-12]
    dict set cfg tstop [loop::settle_length $predicted [dict get $cfg tref0]]
    dict set cfg window $lock_cycles
    dict set cfg every $stop_every
    dict set cfg margin $stop_margin
    dict set cfg chgtol $loop::settle_chgtol
    dict set cfg reltol $loop::settle_reltol
    dict set cfg codes cosim
    dict set cfg logic $logic
    dict set cfg divider [loop::behav_divider [file join [bench::get dir] divider_states.txt] $nint "" $delay]
    return $cfg
}

# step run configuration: integer channel nint started in lock (vc and C1 at the fitted
# lock voltage, the reference on the feedback edge), a dtc step of `lsbs` codes from the
# bias code after `before` reference cycles, `after` cycles recorded. The caller builds the
# logic image from `logic_settings` and puts it in as `logic`.
proc loop::step_config {models rows delay dtc_base nint lsbs before after settings} {
    variable fref
    if {$lsbs != 16} { error "the logic's bandwidth step is 16 LSB, not $lsbs" }
    set vlock [loop::behav_lock $rows [expr {$nint * $fref}]]
    set cfg [loop::behav_config $models $rows $vlock $delay $dtc_base $nint 0]
    dict set cfg vlock $vlock
    # the step is forced in the sequencer 1 ns after reference edge before - 2. It crosses
    # on the next two divider edges, which line up with reference edges before - 1 and
    # before in lock, so the code moves just after edge before and the dtc delays edge
    # before + 1 by the step, as a code moved 1 ns after edge before would
    set at [expr {[dict get $cfg tref0] + ($before - 2) / $fref + 1e-9}]
    dict set settings nint $nint
    dict set settings nfrac 0
    dict set settings step_fs [expr {round($at * 1e15)}]
    dict set cfg logic_settings $settings
    dict set cfg codes cosim
    dict set cfg chgtol $loop::step_chgtol
    dict set cfg reltol $loop::step_reltol
    dict set cfg step_edge [expr {[dict get $cfg tref0] + ($before + 1) / $fref}]
    dict set cfg tstop [expr {[dict get $cfg tref0] + ($before + $after + 1.5) / $fref}]
    dict set cfg divider [loop::behav_divider [file join [bench::get dir] step_states.txt] $nint "" $delay]
    return $cfg
}

# vc at which the behavioural ring runs at the target: the ring follows vdd_ring, and the
# regulator's offset from vc in the loop (nbias from cgm_bias, the ring's load as a
# function of vdd_ring) differs from the oscillator bench's by a few mV, which is a
# frequency error of several tenths of a percent
proc loop::behav_lock {rows target} {
    set rows [lsort -real -index 2 $rows]
    set vring [loop::interpolate [lmap row $rows {lindex $row 2}] [lmap row $rows {lindex $row 1}] $target]
    set vc [lindex [loop::lock_voltage $rows $target] 0]
    foreach pass {1 2} {
        set vc [expr {$vc + $vring - [loop::regulated $rows $vc]}]
    }
    return $vc
}

# vdd_ring from an operating point of the bias and regulator, the ring's fitted load on it
proc loop::regulated {rows vc} {
    set rows [lsort -real -index 1 $rows]
    set deck [bench::deck regulated [join [list \
        [bench::head "regulator at vc $vc"] \
        "Vdd vdd 0 {vdd}" \
        "Vc vc 0 $vc" \
        "Xbias nbias vdd 0 cgm_bias" \
        "Xvreg vc vdd_ring nbias vdd 0 vreg" \
        "Bring_load vdd_ring 0 I = pwl(v(vdd_ring), [loop::pwl [lmap row $rows {lindex $row 1}] [lmap row $rows {lindex $row 3}]])" \
        ".options rshunt=1e10" \
        ".control" "op" "print v(vdd_ring)" ".endc" ".end"] \n]]
    set log [bench::run $deck]
    if {![regexp -line {^v\(vdd_ring\)\s*=\s*(\S+)} $log -> value] || ![string is double -strict $value]} {
        error "no vdd_ring in the regulator's operating point"
    }
    return $value
}

# behavioural ring from the fit, started at vc; the reference's first edge at the pfd
# lands `offset` from the first feedback edge (negative: reference early)
proc loop::behav_config {models rows vc delay dtc_base nint offset} {
    variable fref
    set rows [lsort -real -index 1 $rows]
    set osc_v [lmap row $rows {lindex $row 1}]
    set osc_f [lmap row $rows {lindex $row 2}]
    set load_i [lmap row $rows {lindex $row 3}]
    # the ring starts at vc: its first rising edge half a period in, and the divider's
    # first edge ends its reset cycle, nint - 4 edges from count 4
    set f0 [loop::interpolate $osc_v $osc_f [loop::interpolate [lmap row $rows {lindex $row 0}] $osc_v $vc]]
    set first [expr {($nint - 4.5) / $f0 + $delay + 10e-12}]
    # reference path to the pfd: half the source edge, refbuf and dtc at code 16
    set path [expr {15e-12 + 20e-12 + $dtc_base}]
    set release 1e-9
    set tref0 [expr {$first + $offset - $path}]
    while {$tref0 < $release + 0.5e-9} { set tref0 [expr {$tref0 + 1.0 / $fref}] }
    return [dict create models $models icp 7 vmid $vc tref0 $tref0 release $release \
        tmax 200e-12 osc_v $osc_v osc_f $osc_f load_v $osc_v load_i $load_i]
}

proc loop::interpolate {xs ys x} {
    set pairs [lsort -real -index 0 [lmap a $xs b $ys {list $a $b}]]
    foreach p [lrange $pairs 0 end-1] q [lrange $pairs 1 end] {
        lassign $p x0 y0
        lassign $q x1 y1
        if {$x0 <= $x && $x <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    error "$x lies outside $xs"
}
