* ota_core, extracted by Magic
.subckt ota_core INP INN OUT VBP VCN VCP EN ENB VDD VSS
.ends
* bias
.subckt bias EN ENB VBP VCN VCP VDD VSS
.ends
