# logic of each cell; a pair is a value and its complement
#   buf OUTPUT INPUT
#   latch OUTPUT OUTPUT_N ENABLE DATA (transparent while ENABLE is high)
dict create \
    abutment_array {{buf Y A} {buf Y_N A_N} {latch Q Q_N A D}} \
    cml_bias_2 {} \
    cml_ef_2 {{buf Y A} {buf Y_N A_N}} \
    cml_latch_2 {{latch Q Q_N CLK D}}
