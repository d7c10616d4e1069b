source [file join [file dirname [info script]] lib preset.tcl]

bench::corner

dict for {name value} [preset::settle] {
    bench::say $name $value
}
bench::say cpu_s [bench::cpu_seconds]
