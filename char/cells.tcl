# characterisation plan of each cell; a pair is its true wire and its complement
apply {{} {
    set plans [dict create \
        cml_ef_2 {
            kind buffer
            pairs {{A A_N}}
            outputs {{Y Y_N}}
            arcs {{A Y}}
            slews {2 5 10 20 40}
            loads {5 10 20 40 80}
        } \
        cml_latch_2 {
            kind latch
            pairs {{D D_N} {CLK CLK_N}}
            outputs {{Q Q_N}}
            data D
            enable CLK
            slews {2 5 10 20 40}
            loads {5 10 20 40 80}
            constraint_slews {5 20 40}
            constraint_load 10
            search {{-20 20 9} 9 9}
        } \
        cml_div2_2 {
            kind divider
            pairs {{CLK CLK_N}}
            outputs {{I I_N} {Q Q_N}}
            clock CLK
            rising {I I_N}
            falling {Q Q_N}
            slews {2 5 10 20 40}
            loads {5 10 20 40 80}
        }]

    # a drive 4 cell is characterised like its drive 2 version
    foreach function {cml_ef cml_latch cml_div2} {
        dict set plans ${function}_4 [dict get $plans ${function}_2]
    }
    return $plans
}}
