# tasks of one bench that share its ngspice workers
if {![namespace exists ::bench]} {
    source [file join [file dirname [info script]] bench.tcl]
}

namespace eval pool {
    # slots held by running ngspice processes, and tasks waiting for one: {priority serial coroutine}
    variable used 0
    variable queue {}
    variable serial 0
    # task name -> dict of state (running, done, failed), priority, result, joiners
    variable tasks [dict create]
    variable failure {}
    variable finished 0
    # pipe of each run that a task started and whose process has not ended -> the task
    # waiting for it, if any
    variable running [dict create]
}

# Inside a task, a run holds a worker slot from its start until its process ends, so
# bench::run_all and every library loop built on bench::start and bench::wait keep to
# BENCH_WORKERS across all tasks. Outside a task they run as before.
if {![llength [info commands ::pool::start_now]]} {
    rename ::bench::start ::pool::start_now
    rename ::bench::wait ::pool::wait_now
}

proc bench::start {deck} {
    if {[pool::current] eq ""} { return [pool::start_now $deck] }
    pool::acquire
    set handle [pool::start_now $deck]
    set pipe [lindex $handle 0]
    dict set pool::running $pipe {}
    # the shell prints the exit status only when ngspice has ended
    fileevent $pipe readable [list pool::ended $pipe]
    return $handle
}

proc bench::wait {handle} {
    if {[pool::current] eq ""} { return [pool::wait_now $handle] }
    set pipe [lindex $handle 0]
    if {[dict exists $pool::running $pipe]} {
        dict set pool::running $pipe [info coroutine]
        yield
    }
    return [pool::wait_now $handle]
}

# The task that waits for the ended run goes on first, so that a task which starts its
# next run at once competes for the freed slot by priority like every queued task.
proc pool::ended {pipe} {
    variable running
    variable used
    fileevent $pipe readable {}
    set waiter [dict get $running $pipe]
    dict unset running $pipe
    incr used -1
    if {$waiter ne ""} { after 0 [list $waiter] }
    after 0 pool::dispatch
}

# name of the task that runs this code, or empty outside the pool
proc pool::current {} {
    set coroutine [info coroutine]
    if {![string match ::pool::task_* $coroutine]} { return "" }
    return [string range $coroutine [string length ::pool::task_] end]
}

# a free slot, or a place in the queue until pool::dispatch hands one over
proc pool::acquire {} {
    variable used
    variable queue
    variable serial
    variable tasks
    if {$used < $bench::workers && ![llength $queue]} {
        incr used
        return
    }
    set name [pool::current]
    lappend queue [list [dict get $tasks $name priority] [incr serial] [info coroutine]]
    yield
}

# free slots to the queued tasks of highest priority, first come first served within a priority
proc pool::dispatch {} {
    variable used
    variable queue
    while {$used < $bench::workers && [llength $queue]} {
        set queue [lsort -integer -decreasing -index 0 [lsort -integer -index 1 $queue]]
        set queue [lassign $queue next]
        incr used
        after 0 [list [lindex $next 2]]
    }
}

# start a task: command runs as a coroutine whose result pool::join returns
proc pool::task {name priority args} {
    variable tasks
    if {[dict exists $tasks $name]} { error "task $name started twice" }
    dict set tasks $name [dict create state running priority $priority result {} joiners {}]
    coroutine ::pool::task_$name pool::body $name $args
    return $name
}

proc pool::body {name command} {
    variable tasks
    variable failure
    variable finished
    # the first resume comes from the event loop, so that the starting code goes on first
    after 0 [list [info coroutine]]
    yield
    if {[catch {{*}$command} result options]} {
        dict set tasks $name state failed
        if {$failure eq ""} {
            set failure [list $name $result [dict get $options -errorinfo]]
        }
        set finished 1
        return
    }
    dict set tasks $name state done
    dict set tasks $name result $result
    foreach joiner [dict get $tasks $name joiners] { after 0 [list $joiner] }
    dict set tasks $name joiners {}
    if {[lsearch -exact [lmap {key value} $tasks {dict get $value state}] running] < 0} {
        set finished 1
    }
}

# result of a task; inside a task it waits for it, outside one it must already be done
proc pool::join {name} {
    variable tasks
    if {![dict exists $tasks $name]} { error "no task $name" }
    while {[dict get $tasks $name state] eq "running"} {
        if {[pool::current] eq ""} { error "task $name has not ended" }
        dict with tasks $name { lappend joiners [info coroutine] }
        yield
    }
    if {[dict get $tasks $name state] ne "done"} { error "task $name failed" }
    return [dict get $tasks $name result]
}

# run the event loop until every task has ended or one has failed; a failure is
# raised here with the failed task's trace
proc pool::run {} {
    variable finished
    variable failure
    variable tasks
    if {[lsearch -exact [lmap {key value} $tasks {dict get $value state}] running] >= 0} {
        vwait ::pool::finished
    }
    if {$failure ne ""} {
        # let the other tasks' runs end rather than leave them behind
        variable running
        dict for {pipe waiter} $running { catch {close $pipe} }
        lassign $failure name message trace
        return -code error -errorinfo "task $name: $trace" "task $name: $message"
    }
}
