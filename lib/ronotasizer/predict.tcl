namespace eval ::ronotasizer::predict {
    # iterations of each bias loop, and the change in volts at which it has settled
    variable passes 60
    variable settled 1e-5

    # the prediction check's tolerances, relative except the gain's
    variable tolerances {gm_in {0.10 relative} gain_db {3 dB} ugbw_mhz {0.20 relative} vn_1k_nv {0.20 relative}}
    variable names {gm_in {gm of the input pair} gain_db gain ugbw_mhz {unity-gain frequency} vn_1k_nv {noise at 1 kHz}}

    # predictor figure of each specification figure that it has a model for
    variable models {ac.gain_db gain_db ac.ugbw_mhz ugbw_mhz ac.pm_deg pm_deg noise.vn_1k_nv vn_1k_nv op.idd_ua idd_ua}
}

proc ::ronotasizer::predict::table {state name} {
    dict get $state tables [dict get [::ronotasizer::fdota::device $name] type]
}

proc ::ronotasizer::predict::entry {state name} {
    dict get $state sizing devices $name
}

# row of a device at its gate and drain voltage magnitudes
proc ::ronotasizer::predict::at_vgs {state name vgs vds} {
    set entry [entry $state $name]
    ::ronotasizer::tables::at_vgs [table $state $name] [dict get $entry l] $vgs $vds
}

proc ::ronotasizer::predict::current {state name vgs vds} {
    expr {[dict get [entry $state $name] nf] * [dict get [at_vgs $state $name $vgs $vds] id]}
}

# Row of a device that carries a current at a drain voltage. A source above the body raises
# VGS by the body table's shift, while the other columns stay those without body bias.
proc ::ronotasizer::predict::at_current {state name current vds {vsb 0}} {
    set entry [entry $state $name]
    set per_finger [expr {double($current) / [dict get $entry nf]}]
    set row [::ronotasizer::tables::at_current [table $state $name] [dict get $entry l] $per_finger $vds]
    if {$vsb > 0} {
        set body [dict get $state bodies [dict get [::ronotasizer::fdota::device $name] type]]
        dict set row vgs [expr {[dict get $row vgs] + [::ronotasizer::tables::body_shift $body \
            [dict get $entry l] $per_finger $vsb]}]
        dict set row vsb $vsb
    }
    return $row
}

# Fixed point of a one-voltage loop, counted in passes. The body runs in the caller's frame
# with the voltage in the variable value.
proc ::ronotasizer::predict::settle {what start body} {
    variable passes
    variable settled
    upvar 1 value value
    set value $start
    for {set pass 0} {$pass < $passes} {incr pass} {
        set next [uplevel 1 $body]
        if {abs($next - $value) < $settled} {
            return $next
        }
        set value $next
    }
    error "the bias of $what did not settle within $passes passes"
}

# gate voltage of a diode-connected device that carries a current
proc ::ronotasizer::predict::diode {state name current {vsb 0}} {
    settle $name 0.5 {
        dict get [at_current $state $name $current $value $vsb] vgs
    }
}

# A device whose gate sits on a diode stacked on its drain: VGS = VDS + VGS of the diode.
# The drain voltage that carries the current is found by bisection, since the current rises
# with it.
proc ::ronotasizer::predict::stacked {state name current diode_vgs} {
    variable passes
    set grid [::ronotasizer::tables::grid [table $state $name]]
    set low [lindex [dict get $grid vds] 0]
    set high [expr {min([lindex [dict get $grid vds] end], [lindex [dict get $grid vgs] end] - $diode_vgs)}]
    if {[current $state $name [expr {$low + $diode_vgs}] $low] > $current} {
        error "$name carries more than [format %.4g $current] A even at VDS = $low V, the table's lowest"
    }
    for {set pass 0} {$pass < $passes} {incr pass} {
        set middle [expr {($low + $high) / 2.0}]
        if {[current $state $name [expr {$middle + $diode_vgs}] $middle] > $current} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# DC operating point of fdota from the tables, outputs and inputs at vcm
proc ::ronotasizer::predict::operating_point {state} {
    variable passes
    variable settled
    set vdd [dict get $state vdd]
    set vcm [expr {$vdd * [dict get $state sizing vcm_fraction]}]
    set ibias [dict get $state sizing ibias]
    set half [expr {$vdd / 2.0}]

    # references
    set ib [diode $state MB1 $ibias]
    set vpb [settle vpb [expr {$vdd - 0.8}] {
        expr {$vdd - [diode $state MB3 [current $state MB2 $ib $value]]}
    }]
    set vsg_pb [expr {$vdd - $vpb}]
    set nb [settle nb 0.5 {
        diode $state MB5 [current $state MB4 $vsg_pb [expr {$vdd - $value}]]
    }]
    # The diodes of the cascode stacks sit on the triode devices' drains, above their body.
    set lower 0.0
    set vpc [settle vpc $half {
        set current [current $state MB6 $ib $value]
        set diode_vsg [diode $state MB8 $current $lower]
        set lower [stacked $state MB7 $current $diode_vsg]
        expr {$vdd - $lower - $diode_vsg}
    }]
    set lower 0.0
    set vnc [settle vnc $half {
        set current [current $state MB9 $vsg_pb [expr {$vdd - $value}]]
        set diode_vgs [diode $state MB11 $current $lower]
        set lower [stacked $state MB10 $current $diode_vgs]
        expr {$lower + $diode_vgs}
    }]

    # signal path; the loop over the folding node also settles the tail and the sinks
    set f1 [expr {$vdd - 0.3}]
    set tail 0.3
    set s1 0.3
    for {set pass 0} {$pass < $passes} {incr pass} {
        set tail_current [current $state M0 $ib $tail]
        set input [at_current $state M1 [expr {$tail_current / 2}] [expr {$f1 - $tail}] $tail]
        set next_tail [expr {$vcm - [dict get $input vgs]}]
        set sink_current [current $state M9 $nb $s1]
        set next_s1 [expr {$vnc - [dict get [at_current $state M7 $sink_current [expr {$vcm - $s1}] $s1] vgs]}]
        set next_f1 [expr {$vpc + [dict get [at_current $state M5 $sink_current [expr {$f1 - $vcm}] \
            [expr {$vdd - $f1}]] vgs]}]
        set change [expr {max(abs($next_tail - $tail), abs($next_s1 - $s1), abs($next_f1 - $f1))}]
        set tail $next_tail
        set s1 $next_s1
        set f1 $next_f1
        if {$change < $settled} {
            break
        }
    }
    if {$change >= $settled} {
        error "the bias of the signal path did not settle within $passes passes"
    }

    # The common-mode loop sets the controlled sources to what the folding node needs.
    set fixed_current [current $state M3A $vsg_pb [expr {$vdd - $f1}]]
    set controlled_current [expr {$tail_current / 2 + $sink_current - $fixed_current}]
    if {$controlled_current <= 0} {
        error "the fixed sources carry [format %.4g $fixed_current] A, more than the folding node takes"
    }
    set controlled [at_current $state M3B $controlled_current [expr {$vdd - $f1}]]

    # CMFB tails under the pairs, whose gates sit at vcm
    set ca [settle ca 0.3 {
        set cmfb_current [current $state M15A $ib $value]
        expr {$vcm - [dict get [at_current $state M11 $cmfb_current [expr {$vdd / 2.0}] $value] vgs]}
    }]
    set cmfb_current [current $state M15A $ib $ca]

    # every branch from vdd, the reference included
    set supply [expr {$ibias + [current $state MB2 $ib $vpb] + [current $state MB4 $vsg_pb [expr {$vdd - $nb}]] \
        + [current $state MB6 $ib $vpc] + [current $state MB9 $vsg_pb [expr {$vdd - $vnc}]] \
        + 2 * ($fixed_current + $controlled_current) + 4 * $cmfb_current}]

    dict create vdd $vdd vcm $vcm ib $ib vpb $vpb nb $nb vpc $vpc vnc $vnc tail $tail f1 $f1 s1 $s1 ca $ca \
        supply $supply \
        cmc [expr {$vdd - [dict get $controlled vgs]}] \
        rows [dict create \
            M0 [at_vgs $state M0 $ib $tail] \
            M1 $input \
            M3A [at_vgs $state M3A $vsg_pb [expr {$vdd - $f1}]] \
            M3B $controlled \
            M5 [at_current $state M5 $sink_current [expr {$f1 - $vcm}] [expr {$vdd - $f1}]] \
            M7 [at_current $state M7 $sink_current [expr {$vcm - $s1}] $s1] \
            M9 [at_vgs $state M9 $nb $s1] \
            M15A [at_vgs $state M15A $ib $ca] \
            MB2 [at_vgs $state MB2 $ib $vpb] \
            MB4 [at_vgs $state MB4 $vsg_pb [expr {$vdd - $nb}]] \
            MB6 [at_vgs $state MB6 $ib $vpc] \
            MB9 [at_vgs $state MB9 $vsg_pb [expr {$vdd - $vnc}]]] \
        currents [dict create tail $tail_current fold $sink_current fixed $fixed_current \
            controlled $controlled_current cmfb $cmfb_current]
}

# VDS less the saturation voltage of each device that must stay saturated, with each output
# at the end of its range where that is worse: swing above vcm for the PMOS cascode, below
# it for the NMOS cascode and the CMFB pair's gate
proc ::ronotasizer::predict::margins {point swing} {
    set margins {}
    dict for {name row} [dict get $point rows] {
        set margin [expr {[dict get $row vds] - [dict get $row vdsat]}]
        if {$name in {M5 M7 M15A}} {
            set margin [expr {$margin - $swing}]
        }
        dict set margins $name $margin
    }
    return $margins
}

# total of a per-finger column over a device's fingers
proc ::ronotasizer::predict::whole {state name row column} {
    expr {[dict get [entry $state $name] nf] * [dict get $row $column]}
}

# figures of a sizing at a table corner, with the operating point behind them
proc ::ronotasizer::predict::figures {kit sizing corner vdd cload {cap typical}} {
    set state [dict create kit $kit sizing $sizing vdd $vdd tables {} bodies {}]
    foreach type {nmos pmos} {
        dict set state tables $type [::ronotasizer::tables::kit_table $kit $type $corner]
        dict set state bodies $type [::ronotasizer::tables::load_body \
            [::ronotasizer::tables::body_path [dict get $kit tables] $type $corner] [dict get $kit name] $type]
    }
    set point [operating_point $state]
    set rows [dict get $point rows]
    set g {}
    foreach name {M1 M3A M3B M5 M7 M9} {
        dict set g $name gm [whole $state $name [dict get $rows $name] gm]
        dict set g $name gds [whole $state $name [dict get $rows $name] gds]
    }

    # output resistance of the two cascoded branches
    set source [expr {1.0 / ([dict get $g M1 gds] + [dict get $g M3A gds] + [dict get $g M3B gds])}]
    set up [expr {$source + (1 + [dict get $g M5 gm] * $source) / [dict get $g M5 gds]}]
    set sink [expr {1.0 / [dict get $g M9 gds]}]
    set down [expr {$sink + (1 + [dict get $g M7 gm] * $sink) / [dict get $g M7 gds]}]
    set output [expr {$up * $down / ($up + $down)}]
    set gm_in [dict get $g M1 gm]

    # load of one output: bench, output capacitor, cascode drains and the CMFB gate
    set vcm [dict get $point vcm]
    if {[dict exists $sizing devices MC1 type]} {
        set load [expr {$cload + [::ronotasizer::sizing::mim_capacitance $kit \
            [dict get $sizing devices MC1 w] [dict get $sizing devices MC1 l] $cap]}]
    } else {
        set capacitor [at_vgs $state MC1 $vcm [lindex [dict get [::ronotasizer::tables::grid [dict get $state tables nmos]] vds] 0]]
        set load [expr {$cload + [whole $state MC1 $capacitor cgg]}]
    }
    foreach name {M5 M7} {
        set row [dict get $rows $name]
        set load [expr {$load + [whole $state $name $row cdd] + [whole $state $name $row cjd]}]
    }
    set cmfb [at_current $state M11 [dict get $point currents cmfb] [expr {$vdd / 2.0}]]
    set load [expr {$load + [whole $state M11 $cmfb cgg]}]
    set two_pi [expr {2 * acos(-1)}]
    set ugbw [expr {$gm_in / ($two_pi * $load)}]

    # Phase lag of the folding node and of the input pair's right-half-plane zero at
    # gm_in / Cdg. The cascode's source side is taken as its gate capacitance and one junction.
    # The sinks' drains carry no signal current, so their node adds no pole to the path.
    set fold 0.0
    foreach name {M1 M3A M3B} {
        set row [dict get $rows $name]
        set fold [expr {$fold + [whole $state $name $row cdd] + [whole $state $name $row cjd]}]
    }
    set row [dict get $rows M5]
    set fold [expr {$fold + [whole $state M5 $row cgg] + [whole $state M5 $row cjd]}]
    set pole [expr {[dict get $g M5 gm] / ($two_pi * $fold)}]
    set zero [expr {$gm_in / ($two_pi * [whole $state M1 [dict get $rows M1] cdg])}]
    set margin [expr {90 - (atan($ugbw / $pole) + atan($ugbw / $zero)) * 360 / $two_pi}]

    # noise from the same rows, as the noise model refers it
    set points {}
    foreach {name row} {M1 M1 M2 M1 M3A M3A M4A M3A M3B M3B M4B M3B M9 M9 M10 M9} {
        set fingers [dict get [entry $state $row] nf]
        dict set points $name [dict create gm [whole $state $row [dict get $rows $row] gm] \
            id [expr {$fingers * [dict get $rows $row id]}] vds [dict get $rows $row vds]]
    }
    set noise [::ronotasizer::noise::predict $kit $sizing $points $corner [dict get $state tables]]
    set density [dict get [::ronotasizer::noise::ota_at $noise 1e3] voltage]

    dict create \
        gm_in $gm_in \
        gain_db [expr {20 * log10($gm_in * $output)}] \
        ugbw_mhz [expr {$ugbw / 1e6}] \
        pm_deg $margin \
        vn_1k_nv [expr {sqrt($density) * 1e9}] \
        idd_ua [expr {[dict get $point supply] * 1e6}] \
        margins [margins $point 0] \
        folding_pole $pole zero $zero \
        output_resistance $output load $load operating_point $point
}


# figures outside their tolerance, each as a sentence
proc ::ronotasizer::predict::compare {predicted simulated} {
    variable tolerances
    variable names
    set failures {}
    foreach {figure tolerance} $tolerances {
        foreach source {predicted simulated} {
            if {![dict exists [set $source] $figure] || ![::ronotasizer::tables::finite [dict get [set $source] $figure]]} {
                error "the $source figures have no number for $figure"
            }
        }
        set p [dict get $predicted $figure]
        set s [dict get $simulated $figure]
        lassign $tolerance bound kind
        if {$kind eq "dB"} {
            set off [expr {abs($p - $s)}]
            set text [format "%.2f dB" $off]
        } else {
            set off [expr {abs($p - $s) / abs(double($s))}]
            set text [format "%.1f %%" [expr {100 * $off}]]
        }
        if {$off > $bound} {
            set limit [expr {$kind eq "dB" ? "$bound dB" : "[expr {round(100 * $bound)}] %"}]
            lappend failures [format "%s is %.4g predicted against %.4g simulated, %s apart, more than %s" \
                [dict get $names $figure] $p $s $text $limit]
        }
    }
    return $failures
}

# A value as SPICE writes it, such as 1p, 500fF or 2meg. As in SPICE, a lone trailing F is
# femto, not farad.
proc ::ronotasizer::predict::spice_number {text} {
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpf])?(?:f|v|a|s|hz|ohm|h)?$}
    if {![regexp -nocase $pattern $text -> mantissa suffix]} {
        error "'$text' is not a SPICE number"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 mil 25.4e-6 k 1e3 meg 1e6 g 1e9 t 1e12} [string tolower $suffix]]
    if {![::ronotasizer::tables::finite $mantissa]} {
        error "'$text' is not a SPICE number"
    }
    expr {$mantissa * $scale}
}

# one netlisted bench in its own run folder, and the value of each printed figure
proc ::ronotasizer::predict::run_bench {kit deck folder figures} {
    set text [::ronotasizer::characterise::read_file $deck "the bench"]
    set output [::ronotasizer::kit::simulate $kit $folder [file tail $deck] $text]
    set values {}
    foreach figure $figures {
        if {![regexp -line "^$figure\\s*=\\s*(\\S+)\\s*$" $output -> value] || ![::ronotasizer::tables::finite $value]} {
            error "[file tail $deck] printed no number for $figure in $folder"
        }
        dict set values $figure $value
    }
    return $values
}

# The predictor on a fixed sizing against ngspice on that sizing's schematic at tt. It never
# reads the committed design and does not size, so a fault in the tables or the predictor
# shows as a figure off its tolerance.
proc ::ronotasizer::predict::check {kit_name sizing_path folder} {
    set kit [::ronotasizer::kit::load $kit_name]
    set sizing [::ronotasizer::sizing::load $sizing_path $kit]
    set schematics [file join $folder schematic]
    set netlists [file join $folder netlist]
    file delete -force $schematics $netlists
    ::ronotasizer::schematic::write $kit_name $schematics $sizing_path
    ::ronotasizer::schematic::netlist $kit_name $schematics $netlists

    # the bench's own supply and load
    set text [::ronotasizer::characterise::read_file [file join $netlists tb_ac.spice] "the ac bench"]
    if {![regexp -line {^\.param vdd=(\S+) cload=(\S+)$} $text -> vdd cload]} {
        error "the ac bench of $netlists gives no vdd and cload"
    }

    set predicted [figures $kit $sizing tt [spice_number $vdd] [spice_number $cload]]
    set points [::ronotasizer::noise::operating_point $kit [file join $netlists tb_op.spice] [file join $folder op]]
    set simulated [dict create gm_in [dict get $points M1 gm]]
    set simulated [dict merge $simulated \
        [run_bench $kit [file join $netlists tb_ac.spice] [file join $folder ac] {gain_db ugbw_mhz}] \
        [run_bench $kit [file join $netlists tb_noise.spice] [file join $folder noise] vn_1k_nv]]
    return [dict create predicted $predicted simulated $simulated failures [compare $predicted $simulated]]
}


# signoff's figures of each row and corner, from the values.csv of its last run
proc ::ronotasizer::predict::measured {path} {
    if {![file readable $path]} {
        error "$path is missing: run signoff first"
    }
    set lines [split [string trim [::ronotasizer::characterise::read_file $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not begin with the columns row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path line $number has [llength $fields] fields, not 5"
        }
        lassign $fields row where value unit netlist
        if {![::ronotasizer::tables::finite $value]} {
            error "$path line $number has the value '$value', which is not a number"
        }
        dict set values $row $where [dict create value $value unit $unit netlist $netlist]
    }
    return $values
}

# predicted against measured, for every plain row at every corner of a limits file
proc ::ronotasizer::predict::comparison {limits sizing measured} {
    variable models
    set kit [dict get $limits kit]
    set predicted {}
    dict for {corner settings} [dict get $limits corners] {
        dict set predicted $corner [figures $kit $sizing [dict get $settings table] \
            [dict get $settings vdd] [dict get $settings cload] [dict get $settings cap]]
    }
    set lines {}
    dict for {row spec} [dict get $limits rows] {
        if {[dict exists $spec samples] || [dict exists $spec stretch]} {
            continue
        }
        set figure [dict get $spec figure]
        dict for {corner settings} [dict get $limits corners] {
            if {![dict exists $measured $row $corner]} {
                error "signoff's figures hold no $row at $corner"
            }
            set value [dict get $measured $row $corner value]
            if {![dict exists $models $figure]} {
                lappend lines [list $row $corner - $value - [dict get $measured $row $corner netlist]]
                continue
            }
            set model [dict get $predicted $corner [dict get $models $figure]]
            lappend lines [list $row $corner $model $value [expr {$model / $value}] [dict get $measured $row $corner netlist]]
        }
    }
    return $lines
}
