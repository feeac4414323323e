* pga2 cut down to its loops
.subckt pga2_mirror DN DP SP SN VSS
XM2P SP DP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.75 W=10 nf=4
XM2N SN DN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.75 W=10 nf=4
.ends

.subckt pga2 VDD VSS INP INN OUTP OUTN VCM
XM1P DP INP SP SP sky130_fd_pr__pfet_01v8_lvt L=1.5 W=96 nf=16
XM1N DN INN SN SN sky130_fd_pr__pfet_01v8_lvt L=1.5 W=96 nf=16
XMIRROR DN DP SP SN VSS pga2_mirror
XMC1 CA CMS CT CT sky130_fd_pr__pfet_01v8_lvt
+ L=1 W=6 nf=1
XMC2 CB VCM CT CT sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1
XRLP OUTP CMS VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.55
XRLN OUTN CMS VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.55
.ends
