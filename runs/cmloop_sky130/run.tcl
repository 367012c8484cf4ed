#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require ronotasizer
set kit [::ronotasizer::kit::load sky130]
set deck [file join $root build sky130 tb_cmloop.spice]
if {![file readable $deck]} {
    error "$deck is missing: run make schematic first"
}
set channel [open $deck r]
set text [read $channel]
close $channel

proc run_ngspice {folder name text} {
    ::ronotasizer::kit::spiceinit $::kit $folder
    set channel [open [file join $folder $name] w]
    puts -nonewline $channel $text
    close $channel
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $name 2>@1} output]
    cd $here
    if {$failed && ![regexp -line {^cm_pm} $output]} {
        error "ngspice failed on $name: $output"
    }
    return $output
}

proc figure {output name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value]} {
        error "the run printed no $name"
    }
    return $value
}

set work [file join $root build runs cmloop_sky130]
file delete -force $work

# closed loop, as the bench measures it
set closed [run_ngspice [file join $work closed] tb_cmloop.spice $text]

# broken loop: the gates move to node cmx, fed from cmc through the injection sources
set broken $text
if {![regsub -line {^(XM3B f1) cmc } $broken {\1 cmx } broken] || ![regsub -line {^(XM4B f2) cmc } $broken {\1 cmx } broken]} {
    error "the netlist has no XM3B or XM4B on cmc"
}
if {![regsub -line {^(vcm vcm 0 dc \S+) ac 1$} $broken {\1} broken]} {
    error "the netlist has no vcm source with ac 1"
}
regsub {(\n\.subckt fdota [^\n]*\n.*?)(\n\.ends)} $broken "\\1\nvi cmc cmx dc 0 ac {vinj}\nii 0 cmx dc 0 ac {iinj}\\2" broken
regsub -line {^(\.param vdd=\S+ cload=\S+)$} $broken {\1 vinj=1 iinj=0} broken
set control {.control
alterparam vinj=1
alterparam iinj=0
reset
ac dec 50 1 1g
let tv = -v(x1.cmc)/v(x1.cmx)
alterparam vinj=0
alterparam iinj=1
reset
ac dec 50 1 1g
let ti = -i(v.x1.vi)/(1 + i(v.x1.vi))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/PI*cph(loop)
meas ac cm_ugbw when loop_db=0
meas ac cm_phase find loop_phase when loop_db=0
let cm_ugbw_mhz = cm_ugbw/1e6
let cm_pm_deg = 180 + cm_phase
print cm_ugbw_mhz cm_pm_deg
.endc}
regsub {\.control.*?\.endc} $broken $control broken
set opened [run_ngspice [file join $work broken] tb_cmloop_broken.spice $broken]

puts "# written by runs/cmloop_sky130/run.tcl from build/sky130/tb_cmloop.spice at tt"
puts [format "%-28s %10s %10s" method cm_ugbw_mhz cm_pm_deg]
foreach {method output} [list "closed loop (bench)" $closed "broken at the CMFB output" $opened] {
    puts [format "%-28s %10.4g %10.4g" $method [figure $output cm_ugbw_mhz] [figure $output cm_pm_deg]]
}
