source [file join $root benches devices.tcl]
set devices_cases [file join $cases devices]

proc devices_fixture {name} {
    ngspice::slurp [file join $::devices_cases $name]
}

proc devices_cells {dir} {
    set text ""
    foreach cell {cml_bias_2 cml_latch_2} {
        append text [ngspice::slurp [file join $::root build extracted $cell.spice]] \n
    }
    write_file [file join $dir cells.spice] $text
}

# the bench at tt on the extracted cells: its figures and its run folder
proc devices_bench {name} {
    set dir [fresh_dir $name]
    lassign [run_bench devices.tcl $dir [tt_header $dir] [devices_cells $dir]] status output errors
    if {$status != 0} {
        error "devices bench failed: $errors"
    }
    set names {vdd tail_vce_v degeneration_v tail_ma load_ohm rppd_ohm_square swing_v ft_ghz ft_unity_ghz}
    return [list [ngspice::values $output $names] $dir]
}

# a parameter of one block of a kit model file, {lib SECTION} or {subckt NAME}
proc devices_kit_parameter {file block name} {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models $file]
    lassign $block kind label
    set end [dict get {lib endl subckt ends} $kind]
    if {![regexp -nocase "(?:^|\n)\\s*\\.$kind\\s+$label\\s(.*?)\n\\s*\\.$end" [ngspice::slurp $path] -> text]} {
        error "no $kind $label in $path"
    }
    if {![regexp -nocase "\[\\s+\]$name\\s*=\\s*(\[0-9.e+-\]+)" $text -> value]} {
        error "no $name in $kind $label of $path"
    }
    return $value
}

# |h21| of one pole: beta over the square root of 1 + (f / corner)^2
proc devices_single_pole {beta corner frequencies} {
    lmap f $frequencies {expr {$beta / sqrt(1 + ($f / $corner) ** 2)}}
}

proc devices_grid {from to} {
    set frequencies {}
    for {set k 0} {$from * 10 ** ($k / 40.0) <= $to} {incr k} {
        lappend frequencies [expr {$from * 10 ** ($k / 40.0)}]
    }
    return $frequencies
}

# |h21| of 1000 up to 1 GHz, then the given slopes for a decade each, then -1.5.
# The grid holds every decade boundary, so the central slope across a bend is the
# mean of its two sides and cannot come near -1 by chance.
proc devices_segments {slopes} {
    set frequencies [devices_grid 1e8 1e13]
    set gains {}
    foreach f $frequencies {
        set decade [expr {log10($f) - 9}]
        set gain 1000.0
        set k 0
        foreach slope [concat $slopes -1.5] {
            set span [expr {$k == [llength $slopes] ? max($decade - $k, 0) : min(max($decade - $k, 0), 1)}]
            set gain [expr {$gain * 10 ** ($slope * $span)}]
            incr k
        }
        lappend gains $gain
    }
    return [list $frequencies $gains]
}

# numbers
case devices_spice_numbers {
    check {[devices::number 1.72u] == 1.72e-6}
    check {[devices::number 3.4e-6] == 3.4e-6}
    check {[devices::number 0.5e3u] == 0.5e-3}
    check {[devices::number 2meg] == 2e6}
    check {[devices::number 1] == 1}
    raises {devices::number 1.72x} "garbled number 1.72x"
    raises {devices::number abc} "garbled number abc"
}

# latch netlist
case devices_latch_parts {
    set parts [devices::latch_parts [devices_fixture cells.spice]]
    check {[dict get $parts collector] eq "tail"}
    check {[dict get $parts emitter] eq "emitter"}
    check {[dict get $parts load] eq {3.4e-6 1.72e-6}} [dict get $parts load]
    check {[dict get $parts degeneration] eq {3.2e-6 2.2e-6}} [dict get $parts degeneration]
}

case devices_latch_parts_schematic_form {
    set text [ngspice::slurp [file join $root build xschem cml_bias_2.spice]]
    append text \n [ngspice::slurp [file join $root build xschem cml_latch_2.spice]]
    set parts [devices::latch_parts $text]
    check {[dict get $parts load] eq {3.4e-6 1.72e-6}} [dict get $parts load]
}

case devices_latch_parts_faults {
    set text [devices_fixture cells.spice]
    raises {devices::latch_parts [string map {".subckt cml_latch_2" ".subckt cml_spare_2"} $text]} \
        "no cml_latch_2 in the netlist"
    raises {devices::latch_parts [string map {".subckt cml_bias_2" ".subckt cml_spare_2"} $text]} \
        "no cml_bias_2 in the netlist"
    raises {devices::latch_parts [string map {"XQ7 tail VB" "XQ7 tail VCC"} $text]} \
        "cml_latch_2 has 0 npn13g2 with the base on VB*"
    raises {devices::latch_parts [string map {"XQ6 hold CLK_N" "XQ6 hold VB"} $text]} \
        "cml_latch_2 has 2 npn13g2 with the base on VB*"
    raises {devices::latch_parts [string map {"emitter VEE npn13g2 nx=1" "emitter VEE npn13g2 nx=2"} $text]} \
        "latch tail is not Nx = 1*"
    raises {devices::latch_parts [string map {"X2 VCC Q VEE rppd l=1.72u" "X2 VCC Q VEE rppd l=1.6u"} $text]} \
        "cml_latch_2 loads differ*"
    raises {devices::latch_parts [string map {"X2 VCC Q VEE" "X2 VCC D VEE"} $text]} \
        "cml_latch_2 has 1 rppd from VCC to Q or Q_N*"
    raises {devices::latch_parts [string map {"X0 VEE emitter" "X0 VEE hold"} $text]} \
        "cml_latch_2 has 0 rppd from the tail emitter*"
    raises {devices::latch_parts [string map {"l=1.72u w=3.4u\nX2" "l=1.72u\nX2"} $text]} \
        "rppd without w*"
    raises {devices::latch_parts [string map {"l=2.2u w=3.2u\nX1" "l=2.2u w=3.2u b=1\nX1"} $text]} \
        "rppd with b other than 0*"
    raises {devices::latch_parts [string map {"l=1.72u w=3.4u\nX2" "l=1.72u w=3.4x\nX2"} $text]} \
        "garbled number 3.4x"
    raises {devices::latch_parts [string map {"l=1.72u w=3.4u\nX2" "l=1.72u w 3.4u\nX2"} $text]} \
        "unparsed parameter*"
}

# log figures
case devices_latch_log {
    set values [devices::latch_figures [devices_fixture latch_good.out]]
    check {[dict get $values latch_tail_vce_v] == 1.01931}
    check {[dict get $values latch_vee_ma] == 2.15084}
    check {[dict get $values latch_swing_v] == 0.324012}
    raises {devices::latch_figures [devices_fixture latch_truncated.out]} "missing value: latch_swing_v"
}

case devices_device_log {
    set values [devices::device_figures [devices_fixture devices_good.out]]
    check {[dict get $values vdd] == 3.3}
    check {[dict get $values degeneration_v] == 0.430049}
    check {[dict get $values tail_ma] == 2.14611}
    check {[dict get $values load_ohm] == 151.655}
    check {[dict get $values long_ohm] == 761.086}
    raises {devices::device_figures [devices_fixture devices_missing.out]} "missing value: load_ohm"
    raises {devices::device_figures [devices_fixture devices_garbled.out]} "garbled value: tail_ma*"
    raises {devices::device_figures [devices_fixture devices_reversed.out]} "tail_ma is not positive*"
    raises {devices::device_figures "vdd = 3.3\nError: no such vector x"} "*no such vector*"
}

# h21 files
case devices_h21_file {
    lassign [devices::read_h21 [devices_fixture h21_good.txt] good] frequencies gains
    check {$frequencies eq {1.0000000000e+09 1.0000000000e+10 1.0000000000e+11 1.0000000000e+12}}
    check {[lindex $gains 2] == 3.0}

    # one pole with beta f = 300 GHz: |h21| f is 300 GHz and |h21| = 1 at 300 GHz
    set transit [devices::transit $frequencies $gains]
    check {abs([dict get $transit unity] / 3e11 - 1) < 1e-9} [dict get $transit unity]
    check {abs([dict get $transit extrapolated] / 3e11 - 1) < 1e-9}
    check {[dict get $transit at] == 1e10}
}

case devices_h21_file_faults {
    raises {devices::read_h21 [devices_fixture h21_garbled.txt] garbled} "garbled: garbled value 3.0000000000e+0O"
    raises {devices::read_h21 [devices_fixture h21_backwards.txt] backwards} "backwards: frequency does not increase*"
    raises {devices::read_h21 [devices_fixture h21_header.txt] header} "header: header is not frequency h21"
    raises {devices::read_h21 [devices_fixture h21_short.txt] short} "short: fewer than three points"
    raises {devices::read_h21 "frequency h21\n1e9 300\n1e10 0\n1e11 -3" zero} "zero: garbled value 0"
    raises {devices::read_h21 "frequency h21\n1e9 300\n1e10 nan\n1e11 3" nan} "nan: garbled value nan"
    raises {devices::read_h21 "frequency h21\n1e9 300\n1e10 30 1\n1e11 3" wide} "wide: garbled line*"
}

# Hand value: one pole with beta 300 and its corner at 1 GHz reaches |h21| = 1 at
# 1 GHz * sqrt(300^2 - 1) = 299.9983 GHz, and |h21| f tends to 300 GHz above the corner.
case devices_ft_single_pole {
    set frequencies [devices_grid 1e8 3e12]
    set transit [devices::transit $frequencies [devices_single_pole 300.0 1e9 $frequencies]]
    check {abs([dict get $transit unity] / 299.9983e9 - 1) < 1e-3} [dict get $transit unity]
    check {abs([dict get $transit extrapolated] / 300e9 - 1) < 1e-3} [dict get $transit extrapolated]
    check {abs([dict get $transit slope] + 1) < 1e-3}
}

case devices_ft_last_point_near_one {
    set frequencies [devices_grid 1e8 2.5e11]

    # a little above 1 at the last point
    set above [concat $frequencies [expr {1e9 * sqrt((300 / 1.01) ** 2 - 1)}]]
    raises {devices::transit $above [devices_single_pole 300.0 1e9 $above]} "|h21| never falls to 1*"

    # a little below 1 at the last point
    set below [concat $frequencies [expr {1e9 * sqrt((300 / 0.99) ** 2 - 1)}]]
    set transit [devices::transit $below [devices_single_pole 300.0 1e9 $below]]
    check {abs([dict get $transit unity] / 299.9983e9 - 1) < 1e-3} [dict get $transit unity]
}

case devices_ft_never_one {
    set frequencies [devices_grid 1e8 3e12]
    raises {devices::transit $frequencies [lmap f $frequencies {expr {1.5}}]} "|h21| never falls to 1*"
    raises {devices::transit $frequencies [lmap f $frequencies {expr {0.5}}]} "*at the first point, below 1"
    raises {devices::transit {1e9 1e10} {300 0.5}} "h21 needs three or more points*"
}

case devices_ft_slope_just_past_limit {
    foreach slope {-0.945 -1.055} {
        raises {devices::transit {*}[devices_segments [list $slope $slope $slope]]} "no -20 dB per decade region*"
    }
    foreach slope {-0.955 -1.045} {
        set transit [devices::transit {*}[devices_segments [list $slope $slope $slope]]]
        check {abs([dict get $transit slope] - $slope) < 1e-6} [dict get $transit slope]
    }
}

# the slope nearest -1 wins wherever it lies
case devices_ft_region_both_orders {
    foreach {slopes from to} {{-0.98 -0.9} 1e9 1e10 {-0.9 -0.98} 1e10 1e11} {
        lassign [devices_segments $slopes] frequencies gains
        set transit [devices::transit $frequencies $gains]
        set at [dict get $transit at]
        check {abs([dict get $transit slope] + 0.98) < 1e-6} "$slopes: [dict get $transit slope]"
        check {$at > $from && $at < $to} "$slopes: at $at"
        set i [lsearch -exact $frequencies $at]
        check {[dict get $transit extrapolated] == [lindex $gains $i] * $at}
    }
}

# whole bench on the extracted cells
case devices_bench_figures {
    lassign [devices_bench devices_bench] values dir
    foreach name {devices_latch.spice devices_latch.log devices.spice devices.log devices_h21.txt} {
        check {[file exists [file join $dir $name]]} $name
    }
    check {[dict get $values vdd] == 3.465}
}

case devices_bench_without_latch {
    set dir [fresh_dir devices_without_latch]
    set netlist [write_file [file join $dir cells.spice] \
        [ngspice::slurp [file join $root build extracted cml_bias_2.spice]]]
    lassign [run_bench devices.tcl $dir [tt_header $dir] $netlist] status output errors
    check {$status != 0}
    check {[string match "*no cml_latch_2 in the netlist*" $errors]} $errors
    check {![regexp -line {^\S+ = } $output]} $output
}

case devices_bench_missing_header {
    set dir [fresh_dir devices_without_header]
    lassign [run_bench devices.tcl $dir [file join $dir absent.spice] [devices_cells $dir]] status output errors
    check {$status != 0}
    check {[string match "*no file*absent.spice*" $errors]} $errors
}

# Hand value: the kit's rsh_rppd of res_typ is the sheet resistance, 260 ohm at tt.
case devices_sheet_against_kit {
    lassign [devices_bench devices_sheet] values
    set sheet [devices_kit_parameter cornerRES.lib {lib res_typ} rsh_rppd]
    check {abs([dict get $values rppd_ohm_square] / $sheet - 1) < 0.015} \
        "[dict get $values rppd_ohm_square] against $sheet"
}

# Hand value: the load rppd w=3.4 l=1.72 is 260 ohm * 1.72 / 3.4 = 131.5 ohm plus
# rzspec / w = 35e-6 / 3.4e-6 = 10.3 ohm at each end, so 152.1 ohm.
case devices_load_against_kit {
    lassign [devices_bench devices_load] values
    lassign [dict get [devices::latch_parts [ngspice::slurp [devices_cells [fresh_dir devices_load_cells]]]] load] w l
    set sheet [devices_kit_parameter cornerRES.lib {lib res_typ} rsh_rppd]
    set head [expr {[devices_kit_parameter resistors_mod.lib {subckt rppd} rzspec] / $w}]
    set hand [expr {$sheet * $l / $w + 2 * $head}]
    check {abs([dict get $values load_ohm] / $hand - 1) < 0.015} "[dict get $values load_ohm] against $hand"
}

# Hand value: the degeneration rppd w=3.2 l=2.2 is 260 ohm * 2.2 / 3.2 = 178.8 ohm plus
# 35e-6 / 3.2e-6 = 10.9 ohm at each end, so 200.6 ohm, and it carries the tail's
# emitter current, 1/beta above tail_ma.
case devices_degeneration_against_kit {
    lassign [devices_bench devices_degeneration] values
    lassign [dict get [devices::latch_parts [ngspice::slurp [devices_cells [fresh_dir devices_degeneration_cells]]]] degeneration] w l
    set sheet [devices_kit_parameter cornerRES.lib {lib res_typ} rsh_rppd]
    set hand [expr {$sheet * $l / $w + 2 * [devices_kit_parameter resistors_mod.lib {subckt rppd} rzspec] / $w}]
    set resistance [expr {[dict get $values degeneration_v] / ([dict get $values tail_ma] * 1e-3)}]
    check {abs($resistance / $hand - 1) < 0.02} "$resistance against $hand"
}

# The latch's own tail returns its emitter current, 1/beta above the collector current,
# through VEE, and its output pair stands its tail current times its load apart.
case devices_tail_and_swing_against_latch {
    lassign [devices_bench devices_latch] values dir
    set latch [devices::latch_figures [ngspice::slurp [file join $dir devices_latch.log]]]
    set tail [dict get $values tail_ma]
    set emitter [dict get $latch latch_vee_ma]
    check {$tail < $emitter && $tail / $emitter > 0.98} "$tail against $emitter"
    check {abs([dict get $values swing_v] / [dict get $latch latch_swing_v] - 1) < 0.03}
    check {abs([dict get $values swing_v] - $tail * 1e-3 * [dict get $values load_ohm]) < 1e-4}
}

# Hand value: the tail collector is the clock pair's common emitter, a VBE of 0.915 V
# under CLK at vdd - 0.92, and the tail emitter stands about 0.43 V over VEE, so
# VCE = 3.465 - 0.92 - 0.915 - 0.43 = 1.20 V.
case devices_vce_by_hand {
    lassign [devices_bench devices_vce] values
    check {abs([dict get $values tail_vce_v] - 1.20) < 0.06} [dict get $values tail_vce_v]
}

# Second simulation: the same device driven by a base voltage source, its emitter fed
# from a current source at the tail current and grounded for AC, h21 = i(vc) / i(vb).
# The substrate is held as far under the emitter as in the bench, because the
# collector-substrate bias moves the unity crossing by about 2%.
case devices_ft_second_simulation {
    lassign [devices_bench devices_ft] values dir
    set header [file join $dir header.spice]
    set vce [dict get $values tail_vce_v]
    set tail [expr {[dict get $values tail_ma] * 1e-3}]
    set degeneration [dict get $values degeneration_v]
    write_file [file join $dir second.spice] [join [list \
        "* second h21" ".include $header" \
        "vbase base 0 dc 0 ac 1" \
        "xdevice collector base emitter substrate npn13G2 Nx=1" \
        "bsubstrate substrate 0 v = v(emitter) - $degeneration" \
        "iemitter emitter negative dc $tail" "vnegative negative 0 -5" "cemitter emitter 0 1" \
        "bhold hold 0 v = v(emitter) + $vce" "vcollector hold collector 0" \
        .control op \
        {let tail_ma = 1000 * i(vcollector)} {echo "tail_ma = $&tail_ma"} \
        "ac [set devices::sweep]" \
        {let h21 = mag(i(vcollector) / i(vbase))} \
        "set wr_singlescale" "set wr_vecnames" "wrdata second_h21.txt h21" \
        .endc .end] \n]
    set log [ngspice::run $dir second.spice]
    set current [dict get [ngspice::values $log tail_ma] tail_ma]
    check {abs($current / [dict get $values tail_ma] - 1) < 0.01} "$current mA"
    set path [file join $dir second_h21.txt]
    set transit [devices::transit {*}[devices::read_h21 [ngspice::slurp $path] $path]]
    set ft [expr {[dict get $transit extrapolated] * 1e-9}]
    set unity [expr {[dict get $transit unity] * 1e-9}]
    check {abs($ft / [dict get $values ft_ghz] - 1) < 0.005} "$ft against [dict get $values ft_ghz]"
    check {abs($unity / [dict get $values ft_unity_ghz] - 1) < 0.005} "$unity against [dict get $values ft_unity_ghz]"
}
