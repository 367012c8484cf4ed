package require json

namespace eval ::ronotasizer::limits {}

# TOML is read by Python's own tomllib and handed over as JSON.
proc ::ronotasizer::limits::read_toml {path} {
    if {![file readable $path]} {
        error "limits file $path is missing"
    }
    set script {import json, sys, tomllib; print(json.dumps(tomllib.load(open(sys.argv[1], "rb"))))}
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

# [[spec]] rows by name, with their figure, bounds and the keys that the sizer reads
proc ::ronotasizer::limits::spec_rows {what path specs} {
    set rows {}
    foreach spec $specs {
        foreach key {name figure} {
            if {![dict exists $spec $key]} {
                error "$what has a spec row without '$key'"
            }
        }
        set row [dict create figure [dict get $spec figure]]
        foreach bound {min max} {
            if {[dict exists $spec $bound]} {
                dict set row $bound [number $path "$bound of [dict get $spec name]" [dict get $spec $bound]]
            }
        }
        foreach key {stretch samples corners at} {
            if {[dict exists $spec $key]} {
                dict set row $key [dict get $spec $key]
            }
        }
        dict set rows [dict get $spec name] $row
    }
    return $rows
}

# the specification table with its kit description and the table corner of each corner
proc ::ronotasizer::limits::load {path} {
    set limits [read_toml $path]
    foreach key {kit corner spec} {
        if {![dict exists $limits $key]} {
            error "limits file $path has no '$key'"
        }
    }
    set kit [::ronotasizer::kit::by_signoff_name [dict get $limits kit]]

    set corners {}
    foreach corner [dict get $limits corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "limits file $path has a corner without '$key'"
            }
        }
        set name [dict get $corner name]
        set table ""
        foreach {candidate process temperature} $::ronotasizer::characterise::corners {
            if {$process eq [dict get $corner process] && $temperature == [dict get $corner temp]} {
                set table $candidate
            }
        }
        if {$table eq ""} {
            error "limits file $path has corner $name at [dict get $corner process], [dict get $corner temp] C,\
                for which no device table is built"
        }
        set parameters [expr {[dict exists $corner params] ? [dict get $corner params] : {}}]
        if {![dict exists $parameters cload]} {
            error "limits file $path gives corner $name no cload"
        }
        dict set corners $name [dict create process [dict get $corner process] table $table \
            vdd [number $path "vdd of $name" [dict get $corner vdd]] \
            temp [number $path "temp of $name" [dict get $corner temp]] \
            cload [number $path "cload of $name" [dict get $parameters cload]] \
            res [expr {[dict exists $corner res] ? [dict get $corner res] : "typical"}] \
            cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typical"}]]
    }
    if {![dict size $corners]} {
        error "limits file $path has no corner"
    }

    set rows [spec_rows "limits file $path" $path [dict get $limits spec]]
    return [dict create path $path kit $kit corners $corners rows $rows]
}

# the project's own rows and benches of a signoff configuration that includes a limits file
proc ::ronotasizer::limits::project {path limits_path} {
    set config [read_toml $path]
    if {![dict exists $config include] || [file normalize [dict get $config include]] ne [file normalize $limits_path]} {
        error "configuration $path does not include the limits file $limits_path"
    }
    set rows [spec_rows "configuration $path" $path [expr {[dict exists $config spec] ? [dict get $config spec] : {}}]]
    set benches [lmap bench [expr {[dict exists $config bench] ? [dict get $config bench] : {}}] {dict get $bench name}]
    return [dict create path $path rows $rows benches $benches]
}
