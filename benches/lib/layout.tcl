# KLayout scripts on one GDS each, for the benches and checks that count shapes

namespace eval layout {}

proc layout::python {} {
    global env
    if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
        return $env(PYTHON_EXE)
    }
    return python3
}

# standard output of SCRIPT on gds; a missing layout or a failing script is an error
proc layout::run {script gds} {
    if {![file exists $gds]} {
        error "no layout $gds"
    }
    if {[catch {exec [python] $script $gds 2>@1} output]} {
        error "[file rootname [file tail $script]] failed on $gds: $output"
    }
    return $output
}
