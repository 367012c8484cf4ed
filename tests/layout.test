source [file join [file dirname [file normalize [info script]]] common.tcl]

set kit [::ronotasizer::kit::load sky130]
set sizing [::ronotasizer::sizing::load [::ronotasizer::sizing::default_path sky130] $kit]
set rules [::ronotasizer::layout::rules $kit]
set work [makeDirectory layout_runs]

proc device_fingers {plan} {
    set fingers {}
    foreach row [dict get $plan rows] {
        foreach unit [dict get $row units] {
            dict incr fingers [dict get $unit device] [dict get $unit nf]
        }
    }
    return $fingers
}

proc image_nets {} {
    set nets {}
    foreach pair [::ronotasizer::layout::mirrored_nets] {
        lassign $pair a b
        dict set nets $a $b
        dict set nets $b $a
    }
    return $nets
}

# the terminals of a unit mirrored about the block centre onto the image nets
proc mirrored_terminals {rules unit centre nets} {
    return [lsort [lmap terminal [::ronotasizer::layout::unit_terminals $rules $unit] {
        lassign $terminal kind x net
        list $kind [expr {2 * $centre - $x}] [expr {[dict exists $nets $net] ? [dict get $nets $net] : $net}]
    }]]
}

proc terminals {rules unit} {
    return [lsort [lmap terminal [::ronotasizer::layout::unit_terminals $rules $unit] {lrange $terminal 0 2}]]
}

# the rows with a terminal on a net
proc net_rows {plan net} {
    lmap row [dict get $plan rows] {
        set nets [concat {*}[lmap unit [dict get $row units] {list [dict get $unit d] [dict get $unit g] [dict get $unit s]}]]
        expr {$net in $nets ? [dict get $row name] : [continue]}
    }
}

# faults of the mirror image about the block centre outside the input pair.
# Each unit of a mirrored pair needs its mate at the mirror position, within
# the grid, with the terminals mirrored onto the mirror nets. Each mirrored
# net pair needs spines at mirror positions over the same length, or no spine
# on either net with each net in one row. A plan with no unit or no pair of
# spines to compare is a fault too.
proc mirror_faults {plan rules} {
    set centre [expr {[dict get $plan width] / 2}]
    set grid [dict get $rules grid]
    set devices {dummy dummy}
    foreach pair [::ronotasizer::layout::mirrored_devices] {
        lassign $pair a b
        dict set devices $a $b
        dict set devices $b $a
    }
    set nets [image_nets]
    set faults {}
    set units_compared 0
    foreach row [dict get $plan rows] {
        if {[dict get $row section] eq "pair"} {
            continue
        }
        set units [dict get $row units]
        foreach unit $units {
            set device [dict get $unit device]
            if {![dict exists $devices $device]} {
                continue
            }
            incr units_compared
            set image [expr {2 * $centre - [dict get $unit x] - [::ronotasizer::layout::unit_length $rules $unit]}]
            set mates [lmap other $units {
                expr {[dict get $other device] eq [dict get $devices $device] && [dict get $other nf] == [dict get $unit nf]
                    && abs([dict get $other x] - $image) <= $grid ? $other : [continue]}
            }]
            if {[llength $mates] != 1} {
                lappend faults "[dict get $row name]: $device at [dict get $unit x] has [llength $mates] mates"
                continue
            }
            if {[terminals $rules [lindex $mates 0]] ne [mirrored_terminals $rules $unit $centre $nets]} {
                lappend faults "[dict get $row name]: $device at [dict get $unit x] has terminals that its mate does not mirror"
            }
        }
    }
    set spines [dict get $plan spines]
    set spines_compared 0
    foreach pair [::ronotasizer::layout::mirrored_nets] {
        lassign $pair a b
        set found [lmap net $pair {expr {[dict exists $spines $net] ? $net : [continue]}}]
        if {[llength $found] == 1} {
            lappend faults "$found has a spine and its mirror net [lsearch -inline -not -exact $pair $found] none"
        } elseif {[llength $found] == 0} {
            foreach net $pair {
                set rows [net_rows $plan $net]
                if {[llength $rows] != 1} {
                    lappend faults "$net has no spine and lies in the rows {$rows}"
                }
            }
        } else {
            incr spines_compared
            if {abs([dict get $spines $a x] + [dict get $spines $b x] - 2 * $centre) > $grid
                    || [dict get $spines $a y0] != [dict get $spines $b y0] || [dict get $spines $a y1] != [dict get $spines $b y1]} {
                lappend faults "spines of $a and $b"
            }
        }
    }
    if {$units_compared == 0} {
        lappend faults "no mirrored unit outside the pair"
    }
    if {$spines_compared == 0} {
        lappend faults "no mirrored pair of spines"
    }
    return $faults
}

# faults of the point symmetry of the input pair: the mirror image of each
# unit of one pair row about the block centre is a unit of the other row
# with M1 and M2 exchanged and its terminals on the image nets, and each net
# of one row has the track index and the mirror extent of its image net's
# track in the other row
proc pair_faults {plan rules} {
    set centre [expr {[dict get $plan width] / 2}]
    set grid [dict get $rules grid]
    set nets [image_nets]
    set devices {dummy dummy}
    foreach pair [::ronotasizer::layout::mirrored_devices] {
        lassign $pair a b
        dict set devices $a $b
        dict set devices $b $a
    }
    set rows [lmap row [dict get $plan rows] {expr {[dict get $row section] eq "pair" ? $row : [continue]}}]
    if {[llength $rows] != 2} {
        return [list "[llength $rows] pair rows"]
    }
    set faults {}
    foreach row $rows other [lreverse $rows] {
        foreach unit [dict get $row units] {
            set device [dict get $unit device]
            set image [expr {2 * $centre - [dict get $unit x] - [::ronotasizer::layout::unit_length $rules $unit]}]
            set mates [lmap candidate [dict get $other units] {
                expr {[dict get $candidate device] eq [dict get $devices $device] && [dict get $candidate nf] == [dict get $unit nf]
                    && abs([dict get $candidate x] - $image) <= $grid ? $candidate : [continue]}
            }]
            if {[llength $mates] != 1} {
                lappend faults "[dict get $row name]: $device at [dict get $unit x] has [llength $mates] images"
            } elseif {[terminals $rules [lindex $mates 0]] ne [mirrored_terminals $rules $unit $centre $nets]} {
                lappend faults "[dict get $row name]: $device at [dict get $unit x] has terminals that its image does not mirror"
            }
        }
        dict for {net track} [dict get $row tracks] {
            set image [expr {[dict exists $nets $net] ? [dict get $nets $net] : $net}]
            if {![dict exists $other tracks $image]} {
                lappend faults "[dict get $row name]: $net has no image track"
                continue
            }
            set mate [dict get $other tracks $image]
            if {[dict get $track index] != [dict get $mate index]
                    || abs([dict get $track x0] + [dict get $mate x1] - 2 * $centre) > $grid
                    || abs([dict get $track x1] + [dict get $mate x0] - 2 * $centre) > $grid} {
                lappend faults "[dict get $row name]: track of $net"
            }
        }
    }
    return $faults
}

proc pair_sequences {plan} {
    lmap row [dict get $plan rows] {
        expr {[dict get $row section] eq "pair" ? [lmap unit [dict get $row units] {dict get $unit device}] : [continue]}
    }
}

proc with_path {path script} {
    set saved $::env(PATH)
    set ::env(PATH) $path
    array unset ::auto_execs
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $saved
        array unset ::auto_execs
    }
}

# a stand-in for Magic that prints a fixed log and ends with the given status
proc fake_magic {name lines {status 0}} {
    set folder [makeDirectory $name $::work]
    set path [file join $folder magic]
    set channel [open $path w]
    puts $channel "#!/bin/sh"
    foreach line $lines {
        puts $channel "echo '$line'"
    }
    puts $channel "exit $status"
    close $channel
    file attributes $path -permissions 0755
    return $folder
}

proc capacitor_of {plan name} {
    foreach capacitor [dict get $plan capacitors] {
        if {[dict get $capacitor device] eq $name} {
            return $capacitor
        }
    }
    error "the plan has no capacitor $name"
}

proc mirror_box {box centre} {
    lassign $box x0 y0 x1 y1
    return [list [expr {2 * $centre - $x1}] $y0 [expr {2 * $centre - $x0}] $y1]
}

# input pair

test layout-1.1 {the pair is ABBA over BAAB in units of nf/4 with a dummy at each end} -body {
    ::ronotasizer::layout::pair_rows M1 M2 16
} -result {{{dummy 1} {M1 4} {M2 4} {M2 4} {M1 4} {dummy 1}} {{dummy 1} {M2 4} {M1 4} {M1 4} {M2 4} {dummy 1}}}

test layout-1.2 {a pair finger count that is no multiple of 4 is refused} -body {
    ::ronotasizer::layout::pair_rows M1 M2 18
} -returnCodes error -match glob -result {input pair M1/M2 has nf = 18, which is not a multiple of 4*}

test layout-1.3 {the placement refuses a sizing whose pair cannot form the array} -body {
    set odd $sizing
    dict set odd devices M1 nf 10
    dict set odd devices M2 nf 10
    ::ronotasizer::layout::plan $odd $kit
} -returnCodes error -match glob -result {*nf = 10, which is not a multiple of 4*}

test layout-1.4 {every pair row holds both devices equally and its dummies sit on the body net} -body {
    lassign [::ronotasizer::layout::pair_devices $sizing] a b
    set body [dict get $a b]
    set faults {}
    set plan [::ronotasizer::layout::plan $sizing $kit]
    foreach row [dict get $plan rows] {
        if {[dict get $row section] ne "pair"} {
            continue
        }
        set units [dict get $row units]
        set count {}
        foreach unit $units {
            dict incr count [dict get $unit device] [dict get $unit nf]
        }
        if {[dict get $count [dict get $a name]] != [dict get $a nf] / 2 || [dict get $count [dict get $b name]] != [dict get $b nf] / 2} {
            lappend faults "unequal row $count"
        }
        foreach unit [lsearch -all -inline -index 1 $units dummy] {
            if {[list [dict get $unit d] [dict get $unit g] [dict get $unit s]] ne [list $body $body $body]} {
                lappend faults "dummy on [dict get $unit d] [dict get $unit g] [dict get $unit s]"
            }
        }
        if {[dict get $count dummy] != 2} {
            lappend faults "[dict get $count dummy] dummies"
        }
    }
    set faults
} -result {}

test layout-1.5 {the pair rows are ABBA over BAAB, and each row and its tracks are the mirror image of the other with M1 and M2 exchanged} -body {
    set plan [::ronotasizer::layout::plan $sizing $kit]
    list [pair_sequences $plan] [pair_faults $plan $rules]
} -result {{{dummy M1 M2 M2 M1 dummy} {dummy M2 M1 M1 M2 dummy}} {}}

test layout-1.6 {the pair of another sizing has the same point symmetry} -body {
    set other [::ronotasizer::sizing::load [file join $root tests cases layout_sized.tcl] $kit]
    set plan [::ronotasizer::layout::plan $other $kit]
    list [pair_sequences $plan] [pair_faults $plan $rules]
} -result {{{dummy M1 M2 M2 M1 dummy} {dummy M2 M1 M1 M2 dummy}} {}}

# interdigitated mirrors

test layout-2.1 {two equal devices interleave into a common-centroid sequence} -body {
    ::ronotasizer::layout::interdigitate {A 4 B 4}
} -result {A B A B B A B A}

test layout-2.2 {odd finger counts meet in the centre and every finger is placed once} -body {
    set sequence [::ronotasizer::layout::interdigitate {M9 3 M10 3 MB5 1}]
    list $sequence [llength [lsearch -all $sequence M9]] [llength [lsearch -all $sequence M10]] [lsearch $sequence MB5]
} -result {{M9 M10 M9 MB5 M10 M10 M9} 3 3 3}

test layout-2.3 {each transistor outside the pair is in one cluster, with all of its type, gate net and length} -body {
    set faults {}
    set cluster_of {}
    foreach cluster [::ronotasizer::layout::clusters $sizing] {
        foreach name [dict get $cluster devices] {
            set device [::ronotasizer::layout::device_entry $sizing $name]
            if {[list [dict get $device type] [dict get $device l]] ne [list [dict get $cluster type] [dict get $cluster l]]} {
                lappend faults "$name differs from its cluster"
            }
            if {[dict exists $cluster_of $name]} {
                lappend faults "$name in two clusters"
            }
            dict set cluster_of $name [dict get $cluster devices]
        }
    }
    foreach a [::ronotasizer::fdota::device_names] {
        set first [::ronotasizer::layout::device_entry $sizing $a]
        if {[dict get $first type] eq "mim"} {
            continue
        }
        if {[dict get $first group] eq "in"} {
            if {[dict exists $cluster_of $a]} {
                lappend faults "$a of the pair in a cluster"
            }
            continue
        }
        if {![dict exists $cluster_of $a]} {
            lappend faults "$a in no cluster"
            continue
        }
        if {![::ronotasizer::fdota::is_transistor $a $sizing]} {
            continue
        }
        foreach b [::ronotasizer::fdota::device_names] {
            set second [::ronotasizer::layout::device_entry $sizing $b]
            if {[dict get $second group] ne "in" && [::ronotasizer::fdota::is_transistor $b $sizing]
                    && [dict get $first type] eq [dict get $second type] && [dict get $first g] eq [dict get $second g]
                    && [dict get $first l] == [dict get $second l] && $b ni [dict get $cluster_of $a]} {
                lappend faults "$a and $b apart"
            }
        }
    }
    set faults
} -result {}

test layout-2.4 {in each cluster of more than two devices, the last device given a length of its own leaves the others together} -body {
    set large [lmap cluster [::ronotasizer::layout::clusters $sizing] {
        expr {[llength [dict get $cluster devices]] > 2 ? $cluster : [continue]}
    }]
    if {[llength $large] == 0} {
        error "no cluster of the sizing has more than two devices"
    }
    set longest [tcl::mathfunc::max {*}[lmap name [::ronotasizer::fdota::device_names] {dict get $sizing devices $name l}]]
    lmap cluster $large {
        set moved [lindex [dict get $cluster devices] end]
        set rest [lrange [dict get $cluster devices] 0 end-1]
        set changed $sizing
        dict set changed devices $moved l [expr {$longest + 1}]
        set found {}
        set kept {}
        foreach other [::ronotasizer::layout::clusters $changed] {
            if {$moved in [dict get $other devices]} {
                set found [dict get $other devices]
            }
            if {[lindex $rest 0] in [dict get $other devices]} {
                set kept [dict get $other devices]
            }
        }
        list $moved [expr {$found eq [list $moved]}] [expr {$kept eq $rest}]
    }
} -result {{MB6 1 1} {MB9 1 1} {M17 1 1} {MB8 1 1} {MB11 1 1} {MB5 1 1}}

test layout-2.5 {resistors lie in the rows whose body net is theirs} -body {
    set plan [::ronotasizer::layout::plan $sizing $kit]
    set faults {}
    foreach row [dict get $plan rows] {
        foreach unit [dict get $row units] {
            if {[dict get $unit type] ni {nmos pmos}} {
                set body [dict get [::ronotasizer::fdota::device [dict get $unit device]] b]
                if {$body ne [dict get $row supply]} {
                    lappend faults "[dict get $unit device] on $body in [dict get $row name]"
                }
            }
        }
    }
    set faults
} -result {}

test layout-2.6 {a resistor folds into an odd number of series segments that add up to its length} -body {
    lmap length {109000 7000 1000} {
        set segments [::ronotasizer::layout::resistor_segments $rules $length]
        list $segments [expr {[::tcl::mathop::+ {*}$segments] == $length}]
    }
} -result {{{21800 21800 21800 21800 21800} 1} {{2330 2340 2330} 1} {1000 1}}

# placement

test layout-3.1 {a device longer than a row is split into units across rows} -body {
    set unit [dict create device MX type nmos l 1000 nf 10 d a g b s c]
    set capacity [::ronotasizer::layout::unit_width $rules 1000 4]
    lmap row [::ronotasizer::layout::pack $rules [list [list $unit]] $capacity] {
        lmap unit $row {dict get $unit nf}
    }
} -result {4 4 2}

test layout-3.2 {the units of every device add up to its finger count} -body {
    set plan [::ronotasizer::layout::plan $sizing $kit]
    set fingers [device_fingers $plan]
    set wrong {}
    foreach name [::ronotasizer::fdota::device_names] {
        set entry [dict get $sizing devices $name]
        if {[dict exists $entry type]} {
            continue
        }
        if {[dict get $fingers $name] != ([dict exists $entry nf] ? [dict get $entry nf] : 1)} {
            lappend wrong $name
        }
    }
    list $wrong [dict get $fingers dummy]
} -result {{} 4}

test layout-3.3 {each row lies in one ring, and its units neither overlap nor leave the ring} -body {
    set plan [::ronotasizer::layout::plan $sizing $kit]
    set faults {}
    set units 0
    foreach row [dict get $plan rows] {
        set boxes [lmap ring [dict get $plan rings] {
            expr {[dict get $row name] in [dict get $ring rows] ? [dict get $ring box] : [continue]}
        }]
        if {[llength $boxes] != 1} {
            lappend faults "[dict get $row name] in [llength $boxes] rings"
            continue
        }
        lassign [lindex $boxes 0] x0 y0 x1 y1
        set edge [expr {$x0 + [::ronotasizer::layout::ring_margin $rules]}]
        foreach unit [dict get $row units] {
            set left [dict get $unit x]
            if {$left < $edge} {
                lappend faults "[dict get $row name] [dict get $unit device] at $left"
            }
            set edge [expr {$left + [::ronotasizer::layout::unit_length $rules $unit] + [dict get $rules unit_space]}]
            incr units
        }
        if {$edge - [dict get $rules unit_space] > $x1 - [::ronotasizer::layout::ring_margin $rules]} {
            lappend faults "[dict get $row name] ends at $edge"
        }
    }
    list [llength [dict get $plan rows]] [expr {$units > 0}] $faults
} -result {6 1 {}}

# each mirrored net pair as {a b spines} when both nets have spines at mirror
# slots off the centre and over one length, as {a b {one row}} when neither
# has a spine and both lie in the same single row, and otherwise with what is
# wrong
proc spine_pairs {plan rules} {
    set spines [dict get $plan spines]
    set centre [expr {[dict get $plan width] / 2}]
    set pitch [dict get $rules spine_pitch]
    lmap pair [::ronotasizer::layout::mirrored_nets] {
        lassign $pair a b
        set found [lmap net $pair {dict exists $spines $net}]
        if {$found eq {0 0}} {
            set rows [lmap net $pair {net_rows $plan $net}]
            list $a $b [expr {[llength [lindex $rows 0]] == 1 && [lindex $rows 0] eq [lindex $rows 1] ? "one row" : "no spines over rows $rows"}]
        } elseif {$found eq {1 1}} {
            set offset [expr {[dict get $spines $a x] - $centre}]
            list $a $b [expr {$offset != 0 && $offset % $pitch == 0 && [dict get $spines $b x] - $centre == -$offset
                && [dict get $spines $a y0] == [dict get $spines $b y0] && [dict get $spines $a y1] == [dict get $spines $b y1]
                ? "spines" : "spines at [dict get $spines $a x] [dict get $spines $b x]"}]
        } else {
            list $a $b "spine on one net"
        }
    }
}

test layout-3.4 {mirrored nets get spines at mirror slots and of one length, or neither gets one and both stay in one row} -body {
    lmap path [list [::ronotasizer::sizing::default_path sky130] [file join $root tests cases layout_sized.tcl]] {
        spine_pairs [::ronotasizer::layout::plan [::ronotasizer::sizing::load $path $kit] $kit] $rules
    }
} -result {{{f1 f2 spines} {inp inn spines} {outn outp spines} {s1 s2 {one row}} {cb1 ca1 spines} {cb2 ca2 spines}} {{f1 f2 spines} {inp inn spines} {outn outp spines} {s1 s2 spines} {cb1 ca1 spines} {cb2 ca2 spines}}}

test layout-3.5 {the two halves of the signal path outside the pair are mirror images about the centre} -body {
    set plan [::ronotasizer::layout::plan $sizing $kit]
    set placed [dict keys [device_fingers $plan]]
    list [mirror_faults $plan $rules] [lmap name [concat {*}[::ronotasizer::layout::mirrored_devices]] {
        expr {$name in $placed || [dict exists $sizing devices $name type] ? [continue] : $name}
    }]
} -result {{} {}}

test layout-3.6 {the halves of another sizing are mirror images too} -body {
    set other [::ronotasizer::sizing::load [file join $root tests cases layout_sized.tcl] $kit]
    set plan [::ronotasizer::layout::plan $other $kit]
    set placed [dict keys [device_fingers $plan]]
    list [mirror_faults $plan $rules] [lmap name [concat {*}[::ronotasizer::layout::mirrored_devices]] {
        expr {$name in $placed ? [continue] : $name}
    }]
} -result {{} {}}

test layout-3.7 {a flipped unit has the strips of the mirror image} -body {
    set unit [dict create device MX type nmos l 1000 nf 3 d a g b s c x 0]
    lmap flip {0 1} {
        lmap terminal [::ronotasizer::layout::unit_terminals $rules [dict replace $unit flip $flip]] {
            expr {[lindex $terminal 0] eq "strip" ? [lindex $terminal 2] : [continue]}
        }
    }
} -result {{c a c a} {a c a c}}

test layout-3.8 {the size lines come from the placement} -body {
    set plan [::ronotasizer::layout::plan $sizing $kit]
    set lines [::ronotasizer::layout::size_lines $plan]
    list [regexp {^width_um = [0-9]+\.[0-9]{3}$} [lindex $lines 0]] \
        [regexp {^height_um = [0-9]+\.[0-9]{3}$} [lindex $lines 1]] \
        [expr {abs([lindex $lines 2 2] - [lindex $lines 0 2] * [lindex $lines 1 2]) < 0.01}]
} -result {1 1 1}

test layout-3.9 {the gate and drain pads of a short diode are joined, those of a long one are not} -body {
    lmap l {500 1000} {
        set unit [dict create device MX type nmos l $l nf 2 d a g a s c x 0]
        ::ronotasizer::layout::joined_pads $rules [dict create units [list $unit]]
    }
} -result {{{a 540 935} {a 935 1330}} {}}

suite_test layout-3.10 {a plan with one spine of a mirrored pair taken away, with both taken away, with no rows and with no spines gives faults} -body {
    set plan [::ronotasizer::layout::plan $sizing $kit]
    set one [dict remove $plan spines]
    dict set one spines [dict remove [dict get $plan spines] ca1]
    set both [dict remove $plan spines]
    dict set both spines [dict remove [dict get $plan spines] cb1 ca1]
    list [mirror_faults $one $rules] [mirror_faults $both $rules] \
        [mirror_faults [dict replace $plan rows {}] $rules] [lindex [mirror_faults [dict replace $plan spines {}] $rules] end] \
        [lindex [spine_pairs $one $rules] 4] [lindex [spine_pairs $both $rules] 4]
} -result {{{cb1 has a spine and its mirror net ca1 none}} {{cb1 has no spine and lies in the rows {nmos0 nmos1}} {ca1 has no spine and lies in the rows {nmos0 nmos1}}} {{s1 has no spine and lies in the rows {}} {s2 has no spine and lies in the rows {}} {no mirrored unit outside the pair}} {no mirrored pair of spines} {cb1 ca1 {spine on one net}} {cb1 ca1 {no spines over rows {nmos0 nmos1} {nmos0 nmos1}}}}

# Magic run

test layout-4.1 {the build fails when Magic is not on PATH} -body {
    with_path [makeDirectory empty $work] {
        ::ronotasizer::layout::build sky130 [file join $work missing]
    }
} -returnCodes error -result {magic is not on PATH: the layout of fdota needs Magic}

test layout-4.2 {the build fails when Magic reports DRC errors} -body {
    set folder [fake_magic drc {
        {cell_box_nm = 0 0 10 10} {plan_box_nm = 0 0 10 10} {drc_count = 2}
        {drc_error = Metal2 spacing < 0.14um (met2.2) (2)}
        {width_um = 0.010} {height_um = 0.010} {area_um2 = 0.00}
    }]
    with_path $folder {
        ::ronotasizer::layout::build sky130 [file join $work drc]
    }
} -returnCodes error -match glob -result {Magic full DRC finds 2 errors in fdota: Metal2 spacing < 0.14um (met2.2) (2) (log *)}

test layout-4.3 {the build fails when Magic ends without a DRC count} -body {
    set folder [fake_magic silent {{cell_box_nm = 0 0 10 10}}]
    with_path $folder {
        ::ronotasizer::layout::build sky130 [file join $work silent]
    }
} -returnCodes error -match glob -result {Magic ended without printing drc_count for fdota*}

test layout-4.4 {Magic draws the placement with no full DRC error and labels the ports in order} -body {
    set output [file join $work build]
    set lines [::ronotasizer::layout::build sky130 $output]
    set plan [::ronotasizer::layout::plan $sizing $kit]
    set channel [open [file join $output fdota.mag] r]
    set text [read $channel]
    close $channel
    set ports [lmap {match name index} [regexp -all -inline {rlabel \S+ [-0-9 ]+ (\S+)\nport (\d+)} $text] {
        list $index $name
    }]
    list [expr {$lines eq [::ronotasizer::layout::size_lines $plan]}] \
        [file exists [file join $output fdota.gds]] \
        [lmap item [lsort -integer -index 0 $ports] {lindex $item 1}]
} -result [list 1 1 $::ronotasizer::fdota::ports]

test layout-4.5 {Magic draws other sizings with no full DRC error} -body {
    lmap name {layout_sized layout_sizer_round1} {
        set path [file join $root tests cases $name.tcl]
        set output [file join $work $name]
        set lines [::ronotasizer::layout::build sky130 $output $path]
        set plan [::ronotasizer::layout::plan [::ronotasizer::sizing::load $path $kit] $kit]
        list [expr {$lines eq [::ronotasizer::layout::size_lines $plan]}] [file exists [file join $output fdota.gds]]
    }
} -result {{1 1} {1 1}}

test layout-4.6 {Magic draws the MiM capacitors over the placement with no full DRC error} -body {
    set path [file join $root tests cases layout_mim.tcl]
    set output [file join $work layout_mim]
    set lines [::ronotasizer::layout::build sky130 $output $path]
    set plan [::ronotasizer::layout::plan [::ronotasizer::sizing::load $path $kit] $kit]
    set channel [open [file join $output fdota.mag] r]
    set text [read $channel]
    close $channel
    list [expr {$lines eq [::ronotasizer::layout::size_lines $plan]}] \
        [lmap {match name} [regexp -all -inline -line {^use fdota_mim_w28_l28 +(\S+)$} $text] {set name}]
} -result {1 {MC1 MC2}}

# Magic's log of a fixed SKY130 sizing, drawn once in this file's folder on first use
proc clean_log {} {
    global work root
    set output [file join $work log_source]
    if {![info exists ::clean_log]} {
        ::ronotasizer::layout::build sky130 $output [file join $root tests cases layout_sized.tcl]
        set ::clean_log [slurp [file join $output layout magic.log]]
    }
    return $::clean_log
}

# that log with its lines changed by regsub pairs, written to the tests' folder
proc changed_log {name args} {
    set text [clean_log]
    foreach {pattern replacement} $args {
        set text [regsub -line $pattern $text $replacement]
    }
    return [makeFile $text $name.log $::work]
}

# an area in the log's form 0.015 to 0.025 um2 from its width times its height, just past
# the check's rounding of 0.005
proc off_area {} {
    regexp -line {^width_um = (\S+)$} [clean_log] -> width
    regexp -line {^height_um = (\S+)$} [clean_log] -> height
    format %.2f [expr {$width * $height + 0.02}]
}

proc judged {path} {
    catch {::ronotasizer::layout::check_log $path fdota} result
    return $result
}

test layout-4.7 {the Magic log of a SKY130 sizing gives the size lines of its plan} -body {
    set plan [::ronotasizer::layout::plan [::ronotasizer::sizing::load [file join $root tests cases layout_sized.tcl] $kit] $kit]
    expr {[::ronotasizer::layout::check_log [changed_log clean] fdota] eq [::ronotasizer::layout::size_lines $plan]}
} -result 1

test layout-4.8 {a log with the driver's error line or with Magic's error in the driver fails, naming the error} -body {
    list [judged [changed_log driver_error {^drc_count = 0$} "layout_error = no free spine slot for vnc\n&"]] \
        [judged [changed_log script_error {^cell_box_nm.*$} {Error parsing "run.tcl": invalid command name "cellbox"}]]
} -match glob -result {{Magic could not draw fdota: no free spine slot for vnc (log */driver_error.log)} {Magic could not run the layout driver of fdota: Error parsing "run.tcl": invalid command name "cellbox" (log */script_error.log)}}

test layout-4.9 {a missing log fails} -body {
    judged [file join $work no_run magic.log]
} -match glob -result {Magic left no log for fdota at */no_run/magic.log}

test layout-4.10 {a log cut short fails, whether it stops before a size line or within one} -body {
    list [judged [changed_log cut_lines {^width_um(.|\n)*} {}]] \
        [judged [changed_log cut_area {^area_um2 = .*$} {area_um2 = 43}]] \
        [judged [changed_log cut_height {^height_um = .*$} {height_um = 32.8}]]
} -match glob -result {{Magic ended without printing width_um for fdota (log *)} {Magic printed the area_um2 '43' for fdota, which is not in the form of the size lines (log *)} {Magic printed the height_um '32.8' for fdota, which is not in the form of the size lines (log *)}}

test layout-4.11 {a garbled log fails: a DRC count that is no number, a figure printed twice, a box of three numbers, a DRC error under a count of 0 and an area that is not the width times the height} -body {
    list [judged [changed_log word_count {^drc_count = 0$} {drc_count = none}]] \
        [judged [changed_log twice {^drc_count = 0$} "drc_count = 0\ndrc_count = 3"]] \
        [judged [changed_log short_box {^(cell_box_nm = \S+ \S+ \S+) \S+$} {\1}]] \
        [judged [changed_log stray_error {^drc_count = 0$} "drc_count = 0\ndrc_error = Metal2 spacing < 0.14um (met2.2) (1)"]] \
        [judged [changed_log off_area {^area_um2 = .*$} "area_um2 = [off_area]"]]
} -match glob -result [list {Magic printed the DRC count 'none' for fdota, which is not a number (log *)} {Magic printed drc_count 2 times for fdota (log *)} {Magic printed the cell_box_nm '* * *' for fdota, which is not four whole numbers (log *)} {Magic printed a DRC count of 0 and the DRC error Metal2 spacing < 0.14um (met2.2) (1) for fdota (log *)} "Magic printed an area of [off_area] um2 for fdota, which is not its width times its height (log *)"]

test layout-4.12 {the build fails when Magic ends abnormally after a complete log} -body {
    set folder [fake_magic abnormal [regexp -all -inline -line {^\w+ = .*$} [clean_log]] 3]
    with_path $folder {
        ::ronotasizer::layout::build sky130 [file join $work abnormal_run]
    }
} -returnCodes error -match glob -result {Magic ended abnormally for fdota: child process exited abnormally (log *)}

# MiM capacitors

set mim [::ronotasizer::sizing::load [file join $root tests cases layout_mim.tcl] $kit]

test layout-5.1 {MiM capacitors are in no transistor row, and MOS capacitors make none} -body {
    set plan [::ronotasizer::layout::plan $mim $kit]
    set fingers [device_fingers $plan]
    list [dict exists $fingers MC1] [dict exists $fingers MC2] \
        [lmap capacitor [dict get $plan capacitors] {dict get $capacitor device}] \
        [dict get [::ronotasizer::layout::plan [::ronotasizer::sizing::load [file join $root tests cases layout_sized.tcl] $kit] $kit] capacitors]
} -result {0 0 {MC1 MC2} {}}

test layout-5.2 {MC1 over the f1 half and MC2 are mirror images about the centre line, each dropping to its output's spine} -body {
    set plan [::ronotasizer::layout::plan $mim $kit]
    set centre [expr {[dict get $plan width] / 2}]
    set first [capacitor_of $plan MC1]
    set second [capacitor_of $plan MC2]
    set faults {}
    foreach key {box cell stub} {
        if {[dict get $second $key] ne [mirror_box [dict get $first $key] $centre]} {
            lappend faults $key
        }
    }
    if {[dict get $first flip] == [dict get $second flip]} {
        lappend faults flip
    }
    set images [lmap contact [dict get $first contacts] {
        list [expr {2 * $centre - [lindex $contact 0]}] [lindex $contact 1]
    }]
    if {[dict get $second contacts] ne $images} {
        lappend faults contacts
    }
    foreach capacitor [list $first $second] {
        lassign [dict get $capacitor island] x y
        set spine [dict get $plan spines [dict get $capacitor top]]
        if {$x != [dict get $spine x] || $y < [dict get $spine y0] || $y > [dict get $spine y1]} {
            lappend faults "island of [dict get $capacitor device]"
        }
    }
    list [dict get $first top] [dict get $second top] [expr {[lindex [dict get $first cell] 2] < $centre}] $faults
} -result {outn outp 1 {}}

test layout-5.3 {the capacitors lie within the drawn outline, apart, with each island clear of both capacitors} -body {
    set plan [::ronotasizer::layout::plan $mim $kit]
    lassign [dict get $plan drawn] x0 y0 x1 y1
    set half [expr {[dict get $rules via4_size] / 2}]
    set faults {}
    foreach capacitor [dict get $plan capacitors] {
        lassign [dict get $capacitor cell] left bottom right top
        if {$left < $x0 || $bottom < $y0 || $right > $x1 || $top > $y1} {
            lappend faults "[dict get $capacitor device] outside"
        }
        lassign [dict get $capacitor island] x y
        foreach other [dict get $plan capacitors] {
            lassign [dict get $other box] left bottom right top
            set gap [expr {max($left - $x - $half, $x - $half - $right, $bottom - $y - $half, $y - $half - $top)}]
            if {$gap < [dict get $rules mim_metal_space]} {
                lappend faults "island of [dict get $capacitor device] at $gap nm from [dict get $other device]"
            }
        }
    }
    set space [expr {[lindex [dict get [capacitor_of $plan MC2] cell] 0] - [lindex [dict get [capacitor_of $plan MC1] cell] 2]}]
    list [expr {$space >= [dict get $rules m5_space]}] $faults [::ronotasizer::layout::size_lines $plan]
} -result {1 {} {{width_um = 116.220} {height_um = 32.885} {area_um2 = 3821.89}}}

test layout-5.4 {capacitors wider than the space beside the transistors widen the outline on both sides alike} -body {
    set small $mim
    foreach name {M1 M2} {
        dict set small devices $name nf 8
    }
    foreach name {MC1 MC2} {
        dict set small devices $name w 30
        dict set small devices $name l 30
    }
    set plan [::ronotasizer::layout::plan $small $kit]
    lassign [dict get $plan drawn] x0 y0 x1 y1
    set cells [lmap capacitor [dict get $plan capacitors] {dict get $capacitor cell}]
    list [expr {$x0 < 0}] [expr {$x1 - $x0 == [dict get $plan width]}] \
        [expr {[tcl::mathfunc::min {*}[lmap cell $cells {lindex $cell 0}]] == $x0}] \
        [expr {[tcl::mathfunc::max {*}[lmap cell $cells {lindex $cell 2}]] == $x1}] \
        [expr {[dict get $plan area] == wide($x1 - $x0) * $y1}]
} -result {1 1 1 1 1}

test layout-5.5 {a sizing with MiM capacitors fails on a kit that describes none} -body {
    set nokit $kit
    dict set nokit name nokit
    dict unset nokit devices mim
    set channel [open [file join $root tests cases layout_mim.tcl] r]
    set text [read $channel]
    close $channel
    set path [makeFile [string map {{kit sky130} {kit nokit}} $text] nokit_sizing.tcl $work]
    list [catch {::ronotasizer::sizing::load $path $nokit} loaded] $loaded \
        [catch {::ronotasizer::layout::plan $mim $nokit} planned] $planned
} -match glob -result {1 {sizing dictionary */nokit_sizing.tcl: device MC1 is a MiM capacitor, which kit nokit does not describe} 1 {device MC1 is a MiM capacitor, which kit nokit does not describe}}

# SG13G2

set sg13g2 [::ronotasizer::kit::load sg13g2]
set sg13g2_rules [::ronotasizer::layout::rules $sg13g2]
set sg13g2_sizing [::ronotasizer::sizing::load [file join $root tests cases layout_sg13g2.tcl] $sg13g2]

# boundaries of a GDS file as {structure layer datatype}, once each
proc gds_boundaries {path} {
    set data [slurp_binary $path]
    set found {}
    set name ""
    set boundary 0
    set offset 0
    while {$offset + 4 <= [string length $data]} {
        binary scan $data @${offset}Sucu length type
        if {$length < 4} {
            break
        }
        switch -- $type {
            6 {set name [string trimright [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]] \0]}
            8 {set boundary 1}
            13 {binary scan $data @[expr {$offset + 4}]S layer}
            14 {
                binary scan $data @[expr {$offset + 4}]S datatype
                if {$boundary} {
                    lappend found [list $name $layer $datatype]
                }
            }
            17 {set boundary 0}
        }
        incr offset $length
    }
    return [lsort -unique $found]
}

proc slurp_binary {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

test layout-6.1 {the SG13G2 plan places every finger of every transistor, both resistors and both capacitors} -body {
    set plan [::ronotasizer::layout::plan $sg13g2_sizing $sg13g2]
    set fingers [device_fingers $plan]
    set wrong {}
    foreach name [::ronotasizer::fdota::device_names] {
        set entry [dict get $sg13g2_sizing devices $name]
        if {[dict exists $entry type]} {
            continue
        }
        if {![dict exists $fingers $name] || [dict get $fingers $name] != ([dict exists $entry nf] ? [dict get $entry nf] : 1)} {
            lappend wrong $name
        }
    }
    list $wrong [dict get $fingers dummy] [lmap capacitor [dict get $plan capacitors] {dict get $capacitor device}]
} -result {{} 4 {MC1 MC2}}

test layout-6.2 {the SG13G2 halves are mirror images about the centre and the pair has its point symmetry} -body {
    set plan [::ronotasizer::layout::plan $sg13g2_sizing $sg13g2]
    list [mirror_faults $plan $sg13g2_rules] [pair_faults $plan $sg13g2_rules] \
        [lmap sequence [pair_sequences $plan] {lrange $sequence 1 end-1}]
} -result {{} {} {{M1 M2 M2 M1} {M2 M1 M1 M2}}}

test layout-6.3 {the SG13G2 capacitors lie within the outline, apart, each island clear of both and its plate via the kit's TopVia1} -body {
    set plan [::ronotasizer::layout::plan $sg13g2_sizing $sg13g2]
    lassign [dict get $plan drawn] x0 y0 x1 y1
    set half [expr {[dict get $sg13g2_rules plate_via_size] / 2}]
    set faults {}
    foreach capacitor [dict get $plan capacitors] {
        lassign [dict get $capacitor cell] left bottom right top
        if {$left < $x0 || $bottom < $y0 || $right > $x1 || $top > $y1} {
            lappend faults "[dict get $capacitor device] outside"
        }
        lassign [dict get $capacitor island] x y
        foreach other [dict get $plan capacitors] {
            lassign [dict get $other box] left bottom right top
            set gap [expr {max($left - $x - $half, $x - $half - $right, $bottom - $y - $half, $y - $half - $top)}]
            if {$gap < [dict get $sg13g2_rules mim_metal_space]} {
                lappend faults "island of [dict get $capacitor device] at $gap nm from [dict get $other device]"
            }
        }
    }
    set space [expr {[lindex [dict get [capacitor_of $plan MC2] cell] 0] - [lindex [dict get [capacitor_of $plan MC1] cell] 2]}]
    list [expr {$space >= [dict get $sg13g2_rules m5_space]}] $faults [dict get $sg13g2_rules plate_via_size] \
        [::ronotasizer::layout::size_lines $plan]
} -result {1 {} 620 {{width_um = 119.100} {height_um = 29.640} {area_um2 = 3530.12}}}

test layout-6.4 {an SG13G2 kit description without a rule or layer that the layout needs is refused, naming it} -body {
    lmap path {rules {rules tap_width} {rules resistor_mark} {rules via5_size} {layers tap_stack} {layers via5}} {
        set partial $sg13g2
        dict unset partial {*}$path
        catch {::ronotasizer::layout::plan $sg13g2_sizing $partial} message
        set message
    }
} -result {{kit description sg13g2 has no layout rules} {kit description sg13g2 has no rule tap_width for its layout} {kit description sg13g2 has no rule resistor_mark for its layout} {kit description sg13g2 has no rule via5_size for its MiM capacitors} {kit description sg13g2 has no layer tap_stack for its layout} {kit description sg13g2 has no layer via5 for its layout}}

test layout-6.5 {Magic draws the SG13G2 block with no full DRC error and gives its resistors the marks that Magic leaves out} -body {
    set path [file join $root tests cases layout_sg13g2.tcl]
    set output [file join $work layout_sg13g2]
    set lines [::ronotasizer::layout::build sg13g2 $output $path]
    set plan [::ronotasizer::layout::plan $sg13g2_sizing $sg13g2]
    set marks [lmap item [gds_boundaries [file join $output fdota.gds]] {
        expr {[lindex $item 1] in {7 111} ? $item : [continue]}
    }]
    list [expr {$lines eq [::ronotasizer::layout::size_lines $plan]}] $marks
} -result {1 {{fdota_res_l36_nf1 111 0} {fdota_res_l36_nf1 7 0}}}

# area search

# a row length's value in a table, and a plan with the table's area that
# records the row lengths planned
proc table_value {table capacity} {
    return [dict get $table $capacity]
}

proc table_plan {table capacity} {
    lappend ::planned $capacity
    return [dict create area [dict get $table $capacity] capacity $capacity]
}

proc search {capacities bounds areas} {
    set ::planned {}
    set plan [::ronotasizer::layout::least_area $capacities [list table_value $bounds] [list table_plan $areas]]
    return [list [dict get $plan capacity] $::planned]
}

test layout-7.1 {the smaller of two unequal areas is taken in either order, and the row lengths are planned in the order of their bounds} -body {
    list [search {1000 2000} {1000 30 2000 30} {1000 50 2000 40}] \
        [search {1000 2000} {1000 30 2000 30} {1000 40 2000 50}] \
        [search {1000 2000} {1000 10 2000 20} {1000 50 2000 40}] \
        [search {1000 2000} {1000 20 2000 10} {1000 40 2000 50}]
} -result {{2000 {1000 2000}} {1000 {1000 2000}} {2000 {1000 2000}} {1000 {2000 1000}}}

test layout-7.2 {a row length whose bound reaches the best area is not planned, and one whose bound is 1 nm2 below it is} -body {
    list [search {1000 2000} {1000 10 2000 40} {1000 40 2000 40}] \
        [search {1000 2000} {1000 10 2000 39} {1000 40 2000 39}]
} -result {{1000 1000} {2000 {1000 2000}}}

test layout-7.3 {among equal bounds and equal areas the shorter row is planned first and kept} -body {
    search {2000 1000} {1000 30 2000 30} {1000 40 2000 40}
} -result {1000 {1000 2000}}

test layout-7.4 {no row length, a bound that is no number, a plan without an area and a plan below its bound fail} -body {
    lmap case {
        {{} {} {}}
        {{1000} {1000 many} {1000 40}}
        {{1000} {1000 30} {1000 {}}}
        {{1000 2000} {1000 30 2000 45} {1000 50 2000 40}}
    } {
        catch {search {*}$case} message
        set message
    }
} -result {{no row length to plan the layout at} {row length '1000' has the area bound 'many', and both must be whole numbers} {the plan at a row length of 1000 nm has no area} {the plan at a row length of 2000 nm has an area of 40 nm2, below its bound of 45 nm2}}

test layout-7.5 {row lengths run from the shortest in steps of 1 um, a quarter percent past 400 um, and end at the longest once} -body {
    list [::ronotasizer::layout::row_lengths 10000 12000] [::ronotasizer::layout::row_lengths 10000 12500] \
        [::ronotasizer::layout::row_lengths 10000 10000] [::ronotasizer::layout::row_lengths 10001 10000] \
        [lrange [::ronotasizer::layout::row_lengths 400399 410000] 0 1] [lrange [::ronotasizer::layout::row_lengths 400400 410000] 0 1]
} -result {{10000 11000 12000} {10000 11000 12000 12500} 10000 {} {400399 401399} {400400 401401}}

test layout-7.6 {the plan of the SKY130 block has the least area of the plans at every row length of the search, and none of them is below its area bound} -body {
    set sections [::ronotasizer::layout::sections $rules $sizing]
    dict set sections capacitors [::ronotasizer::layout::capacitors $sizing $kit]
    set lengths [::ronotasizer::layout::search_lengths $rules $sections]
    set areas {}
    set below {}
    foreach capacity $lengths {
        set area [dict get [::ronotasizer::layout::plan_at $rules $sections $capacity] area]
        lappend areas $area
        if {$area < [::ronotasizer::layout::area_bound $rules $sections $capacity]} {
            lappend below $capacity
        }
    }
    set plan [::ronotasizer::layout::plan $sizing $kit]
    list [expr {[llength $lengths] > 1}] [expr {[dict get $plan area] == [tcl::mathfunc::min {*}$areas]}] $below
} -result {1 1 {}}

cleanupTests
