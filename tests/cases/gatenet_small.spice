.subckt small in_2 in_1 in_0 out_1 out_0 VDD VSS
xu1 out_1 in_0 in_1 VDD VSS sg13g2_nand2_1
xu2 n2_x out_1 VDD VSS sg13g2_inv_1
xstate_0 out_0 in_2 n2_x VDD VDD VSS sg13g2_dfrbpq_1
.ends small
