source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $::root tests cases]
set pi 3.141592653589793

# The bench's ib draws the 1 uA reference from vdd, so idd_ua counts it as well as
# the stand-in's own current.
set reference 1e-6

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# schematics and bench decks of the committed sizing, written afresh in the file's folder
set work [makeDirectory benches]
set schematics [file normalize [file join $work sch]]
set netlists [file join $work build]
file delete -force $schematics $netlists
::ronotasizer::schematic::write sky130 $schematics
::ronotasizer::schematic::netlist sky130 $schematics $netlists

# netlisted bench, refused unless xschem wrote it from the given schematic folder
proc netlisted_bench {bench netlists schematics} {
    set path [file join $netlists tb_$bench.spice]
    if {![file exists $path]} {
        error "no netlisted bench $path"
    }
    set source [file join $schematics tb_$bench.sch]
    if {![regexp -line {^\*\* sch_path: (.*)$} [slurp $path] -> written] || $written ne $source} {
        error "netlisted bench $path is not from $source"
    }
    return $path
}

# Iteration limits at ngspice's defaults, stated in each deck because its .options win
# over any option a spinit or .spiceinit sets. gminsteps and itl6 replace the adaptive gmin
# and source stepping, which have no fixed count, with ladders of ten steps. A transient
# that cannot hold its step stops with "Timestep too small", which run_bench refuses.
set iteration_limits ".options itl1=100 itl2=50 itl4=10 gminsteps=10 itl6=10"

# ngspice's words for an analysis that did not converge, and for a run it gave up
set unconverged {^.*(?:doAnalyses:|simulation\(s\) aborted|Timestep too small|DC solution failed|could not be simulated successfully|Transient op failed).*$}
set stopped {^.*(?:fatal error|Simulation interrupted due to error|no simulations run).*$}

# bench deck with the stand-in in place of the cell and without the kit
proc standin_deck {text standin parameters} {
    set lines {}
    set cells 0
    set libraries 0
    set inside 0
    foreach line [split $text \n] {
        if {$inside} {
            if {[regexp -nocase {^\.ends\M} $line]} {
                set inside 0
            }
            continue
        }
        if {[regexp -nocase {^\.subckt\s+fdota\s} $line]} {
            set inside 1
            incr cells
            lappend lines {*}[split [string trimright $standin \n] \n]
            continue
        }
        if {[regexp -nocase {^\s*\.lib\s} $line]} {
            incr libraries
            continue
        }
        lappend lines $line
    }
    if {$cells != 1 || $inside} {
        error "the bench has $cells complete fdota subcircuits, not 1"
    }
    if {$libraries != 1} {
        error "the bench has $libraries .lib lines, not 1"
    }

    # A later .param wins in ngspice, so a parameter the bench sets is changed in place.
    set added {}
    foreach {name value} $parameters {
        set index [lsearch -regexp $lines "^\\.param $name=\\S+\$"]
        if {$index >= 0} {
            lset lines $index ".param $name=$value"
        } else {
            lappend added ".param $name=$value"
        }
    }
    return [join [linsert $lines 1 $::iteration_limits {*}$added] \n]
}

# ngspice in batch mode in its own folder, one thread
proc simulate {folder deck} {
    file mkdir $folder
    spill [file join $folder .spiceinit] "set num_threads=1\n"
    spill [file join $folder bench.spice] $deck
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b bench.spice 2>@1} output options]
    } finally {
        cd $here
    }
    if {!$status} {
        return [list 0 $output]
    }
    lassign [dict get $options -errorcode] class pid code
    if {$class ne "CHILDSTATUS"} {
        error "ngspice did not run: $output"
    }
    return [list $code $output]
}

# ngspice output of one bench with one stand-in, run in the test's own folder
proc run_bench {test bench standin parameters} {
    set path [netlisted_bench $bench $::netlists $::schematics]
    set text [slurp [file join $::cases standin_$standin.spice]]
    set deck [standin_deck [slurp $path] $text $parameters]
    lassign [simulate [makeDirectory $test] $deck] status output
    set failures [regexp -all -inline -line $::unconverged $output]
    if {[llength $failures]} {
        error "ngspice did not converge on tb_$bench: [join [lmap line $failures {string trim $line}] {; }]"
    }
    if {$status != 0 || [regexp -line $::stopped $output]} {
        error "ngspice failed on tb_$bench with exit status $status: [string trim $output]"
    }
    return $output
}

# Figures of the print commands. meas pads its name to a column, print does not.
proc printed {output} {
    set figures {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        if {![string is double -strict $value]} {
            error "unparsed figure line: $line"
        }
        dict set figures $name $value
    }
    return $figures
}

# departure of one printed figure from its hand value
proc compare {figures name expected tolerance} {
    if {![dict exists $figures $name]} {
        return [list "$name not printed"]
    }
    set value [dict get $figures $name]
    if {abs($value - $expected) > $tolerance} {
        return [list "$name printed $value, by hand $expected"]
    }
    return {}
}

proc two_pole_magnitude {a0 f1 f2 frequency} {
    set frequency [expr {double($frequency)}]
    expr {$a0 / sqrt((1 + ($frequency / $f1)**2) * (1 + ($frequency / $f2)**2))}
}

# unity-gain frequency (Hz) and phase margin (deg) of a0/((1 + s/w1)(1 + s/w2))
proc two_pole_crossing {a0 f1 f2} {
    set low 0.0
    set high [expr {$a0 * $f1}]
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[two_pole_magnitude $a0 $f1 $f2 $middle] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set margin [expr {180 - (atan($low / $f1) + atan($low / $f2)) * 180 / $::pi}]
    return [list $low $margin]
}

# differential output of the limiting stand-in held apart by vdiff
proc held_output {a0 vsat vdiff} {
    set low [expr {min(0.0, $vdiff)}]
    set high [expr {max(0.0, $vdiff)}]
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {$vsat * tanh($a0 * ($vdiff - $middle) / $vsat) > $middle} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

set amplifier {a0 1e5 vsat 0.4 f1 20 f2 4e6 rnoise 100e3 rpole 1e6 gpole 1000 idd 24e-6 cm0 0 cm1 0}
set loop {t0 1e3 f1 1e3 f2 3e6}
set startup {vgs0 0.6 shift 0 estart 0.1 tzero 20e-6 bump 0 tbump 50e-6 width 10e-6 eend 0 tstuck 1}

# common-mode band of the startup bench (V)
set band 0.02

# op

foreach {number cm0 idd side} {1 0.007 24e-6 above 2 -0.013 40e-6 below} {
    test benches-1.$number "op gives cm_error_mv and idd_ua for a common mode [expr {abs($cm0) * 1000}] mV $side vcm" -body {
        set figures [printed [run_bench benches-1.$number op amp [dict merge $amplifier [list cm0 $cm0 idd $idd]]]]
        concat [compare $figures cm_error_mv [expr {abs($cm0) * 1000}] 0.001] \
            [compare $figures idd_ua [expr {($idd + $reference) * 1e6}] 0.001]
    } -result {}
}

# ac

test benches-2.1 {ac gives the gain at 10 Hz, unity-gain frequency and phase margin of two poles} -body {
    set figures [printed [run_bench benches-2.1 ac amp $amplifier]]
    dict with amplifier {
        set gain [expr {20 * log10([two_pole_magnitude $a0 $f1 $f2 10])}]
        lassign [two_pole_crossing $a0 $f1 $f2] unity margin
    }
    concat [compare $figures gain_db $gain 0.01] \
        [compare $figures ugbw_mhz [expr {$unity / 1e6}] [expr {0.01 * $unity / 1e6}]] \
        [compare $figures pm_deg $margin [expr {0.01 * $margin}]]
} -result {}

test benches-2.2 {ac prints no ugbw_mhz or pm_deg for a gain that never reaches unity} -body {
    set output [run_bench benches-2.2 ac amp [dict merge $amplifier {a0 0.5}]]
    set figures [printed $output]
    list [dict exists $figures ugbw_mhz] [dict exists $figures pm_deg] \
        [regexp -line {meas ac ugbw when gain=0 failed} $output]
} -result {0 0 1}

# noise

# The resistor at the second pole is referred to the input through the gain of the first.
test benches-3.1 {noise refers the stand-in's two resistors to the input at 1 kHz and 27 C} -body {
    set figures [printed [run_bench benches-3.1 noise amp $amplifier]]
    set thermal [expr {4 * 1.380649e-23 * (273.15 + 27)}]
    dict with amplifier {
        set input [expr {$thermal * $rnoise}]
        set pole [expr {$thermal * $rpole * $gpole**2 * (1 + (1000.0 / $f1)**2) / $a0**2}]
    }
    set density [expr {sqrt($input + $pole) * 1e9}]
    compare $figures vn_1k_nv $density [expr {0.01 * $density}]
} -result {}

# cmloop

test benches-4.1 {cmloop gives the crossover and phase margin of the stand-in's loop} -body {
    set figures [printed [run_bench benches-4.1 cmloop cmloop $loop]]
    dict with loop {
        lassign [two_pole_crossing $t0 $f1 $f2] unity margin
    }
    concat [compare $figures cm_ugbw_mhz [expr {$unity / 1e6}] [expr {0.01 * $unity / 1e6}]] \
        [compare $figures cm_pm_deg $margin [expr {0.01 * $margin}]]
} -result {}

test benches-4.2 {cmloop prints no cm_pm_deg for a loop gain below unity} -body {
    set output [run_bench benches-4.2 cmloop cmloop [dict merge $loop {t0 0.5}]]
    set figures [printed $output]
    list [dict exists $figures cm_ugbw_mhz] [dict exists $figures cm_pm_deg] \
        [regexp -line {meas ac cm_ugbw when loop_db=0 failed} $output]
} -result {0 0 1}

# startup

test benches-5.1 {startup gives settle_us where the common mode enters the band} -body {
    set figures [printed [run_bench benches-5.1 startup startup $startup]]
    dict with startup {
        set settle [expr {$tzero * (1 - $band / $estart) * 1e6}]
    }
    concat [compare $figures settle_us $settle 0.01] \
        [compare $figures vgs_shift_mv 0 0.001] \
        [compare $figures startup_ok 1 0]
} -result {}

test benches-5.2 {startup gives settle_us where the common mode last enters the band} -body {
    set parameters [dict merge $startup {bump 0.05}]
    set figures [printed [run_bench benches-5.2 startup startup $parameters]]
    dict with parameters {
        set settle [expr {($tbump + $width * (1 - $band / $bump)) * 1e6}]
    }
    concat [compare $figures settle_us $settle 0.01] \
        [compare $figures startup_ok 1 0]
} -result {}

foreach {number error ok side} {3 0.019 1 above 4 0.021 0 above 5 -0.019 1 below 6 -0.021 0 below} {
    test benches-5.$number "startup_ok is $ok with the common mode ending [expr {abs($error) * 1000}] mV $side vcm" -body {
        set parameters [dict merge $startup [list eend $error]]
        set figures [printed [run_bench benches-5.$number startup startup $parameters]]
        compare $figures startup_ok $ok 0
    } -result {}
}

foreach {number shift ok side} {7 0.009 1 above 8 0.011 0 above 9 -0.009 1 below 10 -0.011 0 below} {
    test benches-5.$number "startup_ok is $ok with the input pair's VGS ending [expr {abs($shift) * 1000}] mV $side its operating point" -body {
        set parameters [dict merge $startup [list shift $shift]]
        set figures [printed [run_bench benches-5.$number startup startup $parameters]]
        concat [compare $figures vgs_shift_mv [expr {abs($shift) * 1000}] 0.001] \
            [compare $figures startup_ok $ok 0]
    } -result {}
}

# The common mode enters the band at 16 us, leaves it at 156.7 us and stays out. A
# settle_us of 16 would pass the settle row of a cell that has not settled.
test benches-5.11 {startup prints no settle_us within the run when the common mode ends out of the band} -body {
    set parameters [dict merge $startup {eend 0.03}]
    set figures [printed [run_bench benches-5.11 startup startup $parameters]]
    expr {[dict exists $figures settle_us] ? "settle_us [dict get $figures settle_us]" : "no settle_us"}
} -result {no settle_us}

# With the common mode inside the band from the start the settle measure finds no
# crossing. startup_ok does not depend on it.
test benches-5.12 {startup gives startup_ok for a common mode that never leaves the band} -body {
    set parameters [dict merge $startup {estart 0.01}]
    set figures [printed [run_bench benches-5.12 startup startup $parameters]]
    concat [compare $figures vgs_shift_mv 0 0.001] [compare $figures startup_ok 1 0]
} -result {}

# swing

# The gain at the held output is taken 0.05 dB wide. ngspice linearizes the limiting
# stage at its last Newton iterate, and with the default reltol of 1e-3 its slope there
# is off by about 0.1 %.
foreach {number cm0 vdiff} {1 0.002 0.2 2 0.002 -0.2 3 -0.002 0.2 4 -0.002 -0.2} {
    test benches-6.$number "swing gives its figures at vdiff = $vdiff with cm0 = $cm0" -body {
        set parameters [dict merge $amplifier [list cm0 $cm0 cm1 0.05 vdiff $vdiff]]
        set figures [printed [run_bench benches-6.$number swing amp $parameters]]
        dict with parameters {
            set held [held_output $a0 $vsat $vdiff]
            set offset [expr {abs($cm0 + $cm1 * $held) * 1000}]
            set small_signal [expr {$a0 * (1 - ($held / $vsat)**2)}]
            set gain [expr {20 * log10([two_pole_magnitude $small_signal $f1 $f2 10])}]
        }
        concat [compare $figures cm_error_swing_mv $offset 0.001] \
            [compare $figures swing_v $held [expr {1e-4 * abs($held)}]] \
            [compare $figures gain_swing_db $gain 0.05]
    } -result {}
}

foreach {number vdiff} {5 0.2 6 -0.2} {
    test benches-6.$number "swing gives the phase margin of two poles at vdiff = $vdiff" -body {
        set parameters [dict merge $amplifier [list cm1 0.05 vdiff $vdiff]]
        set figures [printed [run_bench benches-6.$number swing amp $parameters]]
        dict with parameters {
            set held [held_output $a0 $vsat $vdiff]
            set small_signal [expr {$a0 * (1 - ($held / $vsat)**2)}]
            lassign [two_pole_crossing $small_signal $f1 $f2] unity margin
        }
        compare $figures pm_swing_deg $margin [expr {0.01 * $margin}]
    } -result {}
}

test benches-6.7 {swing prints no pm_swing_deg for a gain that never reaches unity} -body {
    set output [run_bench benches-6.7 swing amp [dict merge $amplifier {a0 0.5 vdiff 0.2}]]
    set figures [printed $output]
    list [dict exists $figures gain_swing_db] [dict exists $figures pm_swing_deg] \
        [regexp -line {meas ac ugbw_swing when gain=0 failed} $output]
} -result {1 0 1}

# failures

suite_test benches-7.1 {a deck whose ngspice run errors is refused with the error} -body {
    run_bench benches-7.1 op garbled {a0 1e4}
} -returnCodes error -match glob -result {ngspice failed on tb_op with exit status 1: *syntax error*}

suite_test benches-7.2 {a missing netlisted bench is refused} -body {
    netlisted_bench op [makeDirectory benches-7.2] $::schematics
} -returnCodes error -match glob -result {no netlisted bench */benches-7.2/tb_op.spice}

suite_test benches-7.3 {a netlisted bench from another schematic folder is refused} -body {
    netlisted_bench op $::netlists [file join [makeDirectory benches-7.3] sch]
} -returnCodes error -match glob -result {netlisted bench */benches/build/tb_op.spice is not from */benches-7.3/sch/tb_op.sch}

# The stand-in's node stuck has no solution from tstuck on.
suite_test benches-7.4 {an operating point without a solution fails the run with ngspice's words} -body {
    run_bench benches-7.4 op startup [dict merge $startup {tstuck 0}]
} -returnCodes error -match glob -result {ngspice did not converge on tb_op: *op simulation(s) aborted*}

suite_test benches-7.5 {a transient that stops converging at 100 us fails the run with ngspice's words} -body {
    run_bench benches-7.5 startup startup [dict merge $startup {tstuck 100e-6}]
} -returnCodes error -match glob -result {ngspice did not converge on tb_startup: *TRAN:*Timestep too small; time = 0.0001,*tran simulation(s) aborted*}

suite_test benches-7.6 {the runner's deck states the iteration limits after its title} -body {
    set deck [standin_deck [slurp [netlisted_bench op $::netlists $::schematics]] [slurp [file join $::cases standin_amp.spice]] $amplifier]
    lindex [split $deck \n] 1
} -result $iteration_limits

# The stand-in ngspice runs the real one and exits 0 whatever happened.
suite_test benches-7.7 {the runner reads a fatal error and a failed operating point from ngspice's words when ngspice exits 0} -setup {
    set real [auto_execok ngspice]
    set folder [makeDirectory benches-7.7]
    spill [file join $folder ngspice] "#!/bin/sh\n$real \"\$@\"\nexit 0\n"
    file attributes [file join $folder ngspice] -permissions 0755
    set path $::env(PATH)
    set ::env(PATH) $folder:$path
} -body {
    set faults {}
    foreach {name standin parameters expected} [list \
            garbled garbled {a0 1e4} {ngspice failed on tb_op with exit status 0: *syntax error*} \
            stuck startup [dict merge $startup {tstuck 0}] {ngspice did not converge on tb_op: *op simulation(s) aborted*}] {
        if {![catch {run_bench benches-7.7-$name op $standin $parameters} message]} {
            lappend faults "$name was taken"
        } elseif {![string match $expected $message]} {
            lappend faults "$name: $message"
        }
    }
    set faults
} -cleanup {
    set ::env(PATH) $path
} -result {}

cleanupTests
