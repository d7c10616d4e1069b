source [file join [file dirname [info script]] lib cp.tcl]

bench::corner
bench::give_way

dict for {name value} [cp::bias] {
    bench::say $name $value
}
set rows [cp::sweep 7]
lassign [cp::window_of $rows] lo hi middle
bench::say window_lo_v $lo
bench::say window_hi_v $hi
lassign [lindex [cp::currents 7 [list $middle]] 0] up dn
bench::say iup_ua $up
bench::say idn_ua $dn
bench::say mismatch_pct [expr {200.0 * ($up - $dn) / ($up + $dn)}]
dict for {name value} [cp::pfd $middle] {
    bench::say $name $value
}
dict for {name value} [cp::sense] {
    bench::say $name $value
}
bench::say cpu_s [bench::cpu_seconds]
