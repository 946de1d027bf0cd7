* railfda_stage1, extracted by Magic
.subckt railfda_stage1 VDD VSS INP INN nb nbc pb pbc cmc pgate_p ngate_p pgate_n ngate_n
.ends
