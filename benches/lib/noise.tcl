namespace eval noise {}

# reference-path noise decks: the charge pump's current noise, referred to time at the PFD
if {![namespace exists ::bench]} {
    source [file join [file dirname [info script]] bench.tcl]
}

# both pump sides on, as during the PFD's reset pulse, out held at vc; the current into
# the holding source read through a 1 ohm transresistance. Sparse, since KLU breaks .noise.
proc noise::pump_deck {code vc} {
    set folder [file join [bench::get dir] noise_pump]
    set lines [list [bench::head "cp current noise, both sides on, code $code"] \
        "Vdd vdd 0 {vdd}" \
        "Xbias nbias vdd 0 cgm_bias" \
        "Xcp up upb dn dnb out i0 i1 i2 i3 nbias vdd 0 cp" \
        "Vc out 0 $vc ac 1" \
        "Hsense sense 0 Vc 1" \
        "Vup up 0 {vdd}" "Vupb upb 0 0" "Vdn dn 0 {vdd}" "Vdnb dnb 0 0"]
    foreach bit {0 1 2 3} {
        lappend lines "Vi$bit i$bit 0 [expr {($code >> $bit) & 1 ? "{vdd}" : 0}]"
    }
    lappend lines ".control" "set wr_singlescale" "noise v(sense) Vc dec 10 1e3 1e9" "setplot noise1" \
        "wrdata [file join $folder pump.txt] onoise_spectrum" ".endc" ".end"
    return [bench::deck noise_pump [join $lines \n]]
}

# time density (s^2/Hz) of the pump: its white current density, on for the reset pulse
# of every reference cycle, over the pump's charge per second of phase error
proc noise::pump {code vc current reset fref} {
    bench::run [noise::pump_deck $code $vc]
    set file [file join [bench::get dir] noise_pump pump.txt]
    if {[catch {exec env PYTHONPATH=[bench::path] python3 -m fracn.noise floor $file 2>@1} output]} {
        error "pump noise: $output"
    }
    set floor [dict get [bench::figures $output floor_a2_per_hz] floor_a2_per_hz]
    return [expr {$floor * $reset * $fref / pow($current * $fref, 2)}]
}

foreach {space file} {::isf isf.tcl ::pushing pushing.tcl} {
    if {![namespace exists $space]} { source [file join [file dirname [info script]] $file] }
}

# edge noise of the blocks whose edges reach the PFD. Each block is built as its pushing
# run builds it, with its next stage as load, and named with the nodes that switch on its
# timed edge. A block added to a path joins with one entry here.
namespace eval noise {
    variable edges {
        refbuf {path reference stages {xdut.refb ref_sq}}
        dtc {path reference codes {0 32 64 128 255} settle 2.5e-9 stages {xdut.n1 xdut.n2 xdut.n3 out}}
        mmd {path feedback levels mmd stages {xdut.xcell0.mb xdut.m0}}
        retime_ff {path feedback stages {xdut.qb q}}
    }
}

proc noise::edge_lines {block code} {
    variable edges
    lassign [expr {$code eq "" ? [pushing::setup $block] : [pushing::setup $block $code]}] lines trigger - - - stop settle
    if {[dict exists $edges $block settle]} {
        # the dtc's second edge, after a whole cycle as in its transfer runs
        set settle [dict get $edges $block settle]
    } else {
        # one timed edge after settling is enough, and the pushing runs take several
        set stop [expr {$settle + ($stop - $settle) / 2.0}]
    }
    return [list $lines $trigger $stop $settle]
}

proc noise::edge_name {block code} {
    return [expr {$code eq "" ? "edge_$block" : "edge_${block}_$code"}]
}

proc noise::edge_levels {block} {
    variable edges
    return [expr {[dict exists $edges $block levels] ? [dict get $edges $block levels] : ""}]
}

# subcircuits of the corner's netlist and of the levels, as {ports lines}
proc noise::cells {levels} {
    set cells [dict create]
    set files [list [bench::get netlist] {*}[lmap level $levels {bench::path spice $level.spice}]]
    set seen {}
    while {[llength $files]} {
        set files [lassign $files file]
        if {$file in $seen} continue
        lappend seen $file
        set handle [open $file]
        set text [read $handle]
        close $handle
        set name {}
        foreach line [split [string tolower $text] \n] {
            set words [regexp -all -inline {\S+} $line]
            switch -- [lindex $words 0] {
                .include { lappend files [string trim [lindex $words 1] {"'}] }
                .subckt { set name [lindex $words 1]; dict set cells $name [list [lrange $words 2 end] {}] }
                .ends { set name {} }
                default {
                    if {$name ne "" && [llength $words] && [string index [lindex $words 0] 0] ni {* +}} {
                        dict set cells $name [list [lindex [dict get $cells $name] 0] \
                            [concat [lindex [dict get $cells $name] 1] [list $words]]]
                    }
                }
            }
        }
    }
    return $cells
}

# elements of deck lines as {name kind terminals}, subcircuits flattened with ngspice's
# dotted names
proc noise::flat {lines cells {prefix {}} {map {}}} {
    set elements {}
    foreach words $lines {
        set kind [string index [lindex $words 0] 0]
        switch -- $kind {
            x {
                set cell [lindex $words end]
                if {![dict exists $cells $cell]} { error "no .subckt $cell" }
                lassign [dict get $cells $cell] ports body
                set inner [dict create]
                foreach port $ports net [lrange $words 1 end-1] {
                    dict set inner $port [expr {[dict exists $map $net] ? [dict get $map $net] : "$prefix$net"}]
                }
                lappend elements {*}[noise::flat $body $cells "$prefix[lindex $words 0]." $inner]
                continue
            }
            n { set terminals [lrange $words 1 4] }
            c - r - v - i - h - e - g - l { set terminals [lrange $words 1 2] }
            default { continue }
        }
        lappend elements [list "$prefix[lindex $words 0]" $kind [lmap net $terminals {
            expr {[dict exists $map $net] ? [dict get $map $net] : "$prefix$net"}
        }]]
    }
    return $elements
}

proc noise::elements {block lines} {
    set top [concat [list {vdd vdd 0} {vblock vblock 0}] [lmap line $lines {string tolower [regexp -all -inline {\S+} $line]}]]
    return [noise::flat $top [noise::cells [noise::edge_levels $block]]]
}

# nets that the deck's own sources do not fix
proc noise::free_nets {elements} {
    set fixed {0}
    set nets {}
    foreach element $elements {
        lassign $element - kind terminals
        if {$kind eq "v"} { lappend fixed {*}$terminals }
        lappend nets {*}$terminals
    }
    return [lmap net [lsort -unique $nets] { if {$net in $fixed} continue; set net }]
}

# gate nets of the channel-connected devices that drive a node: the stage's inputs
proc noise::inputs {elements node free} {
    set reached [list $node]
    set inputs {}
    for {set grown 1} {$grown} {} {
        set grown 0
        foreach element $elements {
            lassign $element - kind terminals
            if {$kind ne "n"} continue
            lassign $terminals drain gate source
            if {$drain ni $reached && $source ni $reached} continue
            foreach net [list $drain $source] {
                if {$net in $free && $net ni $reached} { lappend reached $net; set grown 1 }
            }
            if {$gate in $free && $gate ni $inputs} { lappend inputs $gate }
        }
    }
    return [lmap net $inputs { if {$net in $reached} continue; set net }]
}

proc noise::edge_head {block title} {
    return [list [bench::head $title [noise::edge_levels $block]] "Vdd vdd 0 {vdd}" "Vblock vblock 0 {vdd}"]
}

# the timed edge in a transient, as the pushing run takes it, every free net saved
proc noise::edge_tran {block code} {
    lassign [noise::edge_lines $block $code] lines trigger stop
    set name [noise::edge_name $block $code]_tran
    set folder [file join [bench::get dir] $name]
    set nets [noise::free_nets [noise::elements $block $lines]]
    if {$trigger ni $nets} { error "trigger $trigger of $block is not a free net" }
    set vectors [lmap net $nets {string cat v( $net )}]
    set dynamic [expr {$block in {mmd retime_ff}}]
    set text [concat [noise::edge_head $block "$block edge, code $code"] $lines \
        [list ".option method=trap rshunt=1e10 chgtol=1e-16" ".save [join $vectors]" ".control" "set wr_singlescale" \
        "tran 1p $stop 0 [expr {$dynamic ? "2p" : "1p"}] [expr {$dynamic ? "uic" : ""}]" \
        "wrdata [file join $folder tran.txt] [join $vectors]" ".endc" ".end"]]
    return [list [bench::deck $name [join $text \n]] $nets]
}

# one stage at its switching point: its node held at the crossing and its inputs at their
# values there, both by sources; every other net is held at its value by a source behind a
# large inductor, which fixes the bias and leaves the net free at the analysed
# frequencies. The node's current is read through a 1 ohm transresistance. Keep this deck
# on Sparse: KLU breaks .noise.
proc noise::edge_deck {block code index node level held inputs} {
    lassign [noise::edge_lines $block $code] lines
    set name [noise::edge_name $block $code]_s$index
    set folder [file join [bench::get dir] $name]
    set text [concat [noise::edge_head $block "$block stage $node at its crossing, code $code"] $lines \
        [list "Vhold $node 0 $level ac 1" "Hsense sense 0 Vhold 1"]]
    set count 0
    dict for {net value} $held {
        if {$net eq $node} continue
        if {$net in $inputs} {
            lappend text "Vheld$count $net 0 $value"
        } else {
            lappend text "Vheld$count held$count 0 $value" "Lheld$count held$count $net 1e6"
        }
        incr count
    }
    # conductance at 1 MHz, capacitance at 1 GHz; the source's current flows out of the node
    lappend text ".control" "set wr_singlescale" "op" "ac dec 1 1e6 1e9" \
        "let gnode = -real(i(vhold)\[0\])" "let cnode = abs(imag(i(vhold)\[3\])) / (2 * pi * 1e9)" \
        "print gnode cnode >> [file join $folder values.txt]" \
        "noise v(sense) Vhold dec 10 1e3 1e10 1" "setplot noise1" \
        "wrdata [file join $folder point.txt] onoise_spectrum" ".endc" ".end"
    return [bench::deck $name [join $text \n]]
}

proc noise::edge_python {args} {
    if {[catch {exec env PYTHONPATH=[bench::path] python3 -m fracn.edge {*}$args 2>@1} output]} {
        error "fracn.edge $args: $output"
    }
    return $output
}

# Timing noise of every block at its edge: the ref_noise entries of the model for the
# blocks without codes, and for a block with codes a table {block {"codes": ..,
# "entries": ..}} of one entry a code. Every run's figures go to the log.
proc noise::edges {fref} {
    variable edges
    set level [expr {[bench::get vdd] / 2.0}]
    set runs {}
    dict for {block spec} $edges {
        set codes [expr {[dict exists $spec codes] ? [dict get $spec codes] : {{}}}]
        foreach code $codes { lappend runs [list $block $code [dict get $spec stages]] }
    }
    set decks {}
    set all_nets [dict create]
    foreach run $runs {
        lassign $run block code
        lassign [noise::edge_tran $block $code] deck nets
        lappend decks $deck
        dict set all_nets $block $code $nets
    }
    bench::run_all $decks

    # switching points, then one .noise deck a stage
    set decks {}
    set points [dict create]
    foreach run $runs {
        lassign $run block code stages
        lassign [noise::edge_lines $block $code] - trigger - settle
        set nets [dict get $all_nets $block $code]
        set elements [noise::elements $block [lindex [noise::edge_lines $block $code] 0]]
        foreach node $stages {
            if {$node ni $nets} { error "switching node $node of $block is not a free net" }
        }
        set file [file join [bench::get dir] [noise::edge_name $block $code]_tran tran.txt]
        set output [noise::edge_python points $file $settle $level $trigger $nets -- {*}$stages]
        set index 0
        foreach node $stages {
            set pattern [string map {. \\.} $node]
            if {![regexp -line "^stage $pattern (\\S+) (\\S+) (\\S+) (\\S+) (rise|fall)$" $output -> when slew swing crossing]} {
                error "no switching point of $node in $block: $output"
            }
            set held [dict create]
            foreach {- net value} [regexp -all -inline -line "^at $pattern (\\S+) (\\S+)$" $output] {
                dict set held $net $value
            }
            if {[dict size $held] != [llength $nets]} {
                error "[dict size $held] net values at the crossing of $node in $block, expected [llength $nets]"
            }
            set inputs [noise::inputs $elements $node $nets]
            if {![llength $inputs]} { error "no device of $block drives $node" }
            dict set points $block $code $index [dict create node $node slew $slew swing $swing]
            lappend decks [noise::edge_deck $block $code $index $node $crossing $held $inputs]
            incr index
        }
    }
    bench::run_all $decks

    set entries [dict create]
    foreach run $runs {
        lassign $run block code stages
        set stage_list {}
        dict for {index point} [dict get $points $block $code] {
            set folder [file join [bench::get dir] [noise::edge_name $block $code]_s$index]
            set handle [open [file join $folder values.txt]]
            set text [read $handle]
            close $handle
            if {![regexp -line {^cnode\s*=\s*(\S+)} $text -> cnode] || ![string is double -strict $cnode]
                || ![regexp -line {^gnode\s*=\s*(\S+)} $text -> gnode] || ![string is double -strict $gnode]} {
                error "no node capacitance and conductance in $folder: $text"
            }
            lappend stage_list "{\"node\": [isf::json [dict get $point node]], \"file\": [isf::json [file join $folder point.txt]],\
 \"cnode_f\": [isf::json $cnode], \"gnode_s\": [isf::json $gnode], \"slew_v_per_s\": [isf::json [dict get $point slew]], \"swing_v\": [isf::json [dict get $point swing]]}"
        }
        set label [expr {$code eq "" ? $block : "$block code $code"}]
        set setup [isf::write [file join [bench::get dir] [noise::edge_name $block $code].json] \
            "{\"name\": [isf::json $block], \"label\": [isf::json $label], \"path\": [isf::json [dict get $edges $block path]],\
 \"fref_hz\": [isf::json $fref], \"stages\": \[[join $stage_list {, }]\]}"]
        set file [isf::write [file join [bench::get dir] [noise::edge_name $block $code]_entry.json] \
            [noise::edge_python block $setup]]
        dict lappend entries $block $file
        set figures [bench::figures [noise::edge_python summary $file] {edge_rms_fs flicker_10khz_s2_per_hz}]
        set tag [string map {" code " _} $label]
        bench::say edge_${tag}_thermal_fs [dict get $figures edge_rms_fs]
        bench::say edge_${tag}_flicker_10khz_s2_per_hz [dict get $figures flicker_10khz_s2_per_hz]
    }

    set result {}
    set tables [dict create]
    dict for {block files} $entries {
        set texts [lmap file $files {
            set handle [open $file]
            set entry [string trim [read $handle]]
            close $handle
            set entry
        }]
        if {[dict exists $edges $block codes]} {
            dict set tables $block "{\"codes\": [isf::json_list [dict get $edges $block codes]], \"entries\": \[[join $texts {, }]\]}"
        } else {
            lappend result {*}$texts
        }
    }
    return [list $result $tables]
}
