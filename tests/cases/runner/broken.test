package require tcltest 2.5
namespace import -force ::tcltest::*

error "this test file stops before its tests"
