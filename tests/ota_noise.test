source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [makeDirectory ota_noise]
set kit [::ronotasizer::kit::load sky130]

proc run_tool {args} {
    global root
    set status [catch {exec tclsh [file join $root bin ronotasizer] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# input-referred noise at 1 kHz of the netlisted noise bench, which is at tt
proc simulated_noise {} {
    global root kit work
    set deck [file join $root build sky130 tb_noise.spice]
    dict get [::ronotasizer::predict::run_bench $kit $deck [file join $work bench] vn_1k_nv] vn_1k_nv
}

set prediction [::ronotasizer::noise::design_prediction sky130 [file join $work predicted]]

# table prediction against the schematic
test ota_noise-1.1 {the predicted voltage noise of the sky130 schematic at 1 kHz and tt is within 20 % of ngspice's} -body {
    set ota [::ronotasizer::noise::ota_at $prediction 1e3]
    set predicted [expr {sqrt([dict get $ota voltage]) * 1e9}]
    set simulated [simulated_noise]
    set error [expr {abs($predicted - $simulated) / $simulated}]
    expr {$error < 0.2 ? "within" : "$predicted against $simulated nV/rtHz"}
} -result within

test ota_noise-1.2 {the input pair carries most of the predicted noise and the other devices' referral factors are below 1} -body {
    set devices [dict get $prediction devices]
    set input [expr {[dict get $devices M1 flicker_1k] + [dict get $devices M1 white]}]
    set others 0.0
    set largest 0.0
    foreach name {M3A M3B M9} {
        set others [expr {$others + [dict get $devices $name flicker_1k] + [dict get $devices $name white]}]
        set largest [expr {max($largest, [dict get $devices $name factor])}]
    }
    list [expr {$input > $others}] [expr {$largest < 1}] [dict get $devices M1 factor]
} -result {1 1 1.0}

test ota_noise-1.3 {the SKY130 models have no gate current, so the OTA current noise is zero} -body {
    dict get $prediction current
} -result 0.0

test ota_noise-1.4 {the predicted voltage noise of the SG13G2 schematic at 1 kHz and tt is within 20 % of ngspice's} -body {
    set sg13g2 [::ronotasizer::kit::load sg13g2]
    set other [::ronotasizer::noise::design_prediction sg13g2 [file join $work predicted_sg13g2]]
    set predicted [expr {sqrt([dict get [::ronotasizer::noise::ota_at $other 1e3] voltage]) * 1e9}]
    set deck [file join $root build sg13g2 tb_noise.spice]
    set simulated [dict get [::ronotasizer::predict::run_bench $sg13g2 $deck [file join $work bench_sg13g2] vn_1k_nv] vn_1k_nv]
    set error [expr {abs($predicted - $simulated) / $simulated}]
    expr {$error < 0.2 ? "within" : "$predicted against $simulated nV/rtHz"}
} -result within

# command inputs
test ota_noise-2.1 {a kit without an fdota design is refused} -body {
    set tree [file join $work tree]
    file delete -force $tree
    file mkdir $tree
    foreach folder {bin lib kits} {
        file copy [file join $root $folder] $tree
    }
    set status [catch {exec tclsh [file join $tree bin ronotasizer] noise sg13g2 -rf 1e9 2>@1} output]
    list $status $output
} -match glob -result {1 {ronotasizer: there is no fdota design for kit 'sg13g2': *designs/fdota_sg13g2/sizing.tcl is missing*}}

test ota_noise-2.2 {an unknown kit is refused} -body {
    run_tool noise nokit -rf 1e9
} -match glob -result {1 {ronotasizer: unknown kit 'nokit'*}}

test ota_noise-2.3 {a negative feedback resistance is refused before any simulation} -body {
    run_tool noise sky130 -rf -72.4e9
} -result {1 {ronotasizer: the feedback resistance '-72.4e9' is not a positive number of ohms}}

test ota_noise-2.4 {an empty spectrum is refused} -body {
    run_tool noise sky130 -rf 1e9 -f {}
} -result {1 {ronotasizer: the spectrum has no frequencies}}

test ota_noise-2.5 {a garbled frequency is refused} -body {
    run_tool noise sky130 -rf 1e9 -f {1 1k}
} -result {1 {ronotasizer: the frequency '1k' is not a positive number of hertz}}

test ota_noise-2.6 {the command prints the split and writes the spectrum table and plot} -body {
    lassign [run_tool noise sky130 -rf 72.4e9 -cf 453e-15 -cin 1e-11 -temp 25 -f {1 1000} -out [file join $work out]] status output
    set table [slurp [file join $work out noise_sky130.tsv]]
    list $status [regexp -line {^\s+1000\s} $output] [string match "# written by ronotasizer noise:*" $table] \
        [llength [split [string trim $table] \n]] [file exists [file join $work out noise_sky130.svg]]
} -result {0 1 1 73 1}

# an op bench whose control block is missing
test ota_noise-3.1 {an op bench without a control block is refused} -body {
    set deck [file join $work no_control.spice]
    set channel [open $deck w]
    puts $channel "* no control\n.end"
    close $channel
    ::ronotasizer::noise::operating_point $kit $deck [file join $work no_control]
} -returnCodes error -match glob -result {the bench * has no control block}

cleanupTests
