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
