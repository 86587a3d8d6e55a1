# logic of each cell; a pair is a value and its complement
#   buf OUTPUT INPUT
#   latch OUTPUT OUTPUT_N ENABLE DATA (transparent while ENABLE is high)
#   div2 I I_N Q Q_N CLOCK (I toggles on the rising CLOCK from 0; Q follows I
#     while CLOCK is high and its complement while CLOCK is low)
dict create \
    abutment_array {{buf Y A} {buf Y_N A_N} {latch Q Q_N A D}} \
    cml_bias_2 {} \
    cml_ef_2 {{buf Y A} {buf Y_N A_N}} \
    cml_latch_2 {{latch Q Q_N CLK D}} \
    cml_div2_2 {{div2 I I_N Q Q_N CLK}} \
    central_chain {{buf CLOCK1 A} {div2 HALF HALF_N HALF_Q HALF_Q_N CLOCK1} {buf CLOCK2 HALF} {div2 I I_N Q Q_N CLOCK2}}
