# delay pushing decks: each block on a supply of its own, stepped about vdd, loaded by its next stage
if {![namespace exists ::bench]} {
    source [file join [file dirname [info script]] bench.tcl]
}

namespace eval pushing {
    variable step 10e-3
    # reference edges closer than the 250 MHz reference: only the delay of one edge counts
    variable period 2e-9
    variable cycles 3
    # divider clock for the mmd and retime_ff runs, near the middle of the output range
    variable fclk 5e9
    # dtc codes, enough to interpolate over its range; code 128 also loads the refbuf run
    variable codes {0 32 64 128 255}
    # The dtc's code 255 at the slow corner outlasts a 1 ns high time, so its runs take two
    # edges of the 250 MHz reference and end before the second falling edge, 6 ns in all.
    # A 1 ns low time left its n2 short of recovery there (9 ps less delay at the second edge).
    variable dtc_period 4e-9
}

# nets between two blocks, each with its wire load
proc pushing::wires {nets} {
    return [lmap net $nets {string cat "Cw_$net $net 0 {cwire}"}]
}

proc pushing::clock {name node period {delay 100e-12} {edge 30e-12}} {
    set high [expr {$period / 2 - $edge}]
    return "V$name ${node}_src 0 PULSE(0 {vdd} $delay $edge $edge $high $period)\nR$name ${node}_src $node 50"
}

proc pushing::code_lines {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 255} { error "dtc code '$code' is not 0 to 255" }
    return [lmap bit {0 1 2 3 4 5 6 7} {expr {($code >> $bit) & 1 ? "Vd$bit d$bit 0 {vdd}" : "Vd$bit d$bit 0 0"}}]
}

# each block: its circuit, the trigger and target nodes, their edges, the stop time and
# the time after which target edges count; the dtc at the code given
proc pushing::setup {block {code 128}} {
    variable period
    variable cycles
    variable fclk
    variable dtc_period
    set slow [expr {$cycles * $period + 0.2e-9}]
    set fast_period [expr {1.0 / $fclk}]
    set fast [expr {0.2e-9 + 40 * $fast_period}]
    set divided [expr {0.2e-9 + 72 * $fast_period}]
    switch -- $block {
        refbuf {
            set lines [list [pushing::clock ref ref_in $period] \
                "Xdut ref_in ref_sq clk_ref vblock 0 refbuf" "Cclk clk_ref 0 2f" \
                "Xdtc ref_sq out d0 d1 d2 d3 d4 d5 d6 d7 vdd 0 dtc" {*}[pushing::code_lines 128] \
                {*}[pushing::wires {ref_sq clk_ref out}]]
            return [list $lines ref_in ref_sq rise rise $slow 0.5e-9]
        }
        dtc {
            set lines [list [pushing::clock ref ref_in $dtc_period] \
                "Xbuf ref_in ref_sq clk_ref vdd 0 refbuf" "Cclk clk_ref 0 2f" \
                "Xdut ref_sq out d0 d1 d2 d3 d4 d5 d6 d7 vblock 0 dtc" {*}[pushing::code_lines $code] \
                "Xpfd out 0 en up upb dn dnb vdd 0 pfd" "Ven en 0 0" \
                "Xsense out 0 early s0 s1 s2 s3 s4 vdd 0 sense_ff" \
                "Vs s0 0 0" "Rs1 s1 s0 1" "Rs2 s2 s0 1" "Rs3 s3 s0 1" "Rs4 s4 s0 1" \
                {*}[pushing::wires {ref_sq clk_ref out up upb dn dnb early}]]
            # both rising edges count, the first from the operating point
            return [list $lines ref_sq out rise rise [expr {1.5 * $dtc_period}] 0.1e-9]
        }
        mmd {
            # ratio 16; the tspc chain's modulus output m0, before the retiming flop
            set lines [list [pushing::clock clk clk $fast_period 200e-12 15e-12] \
                "Xdut clk 0 0 0 0 div vblock 0 mmd" "Cdiv div 0 3f" {*}[pushing::wires {clk div}]]
            return [list $lines clk xdut.m0 rise rise $divided [expr {0.2e-9 + 20 * $fast_period}]]
        }
        retime_ff {
            set lines [list [pushing::clock clk clk $fast_period 200e-12 15e-12] \
                [pushing::clock data d [expr {2 * $fast_period}] [expr {200e-12 + 0.25 * $fast_period}] 15e-12] \
                "Xdut clk d q vblock 0 retime_ff" "Cq q 0 3f" {*}[pushing::wires {clk d q}]]
            return [list $lines clk q rise rise $fast [expr {0.2e-9 + 10 * $fast_period}]]
        }
        outbuf {
            set lines [list [pushing::clock in in [expr {1.0 / 6e9}] 100e-12 20e-12] \
                "Xdut in out vblock 0 outbuf" "Cser out 0 10f" {*}[pushing::wires {in out}]]
            return [list $lines in out rise rise [expr {0.1e-9 + 10 / 6e9}] [expr {0.1e-9 + 4 / 6e9}]]
        }
    }
    error "no pushing setup for $block"
}

# deck name of a block, the dtc's with its code
proc pushing::name {block code} {
    return [expr {$block eq "dtc" ? "push_dtc_$code" : "push_$block"}]
}

proc pushing::deck {block {code 128}} {
    variable step
    set vdd [bench::get vdd]
    lassign [pushing::setup $block $code] lines trigger target - - stop
    set name [pushing::name $block $code]
    set folder [file join [bench::get dir] $name]
    set levels [expr {$block eq "mmd" ? "mmd" : ""}]
    set title [expr {$block eq "dtc" ? "dtc delay pushing, code $code" : "$block delay pushing"}]
    set text [list [bench::head $title $levels] \
        "Vdd vdd 0 {vdd}" "Vblock vblock 0 {vdd}" {*}$lines \
        ".option method=trap rshunt=1e10 chgtol=1e-16" \
        ".save v($trigger) v($target)" ".control" "set wr_singlescale"]
    # the TSPC nodes have no DC path, so the divider runs start from zero with the supplies up
    set start [expr {$block in {mmd retime_ff} ? "uic" : ""}]
    foreach side {low high} supply [list [expr {$vdd - $step}] [expr {$vdd + $step}]] {
        lappend text "alter vblock dc = $supply" "tran 1p [format %.6g $stop] 0 [expr {$block in {mmd retime_ff} ? "2p" : "1p"}] $start" \
            "wrdata [file join $folder $side.txt] v($trigger) v($target)"
    }
    lappend text ".endc" ".end"
    return [bench::deck $name [join $text \n]]
}

# s/V for every block, in a dict: the dtc at code 128, and dtc_codes {code s/V ...} over
# its codes
proc pushing::measure {{blocks {refbuf dtc mmd retime_ff outbuf}}} {
    variable step
    variable codes
    set vdd [bench::get vdd]
    set runs {}
    foreach block $blocks {
        foreach code [expr {$block eq "dtc" ? $codes : 128}] { lappend runs $block $code }
    }
    bench::run_all [lmap {block code} $runs {pushing::deck $block $code}]
    set result [dict create]
    foreach {block code} $runs {
        lassign [pushing::setup $block $code] - - - trigger_edge target_edge - settle
        set folder [file join [bench::get dir] [pushing::name $block $code]]
        set command [list env PYTHONPATH=[bench::path] python3 -m fracn.pushing \
            [file join $folder low.txt] [file join $folder high.txt] \
            [expr {$vdd - $step}] [expr {$vdd + $step}] [expr {$vdd / 2.0}] $settle $trigger_edge $target_edge]
        if {[catch {exec {*}$command 2>@1} output]} { error "pushing of [pushing::name $block $code]: $output" }
        set value [dict get [bench::figures $output pushing_s_per_v] pushing_s_per_v]
        if {$block eq "dtc"} {
            dict set result dtc_codes $code $value
            if {$code == 128} { dict set result dtc $value }
        } else {
            dict set result $block $value
        }
    }
    if {"dtc" in $blocks && ![dict exists $result dtc]} { error "the dtc's pushing codes $codes leave out code 128" }
    return $result
}
