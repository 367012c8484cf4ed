#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require ronotasizer

set work [file join $root build runs mismatch_sky130]
file delete -force $work

# settings
set seed 1
set count 1000
set lengths {1 4 8}
set sample_counts {20 200}
# drain current per um of width, 1 uA in a SKY130 finger
set density 0.25e-6
set sections {sky130 tt_mm sg13g2 mos_tt_mismatch}
# terms of the hand calculation and their transistors
set terms {
    pairs  {M11 M12 M13 M14}
    tails  {M15A M15B M16A M16B}
    mirror {M17 M3B M4B}
    output {M18}
}

proc run_ngspice {kit folder text} {
    ::ronotasizer::kit::simulate $kit [file join $::work $folder] deck.spice $text
}

proc printed {output name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value]} {
        error "the run printed no $name"
    }
    return $value
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc sigma {values} {
    set m [mean $values]
    set sum 0.0
    foreach v $values {
        set sum [expr {$sum + ($v - $m) ** 2}]
    }
    expr {sqrt($sum / ([llength $values] - 1))}
}

proc rms {values} {
    set sum 0.0
    foreach v $values {
        set sum [expr {$sum + $v * $v}]
    }
    expr {sqrt($sum / [llength $values])}
}

proc quadrature {args} {
    set sum 0.0
    foreach v $args {
        set sum [expr {$sum + $v * $v}]
    }
    expr {sqrt($sum)}
}

# a transistor's saved quantity in the op bench, where the cell is x1
proc vector {kit name quantity} {
    set model [dict get $kit devices [dict get [::ronotasizer::fdota::device $name] type] model]
    return "@m.x1.x[string tolower $name].m$model\[$quantity\]"
}

proc area {sizing finger name} {
    expr {[dict get $sizing devices $name nf] * $finger * [dict get $sizing devices $name l]}
}

# One diode-connected finger for each entry, each on a current source of its own. An empty
# seed leaves the draws to ngspice.
proc diode_deck {kit section seed entries} {
    set spec [dict get $kit characterisation]
    set width [dict get $kit finger_width]
    set lines [list "* diode-connected fingers of kit [dict get $kit name], library section $section"]
    lappend lines ".lib [::ronotasizer::kit::path [dict get $kit models library]] $section"
    if {$seed ne ""} {
        lappend lines ".option seed=$seed"
    }
    lappend lines ".temp 27"
    set nodes {}
    foreach {name device l} $entries {
        set sign [dict get $kit devices $device polarity]
        lappend lines [::ronotasizer::characterise::substitute [dict get $spec instance] [list \
            name $name drain $name gate $name body 0 model [dict get $kit devices $device model] \
            l $l finger $width count 1 width $width]]
        lappend lines [format "i%s 0 %s %.6g" $name $name [expr {$sign * $::density * $width}]]
        lappend nodes v($name)
    }
    lappend lines .control op
    for {set i 0} {$i < [llength $nodes]} {incr i 50} {
        lappend lines "print [lrange $nodes $i [expr {$i + 49}]]"
    }
    lappend lines .endc .end
    join $lines \n
}

# gate-source voltage of each node in millivolts
proc gate_voltages {output} {
    set voltages [dict create]
    foreach {-> node value} [regexp -all -inline -line {^v\((\S+)\)\s*=\s*(\S+)} $output] {
        dict set voltages $node [expr {abs($value) * 1000}]
    }
    return $voltages
}

puts "# written by runs/mismatch_sky130/run.tcl at tt, 27 C, with the kits' mismatch library sections and .option seed=$seed"
puts ""

# per-instance draws
set sky130 [::ronotasizer::kit::load sky130]
set section [dict get $sections sky130]
set pair {pair_a nmos 1 pair_b nmos 1}
set draws {}
foreach {run seed_of_run} [list first $seed again $seed other [expr {$seed + 1}]] {
    set output [run_ngspice $sky130 draws_$run [diode_deck $sky130 $section $seed_of_run $pair]]
    lappend draws $run [gate_voltages $output]
}

# The ngspice variable rndseed does not fix these draws, which take their seed from the
# option seed, so a run without the option draws anew each time.
set unseeded $sky130
dict set unseeded models init [linsert [dict get $sky130 models init] end {set rndseed=1}]
foreach run {rndseed_first rndseed_again} {
    set output [run_ngspice $unseeded draws_$run [diode_deck $unseeded $section "" $pair]]
    lappend draws $run [gate_voltages $output]
}

puts "per-instance draws: two nfet_01v8 fingers, W = 4 um, L = 1 um, 1 uA each, section $section"
puts [format "%-16s %-22s %12s %12s" run seeding "VGS a (mV)" "VGS b (mV)"]
foreach {run seeding} [list first ".option seed=$seed" again ".option seed=$seed" other ".option seed=[expr {$seed + 1}]" \
        rndseed_first "set rndseed=1" rndseed_again "set rndseed=1"] {
    puts [format "%-16s %-22s %12.4f %12.4f" $run $seeding \
        [dict get $draws $run pair_a] [dict get $draws $run pair_b]]
}
set first [dict get $draws first]
set distinct [expr {[dict get $first pair_a] != [dict get $first pair_b]}]
set repeated [expr {$first eq [dict get $draws again]}]
set reseeded [expr {$first ne [dict get $draws other]}]
set fixed_by_rndseed [expr {[dict get $draws rndseed_first] eq [dict get $draws rndseed_again]}]
puts "instances draw apart: [expr {$distinct ? "yes" : "no"}]"
puts "same option seed repeats the draws: [expr {$repeated ? "yes" : "no"}]"
puts "another option seed draws anew: [expr {$reseeded ? "yes" : "no"}]"
puts "set rndseed alone repeats the draws: [expr {$fixed_by_rndseed ? "yes" : "no"}]"
if {!$distinct || !$repeated} {
    error "the instances of $section do not draw apart with a fixed seed"
}
puts ""

# threshold spread of each kit
set coefficients {}
puts "threshold mismatch: $count diode-connected fingers for each device and length in one netlist for each kit"
puts [format "%-7s %-6s %-16s %6s %6s %5s %10s %10s %10s %10s" \
    kit device section "W(um)" "L(um)" n "VGS (mV)" "sigma(mV)" "A_VT" "+-"]
foreach kit_name {sky130 sg13g2} {
    set kit [::ronotasizer::kit::load $kit_name]
    set section [dict get $sections $kit_name]
    set library [::ronotasizer::kit::path [dict get $kit models library]]
    set channel [open $library r]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line "^\\.lib\\s+$section\\s*\$" $text]} {
        puts "$kit_name: the library $library has no section $section, so no mismatch is measured"
        continue
    }
    set width [dict get $kit finger_width]
    set entries {}
    foreach device {nmos pmos} {
        foreach l $lengths {
            for {set i 1} {$i <= $count} {incr i} {
                lappend entries [format "%s_l%s_%d" [string index $device 0] $l $i] $device $l
            }
        }
    }
    set voltages [gate_voltages [run_ngspice $kit spread_$kit_name [diode_deck $kit $section $seed $entries]]]
    foreach device {nmos pmos} {
        set numerator 0.0
        set denominator 0.0
        set per_length {}
        foreach l $lengths {
            set values {}
            for {set i 1} {$i <= $count} {incr i} {
                set node [format "%s_l%s_%d" [string index $device 0] $l $i]
                if {![dict exists $voltages $node]} {
                    error "the $kit_name run printed no voltage of $node"
                }
                lappend values [dict get $voltages $node]
            }
            set spread [sigma $values]
            set area [expr {$width * $l}]
            set avt [expr {$spread * sqrt($area)}]
            lappend per_length $avt
            set numerator [expr {$numerator + $spread / sqrt($area)}]
            set denominator [expr {$denominator + 1.0 / $area}]
            puts [format "%-7s %-6s %-16s %6.2f %6.2f %5d %10.2f %10.3f %10.3f %10.3f" \
                $kit_name $device $section $width $l $count [mean $values] $spread $avt \
                [expr {$avt / sqrt(2.0 * ($count - 1))}]]
        }
        # least squares of sigma against 1/sqrt(W L)
        set fitted [expr {$numerator / $denominator}]
        set low [tcl::mathfunc::min {*}$per_length]
        set high [tcl::mathfunc::max {*}$per_length]
        dict set coefficients $kit_name $device $fitted
        puts [format "%-7s %-6s A_VT fitted over the lengths %.2f mV um, lengths from %.2f to %.2f (%.1f %% of the fit)" \
            $kit_name $device $fitted $low $high [expr {100.0 * ($high - $low) / $fitted}]]
    }
}
puts ""

# the op bench at tt
set deck [file join $root build sky130 tb_op.spice]
set bench [::ronotasizer::characterise::read_file $deck "the op bench (run make first)"]
set sizing [::ronotasizer::sizing::load [::ronotasizer::sizing::default_path sky130] $sky130]
set finger [dict get $sky130 finger_width]
set transistors [lmap name [::ronotasizer::fdota::device_names] {
    if {![::ronotasizer::fdota::is_transistor $name]} continue
    set name
}]

# A lone copy of R1 on 1 V gives the degeneration resistance.
set probe [string map [list "\n.control\n" "\nxprobe rprobe 0 0 sky130_fd_pr__res_high_po_0p35 L=[dict get $sizing devices R1 l] mult=1 m=1\nvprobe rprobe 0 1\n.control\n"] $bench]
set lines {op "let cm_mv = ((v(outp) + v(outn))/2 - v(vcm))*1000" "let r_probe = -1/i(vprobe)" "print cm_mv r_probe"}
foreach name $transistors {
    lappend lines "print [vector $sky130 $name gm] [vector $sky130 $name id]"
}
set output [run_ngspice $sky130 op_nominal [::ronotasizer::kit::with_control $deck $probe $lines]]
set systematic [printed $output cm_mv]
set resistance [printed $output r_probe]
set gm {}
foreach name $transistors {
    dict set gm $name [printed $output [string map {[ \\[ ] \\]} [vector $sky130 $name gm]]]
}

# Each transistor's gate moves to a node of its own behind a source of 0 V, and each
# source in turn steps by 1 mV either way, which is a threshold step of the same size.
set shifted {}
set sources {}
set inside 0
foreach line [split $bench \n] {
    if {[string match {.subckt fdota *} $line]} {
        set inside 1
    }
    if {$inside && [regexp {^(XM\S+) (\S+) (\S+) (.*)$} $line -> instance drain gate rest]} {
        set line "$instance $drain os_$instance $rest"
        lappend sources "vos_$instance os_$instance $gate dc 0"
    }
    if {$inside && $line eq ".ends"} {
        lappend shifted {*}$sources
        set inside 0
    }
    lappend shifted $line
}
set lines {}
foreach name $transistors {
    set source "@v.x1.vos_x[string tolower $name]\[dc\]"
    foreach step {1e-3 -1e-3} {
        lappend lines "alter $source = $step" op \
            "let cm_mv = ((v(outp) + v(outn))/2 - v(vcm))*1000" "print cm_mv"
    }
    lappend lines "alter $source = 0"
}
set output [run_ngspice $sky130 sensitivity [::ronotasizer::kit::with_control $deck [join $shifted \n] $lines]]
set steps [regexp -all -inline -line {^cm_mv\s*=\s*(\S+)} $output]
if {[llength $steps] != 4 * [llength $transistors]} {
    error "the sensitivity run printed [expr {[llength $steps] / 2}] results for [expr {2 * [llength $transistors]}] steps"
}

puts "op bench at tt on the schematic: output common mode minus vcm [format %.3f $systematic] mV, R1 [format %.1f [expr {$resistance / 1e3}]] kOhm"
puts "sensitivity of the output common mode to a gate offset of each transistor, sigma from the fitted A_VT"
puts [format "%-5s %-7s %-5s %6s %6s %8s %12s %10s %10s" device group type "W(um)" "L(um)" "gm(uS)" "dVcm/dVgate" "sigma_VT" "sigma_cm"]
set contributions {}
set index 0
foreach name $transistors {
    set plus [lindex $steps [expr {4 * $index + 1}]]
    set minus [lindex $steps [expr {4 * $index + 3}]]
    incr index
    set slope [expr {($plus - $minus) / 2.0}]
    set type [dict get [::ronotasizer::fdota::device $name] type]
    set group [dict get [::ronotasizer::fdota::device $name] group]
    set l [dict get $sizing devices $name l]
    set w [expr {[dict get $sizing devices $name nf] * $finger}]
    set threshold [expr {[dict get $coefficients sky130 $type] / sqrt($w * $l)}]
    set part [expr {abs($slope) * $threshold}]
    dict set contributions $name [list $group $part]
    puts [format "%-5s %-7s %-5s %6.1f %6.2f %8.2f %12.4f %10.3f %10.3f" \
        $name $group $type $w $l [expr {[dict get $gm $name] * 1e6}] $slope $threshold $part]
}
set linear {}
set cmfb_devices {}
foreach {term names} $terms {
    dict set linear $term [quadrature {*}[lmap name $names {lindex [dict get $contributions $name] 1}]]
    lappend cmfb_devices {*}$names
}
set others {}
foreach {name entry} $contributions {
    if {$name ni $cmfb_devices} {
        lappend others [lindex $entry 1]
    }
}
set linear_cmfb [quadrature {*}[dict values $linear]]
set linear_other [quadrature {*}$others]
set linear_all [quadrature $linear_cmfb $linear_other]
puts ""

# hand calculation of the CMFB's share
set avt [dict get $coefficients sky130 nmos]
set avt_p [dict get $coefficients sky130 pmos]
set gm_pair [mean [lmap name {M11 M12 M13 M14} {dict get $gm $name}]]
set gm_tail [mean [lmap name {M15A M15B M16A M16B} {dict get $gm $name}]]
set gm_load [dict get $gm M17]
set ratio [expr {double([dict get $sizing devices M3B nf]) / [dict get $sizing devices M17 nf]}]
set pair_one [expr {$avt * sqrt(2.0 / [area $sizing $finger M11])}]
set pair_both [expr {$pair_one / sqrt(2.0)}]
set tail_threshold [expr {$avt / sqrt([area $sizing $finger M15A])}]
set tail_plain [expr {$gm_tail / $gm_pair * $tail_threshold}]
set tail_degenerated [expr {$gm_tail * $tail_threshold * [quadrature [expr {$resistance + 1 / $gm_pair}] [expr {1 / $gm_pair}]] / sqrt(2.0)}]
set mirror_threshold [quadrature [expr {$avt_p / sqrt([area $sizing $finger M17])}] [expr {$avt_p / sqrt([area $sizing $finger M3B]) / sqrt(2.0)}]]
set mirror [expr {$gm_load * $mirror_threshold * ($resistance + 2 / $gm_pair) / 2}]
set hand_plain [quadrature $pair_both $tail_plain]
set hand [quadrature $pair_both $tail_degenerated $mirror]

puts "hand calculation of the CMFB offset beside the linear sum of the same transistors, 1 sigma"
puts [format "A_VT %.2f mV um (nfet) and %.2f mV um (pfet), gm_pair %.2f uS, gm_tail %.2f uS, gm_17 %.2f uS, R %.1f kOhm, mirror ratio %.0f" \
    $avt $avt_p [expr {$gm_pair * 1e6}] [expr {$gm_tail * 1e6}] [expr {$gm_load * 1e6}] [expr {$resistance / 1e3}] $ratio]
puts [format "%-66s %8s %8s" term "hand" "linear"]
foreach {term value linear_value} [list \
    "one pair M11/M12, A_VT sqrt(2/(W L)), W 8 um, L 1 um" $pair_one - \
    "pairs M11 to M14, one pair divided by sqrt 2" $pair_both [dict get $linear pairs] \
    "tails M15A to M16B, gm_tail/gm_pair sigma_VT" $tail_plain [dict get $linear tails] \
    "tails M15A to M16B, gm_tail sigma_VT (R + 1/gm_pair) on the vcm side" $tail_degenerated [dict get $linear tails] \
    "mirror M17 to M3B/M4B, gm_17 sigma_VT (R + 2/gm_pair)/2" $mirror [dict get $linear mirror] \
    "M18, a diode on the output side" 0.0 [dict get $linear output] \
    "CMFB, pairs and tails by gm ratio" $hand_plain - \
    "CMFB, pairs, tails through R and the mirror" $hand $linear_cmfb \
    "bias mirrors and folding-node devices" - $linear_other \
    "all transistors" - $linear_all] {
    set cells {}
    foreach v [list $value $linear_value] {
        if {$v ne "-"} {
            set v [format %.3f $v]
        }
        lappend cells $v
    }
    puts [format "%-66s %8s %8s" $term {*}$cells]
}
puts ""

# signoff's samples
set spreads {}
foreach samples_count $sample_counts {
    set command [list signoff sim signoff/fdota_sky130.toml op --corner tt --schematic --samples $samples_count]
    set here [pwd]
    cd $root
    set failed [catch {exec {*}$command 2>@1} log]
    cd $here
    if {$failed} {
        error "[join $command] failed: $log"
    }
    set rows [split [string trim [::ronotasizer::characterise::read_file \
        [file join $root build signoff fdota_sky130.sim.op spec values.csv] "signoff's values"]] \n]
    set values {}
    foreach row $rows {
        lassign [split $row ,] row_name where value
        if {$row_name eq "cm_error_mismatch"} {
            lappend values $value
        }
    }
    if {[llength $values] != $samples_count} {
        error "[join $command] gave [llength $values] samples, not $samples_count"
    }
    puts "[join $command]: cm_error_mv of the $samples_count samples"
    if {$samples_count <= 20} {
        puts [join [lmap v $values {format %.3f $v}] " "]
    }
    set spread [expr {sqrt(max(0.0, [rms $values] ** 2 - $systematic ** 2))}]
    dict set spreads $samples_count $spread
    puts [format "mean %.3f mV, sigma %.3f mV, max %.3f mV, rms %.3f mV, signed sigma from rms and the nominal %.3f mV: %.3f mV" \
        [mean $values] [sigma $values] [tcl::mathfunc::max {*}$values] [rms $values] $systematic $spread]
}
puts ""

puts "comparison, 1 sigma of the signed error (mV)"
puts [format "%-62s %8s" estimate sigma]
foreach {estimate value} [list \
    "hand, CMFB pairs and tails by gm ratio" $hand_plain \
    "hand, CMFB pairs, tails through R and the mirror" $hand \
    "linear, CMFB transistors M11 to M18, M3B, M4B" $linear_cmfb \
    "linear, all transistors" $linear_all] {
    puts [format "%-62s %8.3f" $estimate $value]
}
foreach samples_count $sample_counts {
    puts [format "%-62s %8.3f" "signoff sim, $samples_count samples, from rms and the nominal" [dict get $spreads $samples_count]]
}
