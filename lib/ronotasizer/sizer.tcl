namespace eval ::ronotasizer::sizer {
    # row model of each specification figure
    variable models {
        ac.gain_db gain
        ac.ugbw_mhz ugbw
        ac.pm_deg phase_margin
        noise.vn_1k_nv noise
        op.cm_error_mv cm_error
        op.idd_ua supply_current
        cmloop.cm_pm_deg cm_phase_margin
        swing.cm_error_swing_mv cm_error_swing
        swing.gain_swing_db gain_swing
        swing.pm_swing_deg phase_margin_swing
    }

    # figures of the project's rows that only the benches judge
    variable simulated_only {startup.startup_ok startup.settle_us}

    # Design rules of the plan, not limits of a table: saturation voltage plus 50 mV on every
    # stack, each CMFB device keeping 30 % of its tail current at the end of the output range,
    # four sigma of mismatch on the common-mode error of a mismatch row, and a vcm window of
    # at least a hundredth of the supply before a bias combination is judged. The search's own
    # setting follows: how many branches the first dive takes.
    # A mismatch row holds every one of its samples, so three sigma at the limit would fail
    # about one draw of 20 samples in twenty; with four the SKY130 block grew by 8 um2.
    variable rules {headroom 0.05 steering 0.7 sigmas 4 swing 0.2 window 0.01 dives 10}

    # One candidate costs about 12 ms in tclsh with the first stage and the bias bounds shared
    # out over it (runs/sizer_sky130), so 10,000 candidates keep a pass near two minutes on one
    # core.
    variable bound 10000

    # exact evaluations of the bias groups for one signal path before it is given up
    variable tries 10

    # Choices of the search. Currents are in units of ibias. A density is the fingers per unit
    # of current, which each mirror shares with its reference, so that the ratio of finger
    # counts is the ratio of currents.
    variable choices {
        ibias 1e-6
        input_current {4 6 8}
        fold_current {2 4 6}
        controlled_current {2 4}
        in {lengths {1 2 4} densities {2 3 4 6}}
        tail {lengths {2 4 8} densities {1 2}}
        src {lengths {8 12 16 20} densities {1}}
        srcctl {lengths {1 2 4} densities {1 2}}
        pcas {lengths {0.5 1} densities {1 2}}
        ncas {lengths {0.5 1} densities {1 2}}
        sink {lengths {8 12 16 20} densities {1}}
        pstack {lengths {4 8 12 16 20} fingers {1} currents {1 2 3}}
        nstack {lengths {4 8 12 16 20} fingers {1} currents {1 2 3}}
        cmfb {lengths {0.5 1} fingers {1 2 4}}
        cmdeg {lengths {55 109 218}}
        comp {lengths {4} fingers {1 64}}
        mim_step 1
        vcm_step 0.005
    }

    variable cache
    variable count 0
    variable rejected
}

# Relative current error of a mirror's output device against its reference at the same
# gate voltage, from the VGS that each needs at its own drain voltage.
proc ::ronotasizer::sizer::mirror_error {output reference current} {
    expr {[dict get $output gm] / $current * ([dict get $reference vgs] - [dict get $output vgs])}
}

# settings of each corner the sizer evaluates: the table's corners and the crossings
proc ::ronotasizer::sizer::corner_settings {limits} {
    set table_corners {}
    set temperatures {}
    set supplies {}
    dict for {name corner} [dict get $limits corners] {
        foreach key {process table vdd temp cload res cap} {
            if {![dict exists $corner $key]} {
                error "corner $name of the limits has no '$key'"
            }
        }
        lappend temperatures [dict get $corner temp]
        lappend supplies [dict get $corner vdd]
        dict set table_corners $name [dict merge $corner {headroom 1 rows 1}]
    }
    set cold [tcl::mathfunc::min {*}$temperatures]
    set hot [tcl::mathfunc::max {*}$temperatures]
    set low [tcl::mathfunc::min {*}$supplies]
    set typical [lindex [dict values [dict get $limits corners]] 0]

    # The crossings take the slow devices cold and the fast devices hot at the lowest supply.
    # They hold headroom only, as the crossings outside CI do.
    foreach {name process temp} [list ss_cold ss $cold ff_hot ff $hot] {
        set table ""
        foreach {candidate table_process temperature} $::ronotasizer::characterise::corners {
            if {$table_process eq $process && $temperature == $temp} {
                set table $candidate
            }
        }
        if {$table eq "" || [dict exists $table_corners $name]} {
            continue
        }
        set passives {res typical cap typical}
        dict for {other corner} [dict get $limits corners] {
            if {[dict get $corner process] eq $process} {
                set passives [dict filter $corner key res cap]
            }
        }
        dict set table_corners $name [dict merge [dict create process $process table $table vdd $low temp $temp \
            cload [dict get $typical cload] headroom 1 rows 0] $passives]
    }
    return $table_corners
}

# tables, body tables and settings of each corner the sizer evaluates
proc ::ronotasizer::sizer::corners {limits} {
    set kit [dict get $limits kit]
    set table_corners [corner_settings $limits]
    dict for {name corner} $table_corners {
        foreach type {nmos pmos} {
            dict set table_corners $name tables $type [::ronotasizer::tables::kit_table $kit $type [dict get $corner table]]
            dict set table_corners $name bodies $type [::ronotasizer::tables::load_body \
                [::ronotasizer::tables::body_path [dict get $kit tables] $type [dict get $corner table]] \
                [dict get $kit name] $type]
        }
    }
    return $table_corners
}

# Per-finger figures of a device at a current per finger and a drain voltage, from the two
# table nodes around that voltage. Nodes are cached for the whole pass.
proc ::ronotasizer::sizer::node_row {corner type l current index} {
    variable cache
    set key [list [dict get $corner table] $type $l $current $index]
    if {![info exists cache($key)]} {
        set table [dict get $corner tables $type]
        set vds [lindex [dict get $table vds] $index]
        if {[catch {::ronotasizer::tables::at_current $table $l $current $vds} row]} {
            set cache($key) [list unreachable $row]
        } else {
            set cache($key) [lmap column {vgs vdsat gm gm_gds cgg cdd cdg cjd flicker_wl gamma} {dict get $row $column}]
        }
    }
    if {[lindex $cache($key) 0] eq "unreachable"} {
        return -code error -errorcode {RONOTASIZER UNREACHABLE} [lindex $cache($key) 1]
    }
    return $cache($key)
}

# A row is cached with its drain voltage rounded to the millivolt, which moves no figure of a
# table node by more than its interpolation does.
proc ::ronotasizer::sizer::row {corner type l current vds} {
    variable cache
    set millivolts [expr {round($vds * 1000)}]
    set key [list row [dict get $corner table] $type $l $current $millivolts]
    if {[info exists cache($key)]} {
        return $cache($key)
    }
    set vds [expr {$millivolts / 1000.0}]
    set steps [dict get $corner tables $type vds]
    set last [expr {[llength $steps] - 2}]
    set index [expr {max(0, min($last, [lsearch -bisect -real $steps $vds]))}]
    set low [lindex $steps $index]
    set fraction [expr {max(0.0, min(1.0, ($vds - $low) / ([lindex $steps $index+1] - $low)))}]
    set lower [node_row $corner $type $l $current $index]
    set upper [node_row $corner $type $l $current [expr {$index + 1}]]
    set result {}
    foreach name {vgs vdsat gm gm_gds cgg cdd cdg cjd flicker_wl gamma} a $lower b $upper {
        lappend result $name [expr {$a + $fraction * ($b - $a)}]
    }
    # gds from the interpolated gm/gds, as the table loader forms it
    lappend result gds [expr {[dict get $result gm] / [dict get $result gm_gds]}]
    set cache($key) $result
}

# rise in VGS with the source above the body, cached to the 10 mV
proc ::ronotasizer::sizer::body {corner type l current vsb} {
    variable cache
    set vsb [expr {max(0.0, min(0.6, round($vsb * 100) / 100.0))}]
    set key [list body [dict get $corner table] $type $l $current $vsb]
    if {![info exists cache($key)]} {
        set cache($key) [expr {$vsb > 0 ? [::ronotasizer::tables::body_shift [dict get $corner bodies $type] $l $current $vsb] : 0.0}]
    }
    return $cache($key)
}

# gate capacitance per finger of an NMOS capacitor with its gate at a voltage, cached to the mV
proc ::ronotasizer::sizer::capacitance {corner l vgs} {
    variable cache
    set vgs [expr {round($vgs * 1000) / 1000.0}]
    set key [list capacitance [dict get $corner table] $l $vgs]
    if {![info exists cache($key)]} {
        set table [dict get $corner tables nmos]
        set cache($key) [dict get [::ronotasizer::tables::at_vgs $table $l $vgs [lindex [dict get $table vds] 0]] cgg]
    }
    return $cache($key)
}

# gate voltage of a diode-connected device
proc ::ronotasizer::sizer::diode {corner type l current {vsb 0}} {
    variable cache
    set key [list diode [dict get $corner table] $type $l $current [expr {round($vsb * 100)}]]
    if {[info exists cache($key)]} {
        return $cache($key)
    }
    set vgs 0.6
    for {set pass 0} {$pass < 4} {incr pass} {
        set vgs [expr {[dict get [row $corner $type $l $current $vgs] vgs] + [body $corner $type $l $current $vsb]}]
    }
    set cache($key) $vgs
}

# Drain voltage of the triode device under a cascode replica diode. The replica carries the
# reference at the cascode's density, so the cascode's source sits where the stack's middle
# does. Solved by bisection on the triode device's current, cached per corner and pair.
proc ::ronotasizer::sizer::stack {corner type l fingers replica_l replica_current reference} {
    variable cache
    set key [list stack [dict get $corner table] $type $l $fingers $replica_l $replica_current $reference]
    if {[info exists cache($key)]} {
        return $cache($key)
    }
    set table [dict get $corner tables $type]
    set steps [dict get $table vds]
    set lower 0.0
    for {set pass 0} {$pass < 3} {incr pass} {
        set replica [diode $corner $type $replica_l $replica_current $lower]
        set low [lindex $steps 0]
        set high [expr {min([lindex $steps end], [lindex [dict get $table vgs] end] - $replica)}]
        if {$fingers * [dict get [::ronotasizer::tables::at_vgs $table $l [expr {$low + $replica}] $low] id] > $reference} {
            set lower $low
            break
        }
        for {set step 0} {$step < 24} {incr step} {
            set middle [expr {($low + $high) / 2.0}]
            set id [dict get [::ronotasizer::tables::at_vgs $table $l [expr {$middle + $replica}] $middle] id]
            if {$fingers * $id > $reference} {
                set high $middle
            } else {
                set low $middle
            }
        }
        set lower [expr {($low + $high) / 2.0}]
    }
    set cache($key) $lower
    return $lower
}

# finger counts of every device, from the candidate's currents and densities
proc ::ronotasizer::sizer::fingers {candidate} {
    dict with candidate {
        set in_fingers [expr {$in_density * $input_current}]
        set counts [dict create \
            M0 [expr {$tail_density * 2 * $input_current}] \
            M1 $in_fingers M2 $in_fingers \
            M3A [expr {$src_density * ($input_current + $fold_current - $controlled_current)}] \
            M3B [expr {$srcctl_density * $controlled_current}] \
            M5 [expr {$pcas_density * $fold_current}] \
            M7 [expr {$ncas_density * $fold_current}] \
            M9 [expr {$sink_density * $fold_current}] \
            M11 $cmfb_fingers \
            M15A $tail_density \
            M17 [expr {2 * $srcctl_density}] \
            MB1 $tail_density MB2 $tail_density MB6 [expr {$tail_density * $pstack_current}] \
            MB3 $src_density MB4 $src_density MB9 [expr {$src_density * $nstack_current}] \
            MB5 $sink_density \
            MB7 $pstack_fingers MB8 [expr {$pcas_density * $pstack_current}] \
            MB10 $nstack_fingers MB11 [expr {$ncas_density * $nstack_current}] \
            MC1 $comp_fingers]
    }
    foreach {copy original} {M4A M3A M4B M3B M6 M5 M8 M7 M10 M9 M12 M11 M13 M11 M14 M11
            M15B M15A M16A M15A M16B M15A M18 M17 MC2 MC1} {
        dict set counts $copy [dict get $counts $original]
    }
    return $counts
}

proc ::ronotasizer::sizer::lengths {candidate} {
    set lengths {}
    foreach {group names} {
        in {M1 M2} tail {M0 M15A M15B M16A M16B MB1 MB2 MB6} src {M3A M4A MB3 MB4 MB9}
        srcctl {M3B M4B M17 M18} pcas {M5 M6 MB8} ncas {M7 M8 MB11} sink {M9 M10 MB5}
        pstack MB7 nstack MB10 cmfb {M11 M12 M13 M14} cmdeg {R1 R2} comp {MC1 MC2}
    } {
        foreach name $names {
            dict set lengths $name [dict get $candidate ${group}_l]
        }
    }
    return $lengths
}

# the sizing dictionary of a candidate, in the form that the schematic writer reads
proc ::ronotasizer::sizer::sizing {kit candidate ibias} {
    set counts [fingers $candidate]
    set lengths [lengths $candidate]
    set devices {}
    foreach name [::ronotasizer::fdota::device_names] {
        if {$name in {MC1 MC2} && [dict exists $candidate comp_type] && [dict get $candidate comp_type] eq "mim"} {
            set side [dict get $candidate comp_side]
            dict set devices $name [dict create type mim w $side l $side]
        } elseif {[::ronotasizer::fdota::is_transistor $name]} {
            dict set devices $name [dict create l [dict get $lengths $name] nf [dict get $counts $name]]
        } else {
            dict set devices $name [dict create l [dict get $lengths $name]]
        }
    }
    dict create kit [dict get $kit name] cell fdota ibias $ibias \
        vcm_fraction [dict get $candidate vcm_fraction] devices $devices
}

# Gate area of a candidate. MiM output capacitors lie over the transistors and add none.
proc ::ronotasizer::sizer::area {kit candidate} {
    set counts [fingers $candidate]
    set lengths [lengths $candidate]
    if {[dict exists $candidate comp_type] && [dict get $candidate comp_type] eq "mim"} {
        dict unset counts MC1
        dict unset counts MC2
    }
    set area 0.0
    dict for {name count} $counts {
        set area [expr {$area + $count * [dict get $kit finger_width] * [dict get $lengths $name]}]
    }
    return $area
}

# Figures of a candidate at one corner. Swing is the offset of each output from vcm, zero
# for the rows at rest.
proc ::ronotasizer::sizer::evaluate {kit candidate corner ibias swing} {
    variable rules
    set counts [fingers $candidate]
    set vdd [dict get $corner vdd]
    set vcm [expr {[dict get $candidate vcm_fraction] * $vdd}]
    set kelvin [expr {[dict get $corner temp] + 273.15}]
    set two_pi [expr {2 * acos(-1)}]
    dict with candidate {}
    foreach group {in tail src srcctl pcas ncas sink} {
        set j($group) [expr {$ibias / [set ${group}_density]}]
    }
    set j(cmfb) [expr {$ibias / $cmfb_fingers}]

    # bias nodes: the stacks set the sources' and sinks' drain voltages
    set x [stack $corner pmos $pstack_l $pstack_fingers $pcas_l $j(pcas) [expr {$ibias * $pstack_current}]]
    set y [stack $corner nmos $nstack_l $nstack_fingers $ncas_l $j(ncas) [expr {$ibias * $nstack_current}]]
    set f1 [expr {$vdd - $x}]

    # input pair and tail node
    set tail 0.3
    for {set pass 0} {$pass < 3} {incr pass} {
        set r1 [row $corner nmos $in_l $j(in) [expr {$f1 - $tail}]]
        set vgs_in [expr {[dict get $r1 vgs] + [body $corner nmos $in_l $j(in) $tail]}]
        set tail [expr {$vcm - $vgs_in}]
    }
    set r0 [row $corner nmos $tail_l $j(tail) $tail]

    # CMFB pairs and their tails
    set vsg_load [diode $corner pmos $srcctl_l $j(srcctl)]
    set ca 0.3
    for {set pass 0} {$pass < 3} {incr pass} {
        set r11 [row $corner nmos $cmfb_l $j(cmfb) [expr {$vdd - $vsg_load - $ca}]]
        set vgs_cm [expr {[dict get $r11 vgs] + [body $corner nmos $cmfb_l $j(cmfb) $ca]}]
        set ca [expr {$vcm - $vgs_cm}]
    }
    set r15 [row $corner nmos $tail_l $j(tail) $ca]
    set r17 [row $corner pmos $srcctl_l $j(srcctl) $vsg_load]

    # each output at its end of the range: a at vcm + swing, b at vcm - swing
    set r3a [row $corner pmos $src_l $j(src) $x]
    set r3b [row $corner pmos $srcctl_l $j(srcctl) $x]
    set r9 [row $corner nmos $sink_l $j(sink) $y]
    foreach side {a b} sign {1 -1} {
        set out [expr {$vcm + $sign * $swing}]
        set r5($side) [row $corner pmos $pcas_l $j(pcas) [expr {$f1 - $out}]]
        set r7($side) [row $corner nmos $ncas_l $j(ncas) [expr {$out - $y}]]
    }

    # gm and gds of whole devices
    foreach {name r} [list M1 $r1 M3A $r3a M3B $r3b M9 $r9] {
        set gm($name) [expr {[dict get $counts $name] * [dict get $r gm]}]
        set gds($name) [expr {[dict get $counts $name] * [dict get $r gds]}]
    }

    # output resistance of each side and the gain of the two in parallel
    set source [expr {1.0 / ($gds(M1) + $gds(M3A) + $gds(M3B))}]
    set sink [expr {1.0 / $gds(M9)}]
    set resistances {}
    foreach side {a b} {
        set gm5 [expr {[dict get $counts M5] * [dict get $r5($side) gm]}]
        set gds5 [expr {[dict get $counts M5] * [dict get $r5($side) gds]}]
        set gm7 [expr {[dict get $counts M7] * [dict get $r7($side) gm]}]
        set gds7 [expr {[dict get $counts M7] * [dict get $r7($side) gds]}]
        set up [expr {$source + (1 + $gm5 * $source) / $gds5}]
        set down [expr {$sink + (1 + $gm7 * $sink) / $gds7}]
        lappend resistances [expr {$up * $down / ($up + $down)}]
    }
    set gain [expr {20 * log10($gm(M1) * ([lindex $resistances 0] + [lindex $resistances 1]) / 2)}]

    # load of one output without its capacitor: bench load, cascode drains, the CMFB gate
    # and wiring
    set wiring [dict get $kit wiring]
    set base_load [expr {[dict get $corner cload] + [dict get $wiring output] \
        + [dict get $counts M5] * ([dict get $r5(a) cdd] + [dict get $r5(a) cjd]) \
        + [dict get $counts M7] * ([dict get $r7(a) cdd] + [dict get $r7(a) cjd]) \
        + $cmfb_fingers * [dict get $r11 cgg]}]

    # folding-node pole on each side and the input pair's right-half-plane zero
    set fold [dict get $wiring fold]
    foreach {name r} [list M1 $r1 M3A $r3a M3B $r3b] {
        set fold [expr {$fold + [dict get $counts $name] * ([dict get $r cdd] + [dict get $r cjd])}]
    }
    set poles {}
    foreach side {a b} {
        set gm5 [expr {[dict get $counts M5] * [dict get $r5($side) gm]}]
        set node [expr {$fold + [dict get $counts M5] * ([dict get $r5($side) cgg] + [dict get $r5($side) cjd])}]
        lappend poles [expr {$gm5 / ($two_pi * $node)}]
    }
    set zero [expr {$gm(M1) / ($two_pi * [dict get $counts M1] * [dict get $r1 cdg])}]

    # noise of both halves at 1 kHz, referred to the input by (gm / gm_in)^2
    set density 0.0
    foreach {name r l} [list M1 $r1 $in_l M3A $r3a $src_l M3B $r3b $srcctl_l M9 $r9 $sink_l] {
        set density [expr {$density + [noise_density $kit $r [dict get $counts $name] $l $gm(M1) $kelvin]}]
    }

    # transconductance of one degenerated CMFB pair
    set ohms [::ronotasizer::sizing::resistance $kit $cmdeg_l [dict get $corner res] [dict get $corner temp]]
    set gm_cm [expr {$cmfb_fingers * [dict get $r11 gm]}]
    set pair [expr {1.0 / ($ohms + 2 / $gm_cm)}]

    # common-mode loop: pairs, the diode at cmc, the controlled sources and the output load
    set gm17 [expr {[dict get $counts M17] * [dict get $r17 gm]}]
    set ratio [expr {$gm(M3B) / $gm17}]
    set cmc [expr {[dict get $counts M17] * ([dict get $r17 cgg] + [dict get $r17 cdd] + [dict get $r17 cjd]) \
        + 2 * [dict get $counts M3B] * [dict get $r3b cgg] + 2 * $cmfb_fingers * ([dict get $r11 cdd] + [dict get $r11 cjd])}]

    # Systematic common-mode error: the current that the folding node lacks, from each mirror's
    # VGS at its own drain voltage against its reference's, over the loop's transconductance.
    set vgs_tail [diode $corner nmos $tail_l $j(tail)]
    set vsg_src [diode $corner pmos $src_l $j(src)]
    set vgs_sink [diode $corner nmos $sink_l $j(sink)]
    set reference_tail [row $corner nmos $tail_l $j(tail) $vgs_tail]
    set reference_src [row $corner pmos $src_l $j(src) $vsg_src]
    set reference_sink [row $corner nmos $sink_l $j(sink) $vgs_sink]
    set mirror(M0) [mirror_error $r0 $reference_tail $j(tail)]
    set mirror(MB2) [mirror_error [row $corner nmos $tail_l $j(tail) [expr {$vdd - $vsg_src}]] $reference_tail $j(tail)]
    set mirror(M3A) [mirror_error $r3a $reference_src $j(src)]
    set mirror(MB4) [mirror_error [row $corner pmos $src_l $j(src) [expr {$vdd - $vgs_sink}]] $reference_src $j(src)]
    set mirror(M9) [mirror_error $r9 $reference_sink $j(sink)]
    set mirror(M15) [mirror_error $r15 $reference_tail $j(tail)]
    set mirror(M3B) [mirror_error $r3b $r17 $j(srcctl)]
    set fixed_current [expr {$input_current + $fold_current - $controlled_current}]
    set fixed [expr {$ibias * $fixed_current * (1 + $mirror(MB2)) * (1 + $mirror(M3A))}]
    set controlled [expr {$ibias * $controlled_current * (1 + $mirror(M15)) * (1 + $mirror(M3B))}]
    set needed [expr {$ibias * ($input_current * (1 + $mirror(M0)) \
        + $fold_current * (1 + $mirror(MB2)) * (1 + $mirror(MB4)) * (1 + $mirror(M9)))}]
    set loop [expr {2 * $ratio * $pair}]
    set cm_error [expr {abs($fixed + $controlled - $needed) / $loop}]

    # Random part. Each pair's offset, from its devices and from its two tails through the
    # degeneration, averages over the two pairs. Each mirror device's own threshold error
    # moves the current that the loop must make up, by the sensitivity of the folding node's
    # balance to that device's current. The ibias diode MB1 moves every branch alike and
    # cancels, and the two halves' devices count by their mean.
    set mismatch [dict get $kit mismatch]
    set width [dict get $kit finger_width]
    set avt(nmos) [expr {[dict get $mismatch nmos avt] * 1e-3}]
    set avt(pmos) [expr {[dict get $mismatch pmos avt] * 1e-3}]
    set pair_offset [expr {$avt(nmos) * sqrt(2.0 / ($cmfb_fingers * $width * $cmfb_l))}]
    set tail_offset [expr {$ibias * [dict get $r15 gm] / $j(tail) * $avt(nmos) \
        * sqrt(2.0 / ([dict get $counts M15A] * $width * $tail_l)) / (2 * $pair)}]
    set spread [expr {($pair_offset ** 2 + $tail_offset ** 2) / 2}]
    foreach {name type r l group halves sensitivity} [list \
            M0 nmos $r0 $tail_l tail 1 $input_current \
            MB2 nmos $reference_tail $tail_l tail 1 [expr {$fixed_current - $fold_current}] \
            MB3 pmos $reference_src $src_l src 1 [expr {$fixed_current - $fold_current}] \
            M3A pmos $r3a $src_l src 2 $fixed_current \
            MB4 pmos $reference_src $src_l src 1 $fold_current \
            MB5 nmos $reference_sink $sink_l sink 1 $fold_current \
            M9 nmos $r9 $sink_l sink 2 $fold_current \
            M17 pmos $r17 $srcctl_l srcctl 1 $controlled_current \
            M3B pmos $r3b $srcctl_l srcctl 2 $controlled_current] {
        set sigma_vt [expr {$avt($type) / sqrt($halves * [dict get $counts $name] * $width * $l)}]
        set current [expr {$ibias * $sensitivity * [dict get $r gm] / $j($group) * $sigma_vt}]
        set spread [expr {$spread + ($current / $loop) ** 2}]
    }
    set cm_sigma [expr {sqrt($spread)}]

    # supply: reference, the two mirror branches, both stacks, both folding nodes and four CMFB
    # tails
    set supply [expr {$ibias * (1 + 2 + $pstack_current + $nstack_current + 2 * ($input_current + $fold_current) + 4)}]

    # Headroom of every stack, each output at the end of its range where that is worse. The
    # stacks' lower devices run in triode by design and are not held. The CMFB inputs M11 and
    # M13 are held with their gates at vcm: at the high end of the range one may leave
    # saturation while its tail and the degeneration still set its current, and the vcm side
    # that drives the loop stays saturated.
    set swing_end [expr {[dict get $rules swing] / 2.0}]
    set headroom [dict create \
        M3A [expr {$x - [dict get $r3a vdsat]}] \
        M3B [expr {$x - [dict get $r3b vdsat]}] \
        M5 [expr {$f1 - $vcm - $swing_end - [dict get $r5(a) vdsat]}] \
        M7 [expr {$vcm - $swing_end - $y - [dict get $r7(b) vdsat]}] \
        M9 [expr {$y - [dict get $r9 vdsat]}] \
        M1 [expr {$f1 - $tail - [dict get $r1 vdsat]}] \
        M0 [expr {$tail - [dict get $r0 vdsat]}] \
        M15A [expr {$ca - $swing_end - [dict get $r15 vdsat]}] \
        M11 [expr {$vdd - $vsg_load - $ca - [dict get $r11 vdsat]}]]

    set parts [dict create gm_in $gm(M1) base_load $base_load comp_unit [capacitance $corner $comp_l $vcm] \
        poles $poles zero $zero cm_gm [expr {2 * $ratio * $pair}] cm_pole [expr {$gm17 / ($two_pi * $cmc)}]]
    dict create gain $gain noise [expr {sqrt($density) * 1e9}] cm_error [expr {$cm_error * 1e3}] \
        cm_sigma [expr {$cm_sigma * 1e3}] supply_current [expr {$supply * 1e6}] \
        steering [expr {$swing * $pair / $ibias}] headroom $headroom parts $parts \
        fold $fold x $x y $y tail $tail ca $ca
}

# the figures that the output capacitor sets, for a finger count of MOS capacitor or a MiM
# capacitance in farads
proc ::ronotasizer::sizer::complete {figures comp_fingers {capacitance 0.0}} {
    set two_pi [expr {2 * acos(-1)}]
    dict with figures parts {}
    set load [expr {$base_load + $comp_fingers * $comp_unit + $capacitance}]
    set ugbw [expr {$gm_in / ($two_pi * $load)}]
    set margins [lmap pole $poles {expr {90 - (atan($ugbw / $pole) + atan($ugbw / $zero)) * 360 / $two_pi}}]
    set cm_ugbw [expr {$cm_gm / ($two_pi * $load)}]
    set pole_fold [tcl::mathfunc::min {*}$poles]
    dict set figures ugbw [expr {$ugbw / 1e6}]
    dict set figures phase_margin [lindex $margins 0]
    dict set figures phase_margin_swing [tcl::mathfunc::min {*}$margins]
    dict set figures cm_phase_margin [expr {90 - (atan($cm_ugbw / $cm_pole) + atan($cm_ugbw / $pole_fold)) * 360 / $two_pi}]
    dict set figures load $load
    return $figures
}

# the rows of a limits file, and of a project configuration beside it, that the sizer holds
proc ::ronotasizer::sizer::rows {limits {project {}}} {
    variable models
    variable simulated_only
    set rows {}
    set sources [list [dict get $limits path] [dict get $limits rows]]
    if {[dict size $project]} {
        lappend sources [dict get $project path] [dict get $project rows]
    }
    set corner_names [dict keys [dict get $limits corners]]
    foreach {path source} $sources {
        dict for {name spec} $source {
            set figure [dict get $spec figure]
            if {[string match {$*} $figure] || [dict exists $spec stretch]} {
                continue
            }
            if {$figure in $simulated_only && $path ne [dict get $limits path]} {
                continue
            }
            if {![dict exists $models $figure]} {
                error "$path has the row $name ($figure), for which the sizer has no model"
            }
            set corners [expr {[dict exists $spec corners] ? [dict get $spec corners] : $corner_names}]
            foreach corner $corners {
                if {$corner ni $corner_names} {
                    error "$path holds the row $name at corner $corner, which the limits file does not have"
                }
            }
            set row [dict create model [dict get $models $figure] figure $figure corners $corners \
                samples [dict exists $spec samples]]
            foreach bound {min max} {
                if {[dict exists $spec $bound]} {
                    dict set row $bound [dict get $spec $bound]
                }
            }
            dict set rows $name $row
        }
    }
    return $rows
}

# Margin of a figure against a row's limit less its guard band, as a fraction of the limit.
proc ::ronotasizer::sizer::margin {row value guard} {
    set margin Inf
    if {[dict exists $row min]} {
        set limit [dict get $row min]
        set margin [expr {min($margin, ($value - $limit - $guard) / max(abs($limit), 1e-12))}]
    }
    if {[dict exists $row max]} {
        set limit [dict get $row max]
        set margin [expr {min($margin, ($limit - $guard - $value) / max(abs($limit), 1e-12))}]
    }
    return $margin
}

# the figure of a row from a corner's figures
proc ::ronotasizer::sizer::figure {row figures} {
    variable rules
    set model [dict get $row model]
    if {$model eq "cm_error" && [dict get $row samples]} {
        return [expr {[dict get $figures cm_error] + [dict get $rules sigmas] * [dict get $figures cm_sigma]}]
    }
    if {$model in {gain_swing cm_error_swing}} {
        return [dict get $figures swing [string map {_swing {}} $model]]
    }
    return [dict get $figures $model]
}

# worst margin over every row and corner, and the rows that miss
proc ::ronotasizer::sizer::judge {rows guards figures} {
    set worst Inf
    set misses {}
    dict for {name row} $rows {
        set guard [expr {[dict exists $guards $name] ? [dict get $guards $name] : 0.0}]
        foreach corner [dict get $row corners] {
            set margin [margin $row [figure $row [dict get $figures $corner]] $guard]
            set worst [expr {min($worst, $margin)}]
            if {$margin < 0} {
                lappend misses $name $corner
            }
        }
    }
    return [list $worst $misses]
}

# Equal areas, within a square micrometre's thousandth, go to the larger worst margin, and
# equal margins to the candidate that sorts first, so the grid's order cannot choose.
proc ::ronotasizer::sizer::better {first second} {
    foreach item [list $first $second] {
        if {![::ronotasizer::tables::finite [dict get $item area]]} {
            error "candidate [dict get $item candidate] has the area '[dict get $item area]', which is not a number"
        }
        # a candidate judged on no row has the margin Inf
        set margin [dict get $item margin]
        if {![string is double -strict $margin] || !($margin > -Inf)} {
            error "candidate [dict get $item candidate] has the margin '$margin', which is not a number"
        }
    }
    set difference [expr {[dict get $first area] - [dict get $second area]}]
    if {abs($difference) > 1e-3} {
        return [expr {$difference < 0}]
    }
    if {[dict get $first margin] != [dict get $second margin]} {
        return [expr {[dict get $first margin] > [dict get $second margin]}]
    }
    return [expr {[string compare [dict get $first candidate] [dict get $second candidate]] < 0}]
}

# options of a group as dictionaries of its candidate keys, least area first
proc ::ronotasizer::sizer::options {group kit currents} {
    variable choices
    set spec [dict get $choices $group]
    set options {}
    foreach l [dict get $spec lengths] {
        if {$group eq "cmdeg"} {
            lappend options [list [dict create ${group}_l $l] 0.0]
            continue
        }
        set counts [expr {[dict exists $spec densities] ? [dict get $spec densities] : [dict get $spec fingers]}]
        if {$group eq "comp"} {
            set counts [lindex $counts 0]
        }
        foreach count $counts {
            set key [expr {[dict exists $spec densities] ? "${group}_density" : "${group}_fingers"}]
            foreach current [expr {[dict exists $spec currents] ? [dict get $spec currents] : {{}}}] {
                set option [dict create ${group}_l $l $key $count]
                if {$current ne ""} {
                    dict set option ${group}_current $current
                }
                lappend options [list $option [expr {[units $group $option $currents] * [dict get $kit finger_width] * $l}]]
            }
        }
    }
    return [lsort -real -index 1 $options]
}

# fingers of a group's devices, all told, under the currents of a candidate
proc ::ronotasizer::sizer::units {group option currents} {
    dict with currents {}
    set fixed [expr {$input_current + $fold_current - $controlled_current}]
    switch -- $group {
        in {return [expr {2 * [dict get $option in_density] * $input_current}]}
        tail {return [expr {[dict get $option tail_density] * (2 * $input_current + 6)}]}
        src {return [expr {[dict get $option src_density] * (2 * $fixed + 2)}]}
        srcctl {return [expr {[dict get $option srcctl_density] * (2 * $controlled_current + 4)}]}
        pcas {return [expr {[dict get $option pcas_density] * (2 * $fold_current + 1)}]}
        ncas {return [expr {[dict get $option ncas_density] * (2 * $fold_current + 1)}]}
        sink {return [expr {[dict get $option sink_density] * (2 * $fold_current + 1)}]}
        pstack {return [expr {[dict get $option pstack_fingers] + [dict get $option pstack_current]}]}
        nstack {return [expr {[dict get $option nstack_fingers] + [dict get $option nstack_current]}]}
        cmfb {return [expr {4 * [dict get $option cmfb_fingers]}]}
        comp {return [expr {2 * [dict get $option comp_fingers]}]}
    }
    error "the sizer has no group '$group'"
}

# the tightest limit with its guard band of the rows of a model, or nothing
proc ::ronotasizer::sizer::limit {rows guards model side} {
    set values {}
    dict for {name row} $rows {
        if {[dict get $row model] ne $model || ![dict exists $row $side]} {
            continue
        }
        set guard [expr {[dict exists $guards $name] ? [dict get $guards $name] : 0.0}]
        lappend values [expr {$side eq "min" ? [dict get $row min] + $guard : [dict get $row max] - $guard}]
    }
    if {![llength $values]} {
        return ""
    }
    return [expr {$side eq "min" ? [tcl::mathfunc::max {*}$values] : [tcl::mathfunc::min {*}$values]}]
}

# drain voltage at which a group's devices are looked up before their stack is known, as a
# fraction of the supply
proc ::ronotasizer::sizer::nominal {group corner} {
    expr {[dict get {in 0.35 src 0.2 srcctl 0.2 sink 0.2 pcas 0.25 ncas 0.25} $group] * [dict get $corner vdd]}
}

# figures of the input pair alone at a corner, for the first stage
proc ::ronotasizer::sizer::pair_bounds {kit corner currents option ibias ugbw_min} {
    set two_pi [expr {2 * acos(-1)}]
    set fingers [expr {[dict get $option in_density] * [dict get $currents input_current]}]
    set l [dict get $option in_l]
    set r [row $corner nmos $l [expr {$ibias / [dict get $option in_density]}] [nominal in $corner]]
    set gm [expr {$fingers * [dict get $r gm]}]
    set density [noise_density $kit $r $fingers $l $gm [expr {[dict get $corner temp] + 273.15}]]
    set load [expr {[dict get $corner cload] + [dict get $kit wiring output]}]
    set zero [expr {$gm / ($two_pi * $fingers * [dict get $r cdg])}]
    set margin [expr {$ugbw_min eq "" ? 90.0 : 90 - atan($ugbw_min * 1e6 / $zero) * 180 / acos(-1)}]
    dict create ugbw [expr {$gm / ($two_pi * $load) / 1e6}] noise [expr {sqrt($density) * 1e9}] phase_margin $margin
}

# Noise density at 1 kHz of a device on both halves, referred to the input by (gm / gm_in)^2,
# from its per-finger row and finger count
proc ::ronotasizer::sizer::noise_density {kit r fingers l gm_in kelvin} {
    set gm [expr {$fingers * [dict get $r gm]}]
    set gate_area [expr {$fingers * [dict get $kit finger_width] * $l}]
    expr {2 * ($gm / $gm_in) ** 2 * ([dict get $r flicker_wl] / $gate_area + 4 * 1.380649e-23 * $kelvin * [dict get $r gamma] / $gm)}
}

# noise of the signal path from nominal rows, for pruning before the stacks are known
proc ::ronotasizer::sizer::nominal_noise {kit corner candidate ibias groups} {
    set counts [fingers [dict merge {src_density 1 srcctl_density 1 sink_density 1 tail_density 1 pcas_density 1
        ncas_density 1 pstack_fingers 1 nstack_fingers 1 pstack_current 1 nstack_current 1 cmfb_fingers 1
        comp_fingers 1} $candidate]]
    set kelvin [expr {[dict get $corner temp] + 273.15}]
    set density 0.0
    foreach {group name type} {in M1 nmos src M3A pmos srcctl M3B pmos sink M9 nmos} {
        if {$group ni $groups} {
            continue
        }
        set l [dict get $candidate ${group}_l]
        set r [row $corner $type $l [expr {$ibias / [dict get $candidate ${group}_density]}] [nominal $group $corner]]
        if {$name eq "M1"} {
            set gm_in [expr {[dict get $counts M1] * [dict get $r gm]}]
        }
        set density [expr {$density + [noise_density $kit $r [dict get $counts $name] $l $gm_in $kelvin]}]
    }
    expr {sqrt($density) * 1e9}
}

# gain and phase margin bound of the signal path from nominal rows, for pruning
proc ::ronotasizer::sizer::nominal_path {kit corner candidate ibias ugbw_min} {
    set counts [fingers [dict merge {tail_density 1 pstack_fingers 1 nstack_fingers 1 pstack_current 1 nstack_current 1
        cmfb_fingers 1 comp_fingers 1
        ncas_density 1 ncas_l 1} $candidate]]
    set two_pi [expr {2 * acos(-1)}]
    foreach {group name type} {in M1 nmos src M3A pmos srcctl M3B pmos sink M9 nmos pcas M5 pmos ncas M7 nmos} {
        if {![dict exists $candidate ${group}_l]} {
            continue
        }
        set r($name) [row $corner $type [dict get $candidate ${group}_l] \
            [expr {$ibias / [dict get $candidate ${group}_density]}] [nominal $group $corner]]
        set gm($name) [expr {[dict get $counts $name] * [dict get $r($name) gm]}]
        set gds($name) [expr {[dict get $counts $name] * [dict get $r($name) gds]}]
    }
    set fold [dict get $kit wiring fold]
    foreach name {M1 M3A M3B} {
        set fold [expr {$fold + [dict get $counts $name] * ([dict get $r($name) cdd] + [dict get $r($name) cjd])}]
    }
    set fold [expr {$fold + [dict get $counts M5] * ([dict get $r(M5) cgg] + [dict get $r(M5) cjd])}]
    set pole [expr {$gm(M5) / ($two_pi * $fold)}]
    set zero [expr {$gm(M1) / ($two_pi * [dict get $counts M1] * [dict get $r(M1) cdg])}]
    set margin 90.0
    if {$ugbw_min ne ""} {
        set u [expr {$ugbw_min * 1e6}]
        set margin [expr {90 - (atan($u / $pole) + atan($u / $zero)) * 180 / acos(-1)}]
    }
    set gain Inf
    if {[info exists gm(M7)]} {
        set source [expr {1.0 / ($gds(M1) + $gds(M3A) + $gds(M3B))}]
        set sink [expr {1.0 / $gds(M9)}]
        set up [expr {$source + (1 + $gm(M5) * $source) / $gds(M5)}]
        set down [expr {$sink + (1 + $gm(M7) * $sink) / $gds(M7)}]
        set gain [expr {20 * log10($gm(M1) * $up * $down / ($up + $down))}]
    }
    dict create phase_margin $margin gain $gain
}

# Complete a candidate whose groups are all chosen: vcm in the middle of the window that
# headroom leaves at every corner, the least output capacitor that the phase margin rows
# allow, and the figures of every row. Returns nothing when a row or headroom cannot hold.
proc ::ronotasizer::sizer::leaf {kit corners rows guards candidate} {
    variable rules
    variable choices
    variable bound
    variable count
    variable rejected
    if {[incr count] > $bound} {
        error "the search passed its bound of $bound evaluated candidates (rejected by [rejections])"
    }
    set ibias [dict get $choices ibias]
    set headroom [dict get $rules headroom]
    set end [expr {[dict get $rules swing] / 2.0}]

    # vcm in the middle of the window that headroom leaves, found twice: from two distant
    # fractions, and again around the first choice where that one misses
    set step [dict get $choices vcm_step]
    foreach {first second} {0.45 0.55 {} {}} {
        if {$first eq ""} {
            set first [expr {[dict get $candidate vcm_fraction] - 0.01}]
            set second [expr {$first + 0.02}]
        }
        set window [headroom_window $kit $candidate $corners $ibias $end $first $second]
        if {[llength $window] == 1} {
            incr rejected([lindex $window 0])
            return
        }
        lassign $window low high
        set middle [expr {($low + $high) / 2}]
        set fraction [expr {round($middle / $step) * $step}]
        if {$fraction < $low || $fraction > $high} {
            set fraction [expr {round($middle * 1e4) / 1e4}]
        }
        dict set candidate vcm_fraction $fraction

        # figures at that vcm, at rest and with the outputs at the ends of the range
        set figures {}
        set missed ""
        dict for {name corner} $corners {
            set swing [evaluate $kit $candidate $corner $ibias $end]
            dict for {device value} [dict get $swing headroom] {
                if {$value < $headroom} {
                    set missed headroom_$device
                }
            }
            if {[dict get $corner rows]} {
                dict set figures $name [list [evaluate $kit $candidate $corner $ibias 0] $swing]
            }
        }
        if {$missed eq ""} {
            break
        }
    }
    if {$missed ne ""} {
        incr rejected($missed)
        return
    }

    # least capacitor that holds every phase margin row, then the unity-gain frequency
    set margin_rows {}
    foreach model {phase_margin phase_margin_swing cm_phase_margin} {
        set value [limit $rows $guards $model min]
        if {$value ne ""} {
            lappend margin_rows $model $value
        }
    }
    lassign [capacitor_steps $kit $corners [dict keys $figures]] mos mim sides
    set least [least_capacitor $figures $margin_rows $mos]
    set side ""
    if {[llength $mim]} {
        set index [least_capacitor $figures $margin_rows $mim]
        if {$index ne "" && [mim_fits $kit $candidate [lindex $sides $index]]} {
            set side [lindex $sides $index]
            set comp [lindex $mim $index]
        }
    }
    if {$side ne ""} {
        dict set candidate comp_type mim
        dict set candidate comp_side $side
    } elseif {$least ne ""} {
        set comp [lindex $mos $least]
        dict set candidate comp_type mos
        dict set candidate comp_fingers [lindex $comp 0]
    } else {
        incr rejected(phase_margin)
        return
    }

    set complete {}
    dict for {name pair} $figures {
        lassign $pair rest swing
        lassign $comp fingers capacitances
        set rest [complete $rest $fingers [dict get $capacitances $name]]
        set swing [complete $swing $fingers [dict get $capacitances $name]]
        dict set rest phase_margin_swing [dict get $swing phase_margin_swing]
        dict set rest swing $swing
        if {[dict get $swing steering] > [dict get $rules steering]} {
            incr rejected(steering)
            return
        }
        dict set complete $name $rest
    }
    lassign [judge $rows $guards $complete] worst misses
    if {[llength $misses]} {
        foreach {name corner} $misses {
            incr rejected($name)
        }
        return
    }
    dict create candidate $candidate area [area $kit $candidate] margin $worst figures $complete
}

# Window of the vcm fraction from the headroom at two fractions, each margin taken as linear in
# vcm, or the reason that there is none.
proc ::ronotasizer::sizer::headroom_window {kit candidate corners ibias end first second} {
    variable rules
    set headroom [dict get $rules headroom]
    set low -Inf
    set high Inf
    dict for {name corner} $corners {
        dict set candidate vcm_fraction $first
        set at_first [dict get [evaluate $kit $candidate $corner $ibias $end] headroom]
        dict set candidate vcm_fraction $second
        set at_second [dict get [evaluate $kit $candidate $corner $ibias $end] headroom]
        dict for {device value} $at_first {
            set slope [expr {([dict get $at_second $device] - $value) / ($second - $first)}]
            if {abs($slope) < 0.05} {
                if {min($value, [dict get $at_second $device]) < $headroom} {
                    return [list headroom_$device]
                }
                continue
            }
            set edge [expr {$first + ($headroom - $value) / $slope}]
            if {$slope > 0} {
                set low [expr {max($low, $edge)}]
            } else {
                set high [expr {min($high, $edge)}]
            }
        }
    }
    if {$low > $high} {
        return [list vcm_window]
    }
    return [list $low $high]
}

# The steps of the output capacitor, each a MOS finger count and a MiM capacitance at each corner
# that rows are judged at: the MOS steps, the MiM steps where the kit describes a MiM capacitor,
# and the MiM steps' sides. They are the same for every candidate of a search.
proc ::ronotasizer::sizer::capacitor_steps {kit corners names} {
    variable choices
    variable cache
    set described [expr {[dict exists $kit devices mim] ? [dict get $kit devices mim] : {}}]
    set key [list capacitor_steps [dict get $kit name] $described [dict get $choices comp fingers] [dict get $choices mim_step] \
        [lmap name $names {list $name [dict get $corners $name cap]}]]
    if {[info exists cache($key)]} {
        return $cache($key)
    }
    set none [lmap name $names {list $name 0.0}]
    lassign [dict get $choices comp fingers] low high
    set mos {}
    for {set fingers $low} {$fingers <= $high} {incr fingers} {
        lappend mos [list $fingers [concat {*}$none]]
    }
    set mim {}
    set sides {}
    if {[dict exists $kit devices mim]} {
        set device [dict get $kit devices mim]
        for {set side [dict get $device side_min]} {$side <= [dict get $device side_max]} {set side [expr {$side + [dict get $choices mim_step]}]} {
            lappend sides $side
            lappend mim [list 0 [concat {*}[lmap name $names {
                list $name [::ronotasizer::sizing::mim_capacitance $kit $side $side [dict get $corners $name cap]]
            }]]]
        }
    }
    set cache($key) [list $mos $mim $sides]
}

# Two MiM capacitors of a side fit over the transistors when they take no more than the
# transistors' gate area, which the drawn outline always exceeds.
proc ::ronotasizer::sizer::mim_fits {kit candidate side} {
    set pitch [expr {$side + [dict get $kit devices mim pitch_extra]}]
    expr {2 * $pitch ** 2 <= [area $kit [dict merge $candidate {comp_type mim}]]}
}

proc ::ronotasizer::sizer::capacitor_holds {rest swing margin_rows fingers capacitance} {
    set rest [complete $rest $fingers $capacitance]
    set swing [complete $swing $fingers $capacitance]
    foreach {model value} $margin_rows {
        set figure [expr {$model eq "phase_margin_swing" ? [dict get $swing $model] : [dict get $rest $model]}]
        if {$figure < $value} {
            return 0
        }
    }
    return 1
}

# Index of the least of a capacitor's steps, each a MOS finger count and the MiM capacitance at
# each corner, that holds the phase margin rows at every corner, or nothing
proc ::ronotasizer::sizer::least_capacitor {figures margin_rows steps} {
    set least 0
    dict for {name pair} $figures {
        lassign $pair rest swing
        set lower $least
        set upper [expr {[llength $steps] - 1}]
        set at [lmap step $steps {list [lindex $step 0] [dict get [lindex $step 1] $name]}]
        if {![capacitor_holds $rest $swing $margin_rows {*}[lindex $at $upper]]} {
            return
        }
        if {![capacitor_holds $rest $swing $margin_rows {*}[lindex $at $lower]]} {
            while {$upper - $lower > 1} {
                set middle [expr {($lower + $upper) / 2}]
                if {[capacitor_holds $rest $swing $margin_rows {*}[lindex $at $middle]]} {
                    set upper $middle
                } else {
                    set lower $middle
                }
            }
            set least $upper
        }
    }
    return $least
}

# The search. The first stage discards currents and input pairs that cannot meet the
# unity-gain frequency, noise, phase margin or supply rows at any corner and bounds each
# branch's area. Branch-and-bound then takes the groups in turn, least area first, pruning on
# area and on the nominal noise, phase margin and gain of the path so far.
proc ::ronotasizer::sizer::search {kit corners rows guards {report puts} {stages 2}} {
    variable choices
    variable rules
    set saved [list $choices $rules]
    if {[dict exists $kit choices]} {
        set choices [dict merge $choices [dict get $kit choices]]
    }
    if {[dict exists $kit headroom]} {
        dict set rules headroom [dict get $kit headroom]
    }
    try {
        return [explore $kit $corners $rows $guards $report $stages]
    } finally {
        lassign $saved choices rules
    }
}

# the search over the choices and rules in force, which a kit may set to its own lengths and
# headroom
proc ::ronotasizer::sizer::explore {kit corners rows guards report stages} {
    variable choices
    variable count
    variable cache
    variable rules
    variable rejected
    set count 0
    array unset rejected
    set ibias [dict get $choices ibias]
    set row_corners [dict filter $corners script {name corner} {dict get $corner rows}]

    set ugbw_min [limit $rows $guards ugbw min]
    set noise_max [limit $rows $guards noise max]
    set margin_min [limit $rows $guards phase_margin min]
    set gain_min [limit $rows $guards gain min]
    set supply_max [limit $rows $guards supply_current max]

    # first stage: currents and input pairs
    set kept {}
    set total 0
    set best {ugbw -Inf noise Inf phase_margin -Inf supply_current Inf}
    set failing {ugbw 0 noise 0 phase_margin 0 supply_current 0}
    foreach input_current [dict get $choices input_current] {
        foreach fold_current [dict get $choices fold_current] {
            foreach controlled_current [dict get $choices controlled_current] {
                if {$controlled_current >= $input_current + $fold_current} {
                    continue
                }
                set currents [dict create input_current $input_current fold_current $fold_current \
                    controlled_current $controlled_current]
                # reference, two mirror branches, both stacks at their least and four CMFB tails
                set supply [expr {$ibias * (9 + 2 * ($input_current + $fold_current)) * 1e6}]
                foreach item [options in $kit $currents] {
                    lassign $item option in_area
                    incr total
                    set fails {}
                    dict set best supply_current [expr {min([dict get $best supply_current], $supply)}]
                    if {$supply_max ne "" && $supply > $supply_max} {
                        lappend fails supply_current
                    }
                    dict for {name corner} $row_corners {
                        set bounds [reachable {pair_bounds $kit $corner $currents $option $ibias $ugbw_min}]
                        if {![dict size $bounds]} {
                            lappend fails unreachable
                            continue
                        }
                        foreach {figure sense} {ugbw max noise min phase_margin max} {
                            set value [dict get $bounds $figure]
                            dict set best $figure [expr {$sense eq "max" ? max([dict get $best $figure], $value) : min([dict get $best $figure], $value)}]
                        }
                        if {$ugbw_min ne "" && [dict get $bounds ugbw] < $ugbw_min} {
                            lappend fails ugbw
                        }
                        if {$noise_max ne "" && [dict get $bounds noise] > $noise_max} {
                            lappend fails noise
                        }
                        if {$margin_min ne "" && [dict get $bounds phase_margin] < $margin_min} {
                            lappend fails phase_margin
                        }
                    }
                    foreach figure [lsort -unique $fails] {
                        dict incr failing $figure
                    }
                    if {![llength $fails]} {
                        lappend kept [list [dict merge $currents $option] $in_area]
                    }
                }
            }
        }
    }
    {*}$report "stage 1: $total choices of currents and input pair, [llength $kept] kept"
    if {![llength $kept]} {
        error [unmeetable $best $failing $total [dict create ugbw $ugbw_min noise $noise_max \
            phase_margin $margin_min supply_current $supply_max]]
    }
    if {$stages == 1} {
        return {}
    }

    # lower bound of each branch: its input pair and the least option of every other group
    set branches {}
    foreach item $kept {
        lassign $item partial in_area
        set currents [dict filter $partial key *_current]
        set least $in_area
        foreach group {tail src srcctl pcas ncas sink pstack nstack cmfb} {
            set least [expr {$least + [lindex [options $group $kit $currents] 0 1]}]
        }
        if {![dict exists $kit devices mim]} {
            set least [expr {$least + [units comp {comp_fingers 1} $currents] * [dict get $kit finger_width] \
                * [lindex [dict get $choices comp lengths] 0]}]
        }
        lappend branches [list $partial $least]
    }
    set branches [lsort -real -index 1 $branches]

    # A dive into the branches of most current and input-pair gate area finds a first
    # incumbent, so that the branch-and-bound prunes on area from its start.
    set incumbent {}
    foreach branch [lrange [lsort -decreasing -command dive_order $branches] 0 [dict get $rules dives]-1] {
        lassign $branch partial least
        set currents [dict filter $partial key *_current]
        set result [descend $kit $corners $rows $guards $partial $least {src srcctl sink pcas ncas} $currents $incumbent]
        if {[dict size $result]} {
            set incumbent $result
            break
        }
    }
    {*}$report "dive: $count candidates evaluated, [expr {[dict size $incumbent] ? [format {first incumbent %.1f um2} [dict get $incumbent area]] : {no incumbent}}]"

    # branch-and-bound
    foreach branch $branches {
        lassign $branch partial least
        if {[dict size $incumbent] && $least > [dict get $incumbent area] + 1e-3} {
            break
        }
        set currents [dict filter $partial key *_current]
        set result [descend $kit $corners $rows $guards $partial $least \
            {src srcctl sink pcas ncas} $currents $incumbent]
        if {[dict size $result] && (![dict size $incumbent] || [dict get $result area] != [dict get $incumbent area])} {
            {*}$report [format "branch-and-bound: %d candidates evaluated, incumbent %.1f um2" $count [dict get $result area]]
        }
        if {[dict size $result]} {
            set incumbent $result
        }
    }
    {*}$report "branch-and-bound: $count candidates evaluated, rejected by [rejections]"
    if {![dict size $incumbent]} {
        error "no candidate meets every row: [llength $kept] input choices passed the first stage, and $count\
            candidates were evaluated without one that holds every row and every stack's headroom"
    }
    return $incumbent
}

proc ::ronotasizer::sizer::rejections {} {
    variable rejected
    set words {}
    foreach reason [lsort [array names rejected]] {
        lappend words "$reason $rejected($reason)"
    }
    return [expr {[llength $words] ? [join $words {, }] : "nothing"}]
}

# order of the dive: most current first, then most input-pair gate area
proc ::ronotasizer::sizer::dive_order {first second} {
    foreach item [list $first $second] name {a b} {
        set partial [lindex $item 0]
        set current($name) [expr {[dict get $partial input_current] + [dict get $partial fold_current] + [dict get $partial controlled_current]}]
        set area($name) [expr {[dict get $partial in_density] * [dict get $partial in_l]}]
    }
    if {$current(a) != $current(b)} {
        return [expr {$current(a) < $current(b) ? -1 : 1}]
    }
    if {$area(a) != $area(b)} {
        return [expr {$area(a) < $area(b) ? -1 : 1}]
    }
    return [string compare [lindex $second 0] [lindex $first 0]]
}

# The message of a table that the first stage finds out of reach: the rows that removed
# choices, how many each removed, and the best figure that any choice reached.
proc ::ronotasizer::sizer::unmeetable {best failing total limits} {
    set lines {}
    foreach figure {supply_current ugbw noise phase_margin} {
        if {[dict get $failing $figure] == 0} {
            continue
        }
        set limit [dict get $limits $figure]
        set sense [expr {$figure eq "noise" || $figure eq "supply_current" ? "at most" : "at least"}]
        lappend lines [format "%s: %d of %d choices miss it, best %.4g against %s %.4g" \
            $figure [dict get $failing $figure] $total [dict get $best $figure] $sense $limit]
    }
    return "no candidate can meet the table; the first stage's bounds bind on [join $lines {; }]"
}

# A script in the caller's frame, or nothing where a device cannot carry its current
# within the table. An error of any other kind passes.
proc ::ronotasizer::sizer::reachable {script} {
    if {[catch {uplevel 1 $script} result options]} {
        if {[dict get $options -errorcode] eq {RONOTASIZER UNREACHABLE}} {
            return ""
        }
        return -options $options $result
    }
    return $result
}

# one level of the branch-and-bound
proc ::ronotasizer::sizer::descend {kit corners rows guards partial least groups currents incumbent} {
    variable choices
    if {![llength $groups]} {
        return [reachable {bias $kit $corners $rows $guards $partial $currents $incumbent}]
    }
    set group [lindex $groups 0]
    set rest [lrange $groups 1 end]
    set options [options $group $kit $currents]
    set floor [lindex $options 0 1]
    foreach item $options {
        lassign $item option option_area
        set bound [expr {$least - $floor + $option_area}]
        if {[dict size $incumbent] && $bound > [dict get $incumbent area] + 1e-3} {
            break
        }
        set candidate [dict merge $partial $option]
        if {[reachable {promising $kit $corners $rows $guards $candidate $group}] ne "1"} {
            continue
        }
        set incumbent [descend $kit $corners $rows $guards $candidate $bound $rest $currents $incumbent]
    }
    return $incumbent
}

# Pruning on nominal rows. The slack keeps a branch whose nominal figure misses by less than
# the nominal drain voltages can move it.
proc ::ronotasizer::sizer::promising {kit corners rows guards candidate group} {
    variable choices
    set ibias [dict get $choices ibias]
    set slack {noise 0.0 phase_margin 1 gain 3}
    dict for {name corner} $corners {
        if {![dict get $corner rows]} {
            continue
        }
        switch -- $group {
            src - srcctl - sink {
                set noise_max [limit $rows $guards noise max]
                set groups [lrange {in src srcctl sink} 0 [lsearch {in src srcctl sink} $group]]
                if {$noise_max ne "" && [nominal_noise $kit $corner $candidate $ibias $groups] \
                        > $noise_max * (1 + [dict get $slack noise])} {
                    return 0
                }
            }
            pcas - ncas {
                set path [nominal_path $kit $corner $candidate $ibias [limit $rows $guards ugbw min]]
                set margin_min [limit $rows $guards phase_margin min]
                if {$margin_min ne "" && [dict get $path phase_margin] < $margin_min - [dict get $slack phase_margin]} {
                    return 0
                }
                set gain_min [limit $rows $guards gain min]
                if {$gain_min ne "" && [dict get $path gain] < $gain_min - [dict get $slack gain]} {
                    return 0
                }
            }
        }
    }
    return 1
}

# Bounds that one bias option puts on vcm at each corner, in volts, from rows at vcm = 0.53 vdd,
# near where the windows lie:
# a list of {lower upper} per corner, or nothing where the option breaks a stack's headroom on
# its own.
proc ::ronotasizer::sizer::bias_bounds {kit corners candidate group option ibias} {
    variable rules
    set h [dict get $rules headroom]
    set s [expr {[dict get $rules swing] / 2.0}]
    set candidate [dict merge $candidate $option]
    dict with candidate {}
    set bounds {}
    dict for {name corner} $corners {
        set vdd [dict get $corner vdd]
        set vcm [expr {0.53 * $vdd}]
        set lower -Inf
        set upper Inf
        switch -- $group {
            pstack {
                set x [stack $corner pmos $pstack_l $pstack_fingers $pcas_l [expr {$ibias / $pcas_density}] \
                    [expr {$ibias * $pstack_current}]]
                foreach {l density} [list $src_l $src_density $srcctl_l $srcctl_density] {
                    if {$x - [dict get [row $corner pmos $l [expr {$ibias / $density}] $x] vdsat] < $h} {
                        return
                    }
                }
                set r5 [row $corner pmos $pcas_l [expr {$ibias / $pcas_density}] [expr {$vdd - $x - $vcm - $s}]]
                set current [expr {$ibias / $in_density}]
                set r1 [row $corner nmos $in_l $current [expr {$vdd - $x - 0.3}]]
                set vgs [expr {[dict get $r1 vgs] + [body $corner nmos $in_l $current [expr {$vcm - [dict get $r1 vgs]}]]}]
                set upper [expr {min($vdd - $x - $s - [dict get $r5 vdsat] - $h, $vdd - $x + $vgs - [dict get $r1 vdsat] - $h)}]
            }
            nstack {
                set y [stack $corner nmos $nstack_l $nstack_fingers $ncas_l [expr {$ibias / $ncas_density}] \
                    [expr {$ibias * $nstack_current}]]
                if {$y - [dict get [row $corner nmos $sink_l [expr {$ibias / $sink_density}] $y] vdsat] < $h} {
                    return
                }
                set r7 [row $corner nmos $ncas_l [expr {$ibias / $ncas_density}] [expr {$vcm - $s - $y}]]
                set lower [expr {$y + $s + [dict get $r7 vdsat] + $h}]
            }
            cmfb {
                set current [expr {$ibias / $cmfb_fingers}]
                set vsg_load [diode $corner pmos $srcctl_l [expr {$ibias / $srcctl_density}]]
                set r11 [row $corner nmos $cmfb_l $current [expr {$vdd - $vsg_load - $vcm + 0.5}]]
                set vgs [expr {[dict get $r11 vgs] + [body $corner nmos $cmfb_l $current [expr {$vcm - [dict get $r11 vgs]}]]}]
                set ohms [::ronotasizer::sizing::resistance $kit $cmdeg_l [dict get $corner res] [dict get $corner temp]]
                set pair [expr {1.0 / ($ohms + 2 / ($cmfb_fingers * [dict get $r11 gm]))}]
                if {$s * $pair / $ibias > [dict get $rules steering]} {
                    return
                }
                set upper [expr {$vdd - $vsg_load - [dict get $r11 vdsat] - $h + $vgs}]
                # the CMFB tails' bound needs the tail group, so the pair's VGS is kept for it
                set lower $vgs
            }
            tail {
                set current [expr {$ibias / $in_density}]
                set r1 [row $corner nmos $in_l $current [nominal in $corner]]
                set vgs [expr {[dict get $r1 vgs] + [body $corner nmos $in_l $current [expr {$vcm - [dict get $r1 vgs]}]]}]
                set r0 [row $corner nmos $tail_l [expr {$ibias / $tail_density}] [expr {$vcm - $vgs}]]
                set lower [expr {$vgs + [dict get $r0 vdsat] + $h}]
                # saturation voltage of the CMFB tails, near their drain voltage
                set upper [dict get [row $corner nmos $tail_l [expr {$ibias / $tail_density}] [expr {$vcm - 0.5 - $s}]] vdsat]
            }
        }
        lappend bounds [list $lower $upper]
    }
    return $bounds
}

# The bias groups of a signal path: every combination whose stacks leave a vcm window at every
# corner, least area first, each completed and judged by the leaf until one holds or the tries
# run out.
proc ::ronotasizer::sizer::bias {kit corners rows guards partial currents incumbent} {
    variable choices
    variable rules
    variable tries
    variable cache
    set ibias [dict get $choices ibias]

    # the signal groups that each bias group's bounds depend on
    set needs {
        pstack {pcas_l pcas_density src_l src_density srcctl_l srcctl_density in_l in_density}
        nstack {ncas_l ncas_density sink_l sink_density}
        cmfb {srcctl_l srcctl_density}
        tail {in_l in_density}
    }
    set h [dict get $rules headroom]
    set s [expr {[dict get $rules swing] / 2.0}]
    set supplies [lmap {name corner} $corners {dict get $corner vdd}]

    set cmfb_options {}
    foreach item [options cmfb $kit $currents] {
        foreach degeneration [options cmdeg $kit $currents] {
            lappend cmfb_options [list [dict merge [lindex $item 0] [lindex $degeneration 0]] [lindex $item 1]]
        }
    }
    foreach group {pstack nstack cmfb tail} {
        set kept($group) {}
        set list [expr {$group eq "cmfb" ? $cmfb_options : [options $group $kit $currents]}]
        foreach item $list {
            lassign $item option area
            set key [list bias $group $option [dict filter $partial key {*}[dict get $needs $group]]]
            if {![info exists cache($key)]} {
                set cache($key) [reachable {bias_bounds $kit $corners $partial $group $option $ibias}]
            }
            set bounds $cache($key)
            if {[llength $bounds]} {
                lappend kept($group) [list $option $area $bounds]
            }
        }
    }

    # Bounds become vcm fractions, which must meet across every corner. A stack whose bound
    # is no better than that of a stack of less area is dropped.
    foreach group {pstack nstack cmfb tail} {
        set kept($group) [lmap item $kept($group) {
            lassign $item option area bounds
            set fractions [lmap bound $bounds vdd $supplies {list [expr {[lindex $bound 0] / $vdd}] [expr {[lindex $bound 1] / $vdd}]}]
            list $option $area $bounds [tcl::mathfunc::max {*}[lmap f $fractions {lindex $f 0}]] \
                [tcl::mathfunc::min {*}[lmap f $fractions {lindex $f 1}]]
        }]
    }
    set kept(pstack) [pareto [lmap item $kept(pstack) {list {*}[lrange $item 0 2] [expr {-[lindex $item 4]}] [lindex $item 4]}]]
    set kept(nstack) [pareto [lmap item $kept(nstack) {list {*}[lrange $item 0 2] [lindex $item 3] [lindex $item 3]}]]

    set combinations {}
    foreach p $kept(pstack) {
        set upper_p [lindex $p 3]
        foreach n $kept(nstack) {
            set lower_n [lindex $n 3]
            if {$lower_n + [dict get $rules window] > $upper_p} {
                continue
            }
            foreach c $kept(cmfb) {
                set upper [expr {min($upper_p, [lindex $c 4])}]
                if {$lower_n + [dict get $rules window] > $upper} {
                    continue
                }
                foreach t $kept(tail) {
                    set lower [expr {max($lower_n, [lindex $t 3])}]
                    foreach bound_c [lindex $c 2] bound_t [lindex $t 2] vdd $supplies {
                        set lower [expr {max($lower, ([lindex $bound_c 0] + $s + [lindex $bound_t 1] + $h) / $vdd)}]
                    }
                    if {$lower + [dict get $rules window] <= $upper} {
                        set area [expr {[lindex $p 1] + [lindex $n 1] + [lindex $c 1] + [lindex $t 1]}]
                        lappend combinations [list [dict merge [lindex $p 0] [lindex $n 0] [lindex $c 0] [lindex $t 0]] $area]
                    }
                }
            }
        }
    }

    # the mismatch rows' common-mode error from its parts, before any leaf
    set combinations [lsort -real -index 1 $combinations]
    dict for {name row} $rows {
        if {[dict get $row model] ne "cm_error" || ![dict get $row samples] || ![dict exists $row max]} {
            continue
        }
        set guard [expr {[dict exists $guards $name] ? [dict get $guards $name] : 0.0}]
        set limit [expr {([dict get $row max] - $guard) * 1e-3 / [dict get $rules sigmas]}]
        foreach corner_name [dict get $row corners] {
            set parts [mismatch_parts $kit [dict get $corners $corner_name] $partial $ibias]
            set combinations [lmap item $combinations {
                set candidate [lindex $item 0]
                set tail [mismatch_tail $kit [dict get $corners $corner_name] [dict merge $partial $candidate] $ibias]
                set pair [mismatch_pair $kit [dict get $corners $corner_name] [dict merge $partial $candidate] $ibias]
                lassign $pair offset conductance
                set loop [expr {2 * [dict get $parts ratio] * $conductance}]
                set sigma [expr {sqrt(([dict get $parts spread] + [lindex $tail 0]) / $loop ** 2 \
                    + ($offset ** 2 + ([lindex $tail 1] / (2 * $conductance)) ** 2) / 2)}]
                if {$sigma > $limit} {
                    continue
                }
                set item
            }]
        }
    }

    set comp [dict create comp_l [lindex [dict get $choices comp lengths] 0] comp_fingers 1]
    set tried 0
    foreach item [lsort -real -index 1 $combinations] {
        if {[incr tried] > $tries} {
            break
        }
        set result [reachable {leaf $kit $corners $rows $guards [dict merge $partial [lindex $item 0] $comp]}]
        if {![dict size $result]} {
            continue
        }
        if {![dict size $incumbent] || [better $result $incumbent]} {
            set incumbent $result
        }
        break
    }
    return $incumbent
}

# What signoff sim printed for a bench: the figures of each corner, at each 'at' value, and the
# greatest and least over the mismatch samples. A line of the samples reads name=least..greatest,
# with the sigma where there are several runs, or name=value where every sample gave the same.
proc ::ronotasizer::sizer::simulated {bench text} {
    set figures {}
    foreach line [split $text \n] {
        if {![regexp "^$bench (\\S+)((?: \\S+=\\S+)*)( mismatch)?: (.*)$" $line -> corner at mismatch values]} {
            continue
        }
        foreach pair [split $values ,] {
            set pair [string trim $pair]
            if {$mismatch ne ""} {
                if {![regexp {^(\w+)=(\S+?)\.\.(\S+?)(?:\(sigma [^)]*\))?$} $pair -> name least greatest]} {
                    if {![regexp {^(\w+)=(\S+)$} $pair -> name least]} {
                        error "signoff sim printed '$pair' over the samples of $bench at $corner, which is not name=least..greatest"
                    }
                    set greatest $least
                }
                foreach value [list $least $greatest] {
                    if {![::ronotasizer::tables::finite $value]} {
                        error "signoff sim printed '$pair' over the samples of $bench at $corner, whose bound '$value' is not a number"
                    }
                }
                if {[dict exists $figures $corner samples $name]} {
                    lassign [dict get $figures $corner samples $name] low high
                    set least [expr {min($least, $low)}]
                    set greatest [expr {max($greatest, $high)}]
                }
                dict set figures $corner samples $name [list $least $greatest]
                continue
            }
            if {![regexp {^(\w+)=(\S+)$} $pair -> name value]} {
                error "signoff sim printed '$pair' for $bench at $corner, which is not name=number"
            }
            if {![::ronotasizer::tables::finite $value]} {
                error "signoff sim printed $name = '$value' for $bench at $corner"
            }
            dict lappend figures $corner $name $value
        }
    }
    return $figures
}

# the simulated figure of a row at a corner, the worst over its 'at' values and samples, from
# the figures of every bench
proc ::ronotasizer::sizer::worst_simulated {row simulated corner} {
    lassign [split [dict get $row figure] .] bench name
    if {![dict exists $simulated $bench]} {
        return ""
    }
    set figures [dict get $simulated $bench]
    set values {}
    if {[dict get $row samples]} {
        if {![dict exists $figures $corner samples $name]} {
            return ""
        }
        set values [dict get $figures $corner samples $name]
    } else {
        if {![dict exists $figures $corner]} {
            return ""
        }
        foreach {key value} [dict get $figures $corner] {
            if {$key eq $name} {
                lappend values $value
            }
        }
    }
    if {![llength $values]} {
        return ""
    }
    return [expr {[dict exists $row min] ? [tcl::mathfunc::min {*}$values] : [tcl::mathfunc::max {*}$values]}]
}

# The sized block's schematic, netlists and layout in the build folder, and the figures that
# signoff sim gives for every bench that a sized row reads, on the extracted layout.
proc ::ronotasizer::sizer::simulate {kit config sizing_path rows} {
    set kit_name [dict get $kit name]
    set build [file join $::ronotasizer::kit::root build $kit_name]
    ::ronotasizer::schematic::write $kit_name [file join $build schematic] $sizing_path
    ::ronotasizer::schematic::netlist $kit_name [file join $build schematic] $build
    ::ronotasizer::layout::build $kit_name "" $sizing_path
    return [run_benches $config $rows]
}

# The figures that signoff sim gives for every bench that a row reads, run from the project's
# root. A corner of a row without figures fails.
proc ::ronotasizer::sizer::run_benches {config rows} {
    set benches {}
    dict for {name row} $rows {
        set bench [lindex [split [dict get $row figure] .] 0]
        if {$bench ni $benches} {
            lappend benches $bench
        }
    }
    set figures {}
    foreach bench $benches {
        set samples 0
        dict for {name row} $rows {
            if {[dict get $row samples] && [string match $bench.* [dict get $row figure]]} {
                set samples 20
            }
        }
        set here [pwd]
        cd $::ronotasizer::kit::root
        # signoff sim exits non-zero when a row misses, which the rounds are there to see, so
        # only a corner without figures counts as a failed run
        set status [catch {exec signoff sim $config $bench --samples $samples 2>@1} text]
        cd $here
        regsub {\nchild process exited abnormally$} $text {} text
        set found [simulated $bench $text]
        dict for {name row} $rows {
            if {![string match $bench.* [dict get $row figure]]} {
                continue
            }
            foreach corner [dict get $row corners] {
                if {![dict exists $found $corner]} {
                    error "signoff sim $config $bench gave no figures at $corner: [lindex [split [string trim $text] \n] end]"
                }
            }
        }
        dict set figures $bench $found
    }
    return $figures
}

# The sizer: the search, then the guard-band loop over the project's benches on the
# extracted layout. A row that misses raises its guard band by what the model overstated,
# at most four rounds. Nothing is written unless every round finishes.
proc ::ronotasizer::sizer::size {limits_path config_path folder {report puts} {stages 2}} {
    variable cache
    array unset cache
    set limits [::ronotasizer::limits::load $limits_path]
    set project {}
    if {$config_path ne ""} {
        set project [::ronotasizer::limits::project $config_path $limits_path]
    }
    set rows [rows $limits $project]
    set kit [dict get $limits kit]
    set corners [corners $limits]
    set ibias [dict get $::ronotasizer::sizer::choices ibias]

    set guards {}
    set trial [file join $folder trial.tcl]
    for {set round 1} {$round <= 4} {incr round} {
        set bands [dict map {name value} $guards {format %.3g $value}]
        {*}$report "round $round: guard bands [expr {[dict size $bands] ? $bands : {none}}]"
        set result [search $kit $corners $rows $guards $report $stages]
        if {$stages == 1} {
            return {}
        }
        {*}$report [format "round %d: gate area %.1f um2, worst margin %.3f" $round [dict get $result area] [dict get $result margin]]
        if {$config_path eq ""} {
            set simulated {}
            break
        }
        file mkdir $folder
        write_sizing $trial $kit $result $ibias $limits_path
        set simulated [simulate $kit $config_path $trial $rows]
        set misses 0
        dict for {name row} $rows {
            set guard [expr {[dict exists $guards $name] ? [dict get $guards $name] : 0.0}]
            foreach corner [dict get $row corners] {
                set value [worst_simulated $row $simulated $corner]
                if {$value eq ""} {
                    error "signoff sim gave no [dict get $row figure] at $corner"
                }
                if {[margin $row $value 0.0] >= 0} {
                    continue
                }
                incr misses
                set predicted [figure $row [dict get $result figures $corner]]
                set overstated [expr {[dict exists $row min] ? $predicted - $value : $value - $predicted}]
                set raised [expr {$guard + max($overstated, 0) + 0.05 * abs([expr {[dict exists $row min] ? [dict get $row min] : [dict get $row max]}])}]
                dict set guards $name [expr {max([dict exists $guards $name] ? [dict get $guards $name] : 0.0, $raised)}]
                {*}$report [format "round %d: %s at %s is %.4g simulated against %.4g predicted" $round $name $corner $value $predicted]
            }
        }
        if {!$misses} {
            break
        }
        if {$round == 4} {
            error "after four rounds of guard bands $misses rows still miss on the extracted layout"
        }
    }

    file mkdir $folder
    set sizing_path [file join $folder sizing.tcl]
    set predicted_path [file join $folder predicted.tsv]
    write_sizing $sizing_path.part $kit $result $ibias $limits_path
    write_predicted $predicted_path.part $rows $guards $result $simulated $limits_path
    file rename -force $sizing_path.part $sizing_path
    file rename -force $predicted_path.part $predicted_path
    file delete $trial
    return [list $sizing_path $predicted_path]
}

proc ::ronotasizer::sizer::write_sizing {path kit result ibias limits_path} {
    set sizing [sizing $kit [dict get $result candidate] $ibias]
    set lines [list "# written by ronotasizer size from [relative $limits_path]; gate area\
        [format %.1f [dict get $result area]] um2" "dict create \\"]
    foreach key {kit cell ibias} {
        lappend lines "    $key [dict get $sizing $key] \\"
    }
    lappend lines "    vcm_fraction [format %.4g [dict get $sizing vcm_fraction]] \\"
    lappend lines "    devices \{"
    dict for {name entry} [dict get $sizing devices] {
        lappend lines [format "        %-5s {%s}" $name $entry]
    }
    lappend lines "    \}"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc ::ronotasizer::sizer::relative {path} {
    set root $::ronotasizer::kit::root/
    set path [file normalize $path]
    expr {[string match $root* $path] ? [string range $path [string length $root] end] : $path}
}

proc ::ronotasizer::sizer::write_predicted {path rows guards result simulated limits_path} {
    set lines [list "# written by ronotasizer size from [relative $limits_path]: predicted figures, guard bands\
        and signoff sim on the extracted layout" [join {row corner predicted guard simulated limit} \t]]
    dict for {name row} $rows {
        set guard [expr {[dict exists $guards $name] ? [dict get $guards $name] : 0.0}]
        foreach corner [dict get $row corners] {
            set predicted [figure $row [dict get $result figures $corner]]
            set value -
            if {[dict size $simulated]} {
                set value [worst_simulated $row $simulated $corner]
                set value [format %.4g $value]
            }
            set limit [expr {[dict exists $row min] ? "min [dict get $row min]" : "max [dict get $row max]"}]
            lappend lines [join [list $name $corner [format %.4g $predicted] [format %.4g $guard] $value $limit] \t]
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Items {option area bounds cost bound} that no item of less or equal area beats on cost, each
# returned as {option area bounds bound}.
proc ::ronotasizer::sizer::pareto {items} {
    foreach item $items {
        if {[llength $item] != 5} {
            error "a bias option's item has [llength $item] fields, not option, area, bounds, cost and bound: $item"
        }
    }
    set kept {}
    set best Inf
    foreach item [lsort -real -index 1 [lsort -real -index 3 $items]] {
        if {[lindex $item 3] < $best} {
            set best [lindex $item 3]
            lappend kept [list {*}[lrange $item 0 2] [lindex $item 4]]
        }
    }
    return $kept
}

# Parts of the common-mode error's spread that the signal groups give, as the leaf reckons them
# but from rows at nominal drain voltages: the squared currents of the mirror devices and the
# ratio of the controlled sources to their diode.
proc ::ronotasizer::sizer::mismatch_parts {kit corner candidate ibias} {
    set key [list mismatch_parts [dict get $corner table] [dict filter $candidate key *_current src_* srcctl_* sink_*]]
    variable cache
    if {[info exists cache($key)]} {
        return $cache($key)
    }
    set counts [fingers [dict merge {in_density 1 tail_density 1 pcas_density 1 ncas_density 1 pstack_fingers 1
        nstack_fingers 1 pstack_current 1 nstack_current 1 cmfb_fingers 1 comp_fingers 1} $candidate]]
    dict with candidate {}
    set width [dict get $kit finger_width]
    set fixed_current [expr {$input_current + $fold_current - $controlled_current}]
    set spread 0.0
    foreach {name type group halves sensitivity vds} [list \
            MB3 pmos src 1 [expr {$fixed_current - $fold_current}] diode \
            M3A pmos src 2 $fixed_current [nominal src $corner] \
            MB4 pmos src 1 $fold_current diode \
            MB5 nmos sink 1 $fold_current diode \
            M9 nmos sink 2 $fold_current [nominal sink $corner] \
            M17 pmos srcctl 1 $controlled_current diode \
            M3B pmos srcctl 2 $controlled_current [nominal srcctl $corner]] {
        set l [set ${group}_l]
        set current [expr {$ibias / [set ${group}_density]}]
        if {$vds eq "diode"} {
            set vds [diode $corner $type $l $current]
        }
        set r [row $corner $type $l $current $vds]
        set sigma_vt [expr {[dict get $kit mismatch $type avt] * 1e-3 / sqrt($halves * [dict get $counts $name] * $width * $l)}]
        set spread [expr {$spread + ($ibias * $sensitivity * [dict get $r gm] / $current * $sigma_vt) ** 2}]
        set gm($name) [expr {[dict get $counts $name] * [dict get $r gm]}]
    }
    set cache($key) [dict create spread $spread ratio [expr {$gm(M3B) / $gm(M17)}]]
}

# the tail group's squared current spread, M0 and MB2, and one CMFB tail's current spread
proc ::ronotasizer::sizer::mismatch_tail {kit corner candidate ibias} {
    dict with candidate {}
    set width [dict get $kit finger_width]
    set current [expr {$ibias / $tail_density}]
    set r [row $corner nmos $tail_l $current [diode $corner nmos $tail_l $current]]
    set gm_id [expr {[dict get $r gm] / $current}]
    set avt [expr {[dict get $kit mismatch nmos avt] * 1e-3}]
    set fixed_current [expr {$input_current + $fold_current - $controlled_current}]
    set spread [expr {($ibias * $input_current * $gm_id * $avt / sqrt($tail_density * 2 * $input_current * $width * $tail_l)) ** 2 \
        + ($ibias * ($fixed_current - $fold_current) * $gm_id * $avt / sqrt($tail_density * $width * $tail_l)) ** 2}]
    list $spread [expr {$ibias * $gm_id * $avt * sqrt(2.0 / ($tail_density * $width * $tail_l))}]
}

# one CMFB pair's offset from its devices, and its transconductance
proc ::ronotasizer::sizer::mismatch_pair {kit corner candidate ibias} {
    dict with candidate {}
    set width [dict get $kit finger_width]
    set current [expr {$ibias / $cmfb_fingers}]
    set r [row $corner nmos $cmfb_l $current [nominal in $corner]]
    set ohms [::ronotasizer::sizing::resistance $kit $cmdeg_l [dict get $corner res] [dict get $corner temp]]
    list [expr {[dict get $kit mismatch nmos avt] * 1e-3 * sqrt(2.0 / ($cmfb_fingers * $width * $cmfb_l))}] \
        [expr {1.0 / ($ohms + 2 / ($cmfb_fingers * [dict get $r gm]))}]
}
