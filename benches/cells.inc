* THE AMPLIFIER
* The top cell and every leaf cell. Signoff swaps in the cells that a configuration
* lists and keeps these copies of the others, so a configuration that lists one drawn
* block still has the whole amplifier.
.include ../ip/railfda.sp
.include ../ip/railfda_bias.sp
.include ../ip/railfda_stage1.sp
.include ../ip/railfda_outstage.sp
.include ../ip/railfda_cmfb.sp
.include ../ip/railfda_comp.sp
