package require tcltest 2.5
namespace import -force ::tcltest::*

test failing-1.1 {fails} -body {
    expr {1 + 1}
} -result 3

cleanupTests
