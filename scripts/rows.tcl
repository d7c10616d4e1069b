# rows of the configuration and the figures of a sign-off run's values.csv

# a [[spec]] header opens a row; any other header closes it
proc read_rows {files} {
    set rows {}
    foreach path $files {
        set handle [open $path]
        set open 0
        set row {}
        foreach line [split [read $handle] \n] {
            set line [string trim $line]
            if {[string index $line 0] eq "\["} {
                if {$open} { lappend rows $row }
                set open [expr {$line eq {[[spec]]}}]
                set row {}
                continue
            }
            if {$open && [regexp {^(name|figure|min|max|unit|stretch)\s*=\s*(.+?)\s*$} $line -> key value]} {
                dict set row $key [string trim $value {"}]
            }
        }
        if {$open} { lappend rows $row }
        close $handle
    }
    if {![llength $rows]} { fail "no rows read from [join $files {, }]" }
    return $rows
}

# {row {{where value} ...}} from one values.csv
proc read_values {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { fail "$path: unexpected header [lindex $lines 0]" }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} { fail "$path: unparsed line: $line" }
        lassign $fields name where value
        if {![string is double -strict $value]} { fail "$path: no number in: $line" }
        dict lappend values $name [list $where $value]
    }
    return $values
}

proc limit_text {row} {
    set limit [expr {[dict exists $row min] ? "≥ [dict get $row min]" : ""}]
    if {[dict exists $row max]} {
        set limit [string trim "$limit ≤ [dict get $row max]"]
    }
    if {[dict exists $row unit]} { append limit " [dict get $row unit]" }
    if {[dict exists $row stretch]} { append limit " (stretch)" }
    return $limit
}
