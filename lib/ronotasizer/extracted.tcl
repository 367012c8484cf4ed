namespace eval ::ronotasizer::extracted {}

# a netlisted bench with the extracted cell in place of the schematic's and a control block
# of its own
proc ::ronotasizer::extracted::bench {deck cell control} {
    set text [::ronotasizer::characterise::read_file $deck bench]
    set replacement [string map {\\ \\\\ & \\&} [string trim $cell]]
    if {![regsub {(?w)^\.subckt fdota .*?^\.ends$} $text $replacement text]} {
        error "the bench $deck holds no fdota subcircuit to replace"
    }
    ::ronotasizer::kit::with_control $deck $text $control
}

proc ::ronotasizer::extracted::columns {path count} {
    set rows {}
    foreach line [split [string trim [::ronotasizer::characterise::read_file $path "ngspice output"]] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "$path has a line of [llength $fields] fields, not $count: '$line'"
        }
        foreach value $fields {
            if {![::ronotasizer::tables::finite $value]} {
                error "$path has '$value', which is not a finite number"
            }
        }
        lappend rows $fields
    }
    if {![llength $rows]} {
        error "$path holds no points"
    }
    return $rows
}

proc ::ronotasizer::extracted::save {path header names rows} {
    set channel [open $path w]
    puts $channel $header
    puts $channel [join $names \t]
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.6g $value}] \t]
    }
    close $channel
}

# AC and noise of the extracted cell at tt in the project's own benches, as tables and plots.
# The cell, the folder of netlisted benches and the run folder default to those of the build.
proc ::ronotasizer::extracted::characterise {kit_name folder {netlist ""} {benches ""} {runs ""}} {
    set kit [::ronotasizer::kit::load $kit_name]
    set root $::ronotasizer::kit::root
    if {$netlist eq ""} {
        set netlist [file join $root build extracted fdota.spice]
    }
    if {$benches eq ""} {
        set benches [file join $root build $kit_name]
    }
    if {$runs eq ""} {
        set runs [file join $root build compare $kit_name]
    }
    set cell [::ronotasizer::characterise::read_file $netlist "extracted netlist (made by signoff extract)"]

    set ac [bench [file join $benches tb_ac.spice] $cell {
        {ac dec 20 1 1g}
        {let gain = db(v(outp) - v(outn))}
        {let phase = 180/PI*cph(v(outp) - v(outn))}
        {set wr_singlescale}
        {wrdata bode.txt gain phase}
    }]
    ::ronotasizer::kit::simulate $kit [file join $runs ac] tb_ac.spice $ac
    set bode [columns [file join $runs ac bode.txt] 3]

    set noise [bench [file join $benches tb_noise.spice] $cell {
        {noise v(outp,outn) vin dec 10 1 10meg}
        {setplot previous}
        {let density = inoise_spectrum}
        {set wr_singlescale}
        {wrdata noise.txt density}
    }]
    ::ronotasizer::kit::simulate $kit [file join $runs noise] tb_noise.spice $noise
    set spectrum [columns [file join $runs noise noise.txt] 2]

    set source "ronotasizer extracted $kit_name from [::ronotasizer::kit::relative $netlist] at tt"
    file mkdir $folder
    save [file join $runs bode.tsv] "# written by $source" {frequency gain_db phase_deg} $bode
    save [file join $runs noise.tsv] "# written by $source" {frequency density_v_rthz} $spectrum

    set gain {}
    set phase {}
    foreach row $bode {
        lassign $row frequency decibels degrees
        lappend gain $frequency $decibels
        lappend phase $frequency $degrees
    }
    set written {}
    set path [file join $folder bode_gain.svg]
    ::ronotasizer::plot::write $path [dict create source $source xlog 1 ylog 0 \
        title "fdota $kit_name, extracted, tt: differential gain" xlabel "frequency (Hz)" ylabel "gain (dB)"] \
        [list [dict create label gain points $gain]]
    lappend written $path
    set path [file join $folder bode_phase.svg]
    ::ronotasizer::plot::write $path [dict create source $source xlog 1 ylog 0 \
        title "fdota $kit_name, extracted, tt: phase of the differential gain" xlabel "frequency (Hz)" ylabel "phase (deg)"] \
        [list [dict create label phase points $phase]]
    lappend written $path
    set points {}
    foreach row $spectrum {
        lassign $row frequency density
        lappend points $frequency [expr {$density * 1e9}]
    }
    set path [file join $folder noise.svg]
    ::ronotasizer::plot::write $path [dict create source $source xlog 1 ylog 1 \
        title "fdota $kit_name, extracted, tt: input-referred differential noise" xlabel "frequency (Hz)" \
        ylabel "density (nV/rtHz)"] [list [dict create label noise points $points]]
    lappend written $path
    return $written
}
