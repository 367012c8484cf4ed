source [file join [file dirname [file normalize [info script]]] common.tcl]

set kit [::ronotasizer::kit::load sky130]
set committed [::ronotasizer::sizing::default_path sky130]
set cases [file join $root tests cases]
set work [makeDirectory sizing]

# the committed sizing with one device entry replaced
proc variant {name entry} {
    global committed work
    set text [slurp $committed]
    set device [lindex $entry 0]
    regsub -line "^(\\s+$device\\s+)\\{.*\\}\\s*$" $text "\\1[list [lindex $entry 1]]" text
    set path [file join $work $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc run_tool {args} {
    global root
    set status [catch {exec tclsh [file join $root bin ronotasizer] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# kit names
test sizing-1.1 {an unknown kit stops the tool with the names of the kits that exist} -body {
    run_tool area nokit
} -result {1 {ronotasizer: unknown kit 'nokit': the kits are sg13g2, sky130}}

test sizing-1.2 {an unknown kit stops the schematic command too} -body {
    run_tool schematic nokit
} -match glob -result {1 {ronotasizer: unknown kit 'nokit': the kits are *sky130*}}

test sizing-1.3 {a signoff kit name that no description serves is refused} -body {
    ::ronotasizer::kit::by_signoff_name nokit
} -returnCodes error -match glob -result {no kit description serves the signoff kit 'nokit'*}

test sizing-1.4 {the signoff names of the locked tables resolve to their descriptions} -body {
    list [dict get [::ronotasizer::kit::by_signoff_name sky130] name] \
        [dict get [::ronotasizer::kit::by_signoff_name ihp-sg13g2] name]
} -result {sky130 sg13g2}

# loading
test sizing-2.1 {the committed sizing loads and checks} -body {
    dict get [::ronotasizer::sizing::load $committed $kit] cell
} -result fdota

test sizing-2.2 {a missing sizing dictionary fails} -body {
    ::ronotasizer::sizing::load [file join $work absent.tcl] $kit
} -returnCodes error -match glob -result {sizing dictionary */absent.tcl is missing}

test sizing-2.3 {a garbled sizing dictionary fails} -body {
    ::ronotasizer::sizing::load [file join $cases sizing_garbled.tcl] $kit
} -returnCodes error -match glob -result {sizing dictionary *sizing_garbled.tcl cannot be read: missing close-brace}

test sizing-2.4 {a sizing dictionary that runs a command is refused} -body {
    set path [file join $work command.tcl]
    set channel [open $path w]
    puts $channel {exec rm -rf /nonexistent}
    close $channel
    ::ronotasizer::sizing::load $path $kit
} -returnCodes error -match glob -result {sizing dictionary * cannot be read: invalid command name "exec"}

test sizing-2.5 {a device without an entry fails} -body {
    set text [slurp $committed]
    regsub -line {^\s+MB11\s.*$} $text {} text
    set path [file join $work no_mb11.tcl]
    set channel [open $path w]
    puts $channel $text
    close $channel
    ::ronotasizer::sizing::load $path $kit
} -returnCodes error -match glob -result {* has no entry for device MB11}

test sizing-2.6 {a length just past the kit's longest fails and the longest passes} -body {
    set past [catch {::ronotasizer::sizing::load [variant past {MB5 {l 20.001 nf 1}}] $kit} message]
    set at [catch {::ronotasizer::sizing::load [variant at {MB5 {l 20 nf 1}}] $kit}]
    list $past $message $at
} -match glob -result {1 {*device MB5 has l = '20.001', outside the kit's 0.5 to 20 um} 0}

test sizing-2.7 {a length just under the kit's shortest fails} -body {
    ::ronotasizer::sizing::load [variant short {M5 {l 0.499 nf 2}}] $kit
} -returnCodes error -match glob -result {*device M5 has l = '0.499', outside the kit's 0.5 to 20 um}

test sizing-2.8 {a finger count that is zero or not whole fails} -body {
    set zero [catch {::ronotasizer::sizing::load [variant zero {M0 {l 8 nf 0}}] $kit} first]
    set half [catch {::ronotasizer::sizing::load [variant half {M0 {l 8 nf 1.5}}] $kit} second]
    list $zero $first $half $second
} -match glob -result {1 {*device M0 has nf = '0'*} 1 {*device M0 has nf = '1.5'*}}

test sizing-2.9 {a resistor needs a positive length} -body {
    ::ronotasizer::sizing::load [variant resistor {R1 {l -3}}] $kit
} -returnCodes error -match glob -result {*resistor R1 has l = '-3'*}

test sizing-2.10 {a sizing of another kit is refused} -body {
    set text [string map {"kit sky130" "kit nokit"} [slurp $committed]]
    set path [file join $work other_kit.tcl]
    set channel [open $path w]
    puts $channel $text
    close $channel
    ::ronotasizer::sizing::load $path $kit
} -returnCodes error -match glob -result {*is for kit 'nokit', not 'sky130'}

test sizing-2.11 {a device that fdota does not have is refused} -body {
    regsub -line {^(\s+devices \{)$} [slurp $committed] "\\1\n        MX9 {l 4 nf 1}" text
    set path [file join $work extra.tcl]
    set channel [open $path w]
    puts $channel $text
    close $channel
    ::ronotasizer::sizing::load $path $kit
} -returnCodes error -match glob -result {*names device MX9, which fdota does not have}

# MiM output capacitors
test sizing-2.12 {a MiM output capacitor at the kit's largest side loads, and one just past it fails} -body {
    set at [catch {::ronotasizer::sizing::load [variant mim_at {MC1 {type mim w 30 l 30}}] $kit}]
    set past [catch {::ronotasizer::sizing::load [variant mim_past {MC1 {type mim w 30.001 l 30}}] $kit} message]
    list $at $past $message
} -match glob -result {0 1 {*device MC1 has w = '30.001', outside the kit's 2 to 30 um}}

test sizing-2.13 {a MiM entry just under the kit's smallest side or without a length fails} -body {
    set small [catch {::ronotasizer::sizing::load [variant mim_small {MC2 {type mim w 4 l 1.999}}] $kit} first]
    set short [catch {::ronotasizer::sizing::load [variant mim_short {MC2 {type mim w 4}}] $kit} second]
    list $small $first $short $second
} -match glob -result {1 {*device MC2 has l = '1.999'*} 1 {*device MC2 has no 'l'}}

test sizing-2.14 {only the output capacitors may be MiM capacitors, and only of type mim} -body {
    set tail [catch {::ronotasizer::sizing::load [variant mim_tail {M0 {type mim w 10 l 10}}] $kit} first]
    set other [catch {::ronotasizer::sizing::load [variant mim_other {MC1 {type vpp w 10 l 10}}] $kit} second]
    list $tail $first $other $second
} -match glob -result {1 {*device M0 has a type, which only the output capacitors may have} 1 {*device MC1 has type 'vpp', not mim}}

test sizing-2.15 {a MiM capacitor on a kit description without one is refused} -body {
    set bare $kit
    dict set bare devices [dict remove [dict get $kit devices] mim]
    ::ronotasizer::sizing::load [variant mim_nokit {MC1 {type mim w 10 l 10}}] $bare
} -returnCodes error -match glob -result {*device MC1 is a MiM capacitor, which kit sky130 does not describe}

# gate area
test sizing-3.1 {the gate area is the sum of W*L over the transistors, resistors and MiM capacitors excluded} -body {
    set sizing [::ronotasizer::sizing::load $committed $kit]
    set sum 0.0
    foreach {name entry} [dict get $sizing devices] {
        if {[string match R* $name] || [dict exists $entry type]} {
            continue
        }
        set sum [expr {$sum + [dict get $entry l] * [dict get $entry nf] * 4.0}]
    }
    expr {abs([::ronotasizer::sizing::gate_area $sizing $kit] - $sum) < 1e-6}
} -result 1

test sizing-3.2 {MiM output capacitors add no gate area} -body {
    set sizing [::ronotasizer::sizing::load [file join $cases layout_mim.tcl] $kit]
    set sum 0.0
    foreach {name entry} [dict get $sizing devices] {
        if {[string match R* $name] || [string match MC* $name]} {
            continue
        }
        set sum [expr {$sum + [dict get $entry l] * [dict get $entry nf] * 4.0}]
    }
    expr {abs([::ronotasizer::sizing::gate_area $sizing $kit] - $sum) < 1e-6}
} -result 1

cleanupTests
