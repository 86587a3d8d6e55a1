source [file join [file dirname [info script]] lib slice.tcl]
source [file join [file dirname [info script]] lib row.tcl]

# one bias slice serves the four logic slices of the chain
row::place central_chain {
    xbias cml_bias_2 xef1 cml_ef_2 xdiv1 cml_div2_2 xef2 cml_ef_2 xdiv2 cml_div2_2
}
row::chain_pins

slice::finish
quit -noprompt
