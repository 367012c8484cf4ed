namespace eval ::ronotasizer::tables {
    variable columns {l vgs vds id gm_id gm_gds ft cgg cdd cdg cjd ig vdsat flicker_wl gamma}
}

# The folder is the kit description's 'tables' key, which names the kit's tables apart from
# the kit, so that the loader's header check is what stands between a kit and another's tables.
# A folder given as an absolute path is used as it stands.
proc ::ronotasizer::tables::path {folder device corner} {
    ::ronotasizer::characterise::check_device $device
    ::ronotasizer::characterise::corner $corner
    return [file join $::ronotasizer::kit::root build tables $folder ${device}_$corner.tsv]
}

proc ::ronotasizer::tables::body_path {folder device corner} {
    return [file rootname [path $folder $device $corner]]_body.tsv
}

# The body table gives the drain current per finger against VGS at a few source-body
# voltages, with the drain at half the supply, for the gate voltage that a raised source
# needs.
proc ::ronotasizer::tables::load_body {path kit_name device} {
    lassign [identified_lines $path "body table" $kit_name $device] header lines
    if {[lindex $lines 1] ne "l\tvsb\tvgs\tid"} {
        error "body table $path has the columns '[lindex $lines 1]', not 'l vsb vgs id'"
    }
    set curves {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set row [split $line \t]
        if {[llength $row] != 4} {
            error "body table $path line $number has [llength $row] fields, not 4"
        }
        foreach value $row {
            if {![finite $value]} {
                error "body table $path line $number has '$value', which is not a finite number"
            }
        }
        lassign $row l vsb vgs id
        dict lappend curves [list $l $vsb] $vgs $id
    }
    set lengths [lsort -real -unique [lmap key [dict keys $curves] {lindex $key 0}]]
    set steps [lsort -real -unique [lmap key [dict keys $curves] {lindex $key 1}]]
    foreach l $lengths {
        foreach vsb $steps {
            if {![dict exists $curves [list $l $vsb]]} {
                error "body table $path has no curve at L = $l um, VSB = $vsb V"
            }
        }
    }
    return [dict create path $path header $header lengths $lengths steps $steps curves $curves]
}

# gate voltage of one body curve at a current, by the logarithm of the current
proc ::ronotasizer::tables::body_vgs {body l vsb id} {
    set previous_vgs ""
    foreach {vgs current} [dict get $body curves [list $l $vsb]] {
        if {$current >= $id && $previous_vgs ne "" && $current > $previous_id} {
            set fraction [expr {log($id / $previous_id) / log($current / $previous_id)}]
            return [expr {$previous_vgs + $fraction * ($vgs - $previous_vgs)}]
        }
        set previous_vgs $vgs
        set previous_id $current
    }
    error "ID $id A is outside the body curve at L = $l um, VSB = $vsb V of body table [dict get $body path]"
}

# rise in VGS that a source-body voltage asks at a current, linear in L and VSB
proc ::ronotasizer::tables::body_shift {body l id vsb} {
    set path [dict get $body path]
    check_number $path L $l
    check_number $path ID $id
    check_number $path VSB $vsb
    check_range $path L $l [dict get $body lengths] um
    check_range $path VSB $vsb [dict get $body steps] V
    if {$id <= 0} {
        error "ID $id A is not a positive current (body table $path)"
    }
    set shift 0.0
    foreach {i l_weight} [bracket [dict get $body lengths] $l] {
        set length [lindex [dict get $body lengths] $i]
        set base [body_vgs $body $length 0.000 $id]
        foreach {j vsb_weight} [bracket [dict get $body steps] $vsb] {
            set step [lindex [dict get $body steps] $j]
            set shift [expr {$shift + $l_weight * $vsb_weight * ([body_vgs $body $length $step $id] - $base)}]
        }
    }
    return $shift
}

# the built table of a kit description, held to its corner and unit finger width as well
proc ::ronotasizer::tables::kit_table {kit device corner} {
    set path [path [dict get $kit tables] $device $corner]
    set table [load $path [dict get $kit name] $device]
    set header [dict get $table header]
    if {[dict get $header corner] ne $corner} {
        error "table $path is for corner '[dict get $header corner]', not '$corner'"
    }
    if {[dict get $header finger_width] != [dict get $kit finger_width]} {
        error "table $path has fingers of [dict get $header finger_width] um, but the kit description's\
            unit finger width is [dict get $kit finger_width] um"
    }
    return $table
}

# A table keeps each row as its line of text and splits only the rows that a lookup uses,
# since split rows take about 85 MB per table of 64,000 rows. For each node it keeps the
# falling branch of gm/ID as {first index, maximum, minimum, values}.
# the lines of a table whose header names the kit and device asked for
proc ::ronotasizer::tables::identified_lines {path kind kit_name device} {
    if {![file readable $path]} {
        error "$kind $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    set header [header $path [lindex $lines 0]]
    if {[dict get $header kit] ne $kit_name || [dict get $header device] ne $device} {
        error "$kind $path is for kit '[dict get $header kit]' device '[dict get $header device]',\
            not kit '$kit_name' device '$device'"
    }
    return [list $header $lines]
}

proc ::ronotasizer::tables::load {path kit_name device} {
    variable columns
    lassign [identified_lines $path table $kit_name $device] header lines

    # columns by name and order
    set names [split [lindex $lines 1] \t]
    foreach name $columns {
        if {$name ni $names} {
            error "table $path has no column '$name'"
        }
    }
    foreach name $names {
        if {$name ni $columns} {
            error "table $path has the column '$name', which the table format does not have"
        }
    }
    if {$names ne $columns} {
        error "table $path has the columns '[join $names]', not '[join $columns]'"
    }

    set lines [lrange $lines 2 end]
    set rows [rows $path $lines]
    set table [dict create path $path header $header lines $lines {*}[axes $path $rows]]
    dict set table branches [branches $table $rows]
    return $table
}

proc ::ronotasizer::tables::header {path line} {
    if {![regexp {^# written by [^:]+: (.*)$} $line -> words]} {
        error "table $path does not begin with a header '# written by ...: key=value ...'"
    }
    set header [dict create]
    foreach word [regexp -all -inline {\S+} $words] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
            error "table $path has '$word' in its header, which is not a key=value word"
        }
        dict set header $key $value
    }
    foreach key {kit device corner finger_width} {
        if {![dict exists $header $key]} {
            error "table $path has no '$key' in its header"
        }
    }
    set width [dict get $header finger_width]
    if {![finite $width] || $width <= 0} {
        error "table $path has finger_width = '$width' in its header, which is not a positive width"
    }
    return $header
}

# Hold the value against Inf as well, because string is double accepts nan and inf.
proc ::ronotasizer::tables::finite {value} {
    expr {[string is double -strict $value] && $value > -Inf && $value < Inf}
}

proc ::ronotasizer::tables::rows {path lines} {
    variable columns
    set rows {}
    set number 2
    foreach line $lines {
        incr number
        set row [split $line \t]
        if {[llength $row] != [llength $columns]} {
            error "table $path line $number has [llength $row] fields, not [llength $columns]"
        }
        # Test each field here rather than through finite, because a call per field
        # doubles the load time.
        foreach value $row {
            if {!([string is double -strict $value] && $value > -Inf && $value < Inf)} {
                set name [lindex $columns [lsearch -exact $row $value]]
                error "table $path line $number has $name = '$value', which is not a finite number"
            }
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "table $path has no rows"
    }
    return $rows
}

# The first node gives the VGS values, the first length the VDS values and the first row of
# each length the lengths. Every row is then held against the full grid they span.
proc ::ronotasizer::tables::axes {path rows} {
    set first_l [lindex $rows 0 0]
    set first_vds [lindex $rows 0 2]
    set vgs {}
    foreach row $rows {
        if {[lindex $row 0] != $first_l || [lindex $row 2] != $first_vds} {
            break
        }
        lappend vgs [lindex $row 1]
    }
    set vds {}
    for {set index 0} {$index < [llength $rows]} {incr index [llength $vgs]} {
        if {[lindex $rows $index 0] != $first_l} {
            break
        }
        lappend vds [lindex $rows $index 2]
    }
    set lengths {}
    set stride [expr {[llength $vgs] * [llength $vds]}]
    for {set index 0} {$index < [llength $rows]} {incr index $stride} {
        lappend lengths [lindex $rows $index 0]
    }
    ascending $path VGS $vgs 1
    ascending $path VDS $vds [llength $vgs]
    ascending $path L $lengths $stride

    set index 0
    foreach l $lengths {
        foreach d $vds {
            foreach v $vgs {
                if {$index == [llength $rows]} {
                    error "table $path ends at line [expr {$index + 2}], short of the full grid of\
                        [llength $lengths] lengths, [llength $vds] VDS and [llength $vgs] VGS values"
                }
                lassign [lindex $rows $index] row_l row_vgs row_vds
                if {$row_l != $l || $row_vgs != $v || $row_vds != $d} {
                    error "table $path line [expr {$index + 3}] has l = $row_l, vgs = $row_vgs, vds = $row_vds\
                        where the full grid in order has l = $l, vgs = $v, vds = $d"
                }
                incr index
            }
        }
    }
    return [dict create lengths $lengths vds $vds vgs $vgs]
}

proc ::ronotasizer::tables::ascending {path name values stride} {
    set line 3
    foreach previous [lrange $values 0 end-1] value [lrange $values 1 end] {
        incr line $stride
        if {$value <= $previous} {
            error "table $path line $line has $name $value after $previous, so the grid is not in order"
        }
    }
}

proc ::ronotasizer::tables::branches {table rows} {
    variable columns
    set column [lsearch -exact $columns gm_id]
    set count [llength [dict get $table vgs]]
    set branches {}
    for {set first 0} {$first < [llength $rows]} {incr first $count} {
        set gm_id [lmap row [lrange $rows $first [expr {$first + $count - 1}]] {lindex $row $column}]
        set maximum [tcl::mathfunc::max {*}$gm_id]
        set start [lsearch -exact -real $gm_id $maximum]
        set values [lrange $gm_id $start end]
        lappend branches [list $start $maximum [tcl::mathfunc::min {*}$values] $values]
    }
    return $branches
}

# index of the first row of node (i, j)
proc ::ronotasizer::tables::first_row {table i j} {
    return [expr {($i * [llength [dict get $table vds]] + $j) * [llength [dict get $table vgs]]}]
}

proc ::ronotasizer::tables::split_row {table index} {
    return [split [lindex [dict get $table lines] $index] \t]
}

proc ::ronotasizer::tables::check_number {path name value} {
    if {![finite $value]} {
        error "$name '$value' is not a finite number (table $path)"
    }
}

proc ::ronotasizer::tables::check_range {path name value values unit} {
    if {$value < [lindex $values 0] || $value > [lindex $values end]} {
        error "$name $value $unit is outside [lindex $values 0] to [lindex $values end] $unit of table $path"
    }
}

# nodes around a value
proc ::ronotasizer::tables::bracket {values value} {
    set lower [lsearch -bisect -real $values $value]
    set below [lindex $values $lower]
    if {$below == $value} {
        return [list $lower 1.0]
    }
    set above [lindex $values $lower+1]
    set weight [expr {double($value - $below) / ($above - $below)}]
    return [list $lower [expr {1.0 - $weight}] [expr {$lower + 1}] $weight]
}

# crossing on the falling branch
proc ::ronotasizer::tables::crossing {table i j gm_id} {
    set node [expr {$i * [llength [dict get $table vds]] + $j}]
    lassign [lindex [dict get $table branches] $node] start maximum minimum values
    if {$gm_id > $maximum || $gm_id < $minimum} {
        set l [lindex [dict get $table lengths] $i]
        set vds [lindex [dict get $table vds] $j]
        error "gm/ID $gm_id is outside $minimum to $maximum 1/V at L = $l um, VDS = $vds V\
            of table [dict get $table path]"
    }

    set index [expr {[first_row $table $i $j] + $start}]
    foreach value $values {
        if {$value == $gm_id} {
            return [split_row $table $index]
        }
        if {$value < $gm_id} {
            set fraction [expr {($above - $gm_id) / ($above - $value)}]
            set lower [split_row $table [expr {$index - 1}]]
            set upper [split_row $table $index]
            return [lmap a $lower b $upper {expr {(1.0 - $fraction) * $a + $fraction * $b}}]
        }
        set above $value
        incr index
    }
}

# bilinear in L and VDS of the rows that a node command gives
proc ::ronotasizer::tables::blend {table l vds command} {
    variable columns
    set path [dict get $table path]
    check_number $path L $l
    check_number $path VDS $vds
    check_range $path L $l [dict get $table lengths] um
    check_range $path VDS $vds [dict get $table vds] V

    set sums [lrepeat [llength $columns] 0.0]
    foreach {i l_weight} [bracket [dict get $table lengths] $l] {
        foreach {j vds_weight} [bracket [dict get $table vds] $vds] {
            set weight [expr {$l_weight * $vds_weight}]
            set values [{*}$command $table $i $j]
            set sums [lmap sum $sums value $values {expr {$sum + $weight * $value}}]
        }
    }
    set result [dict create]
    foreach name $columns sum $sums {
        dict set result $name $sum
    }
    dict set result l $l
    dict set result vds $vds
    return $result
}

# gm and gds of a looked-up row
proc ::ronotasizer::tables::conductances {table result} {
    if {[dict get $result gm_gds] <= 0} {
        error "gm/gds is [dict get $result gm_gds] at L = [dict get $result l] um,\
            VGS = [dict get $result vgs] V, VDS = [dict get $result vds] V of table [dict get $table path],\
            so gds cannot be formed"
    }
    dict set result gm [expr {[dict get $result gm_id] * [dict get $result id]}]
    dict set result gds [expr {[dict get $result gm] / [dict get $result gm_gds]}]
    return $result
}

proc ::ronotasizer::tables::lookup {table l gm_id vds} {
    check_number [dict get $table path] gm/ID $gm_id
    set result [blend $table $l $vds [list apply {{gm_id table i j} {
        ::ronotasizer::tables::crossing $table $i $j $gm_id
    }} $gm_id]]
    dict set result gm_id $gm_id
    conductances $table $result
}

# a row at a gate voltage, linear in VGS between the grid rows
proc ::ronotasizer::tables::gate_row {vgs table i j} {
    set values [dict get $table vgs]
    if {$vgs < [lindex $values 0] || $vgs > [lindex $values end]} {
        error "VGS $vgs V is outside [lindex $values 0] to [lindex $values end] V of table [dict get $table path]"
    }
    set first [first_row $table $i $j]
    set k [lsearch -bisect -real $values $vgs]
    if {$k == [llength $values] - 1} {
        return [split_row $table [expr {$first + $k}]]
    }
    set fraction [expr {($vgs - [lindex $values $k]) / ([lindex $values $k+1] - [lindex $values $k])}]
    set lower [split_row $table [expr {$first + $k}]]
    set upper [split_row $table [expr {$first + $k + 1}]]
    return [lmap a $lower b $upper {expr {(1.0 - $fraction) * $a + $fraction * $b}}]
}

# The drain current grows about exponentially with VGS below threshold, so the fraction
# between two rows is taken on its logarithm.
proc ::ronotasizer::tables::current_row {id table i j} {
    variable columns
    set column [lsearch -exact $columns id]
    set first [first_row $table $i $j]
    set count [llength [dict get $table vgs]]
    set previous [lindex [split_row $table $first] $column]
    if {$id < $previous} {
        set l [lindex [dict get $table lengths] $i]
        set vds [lindex [dict get $table vds] $j]
        error "ID $id A is below the table's $previous A at L = $l um, VDS = $vds V of table [dict get $table path]"
    }
    for {set k 1} {$k < $count} {incr k} {
        set row [split_row $table [expr {$first + $k}]]
        set value [lindex $row $column]
        if {$value >= $id} {
            if {$value <= $previous} {
                error "ID does not rise with VGS at row [expr {$first + $k + 3}] of table [dict get $table path]"
            }
            set fraction [expr {log($id / $previous) / log($value / $previous)}]
            set lower [split_row $table [expr {$first + $k - 1}]]
            return [lmap a $lower b $row {expr {(1.0 - $fraction) * $a + $fraction * $b}}]
        }
        set previous $value
    }
    set l [lindex [dict get $table lengths] $i]
    set vds [lindex [dict get $table vds] $j]
    error "ID $id A is above the table's $previous A at L = $l um, VDS = $vds V of table [dict get $table path]"
}

proc ::ronotasizer::tables::at_vgs {table l vgs vds} {
    check_number [dict get $table path] VGS $vgs
    set result [blend $table $l $vds [list ::ronotasizer::tables::gate_row $vgs]]
    dict set result vgs $vgs
    conductances $table $result
}

proc ::ronotasizer::tables::at_current {table l id vds} {
    check_number [dict get $table path] ID $id
    if {$id <= 0} {
        error "ID $id A is not a positive current (table [dict get $table path])"
    }
    set result [blend $table $l $vds [list ::ronotasizer::tables::current_row $id]]
    dict set result id $id
    conductances $table $result
}

proc ::ronotasizer::tables::grid {table} {
    dict create \
        lengths [dict get $table lengths] \
        vds [dict get $table vds] \
        vgs [dict get $table vgs] \
        header [dict get $table header]
}

proc ::ronotasizer::tables::node {table l vds} {
    variable columns
    set path [dict get $table path]
    check_number $path L $l
    check_number $path VDS $vds
    set i [lsearch -exact -real [dict get $table lengths] $l]
    if {$i < 0} {
        error "L $l um is not a length of table $path, whose lengths are [join [dict get $table lengths] {, }] um"
    }
    set j [lsearch -exact -real [dict get $table vds] $vds]
    if {$j < 0} {
        error "VDS $vds V is not a VDS value of table $path, whose VDS values are\
            [join [dict get $table vds] {, }] V"
    }

    set first [first_row $table $i $j]
    set rows {}
    for {set index $first} {$index < $first + [llength [dict get $table vgs]]} {incr index} {
        lappend rows [split_row $table $index]
    }
    set result [dict create]
    set column 0
    foreach name $columns {
        dict set result $name [lmap row $rows {lindex $row $column}]
        incr column
    }
    return $result
}
