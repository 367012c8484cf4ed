#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require ronotasizer
lassign $argv corner temperature vdd
if {$vdd eq ""} {
    puts stderr "usage: margins.tcl PROCESS TEMPERATURE VDD   (e.g. ss -40 1.62)"
    exit 2
}
set deck [file join $root build sky130 tb_op.spice]
if {![file readable $deck]} {
    error "$deck is missing: run make schematic first"
}
set channel [open $deck r]
set text [read $channel]
close $channel

# corner, temperature and supply replace the deck's standalone values
if {![regsub -line {^\s*(\.lib \S+) tt$} $text "\\1 $corner\n.temp $temperature" text]} {
    error "the deck has no .lib line for tt"
}
regsub -line {^(\.param vdd=)\S+} $text "\\1$vdd" text
regsub {\.control.*?\.endc} $text ".control\nop\nshow m : id vds vdsat\n.endc" text

set folder [file join $root build runs margins_${corner}_${temperature}_$vdd]
file delete -force $folder
::ronotasizer::kit::spiceinit [::ronotasizer::kit::load sky130] $folder
set channel [open [file join $folder op.spice] w]
puts -nonewline $channel $text
close $channel
cd $folder
if {[catch {exec ngspice -b op.spice 2>@1} output] && ![regexp {\n\s*device} $output]} {
    error "ngspice failed: $output"
}

set names {}
set rows {}
foreach line [split $output \n] {
    set words [regexp -all -inline {\S+} $line]
    switch -- [lindex $words 0] {
        device {
            set names [lmap word [lrange $words 1 end] {lindex [split $word .] 2}]
        }
        id - vds - vdsat {
            foreach name $names value [lrange $words 1 end] {
                dict set rows [string toupper [string range $name 1 end]] [lindex $words 0] $value
            }
        }
    }
}
if {[dict size $rows] == 0} {
    error "the run printed no device table"
}
puts "# written by runs/sizing_sky130/margins.tcl at $corner, $temperature C, $vdd V"
puts [format "%-6s %8s %8s %8s %8s" device id_ua vds vdsat margin]
foreach name [lsort -dictionary [dict keys $rows]] {
    set id [dict get $rows $name id]
    set vds [dict get $rows $name vds]
    set vdsat [dict get $rows $name vdsat]
    if {abs($id) < 1e-9} {
        continue
    }
    puts [format "%-6s %8.3f %8.3f %8.3f %8.3f" $name [expr {abs($id) * 1e6}] [expr {abs($vds)}] [expr {abs($vdsat)}] [expr {abs($vds) - abs($vdsat)}]]
}
