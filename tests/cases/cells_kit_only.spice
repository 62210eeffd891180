* The cells of bench ac
* sg13g2_buf_1
.subckt sg13g2_buf_1 X A VDD VSS
.ends
