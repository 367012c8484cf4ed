source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [makeDirectory inputs]
set tables [file join $root tests cases tables]
set locked [file join $root signoff fdota_sky130.limits.toml]

proc run_tool {args} {
    global root
    set start [clock milliseconds]
    set status [catch {exec tclsh [file join $root bin ronotasizer] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# A refusal before the search ends before the first round's report, writes no folder and
# takes a few seconds, where the first stage alone takes about 16 s on the locked table.
proc refused_early {output seconds folder} {
    list [regexp -line {^round 1:} $output] [file exists $folder] [expr {$seconds < 10}]
}

# a stand-in for signoff, first on PATH
proc stand_in {name script} {
    set folder [file join $::work $name]
    file mkdir $folder
    set path [file join $folder signoff]
    set channel [open $path w]
    puts $channel "#!/bin/sh\n$script"
    close $channel
    file attributes $path -permissions 0755
    return $folder
}

# input cases of the issue through the size command
foreach {number name expected} {
    1.1 sky130_row_without_bound {*SIGNOFF ERROR: the \[\[spec\]\] row 'phase_margin' needs min or max*the sizer reads: *gives the row phase_margin neither min nor max}
    1.2 sky130_corner_twice {*SIGNOFF ERROR: corner 'tt' needs a name of its own*the sizer reads: *has two corners named tt}
    1.3 sky130_limit_string {*SIGNOFF ERROR: spec\[\].max must be a number*the sizer reads: *has max of noise = "100", which is a string and not a number}
    1.4 sky130_one_corner {*SIGNOFF ERROR: the \[\[corner\]\] entries need a typical corner and two different extremes of process}
    1.5 sky130_ugbw_min_5_max_2 {*SIGNOFF ERROR: the \[\[spec\]\] row 'ugbw' has min above max*the sizer reads: *gives the row ugbw a min of 5 above its max of 2}
} {
    test inputs-$number "the table $name is refused by signoff validate and by name, before the search" -body {
        set folder [file join $work $name]
        lassign [run_tool size [file join $tables $name.toml] -out $folder] status output seconds
        list $status [string match "ronotasizer: signoff validate refuses *$name.toml: $expected" $output] \
            {*}[refused_early $output $seconds $folder]
    } -result {1 1 0 0 1}
}

test inputs-1.6 {a garbled table is refused with the parser's line and column} -body {
    set folder [file join $work garbled]
    lassign [run_tool size [file join $root tests cases limits_garbled.toml] -out $folder] status output seconds
    list $status [regexp {signoff validate refuses .*line \d+, column \d+} $output] {*}[refused_early $output $seconds $folder]
} -result {1 1 0 0 1}

test inputs-1.7 {a missing table is refused before the search} -body {
    set folder [file join $work absent]
    lassign [run_tool size [file join $work absent.toml] -out $folder] status output seconds
    list $status [string match {*signoff validate refuses *absent.toml: *No such file or directory*} $output] \
        {*}[refused_early $output $seconds $folder]
} -result {1 1 0 0 1}

# output folders
test inputs-2.1 {an -out that is a file is refused before the search} -body {
    set path [makeFile {} out_file $work]
    lassign [run_tool size $locked -out $path] status output seconds
    list $status [string match {*the output folder * is a file} $output] [regexp -line {^round 1:} $output] \
        [expr {$seconds < 10}] [file isfile $path]
} -result {1 1 0 1 1}

test inputs-2.2 {an -out below a file is refused before the search} -body {
    set path [makeFile {} out_parent $work]
    lassign [run_tool size $locked -out [file join $path sizer]] status output seconds
    list $status [string match {*the output folder */sizer cannot be made, since * is a file} $output] \
        [regexp -line {^round 1:} $output] [expr {$seconds < 10}]
} -result {1 1 0 1}

# Permissions bind no one when the suite runs as root, so the folder that cannot be written is
# /proc, where no file can be made.
test inputs-2.3 {an -out where no file can be made is refused before the search} -body {
    lassign [run_tool size $locked -out /proc] status output seconds
    list $status [string match {*the output folder /proc cannot be written: *} $output] \
        [regexp -line {^round 1:} $output] [expr {$seconds < 10}]
} -result {1 1 0 1}

test inputs-2.4 {a new output folder is accepted and neither it nor the probe file is left behind} -body {
    set folder [file join $work fresh deeper]
    file delete -force [file join $work fresh]
    ::ronotasizer::limits::check_folder $folder
    list [file exists [file join $work fresh]] [glob -nocomplain -directory $work .ronotasizer-probe-*]
} -result {0 {}}

test inputs-2.5 {an existing empty output folder is accepted and stays empty} -body {
    set folder [makeDirectory empty $work]
    ::ronotasizer::limits::check_folder $folder
    glob -nocomplain -directory $folder * .ronotasizer-probe-*
} -result {}

# configurations
test inputs-3.1 {a configuration that includes the other kit's table is refused before the search} -body {
    set folder [file join $work other_config]
    lassign [run_tool size $locked -config [file join $root signoff fdota_sg13g2.toml] -out $folder] status output seconds
    list $status [string match {*configuration *fdota_sg13g2.toml does not include the limits file *fdota_sky130.limits.toml} $output] \
        {*}[refused_early $output $seconds $folder]
} -result {1 1 0 0 1}

test inputs-3.2 {a missing configuration is refused by signoff validate before the search} -body {
    set folder [file join $work absent_config]
    lassign [run_tool size $locked -config [file join $work absent_config.toml] -out $folder] status output seconds
    list $status [string match {*signoff validate refuses *absent_config.toml: *No such file or directory*} $output] \
        {*}[refused_early $output $seconds $folder]
} -result {1 1 0 0 1}

test inputs-3.3 {the locked tables and their configurations pass the sizer's input checks} -body {
    lmap kit {sky130 sg13g2} {
        set limits [::ronotasizer::limits::check_inputs [file join $root signoff fdota_$kit.limits.toml] \
            [file join $root signoff fdota_$kit.toml]]
        dict get $limits kit name
    }
} -result {sky130 sg13g2}

# signoff validate
test inputs-4.1 {signoff validate accepts both locked tables and both configurations} -body {
    lmap name {fdota_sky130.limits fdota_sg13g2.limits fdota_sky130 fdota_sg13g2} {
        ::ronotasizer::limits::validate [file join $root signoff $name.toml]
    }
} -result {{} {} {} {}}

test inputs-4.2 {the search cases are tables of the locked form that signoff and the sizer both read} -body {
    set read {}
    foreach name {sky130_ugbw_8 sky130_ugbw_10 sky130_cload_0p5 sky130_cload_0 sky130_gain_94
            sky130_gain_94_ugbw_30 sky130_gain_max_50 sg13g2_ugbw_8} {
        set limits [::ronotasizer::limits::check_inputs [file join $tables $name.toml] ""]
        lappend read [dict get $limits kit name]/[dict size [dict get $limits corners]]
    }
    set read
} -result {sky130/3 sky130/3 sky130/3 sky130/3 sky130/3 sky130/3 sky130/3 sg13g2/3}

test inputs-4.3 {every failing table begins with a comment line saying what it changes} -body {
    set missing {}
    foreach path [lsort [glob -directory $tables *.toml]] {
        set first [lindex [split [slurp $path] \n] 0]
        if {![regexp {^# The locked (SKY130|SG13G2) table } $first]} {
            lappend missing [file tail $path]
        }
    }
    list [llength [glob -directory $tables *.toml]] $missing
} -result {13 {}}

test inputs-4.4 {without signoff on PATH the check fails} -setup {
    set path $env(PATH)
    set env(PATH) [makeDirectory nothing $work]
} -body {
    ::ronotasizer::limits::validate $locked
} -cleanup {
    set env(PATH) $path
} -returnCodes error -match glob -result {signoff validate cannot run on *: couldn't execute "signoff"*}

test inputs-4.5 {a signoff that exits 0 without its verdict fails the check} -setup {
    set path $env(PATH)
    set env(PATH) [stand_in quiet {echo "reading"}]:$path
} -body {
    ::ronotasizer::limits::validate $locked
} -cleanup {
    set env(PATH) $path
} -returnCodes error -result "signoff validate gave no verdict on $locked: 'reading'"

test inputs-4.6 {a signoff that exits 1 refuses the table with its own words} -setup {
    set path $env(PATH)
    set env(PATH) [stand_in refusing {echo "SIGNOFF FAIL: made up"; exit 1}]:$path
} -body {
    set status [catch {::ronotasizer::limits::validate $locked} message options]
    list $status $message [dict get $options -errorcode]
} -cleanup {
    set env(PATH) $path
} -result [list 1 "signoff validate refuses $locked: SIGNOFF FAIL: made up" {RONOTASIZER REFUSED}]

test inputs-4.7 {a signoff killed by a signal fails the check} -setup {
    set path $env(PATH)
    set env(PATH) [stand_in killed {kill -9 $$}]:$path
} -body {
    ::ronotasizer::limits::validate $locked
} -cleanup {
    set env(PATH) $path
} -returnCodes error -match glob -result "signoff validate ended abnormally on $locked*"

test inputs-4.8 {the size command stops when signoff is not on PATH} -body {
    set folder [file join $work no_signoff]
    set status [catch {exec env PATH=[makeDirectory nothing $work]:[file dirname [info nameofexecutable]] \
        [info nameofexecutable] [file join $root bin ronotasizer] size $locked -out $folder 2>@1} output]
    list $status [string match {*signoff validate cannot run on *} $output] [file exists $folder]
} -result {1 1 0}

cleanupTests
