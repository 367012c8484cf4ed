source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $root tests cases runner]

# the runner on a made-up test folder
proc run_suite {name files misses args} {
    set folder [file join [makeDirectory runner] $name]
    file delete -force $folder
    file mkdir [file join $folder tests] [file join $folder out]
    foreach file $files {
        file copy [file join $::cases $file.test] [file join $folder tests]
    }
    set channel [open [file join $folder tests misses] w]
    puts $channel $misses
    close $channel
    set status [catch {exec tclsh [file join $::root tests all.tcl] -testdir [file join $folder tests] \
        -tmpdir [file join $folder out] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status [lindex [split [string trim $output] \n] end] $output
}

test runner-1.1 {passing tests alone pass} -body {
    lrange [run_suite clean {passing} {}] 0 1
} -result {0 {2 passed, 0 failed}}

test runner-1.2 {a failing test fails the run} -body {
    lrange [run_suite failing {passing failing} {}] 0 1
} -result {1 {2 passed, 1 failed}}

test runner-1.3 {a failing test listed with its reason is counted in neither total and named} -body {
    lassign [run_suite listed {passing failing} {failing-1.1  the product is known to miss this}] status last output
    list $status $last [regexp -line {^  failing-1.1: the product is known to miss this$} $output]
} -result {0 {2 passed, 0 failed} 1}

test runner-1.4 {a listed test that passes fails the run} -body {
    lassign [run_suite mended {passing} {passing-1.2  listed though it passes}] status last output
    list $status $last [regexp -line {take them off the list: passing-1.2$} $output]
} -result {1 {2 passed, 1 failed} 1}

test runner-1.5 {a row of the list without a reason fails the run} -body {
    lrange [run_suite no_reason {passing failing} {failing-1.1}] 0 1
} -result {1 {2 passed, 2 failed}}

test runner-1.6 {a skipped test fails a full run} -body {
    lassign [run_suite skipped {passing skipped} {}] status last output
    list $status $last [regexp -line {^1 skipped$} $output]
} -result {1 {2 passed, 1 failed} 1}

test runner-1.7 {a run that picks its tests may skip the others} -body {
    lrange [run_suite picked {passing skipped} {} -match passing-*] 0 1
} -result {0 {2 passed, 0 failed}}

test runner-1.8 {a test file that stops with an error fails the run} -body {
    lrange [run_suite broken {passing broken} {}] 0 1
} -result {1 {2 passed, 1 failed}}

test runner-1.9 {a test folder without the list of misses fails the run} -body {
    set folder [file join [makeDirectory runner] no_list_again]
    file delete -force $folder
    file mkdir [file join $folder tests] [file join $folder out]
    file copy [file join $cases passing.test] [file join $folder tests]
    set status [catch {exec tclsh [file join $root tests all.tcl] -testdir [file join $folder tests] \
        -tmpdir [file join $folder out] 2>@1} output]
    list $status [string match "*misses*" $output]
} -result {1 1}

cleanupTests
