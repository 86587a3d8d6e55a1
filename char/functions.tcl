# logic of each cell; a pair is a value and its complement
#   buf OUTPUT INPUT
#   latch OUTPUT OUTPUT_N ENABLE DATA (transparent while ENABLE is high)
#   div2 I I_N Q Q_N CLOCK (I toggles on the rising CLOCK from 0; Q takes the
#     complement of I on the falling CLOCK from 1, so it follows I while CLOCK is high)
dict create \
    abutment_array {
        {buf CLOCK1 A} {latch STAGE1 STAGE1_N CLOCK1 D} {latch STAGE2 STAGE2_N CLOCK1 STAGE1}
        {latch STAGE3 STAGE3_N CLOCK1 STAGE2}
        {div2 HALF1 HALF1_N HALF1_Q HALF1_Q_N CLOCK1} {buf CLOCK2 HALF1}
        {div2 HALF2 HALF2_N HALF2_Q HALF2_Q_N CLOCK2} {buf CLOCK3 HALF2}
        {div2 HALF3 HALF3_N HALF3_Q HALF3_Q_N CLOCK3} {buf CLOCK4 HALF3} {buf CLOCK4_N HALF3_N}
        {latch Q Q_N CLOCK4 HALF3_Q} {buf Y CLOCK4} {buf Y_N CLOCK4_N}
    } \
    cml_bias_2 {} \
    cml_ef_2 {{buf Y A} {buf Y_N A_N}} \
    cml_ef_4 {{buf Y A} {buf Y_N A_N}} \
    cml_latch_2 {{latch Q Q_N CLK D}} \
    cml_div2_2 {{div2 I I_N Q Q_N CLK}} \
    cml_latch_4 {{latch Q Q_N CLK D}} \
    cml_div2_4 {{div2 I I_N Q Q_N CLK}} \
    central_chain {{buf CLOCK1 A} {div2 HALF HALF_N HALF_Q HALF_Q_N CLOCK1} {buf CLOCK2 HALF} {div2 I I_N Q Q_N CLOCK2}} \
    front58 {{buf CLOCK1 A} {div2 HALF HALF_N HALF_Q HALF_Q_N CLOCK1} {buf CLOCK2 HALF} {div2 I I_N Q Q_N CLOCK2}}
