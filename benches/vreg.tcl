source [file join [file dirname [info script]] lib vreg.tcl]

bench::corner
bench::give_way

set result [vreg::measure [file join [bench::get dir] tables]]
dict for {name value} [dict get $result figures] {
    bench::say $name $value
}
bench::say cpu_s [bench::cpu_seconds]
