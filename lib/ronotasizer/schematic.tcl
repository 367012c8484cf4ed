namespace eval ::ronotasizer::schematic {
    variable benches {op ac noise cmloop startup swing}

    variable directions {vdd inout vss inout inp in inn in outp out outn out vcm in ibias in}

    # pin centres of the bench elements, as drawn in xschem's devices library
    variable element_pins {
        vsource.sym {p {0 -30} m {0 30}}
        isource.sym {p {0 -30} m {0 30}}
        capa.sym    {p {0 -30} m {0 30}}
        ind.sym     {p {0 -30} m {0 30}}
        res.sym     {P {0 -30} M {0 30}}
        vcvs.sym    {p {0 -30} m {0 30} cp {-40 -20} cm {-40 20}}
    }
}

proc ::ronotasizer::schematic::number {value} {
    return [format %.6g $value]
}

# escapes of a record body and of a quoted property value
proc ::ronotasizer::schematic::escape {text} {
    return [string map [list \\ \\\\ \{ \\\{ \} \\\}] $text]
}

proc ::ronotasizer::schematic::quoted {text} {
    return "\"[string map [list \\ \\\\ \" \\\"] $text]\""
}

proc ::ronotasizer::schematic::properties {pairs} {
    set words {}
    foreach {key value} $pairs {
        if {[regexp {[\s"\\]} $value]} {
            set value [quoted $value]
        }
        lappend words $key=$value
    }
    return [join $words " "]
}

proc ::ronotasizer::schematic::instance {symbol x y rotation flip pairs} {
    return "C {$symbol} $x $y $rotation $flip {[escape [properties $pairs]]}"
}

# a net label on the pin at offset dx dy from an instance at x y; text away from the symbol
proc ::ronotasizer::schematic::label {counter x y dx dy net} {
    upvar 1 $counter count
    incr count
    set flip [expr {$dx < 0 ? 0 : 1}]
    set position [list [number [expr {$x + $dx}]] [number [expr {$y + $dy}]]]
    return [instance lab_pin.sym {*}$position 0 $flip [list name l$count lab $net]]
}

proc ::ronotasizer::schematic::header {kit_name} {
    return "v {xschem version=3.4.7 file_version=1.2 written by ronotasizer schematic from the $kit_name sizing dictionary}"
}

proc ::ronotasizer::schematic::contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::ronotasizer::schematic::save {path lines} {
    set channel [open $path w]
    fconfigure $channel -translation lf -encoding utf-8
    puts $channel [join $lines \n]
    close $channel
}

# centres of the pin boxes of an xschem symbol, by pin name
proc ::ronotasizer::schematic::symbol_pins {path} {
    if {![file readable $path]} {
        error "xschem symbol $path is missing"
    }
    set pins {}
    foreach {line x1 y1 x2 y2 name} [regexp -all -inline -line \
            {^B 5 (\S+) (\S+) (\S+) (\S+) \{[^\}]*\mname=([^\s\}]+)} [contents $path]] {
        dict set pins $name [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    return $pins
}

proc ::ronotasizer::schematic::port_direction {port} {
    variable directions
    if {![dict exists $directions $port]} {
        error "fdota port $port has no direction for the schematic"
    }
    return [dict get $directions $port]
}

# fdota symbol pins, inputs on the left, outputs on the right, supplies above and below
proc ::ronotasizer::schematic::cell_pins {} {
    set sides {left {} right {} top {} bottom {}}
    set supplies {}
    foreach port $::ronotasizer::fdota::ports {
        switch -- [port_direction $port] {
            in {dict lappend sides left $port}
            out {dict lappend sides right $port}
            inout {lappend supplies $port}
        }
    }
    set half [expr {([llength $supplies] + 1) / 2}]
    dict set sides top [lrange $supplies 0 $half-1]
    dict set sides bottom [lrange $supplies $half end]

    set rows [expr {max([llength [dict get $sides left]], [llength [dict get $sides right]])}]
    set columns [expr {max([llength [dict get $sides top]], [llength [dict get $sides bottom]])}]
    set width [expr {max(80, 40 * $columns) + 40}]
    set height [expr {40 * $rows + 40}]
    set pins {}
    foreach side {left right top bottom} {
        set ports [dict get $sides $side]
        set count [llength $ports]
        set i 0
        foreach port $ports {
            set offset [expr {40 * $i - 20 * ($count - 1)}]
            switch -- $side {
                left {set position [list [expr {-$width / 2 - 40}] $offset]}
                right {set position [list [expr {$width / 2 + 40}] $offset]}
                top {set position [list $offset [expr {-$height / 2 - 40}]]}
                bottom {set position [list $offset [expr {$height / 2 + 40}]]}
            }
            dict set pins $port [list {*}$position $side]
            incr i
        }
    }
    return [list $width $height $pins]
}

proc ::ronotasizer::schematic::cell_symbol {kit_name} {
    lassign [cell_pins] width height pins
    set left [expr {-$width / 2}]
    set top [expr {-$height / 2}]
    set lines [list [header $kit_name] "G {}"]
    lappend lines "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}"
    lappend lines "V {}" "S {}" "E {}"
    lappend lines "L 4 $left $top [expr {-$left}] $top {}" \
        "L 4 [expr {-$left}] $top [expr {-$left}] [expr {-$top}] {}" \
        "L 4 [expr {-$left}] [expr {-$top}] $left [expr {-$top}] {}" \
        "L 4 $left [expr {-$top}] $left $top {}"

    # pins in port order, which sets the order of the subcircuit's ports
    foreach port $::ronotasizer::fdota::ports {
        lassign [dict get $pins $port] x y side
        set direction [port_direction $port]
        lappend lines "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$port dir=$direction}"
        switch -- $side {
            left {
                lappend lines "L 4 $x $y $left $y {}" "T {$port} [expr {$left + 5}] [expr {$y - 6}] 0 0 0.2 0.2 {}"
            }
            right {
                lappend lines "L 4 $x $y [expr {-$left}] $y {}" "T {$port} [expr {-$left - 5}] [expr {$y - 6}] 0 1 0.2 0.2 {}"
            }
            top {
                lappend lines "L 4 $x $y $x $top {}" "T {$port} [expr {$x + 5}] [expr {$top + 5}] 0 0 0.2 0.2 {}"
            }
            bottom {
                lappend lines "L 4 $x $y $x [expr {-$top}] {}" "T {$port} [expr {$x + 5}] [expr {-$top - 17}] 0 0 0.2 0.2 {}"
            }
        }
    }
    lappend lines "T {@symname} $left [expr {$top - 20}] 0 0 0.2 0.2 {}" \
        "T {@name} $left [expr {-$top + 5}] 0 0 0.2 0.2 {}"
    return $lines
}

proc ::ronotasizer::schematic::xschem_key {kit key} {
    ::ronotasizer::kit::key $kit schematic xschem $key
}

# one row of devices for each group of the topology
proc ::ronotasizer::schematic::cell_schematic {kit sizing} {
    set library [::ronotasizer::kit::path [xschem_key $kit library]]
    set lines [list [header [dict get $kit name]] "G {}" "K {}" "V {}" "S {}" "E {}"]
    set count 0

    set i 1
    foreach port $::ronotasizer::fdota::ports {
        set symbol [dict get {in ipin.sym out opin.sym inout iopin.sym} [port_direction $port]]
        lappend lines [instance $symbol -400 [expr {40 * $i}] 0 0 [list name p$i lab $port]]
        incr i
    }

    set rows {}
    foreach {name type group d g s b} $::ronotasizer::fdota::devices {
        dict lappend rows $group $name
    }
    set y 0
    dict for {group names} $rows {
        set x 0
        foreach name $names {
            set device [::ronotasizer::fdota::device $name $sizing]
            set type [dict get $device type]
            set symbol [::ronotasizer::kit::key $kit schematic devices $type symbol]
            set terminals [::ronotasizer::kit::key $kit schematic devices $type terminals]
            set template [::ronotasizer::kit::key $kit schematic devices $type properties]
            set pins [symbol_pins [file join $library $symbol]]

            set l [number [dict get $sizing devices $name l]]
            set nf [expr {[dict exists $sizing devices $name nf] ? [dict get $sizing devices $name nf] : 1}]
            set w [number [::ronotasizer::sizing::width $sizing $kit $name]]
            set ohms [expr {$type eq "res" ? [number [::ronotasizer::sizing::resistance $kit [dict get $sizing devices $name l]]] : ""}]
            set pairs [list name $name]
            foreach {key value} $template {
                lappend pairs $key [string map [list @nf $nf @l $l @w $w @ohms $ohms] $value]
            }
            lappend lines [instance $symbol $x $y 0 0 $pairs]

            foreach {terminal pin} $terminals {
                if {![dict exists $pins $pin]} {
                    error "xschem symbol $symbol has no pin $pin"
                }
                lassign [dict get $pins $pin] px py
                lappend lines [label count $x $y $px $py [dict get $device $terminal]]
            }
            incr x 240
        }
        incr y 200
    }
    return $lines
}

# bench elements as name, symbol, value and pin-to-net pairs
proc ::ronotasizer::schematic::bench_elements {bench sizing} {
    set fraction [number [dict get $sizing vcm_fraction]]
    set ibias [number [dict get $sizing ibias]]
    set vcm "{vdd*$fraction}"

    if {$bench eq "startup"} {
        set elements [list \
            vsup vsource.sym "dc {vdd} pwl(0 0 10u {vdd})" {p vdd m 0} \
            vcm vsource.sym "dc $vcm pwl(0 0 10u $vcm)" {p vcm m 0} \
            ib isource.sym "dc $ibias pwl(0 0 10u $ibias)" {p vdd m ibias}]
    } else {
        set vcm_value [expr {$bench eq "cmloop" ? "dc $vcm ac 1" : $vcm}]
        set elements [list \
            vsup vsource.sym {{vdd}} {p vdd m 0} \
            vcm vsource.sym $vcm_value {p vcm m 0} \
            ib isource.sym $ibias {p vdd m ibias}]
    }
    lappend elements \
        clp capa.sym {{cload}} {p outp m 0} \
        cln capa.sym {{cload}} {p outn m 0}

    switch -- $bench {
        startup {
            lappend elements \
                rfp res.sym 10meg {P outp M inn} \
                rfn res.sym 10meg {P outn M inp}
            return $elements
        }
        swing {
            lappend elements \
                lfp ind.sym 1G {p outp m fbn} \
                vdp vsource.sym {{vdiff/2}} {p fbn m inn} \
                lfn ind.sym 1G {p outn m fbp} \
                vdn vsource.sym {{-vdiff/2}} {p fbp m inp}
        }
        default {
            lappend elements \
                lfp ind.sym 1G {p outp m inn} \
                lfn ind.sym 1G {p outn m inp}
        }
    }
    set vin_value [expr {$bench in {ac noise swing} ? "dc 0 ac 1" : "dc 0"}]
    lappend elements \
        vin vsource.sym $vin_value {p in m 0} \
        ecp vcvs.sym 0.5 {p dp m vcm cp in cm 0} \
        ecn vcvs.sym -0.5 {p dn m vcm cp in cm 0} \
        cip capa.sym 1 {p dp m inp} \
        cin capa.sym 1 {p dn m inn}
    return $elements
}

proc ::ronotasizer::schematic::control_text {bench} {
    set path [file join $::ronotasizer::kit::root lib ronotasizer benches $bench.spice]
    if {![file readable $path]} {
        error "bench control text $path is missing"
    }
    return [string trimright [contents $path] \n]
}

# Models for a standalone run at tt. xschem's tcleval expands PDK_ROOT when it netlists,
# so the schematic holds no path of this machine.
# The kit's MOS library at tt, and the typical sections of any libraries of its passives, which
# the MOS library leaves out on some kits.
proc ::ronotasizer::schematic::model_text {kit} {
    set lines {}
    set libraries [list [list [dict get $kit models library] [dict get $kit models corners tt]]]
    if {[dict exists $kit models passives]} {
        lappend libraries {*}[dict get $kit models passives]
    }
    foreach pair $libraries {
        lassign $pair library section
        lappend lines ".lib [string map [list {$PDK_ROOT} {$::env(PDK_ROOT)}] $library] $section"
    }
    lappend lines ".param vdd=[dict get $kit vdd] cload=1p"
    return [join $lines \n]
}

proc ::ronotasizer::schematic::bench_schematic {bench kit sizing} {
    variable element_pins
    set lines [list [header [dict get $kit name]] "G {}" "K {}" "V {}" "S {}" "E {}"]
    set count 0

    # device under test
    lappend lines [instance fdota.sym 0 0 0 0 {name x1}]
    lassign [cell_pins] width height pins
    foreach port $::ronotasizer::fdota::ports {
        lassign [dict get $pins $port] dx dy
        set net [expr {$port eq "vss" ? 0 : $port}]
        lappend lines [label count 0 0 $dx $dy $net]
    }

    # sources, loads and feedback
    set x -600
    foreach {name symbol value connections} [bench_elements $bench $sizing] {
        lappend lines [instance $symbol $x -500 0 0 [list name $name value $value]]
        foreach {pin net} $connections {
            lassign [dict get $element_pins $symbol $pin] dx dy
            lappend lines [label count $x -500 $dx $dy $net]
        }
        incr x 160
    }

    # simulator text
    set y 300
    if {$bench eq "swing"} {
        lappend lines [instance code_shown.sym -600 $y 0 0 {name defaults only_toplevel false value {.param vdiff=0}}]
        incr y 100
    }
    lappend lines [instance code_shown.sym -600 $y 0 0 [list name models only_toplevel true \
        format "tcleval( @value )" value [model_text $kit]]]
    lappend lines [instance code_shown.sym 0 $y 0 0 [list name control only_toplevel false \
        value [control_text $bench]]]
    return $lines
}

proc ::ronotasizer::schematic::write {kit_name {outdir ""} {sizing_path ""}} {
    variable benches
    set kit [::ronotasizer::kit::load $kit_name]
    if {$sizing_path eq ""} {
        set sizing_path [::ronotasizer::sizing::default_path $kit_name]
    }
    if {$outdir eq ""} {
        set outdir [file join $::ronotasizer::kit::root designs fdota_$kit_name]
    }
    set sizing [::ronotasizer::sizing::load $sizing_path $kit]

    # build every text before writing, so that a failure leaves no partial set
    set files [list \
        fdota.sch [cell_schematic $kit $sizing] \
        fdota.sym [cell_symbol $kit_name]]
    foreach bench $benches {
        lappend files tb_$bench.sch [bench_schematic $bench $kit $sizing]
    }
    file mkdir $outdir
    set written {}
    foreach {name lines} $files {
        set path [file join $outdir $name]
        save $path $lines
        lappend written $path
    }
    return $written
}

# one xschem run per schematic, fdota.sch as the LVS netlist and the benches as decks
proc ::ronotasizer::schematic::netlist {kit_name schdir builddir} {
    variable benches
    set kit [::ronotasizer::kit::load $kit_name]
    set xschem [auto_execok xschem]
    if {$xschem eq ""} {
        error "xschem is not on PATH, so $schdir cannot be netlisted"
    }
    set rc [::ronotasizer::kit::path [xschem_key $kit rc]]
    set builddir [file normalize $builddir]
    file mkdir $builddir

    # Make HOME/.xschem first, because xschem runs started together in an empty HOME can
    # exit 1 with no netlist.
    file mkdir [file join $::env(HOME) .xschem]

    set written {}
    foreach name [list fdota {*}[lmap bench $benches {string cat tb_ $bench}]] {
        set source [file join $schdir $name.sch]
        set target [file join $builddir $name.spice]
        if {![file readable $source]} {
            error "schematic $source is missing"
        }
        set options {set undo_type memory}
        if {$name eq "fdota"} {
            append options {; set lvs_netlist 1}
        }
        file delete $target

        # Run xschem in the schematic folder. It looks for fdota.sym, which is in no library
        # folder, in its working folder.
        set command [list {*}$xschem -n -s -q -x --rcfile $rc --tcl $options -o $builddir -N $name.spice $name.sch]
        set here [pwd]
        cd $schdir
        set failed [catch {exec {*}$command 2>@1} output]
        cd $here
        if {$failed} {
            error "xschem failed on $source: $output"
        }
        if {![file exists $target]} {
            error "xschem left no netlist $target for $source: $output"
        }
        if {[regexp -line {^\*\s*(\S+).*IS MISSING} [contents $target] -> instance]} {
            error "xschem netlisted $source without the symbol of $instance"
        }
        lappend written $target
    }
    return $written
}
