source [file join [file dirname [info script]] lib slice.tcl]
source [file join [file dirname [info script]] lib row.tcl]

# The drive 4 divider takes the 58 GHz clock next to its bias slice and drives
# only the follower abutted at its right, so no slice lengthens its I and Q.
row::place front58 {
    xbias cml_bias_2 xef1 cml_ef_4 xdiv1 cml_div2_4 xef2 cml_ef_2 xdiv2 cml_div2_2
}
row::chain_pins

slice::finish
quit -noprompt
