source [file join [file dirname [info script]] lib dtc.tcl]

bench::corner
bench::give_way

dict for {name value} [dtc::figures [dtc::curve]] {
    bench::say $name $value
}
bench::say cpu_s [bench::cpu_seconds]
