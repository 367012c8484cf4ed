source [file join [file dirname [file normalize [info script]]] common.tcl]

# Signoff applies each fault's patch to a copy of the tree. A hunk that only applies at an
# offset or with fuzz may land on other lines as the files change, so each must apply
# exactly where it says.
foreach patch [lsort [glob -directory [file join $root tests faults] *.patch]] {
    set name [file rootname [file tail $patch]]
    test faults-1.$name "the fault patch $name applies to the tree at its own lines" -body {
        set here [pwd]
        cd $root
        try {
            set status [catch {exec git apply --check --verbose -C3 $patch 2>@1} output]
        } finally {
            cd $here
        }
        list $status [regexp -all -line {offset|fuzz|error} $output] [regexp -all -line {^Checking patch } $output]
    } -match glob -result {0 0 [1-9]*}
}

test faults-2.1 {every fault of both configurations has its patch, and its patch says it is a deliberate test bug} -body {
    set faults {}
    foreach config {fdota_sky130 fdota_sg13g2} {
        foreach {line path} [regexp -all -inline -line {^patch = "([^"]+)"$} [slurp [file join $root signoff $config.toml]]] {
            set text [slurp [file join $root $path]]
            if {![string match "This is a deliberate test bug*" $text]} {
                lappend faults "$path does not say it is a deliberate test bug"
            }
        }
    }
    set faults
} -result {}

cleanupTests
