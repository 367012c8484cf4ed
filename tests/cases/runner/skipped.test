package require tcltest 2.5
namespace import -force ::tcltest::*

test skipped-1.1 {is skipped by a constraint that is never set} -constraints neverSet -body {
    expr {1 + 1}
} -result 2

cleanupTests
