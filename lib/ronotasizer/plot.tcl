namespace eval ::ronotasizer::plot {
    variable colours {#1f77b4 #d62728 #2ca02c #ff7f0e #9467bd #8c564b #17becf #7f7f7f}

    # plot area and the margins around it, in px
    variable left 80
    variable top 40
    variable width 640
    variable height 420
    variable right 200
    variable bottom 60
}

proc ::ronotasizer::plot::number {value} {
    return [string trimright [string trimright [format %.2f $value] 0] .]
}

proc ::ronotasizer::plot::escape {text} {
    return [string map {& &amp; < &lt; > &gt; \" &quot;} $text]
}

proc ::ronotasizer::plot::check {path options series} {
    foreach key {source title xlabel ylabel xlog ylog} {
        if {![dict exists $options $key]} {
            error "plot $path: the options have no '$key'"
        }
    }
    if {[regexp -- {--|\n} [dict get $options source]]} {
        error "plot $path: the source holds '--' or a line break, which the XML comment of the first line cannot"
    }

    if {[llength $series] == 0} {
        error "plot $path: no series to draw"
    }
    foreach entry $series {
        foreach key {label points} {
            if {![dict exists $entry $key]} {
                error "plot $path: a series has no '$key'"
            }
        }
        set label [dict get $entry label]
        set points [dict get $entry points]
        if {[llength $points] == 0} {
            error "plot $path: series '$label' has no points"
        }
        if {[llength $points] % 2} {
            error "plot $path: series '$label' has an odd count of coordinates, [llength $points]"
        }
        foreach {x y} $points {
            foreach axis {x y} {
                set value [set $axis]
                if {![::ronotasizer::tables::finite $value]} {
                    error "plot $path: series '$label' has $axis = '$value', which is not a number"
                }
                if {[dict get $options ${axis}log] && $value <= 0} {
                    error "plot $path: series '$label' has $axis = $value, which a log axis cannot show"
                }
            }
        }
    }
}

# the smallest step of 1, 2 or 5 times a power of ten that cuts the span into five or fewer
proc ::ronotasizer::plot::step {span} {
    set raw [expr {$span / 5.0}]
    set power [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 5} {
        if {$factor * $power >= $raw * (1 - 1e-9)} {
            return [expr {$factor * $power}]
        }
    }
    return [expr {10 * $power}]
}

# axis ends and tick step, in decades on a log axis
proc ::ronotasizer::plot::range {path axis options values} {
    set log [dict get $options ${axis}log]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    foreach end {min max} variable {low high} {
        if {![dict exists $options $axis$end]} {
            continue
        }
        set value [dict get $options $axis$end]
        if {![::ronotasizer::tables::finite $value] || ($log && $value <= 0)} {
            error "plot $path: $axis$end is '$value', which the $axis axis cannot take"
        }
        set $variable $value
    }
    if {$high <= $low} {
        error "plot $path: the $axis range from $low to $high is empty; give ${axis}min and ${axis}max"
    }

    # Widen only the ends that the options leave free, to whole decades or ticks, so that a
    # log axis shows at least two labelled decades.
    if {$log} {
        set low [expr {log10($low)}]
        set high [expr {log10($high)}]
        set step 1
    } else {
        set step [step [expr {$high - $low}]]
    }
    if {![dict exists $options ${axis}min]} {
        set low [expr {floor($low / $step + 1e-9) * $step}]
    }
    if {![dict exists $options ${axis}max]} {
        set high [expr {ceil($high / $step - 1e-9) * $step}]
    }
    return [list $low $high $step]
}

# tick positions, in decades on a log axis, each with its label
proc ::ronotasizer::plot::ticks {log low high step} {
    set ticks {}
    for {set k [expr {int(ceil($low / $step - 1e-9))}]} {$k <= $high / $step + 1e-9} {incr k} {
        if {!$log} {
            lappend ticks [expr {$k * $step}] [format %g [expr {$k * $step}]]
        } elseif {abs($k) <= 3} {
            lappend ticks $k [format %g 1e$k]
        } else {
            lappend ticks $k 1e$k
        }
    }
    return $ticks
}

proc ::ronotasizer::plot::place {value log low high start length} {
    if {$log} {
        set value [expr {log10($value)}]
    }
    return [number [expr {$start + ($value - $low) / ($high - $low) * $length}]]
}

proc ::ronotasizer::plot::write {path options series} {
    variable colours
    variable left
    variable top
    variable width
    variable height
    variable right
    variable bottom
    check $path $options $series

    set xs {}
    set ys {}
    foreach entry $series {
        foreach {x y} [dict get $entry points] {
            lappend xs $x
            lappend ys $y
        }
    }
    set xlog [dict get $options xlog]
    set ylog [dict get $options ylog]
    lassign [range $path x $options $xs] xlow xhigh xstep
    lassign [range $path y $options $ys] ylow yhigh ystep
    set base [expr {$top + $height}]
    set page_width [expr {$left + $width + $right}]
    set page_height [expr {$base + $bottom}]

    # page and title
    set lines [list "<!-- written by [dict get $options source] -->"]
    lappend lines "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$page_width\" height=\"$page_height\" viewBox=\"0 0 $page_width $page_height\" font-family=\"sans-serif\" font-size=\"12\">"
    lappend lines "<rect width=\"$page_width\" height=\"$page_height\" fill=\"white\"/>"
    lappend lines "<defs><clipPath id=\"area\"><rect x=\"$left\" y=\"$top\" width=\"$width\" height=\"$height\"/></clipPath></defs>"
    lappend lines "<text x=\"[expr {$left + $width / 2}]\" y=\"24\" text-anchor=\"middle\" font-size=\"16\">[escape [dict get $options title]]</text>"

    # grid and ticks
    foreach {value label} [ticks $xlog $xlow $xhigh $xstep] {
        set x [place $value 0 $xlow $xhigh $left $width]
        lappend lines "<line x1=\"$x\" y1=\"$top\" x2=\"$x\" y2=\"$base\" stroke=\"#d9d9d9\"/>"
        lappend lines "<line x1=\"$x\" y1=\"$base\" x2=\"$x\" y2=\"[expr {$base + 5}]\" stroke=\"black\"/>"
        lappend lines "<text x=\"$x\" y=\"[expr {$base + 18}]\" text-anchor=\"middle\">[escape $label]</text>"
    }
    foreach {value label} [ticks $ylog $ylow $yhigh $ystep] {
        set y [place $value 0 $ylow $yhigh $base -$height]
        lappend lines "<line x1=\"$left\" y1=\"$y\" x2=\"[expr {$left + $width}]\" y2=\"$y\" stroke=\"#d9d9d9\"/>"
        lappend lines "<line x1=\"[expr {$left - 5}]\" y1=\"$y\" x2=\"$left\" y2=\"$y\" stroke=\"black\"/>"
        lappend lines "<text x=\"[expr {$left - 8}]\" y=\"[number [expr {$y + 4}]]\" text-anchor=\"end\">[escape $label]</text>"
    }
    lappend lines "<rect x=\"$left\" y=\"$top\" width=\"$width\" height=\"$height\" fill=\"none\" stroke=\"black\"/>"

    # axis labels
    lappend lines "<text x=\"[expr {$left + $width / 2}]\" y=\"[expr {$base + 44}]\" text-anchor=\"middle\">[escape [dict get $options xlabel]]</text>"
    lappend lines "<text transform=\"translate(24 [expr {$top + $height / 2}]) rotate(-90)\" text-anchor=\"middle\">[escape [dict get $options ylabel]]</text>"

    # curves and legend
    set curves {}
    set legend {}
    set index 0
    foreach entry $series {
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        if {[dict exists $entry colour]} {
            set colour [dict get $entry colour]
        }
        set style "stroke=\"[escape $colour]\""
        if {[dict exists $entry dash] && [dict get $entry dash]} {
            append style " stroke-dasharray=\"6 4\""
        }
        set coordinates {}
        foreach {x y} [dict get $entry points] {
            lappend coordinates [place $x $xlog $xlow $xhigh $left $width],[place $y $ylog $ylow $yhigh $base -$height]
        }
        lappend curves "<polyline points=\"[join $coordinates]\" $style/>"

        set y [expr {$top + 12 + 20 * $index}]
        set x [expr {$left + $width + 16}]
        lappend legend "<line x1=\"$x\" y1=\"$y\" x2=\"[expr {$x + 30}]\" y2=\"$y\" $style/>"
        lappend legend "<text x=\"[expr {$x + 38}]\" y=\"[expr {$y + 4}]\" stroke=\"none\" fill=\"black\">[escape [dict get $entry label]]</text>"
        incr index
    }
    lappend lines "<g clip-path=\"url(#area)\" fill=\"none\" stroke-width=\"1.5\" stroke-linejoin=\"round\">" {*}$curves </g>
    lappend lines "<g fill=\"none\" stroke-width=\"1.5\">" {*}$legend </g> </svg>

    set channel [open $path w]
    fconfigure $channel -translation lf -encoding utf-8
    puts $channel [join $lines \n]
    close $channel
}
