# logic of each cell as verilog assignments; a pair is a value and its complement
dict create \
    abutment_array {Y A Y_N A_N} \
    cml_bias_2 {} \
    cml_ef_2 {Y A Y_N A_N}
