# tclsh benches/plot_projection.tcl REPORT SVG
source [file join [file dirname [file normalize [info script]]] lib ngspice.tcl]

namespace eval plot {
    variable target_ghz 58.0
    variable size {640 400}
    variable margin {70 30 30 50}
    variable colours {tt #1f5fa8 slow #c0392b}
}

# fmax_in per corner and k from the projection report: {corner {k ghz ...} ...}
proc plot::read_report {text} {
    set points [dict create]
    set factors {}
    foreach line [split $text \n] {
        if {[regexp {^\| Corner \|(.*)\|\s*$} $line -> header]} {
            set factors {}
            foreach cell [split $header |] {
                if {![regexp {^\s*k = ([0-9.]+)\s*$} $cell -> k]} {
                    error "unparsed column: $cell"
                }
                lappend factors $k
            }
        } elseif {[regexp {^\| (tt|slow) \|(.*)\|\s*$} $line -> corner row]} {
            if {[llength $factors] == 0} {
                error "row $corner before the table's header"
            }
            set cells [split $row |]
            if {[llength $cells] != [llength $factors]} {
                error "row $corner holds [llength $cells] figures for [llength $factors] factors"
            }
            foreach k $factors cell $cells {
                set cell [string trim $cell]
                if {$cell in {failed stopped}} {
                    continue
                }
                if {![string is double -strict $cell] || $cell <= 0} {
                    error "garbled figure at $corner, k = $k: $cell"
                }
                dict lappend points $corner $k $cell
            }
        } elseif {[regexp {^At tt the last factor .* searches ran at tt [^:]*: (.*)\.$} $line -> further]} {
            foreach item [split $further ,] {
                if {![regexp {^\s*([0-9.]+) GHz at k = ([0-9.]+)\s*$} $item -> ghz k]} {
                    error "unparsed further search: $item"
                }
                dict lappend points tt $k $ghz
            }
        }
    }
    foreach corner {tt slow} {
        if {![dict exists $points $corner]} {
            error "no $corner row in the report"
        }
    }
    return $points
}

proc plot::svg {points source} {
    variable target_ghz
    variable size
    variable margin
    variable colours
    lassign $size width height
    lassign $margin left top right bottom
    set k_max 0.0
    set ghz_max $target_ghz
    dict for {corner pairs} $points {
        foreach {k ghz} $pairs {
            set k_max [expr {max($k_max, $k)}]
            set ghz_max [expr {max($ghz_max, $ghz)}]
        }
    }
    set k_max [expr {ceil($k_max * 2) / 2.0}]
    set ghz_max [expr {ceil($ghz_max / 20.0) * 20}]
    set plot_w [expr {$width - $left - $right}]
    set plot_h [expr {$height - $top - $bottom}]
    set x [list apply {{left plot_w k_max k} {format %.1f [expr {$left + $plot_w * $k / $k_max}]}} $left $plot_w $k_max]
    set y [list apply {{top plot_h ghz_max ghz} {format %.1f [expr {$top + $plot_h * (1 - $ghz / $ghz_max)}]}} $top $plot_h $ghz_max]

    set lines [list "<?xml version=\"1.0\" encoding=\"UTF-8\"?>" \
        "<!-- drawn by benches/plot_projection.tcl from $source -->" \
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" font-family=\"sans-serif\" font-size=\"12\">" \
        "<rect width=\"$width\" height=\"$height\" fill=\"white\"/>"]

    # axes and grid
    for {set ghz 0} {$ghz <= $ghz_max} {incr ghz 20} {
        set v [{*}$y $ghz]
        lappend lines "<line x1=\"$left\" y1=\"$v\" x2=\"[expr {$left + $plot_w}]\" y2=\"$v\" stroke=\"#dddddd\"/>" \
            "<text x=\"[expr {$left - 8}]\" y=\"[expr {$v + 4}]\" text-anchor=\"end\">$ghz</text>"
    }
    for {set k 0.0} {$k <= $k_max + 1e-9} {set k [expr {$k + 0.5}]} {
        set h [{*}$x $k]
        lappend lines "<line x1=\"$h\" y1=\"$top\" x2=\"$h\" y2=\"[expr {$top + $plot_h}]\" stroke=\"#dddddd\"/>" \
            "<text x=\"$h\" y=\"[expr {$top + $plot_h + 18}]\" text-anchor=\"middle\">[format %.1f $k]</text>"
    }
    lappend lines "<rect x=\"$left\" y=\"$top\" width=\"$plot_w\" height=\"$plot_h\" fill=\"none\" stroke=\"black\"/>" \
        "<text x=\"[expr {$left + $plot_w / 2}]\" y=\"[expr {$height - 10}]\" text-anchor=\"middle\">wiring of cml_div2_4 against drive 2's extracted wiring, k</text>" \
        "<text x=\"18\" y=\"[expr {$top + $plot_h / 2}]\" text-anchor=\"middle\" transform=\"rotate(-90 18 [expr {$top + $plot_h / 2}])\">fmax_in (GHz)</text>"

    # target
    set v [{*}$y $target_ghz]
    lappend lines "<line x1=\"$left\" y1=\"$v\" x2=\"[expr {$left + $plot_w}]\" y2=\"$v\" stroke=\"black\" stroke-dasharray=\"6 4\"/>" \
        "<text x=\"[expr {$left + $plot_w - 4}]\" y=\"[expr {$v - 6}]\" text-anchor=\"end\">58 GHz</text>"

    # one line for each corner
    set row 0
    dict for {corner pairs} $points {
        set colour [dict get $colours $corner]
        set sorted [lsort -real -stride 2 -index 0 $pairs]
        set path {}
        foreach {k ghz} $sorted {
            lappend path "[{*}$x $k],[{*}$y $ghz]"
        }
        lappend lines "<polyline points=\"[join $path { }]\" fill=\"none\" stroke=\"$colour\" stroke-width=\"2\"/>"
        foreach {k ghz} $sorted {
            lappend lines "<circle cx=\"[{*}$x $k]\" cy=\"[{*}$y $ghz]\" r=\"3.5\" fill=\"$colour\"/>"
        }
        set legend_y [expr {$top + 20 + 18 * $row}]
        lappend lines "<line x1=\"[expr {$left + $plot_w - 90}]\" y1=\"$legend_y\" x2=\"[expr {$left + $plot_w - 65}]\" y2=\"$legend_y\" stroke=\"$colour\" stroke-width=\"2\"/>" \
            "<text x=\"[expr {$left + $plot_w - 58}]\" y=\"[expr {$legend_y + 4}]\">$corner</text>"
        incr row
    }
    lappend lines "</svg>"
    return [join $lines \n]
}

proc plot::main {report out} {
    set text [ngspice::slurp $report]
    set channel [open $out w]
    puts $channel [svg [read_report $text] [file tail $report]]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh benches/plot_projection.tcl REPORT SVG"
        exit 1
    }
    if {[catch {plot::main {*}$argv} message]} {
        puts stderr "plot_projection: $message"
        exit 1
    }
}
