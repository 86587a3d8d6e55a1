# logic of each cell; a pair is a value and its complement
#   buf OUTPUT INPUT
#   latch OUTPUT OUTPUT_N ENABLE DATA (transparent while ENABLE is high)
#   div2 I I_N Q Q_N CLOCK (I toggles on the rising CLOCK from 0; Q takes the
#     complement of I on the falling CLOCK from 1, so it follows I while CLOCK is high)
dict create \
    abutment_array {
        {buf CLOCK1 A} {div2 HALF1 HALF1_N HALF1_Q HALF1_Q_N CLOCK1}
        {buf CLOCK2 HALF1} {div2 HALF2 HALF2_N HALF2_Q HALF2_Q_N CLOCK2}
        {buf CLOCK3 HALF2} {div2 HALF3 HALF3_N HALF3_Q HALF3_Q_N CLOCK3}
        {buf CLOCK4 HALF3} {latch STAGE1 STAGE1_N CLOCK4 HALF3_Q}
        {div2 HALF4 HALF4_N HALF4_Q HALF4_Q_N CLOCK4}
        {buf CLOCK5 HALF4} {latch STAGE2 STAGE2_N CLOCK5 HALF4_Q}
        {div2 HALF5 HALF5_N HALF5_Q HALF5_Q_N CLOCK5}
        {buf CLOCK6 HALF5} {latch STAGE3 STAGE3_N CLOCK6 HALF5_Q}
        {div2 HALF6 HALF6_N HALF6_Q HALF6_Q_N CLOCK6}
        {buf CLOCK7 HALF6} {latch STAGE4 STAGE4_N CLOCK7 HALF6_Q} {latch STAGE5 STAGE5_N CLOCK7 STAGE4}
        {div2 HALF7 HALF7_N HALF7_Q HALF7_Q_N CLOCK7}
        {buf CLOCK8 HALF7} {latch STAGE6 STAGE6_N CLOCK8 HALF7_Q}
        {div2 HALF8 HALF8_N HALF8_Q HALF8_Q_N CLOCK8}
        {buf CLOCK9 HALF8} {div2 HALF9 HALF9_N HALF9_Q HALF9_Q_N CLOCK9}
        {buf CLOCK10 HALF9} {latch STAGE7 STAGE7_N CLOCK10 HALF9_Q} {latch STAGE8 STAGE8_N CLOCK10 STAGE7}
        {latch STAGE9 STAGE9_N CLOCK10 STAGE8} {latch STAGE10 STAGE10_N CLOCK10 STAGE9}
        {div2 I I_N HALF10_Q HALF10_Q_N CLOCK10}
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
