source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [makeDirectory plot]
set options {
    source {ronotasizer plot test from tests/plot.test}
    title {gm/ID & gm/gds <nfet>}
    xlabel {ID per finger / A}
    ylabel {gm/ID / 1/V}
    xlog 1
    ylog 0
}
set curves {
    {label {L = 0.5 um} points {1e-9 24.1 1e-8 22.7 1e-7 17.9 1e-6 9.8 1e-5 3.6}}
    {label {L = 4 um} points {1e-9 26.3 1e-8 25.5 1e-7 21.2 1e-6 11.4 1e-5 4.1} dash 1 colour #000000}
}


proc points {path} {
    regexp {<polyline points="([^"]*)"} [slurp $path] -> points
    return [split $points]
}

# status, message and whether a file was left behind
proc refused {name options series} {
    set path [file join $::work $name.svg]
    set status [catch {::ronotasizer::plot::write $path $options $series} message]
    return [list $status $message [file exists $path]]
}

# output file
test plot-1.1 {the first line names the generator} -body {
    set path [file join $work first.svg]
    ::ronotasizer::plot::write $path $options $curves
    lindex [split [slurp $path] \n] 0
} -result {<!-- written by ronotasizer plot test from tests/plot.test -->}

test plot-1.2 {the file parses as XML, with &, < and > in the title} -body {
    set path [file join $work parsed.svg]
    ::ronotasizer::plot::write $path $options $curves
    exec python3 -c {import sys, xml.dom.minidom; xml.dom.minidom.parse(sys.argv[1])} $path
} -result {}

test plot-1.3 {the same input gives the same bytes} -body {
    set first [file join $work twice_1.svg]
    set second [file join $work twice_2.svg]
    ::ronotasizer::plot::write $first $options $curves
    ::ronotasizer::plot::write $second $options $curves
    expr {[slurp $first] eq [slurp $second]}
} -result 1

test plot-1.4 {no attribute carries a number with more than two decimals} -body {
    set path [file join $work decimals.svg]
    ::ronotasizer::plot::write $path $options $curves
    regexp {="[^"]*\d\.\d{3}} [slurp $path]
} -result 0

test plot-1.5 {the legend names each series, and only the second is dashed} -body {
    set path [file join $work legend.svg]
    ::ronotasizer::plot::write $path $options $curves
    set text [slurp $path]
    list [regexp -all {>L = (0\.5|4) um</text>} $text] [regexp -all {<polyline[^>]*stroke-dasharray} $text]
} -result {2 1}

# mapping
test plot-2.1 {a point on a log x and a linear y axis lands on the hand-calculated pixel} -body {
    set path [file join $work log_x.svg]
    set ranges {xmin 1 xmax 1000 ymin 0 ymax 10}
    ::ronotasizer::plot::write $path [dict merge $options $ranges] {{label a points {1 0 10 2.5 1000 10}}}
    lindex [points $path] 1
} -result 293.33,355

test plot-2.2 {a point on a linear x and a log y axis lands on the hand-calculated pixel} -body {
    set path [file join $work log_y.svg]
    set ranges {xlog 0 ylog 1 xmin 0 xmax 10 ymin 1 ymax 1000}
    ::ronotasizer::plot::write $path [dict merge $options $ranges] {{label a points {0 1 2.5 10 10 1000}}}
    lindex [points $path] 1
} -result 240,320

test plot-2.3 {the decade ticks of 1 to 1000 sit at thirds of the log axis} -body {
    set path [file join $work decades.svg]
    ::ronotasizer::plot::write $path [dict merge $options {xmin 1 xmax 1000}] {{label a points {1 0 1000 10}}}
    regexp -all -inline {<text x="[\d.]+" y="478" text-anchor="middle">[^<]*} [slurp $path]
} -result {{<text x="80" y="478" text-anchor="middle">1} {<text x="293.33" y="478" text-anchor="middle">10} {<text x="506.67" y="478" text-anchor="middle">100} {<text x="720" y="478" text-anchor="middle">1000}}

test plot-2.4 {a linear axis widens to nice ticks around the data} -body {
    set path [file join $work linear.svg]
    ::ronotasizer::plot::write $path [dict merge $options {xlog 0}] {{label a points {-3.7 1 2.2 2}}}
    regexp -all -inline {y="478" text-anchor="middle">[^<]*} [slurp $path]
} -result {{y="478" text-anchor="middle">-4} {y="478" text-anchor="middle">-2} {y="478" text-anchor="middle">0} {y="478" text-anchor="middle">2} {y="478" text-anchor="middle">4}}

# refused input
test plot-3.1 {an empty series list is refused} -body {
    refused empty $options {}
} -match glob -result {1 {plot */empty.svg: no series to draw} 0}

test plot-3.2 {a series without points is refused} -body {
    refused no_points $options {{label bare points {}}}
} -match glob -result {1 {*series 'bare' has no points} 0}

test plot-3.3 {an odd count of coordinates is refused} -body {
    refused odd $options {{label odd points {1e-9 24 1e-8}}}
} -match glob -result {1 {*series 'odd' has an odd count of coordinates, 3} 0}

test plot-3.4 {a coordinate that is not a number is refused} -body {
    refused text $options {{label text points {1e-9 24 1e-8 high}}}
} -match glob -result {1 {*series 'text' has y = 'high', which is not a number} 0}

test plot-3.5 {a point at zero on a log axis is refused} -body {
    refused zero $options {{label zero points {0 24 1e-8 22}}}
} -match glob -result {1 {*series 'zero' has x = 0, which a log axis cannot show} 0}

test plot-3.6 {a range of zero width is refused} -body {
    refused flat_x $options {{label flat points {1e-8 24 1e-8 22}}}
} -match glob -result {1 {*the x range from 1e-8 to 1e-8 is empty; give xmin and xmax} 0}

test plot-3.7 {a range of zero width is drawn when the options set it} -body {
    refused flat_y [dict merge $options {ymin 0 ymax 30}] {{label flat points {1e-9 24 1e-8 24}}}
} -result {0 {} 1}

test plot-3.8 {a source with '--' is refused, since the XML comment cannot hold it} -body {
    refused dashes [dict merge $options {source {ronotasizer plot --kit sky130}}] $curves
} -match glob -result {1 {*the source holds '--'*} 0}

cleanupTests
