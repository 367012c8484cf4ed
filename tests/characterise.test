source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [makeDirectory characterise]
set boltzmann 1.380649e-23
set kelvin 300.15

# Each kit's check device is written out here as its schematic would be, four fingers of
# the unit width, apart from the characteriser's own instance template.
set checks {
    sky130 {
        nmos {
            l 1 vgs 0.6 vds 0.9
            instance {sky130_fd_pr__nfet_01v8 l=1 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018125 nrs=0.018125}
            vector {@m.x@name.msky130_fd_pr__nfet_01v8[@quantity]}
            quantities {id id gm gm gds gds vdsat vdsat}
        }
        pmos {
            l 1 vgs 1.2 vds 0.9
            instance {sky130_fd_pr__pfet_01v8 l=1 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018125 nrs=0.018125}
            vector {@m.x@name.msky130_fd_pr__pfet_01v8[@quantity]}
            quantities {id id gm gm gds gds vdsat vdsat}
        }
    }
    sg13g2 {
        nmos {
            l 0.5 vgs 0.5 vds 0.6
            instance {sg13_lv_nmos w=8u l=0.5u ng=4}
            vector {@n.x@name.nsg13_lv_nmos[@quantity]}
            quantities {id ide gm gm gds gds vdsat vdss}
        }
        pmos {
            l 0.5 vgs 0.6 vds 0.6
            instance {sg13_lv_pmos w=8u l=0.5u ng=4}
            vector {@n.x@name.nsg13_lv_pmos[@quantity]}
            quantities {id ide gm gm gds gds vdsat vdss}
        }
    }
}
set fingers 4
set frequency 1e6
set flicker_frequency 1e3
set thermal_frequency 1e8

# one row of a built table at tt
proc table_row {kit_name device l vgs vds} {
    set table [::ronotasizer::tables::kit_table [::ronotasizer::kit::load $kit_name] $device tt]
    set node [::ronotasizer::tables::node $table $l $vds]
    set index [lsearch -exact -real [dict get $node vgs] $vgs]
    if {$index < 0} {
        error "the $kit_name $device table has no row at VGS = $vgs V"
    }
    set row {}
    dict for {column values} $node {
        dict set row $column [lindex $values $index]
    }
    return $row
}

# Operating point and capacitances of the check devices with their terminals on sources,
# then the noise of copies whose drains are fed through an inductor and loaded by a
# noiseless resistor, referred to the gate by ngspice.
proc bench {kit_name} {
    global checks frequency flicker_frequency thermal_frequency
    set kit [::ronotasizer::kit::load $kit_name]
    set lines [list "* second simulation of the $kit_name tables"]
    lappend lines ".lib [::ronotasizer::kit::path [dict get $kit models library]] [dict get $kit models corners tt]"
    lappend lines ".temp 27"
    set prints {}
    foreach device {nmos pmos} {
        set check [dict get $checks $kit_name $device]
        set sign [expr {$device eq "nmos" ? 1 : -1}]
        set vgs [expr {$sign * [dict get $check vgs]}]
        set vds [expr {$sign * [dict get $check vds]}]
        lappend lines "vg$device g$device 0 dc $vgs ac 0" "vd$device d$device 0 dc $vds ac 0"
        lappend lines "xop$device d$device g$device 0 0 [dict get $check instance]"
        set half [expr {[::ronotasizer::characterise::body_drain $kit] / 1000.0}]
        lappend lines "vbody$device b$device 0 dc [expr {-$sign * 0.3}]" "vdbody$device db$device 0 dc [expr {$sign * $half}]"
        lappend lines "vgbody$device gb$device 0 dc $vgs"
        lappend lines "xbody$device db$device gb$device 0 b$device [dict get $check instance]"
        set id_quantity [lindex [dict get $check quantities] 1]
        lappend prints [string map [list @name body$device @quantity $id_quantity] [dict get $check vector]]
        lappend lines "vgn$device gn$device 0 dc $vgs ac 1" "vf$device f$device 0 dc $vds"
        lappend lines "lf$device f$device dn$device 1e9" "rl$device dn$device l$device 1e4 noisy=0"
        lappend lines "cl$device l$device 0 1"
        lappend lines "xnoise$device dn$device gn$device 0 0 [dict get $check instance]"
        foreach {name quantity} [dict get $check quantities] {
            lappend prints [string map [list @name op$device @quantity $quantity] [dict get $check vector]]
        }
    }
    lappend lines .control op "print [join $prints]" "print i(vgnmos) i(vgpmos)"
    set omega "(2*pi*$frequency)"
    lappend lines "alter vgnmos ac = 1" "alter vgpmos ac = 1" "ac lin 1 $frequency $frequency"
    foreach device {nmos pmos} {
        lappend lines "let cgg_$device = abs(imag(i(vg$device)))/$omega"
        lappend lines "let cdg_$device = abs(imag(i(vd$device)))/$omega"
    }
    lappend lines "print cgg_nmos cdg_nmos cgg_pmos cdg_pmos"
    lappend lines "alter vgnmos ac = 0" "alter vgpmos ac = 0" "alter vdnmos ac = 1" "alter vdpmos ac = 1"
    lappend lines "ac lin 1 $frequency $frequency"
    foreach device {nmos pmos} {
        lappend lines "let cdrain_$device = abs(imag(i(vd$device)))/$omega"
    }
    lappend lines "print cdrain_nmos cdrain_pmos"
    foreach device {nmos pmos} {
        lappend lines "noise v(dn$device) vgn$device lin 2 $flicker_frequency $thermal_frequency" "setplot previous"
        lappend lines "let flicker_$device = inoise_spectrum\[0\]^2" "let thermal_$device = inoise_spectrum\[1\]^2"
        lappend lines "print flicker_$device thermal_$device"
    }
    lappend lines .endc .end

    set output [::ronotasizer::kit::simulate $kit [file join $::work $kit_name] bench.spice [join $lines \n]]

    set values {}
    foreach {line name value} [regexp -all -inline -line {^(\S+) = (\S+)$} $output] {
        dict set values [string tolower $name] $value
    }
    set figures {}
    foreach device {nmos pmos} {
        foreach {name quantity} [dict get $checks $kit_name $device quantities] {
            set vector [string tolower [string map [list @name op$device @quantity $quantity] \
                [dict get $checks $kit_name $device vector]]]
            dict set figures $device $name [dict get $values $vector]
        }
        foreach name {cgg cdg cdrain flicker thermal} {
            dict set figures $device $name [dict get $values ${name}_$device]
        }
        dict set figures $device ig [expr {abs([dict get $values i(vg$device)])}]
        set id_quantity [lindex [dict get $checks $kit_name $device quantities] 1]
        set vector [string tolower [string map [list @name body$device @quantity $id_quantity] \
            [dict get $checks $kit_name $device vector]]]
        dict set figures $device body_id [expr {abs([dict get $values $vector])}]
    }
    return $figures
}

# relative error of table against simulation, the names whose error passes the tolerance
proc departures {pairs tolerance} {
    set failing {}
    foreach {name table simulated} $pairs {
        set error [expr {abs($table - $simulated) / abs($simulated)}]
        if {$error > $tolerance} {
            lappend failing [format "%s %.4g against %.4g (%.1f %%)" $name $table $simulated [expr {100 * $error}]]
        }
    }
    return $failing
}

proc compare {kit_name device figures} {
    global checks fingers
    set check [dict get $checks $kit_name $device]
    set row [table_row $kit_name $device [dict get $check l] [dict get $check vgs] [dict get $check vds]]
    set simulated [dict get $figures $device]
    set id [dict get $row id]
    set gm [expr {[dict get $row gm_id] * $id}]
    return [list \
        id [expr {$fingers * $id}] [expr {abs([dict get $simulated id])}] \
        gm [expr {$fingers * $gm}] [dict get $simulated gm] \
        gds [expr {$fingers * $gm / [dict get $row gm_gds]}] [dict get $simulated gds] \
        cgg [expr {$fingers * [dict get $row cgg]}] [dict get $simulated cgg] \
        cdg [expr {$fingers * [dict get $row cdg]}] [dict get $simulated cdg] \
        cdrain [expr {$fingers * ([dict get $row cdd] + [dict get $row cjd])}] [dict get $simulated cdrain] \
        vdsat [dict get $row vdsat] [expr {abs([dict get $simulated vdsat])}]]
}

# input-referred flicker and thermal densities that the row predicts for the check device
proc predicted_noise {kit_name device} {
    global checks fingers boltzmann kelvin flicker_frequency thermal_frequency
    set check [dict get $checks $kit_name $device]
    set row [table_row $kit_name $device [dict get $check l] [dict get $check vgs] [dict get $check vds]]
    set width [expr {$fingers * [dict get [::ronotasizer::kit::load $kit_name] finger_width]}]
    set gm [expr {$fingers * [dict get $row gm_id] * [dict get $row id]}]
    set thermal [expr {4 * $boltzmann * $kelvin * [dict get $row gamma] / $gm}]
    set flicker [expr {[dict get $row flicker_wl] / ($width * [dict get $check l])}]
    return [list $flicker $thermal]
}

set figures [dict create]
foreach kit_name {sky130 sg13g2} {
    dict set figures $kit_name [bench $kit_name]
}

# operating point of a multi-finger device
foreach kit_name {sky130 sg13g2} {
    foreach device {nmos pmos} {
        test characterise-1.$kit_name.$device "the $kit_name $device table gives ID, gm and gds of four fingers within 2 %" -body {
            departures [lrange [compare $kit_name $device [dict get $figures $kit_name]] 0 8] 0.02
        } -result {}
    }
}

# Cgg and Cdg per finger
foreach kit_name {sky130 sg13g2} {
    foreach device {nmos pmos} {
        test characterise-2.$kit_name.$device "the $kit_name $device table gives the AC gate and drain-gate capacitances within 3 %" -body {
            departures [lrange [compare $kit_name $device [dict get $figures $kit_name]] 9 14] 0.03
        } -result {}
    }
}

# The table's device has eight fingers and this one four, so the kit's per-device fringe
# terms differ by a few percent of the small drain capacitance.
foreach kit_name {sky130 sg13g2} {
    foreach device {nmos pmos} {
        test characterise-3.$kit_name.$device "the $kit_name $device table gives the drain's AC capacitance, junction included, within 10 %" -body {
            departures [lrange [compare $kit_name $device [dict get $figures $kit_name]] 15 17] 0.10
        } -result {}
    }
}

# noise of one transistor
foreach kit_name {sky130 sg13g2} {
    foreach device {nmos pmos} {
        test characterise-4.$kit_name.$device "the $kit_name $device table gives the gate-referred noise at 1 kHz within 10 %" -body {
            lassign [predicted_noise $kit_name $device] flicker thermal
            set simulated [dict get $figures $kit_name $device flicker]
            departures [list noise [expr {$flicker + $thermal}] $simulated] 0.10
        } -result {}

        test characterise-5.$kit_name.$device "the $kit_name $device table's thermal factor gives the gate-referred noise at 100 MHz within 10 %" -body {
            lassign [predicted_noise $kit_name $device] flicker thermal
            set residual [expr {$flicker * $::flicker_frequency / $::thermal_frequency}]
            set simulated [dict get $figures $kit_name $device thermal]
            departures [list thermal [expr {$thermal + $residual}] $simulated] 0.10
        } -result {}
    }
}

# saturation voltage
foreach kit_name {sky130 sg13g2} {
    foreach device {nmos pmos} {
        test characterise-9.$kit_name.$device "the $kit_name $device table gives the saturation voltage of four fingers within 2 %" -body {
            departures [lrange [compare $kit_name $device [dict get $figures $kit_name]] 18 20] 0.02
        } -result {}
    }
}

# body sweep
foreach kit_name {sky130 sg13g2} {
    foreach device {nmos pmos} {
        test characterise-10.$kit_name.$device "the $kit_name $device body table gives the current of four fingers with the body 0.3 V past the source within 2 %" -body {
            set check [dict get $checks $kit_name $device]
            set body [::ronotasizer::tables::load_body [::ronotasizer::tables::body_path $kit_name $device tt] $kit_name $device]
            set curve [dict get $body curves [list [dict get $check l] 0.300]]
            set index [lsearch -exact -real [lmap {vgs id} $curve {set vgs}] [dict get $check vgs]]
            if {$index < 0} {
                error "the body table has no row at VGS = [dict get $check vgs] V"
            }
            set table [expr {$fingers * [lindex $curve [expr {2 * $index + 1}]]}]
            departures [list body_id $table [dict get $figures $kit_name $device body_id]] 0.02
        } -result {}
    }
}

# Gate leakage is left out of the SKY130 models, so there both figures must be below 1 fA.
foreach kit_name {sky130 sg13g2} {
    foreach device {nmos pmos} {
        test characterise-8.$kit_name.$device "the $kit_name $device table gives the DC gate current of four fingers within 2 %" -body {
            set check [dict get $checks $kit_name $device]
            set row [table_row $kit_name $device [dict get $check l] [dict get $check vgs] [dict get $check vds]]
            set table [expr {$fingers * [dict get $row ig]}]
            set simulated [dict get $figures $kit_name $device ig]
            if {$table < 1e-15 && $simulated < 1e-15} {
                return {}
            }
            departures [list ig $table $simulated] 0.02
        } -result {}
    }
}

# derived column
test characterise-6.1 {fT of a row is gm over 2 pi Cgg of the same row} -body {
    set row [table_row sky130 nmos 1 0.6 0.9]
    set gm [expr {[dict get $row gm_id] * [dict get $row id]}]
    expr {abs([dict get $row ft] / ($gm / (2 * acos(-1) * [dict get $row cgg])) - 1) < 1e-4}
} -result 1

# characteriser inputs
test characterise-7.1 {characterising an unknown kit stops with the names of the kits} -body {
    catch {exec tclsh [file join $root bin ronotasizer] characterise nokit 2>@1} output
    set output
} -match glob -result {ronotasizer: unknown kit 'nokit': the kits are sg13g2, sky130*}

test characterise-7.2 {a sweep line with a garbled number or a field missing fails} -body {
    set path [file join $work sweep.txt]
    set channel [open $path w]
    puts $channel " 0.0 1.0 2.0\n 0.01 1.1 2.x"
    close $channel
    set garbled [catch {::ronotasizer::characterise::sweep_rows $path 2} first]
    set channel [open $path w]
    puts $channel " 0.0 1.0 2.0\n 0.01 1.1"
    close $channel
    set short [catch {::ronotasizer::characterise::sweep_rows $path 2} second]
    list $garbled $first $short $second
} -match glob -result {1 {*'2.x' is not a finite number} 1 {*a line has 2 fields, not 3*}}

test characterise-7.3 {noise output without a point, without a vector or with a garbled value fails} -body {
    set grid {vgs {0 10} vds {50 100} noise_vgs {0 10} noise_vds {50}}
    set whole "noise point 0.000 0.050\nflicker = 1e-10\nnoise point 0.010 0.050\nflicker = 2e-10\n"
    set good [::ronotasizer::characterise::noise_points $whole flicker $grid]
    set missing [catch {::ronotasizer::characterise::noise_points [string range $whole 0 39] flicker $grid} first]
    set absent [catch {::ronotasizer::characterise::noise_points $whole {flicker thermal} $grid} second]
    set garbled [catch {::ronotasizer::characterise::noise_points [string map {2e-10 nan} $whole] flicker $grid} third]
    list [dict get $good {0.010 0.050} flicker] $missing $first $absent $second $garbled $third
} -match glob -result {2e-10 1 {*no noise for VGS = 0.010 V, VDS = 0.050 V} 1 {*no thermal for VGS = 0.000 V*} 1 {*printed 'nan' for flicker}}

test characterise-7.4 {a model library that ngspice cannot read fails the table} -body {
    set kit [::ronotasizer::kit::load sky130]
    dict set kit name nokit
    dict set kit models library [file join $work absent.lib]
    set status [catch {::ronotasizer::characterise::table $kit nmos tt} message]
    file delete -force [file join $root build tables nokit]
    list $status $message
} -match glob -result {1 *}

test characterise-7.5 {the interval of a value is found at the ends, on a node and between nodes} -body {
    set nodes {50 100 200 400}
    list [::ronotasizer::characterise::bracket $nodes 50] [::ronotasizer::characterise::bracket $nodes 150] \
        [::ronotasizer::characterise::bracket $nodes 200] [::ronotasizer::characterise::bracket $nodes 400]
} -result {{0 0.0} {1 0.5} {2 0.0} {2 1.0}}

test characterise-7.6 {the grids reach the sweep's top and the noise grids are parts of them} -body {
    set grid [::ronotasizer::characterise::grid [::ronotasizer::kit::load sky130]]
    set inside 1
    foreach {coarse fine} {noise_vgs vgs noise_vds vds} {
        foreach value [dict get $grid $coarse] {
            if {$value ni [dict get $grid $fine]} {
                set inside 0
            }
        }
    }
    list [llength [dict get $grid vgs]] [lindex [dict get $grid vgs] end] [llength [dict get $grid vds]] \
        [lindex [dict get $grid vds] end] [lindex [dict get $grid noise_vgs] end] $inside
} -result {199 1980 39 1950 1980 1}

cleanupTests
