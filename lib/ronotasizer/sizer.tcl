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

    # The count of judged candidates is bounded, not the time. On the locked tables a judged
    # candidate costs 28 to 88 ms with the stages around it shared out over it (Sizer, section
    # Cost of the search). The coarse pass and the fine pass each have their share of the bound.
    variable bound 10000
    variable shares {coarse 0.8 fine 0.2}
    variable limit 10000

    # Exact evaluations of the bias groups for one signal path before it is given up. Ten tries
    # judged thousands of candidates that missed the mismatch row on the tables with a lighter
    # load; four give the same locked blocks.
    variable tries 4

    # Choices of the search. Currents are in units of ibias. A density is the fingers per unit
    # of current, which each mirror shares with its reference, so that the ratio of finger
    # counts is the ratio of currents.
    # Choices of the search. Currents are in units of ibias, and the folding and controlled
    # currents are ratios of the input current, rounded to whole units. A density is the fingers
    # per unit of current, which each mirror shares with its reference, so that the ratio of
    # finger counts is the ratio of currents. A group without lengths takes every length of the
    # kit's tables, and a kit description may narrow them under its key choices, as it may the
    # input currents that the table gives (input_current) and the pair's finger counts (in
    # fingers).
    variable choices {
        ibias 1e-6
        fold_ratios {0.3333 0.6667 1}
        controlled_ratios {0.3333 0.6667 1}
        in {}
        tail {densities {1 2}}
        src {densities {1}}
        srcctl {densities {1 2}}
        pcas {densities {1 2}}
        ncas {densities {1 2}}
        sink {densities {1}}
        pstack {fingers {1} currents {1 2 3}}
        nstack {fingers {1} currents {1 2 3}}
        cmfb {fingers {1 2 4}}
        cmdeg {lengths {55 109 218}}
        comp {lengths {4} fingers {1 64}}
        mim_step 1
        vcm_step 0.005
    }

    variable cache
    variable groups
    variable count 0
    variable passes {}
    variable first_best {}
    variable rejected
    variable cut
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
    # They hold headroom, and the leaf holds the differential loop's phase margin rows there
    # with the passives of least capacitance. Their own passives move no figure that they hold.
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

# Fingers of one input device. A density of the pair is its finger count over the input
# current, so the product is taken whole where it lies within a millionth of a whole number.
proc ::ronotasizer::sizer::pair_fingers {candidate} {
    set fingers [expr {[dict get $candidate in_density] * [dict get $candidate input_current]}]
    if {abs($fingers - round($fingers)) < 1e-6} {
        return [expr {round($fingers)}]
    }
    return $fingers
}

# finger counts of every device, from the candidate's currents and densities
proc ::ronotasizer::sizer::fingers {candidate} {
    dict with candidate {
        set in_fingers [pair_fingers $candidate]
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
proc ::ronotasizer::sizer::evaluate {kit candidate corner ibias swing {only ""}} {
    variable rules
    set vdd [dict get $corner vdd]
    set vcm [expr {[dict get $candidate vcm_fraction] * $vdd}]
    set two_pi [expr {2 * acos(-1)}]
    # the keys become variables without the write-back of dict with
    foreach {field value} $candidate {
        set $field $value
    }
    foreach {field value} [group_figures $kit $candidate $corner $ibias] {
        set $field $value
    }

    # input pair and tail node
    set tail 0.3
    for {set pass 0} {$pass < 3} {incr pass} {
        set r1 [row $corner nmos $in_l $j_in [expr {$f1 - $tail}]]
        set vgs_in [expr {[dict get $r1 vgs] + [body $corner nmos $in_l $j_in $tail]}]
        set tail [expr {$vcm - $vgs_in}]
    }
    set r0 [row $corner nmos $tail_l $j_tail $tail]

    # CMFB pairs and their tails
    set ca 0.3
    for {set pass 0} {$pass < 3} {incr pass} {
        set r11 [row $corner nmos $cmfb_l $j_cmfb [expr {$vdd - $vsg_load - $ca}]]
        set vgs_cm [expr {[dict get $r11 vgs] + [body $corner nmos $cmfb_l $j_cmfb $ca]}]
        set ca [expr {$vcm - $vgs_cm}]
    }
    set r15 [row $corner nmos $tail_l $j_tail $ca]

    # each output at its end of the range: a at vcm + swing, b at vcm - swing
    foreach side {a b} sign {1 -1} {
        set out [expr {$vcm + $sign * $swing}]
        set r5($side) [row $corner pmos $pcas_l $j_pcas [expr {$f1 - $out}]]
        set r7($side) [row $corner nmos $ncas_l $j_ncas [expr {$out - $y}]]
    }

    # Headroom of every stack, each output at the end of its range where that is worse. The
    # stacks' lower devices run in triode by design and are not held. The CMFB inputs M11 and
    # M13 are held with their gates at vcm: at the high end of the range one may leave
    # saturation while its tail and the degeneration still set its current, and the vcm side
    # that drives the loop stays saturated.
    set swing_end [expr {[dict get $rules swing] / 2.0}]
    set headroom [dict create \
        M3A $headroom_m3a \
        M3B $headroom_m3b \
        M5 [expr {$f1 - $vcm - $swing_end - [dict get $r5(a) vdsat]}] \
        M7 [expr {$vcm - $swing_end - $y - [dict get $r7(b) vdsat]}] \
        M9 $headroom_m9 \
        M1 [expr {$f1 - $tail - [dict get $r1 vdsat]}] \
        M0 [expr {$tail - [dict get $r0 vdsat]}] \
        M15A [expr {$ca - $swing_end - [dict get $r15 vdsat]}] \
        M11 [expr {$vdd - $vsg_load - $ca - [dict get $r11 vdsat]}]]
    if {$only eq "headroom"} {
        return [dict create headroom $headroom]
    }

    set gm_in [expr {[dict get $counts M1] * [dict get $r1 gm]}]
    set gds_in [expr {[dict get $counts M1] * [dict get $r1 gds]}]

    # output resistance of each side and the gain of the two in parallel
    set source [expr {1.0 / ($gds_in + $gds_sources)}]
    set resistances {}
    set m5 [dict get $counts M5]
    set m7 [dict get $counts M7]
    foreach side {a b} {
        set gm5 [expr {$m5 * [dict get $r5($side) gm]}]
        set gds5 [expr {$m5 * [dict get $r5($side) gds]}]
        set gm7 [expr {$m7 * [dict get $r7($side) gm]}]
        set gds7 [expr {$m7 * [dict get $r7($side) gds]}]
        set up [expr {$source + (1 + $gm5 * $source) / $gds5}]
        set down [expr {$sink + (1 + $gm7 * $sink) / $gds7}]
        lappend resistances [expr {$up * $down / ($up + $down)}]
    }
    set gain [expr {20 * log10($gm_in * ([lindex $resistances 0] + [lindex $resistances 1]) / 2)}]

    # load of one output without its capacitor: bench load, cascode drains, the CMFB gate
    # and wiring
    set base_load [expr {$output_fixed + $m5 * ([dict get $r5(a) cdd] + [dict get $r5(a) cjd]) \
        + $m7 * ([dict get $r7(a) cdd] + [dict get $r7(a) cjd]) + $cmfb_fingers * [dict get $r11 cgg]}]

    # folding-node pole on each side and the input pair's right-half-plane zero
    set fold [expr {$fold_fixed + [dict get $counts M1] * ([dict get $r1 cdd] + [dict get $r1 cjd])}]
    set poles {}
    foreach side {a b} {
        set gm5 [expr {$m5 * [dict get $r5($side) gm]}]
        set node [expr {$fold + $m5 * ([dict get $r5($side) cgg] + [dict get $r5($side) cjd])}]
        lappend poles [expr {$gm5 / ($two_pi * $node)}]
    }
    set zero [expr {$gm_in / ($two_pi * [dict get $counts M1] * [dict get $r1 cdg])}]

    # noise of both halves at 1 kHz, referred to the input by (gm / gm_in)^2
    set density [expr {[noise_density $kit $r1 [dict get $counts M1] $in_l $gm_in $kelvin] + 2 * $noise_fixed / $gm_in ** 2}]

    # transconductance of one degenerated CMFB pair, and the common-mode loop: pairs, the diode
    # at cmc, the controlled sources and the output load
    set gm_cm [expr {$cmfb_fingers * [dict get $r11 gm]}]
    set pair [expr {1.0 / ($ohms + 2 / $gm_cm)}]
    set cmc [expr {$cmc_fixed + 2 * $cmfb_fingers * ([dict get $r11 cdd] + [dict get $r11 cjd])}]

    # Systematic common-mode error: the current that the folding node lacks, from each mirror's
    # VGS at its own drain voltage against its reference's, over the loop's transconductance.
    set mirror_m0 [mirror_error $r0 $reference_tail $j_tail]
    set mirror_m15 [mirror_error $r15 $reference_tail $j_tail]
    set controlled [expr {$ibias * $controlled_current * (1 + $mirror_m15) * (1 + $mirror_m3b)}]
    set needed [expr {$ibias * $input_current * (1 + $mirror_m0) + $needed_fold}]
    set loop [expr {2 * $ratio * $pair}]
    set cm_error [expr {abs($fixed_source + $controlled - $needed) / $loop}]

    # Random part. Each pair's offset, from its devices and from its two tails through the
    # degeneration, averages over the two pairs. Each mirror device's own threshold error
    # moves the current that the loop must make up, by the sensitivity of the folding node's
    # balance to that device's current. The ibias diode MB1 moves every branch alike and
    # cancels, and the two halves' devices count by their mean.
    set width [dict get $kit finger_width]
    set tail_offset [expr {$ibias * [dict get $r15 gm] / $j_tail * $avt_nmos \
        * sqrt(2.0 / ([dict get $counts M15A] * $width * $tail_l)) / (2 * $pair)}]
    set sigma_m0 [expr {$avt_nmos / sqrt([dict get $counts M0] * $width * $tail_l)}]
    set current_m0 [expr {$ibias * $input_current * [dict get $r0 gm] / $j_tail * $sigma_m0}]
    set spread [expr {($pair_offset ** 2 + $tail_offset ** 2) / 2 + ($mirror_currents + $current_m0 ** 2) / $loop ** 2}]
    set cm_sigma [expr {sqrt($spread)}]

    set parts [dict create gm_in $gm_in base_load $base_load comp_unit [capacitance $corner $comp_l $vcm] \
        poles $poles zero $zero cm_gm $loop cm_pole [expr {$gm17 / ($two_pi * $cmc)}]]
    dict create gain $gain noise [expr {sqrt($density) * 1e9}] cm_error [expr {$cm_error * 1e3}] \
        cm_sigma [expr {$cm_sigma * 1e3}] supply_current [expr {$supply * 1e6}] \
        steering [expr {$swing * $pair / $ibias}] headroom $headroom parts $parts \
        fold $fold x $x y $y tail $tail ca $ca
}

# Figures of a candidate's groups at one corner that do not move with vcm: the bias nodes,
# the sources, the sink and the controlled sources' diode, the mirrors' references, and the
# parts of the noise, the load, the common-mode loop and the mismatch that they give. They
# are kept for the candidate in hand, whose leaf evaluates each corner many times over.
proc ::ronotasizer::sizer::group_figures {kit candidate corner ibias} {
    variable groups
    set key [list [dict get $kit name] [dict get $corner table] [dict get $corner vdd] [dict get $corner cload] [dict get $corner res] \
        [dict get $corner temp] [dict remove $candidate vcm_fraction comp_type comp_side]]
    if {[info exists groups($key)]} {
        return $groups($key)
    }
    set counts [fingers $candidate]
    foreach {field value} $candidate {
        set $field $value
    }
    set vdd [dict get $corner vdd]
    set kelvin [expr {[dict get $corner temp] + 273.15}]
    set two_pi [expr {2 * acos(-1)}]
    foreach group {in tail src srcctl pcas ncas sink} {
        set j($group) [expr {$ibias / [set ${group}_density]}]
    }
    set j(cmfb) [expr {$ibias / $cmfb_fingers}]

    # bias nodes: the stacks set the sources' and sinks' drain voltages
    set x [stack $corner pmos $pstack_l $pstack_fingers $pcas_l $j(pcas) [expr {$ibias * $pstack_current}]]
    set y [stack $corner nmos $nstack_l $nstack_fingers $ncas_l $j(ncas) [expr {$ibias * $nstack_current}]]
    set vsg_load [diode $corner pmos $srcctl_l $j(srcctl)]
    set r17 [row $corner pmos $srcctl_l $j(srcctl) $vsg_load]
    set r3a [row $corner pmos $src_l $j(src) $x]
    set r3b [row $corner pmos $srcctl_l $j(srcctl) $x]
    set r9 [row $corner nmos $sink_l $j(sink) $y]
    foreach {name r} [list M3A $r3a M3B $r3b M9 $r9] {
        set gm($name) [expr {[dict get $counts $name] * [dict get $r gm]}]
        set gds($name) [expr {[dict get $counts $name] * [dict get $r gds]}]
    }

    # noise of the sources and the sink, as gm^2 times their input-referred density
    set noise 0.0
    foreach {name r l} [list M3A $r3a $src_l M3B $r3b $srcctl_l M9 $r9 $sink_l] {
        set noise [expr {$noise + $gm($name) ** 2 * [noise_density $kit $r [dict get $counts $name] $l $gm($name) $kelvin] / 2}]
    }

    set output [expr {[dict get $corner cload] + [dict get $kit wiring output]}]
    set fold [dict get $kit wiring fold]
    foreach {name r} [list M3A $r3a M3B $r3b] {
        set fold [expr {$fold + [dict get $counts $name] * ([dict get $r cdd] + [dict get $r cjd])}]
    }
    set gm17 [expr {[dict get $counts M17] * [dict get $r17 gm]}]
    set cmc [expr {[dict get $counts M17] * ([dict get $r17 cgg] + [dict get $r17 cdd] + [dict get $r17 cjd]) \
        + 2 * [dict get $counts M3B] * [dict get $r3b cgg]}]

    # mirrors against their references
    set vgs_tail [diode $corner nmos $tail_l $j(tail)]
    set vsg_src [diode $corner pmos $src_l $j(src)]
    set vgs_sink [diode $corner nmos $sink_l $j(sink)]
    set reference_tail [row $corner nmos $tail_l $j(tail) $vgs_tail]
    set reference_src [row $corner pmos $src_l $j(src) $vsg_src]
    set reference_sink [row $corner nmos $sink_l $j(sink) $vgs_sink]
    set mirror(MB2) [mirror_error [row $corner nmos $tail_l $j(tail) [expr {$vdd - $vsg_src}]] $reference_tail $j(tail)]
    set mirror(M3A) [mirror_error $r3a $reference_src $j(src)]
    set mirror(MB4) [mirror_error [row $corner pmos $src_l $j(src) [expr {$vdd - $vgs_sink}]] $reference_src $j(src)]
    set mirror(M9) [mirror_error $r9 $reference_sink $j(sink)]
    set mirror(M3B) [mirror_error $r3b $r17 $j(srcctl)]
    set fixed_current [expr {$input_current + $fold_current - $controlled_current}]
    set fixed_source [expr {$ibias * $fixed_current * (1 + $mirror(MB2)) * (1 + $mirror(M3A))}]
    set needed_fold [expr {$ibias * $fold_current * (1 + $mirror(MB2)) * (1 + $mirror(MB4)) * (1 + $mirror(M9))}]

    # random part of the mirrors other than the tail
    set mismatch [dict get $kit mismatch]
    set width [dict get $kit finger_width]
    set avt(nmos) [expr {[dict get $mismatch nmos avt] * 1e-3}]
    set avt(pmos) [expr {[dict get $mismatch pmos avt] * 1e-3}]
    set currents 0.0
    foreach {name type r l group halves sensitivity} [list \
            MB2 nmos $reference_tail $tail_l tail 1 [expr {$fixed_current - $fold_current}] \
            MB3 pmos $reference_src $src_l src 1 [expr {$fixed_current - $fold_current}] \
            M3A pmos $r3a $src_l src 2 $fixed_current \
            MB4 pmos $reference_src $src_l src 1 $fold_current \
            MB5 nmos $reference_sink $sink_l sink 1 $fold_current \
            M9 nmos $r9 $sink_l sink 2 $fold_current \
            M17 pmos $r17 $srcctl_l srcctl 1 $controlled_current \
            M3B pmos $r3b $srcctl_l srcctl 2 $controlled_current] {
        set sigma_vt [expr {$avt($type) / sqrt($halves * [dict get $counts $name] * $width * $l)}]
        set currents [expr {$currents + ($ibias * $sensitivity * [dict get $r gm] / $j($group) * $sigma_vt) ** 2}]
    }

    # supply: reference, the two mirror branches, both stacks, both folding nodes and four CMFB
    # tails
    set supply [expr {$ibias * (1 + 2 + $pstack_current + $nstack_current + 2 * ($input_current + $fold_current) + 4)}]

    set groups($key) [dict create counts $counts x $x y $y f1 [expr {$vdd - $x}] vsg_load $vsg_load kelvin $kelvin \
        j_in $j(in) j_tail $j(tail) j_pcas $j(pcas) j_ncas $j(ncas) j_cmfb $j(cmfb) \
        headroom_m3a [expr {$x - [dict get $r3a vdsat]}] headroom_m3b [expr {$x - [dict get $r3b vdsat]}] \
        headroom_m9 [expr {$y - [dict get $r9 vdsat]}] \
        gds_sources [expr {$gds(M3A) + $gds(M3B)}] sink [expr {1.0 / $gds(M9)}] noise_fixed $noise \
        output_fixed $output fold_fixed $fold gm17 $gm17 ratio [expr {$gm(M3B) / $gm17}] cmc_fixed $cmc \
        ohms [::ronotasizer::sizing::resistance $kit $cmdeg_l [dict get $corner res] [dict get $corner temp]] \
        reference_tail $reference_tail mirror_m3b $mirror(M3B) fixed_source $fixed_source needed_fold $needed_fold \
        avt_nmos $avt(nmos) pair_offset [expr {$avt(nmos) * sqrt(2.0 / ($cmfb_fingers * $width * $cmfb_l))}] \
        mirror_currents $currents supply $supply]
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
    foreach l [group_lengths $kit $group] {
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
    lindex [tightest $rows $guards $model $side] 1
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
    variable limit
    variable count
    variable rejected
    variable path_missed 0
    variable mismatch_missed 0
    if {[incr count] > $limit} {
        return -code error -errorcode {RONOTASIZER BOUND} "the search passed its bound of $bound evaluated candidates:\
            a pass reached its share of $limit ([reasons])"
    }
    if {![drawable $candidate]} {
        incr rejected(layout_pair_fingers)
        return
    }
    variable groups
    array unset groups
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
        set margins {}
        set missed ""
        dict for {name corner} $corners {
            set swing [evaluate $kit $candidate $corner $ibias $end]
            dict for {device value} [dict get $swing headroom] {
                if {$value < $headroom} {
                    set missed headroom_$device
                }
            }
            set pair [list [evaluate $kit $candidate $corner $ibias 0] $swing]
            dict set margins $name $pair
            if {[dict get $corner rows]} {
                dict set figures $name $pair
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

    # Least capacitor that holds the differential loop's rows at every corner and crossing with
    # the passives of least capacitance, where its unity-gain frequency is highest, and the
    # common-mode loop's row at the table's corners with their own passives. Both margins rise
    # with the capacitance, so the differential rows then hold with each corner's own passives.
    set checks {}
    foreach {models passives source} {{phase_margin phase_margin_swing} least margins cm_phase_margin own figures} {
        set margin_rows {}
        foreach model $models {
            set value [limit $rows $guards $model min]
            if {$value ne ""} {
                lappend margin_rows $model $value
            }
        }
        dict for {name pair} [set $source] {
            dict set checks [list $name $passives] [concat $pair [list $margin_rows]]
        }
    }
    lassign [capacitor_steps $kit $corners [dict keys $margins]] mos mim sides
    set least [least_capacitor $checks $mos]
    set side ""
    if {[llength $mim]} {
        set index [least_capacitor $checks $mim]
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
        set path_missed 1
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
            if {[dict get $rows $name model] in {ugbw noise phase_margin phase_margin_swing}} {
                set path_missed 1
            }
            if {[dict get $rows $name model] eq "cm_error" && [dict get $rows $name samples]} {
                set mismatch_missed 1
            }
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
        set at_first [dict get [evaluate $kit $candidate $corner $ibias $end headroom] headroom]
        dict set candidate vcm_fraction $second
        set at_second [dict get [evaluate $kit $candidate $corner $ibias $end headroom] headroom]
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

# The steps of the output capacitor, each a MOS finger count, a MiM capacitance at each corner
# that rows are judged at and the least of those capacitances: the MOS steps, the MiM steps
# where the kit describes a MiM capacitor, and the MiM steps' sides. They are the same for every
# candidate of a search.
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
        lappend mos [list $fingers [concat {*}$none] 0.0]
    }
    set mim {}
    set sides {}
    if {[dict exists $kit devices mim]} {
        set device [dict get $kit devices mim]
        for {set side [dict get $device side_min]} {$side <= [dict get $device side_max]} {set side [expr {$side + [dict get $choices mim_step]}]} {
            lappend sides $side
            set capacitances [concat {*}[lmap name $names {
                list $name [::ronotasizer::sizing::mim_capacitance $kit $side $side [dict get $corners $name cap]]
            }]]
            lappend mim [list 0 $capacitances [tcl::mathfunc::min {*}[dict values $capacitances]]]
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

# Index of the least of a capacitor's steps that holds every check, or nothing. A step is a MOS
# finger count, the MiM capacitance at each corner and the least of those. A check, keyed by its
# corner and by own or least passives, is the figures at rest and with the outputs apart and the
# phase margin rows that it holds.
proc ::ronotasizer::sizer::least_capacitor {checks steps} {
    set least 0
    dict for {key check} $checks {
        lassign $key name passives
        lassign $check rest swing margin_rows
        if {$passives ni {own least}} {
            error "the capacitor check $key takes '$passives' passives, not own or least"
        }
        set lower $least
        set upper [expr {[llength $steps] - 1}]
        set at [lmap step $steps {
            lassign $step fingers capacitances smallest
            list $fingers [expr {$passives eq "least" ? $smallest : [dict get $capacitances $name]}]
        }]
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

# The search. Its ranges come from the table. The first stage discards currents and input
# pairs that cannot meet a modelled row at their worst corner and bounds each branch's area.
# Branch-and-bound then takes the groups in turn, least area first, pruning on area and on the
# nominal noise, phase margin and gain of the path so far. A coarse pass and a fine pass around
# its block each have their share of the bound.
proc ::ronotasizer::sizer::search {kit corners rows guards {report puts} {stages 2}} {
    variable choices
    variable rules
    set saved [list $choices $rules]
    if {[dict exists $kit choices]} {
        dict for {group entry} [dict get $kit choices] {
            if {![dict exists $choices $group] || [llength [dict get $choices $group]] % 2} {
                error "kit description [dict get $kit name] gives choices of '$group', which is not a group of the search"
            }
            dict for {key value} $entry {
                dict set choices $group $key $value
            }
        }
    }
    if {[dict exists $kit headroom]} {
        dict set rules headroom [dict get $kit headroom]
    }
    try {
        return [explore $kit $corners $rows $guards $report $stages]
    } finally {
        lassign $saved choices rules
        variable limit
        variable bound
        set limit $bound
    }
}

# the coarse pass and, around its block, the fine pass
proc ::ronotasizer::sizer::explore {kit corners rows guards report stages} {
    variable count
    variable rejected
    variable cut
    variable bound
    variable shares
    variable passes
    set count 0
    set passes {}
    array unset rejected
    array unset cut

    set ranges [ranges $kit $corners $rows $guards]
    {*}$report [format "ranges: ibias %g A, input current %s units, input pair %s" [dict get $ranges ibias] \
        [join [dict get $ranges input_coarse] {, }] \
        [join [lmap {l fingers} [dict get $ranges pair_coarse] {format "%s fingers at %s um" [join $fingers {, }] $l}] {; }]]

    set coarse_choices [first_choices $ranges coarse {}]
    set kept [first_stage $kit $corners $rows $guards $ranges $coarse_choices]
    {*}$report "stage 1: [llength $coarse_choices] choices of currents and input pair, [llength $kept] kept"
    set removed [cut_lengths $kit $corners $rows $guards $ranges $kept]
    if {[llength $removed]} {
        {*}$report "lengths that cannot reach the gain row: [join $removed {, }]"
    }
    if {$stages == 1} {
        return {}
    }

    set share [expr {int(round($bound * [dict get $shares coarse]))}]
    set coarse [pass $kit $corners $rows $guards $kept {} $share coarse $report]
    if {![dict size $coarse]} {
        error "no candidate meets every row: [llength $kept] input choices passed the first stage, and $count\
            candidates were evaluated without one that holds every row and every stack's headroom; [reasons]"
    }
    {*}$report [format "coarse pass: %d candidates evaluated, %.1f um2" $count [dict get $coarse area]]

    set fine_choices [first_choices $ranges fine [dict get $coarse candidate]]
    set fine_kept [first_stage $kit $corners $rows $guards $ranges $fine_choices 0]
    {*}$report "fine stage 1: [llength $fine_choices] choices around the coarse block, [llength $fine_kept] kept"
    set coarse_count $count
    dict set passes coarse $count
    set share [expr {int(round($bound * [dict get $shares fine]))}]
    set count 0
    try {
        set fine [pass $kit $corners $rows $guards $fine_kept $coarse $share fine $report]
    } trap {RONOTASIZER BOUND} {message} {
        set note "the fine pass reached its share of $share of the bound of $bound evaluated candidates,\
            so the coarse pass's block is returned"
        {*}$report "note: $note"
        dict set passes fine $share
        set count [expr {$coarse_count + $share}]
        return [dict replace $coarse note $note]
    }
    {*}$report [format "fine pass: %d candidates evaluated, %.1f um2" $count [dict get $fine area]]
    dict set passes fine $count
    set count [expr {$coarse_count + $count}]
    return $fine
}

# One pass of the branch-and-bound over the kept choices, from an incumbent or, without one,
# from a dive into the branches with the most room. It stops at its share of the bound.
proc ::ronotasizer::sizer::pass {kit corners rows guards kept incumbent share name report} {
    variable choices
    variable rules
    variable count
    variable limit
    variable missed
    set limit $share
    set count 0
    array unset missed

    # lower bound of each branch: its input pair and the least option of every other group
    set branches {}
    foreach item $kept {
        lassign $item partial in_area room
        set currents [dict filter $partial key *_current]
        set least $in_area
        foreach group {tail src srcctl pcas ncas sink pstack nstack cmfb} {
            set least [expr {$least + [lindex [options $group $kit $currents] 0 1]}]
        }
        if {![dict exists $kit devices mim]} {
            set least [expr {$least + [units comp {comp_fingers 1} $currents] * [dict get $kit finger_width] \
                * [lindex [dict get $choices comp lengths] 0]}]
        }
        lappend branches [list $partial $least $room]
    }
    set branches [lsort -real -index 1 $branches]

    # A dive into the branches with the most room on the first stage's rows finds a first
    # incumbent, so that the branch-and-bound prunes on area from its start.
    if {![dict size $incumbent]} {
        foreach branch [lrange [lsort -decreasing -command dive_order $branches] 0 [dict get $rules dives]-1] {
            lassign $branch partial least
            set currents [dict filter $partial key *_current]
            set result [descend $kit $corners $rows $guards $partial $least {src srcctl sink pcas ncas} $currents $incumbent]
            if {[dict size $result]} {
                set incumbent $result
                break
            }
        }
        {*}$report "$name dive: $count candidates evaluated, [expr {[dict size $incumbent] ? [format {first incumbent %.1f um2} [dict get $incumbent area]] : {no incumbent}}]"
    }

    foreach branch $branches {
        lassign $branch partial least
        if {[dict size $incumbent] && $least > [dict get $incumbent area] + 1e-3} {
            break
        }
        set currents [dict filter $partial key *_current]
        set result [descend $kit $corners $rows $guards $partial $least {src srcctl sink pcas ncas} $currents $incumbent]
        if {[dict size $result] && (![dict size $incumbent] || [dict get $result area] != [dict get $incumbent area])} {
            {*}$report [format "%s branch-and-bound: %d candidates evaluated, incumbent %.1f um2" $name $count [dict get $result area]]
        }
        if {[dict size $result]} {
            set incumbent $result
        }
    }
    {*}$report "$name branch-and-bound: $count candidates evaluated, [reasons]"
    return $incumbent
}

# the rules that rejected candidates and the cuts of branches, with their counts
proc ::ronotasizer::sizer::reasons {} {
    return "rejected by [rejections]; branches cut by [rejections cut]"
}

proc ::ronotasizer::sizer::rejections {{name rejected}} {
    variable $name
    set words {}
    foreach reason [lsort [array names $name]] {
        lappend words "$reason [set ${name}($reason)]"
    }
    return [expr {[llength $words] ? [join $words {, }] : "nothing"}]
}

# Order of the dive: the most room on the rows that the first stage bounds, as the least margin
# of any row at its own worst corner over its limit, and then the branch that sorts first. The
# branches of most current were taken first before the ranges came from the table, and on the
# wider ranges they missed the phase margin for thousands of candidates.
proc ::ronotasizer::sizer::dive_order {first second} {
    set a [lindex $first 2]
    set b [lindex $second 2]
    foreach room [list $a $b] {
        if {![string is double -strict $room] || $room != $room} {
            error "a branch has the room '$room' on the first stage's rows, which is not a number"
        }
    }
    if {$a != $b} {
        return [expr {$a < $b ? -1 : 1}]
    }
    return [string compare [lindex $second 0] [lindex $first 0]]
}

# the tightest row of a model on one side, as its name and its limit with the guard band, or nothing
proc ::ronotasizer::sizer::tightest {rows guards model side} {
    set found {}
    dict for {name row} $rows {
        if {[dict get $row model] ne $model || ![dict exists $row $side]} {
            continue
        }
        set guard [expr {[dict exists $guards $name] ? [dict get $guards $name] : 0.0}]
        set value [expr {$side eq "min" ? [dict get $row min] + $guard : [dict get $row max] - $guard}]
        if {![llength $found] || ($side eq "min" ? $value > [lindex $found 1] : $value < [lindex $found 1])} {
            set found [list $name $value]
        }
    }
    return $found
}

# lengths of a group: its choices where given, otherwise every length of the kit's tables
proc ::ronotasizer::sizer::group_lengths {kit group} {
    variable choices
    set spec [dict get $choices $group]
    if {[dict exists $spec lengths]} {
        return [dict get $spec lengths]
    }
    return [dict get $kit lengths]
}

# Input current range in units of ibias, from the gm that the unity-gain frequency needs into the
# load, the wiring and the least capacitor at the table's highest gm/ID at each corner, up to
# what the supply row leaves after the reference, the mirror branches, the least stacks and
# the CMFB tails.
proc ::ronotasizer::sizer::ranges {kit corners rows guards} {
    variable choices
    set ibias [dict get $choices ibias]
    set row_corners [dict filter $corners script {name corner} {dict get $corner rows}]
    set ugbw [tightest $rows $guards ugbw min]
    set noise [tightest $rows $guards noise max]
    set supply [tightest $rows $guards supply_current max]
    set least_fold [tcl::mathfunc::min {*}[dict get $choices fold_ratios]]

    # least input current
    set needed 0.0
    if {[llength $ugbw]} {
        set two_pi [expr {2 * acos(-1)}]
        dict for {name corner} $row_corners {
            set highest [highest_gm_id $corner [group_lengths $kit in]]
            set load [expr {[dict get $corner cload] + [dict get $kit wiring output] + [capacitance_end $kit $corner least]}]
            set needed [expr {max($needed, $two_pi * [lindex $ugbw 1] * 1e6 * $load / $highest)}]
        }
    }
    set low [expr {max(2, int(ceil($needed / $ibias - 1e-9)))}]

    # greatest input current
    set bias_units 9
    if {[llength $supply]} {
        lassign $supply name limit
        set available [expr {$limit * 1e-6 / $ibias - $bias_units}]
        set high $low
        while {2 * ($high + max(1, round($least_fold * $high))) <= $available + 1e-9} {
            incr high
        }
        incr high -1
        if {$high < $low} {
            set least [expr {($bias_units + 2 * ($low + max(1, round($least_fold * $low)))) * $ibias * 1e6}]
            if {$available < 0} {
                error "no candidate can meet the table; the first stage's bounds bind on $name: the reference, the mirror\
                    branches, the stacks and the CMFB tails alone draw [format %.4g [expr {$bias_units * $ibias * 1e6}]] uA\
                    against at most [format %.4g $limit]"
            }
            error "no candidate can meet the table; the first stage's bounds bind on $name: the least input and\
                folding currents with the bias branches draw [format %.4g $least] uA against at most [format %.4g $limit]"
        }
    } else {
        set high [expr {8 * $low}]
    }
    set coarse [steps $low $high 1.41]
    set fine [steps $low $high 1.0]
    if {[dict exists $choices input_current]} {
        set coarse [narrowed $coarse [dict get $choices input_current]]
        set fine [narrowed $fine [dict get $choices input_current]]
    }

    # input pair: the area below which its flicker noise alone misses the noise row at the worst
    # corner, up to four times that; without a noise row from the least finger count
    set width [dict get $kit finger_width]
    set pair_coarse {}
    set pair_fine {}
    foreach l [group_lengths $kit in] {
        if {$l ni [dict get $kit lengths]} {
            continue
        }
        set least 4
        if {[llength $noise]} {
            set area 0.0
            dict for {name corner} $row_corners {
                set r [row $corner nmos $l [expr {$ibias / 4.0}] [nominal in $corner]]
                set area [expr {max($area, 2 * [dict get $r flicker_wl] / ([lindex $noise 1] * 1e-9) ** 2)}]
            }
            set least [expr {max(4, 4 * int(ceil($area / ($width * $l) / 4 - 1e-9)))}]
        }
        set most [expr {4 * $least}]
        set coarse_fingers [lmap f [steps [expr {$least / 4}] [expr {$most / 4}] 1.5] {expr {4 * $f}}]
        set fine_fingers [lmap f [steps [expr {$least / 4}] [expr {$most / 4}] 1.0] {expr {4 * $f}}]
        if {[dict exists $choices in fingers]} {
            set coarse_fingers [narrowed $coarse_fingers [dict get $choices in fingers]]
            set fine_fingers [narrowed $fine_fingers [dict get $choices in fingers]]
        }
        lappend pair_coarse $l $coarse_fingers
        lappend pair_fine $l $fine_fingers
    }
    dict create ibias $ibias input_coarse $coarse input_fine $fine pair_coarse $pair_coarse pair_fine $pair_fine \
        least_needed $needed
}

# the values of a range that a narrower list also holds
proc ::ronotasizer::sizer::narrowed {values narrower} {
    lmap value $values {expr {$value in $narrower ? $value : [continue]}}
}

# whole numbers from low to high, each the last times a ratio, rounded, and at least one more
proc ::ronotasizer::sizer::steps {low high ratio} {
    set values {}
    for {set value $low} {$value <= $high} {set value [expr {max($value + 1, int(round($value * $ratio)))}]} {
        lappend values $value
    }
    return $values
}

# the highest gm/ID that the table gives the input pair's lengths at a corner, at its nominal drain voltage
proc ::ronotasizer::sizer::highest_gm_id {corner lengths} {
    set table [dict get $corner tables nmos]
    set steps [dict get $table vds]
    set vds [lindex $steps [expr {max(0, min([llength $steps] - 1, [lsearch -bisect -real $steps [nominal in $corner]]))}]]
    set highest 0.0
    foreach l $lengths {
        if {$l ni [dict get $table lengths]} {
            continue
        }
        set highest [expr {max($highest, [tcl::mathfunc::max {*}[dict get [::ronotasizer::tables::node $table $l $vds] gm_id]])}]
    }
    if {$highest <= 0} {
        error "table [dict get $table path] gives no gm/ID at the input pair's lengths [join $lengths {, }] um"
    }
    return $highest
}

# the least or greatest output capacitor of the kit at a corner, of the MOS steps and the
# MiM capacitor's smallest or largest side
proc ::ronotasizer::sizer::capacitance_end {kit corner end} {
    variable choices
    set vcm [expr {0.5 * [dict get $corner vdd]}]
    set index [expr {$end eq "least" ? 0 : "end"}]
    set value [expr {[lindex [dict get $choices comp fingers] $index] * [capacitance $corner [lindex [dict get $choices comp lengths] 0] $vcm]}]
    if {[dict exists $kit devices mim]} {
        set side [dict get $kit devices mim [expr {$end eq "least" ? "side_min" : "side_max"}]]
        set mim [::ronotasizer::sizing::mim_capacitance $kit $side $side [dict get $corner cap]]
        set value [expr {$end eq "least" ? min($value, $mim) : max($value, $mim)}]
    }
    return $value
}

# Choices of currents and input pair on the coarse grid, or around a block on the fine grid:
# the block's own choice and each of its input current, folding current, controlled current and
# pair's finger count moved one step of the fine grid either way, the others held. The folding
# and controlled currents are ratios of the input current in whole units on the coarse grid.
proc ::ronotasizer::sizer::first_choices {ranges grid around} {
    variable choices
    set result {}
    if {$grid eq "fine"} {
        dict with around {}
        set fingers [pair_fingers $around]
        set base [list $input_current $fold_current $controlled_current $fingers]
        set moves [list $base]
        foreach index {0 1 2 3} values [list [dict get $ranges input_fine] {} {} [dict get $ranges pair_fine $in_l]] {
            set value [lindex $base $index]
            if {[llength $values]} {
                set near [neighbours $values $value]
            } else {
                set near [list [expr {$value - 1}] $value [expr {$value + 1}]]
            }
            foreach other $near {
                if {$other != $value && $other >= 1} {
                    lappend moves [lreplace $base $index $index $other]
                }
            }
        }
        foreach move $moves {
            lassign $move input fold controlled count
            if {$controlled >= $input + $fold} {
                continue
            }
            lappend result [dict create input_current $input fold_current $fold controlled_current $controlled \
                in_l $in_l in_density [expr {double($count) / $input}]]
        }
        return $result
    }
    foreach input [dict get $ranges input_coarse] {
        set folds [lsort -integer -unique [lmap r [dict get $choices fold_ratios] {expr {max(1, int(round($r * $input)))}}]]
        set controls [lsort -integer -unique [lmap r [dict get $choices controlled_ratios] {expr {max(1, int(round($r * $input)))}}]]
        foreach fold $folds {
            foreach controlled $controls {
                if {$controlled >= $input + $fold} {
                    continue
                }
                foreach {l counts} [dict get $ranges pair_coarse] {
                    foreach fingers $counts {
                        lappend result [dict create input_current $input fold_current $fold controlled_current $controlled \
                            in_l $l in_density [expr {double($fingers) / $input}]]
                    }
                }
            }
        }
    }
    return $result
}

# a value of a sorted list with its neighbours, or the nearest values where it is not in the list
proc ::ronotasizer::sizer::neighbours {values value} {
    set index [lsearch -exact -real $values $value]
    if {$index < 0} {
        set index [expr {max(0, min([llength $values] - 1, [lsearch -bisect -real $values $value]))}]
    }
    lrange $values [expr {max(0, $index - 1)}] [expr {$index + 1}]
}

# whether the layout can draw a candidate's input pair: the ABBA over BAAB array of the
# placement model takes a multiple of 4 fingers, at least 4
proc ::ronotasizer::sizer::drawable {candidate} {
    expr {![catch {::ronotasizer::layout::pair_rows M1 M2 [pair_fingers $candidate]}]}
}

# Bounds of the rows that the input pair and the currents set at one corner: the unity-gain
# frequency with no capacitor and with the greatest, the pair's own noise, the phase margin
# that its zero and the highest folding-node pole leave at the least unity-gain frequency, and
# the gain with every other group at its best and at its worst option at nominal drain
# voltages.
proc ::ronotasizer::sizer::choice_bounds {kit corner choice ibias ugbw_min extremes} {
    set currents [dict filter $choice key *_current]
    set option [dict filter $choice key in_*]
    set bounds [pair_bounds $kit $corner $currents $option $ibias $ugbw_min]
    set two_pi [expr {2 * acos(-1)}]
    set gm [expr {[dict get $bounds ugbw] * 1e6 * $two_pi * ([dict get $corner cload] + [dict get $kit wiring output])}]
    dict set bounds ugbw_least [expr {$gm / ($two_pi * ([dict get $corner cload] + [dict get $kit wiring output] \
        + [dict get $extremes capacitor])) / 1e6}]
    set r [row $corner nmos [dict get $choice in_l] [expr {$ibias / [dict get $choice in_density]}] [nominal in $corner]]
    dict with currents {}

    # The folding-node pole is at most the PMOS cascode's greatest gm over the pair's drains
    # and the wiring, which the margin at the least unity-gain frequency counts beside the zero.
    if {$ugbw_min ne ""} {
        set fingers [pair_fingers $choice]
        set pole [expr {$fold_current * $ibias * [dict get $extremes best pcas gm_id] \
            / ($two_pi * ([dict get $kit wiring fold] + $fingers * ([dict get $r cdd] + [dict get $r cjd])))}]
        set zero [expr {$fingers * [dict get $r gm] / ($two_pi * $fingers * [dict get $r cdg])}]
        set u [expr {$ugbw_min * 1e6}]
        dict set bounds phase_margin [expr {90 - (atan($u / $pole) + atan($u / $zero)) * 360 / $two_pi}]
    }
    set in [dict create gm_id [expr {[dict get $r gm] * [dict get $choice in_density] / $ibias}] \
        gds_id [expr {[dict get $r gds] * [dict get $choice in_density] / $ibias}]]
    foreach end {best worst} {
        dict set bounds gain_$end [gain_bound $in [dict get $extremes $end] \
            [expr {$input_current * $ibias}] [expr {$fold_current * $ibias}] [expr {$controlled_current * $ibias}]]
    }
    dict set bounds supply_current [expr {$ibias * (9 + 2 * ($input_current + $fold_current)) * 1e6}]
    return $bounds
}

# gain of the cascoded branches from the pair's gm/ID and gds/ID and each group's gds/ID and
# gm/gds
proc ::ronotasizer::sizer::gain_bound {in groups input fold controlled} {
    set fixed [expr {$input + $fold - $controlled}]
    set gds1 [expr {$input * [dict get $in gds_id]}]
    set source [expr {1.0 / ($gds1 + $fixed * [dict get $groups src gds_id] + $controlled * [dict get $groups srcctl gds_id])}]
    set gds5 [expr {$fold * [dict get $groups pcas gds_id]}]
    set up [expr {$source + 1.0 / $gds5 + [dict get $groups pcas gm_gds] * $source}]
    set sink [expr {1.0 / ($fold * [dict get $groups sink gds_id])}]
    set gds7 [expr {$fold * [dict get $groups ncas gds_id]}]
    set down [expr {$sink + 1.0 / $gds7 + [dict get $groups ncas gm_gds] * $sink}]
    expr {20 * log10($input * [dict get $in gm_id] * $up * $down / ($up + $down))}
}

# Per unit of current, the least and greatest gds/ID and gm/gds of each signal group's options
# at a corner, at nominal drain voltages, and the greatest output capacitor. Best is the end
# that raises the gain.
proc ::ronotasizer::sizer::extremes {kit corner ibias {fixed {}}} {
    variable choices
    set result [dict create capacitor [capacitance_end $kit $corner greatest]]
    foreach {group type} {src pmos srcctl pmos pcas pmos ncas nmos sink nmos} {
        set gds_ids {}
        set gm_gdss {}
        set gm_ids {}
        set lengths [expr {[dict exists $fixed $group] ? [list [dict get $fixed $group]] : [group_lengths $kit $group]}]
        foreach l $lengths {
            foreach density [dict get $choices $group densities] {
                set current [expr {$ibias / $density}]
                set r [reachable {row $corner $type $l $current [nominal $group $corner]}]
                if {![llength $r]} {
                    continue
                }
                lappend gds_ids [expr {[dict get $r gds] / $current}]
                lappend gm_gdss [dict get $r gm_gds]
                lappend gm_ids [expr {[dict get $r gm] / $current}]
            }
        }
        if {![llength $gds_ids]} {
            return {}
        }
        dict set result best $group [dict create gds_id [tcl::mathfunc::min {*}$gds_ids] gm_gds [tcl::mathfunc::max {*}$gm_gdss] \
            gm_id [tcl::mathfunc::max {*}$gm_ids]]
        dict set result worst $group [dict create gds_id [tcl::mathfunc::max {*}$gds_ids] gm_gds [tcl::mathfunc::min {*}$gm_gdss] \
            gm_id [tcl::mathfunc::min {*}$gm_ids]]
    }
    return $result
}

# The first stage: every choice is bounded on every modelled row at every corner of the table,
# and a choice that misses a row at its own worst corner is discarded. The gain keeps the slack
# that the nominal drain voltages leave, as the branch-and-bound's pruning does. When no choice
# is kept and REFUSE is set, the sizer ends naming every row that removed choices, how many each
# removed and the best figure that any choice reached at its own worst corner.
proc ::ronotasizer::sizer::first_stage {kit corners rows guards ranges choices_list {refuse 1}} {
    set ibias [dict get $ranges ibias]
    set row_corners [dict filter $corners script {name corner} {dict get $corner rows}]
    set ugbw_min [limit $rows $guards ugbw min]

    # each bounded row side: its name, limit, the choice's figure at a corner and the slack
    set checks {}
    foreach {model side figure slack} {
        ugbw min ugbw 0 ugbw max ugbw_least 0 noise max noise 0 phase_margin min phase_margin 0
        gain min gain_best 3 gain max gain_worst 3 supply_current max supply_current 0
    } {
        set found [tightest $rows $guards $model $side]
        if {[llength $found]} {
            lappend checks [list {*}$found $side $figure $slack]
        }
    }

    # a figure that must be above a limit and below a lower one cannot be met by any choice
    foreach model {ugbw noise phase_margin gain supply_current} {
        set low [tightest $rows $guards $model min]
        set high [tightest $rows $guards $model max]
        if {[llength $low] && [llength $high] && [lindex $low 1] > [lindex $high 1]} {
            error "no candidate can meet the table; the first stage's bounds bind on [lindex $low 0]: no figure is at least\
                [format %.4g [lindex $low 1]] and at most [format %.4g [lindex $high 1]] ([lindex $high 0])"
        }
    }
    set extremes {}
    dict for {name corner} $row_corners {
        set found [extremes $kit $corner $ibias]
        if {![dict size $found]} {
            error "no option of a signal group carries its current within the tables at $name"
        }
        dict set extremes $name $found
    }

    set kept {}
    set failing {}
    set best {}
    foreach check $checks {
        dict set failing [lindex $check 0] 0
    }
    set total [llength $choices_list]
    foreach choice $choices_list {
        set fails {}
        if {![drawable $choice]} {
            lappend fails layout_pair_fingers
        }
        set worst {}
        dict for {name corner} $row_corners {
            set bounds [reachable {choice_bounds $kit $corner $choice $ibias $ugbw_min [dict get $extremes $name]}]
            if {![dict size $bounds]} {
                lappend fails unreachable
                set worst {}
                break
            }
            foreach check $checks {
                lassign $check row limit side figure
                set value [dict get $bounds $figure]
                if {![dict exists $worst $row]} {
                    dict set worst $row $value
                } elseif {$side eq "min"} {
                    dict set worst $row [expr {min([dict get $worst $row], $value)}]
                } else {
                    dict set worst $row [expr {max([dict get $worst $row], $value)}]
                }
            }
        }
        set room Inf
        dict for {row value} $worst {
            set check [lsearch -inline -index 0 $checks $row]
            lassign $check row limit side figure slack
            set room [expr {min($room, ($side eq "min" ? $value - $limit + $slack : $limit + $slack - $value) / max(abs($limit), 1e-12))}]
            if {![dict exists $best $row]} {
                dict set best $row $value
            } else {
                dict set best $row [expr {$side eq "min" ? max([dict get $best $row], $value) : min([dict get $best $row], $value)}]
            }
            if {$side eq "min" ? $value < $limit - $slack : $value > $limit + $slack} {
                lappend fails $row
            }
        }
        foreach reason [lsort -unique $fails] {
            dict incr failing $reason
        }
        if {![llength $fails]} {
            set in_area [expr {[units in $choice $choice] * [dict get $kit finger_width] * [dict get $choice in_l]}]
            lappend kept [list $choice $in_area $room]
        }
    }
    variable first_best $best
    if {![llength $kept] && $refuse} {
        error [unmeetable $checks $best $failing $total]
    }
    return $kept
}

# The message of a table that the first stage finds out of reach: each row that removed
# choices, how many it removed, and the best of the figures that the choices reached, each at
# its own worst corner.
proc ::ronotasizer::sizer::unmeetable {checks best failing total} {
    set binding {}
    set others {}
    foreach check $checks {
        lassign $check row limit side figure slack
        if {[dict get $failing $row] == 0} {
            continue
        }
        set sense [expr {$side eq "min" ? "at least" : "at most"}]
        set edge [expr {$slack > 0 ? [format " and the first stage's slack of %g" $slack] : ""}]
        set line [format "%s: %d of %d choices miss it, best %.4g against %s %.4g%s" \
            $row [dict get $failing $row] $total [dict get $best $row] $sense $limit $edge]
        if {[dict get $failing $row] == $total} {
            lappend binding $line
        } else {
            lappend others $line
        }
    }
    foreach reason {layout_pair_fingers unreachable} text {
        "the layout cannot draw the input pair" "a device cannot carry its current within the tables"
    } {
        if {[dict exists $failing $reason]} {
            set line "$reason: [dict get $failing $reason] of $total choices, $text"
            if {[dict get $failing $reason] == $total} {
                lappend binding $line
            } else {
                lappend others $line
            }
        }
    }
    # where no rule removes every choice alone, the rows bind together
    if {![llength $binding]} {
        set binding $others
        set others {}
    }
    set message "no candidate can meet the table; the first stage's bounds bind on [join $binding {; }]"
    if {[llength $others]} {
        append message "; other rows removed choices: [join $others {; }]"
    }
    return $message
}

# Lengths of the signal groups cut to those that can reach the gain row: a length is kept where,
# with the group at that length and every other group at its best, some kept choice reaches the
# row at its own worst corner, with the first stage's slack.
proc ::ronotasizer::sizer::cut_lengths {kit corners rows guards ranges kept} {
    variable choices
    set gain [tightest $rows $guards gain min]
    if {![llength $gain]} {
        return {}
    }
    set limit [expr {[lindex $gain 1] - 3}]
    set ibias [dict get $ranges ibias]
    set row_corners [dict filter $corners script {name corner} {dict get $corner rows}]
    set pairs {}
    foreach item $kept {
        set choice [lindex $item 0]
        set per_corner {}
        dict for {name corner} $row_corners {
            set r [row $corner nmos [dict get $choice in_l] [expr {$ibias / [dict get $choice in_density]}] [nominal in $corner]]
            dict set per_corner $name [dict create gm_id [expr {[dict get $r gm] * [dict get $choice in_density] / $ibias}] \
                gds_id [expr {[dict get $r gds] * [dict get $choice in_density] / $ibias}]]
        }
        lappend pairs [list $choice $per_corner]
    }
    set removed {}
    foreach group {src srcctl pcas ncas sink} {
        set lengths {}
        foreach l [group_lengths $kit $group] {
            set groups {}
            dict for {name corner} $row_corners {
                set found [extremes $kit $corner $ibias [dict create $group $l]]
                if {![dict size $found]} {
                    break
                }
                dict set groups $name [dict get $found best]
            }
            if {[dict size $groups] < [dict size $row_corners]} {
                lappend removed "$group $l um"
                continue
            }
            set best -Inf
            foreach pair $pairs {
                lassign $pair choice per_corner
                dict with choice {}
                set worst Inf
                dict for {name corner} $row_corners {
                    set worst [expr {min($worst, [gain_bound [dict get $per_corner $name] [dict get $groups $name] \
                        [expr {$input_current * $ibias}] [expr {$fold_current * $ibias}] [expr {$controlled_current * $ibias}]])}]
                }
                set best [expr {max($best, $worst)}]
            }
            if {$best >= $limit} {
                lappend lengths $l
            } else {
                lappend removed "$group $l um"
            }
        }
        if {![llength $lengths]} {
            error "no candidate can meet the table; the first stage's bounds bind on [lindex $gain 0]: no length of the\
                group $group reaches at least [format %.4g [lindex $gain 1]] with the first stage's slack of 3 at every corner"
        }
        dict set choices $group lengths $lengths
    }
    return $removed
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
    variable cut
    if {![llength $groups]} {
        set result [reachable {bias $kit $corners $rows $guards $partial $currents $incumbent}]
        if {$result eq ""} {
            incr cut(unreachable)
        }
        return [expr {$result eq "" ? $incumbent : $result}]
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
        set promise [reachable {promising $kit $corners $rows $guards $candidate $group}]
        if {$promise eq ""} {
            incr cut(unreachable)
        }
        if {$promise ne "1"} {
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
    variable cut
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
                    incr cut(nominal_noise)
                    return 0
                }
            }
            pcas - ncas {
                set path [nominal_path $kit $corner $candidate $ibias [limit $rows $guards ugbw min]]
                set margin_min [limit $rows $guards phase_margin min]
                if {$margin_min ne "" && [dict get $path phase_margin] < $margin_min - [dict get $slack phase_margin]} {
                    incr cut(nominal_phase_margin)
                    return 0
                }
                set gain_min [limit $rows $guards gain min]
                if {$gain_min ne "" && [dict get $path gain] < $gain_min - [dict get $slack gain]} {
                    incr cut(nominal_gain)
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
    variable cut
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

    if {![llength $combinations]} {
        incr cut(bias_vcm_window)
        return $incumbent
    }

    # The mismatch rows' common-mode error from its parts, before any leaf. Combinations are
    # taken least area first, and those that miss are passed over.
    set mismatch_rows {}
    dict for {name row} $rows {
        if {[dict get $row model] ne "cm_error" || ![dict get $row samples] || ![dict exists $row max]} {
            continue
        }
        set guard [expr {[dict exists $guards $name] ? [dict get $guards $name] : 0.0}]
        set limit [expr {([dict get $row max] - $guard) * 1e-3 / [dict get $rules sigmas]}]
        foreach corner_name [dict get $row corners] {
            lappend mismatch_rows $limit [dict get $corners $corner_name] \
                [mismatch_parts $kit [dict get $corners $corner_name] $partial $ibias]
        }
    }
    set combinations [lsort -real -index 1 $combinations]
    set comp [dict create comp_l [lindex [dict get $choices comp lengths] 0] comp_fingers 1]
    set tried 0
    set passed 0
    variable missed
    foreach item $combinations {
        set candidate [dict merge $partial [lindex $item 0]]
        set loop_options [dict filter $candidate key input_current fold_current controlled_current src_* srcctl_* sink_* \
            cmfb_* cmdeg_l tail_*]
        if {[info exists missed($loop_options)]} {
            incr cut(mismatch_row_missed)
            continue
        }
        set holds 1
        foreach {limit corner parts} $mismatch_rows {
            lassign [mismatch_tail $kit $corner $candidate $ibias] tail_spread tail_current
            lassign [mismatch_pair $kit $corner $candidate $ibias] offset conductance
            set loop [expr {2 * [dict get $parts ratio] * $conductance}]
            set sigma [expr {sqrt(([dict get $parts spread] + $tail_spread) / $loop ** 2 \
                + ($offset ** 2 + ($tail_current / (2 * $conductance)) ** 2) / 2)}]
            if {$sigma > $limit} {
                set holds 0
                break
            }
        }
        if {!$holds} {
            incr passed
            continue
        }
        if {[incr tried] > $tries} {
            incr cut(bias_tries)
            break
        }
        set result [reachable {leaf $kit $corners $rows $guards [dict merge $candidate $comp]}]
        if {![dict size $result]} {
            # The unity-gain frequency, the noise and the phase margin are the signal path's, which
            # the bias groups barely move, so a miss of one ends the path's tries.
            variable path_missed
            variable mismatch_missed
            if {$path_missed} {
                incr cut(signal_path_rows)
                break
            }
            # The stacks and the cascodes barely move the common-mode error, so the mirrors,
            # CMFB and tail of a candidate that missed the mismatch row are not tried again in
            # this pass with other stacks or cascodes.
            if {$mismatch_missed} {
                set missed($loop_options) 1
            }
            continue
        }
        if {![dict size $incumbent] || [better $result $incumbent]} {
            set incumbent $result
        }
        return $incumbent
    }
    if {$tried == 0 && $passed} {
        incr cut(bias_cm_error_mismatch)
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
    variable groups
    array unset cache
    array unset groups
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
    set lines [list "# written by ronotasizer size from [::ronotasizer::kit::relative $limits_path]; gate area\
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

proc ::ronotasizer::sizer::write_predicted {path rows guards result simulated limits_path} {
    set lines [list "# written by ronotasizer size from [::ronotasizer::kit::relative $limits_path]: predicted figures, guard bands\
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
    variable cache
    set key [list mismatch_tail [dict get $kit name] [dict get $corner table] [dict filter $candidate key *_current tail_*]]
    if {[info exists cache($key)]} {
        return $cache($key)
    }
    dict with candidate {}
    set width [dict get $kit finger_width]
    set current [expr {$ibias / $tail_density}]
    set r [row $corner nmos $tail_l $current [diode $corner nmos $tail_l $current]]
    set gm_id [expr {[dict get $r gm] / $current}]
    set avt [expr {[dict get $kit mismatch nmos avt] * 1e-3}]
    set fixed_current [expr {$input_current + $fold_current - $controlled_current}]
    set spread [expr {($ibias * $input_current * $gm_id * $avt / sqrt($tail_density * 2 * $input_current * $width * $tail_l)) ** 2 \
        + ($ibias * ($fixed_current - $fold_current) * $gm_id * $avt / sqrt($tail_density * $width * $tail_l)) ** 2}]
    set cache($key) [list $spread [expr {$ibias * $gm_id * $avt * sqrt(2.0 / ($tail_density * $width * $tail_l))}]]
}

# one CMFB pair's offset from its devices, and its transconductance
proc ::ronotasizer::sizer::mismatch_pair {kit corner candidate ibias} {
    variable cache
    set key [list mismatch_pair [dict get $kit name] [dict get $corner table] [dict get $corner res] [dict get $corner temp] \
        [dict filter $candidate key cmfb_* cmdeg_l]]
    if {[info exists cache($key)]} {
        return $cache($key)
    }
    dict with candidate {}
    set width [dict get $kit finger_width]
    set current [expr {$ibias / $cmfb_fingers}]
    set r [row $corner nmos $cmfb_l $current [nominal in $corner]]
    set ohms [::ronotasizer::sizing::resistance $kit $cmdeg_l [dict get $corner res] [dict get $corner temp]]
    set cache($key) [list [expr {[dict get $kit mismatch nmos avt] * 1e-3 * sqrt(2.0 / ($cmfb_fingers * $width * $cmfb_l))}] \
        [expr {1.0 / ($ohms + 2 / ($cmfb_fingers * [dict get $r gm]))}]]
}
