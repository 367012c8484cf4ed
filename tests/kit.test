source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [makeDirectory kit]
set required {name signoff_kit tables vdd finger_width devices}

proc run_tool {environment args} {
    global root
    set status [catch {exec env {*}$environment tclsh [file join $root bin ronotasizer] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# A made-up description is loaded from a copy of kits/ under the test's folder, with the
# loader's root moved there for the test alone.
proc load_description {text} {
    set tree [file join $::work tree]
    file delete -force $tree
    file mkdir [file join $tree kits]
    set channel [open [file join $tree kits nokit.tcl] w]
    puts $channel $text
    close $channel
    set saved $::ronotasizer::kit::root
    set ::ronotasizer::kit::root $tree
    try {
        return [::ronotasizer::kit::load nokit]
    } finally {
        set ::ronotasizer::kit::root $saved
    }
}

set sky130 [slurp [file join $root kits sky130.tcl]]
set described [uplevel #0 [list source [file join $root kits sky130.tcl]]]

# descriptions
test kit-1.1 {both kit descriptions load with every required key} -body {
    lmap name [::ronotasizer::kit::names] {
        set kit [::ronotasizer::kit::load $name]
        llength [lmap key $required {expr {[dict exists $kit $key] ? $key : [continue]}}]
    }
} -result {6 6}

test kit-1.2 {a description with every required key loads} -body {
    dict get [load_description "dict create [string map {\n { }} $described]"] vdd
} -result 1.8

foreach key $required {
    test kit-1.3.$key "a description without '$key' is refused by name" -body {
        set bare $described
        dict unset bare $key
        load_description [list dict create {*}$bare]
    } -returnCodes error -match glob -result "kit description */nokit.tcl has no '$key'"
}

test kit-1.4 {a description that is not a dictionary is refused} -body {
    load_description {list name nokit vdd}
} -returnCodes error -match glob -result {kit description */nokit.tcl is not a dictionary*}

test kit-1.5 {a description that does not evaluate is refused with its error} -body {
    load_description "dict create name nokit vdd \{1.8"
} -returnCodes error -match glob -result {kit description */nokit.tcl cannot be read: *}

test kit-1.6 {a key that a step needs is named with the step} -body {
    ::ronotasizer::kit::key [::ronotasizer::kit::load sky130] layout magic absent
} -returnCodes error -result {kit description sky130 has no 'magic absent', which the layout needs}

# PDK_ROOT
test kit-2.1 {a kit path without PDK_ROOT in the environment fails} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    ::ronotasizer::kit::path {$PDK_ROOT/sky130A}
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set}

test kit-2.2 {an empty PDK_ROOT fails too} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) ""
} -body {
    ::ronotasizer::kit::path {$PDK_ROOT/sky130A}
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set}

test kit-2.3 {the path is expanded where PDK_ROOT is set} -body {
    ::ronotasizer::kit::path {$PDK_ROOT/sky130A}
} -result $::env(PDK_ROOT)/sky130A

test kit-2.4 {the schematic command without PDK_ROOT ends with its reason and writes no netlist} -body {
    set folder [file join $work no_pdk]
    file delete -force $folder
    lassign [run_tool {-u PDK_ROOT} schematic sky130 -out $folder] status output
    list $status $output [glob -nocomplain -directory $folder *.spice]
} -result {1 {ronotasizer: PDK_ROOT is not set} {}}

cleanupTests
