#!/usr/bin/env tclsh
# spec_get.tcl KEY -- print a top-level value of spec/sample_branch.yaml
# (so make and the tests read run lists from the one spec source).
package require yaml
set root [file dirname [file dirname [file normalize [info script]]]]
set d [yaml::yaml2dict -file [file join $root spec sample_branch.yaml]]
puts [join [dict get $d [lindex $argv 0]] " "]
