# one input high, then the other
dict set states cml_ef_2 {
    a_high {
        VCC {v {vdd}} VEE {v 0}
        A {v {vdd}} A_N {v {vdd - 0.3}}
        VB {cell cml_bias_2}
        Y open Y_N open
    }
    a_n_high {
        VCC {v {vdd}} VEE {v 0}
        A {v {vdd - 0.3}} A_N {v {vdd}}
        VB {cell cml_bias_2}
        Y open Y_N open
    }
}

# bias slice unloaded
dict set states cml_bias_2 {
    idle {
        VCC {v {vdd}} VEE {v 0}
        VB open
    }
}

# latch transparent with either data level, then holding
dict set states cml_latch_2 {
    open_d_high {
        VCC {v {vdd}} VEE {v 0}
        D {v {vdd}} D_N {v {vdd - 0.3}}
        CLK {v {vdd - 0.92}} CLK_N {v {vdd - 1.22}}
        VB {cell cml_bias_2}
        Q open Q_N open
    }
    open_d_low {
        VCC {v {vdd}} VEE {v 0}
        D {v {vdd - 0.3}} D_N {v {vdd}}
        CLK {v {vdd - 0.92}} CLK_N {v {vdd - 1.22}}
        VB {cell cml_bias_2}
        Q open Q_N open
    }
    hold_d_high {
        VCC {v {vdd}} VEE {v 0}
        D {v {vdd}} D_N {v {vdd - 0.3}}
        CLK {v {vdd - 1.22}} CLK_N {v {vdd - 0.92}}
        VB {cell cml_bias_2}
        Q open Q_N open
    }
}

# divider with its clock high (slave open) and low (master open)
dict set states cml_div2_2 {
    clock_high {
        VCC {v {vdd}} VEE {v 0}
        CLK {v {vdd - 0.92}} CLK_N {v {vdd - 1.22}}
        VB {cell cml_bias_2}
        I open I_N open Q open Q_N open
    }
    clock_low {
        VCC {v {vdd}} VEE {v 0}
        CLK {v {vdd - 1.22}} CLK_N {v {vdd - 0.92}}
        VB {cell cml_bias_2}
        I open I_N open Q open Q_N open
    }
}

# chain on its own bias slice, input either way
dict set states central_chain {
    a_high {
        VCC {v {vdd}} VEE {v 0}
        A {v {vdd}} A_N {v {vdd - 0.3}}
        VB open
        I open I_N open Q open Q_N open
    }
    a_low {
        VCC {v {vdd}} VEE {v 0}
        A {v {vdd - 0.3}} A_N {v {vdd}}
        VB open
        I open I_N open Q open Q_N open
    }
}

# drive 4 follower, latch and divider in the states of their drive 2 versions
dict set states cml_ef_4 [dict get $states cml_ef_2]
dict set states cml_latch_4 [dict get $states cml_latch_2]
dict set states cml_div2_4 [dict get $states cml_div2_2]

# 58 GHz front in the states of the central chain
dict set states front58 [dict get $states central_chain]
