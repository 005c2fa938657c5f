* latch with the escaped net names of a layout netlister
.SUBCKT escaped VDD VSS
M$1 \$3 \$4 VSS VSS sg13_lv_nmos L=1U W=1U
M$2 \$4 \$3 VSS VSS sg13_lv_nmos L=1U W=1U
R$3 VDD \$3 10k
R$4 VDD \$4 10k
.ENDS escaped
