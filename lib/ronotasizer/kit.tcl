namespace eval ::ronotasizer::kit {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

proc ::ronotasizer::kit::names {} {
    variable root
    set names {}
    foreach path [lsort [glob -nocomplain -directory [file join $root kits] *.tcl]] {
        lappend names [file rootname [file tail $path]]
    }
    return $names
}

proc ::ronotasizer::kit::load {name} {
    variable root
    set path [file join $root kits $name.tcl]
    if {$name ni [names]} {
        error "unknown kit '$name': the kits are [join [names] {, }]" {} [list RONOTASIZER KIT $name]
    }
    if {[catch {uplevel #0 [list source $path]} kit]} {
        error "kit description $path cannot be read: $kit"
    }
    if {[catch {dict size $kit}]} {
        error "kit description $path is not a dictionary"
    }
    foreach key {name signoff_kit tables vdd finger_width devices} {
        if {![dict exists $kit $key]} {
            error "kit description $path has no '$key'"
        }
    }
    return $kit
}

# A key of a kit description that a step needs, given as a path of dictionary keys; a
# description without it stops that step with the key's name.
proc ::ronotasizer::kit::key {kit step args} {
    if {![dict exists $kit {*}$args]} {
        error "kit description [dict get $kit name] has no '[join $args { }]', which the $step needs"
    }
    return [dict get $kit {*}$args]
}

# resolve the kit of a limits file through its signoff name
proc ::ronotasizer::kit::by_signoff_name {signoff_name} {
    foreach name [names] {
        set kit [load $name]
        if {[dict get $kit signoff_kit] eq $signoff_name} {
            return $kit
        }
    }
    set served {}
    foreach name [names] {
        lappend served [dict get [load $name] signoff_kit]
    }
    error "no kit description serves the signoff kit '$signoff_name': the descriptions serve [join $served {, }]"
}

# a path within the project as it is named from the project's root
proc ::ronotasizer::kit::relative {path} {
    variable root
    set path [file normalize $path]
    expr {[string match $root/* $path] ? [string range $path [string length $root/] end] : $path}
}

# expand $PDK_ROOT in a path of the kit description
proc ::ronotasizer::kit::path {text} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $text]
}

# The kit's ngspice settings go into a .spiceinit in each run folder, because the netlist
# means something else without them (SKY130 reads W and nf of a fingered device otherwise).
proc ::ronotasizer::kit::spiceinit {kit folder} {
    set lines {}
    foreach line [dict get $kit models init] {
        lappend lines [path $line]
    }
    lappend lines {set num_threads=1}
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join $lines \n]
    close $channel
}

# a netlisted bench's text with its control block replaced by the given lines
proc ::ronotasizer::kit::with_control {deck text lines} {
    set replacement [string map {\\ \\\\ & \\&} [join [list .control {*}$lines .endc] \n]]
    if {![regsub {(?w)^\.control$.*^\.endc$} $text $replacement text]} {
        error "the bench $deck has no control block"
    }
    return $text
}

# one ngspice run in a fresh run folder with the kit's settings, and what it printed
proc ::ronotasizer::kit::simulate {kit folder name text} {
    file delete -force $folder
    spiceinit $kit $folder
    set channel [open [file join $folder $name] w]
    puts $channel $text
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed on $name in $folder: $output"
    }
    return $output
}
