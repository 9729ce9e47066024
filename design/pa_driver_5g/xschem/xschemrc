#### xschemrc of pa_driver_5g: the IHP SG13G2 kit's xschem setup plus this folder.
#### Start xschem from anywhere with: xschem --rcfile <this file> pa_driver_5g.sch
#### Needs PDK_ROOT (the folder that holds ihp-sg13g2).

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
  puts stderr "pa_driver_5g xschemrc: PDK_ROOT is not set; set it to the folder that holds ihp-sg13g2"
  exit 1
}
#### The kit's rc builds its paths from PDK; this block is drawn on IHP SG13G2 only,
#### whatever PDK the shell has.
set ::env(PDK) ihp-sg13g2
set pa_driver_5g_kit_rc $::env(PDK_ROOT)/$::env(PDK)/libs.tech/xschem/xschemrc
if {![file readable $pa_driver_5g_kit_rc]} {
  puts stderr "pa_driver_5g xschemrc: kit xschemrc not found: $pa_driver_5g_kit_rc"
  exit 1
}
source $pa_driver_5g_kit_rc

#### This folder: pa_driver_5g.sch and pa_driver_5g.sym.
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
