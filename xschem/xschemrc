# Project xschemrc: kit settings first, then this directory (sample_branch.sym/.sch)
if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne {}} {
  set _pdkroot $env(PDK_ROOT)
} else {
  set _pdkroot /opt/pdk
}
if {[info exists env(PDK)] && $env(PDK) ne {}} { set _pdk $env(PDK) } else { set _pdk sky130A }
source $_pdkroot/$_pdk/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
