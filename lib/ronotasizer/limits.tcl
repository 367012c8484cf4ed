package require json

namespace eval ::ronotasizer::limits {
    variable accepted "The keys, types and limits are valid."
}

# TOML is read by Python's own tomllib and handed over as JSON. The JSON parser gives "100"
# and 100 alike, so the places of the file's strings come beside the data.
proc ::ronotasizer::limits::read_toml {path} {
    if {![file readable $path]} {
        error "limits file $path is missing"
    }
    set script {
import json, math, sys, tomllib
strings = []
def walk(node, place):
    if isinstance(node, dict):
        return {key: walk(value, place + [key]) for key, value in node.items()}
    if isinstance(node, list):
        return [walk(value, place + [str(index)]) for index, value in enumerate(node)]
    if isinstance(node, str):
        strings.append(".".join(place))
    elif isinstance(node, float) and not math.isfinite(node):
        return repr(node)
    elif not isinstance(node, (bool, int, float)):
        return str(node)
    return node
data = walk(tomllib.load(open(sys.argv[1], "rb")), [])
print(json.dumps({"data": data, "strings": strings}))
}
    if {[catch {exec python3 -c $script $path 2>@1} text]} {
        regsub {\nchild process exited abnormally$} $text {} text
        error "limits file $path cannot be read: [lindex [split [string trim $text] \n] end]"
    }
    return [::json::json2dict $text]
}

proc ::ronotasizer::limits::number {path what value} {
    if {![::ronotasizer::tables::finite $value]} {
        error "limits file $path has $what = '$value', which is not a number"
    }
    return $value
}

proc ::ronotasizer::limits::unquoted_number {path what value place strings} {
    if {$place in $strings} {
        error "limits file $path has $what = \"$value\", which is a string and not a number"
    }
    number $path $what $value
}

# [[spec]] rows by name, with their figure, bounds and the keys that the sizer reads
proc ::ronotasizer::limits::spec_rows {what path specs strings} {
    set rows {}
    set index 0
    foreach spec $specs {
        foreach key {name figure} {
            if {![dict exists $spec $key]} {
                error "$what has a spec row without '$key'"
            }
        }
        set name [dict get $spec name]
        if {[dict exists $rows $name]} {
            error "$what has two rows named $name"
        }
        set row [dict create figure [dict get $spec figure]]
        foreach bound {min max} {
            if {[dict exists $spec $bound]} {
                dict set row $bound [unquoted_number $path "$bound of $name" [dict get $spec $bound] \
                    spec.$index.$bound $strings]
            }
        }
        if {![dict exists $row min] && ![dict exists $row max] && ![dict exists $spec stretch]} {
            error "$what gives the row $name neither min nor max"
        }
        if {[dict exists $row min] && [dict exists $row max] && [dict get $row min] > [dict get $row max]} {
            error "$what gives the row $name a min of [dict get $row min] above its max of [dict get $row max]"
        }
        foreach key {stretch samples corners at} {
            if {[dict exists $spec $key]} {
                dict set row $key [dict get $spec $key]
            }
        }
        dict set rows $name $row
        incr index
    }
    return $rows
}

# the specification table with its kit description and the table corner of each corner
proc ::ronotasizer::limits::load {path} {
    set file [read_toml $path]
    set limits [dict get $file data]
    set strings [dict get $file strings]
    foreach key {kit corner spec} {
        if {![dict exists $limits $key]} {
            error "limits file $path has no '$key'"
        }
    }
    set kit [::ronotasizer::kit::by_signoff_name [dict get $limits kit]]

    set corners {}
    set index 0
    foreach corner [dict get $limits corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "limits file $path has a corner without '$key'"
            }
        }
        set name [dict get $corner name]
        if {[dict exists $corners $name]} {
            error "limits file $path has two corners named $name"
        }
        foreach key {vdd temp} {
            set $key [unquoted_number $path "$key of $name" [dict get $corner $key] corner.$index.$key $strings]
        }
        if {$vdd <= 0} {
            error "limits file $path gives corner $name a vdd of $vdd V, which is not above zero"
        }
        set table ""
        foreach {candidate process temperature} $::ronotasizer::characterise::corners {
            if {$process eq [dict get $corner process] && $temperature == $temp} {
                set table $candidate
            }
        }
        if {$table eq ""} {
            error "limits file $path has corner $name at [dict get $corner process], $temp C,\
                for which no device table is built"
        }
        set parameters [expr {[dict exists $corner params] ? [dict get $corner params] : {}}]
        if {![dict exists $parameters cload]} {
            error "limits file $path gives corner $name no cload"
        }
        # signoff hands the corner's params to ngspice as they stand, so a load may be "1p"
        if {[catch {::ronotasizer::predict::spice_number [dict get $parameters cload]} cload]} {
            error "limits file $path has cload of $name = '[dict get $parameters cload]', which is not a number"
        }
        if {$cload < 0} {
            error "limits file $path gives corner $name a negative cload of $cload F"
        }
        dict set corners $name [dict create process [dict get $corner process] table $table \
            vdd $vdd temp $temp cload $cload \
            res [expr {[dict exists $corner res] ? [dict get $corner res] : "typical"}] \
            cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typical"}]]
        incr index
    }
    if {![dict size $corners]} {
        error "limits file $path has no corner"
    }

    set rows [spec_rows "limits file $path" $path [dict get $limits spec] $strings]
    return [dict create path $path kit $kit corners $corners rows $rows]
}

# The project's own rows and benches of a signoff configuration that includes a limits file.
# Its include is read from the project's root, as signoff reads it.
proc ::ronotasizer::limits::project {path limits_path} {
    set file [read_toml $path]
    set config [dict get $file data]
    set includes {}
    if {[dict exists $config include]} {
        set includes [dict get $config include]
        if {"include" in [dict get $file strings]} {
            set includes [list $includes]
        }
    }
    set wanted [file normalize $limits_path]
    if {$wanted ni [lmap include $includes {file normalize [file join $::ronotasizer::kit::root $include]}]} {
        error "configuration $path does not include the limits file $limits_path"
    }
    set rows [spec_rows "configuration $path" $path [expr {[dict exists $config spec] ? [dict get $config spec] : {}}] \
        [dict get $file strings]]
    set benches [lmap bench [expr {[dict exists $config bench] ? [dict get $config bench] : {}}] {dict get $bench name}]
    return [dict create path $path rows $rows benches $benches]
}

# signoff's own reading of a limits file or configuration, from the project's root
proc ::ronotasizer::limits::validate {path} {
    variable accepted
    set absolute [file normalize $path]
    set here [pwd]
    cd $::ronotasizer::kit::root
    try {
        set status [catch {exec signoff validate $absolute 2>@1} output options]
    } finally {
        cd $here
    }
    regsub {\nchild process exited abnormally$} $output {} output
    set output [string trim $output]
    if {!$status} {
        if {[string first $accepted $output] < 0} {
            error "signoff validate gave no verdict on $path: '$output'"
        }
        return
    }
    lassign [dict get $options -errorcode] class
    switch -- $class {
        POSIX {
            error "signoff validate cannot run on $path: $output"
        }
        CHILDSTATUS {
            return -code error -errorcode {RONOTASIZER REFUSED} "signoff validate refuses $path: $output"
        }
        default {
            error "signoff validate ended abnormally on $path: $output"
        }
    }
}

# Everything that the size command reads is checked before the search. Where signoff refuses
# a limits file, the sizer's own reading follows its message, since signoff's often names no row.
proc ::ronotasizer::limits::check_inputs {limits_path config_path} {
    try {
        validate $limits_path
    } trap {RONOTASIZER REFUSED} {message} {
        if {[catch {load $limits_path} reading]} {
            append message "\nthe sizer reads: $reading"
        }
        error $message
    }
    set limits [load $limits_path]
    if {$config_path ne ""} {
        validate $config_path
        project $config_path $limits_path
    }
    return $limits
}

# An output folder that is a file or cannot be written is found before the search. A file is
# made and removed in it, or in the nearest folder that holds it, since permissions alone
# tell nothing to root.
proc ::ronotasizer::limits::check_folder {folder} {
    set existing $folder
    while {![file exists $existing] && [file dirname $existing] ne $existing} {
        set existing [file dirname $existing]
    }
    if {![file isdirectory $existing]} {
        if {$existing eq $folder} {
            error "the output folder $folder is a file"
        }
        error "the output folder $folder cannot be made, since $existing is a file"
    }
    set probe [file join $existing .ronotasizer-probe-[pid]]
    if {[catch {close [open $probe {WRONLY CREAT EXCL}]} message]} {
        error "the output folder $folder cannot be written: $message"
    }
    file delete $probe
}
