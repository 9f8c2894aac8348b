* ota_core
.subckt ota_core INP INN OUT VBP VCN VCP EN ENB VDD VSS
.ends
* sg13g2_buf_1
.subckt sg13g2_buf_1 X A VDD VSS
.ends
