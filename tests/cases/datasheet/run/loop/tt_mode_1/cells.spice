* railfda_bias, extracted by Magic
.subckt railfda_bias VDD VSS
.ends
* railfda_stage1, extracted by Magic
.subckt railfda_stage1 VDD VSS
.ends
* railfda_outstage, extracted by Magic
.subckt railfda_outstage VDD VSS
.ends
* railfda_cmfb, extracted by Magic
.subckt railfda_cmfb VDD VSS
.ends
* railfda_comp, extracted by Magic
.subckt railfda_comp VDD VSS
.ends
