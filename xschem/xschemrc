set project_xschem_dir [file dirname [file normalize [info script]]]

# the kit rc builds its paths from PDK, which may point at another kit in a shared shell
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :$project_xschem_dir
lappend xschem_libs $project_xschem_dir
