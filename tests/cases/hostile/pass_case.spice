* hostile corpus: upper, lower and mixed case keywords, names, nets and parameters (.SUBCKT OTA5T, SKY130_FD_PR__NFET_01V8, NF=8)
.SUBCKT OTA5T VDD VSS IBIAS INP INN OUT
XM1 X INP TAIL VSS SKY130_FD_PR__NFET_01V8 W=40 L=2 NF=8
xm2 Out Inn Tail Vss Sky130_Fd_Pr__Nfet_01v8 w=40 l=2 Nf=8
Xm3 x X Vdd VDD SKY130_FD_PR__PFET_01V8 W=80 L=1 NF=8
XM4 OUT X VDD vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8
XM5 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=18 L=2 NF=6
XM6 Ibias IBIAS vss Vss SKY130_FD_PR__NFET_01V8 W=6 L=2 NF=2
.ENDS OTA5T
