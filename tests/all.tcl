package require tcltest
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -tmpdir [file join [pwd] build tests]
file mkdir [file join [pwd] build tests]
configure {*}$argv
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed [expr {$::failed + $numTests(Failed)}]
}
runAllTests
exit [expr {$failed > 0}]
