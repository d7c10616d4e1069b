import os
import pathlib
import stat
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]

# stands in for ngspice: logs its start and end, sleeps as the deck asks, fails where it asks
FAKE = """#!/bin/sh
deck="$2"
echo "start $deck" >> "$EVENTS"
sleep "$(sed -n 's/^\\* sleep //p' "$deck")"
echo "end $deck" >> "$EVENTS"
if grep -q '^\\* fail' "$deck"; then exit 1; fi
echo "ran $deck"
"""

HEAD = """
source {bench}
source {pool}
set bench::workers {workers}
set bench::corner [dict create dir [lindex $argv 0]]
proc deck {{name seconds {{fail 0}}}} {{
    return [bench::deck $name "* sleep $seconds[expr {{$fail ? "\\n* fail" : ""}}]\\n.end"]
}}
proc group {{prefix count seconds}} {{
    set decks {{}}
    for {{set index 0}} {{$index < $count}} {{incr index}} {{ lappend decks [deck $prefix$index $seconds] }}
    return [lmap log [bench::run_all $decks] {{lindex [regexp -inline {{ran (\\S+)}} $log] 1}}]
}}
"""


def run(tmp_path, workers, body):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text(FAKE)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    events = tmp_path / "events.txt"
    events.touch()
    script = tmp_path / "case.tcl"
    script.write_text(HEAD.format(bench=ROOT / "benches" / "lib" / "bench.tcl",
                                  pool=ROOT / "benches" / "lib" / "pool.tcl", workers=workers) + body)
    runs = tmp_path / "runs"
    runs.mkdir()
    env = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}", EVENTS=str(events), PDK_ROOT=str(tmp_path))
    result = subprocess.run(["tclsh", str(script), str(runs)], capture_output=True, text=True, env=env,
                            timeout=60)
    order = [line.split() for line in events.read_text().splitlines()]
    return result, order


def most_at_once(order):
    count = most = 0
    for kind, _ in order:
        count += 1 if kind == "start" else -1
        most = max(most, count)
    return most


def test_tasks_share_the_workers_and_keep_their_order(tmp_path):
    body = """
pool::task a 0 group a 3 0.3
pool::task b 0 group b 3 0.3
pool::task c 0 group c 2 0.3
pool::run
foreach name {a b c} { puts "$name: [pool::join $name]" }
"""
    result, order = run(tmp_path, 2, body)
    assert result.returncode == 0, result.stderr
    assert most_at_once(order) == 2
    assert "a: a0.sp a1.sp a2.sp" in result.stdout
    assert "b: b0.sp b1.sp b2.sp" in result.stdout
    assert "c: c0.sp c1.sp" in result.stdout


def test_a_freed_worker_goes_to_the_higher_priority(tmp_path):
    # low queues first, high second; when the first run ends, high's run must start next
    body = """
pool::task first 0 group first 1 0.4
pool::task low 0 group low 1 0.1
pool::task high 2 group high 1 0.1
pool::run
"""
    result, order = run(tmp_path, 1, body)
    assert result.returncode == 0, result.stderr
    starts = [deck for kind, deck in order if kind == "start"]
    assert starts == ["first0.sp", "high0.sp", "low0.sp"]


def test_a_task_waits_for_the_one_it_joins(tmp_path):
    body = """
proc later {} { return "[pool::join early] then [group late 1 0.1]" }
pool::task later 2 later
pool::task early 0 group early 1 0.3
pool::run
puts [pool::join later]
"""
    result, order = run(tmp_path, 2, body)
    assert result.returncode == 0, result.stderr
    assert "early0.sp then late0.sp" in result.stdout
    assert [kind for kind, _ in order] == ["start", "end", "start", "end"]


def test_a_failed_run_fails_the_bench(tmp_path):
    body = """
proc broken {} { bench::run [deck bad 0.1 1] }
pool::task good 0 group good 2 0.3
pool::task broken 0 broken
pool::run
puts "not reached"
"""
    result, order = run(tmp_path, 2, body)
    assert result.returncode != 0
    assert "task broken" in result.stderr and "not reached" not in result.stdout
    # the other task's running deck was let finish, not left behind
    starts = [deck for kind, deck in order if kind == "start"]
    ends = [deck for kind, deck in order if kind == "end"]
    assert sorted(starts) == sorted(ends)


def test_an_unknown_task_fails(tmp_path):
    result, _ = run(tmp_path, 1, "pool::join nothing\n")
    assert result.returncode != 0 and "no task nothing" in result.stderr


def test_a_task_keeps_its_worker_over_lower_priorities(tmp_path):
    body = """
pool::task chain 2 group chain 3 0.1
pool::task background 0 group background 1 0.1
pool::run
"""
    result, order = run(tmp_path, 1, body)
    assert result.returncode == 0, result.stderr
    starts = [deck for kind, deck in order if kind == "start"]
    assert starts == ["chain0.sp", "chain1.sp", "chain2.sp", "background0.sp"]


def test_a_task_of_equal_priority_takes_its_turn(tmp_path):
    body = """
pool::task first 0 group first 2 0.1
pool::task second 0 group second 1 0.1
pool::run
"""
    result, order = run(tmp_path, 1, body)
    assert result.returncode == 0, result.stderr
    starts = [deck for kind, deck in order if kind == "start"]
    assert starts == ["first0.sp", "second0.sp", "first1.sp"]
