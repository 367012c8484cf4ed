package require tcltest 2.5
namespace import -force ::tcltest::*

test passing-1.1 {passes} -body {
    expr {1 + 1}
} -result 2

test passing-1.2 {passes too} -body {
    string length abc
} -result 3

cleanupTests
