package require tcltest
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -tmpdir [file join [pwd] build tests]
file mkdir [configure -tmpdir]
runAllTests
