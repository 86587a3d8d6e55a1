namespace eval divider {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]

    # sine drive of the follower
    variable drive_pp_v 0.25
    variable drive_ohm 150
    variable mid_below_vdd 0.15

    # load on I and Q for each drive; the start-up kick into I as a share of
    # the divider's tail current (1 mA at drive 2)
    variable loads {2 budget 4 slice}
    variable kick_tail_fraction 0.5

    # point judgement, in input periods
    variable settle_periods 20
    variable judged_periods 64
    variable lock_limit 0.15
    variable steps_per_period 100

    # search, in GHz
    variable start_ghz 5.0
    variable coarse_ghz 16.0
    variable coarse_count 12
    variable halvings 5

    # self-oscillation run, in ps
    variable free_settle_ps 1000.0
    variable free_window_ps 1000.0
    variable free_step_ps 0.1
    variable free_edges_min 8
    variable free_swing_min_v 0.1
}
source [file join $divider::here ngspice.tcl]

# zero crossings of a trace, linear between samples
proc divider::crossings {times values {direction rise}} {
    set found {}
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set v0 [lindex $values $i-1]
        set v1 [lindex $values $i]
        if {$direction eq "rise" ? ($v0 < 0 && $v1 >= 0) : ($v0 > 0 && $v1 <= 0)} {
            set t0 [lindex $times $i-1]
            set t1 [lindex $times $i]
            lappend found [expr {$t0 + ($t1 - $t0) * $v0 / ($v0 - $v1)}]
        }
    }
    return $found
}

# smallest arc of the unit circle that holds every phase
proc divider::circular_spread {phases} {
    if {[llength $phases] == 0} {
        error "no phases"
    }
    set sorted [lsort -real [lmap phase $phases {expr {$phase - floor($phase)}}]]
    set widest [expr {1.0 - [lindex $sorted end] + [lindex $sorted 0]}]
    foreach previous [lrange $sorted 0 end-1] next [lrange $sorted 1 end] {
        set widest [expr {max($widest, $next - $previous)}]
    }
    return [expr {1.0 - $widest}]
}

proc divider::count_in {times from to} {
    set count 0
    foreach time $times {
        if {$time >= $from && $time < $to} {
            incr count
        }
    }
    return $count
}

# one point: input and output rising crossings in seconds, period in seconds;
# the output is judged from its last edge before the window to its first after it
proc divider::judge {inputs outputs period start {spacing 2}} {
    variable judged_periods
    variable lock_limit
    set stop [expr {$start + $judged_periods * $period}]

    # the input is an ideal source, so a wrong count means a broken trace
    set input_count [count_in $inputs $start $stop]
    if {$input_count != $judged_periods} {
        error "input holds $input_count rising crossings in $judged_periods periods"
    }

    set before ""
    set after ""
    set window {}
    foreach time $outputs {
        if {$time < $start} {
            set before $time
        } elseif {$time < $stop} {
            lappend window $time
        } elseif {$after eq ""} {
            set after $time
        }
    }
    set result [dict create pass 0 edges [llength $window] spread ""]
    if {$before eq "" || $after eq ""} {
        dict set result reason "no output edge before or after the $judged_periods input periods"
        return $result
    }

    # every edge spacing input periods after the one before
    set edges [list $before {*}$window $after]
    foreach previous [lrange $edges 0 end-1] next [lrange $edges 1 end] {
        set periods [expr {round(($next - $previous) / $period)}]
        if {$periods != $spacing} {
            dict set result reason "output edges $periods input periods apart at [format %.4g $next] s"
            return $result
        }
    }

    # delay back to the input edge before, as a phase of the input period
    set phases {}
    foreach time $window {
        set last ""
        foreach input $inputs {
            if {$input > $time} {
                break
            }
            set last $input
        }
        if {$last eq ""} {
            error "no input crossing before the output edge at $time s"
        }
        lappend phases [expr {($time - $last) / $period}]
    }
    set spread [circular_spread $phases]
    dict set result spread $spread
    if {$spread > $lock_limit} {
        dict set result reason "not locked: delay spreads over [format %.4f $spread] of an input period"
        return $result
    }
    dict set result pass 1
    dict set result reason locked
    return $result
}

# Q against I over the judged window, from rising crossings in seconds and the
# input period: the mean time from each crossing of I to the one crossing of Q
# within half an output period of it, negative where Q crosses first
proc divider::phase {outputs quadratures period start} {
    variable judged_periods
    variable lock_limit
    set stop [expr {$start + $judged_periods * $period}]
    set offsets {}
    foreach time $outputs {
        if {$time < $start || $time >= $stop} {
            continue
        }
        set near {}
        foreach edge $quadratures {
            if {$edge > $time - $period && $edge <= $time + $period} {
                lappend near $edge
            }
        }
        if {[llength $near] != 1} {
            error "Q has [llength $near] rising crossings within half an output period of the I crossing at [format %.6g $time] s"
        }
        lappend offsets [expr {[lindex $near 0] - $time}]
    }
    if {[llength $offsets] == 0} {
        error "I has no rising crossing in the $judged_periods input periods"
    }

    set low [tcl::mathfunc::min {*}$offsets]
    set high [tcl::mathfunc::max {*}$offsets]
    if {($high - $low) / $period > $lock_limit} {
        error "Q is not locked to I: its offset spreads over [format %.4f [expr {($high - $low) / $period}]] of an input period"
    }
    set offset [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]
    return [dict create offset $offset degrees [expr {180.0 * $offset / $period}] edges [llength $offsets]]
}

# trace reading: wrdata with wr_singlescale and wr_vecnames
proc divider::column {trace name} {
    return [ngspice::column $trace $name]
}

proc divider::read_trace {path stop {largest_step ""}} {
    if {![file exists $path]} {
        error "no trace $path"
    }
    set trace [ngspice::wrdata [ngspice::slurp $path] $path drop]
    set times [column $trace time]
    if {[lindex $times end] < $stop * (1 - 1e-6)} {
        error "$path ends at [lindex $times end] s, before $stop s"
    }
    if {$largest_step ne ""} {
        foreach previous [lrange $times 0 end-1] next [lrange $times 1 end] {
            if {$next - $previous > $largest_step * (1 + 1e-6)} {
                error "$path steps [expr {$next - $previous}] s at $previous s, more than $largest_step s"
            }
        }
    }
    return $trace
}

# deck
proc divider::template {} {
    variable root
    return [source [file join $root template slice.tcl]]
}

# an instance line whose nodes follow the subcircuit's own port order;
# connections maps each lower-case port name to a node
proc divider::instance {subcircuits name cell connections} {
    set nodes {}
    foreach port [dict get $subcircuits $cell ports] {
        if {![dict exists $connections $port]} {
            error "$cell has a port $port that the deck does not connect"
        }
        lappend nodes [dict get $connections $port]
    }
    return "$name [join $nodes] $cell"
}

# devices of a subcircuit and of the subcircuits it holds, as
# {model nodes parameters} with inner nodes named by their instance path
proc divider::devices {subcircuits cell {nodes ""} {path ""}} {
    set ports [dict get $subcircuits $cell ports]
    if {$nodes eq ""} {
        set nodes $ports
    }
    set map [dict create]
    foreach port $ports node $nodes {
        dict set map $port $node
    }
    set found {}
    foreach words [dict get $subcircuits $cell lines] {
        if {![string match x* [lindex $words 0]]} {
            continue
        }
        set plain {}
        set parameters [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set parameters $key $value
            } else {
                lappend plain $word
            }
        }
        set model [lindex $plain end]
        set inner {}
        foreach node [lrange $plain 0 end-1] {
            lappend inner [expr {[dict exists $map $node] ? [dict get $map $node] : "$path$node"}]
        }
        if {[dict exists $subcircuits $model]} {
            lappend found {*}[devices $subcircuits $model $inner "$path[lindex $words 0]."]
        } else {
            lappend found [list $model $inner $parameters]
        }
    }
    return $found
}

# a length or width of a device line in metres
proc divider::metres {value} {
    if {[regexp -nocase {^([-+.0-9e]+)u$} $value -> number] && [string is double -strict $number]} {
        return [expr {$number * 1e-6}]
    }
    if {[string is double -strict $value]} {
        return [expr {double($value)}]
    }
    error "unreadable size $value"
}

# rppd between the emitter of each tail device (base on VB) and VEE, the
# same on every tail; returns {width length} in metres
proc divider::degeneration {subcircuits cell} {
    set devices [devices $subcircuits $cell]
    set sizes {}
    foreach device $devices {
        lassign $device model nodes
        if {$model ne "npn13g2" || [lindex $nodes 1] ne "vb"} {
            continue
        }
        set emitter [lindex $nodes 2]
        foreach resistor $devices {
            lassign $resistor kind ends parameters
            if {$kind eq "rppd" && [lsort [lrange $ends 0 1]] eq [lsort [list $emitter vee]]} {
                lappend sizes [list [metres [dict get $parameters w]] [metres [dict get $parameters l]]]
            }
        }
    }
    if {[llength $sizes] == 0} {
        error "$cell has no rppd from a tail emitter to VEE"
    }
    foreach size $sizes {
        if {abs([lindex $size 0] - [lindex $sizes 0 0]) > 1e-12 || abs([lindex $size 1] - [lindex $sizes 0 1]) > 1e-12} {
            error "$cell has tails of unequal degeneration: $sizes"
        }
    }
    return [lindex $sizes 0]
}

# divider, follower and load of one run, from the cell named on the
# command line and the netlist that holds the cells; an empty load is
# the load of the divider's drive
proc divider::setup {netlist cell {load ""}} {
    variable loads
    variable kick_tail_fraction
    if {![regexp {^cml_div2_([0-9]+)$} $cell -> drive]} {
        error "unknown divider cell $cell: not a cml_div2 cell"
    }
    set subcircuits [ngspice::subcircuits [ngspice::slurp $netlist]]
    if {![dict exists $subcircuits $cell]} {
        error "unknown divider cell $cell: no subcircuit of it in $netlist"
    }
    set follower cml_ef_$drive
    if {![dict exists $subcircuits $follower]} {
        error "no follower of drive $drive: no subcircuit $follower in $netlist"
    }
    if {$load eq ""} {
        if {![dict exists $loads $drive]} {
            error "no load for drive $drive"
        }
        set load [dict get $loads $drive]
    }
    load_name $load
    foreach needed [list cml_bias_2 {*}[expr {$load eq "slice" ? "cml_ef_2" : ""}]] {
        if {![dict exists $subcircuits $needed]} {
            error "no subcircuit $needed in $netlist"
        }
    }
    set tail_ma [expr {[dict get [template] tail nominal_ma] * $drive / 2.0}]
    set result [dict create cell $cell drive $drive follower $follower load $load \
        drive_pp_v $divider::drive_pp_v kick_ma [expr {$kick_tail_fraction * $tail_ma}] subcircuits $subcircuits]
    if {$load eq "budget"} {
        dict set result degeneration [degeneration $subcircuits $cell]
    }
    return $result
}

# the divider cells of a bench's command line
proc divider::cells {arguments} {
    if {[llength $arguments] == 0} {
        error "no divider cell given"
    }
    if {[llength [lsort -unique $arguments]] != [llength $arguments]} {
        error "a divider cell is named twice: $arguments"
    }
    return $arguments
}

proc divider::load_name {word} {
    variable loads
    set known [lsort -unique [dict values $loads]]
    if {$word ni $known} {
        error "unknown load $word: not one of [join $known {, }]"
    }
    return $word
}

# divider cells and at most one load word of a bench's command line, the
# load empty where none is given
proc divider::arguments {arguments} {
    set cells {}
    set words {}
    foreach word $arguments {
        if {[string match cml_* $word]} {
            lappend cells $word
        } else {
            lappend words $word
        }
    }
    if {[llength $words] > 1} {
        error "more than one load word: $words"
    }
    set load [lindex $words 0]
    if {$load ne ""} {
        load_name $load
    }
    return [list [cells $cells] $load]
}

# the one value printed under name after the line of a bench that names cell
proc divider::figure_of {log cell name} {
    set values {}
    set current ""
    foreach line [split $log \n] {
        if {[regexp {^div_\w+: (\S+) through } $line -> named]} {
            set current $named
        } elseif {$current eq $cell && [regexp "^$name\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        error "[llength $values] values of $name for $cell"
    }
    set value [lindex $values 0]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value < 0} {
        error "garbled $name for $cell: $value"
    }
    return $value
}

# two bases on each wire and the pair wire of the load budget, each base over
# a clock device and a tail with the divider's own degeneration
proc divider::budget_lines {setup positive negative index} {
    set budget [dict get [template] load_budget]
    set ground [expr {[dict get $budget wire_um] * [dict get $budget ground_ff_per_um]}]
    set coupling [expr {[dict get $budget wire_um] * [dict get $budget coupling_ff_per_um]}]
    lassign [dict get $setup degeneration] width length
    set lines {}
    for {set base 1} {$base <= [dict get $budget bases]} {incr base} {
        set upper upper_${index}_$base
        set lower lower_${index}_$base
        set emitter emitter_${index}_$base
        lappend lines \
            "xload_${index}_${base}p vcc $positive $upper 0 npn13G2 Nx=1" \
            "xload_${index}_${base}n vcc $negative $upper 0 npn13G2 Nx=1" \
            "xload_${index}_${base}c $upper load_clk $lower 0 npn13G2 Nx=1" \
            "xload_${index}_${base}t $lower vb $emitter 0 npn13G2 Nx=1" \
            "xload_${index}_${base}r $emitter 0 0 rppd w=[format %.6g $width] l=[format %.6g $length] b=0"
    }
    lappend lines \
        "cload_${index}p $positive 0 [format %.4g $ground]f" \
        "cload_${index}n $negative 0 [format %.4g $ground]f" \
        "cload_${index}pair $positive $negative [format %.4g $coupling]f"
    return $lines
}

# the inputs of one extracted cml_ef_2, its outputs on its own sinks
proc divider::slice_lines {setup positive negative index} {
    return [list [instance [dict get $setup subcircuits] xload_$index cml_ef_2 \
        [dict create a $positive a_n $negative y load_${index}_y y_n load_${index}_y_n \
            vb vb vcc vcc vee 0]]]
}

# loads of I and Q
proc divider::load_lines {setup} {
    if {[dict get $setup load] eq "slice"} {
        return [list {*}[slice_lines $setup i i_n i] {*}[slice_lines $setup q q_n q]]
    }

    # the clock devices of the budget's stacks held on
    return [list "vload_clk load_clk 0 {vdd - 0.92}" \
        {*}[budget_lines $setup i i_n i] {*}[budget_lines $setup q q_n q]]
}

# frequency in Hz, 0 for the clock held at its mid level; times in s
proc divider::deck {setup header netlist frequency stop step trace {measures {}}} {
    variable drive_ohm
    variable mid_below_vdd
    set subcircuits [dict get $setup subcircuits]
    set cell [dict get $setup cell]
    set follower [dict get $setup follower]
    set amplitude [expr {$frequency > 0 ? [dict get $setup drive_pp_v] / 2.0 : 0}]
    set lines [list "* $cell driven through $follower at [format %.6g $frequency] Hz, [dict get $setup load] load" \
        ".include $header" ".include $netlist" \
        "vcc vcc 0 {vdd}" \
        [instance $subcircuits xbias cml_bias_2 {vb vb vcc vcc vee 0}]]

    # sine pair through the source resistance
    lappend lines \
        "vdrive_p drive_p 0 sin({vdd - $mid_below_vdd} $amplitude $frequency)" \
        "vdrive_n drive_n 0 sin({vdd - $mid_below_vdd} -$amplitude $frequency)" \
        "rdrive_p drive_p a $drive_ohm" \
        "rdrive_n drive_n a_n $drive_ohm" \
        [instance $subcircuits xfollower $follower {a a a_n a_n y clk y_n clk_n vb vb vcc vcc vee 0}] \
        [instance $subcircuits xdut $cell {clk clk clk_n clk_n i i i_n i_n q q q_n q_n vb vb vcc vcc vee 0}]

    # the symmetric operating point is an equilibrium of the loop, so a short
    # current pulse into I starts it
    lappend lines "ikick 0 i pulse(0 [format %.6g [dict get $setup kick_ma]]m 2p 2p 2p 10p 1)"

    lappend lines {*}[load_lines $setup]

    lappend lines \
        ".tran [format %.10g $step] [format %.10g $stop] 0 [format %.10g $step]" \
        .control "set wr_singlescale" "set wr_vecnames" run \
        "let input = v(drive_p) - v(drive_n)" \
        "let output = v(i) - v(i_n)" \
        "let quadrature = v(q) - v(q_n)" \
        "wrdata $trace input output quadrature" \
        {*}$measures .endc .end
    return [join $lines \n]
}

proc divider::run_deck {dir name text} {
    set path [file join $dir $name.spice]
    set channel [open $path w]
    puts $channel $text
    close $channel
    ngspice::run $dir [file tail $path]
}

# input period, start of the judged window, end and step of a sweep point's
# run, all in seconds; frequency in GHz
proc divider::point_times {ghz} {
    variable settle_periods
    variable judged_periods
    variable steps_per_period
    set period [expr {1e-9 / $ghz}]
    set start [expr {($settle_periods + 0.5) * $period}]
    set stop [expr {$start + ($judged_periods + 3) * $period}]
    return [list $period $start $stop [expr {$period / $steps_per_period}]]
}

proc divider::point_name {ghz} {
    return [format "div_sweep_%.4f" $ghz]
}

# one sweep point; frequency in GHz
proc divider::point {setup dir header netlist ghz} {
    lassign [point_times $ghz] period start stop step
    set name [point_name $ghz]
    set path [file join $dir $name.txt]
    file delete $path
    run_deck $dir $name [deck $setup $header $netlist [expr {$ghz * 1e9}] $stop $step [file tail $path]]

    set trace [read_trace $path $stop $step]
    set times [column $trace time]
    set inputs [crossings $times [column $trace input]]
    set outputs [crossings $times [column $trace output]]
    return [judge $inputs $outputs $period $start]
}

# the phase of Q against I on the trace that a sweep point left in dir
proc divider::phase_of_point {dir ghz} {
    lassign [point_times $ghz] period start stop step
    set trace [read_trace [file join $dir [point_name $ghz].txt] $stop $step]
    set times [column $trace time]
    set outputs [crossings $times [column $trace output]]
    set quadratures [crossings $times [column $trace quadrature]]
    return [dict merge [phase $outputs $quadratures $period $start] [dict create ghz $ghz period [expr {2 * $period}]]]
}

# search: coarse steps up to the first failure, then halving between the
# last pass and the first failure; evaluate takes GHz and returns 1 or 0
proc divider::search {evaluate} {
    variable start_ghz
    variable coarse_ghz
    variable coarse_count
    variable halvings
    set points {}
    set pass ""
    set fail ""

    for {set index 0} {$index <= $coarse_count} {incr index} {
        set ghz [expr {$start_ghz + $index * $coarse_ghz}]
        set verdict [{*}$evaluate $ghz]
        lappend points $ghz $verdict
        if {!$verdict} {
            set fail $ghz
            break
        }
        set pass $ghz
    }
    if {$fail eq ""} {
        error "no failing point up to $pass GHz"
    }
    if {$pass eq ""} {
        return [dict create fmax 0 step $coarse_ghz points $points]
    }

    set step $coarse_ghz
    for {set index 0} {$index < $halvings} {incr index} {
        set step [expr {$step / 2.0}]
        set ghz [expr {$pass + $step}]
        set verdict [{*}$evaluate $ghz]
        lappend points $ghz $verdict
        if {$verdict} {
            set pass $ghz
        } else {
            set fail $ghz
        }
    }
    return [dict create fmax $pass step $step points $points]
}

# self-oscillation: rising output edges after settling, frequency in Hz or 0
proc divider::oscillation {times values start} {
    variable free_edges_min
    variable free_swing_min_v
    set edges {}
    foreach time [crossings $times $values] {
        if {$time >= $start} {
            lappend edges $time
        }
    }
    if {[llength $edges] < $free_edges_min} {
        return 0
    }

    # a ring from the kick that dies away is no oscillation
    foreach from [lrange $edges 0 end-1] to [lrange $edges 1 end] {
        set low Inf
        set high -Inf
        foreach time $times value $values {
            if {$time >= $from && $time <= $to} {
                set low [expr {min($low, $value)}]
                set high [expr {max($high, $value)}]
            }
        }
        if {$high - $low < $free_swing_min_v} {
            return 0
        }
    }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

proc divider::free_run {setup dir header netlist} {
    variable free_settle_ps
    variable free_window_ps
    variable free_step_ps
    set start [expr {$free_settle_ps * 1e-12}]
    set stop [expr {($free_settle_ps + $free_window_ps) * 1e-12}]
    set step [expr {$free_step_ps * 1e-12}]
    set name div_selfosc_[dict get $setup cell]
    set path [file join $dir $name.txt]
    file delete $path
    run_deck $dir $name [deck $setup $header $netlist 0 $stop $step [file tail $path]]

    set trace [read_trace $path $stop $step]
    return [oscillation [column $trace time] [column $trace output] $start]
}
