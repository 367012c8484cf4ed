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
            quantities {id id gm gm gds gds vdsat vdsat cjd capbd}
        }
        pmos {
            l 1 vgs 1.2 vds 0.9
            instance {sky130_fd_pr__pfet_01v8 l=1 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018125 nrs=0.018125}
            vector {@m.x@name.msky130_fd_pr__pfet_01v8[@quantity]}
            quantities {id id gm gm gds gds vdsat vdsat cjd capbd}
        }
    }
    sg13g2 {
        nmos {
            l 0.5 vgs 0.5 vds 0.6
            instance {sg13_lv_nmos w=8u l=0.5u ng=4}
            vector {@n.x@name.nsg13_lv_nmos[@quantity]}
            quantities {id ide gm gm gds gds vdsat vdss cjd cjd}
        }
        pmos {
            l 0.5 vgs 0.6 vds 0.6
            instance {sg13_lv_pmos w=8u l=0.5u ng=4}
            vector {@n.x@name.nsg13_lv_pmos[@quantity]}
            quantities {id ide gm gm gds gds vdsat vdss cjd cjd}
        }
    }
}
set fingers 4
set frequency 1e6
set flicker_frequency 1e3
set thermal_frequency 1e8

# drain of the body sweeps, half the nominal supply
set body_drains {sky130 0.9 sg13g2 0.6}

# one row of a built table at tt, each table loaded once
set loaded [dict create]
proc table_row {kit_name device l vgs vds} {
    global loaded
    if {![dict exists $loaded $kit_name $device]} {
        dict set loaded $kit_name $device [::ronotasizer::tables::kit_table [::ronotasizer::kit::load $kit_name] $device tt]
    }
    set node [::ronotasizer::tables::node [dict get $loaded $kit_name $device] $l $vds]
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
    global checks frequency flicker_frequency thermal_frequency body_drains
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
        set half [dict get $body_drains $kit_name]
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

# named figures of the check device, each as name, table and simulation
proc compare {kit_name device figures names} {
    global checks fingers
    set check [dict get $checks $kit_name $device]
    set row [table_row $kit_name $device [dict get $check l] [dict get $check vgs] [dict get $check vds]]
    set simulated [dict get $figures $device]
    set id [dict get $row id]
    set gm [expr {[dict get $row gm_id] * $id}]
    set pairs [dict create \
        id [list [expr {$fingers * $id}] [expr {abs([dict get $simulated id])}]] \
        gm [list [expr {$fingers * $gm}] [dict get $simulated gm]] \
        gds [list [expr {$fingers * $gm / [dict get $row gm_gds]}] [dict get $simulated gds]] \
        cgg [list [expr {$fingers * [dict get $row cgg]}] [dict get $simulated cgg]] \
        cdg [list [expr {$fingers * [dict get $row cdg]}] [dict get $simulated cdg]] \
        cdrain [list [expr {$fingers * ([dict get $row cdd] + [dict get $row cjd])}] [dict get $simulated cdrain]] \
        cdd [list [expr {$fingers * [dict get $row cdd]}] \
            [expr {[dict get $simulated cdrain] - abs([dict get $simulated cjd])}]] \
        cjd [list [expr {$fingers * [dict get $row cjd]}] [expr {abs([dict get $simulated cjd])}]] \
        vdsat [list [dict get $row vdsat] [expr {abs([dict get $simulated vdsat])}]]]
    set chosen {}
    foreach name $names {
        lappend chosen $name {*}[dict get $pairs $name]
    }
    return $chosen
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
            departures [compare $kit_name $device [dict get $figures $kit_name] {id gm gds}] 0.02
        } -result {}
    }
}

# Cgg and Cdg per finger
foreach kit_name {sky130 sg13g2} {
    foreach device {nmos pmos} {
        test characterise-2.$kit_name.$device "the $kit_name $device table gives the AC gate and drain-gate capacitances within 3 %" -body {
            departures [compare $kit_name $device [dict get $figures $kit_name] {cgg cdg}] 0.03
        } -result {}
    }
}

# The table's device has eight fingers and this one four, so the kit's per-device fringe
# terms differ by a few percent of the small drain capacitance, and SG13G2's cdd lies 3 to 6 %
# below that of four fingers. The junction is the one that ngspice reports at the operating
# point, and cdd is the AC drain capacitance less it. cdd and cjd of the SKY130 NMOS device lie
# 12 % apart, so cdd is held to 8 %.
foreach kit_name {sky130 sg13g2} {
    foreach device {nmos pmos} {
        test characterise-3.$kit_name.$device "the $kit_name $device table gives the drain's AC capacitance, junction included, within 10 %" -body {
            departures [compare $kit_name $device [dict get $figures $kit_name] cdrain] 0.10
        } -result {}

        test characterise-3.$kit_name.$device.cdd "the $kit_name $device table's cdd is the AC drain capacitance less the junction within 8 %" -body {
            departures [compare $kit_name $device [dict get $figures $kit_name] cdd] 0.08
        } -result {}

        test characterise-3.$kit_name.$device.cjd "the $kit_name $device table's cjd is the drain junction capacitance of the operating point within 1 %" -body {
            departures [compare $kit_name $device [dict get $figures $kit_name] cjd] 0.01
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
            departures [compare $kit_name $device [dict get $figures $kit_name] vdsat] 0.02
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
foreach device {nmos pmos} {
    test characterise-8.sky130.$device "the sky130 $device table and ngspice both give a DC gate current of four fingers below 1 fA" -body {
        set check [dict get $checks sky130 $device]
        set row [table_row sky130 $device [dict get $check l] [dict get $check vgs] [dict get $check vds]]
        set above {}
        foreach {name value} [list table [expr {$fingers * [dict get $row ig]}] ngspice [dict get $figures sky130 $device ig]] {
            if {!($value < 1e-15)} {
                lappend above "$name $value A"
            }
        }
        set above
    } -result {}
}
foreach device {nmos pmos} {
    test characterise-8.sg13g2.$device "the sg13g2 $device table gives the DC gate current of four fingers within 2 %" -body {
        set check [dict get $checks sg13g2 $device]
        set row [table_row sg13g2 $device [dict get $check l] [dict get $check vgs] [dict get $check vds]]
        departures [list ig [expr {$fingers * [dict get $row ig]}] [dict get $figures sg13g2 $device ig]] 0.02
    } -result {}
}

# derived column
test characterise-6.1 {fT of a row is gm over 2 pi Cgg of the same row} -body {
    set row [table_row sky130 nmos 1 0.6 0.9]
    set gm [expr {[dict get $row gm_id] * [dict get $row id]}]
    expr {abs([dict get $row ft] / ($gm / (2 * acos(-1) * [dict get $row cgg])) - 1) < 1e-4}
} -result 1

# characteriser inputs
test characterise-7.1 {characterising an unknown kit exits with status 1 and the names of the kits} -body {
    set status [catch {exec tclsh [file join $root bin ronotasizer] characterise nokit 2>@1} output options]
    list $status [lrange [dict get $options -errorcode] 0 0] [lindex [dict get $options -errorcode] 2] $output
} -match glob -result {1 CHILDSTATUS 1 {ronotasizer: unknown kit 'nokit': the kits are sg13g2, sky130*}}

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

test characterise-7.4 {a model library that is missing fails the table with ngspice's message and writes no table} -body {
    set kit [::ronotasizer::kit::load sky130]
    dict set kit name nokit
    dict set kit tables [file join $work nokit]
    dict set kit models library [file join $work absent.lib]
    set status [catch {::ronotasizer::characterise::table $kit nmos tt} message]
    list $status $message [file exists [file join $work nokit nmos_tt.tsv]]
} -match glob -result {1 {ngspice failed on deck.spice in */nokit/run/nmos_tt: *Could not find library file */absent.lib*} 0}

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

# drain voltage of the body sweep
proc body_drain_at {vdd} {
    set kit [::ronotasizer::kit::load sky130]
    dict set kit vdd $vdd
    ::ronotasizer::characterise::body_drain $kit
}

test characterise-11.1 {the body sweep's drain is half the nominal supply of each kit} -body {
    list [::ronotasizer::characterise::body_drain [::ronotasizer::kit::load sky130]] \
        [::ronotasizer::characterise::body_drain [::ronotasizer::kit::load sg13g2]]
} -result {900 600}

test characterise-11.2 {a half supply just under or just over the midpoint of two drain voltages takes the nearer, and the midpoint the lower} -body {
    lmap vdd {1.849 1.851 1.85} {body_drain_at $vdd}
} -result {900 950 900}

test characterise-11.3 {a half supply at either end of the swept VDS passes and one just outside fails} -body {
    list [body_drain_at 0.1] [catch {body_drain_at 0.099} low] $low [body_drain_at 3.9] [catch {body_drain_at 3.901} high] $high
} -result {50 1 {half the supply of kit sky130, 49.5 mV, is outside the swept VDS of 50 to 1950 mV} 1950 1 {half the supply of kit sky130, 1950.5 mV, is outside the swept VDS of 50 to 1950 mV}}

test characterise-11.4 {a kit description without vdd, or with a garbled, nan or zero one, fails} -body {
    set kit [::ronotasizer::kit::load sky130]
    set missing [catch {::ronotasizer::characterise::body_drain [dict remove $kit vdd]} message]
    set messages [list $missing $message]
    foreach vdd {1.8V nan 0} {
        lappend messages [catch {body_drain_at $vdd} message] $message
    }
    set messages
} -result {1 {kit description sky130 has no 'vdd', which the body sweep needs}\
    1 {kit description sky130 has vdd = '1.8V', which is not a positive supply}\
    1 {kit description sky130 has vdd = 'nan', which is not a positive supply}\
    1 {kit description sky130 has vdd = '0', which is not a positive supply}}

# Small tables of SG13G2 at ss_hot, one length on a coarse grid, built here by the
# characteriser's own procedures. The steps are set for the build and put back after it,
# and the top of the sweep is a whole number of both steps.
set small_kit [::ronotasizer::kit::load sg13g2]
dict set small_kit lengths {1}
dict set small_kit characterisation supply_max 1.2
dict set small_kit tables [file join $work small]
set small_steps {vgs_step 0.2 vds_step 0.15 noise_vgs_every 2}
set small_gates {0.4 0.8 1.2}
set small_drains {0.15 0.6 1.2}
set small_instances {
    nmos {sg13_lv_nmos w=16u l=1u ng=8}
    pmos {sg13_lv_pmos w=16u l=1u ng=8}
}

proc build_small {} {
    global small_kit small_steps
    file delete -force [dict get $small_kit tables]
    set saved {}
    foreach {name value} $small_steps {
        dict set saved $name [set ::ronotasizer::characterise::$name]
        set ::ronotasizer::characterise::$name $value
    }
    try {
        foreach device {nmos pmos} {
            ::ronotasizer::characterise::table $small_kit $device ss_hot
        }
    } finally {
        dict for {name value} $saved {
            set ::ronotasizer::characterise::$name $value
        }
    }
}

# The same eight fingers on sources of their own for each figure: gate driven, drain driven,
# drain fed through an inductor for the noise, and the body 0.3 and 0.6 V past the source with
# the drain at half the supply. The noise is read at 1 kHz and 10 MHz, not 100 MHz, because
# the PMOS device's noise in triode falls by 16 % from 10 to 100 MHz.
proc small_bench {} {
    global small_kit small_instances small_gates small_drains work frequency flicker_frequency body_drains
    set lines [list "* second simulation of the small SG13G2 tables at ss_hot"]
    lappend lines ".lib [::ronotasizer::kit::path [dict get $small_kit models library]] mos_ss" ".temp 125"
    foreach device {nmos pmos} {
        set sign [expr {$device eq "nmos" ? 1 : -1}]
        set instance [dict get $small_instances $device]
        lappend lines "vga$device ga$device 0 dc 0 ac 1" "vda$device da$device 0 dc 0" \
            "xa$device da$device ga$device 0 0 $instance"
        lappend lines "vgb$device gb$device 0 dc 0" "vdb$device db$device 0 dc 0 ac 1" \
            "xb$device db$device gb$device 0 0 $instance"
        lappend lines "vgn$device gn$device 0 dc 0 ac 1" "vf$device f$device 0 dc 0" "lf$device f$device dn$device 1e9" \
            "rl$device dn$device l$device 1e4 noisy=0" "cl$device l$device 0 1" "xn$device dn$device gn$device 0 0 $instance"
        foreach vsb {3 6} {
            lappend lines "vgs$vsb$device gs$vsb$device 0 dc 0" "vds$vsb$device ds$vsb$device 0 dc [expr {$sign * [dict get $body_drains sg13g2]}]" \
                "vbs$vsb$device bs$vsb$device 0 dc [expr {-$sign * $vsb / 10.0}]" \
                "xs$vsb$device ds$vsb$device gs$vsb$device 0 bs$vsb$device $instance"
        }
    }

    lappend lines .control
    set omega "(2*pi*$frequency)"
    foreach vgs $small_gates {
        foreach vds $small_drains {
            foreach device {nmos pmos} {
                set sign [expr {$device eq "nmos" ? 1 : -1}]
                foreach source [list vga$device vgb$device vgn$device vgs3$device vgs6$device] {
                    lappend lines "alter $source dc = [expr {$sign * $vgs}]"
                }
                foreach source [list vda$device vdb$device vf$device] {
                    lappend lines "alter $source dc = [expr {$sign * $vds}]"
                }
            }
            lappend lines "echo point $vgs $vds" op
            foreach device {nmos pmos} {
                lappend lines "print i(vda$device) i(vga$device) i(vds3$device) i(vds6$device)\
                    @n.xa$device.nsg13_lv_$device\[vdss\] @n.xb$device.nsg13_lv_$device\[cjd\]"
            }
            lappend lines "ac lin 1 $frequency $frequency"
            foreach device {nmos pmos} {
                lappend lines "let gm_$device = abs(real(i(vda$device)))" "let cgg_$device = abs(imag(i(vga$device)))/$omega" \
                    "let cdg_$device = abs(imag(i(vda$device)))/$omega" "let gds_$device = abs(real(i(vdb$device)))" \
                    "let cdrain_$device = abs(imag(i(vdb$device)))/$omega" \
                    "print gm_$device cgg_$device cdg_$device gds_$device cdrain_$device"
            }
            foreach device {nmos pmos} {
                lappend lines "noise v(dn$device) vgn$device lin 2 $flicker_frequency 1e7" "setplot previous" \
                    "let low_$device = inoise_spectrum\[0\]^2" "let high_$device = inoise_spectrum\[1\]^2" \
                    "print low_$device high_$device"
            }
            lappend lines "destroy all"
        }
    }
    lappend lines .endc .end

    set output [::ronotasizer::kit::simulate $small_kit [file join $work small_bench] bench.spice [join $lines \n]]
    set figures [dict create]
    set point ""
    foreach line [split $output \n] {
        if {[regexp {^point (\S+) (\S+)$} $line -> vgs vds]} {
            set point [list $vgs $vds]
        } elseif {$point ne "" && [regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $point [string tolower $name] $value
        }
    }
    return $figures
}

# one row of a small table
proc small_row {device vgs vds} {
    global small_kit
    set node [::ronotasizer::tables::node [::ronotasizer::tables::kit_table $small_kit $device ss_hot] 1 $vds]
    set index [lsearch -exact -real [dict get $node vgs] $vgs]
    if {$index < 0} {
        error "the small $device table has no row at VGS = $vgs V"
    }
    set row {}
    dict for {column values} $node {
        dict set row $column [lindex $values $index]
    }
    return $row
}

# The flicker noise is taken to fall as 1/f, as PSP's does on SG13G2, so the 10 MHz density
# less a ten-thousandth of the 1 kHz one is the thermal part.
proc small_pairs {device vgs vds} {
    global small_figures boltzmann flicker_frequency
    set row [small_row $device $vgs $vds]
    set figures [dict get $small_figures [list $vgs $vds]]
    set id [expr {abs([dict get $figures i(vda$device)])}]
    set gm [dict get $figures gm_$device]
    set cgg [dict get $figures cgg_$device]
    set junction [expr {abs([dict get $figures @n.xb$device.nsg13_lv_$device\[cjd\]])}]
    set low [dict get $figures low_$device]
    set share [expr {$flicker_frequency / 1e7}]
    set thermal [expr {([dict get $figures high_$device] - $share * $low) / (1 - $share)}]
    set kelvin [expr {125 + 273.15}]
    set exact [list \
        id [expr {$id / 8}] \
        gm_id [expr {$gm / $id}] \
        gm_gds [expr {$gm / [dict get $figures gds_$device]}] \
        vdsat [expr {abs([dict get $figures @n.xa$device.nsg13_lv_$device\[vdss\]])}]]
    set close [list \
        ft [expr {$gm / (2 * acos(-1) * $cgg)}] \
        cgg [expr {$cgg / 8}] \
        cdd [expr {([dict get $figures cdrain_$device] - $junction) / 8}] \
        cdg [expr {[dict get $figures cdg_$device] / 8}] \
        cjd [expr {$junction / 8}] \
        ig [expr {abs([dict get $figures i(vga$device)]) / 8}] \
        flicker_wl [expr {($low - $thermal) * 16}] \
        gamma [expr {$thermal * $gm / (4 * $boltzmann * $kelvin)}]]
    set pairs {}
    foreach {names tolerance} [list $exact 1e-3 $close 1e-2] {
        foreach {name value} $names {
            lappend pairs [list $name [dict get $row $name] $value $tolerance]
        }
    }
    return $pairs
}

set small_failure ""
if {[catch build_small message]} {
    set small_failure $message
}
set small_figures [small_bench]

test characterise-12.1 {the small tables build with one length, the coarse grid, and the corner's process and temperature in their headers} -body {
    if {$small_failure ne ""} {
        error $small_failure
    }
    lmap device {nmos pmos} {
        set table [::ronotasizer::tables::kit_table $small_kit $device ss_hot]
        set header [dict get $table header]
        set body [::ronotasizer::tables::load_body \
            [::ronotasizer::tables::body_path [dict get $small_kit tables] $device ss_hot] sg13g2 $device]
        list [dict get $table lengths] [dict get $table vgs] [dict get $table vds] [llength [dict get $table lines]] \
            [dict get $header model] [dict get $header process] [dict get $header temp] [dict get $header fingers] \
            [dict get $body lengths] [dict get $body steps] [dict get $body header vds]
    }
} -result [lmap device {nmos pmos} {
    list 1 {0.000 0.200 0.400 0.600 0.800 1.000 1.200} {0.150 0.300 0.450 0.600 0.750 0.900 1.050 1.200} 56 \
        sg13_lv_$device ss 125 8 1 {0.000 0.100 0.200 0.300 0.400 0.500 0.600} 0.600
}]

foreach device {nmos pmos} {
    test characterise-12.2.$device "each column of the small $device table at nine grid points matches the operating point, AC currents and noise of ngspice, within 0.1 % for ID, gm/ID, gm/gds and vdsat and 1 % for the rest" -body {
        set failing {}
        foreach vgs $small_gates {
            foreach vds $small_drains {
                foreach pair [small_pairs $device $vgs $vds] {
                    lassign $pair name table simulated tolerance
                    foreach departure [departures [list $name $table $simulated] $tolerance] {
                        lappend failing "VGS $vgs VDS $vds: $departure"
                    }
                }
            }
        }
        set failing
    } -result {}

    test characterise-12.3.$device "the small $device table's noise columns between the noise grid's points are linear in VGS and VDS" -body {
        set failing {}
        foreach {vgs vds weights} {
            0.600 0.150 {0.5 {0.400 0.150} 0.5 {0.800 0.150}}
            0.800 0.300 {0.666667 {0.800 0.150} 0.333333 {0.800 0.600}}
            1.000 0.900 {0.25 {0.800 0.600} 0.25 {1.200 0.600} 0.25 {0.800 1.200} 0.25 {1.200 1.200}}
        } {
            foreach column {flicker_wl gamma} {
                set blend 0.0
                foreach {weight node} $weights {
                    set blend [expr {$blend + $weight * [dict get [small_row $device {*}$node] $column]}]
                }
                foreach departure [departures [list $column [dict get [small_row $device $vgs $vds] $column] $blend] 1e-5] {
                    lappend failing "VGS $vgs VDS $vds: $departure"
                }
            }
        }
        set failing
    } -result {}

    test characterise-12.4.$device "the small $device body table gives the current of the eight fingers with the body 0.3 and 0.6 V past the source within 0.1 %" -body {
        set body [::ronotasizer::tables::load_body \
            [::ronotasizer::tables::body_path [dict get $small_kit tables] $device ss_hot] sg13g2 $device]
        set failing {}
        foreach {vsb tag} {0.300 3 0.600 6} {
            set curve [dict get $body curves [list 1 $vsb]]
            foreach vgs $small_gates {
                set index [lsearch -exact -real [lmap {gate current} $curve {set gate}] $vgs]
                set table [expr {8 * [lindex $curve [expr {2 * $index + 1}]]}]
                set simulated [expr {abs([dict get $small_figures [list $vgs [lindex $small_drains 0]] i(vds$tag$device)])}]
                foreach departure [departures [list body_id $table $simulated] 1e-3] {
                    lappend failing "VSB $vsb VGS $vgs: $departure"
                }
            }
        }
        set failing
    } -result {}
}

cleanupTests
