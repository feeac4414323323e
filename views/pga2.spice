* pga2, written by mosaic-gain from designs/pga2.toml
.subckt pga2 VDD VSS INP INN OUTP OUTN VCM IBIAS G2 G1 G0
XPAIR INP INN SP SN DP DN VSS pga2_input_pair
XMIRROR DP DN SP SN OUTP OUTN VSS pga2_mirror
XDECODER G2 G1 G0 SEL2 SEL6 SEL10 SEL14 SEL18 SELB2 SELB6 SELB10 SELB14 SELB18 VDD VSS pga2_decoder
XMB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=7.5 nf=3 ad=1.35 as=1.35 pd=8.58 ps=8.58
XMB1 BP IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=5 nf=2 ad=0.9 as=0.9 pd=5.72 ps=5.72
XMR4 VCM IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=2.5 nf=1 ad=0.45 as=0.45 pd=2.86 ps=2.86
XMBP BP BP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=12 nf=2 ad=2.16 as=2.16 pd=12.72 ps=12.72
XMBN BN BP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=12 nf=2 ad=2.16 as=2.16 pd=12.72 ps=12.72
XMB2 BN BN SINKB VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=2.5 nf=1 ad=0.45 as=0.45 pd=2.86 ps=2.86
XMI2P DP BN SINKP VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=20 nf=8 ad=3.6 as=3.6 pd=22.88 ps=22.88
XMI2N DN BN SINKN VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=20 nf=8 ad=3.6 as=3.6 pd=22.88 ps=22.88
XMI1P SP BP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=156 nf=26 ad=28.08 as=28.08 pd=165.36 ps=165.36
XMI1N SN BP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=156 nf=26 ad=28.08 as=28.08 pd=165.36 ps=165.36
XMR1 REPS BP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=18 nf=3 ad=3.24 as=3.24 pd=19.08 ps=19.08
XMR2 REPD REPD VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.75 W=5 nf=2 ad=0.9 as=0.9 pd=5.72 ps=5.72
XMR3 VCM VCM REPS REPS sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.08 as=1.08 pd=6.36 ps=6.36
XMCT CT BP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=30 nf=5 ad=5.4 as=5.4 pd=31.8 ps=31.8
XMC1 CA CMS CT CT sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1 ad=1.08 as=1.08 pd=6.36 ps=6.36
XMC2 CB VCM CT CT sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1 ad=1.08 as=1.08 pd=6.36 ps=6.36
XMCA CA CA VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=2.5 nf=1 ad=0.45 as=0.45 pd=2.86 ps=2.86
XMCB CB CB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=2.5 nf=1 ad=0.45 as=0.45 pd=2.86 ps=2.86
XMCN CMG CA VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=2.5 nf=1 ad=0.45 as=0.45 pd=2.86 ps=2.86
XMCP CMG CMG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.08 as=1.08 pd=6.36 ps=6.36
XMLP OUTP CMG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=24 nf=4 ad=4.32 as=4.32 pd=25.44 ps=25.44
XMLN OUTN CMG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=24 nf=4 ad=4.32 as=4.32 pd=25.44 ps=25.44
XMSL2P L2P SEL2 CMS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=60 nf=24 ad=10.8 as=10.8 pd=68.64 ps=68.64
XMSL2N L2N SEL2 CMS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=60 nf=24 ad=10.8 as=10.8 pd=68.64 ps=68.64
XMSL6P L6P SEL6 CMS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=37.5 nf=15 ad=6.75 as=6.75 pd=42.9 ps=42.9
XMSL6N L6N SEL6 CMS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=37.5 nf=15 ad=6.75 as=6.75 pd=42.9 ps=42.9
XMSL10P L10P SEL10 CMS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=25 nf=10 ad=4.5 as=4.5 pd=28.6 ps=28.6
XMSL10N L10N SEL10 CMS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=25 nf=10 ad=4.5 as=4.5 pd=28.6 ps=28.6
XMSL14P L14P SEL14 CMS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=15 nf=6 ad=2.7 as=2.7 pd=17.16 ps=17.16
XMSL14N L14N SEL14 CMS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=15 nf=6 ad=2.7 as=2.7 pd=17.16 ps=17.16
XMSC2P C2P SELB2 B18P B18P sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
XMSK2P C2P SEL2 SP SP sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
XMSC2N C2N SELB2 B18P B18P sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
XMSK2N C2N SEL2 SN SN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
XMSC6P C6P SELB6 B18P B18P sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
XMSK6P C6P SEL6 SP SP sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
XMSC6N C6N SELB6 B18P B18P sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
XMSK6N C6N SEL6 SN SN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
XMSC10P C10P SELB10 B18P B18P sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
XMSK10P C10P SEL10 SP SP sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
XMSC10N C10N SELB10 B18P B18P sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
XMSK10N C10N SEL10 SN SN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
XMSC14P C14P SELB14 B18P B18P sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.685 nf=1 ad=0.1233 as=0.1233 pd=1.045 ps=1.045
XMSK14P C14P SEL14 SP SP sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
XMSC14N C14N SELB14 B18P B18P sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.685 nf=1 ad=0.1233 as=0.1233 pd=1.045 ps=1.045
XMSK14N C14N SEL14 SN SN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
XMSC18P C18P SELB18 B18P B18P sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.16 nf=1 ad=0.2088 as=0.2088 pd=1.52 ps=1.52
XMSK18P C18P SEL18 SP SP sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
XMSC18N C18N SELB18 B18P B18P sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.16 nf=1 ad=0.2088 as=0.2088 pd=1.52 ps=1.52
XMSK18N C18N SEL18 SN SN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
XRS18P_1_A SP RS18P_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRS18P_1_B SP RS18P_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRS18P_2_A RS18P_1 RS18P_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRS18P_2_B RS18P_1 RS18P_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRS18P_3_A RS18P_2 RS18P_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRS18P_3_B RS18P_2 RS18P_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRS18P_4_A RS18P_3 RS18P_4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRS18P_4_B RS18P_3 RS18P_4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRS18P_5_A RS18P_4 RS18P_5 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRS18P_5_B RS18P_4 RS18P_5 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRS18P_6_A RS18P_5 RS18P_6 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRS18P_6_B RS18P_5 RS18P_6 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRS18P_7_A RS18P_6 RS18P_7 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRS18P_7_B RS18P_6 RS18P_7 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRS18P_8_A RS18P_7 RS18P_8 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRS18P_8_B RS18P_7 RS18P_8 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRS18P_9_A RS18P_8 B18P VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRS18P_9_B RS18P_8 B18P VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRS18N_1_A SN RS18N_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRS18N_1_B SN RS18N_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRS18N_2_A RS18N_1 RS18N_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRS18N_2_B RS18N_1 RS18N_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRS18N_3_A RS18N_2 RS18N_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRS18N_3_B RS18N_2 RS18N_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRS18N_4_A RS18N_3 RS18N_4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRS18N_4_B RS18N_3 RS18N_4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRS18N_5_A RS18N_4 RS18N_5 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRS18N_5_B RS18N_4 RS18N_5 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRS18N_6_A RS18N_5 RS18N_6 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRS18N_6_B RS18N_5 RS18N_6 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRS18N_7_A RS18N_6 RS18N_7 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRS18N_7_B RS18N_6 RS18N_7 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRS18N_8_A RS18N_7 RS18N_8 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRS18N_8_B RS18N_7 RS18N_8 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRS18N_9_A RS18N_8 B18P VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRS18N_9_B RS18N_8 B18P VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2P_1_A OUTP RL2P_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2P_1_B OUTP RL2P_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2P_2_A RL2P_1 RL2P_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2P_2_B RL2P_1 RL2P_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2P_3_A RL2P_2 RL2P_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2P_3_B RL2P_2 RL2P_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2P_4_A RL2P_3 RL2P_4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2P_4_B RL2P_3 RL2P_4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2P_5_A RL2P_4 RL2P_5 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2P_5_B RL2P_4 RL2P_5 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2P_6_A RL2P_5 RL2P_6 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2P_6_B RL2P_5 RL2P_6 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2P_7_A RL2P_6 RL2P_7 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2P_7_B RL2P_6 RL2P_7 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2P_8_A RL2P_7 RL2P_8 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2P_8_B RL2P_7 RL2P_8 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2P_9_A RL2P_8 RL2P_9 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2P_9_B RL2P_8 RL2P_9 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2P_10_A RL2P_9 RL2P_10 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2P_10_B RL2P_9 RL2P_10 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2P_11_A RL2P_10 RL2P_11 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2P_11_B RL2P_10 RL2P_11 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2P_12_A RL2P_11 RL2P_12 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2P_12_B RL2P_11 RL2P_12 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2P_13_A RL2P_12 L2P VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2P_13_B RL2P_12 L2P VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2N_1_A OUTN RL2N_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2N_1_B OUTN RL2N_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2N_2_A RL2N_1 RL2N_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2N_2_B RL2N_1 RL2N_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2N_3_A RL2N_2 RL2N_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2N_3_B RL2N_2 RL2N_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2N_4_A RL2N_3 RL2N_4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2N_4_B RL2N_3 RL2N_4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2N_5_A RL2N_4 RL2N_5 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2N_5_B RL2N_4 RL2N_5 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2N_6_A RL2N_5 RL2N_6 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2N_6_B RL2N_5 RL2N_6 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2N_7_A RL2N_6 RL2N_7 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2N_7_B RL2N_6 RL2N_7 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2N_8_A RL2N_7 RL2N_8 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2N_8_B RL2N_7 RL2N_8 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2N_9_A RL2N_8 RL2N_9 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2N_9_B RL2N_8 RL2N_9 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2N_10_A RL2N_9 RL2N_10 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2N_10_B RL2N_9 RL2N_10 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2N_11_A RL2N_10 RL2N_11 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2N_11_B RL2N_10 RL2N_11 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2N_12_A RL2N_11 RL2N_12 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2N_12_B RL2N_11 RL2N_12 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2N_13_A RL2N_12 L2N VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL2N_13_B RL2N_12 L2N VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL6P_1_A L2P RL6P_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL6P_1_B L2P RL6P_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL6P_2_A RL6P_1 RL6P_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL6P_2_B RL6P_1 RL6P_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL6P_3_A RL6P_2 RL6P_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL6P_3_B RL6P_2 RL6P_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL6P_4_A RL6P_3 RL6P_4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL6P_4_B RL6P_3 RL6P_4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL6P_5_A RL6P_4 RL6P_5 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL6P_5_B RL6P_4 RL6P_5 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL6P_6_A RL6P_5 RL6P_6 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL6P_6_B RL6P_5 RL6P_6 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL6P_7_A RL6P_6 RL6P_7 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL6P_7_B RL6P_6 RL6P_7 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL6P_8_A RL6P_7 L6P VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL6P_8_B RL6P_7 L6P VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL6N_1_A L2N RL6N_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL6N_1_B L2N RL6N_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL6N_2_A RL6N_1 RL6N_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL6N_2_B RL6N_1 RL6N_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL6N_3_A RL6N_2 RL6N_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL6N_3_B RL6N_2 RL6N_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL6N_4_A RL6N_3 RL6N_4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL6N_4_B RL6N_3 RL6N_4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL6N_5_A RL6N_4 RL6N_5 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL6N_5_B RL6N_4 RL6N_5 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL6N_6_A RL6N_5 RL6N_6 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL6N_6_B RL6N_5 RL6N_6 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL6N_7_A RL6N_6 RL6N_7 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL6N_7_B RL6N_6 RL6N_7 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL6N_8_A RL6N_7 L6N VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL6N_8_B RL6N_7 L6N VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10P_1_A L6P RL10P_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10P_1_B L6P RL10P_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10P_2_A RL10P_1 RL10P_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10P_2_B RL10P_1 RL10P_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10P_3_A RL10P_2 RL10P_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10P_3_B RL10P_2 RL10P_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10P_4_A RL10P_3 RL10P_4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10P_4_B RL10P_3 RL10P_4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10P_5_A RL10P_4 RL10P_5 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10P_5_B RL10P_4 RL10P_5 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10P_6_A RL10P_5 RL10P_6 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10P_6_B RL10P_5 RL10P_6 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10P_7_A RL10P_6 RL10P_7 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10P_7_B RL10P_6 RL10P_7 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10P_8_A RL10P_7 RL10P_8 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10P_8_B RL10P_7 RL10P_8 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10P_9_A RL10P_8 RL10P_9 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10P_9_B RL10P_8 RL10P_9 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10P_10_A RL10P_9 RL10P_10 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10P_10_B RL10P_9 RL10P_10 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10P_11_A RL10P_10 RL10P_11 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10P_11_B RL10P_10 RL10P_11 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10P_12_A RL10P_11 L10P VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10P_12_B RL10P_11 L10P VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10N_1_A L6N RL10N_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10N_1_B L6N RL10N_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10N_2_A RL10N_1 RL10N_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10N_2_B RL10N_1 RL10N_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10N_3_A RL10N_2 RL10N_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10N_3_B RL10N_2 RL10N_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10N_4_A RL10N_3 RL10N_4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10N_4_B RL10N_3 RL10N_4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10N_5_A RL10N_4 RL10N_5 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10N_5_B RL10N_4 RL10N_5 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10N_6_A RL10N_5 RL10N_6 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10N_6_B RL10N_5 RL10N_6 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10N_7_A RL10N_6 RL10N_7 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10N_7_B RL10N_6 RL10N_7 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10N_8_A RL10N_7 RL10N_8 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10N_8_B RL10N_7 RL10N_8 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10N_9_A RL10N_8 RL10N_9 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10N_9_B RL10N_8 RL10N_9 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10N_10_A RL10N_9 RL10N_10 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10N_10_B RL10N_9 RL10N_10 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10N_11_A RL10N_10 RL10N_11 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10N_11_B RL10N_10 RL10N_11 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10N_12_A RL10N_11 L10N VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL10N_12_B RL10N_11 L10N VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_1_A L10P RL14P_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_1_B L10P RL14P_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_2_A RL14P_1 RL14P_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_2_B RL14P_1 RL14P_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_3_A RL14P_2 RL14P_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_3_B RL14P_2 RL14P_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_4_A RL14P_3 RL14P_4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_4_B RL14P_3 RL14P_4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_5_A RL14P_4 RL14P_5 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_5_B RL14P_4 RL14P_5 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_6_A RL14P_5 RL14P_6 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_6_B RL14P_5 RL14P_6 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_7_A RL14P_6 RL14P_7 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_7_B RL14P_6 RL14P_7 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_8_A RL14P_7 RL14P_8 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_8_B RL14P_7 RL14P_8 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_9_A RL14P_8 RL14P_9 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_9_B RL14P_8 RL14P_9 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_10_A RL14P_9 RL14P_10 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_10_B RL14P_9 RL14P_10 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_11_A RL14P_10 RL14P_11 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_11_B RL14P_10 RL14P_11 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_12_A RL14P_11 RL14P_12 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_12_B RL14P_11 RL14P_12 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_13_A RL14P_12 RL14P_13 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_13_B RL14P_12 RL14P_13 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_14_A RL14P_13 RL14P_14 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_14_B RL14P_13 RL14P_14 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_15_A RL14P_14 RL14P_15 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_15_B RL14P_14 RL14P_15 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_16_A RL14P_15 RL14P_16 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_16_B RL14P_15 RL14P_16 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_17_A RL14P_16 RL14P_17 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_17_B RL14P_16 RL14P_17 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_18_A RL14P_17 RL14P_18 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_18_B RL14P_17 RL14P_18 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_19_A RL14P_18 RL14P_19 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_19_B RL14P_18 RL14P_19 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_20_A RL14P_19 RL14P_20 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_20_B RL14P_19 RL14P_20 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_21_A RL14P_20 L14P VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14P_21_B RL14P_20 L14P VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_1_A L10N RL14N_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_1_B L10N RL14N_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_2_A RL14N_1 RL14N_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_2_B RL14N_1 RL14N_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_3_A RL14N_2 RL14N_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_3_B RL14N_2 RL14N_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_4_A RL14N_3 RL14N_4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_4_B RL14N_3 RL14N_4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_5_A RL14N_4 RL14N_5 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_5_B RL14N_4 RL14N_5 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_6_A RL14N_5 RL14N_6 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_6_B RL14N_5 RL14N_6 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_7_A RL14N_6 RL14N_7 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_7_B RL14N_6 RL14N_7 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_8_A RL14N_7 RL14N_8 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_8_B RL14N_7 RL14N_8 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_9_A RL14N_8 RL14N_9 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_9_B RL14N_8 RL14N_9 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_10_A RL14N_9 RL14N_10 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_10_B RL14N_9 RL14N_10 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_11_A RL14N_10 RL14N_11 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_11_B RL14N_10 RL14N_11 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_12_A RL14N_11 RL14N_12 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_12_B RL14N_11 RL14N_12 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_13_A RL14N_12 RL14N_13 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_13_B RL14N_12 RL14N_13 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_14_A RL14N_13 RL14N_14 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_14_B RL14N_13 RL14N_14 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_15_A RL14N_14 RL14N_15 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_15_B RL14N_14 RL14N_15 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_16_A RL14N_15 RL14N_16 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_16_B RL14N_15 RL14N_16 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_17_A RL14N_16 RL14N_17 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_17_B RL14N_16 RL14N_17 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_18_A RL14N_17 RL14N_18 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_18_B RL14N_17 RL14N_18 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_19_A RL14N_18 RL14N_19 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_19_B RL14N_18 RL14N_19 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_20_A RL14N_19 RL14N_20 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_20_B RL14N_19 RL14N_20 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_21_A RL14N_20 L14N VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL14N_21_B RL14N_20 L14N VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_1_A L14P RL18P_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_1_B L14P RL18P_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_2_A RL18P_1 RL18P_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_2_B RL18P_1 RL18P_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_3_A RL18P_2 RL18P_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_3_B RL18P_2 RL18P_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_4_A RL18P_3 RL18P_4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_4_B RL18P_3 RL18P_4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_5_A RL18P_4 RL18P_5 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_5_B RL18P_4 RL18P_5 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_6_A RL18P_5 RL18P_6 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_6_B RL18P_5 RL18P_6 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_7_A RL18P_6 RL18P_7 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_7_B RL18P_6 RL18P_7 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_8_A RL18P_7 RL18P_8 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_8_B RL18P_7 RL18P_8 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_9_A RL18P_8 RL18P_9 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_9_B RL18P_8 RL18P_9 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_10_A RL18P_9 RL18P_10 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_10_B RL18P_9 RL18P_10 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_11_A RL18P_10 RL18P_11 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_11_B RL18P_10 RL18P_11 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_12_A RL18P_11 RL18P_12 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_12_B RL18P_11 RL18P_12 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_13_A RL18P_12 RL18P_13 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_13_B RL18P_12 RL18P_13 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_14_A RL18P_13 RL18P_14 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_14_B RL18P_13 RL18P_14 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_15_A RL18P_14 RL18P_15 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_15_B RL18P_14 RL18P_15 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_16_A RL18P_15 RL18P_16 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_16_B RL18P_15 RL18P_16 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_17_A RL18P_16 RL18P_17 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_17_B RL18P_16 RL18P_17 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_18_A RL18P_17 RL18P_18 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_18_B RL18P_17 RL18P_18 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_19_A RL18P_18 RL18P_19 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_19_B RL18P_18 RL18P_19 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_20_A RL18P_19 RL18P_20 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_20_B RL18P_19 RL18P_20 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_21_A RL18P_20 RL18P_21 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_21_B RL18P_20 RL18P_21 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_22_A RL18P_21 RL18P_22 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_22_B RL18P_21 RL18P_22 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_23_A RL18P_22 RL18P_23 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_23_B RL18P_22 RL18P_23 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_24_A RL18P_23 RL18P_24 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_24_B RL18P_23 RL18P_24 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_25_A RL18P_24 RL18P_25 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_25_B RL18P_24 RL18P_25 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_26_A RL18P_25 RL18P_26 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_26_B RL18P_25 RL18P_26 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_27_A RL18P_26 RL18P_27 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_27_B RL18P_26 RL18P_27 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_28_A RL18P_27 RL18P_28 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_28_B RL18P_27 RL18P_28 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_29_A RL18P_28 RL18P_29 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_29_B RL18P_28 RL18P_29 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_30_A RL18P_29 RL18P_30 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_30_B RL18P_29 RL18P_30 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_31_A RL18P_30 RL18P_31 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_31_B RL18P_30 RL18P_31 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_32_A RL18P_31 RL18P_32 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_32_B RL18P_31 RL18P_32 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_33_A RL18P_32 RL18P_33 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_33_B RL18P_32 RL18P_33 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_34_A RL18P_33 RL18P_34 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_34_B RL18P_33 RL18P_34 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_35_A RL18P_34 RL18P_35 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_35_B RL18P_34 RL18P_35 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_36_A RL18P_35 RL18P_36 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_36_B RL18P_35 RL18P_36 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_37_A RL18P_36 RL18P_37 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_37_B RL18P_36 RL18P_37 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_38_A RL18P_37 CMS VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18P_38_B RL18P_37 CMS VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_1_A L14N RL18N_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_1_B L14N RL18N_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_2_A RL18N_1 RL18N_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_2_B RL18N_1 RL18N_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_3_A RL18N_2 RL18N_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_3_B RL18N_2 RL18N_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_4_A RL18N_3 RL18N_4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_4_B RL18N_3 RL18N_4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_5_A RL18N_4 RL18N_5 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_5_B RL18N_4 RL18N_5 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_6_A RL18N_5 RL18N_6 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_6_B RL18N_5 RL18N_6 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_7_A RL18N_6 RL18N_7 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_7_B RL18N_6 RL18N_7 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_8_A RL18N_7 RL18N_8 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_8_B RL18N_7 RL18N_8 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_9_A RL18N_8 RL18N_9 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_9_B RL18N_8 RL18N_9 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_10_A RL18N_9 RL18N_10 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_10_B RL18N_9 RL18N_10 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_11_A RL18N_10 RL18N_11 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_11_B RL18N_10 RL18N_11 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_12_A RL18N_11 RL18N_12 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_12_B RL18N_11 RL18N_12 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_13_A RL18N_12 RL18N_13 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_13_B RL18N_12 RL18N_13 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_14_A RL18N_13 RL18N_14 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_14_B RL18N_13 RL18N_14 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_15_A RL18N_14 RL18N_15 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_15_B RL18N_14 RL18N_15 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_16_A RL18N_15 RL18N_16 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_16_B RL18N_15 RL18N_16 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_17_A RL18N_16 RL18N_17 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_17_B RL18N_16 RL18N_17 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_18_A RL18N_17 RL18N_18 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_18_B RL18N_17 RL18N_18 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_19_A RL18N_18 RL18N_19 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_19_B RL18N_18 RL18N_19 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_20_A RL18N_19 RL18N_20 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_20_B RL18N_19 RL18N_20 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_21_A RL18N_20 RL18N_21 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_21_B RL18N_20 RL18N_21 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_22_A RL18N_21 RL18N_22 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_22_B RL18N_21 RL18N_22 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_23_A RL18N_22 RL18N_23 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_23_B RL18N_22 RL18N_23 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_24_A RL18N_23 RL18N_24 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_24_B RL18N_23 RL18N_24 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_25_A RL18N_24 RL18N_25 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_25_B RL18N_24 RL18N_25 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_26_A RL18N_25 RL18N_26 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_26_B RL18N_25 RL18N_26 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_27_A RL18N_26 RL18N_27 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_27_B RL18N_26 RL18N_27 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_28_A RL18N_27 RL18N_28 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_28_B RL18N_27 RL18N_28 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_29_A RL18N_28 RL18N_29 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_29_B RL18N_28 RL18N_29 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_30_A RL18N_29 RL18N_30 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_30_B RL18N_29 RL18N_30 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_31_A RL18N_30 RL18N_31 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_31_B RL18N_30 RL18N_31 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_32_A RL18N_31 RL18N_32 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_32_B RL18N_31 RL18N_32 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_33_A RL18N_32 RL18N_33 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_33_B RL18N_32 RL18N_33 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_34_A RL18N_33 RL18N_34 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_34_B RL18N_33 RL18N_34 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_35_A RL18N_34 RL18N_35 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_35_B RL18N_34 RL18N_35 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_36_A RL18N_35 RL18N_36 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_36_B RL18N_35 RL18N_36 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_37_A RL18N_36 RL18N_37 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_37_B RL18N_36 RL18N_37 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_38_A RL18N_37 CMS VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRL18N_38_B RL18N_37 CMS VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.57
XRDEGP_1 SINKP VSS VSS sky130_fd_pr__res_xhigh_po_1p41 L=5.07
XRDEGN_1 SINKN VSS VSS sky130_fd_pr__res_xhigh_po_1p41 L=5.07
XRDEGB_1 SINKB RDEGB_1 VSS sky130_fd_pr__res_xhigh_po_1p41 L=5.07
XRDEGB_2 RDEGB_1 RDEGB_2 VSS sky130_fd_pr__res_xhigh_po_1p41 L=5.07
XRDEGB_3 RDEGB_2 RDEGB_3 VSS sky130_fd_pr__res_xhigh_po_1p41 L=5.07
XRDEGB_4 RDEGB_3 RDEGB_4 VSS sky130_fd_pr__res_xhigh_po_1p41 L=5.07
XRDEGB_5 RDEGB_4 RDEGB_5 VSS sky130_fd_pr__res_xhigh_po_1p41 L=5.07
XRDEGB_6 RDEGB_5 RDEGB_6 VSS sky130_fd_pr__res_xhigh_po_1p41 L=5.07
XRDEGB_7 RDEGB_6 RDEGB_7 VSS sky130_fd_pr__res_xhigh_po_1p41 L=5.07
XRDEGB_8 RDEGB_7 VSS VSS sky130_fd_pr__res_xhigh_po_1p41 L=5.07
XRHEAD_1 REPS RHEAD_1 VSS sky130_fd_pr__res_xhigh_po_1p41 L=22.64
XRHEAD_2 RHEAD_1 RHEAD_2 VSS sky130_fd_pr__res_xhigh_po_1p41 L=22.64
XRHEAD_3 RHEAD_2 RHEAD_3 VSS sky130_fd_pr__res_xhigh_po_1p41 L=22.64
XRHEAD_4 RHEAD_3 REPD VSS sky130_fd_pr__res_xhigh_po_1p41 L=22.64
XCS2P SP C2P sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
XCS2N SN C2N sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
XCS6P SP C6P sky130_fd_pr__cap_mim_m3_1 W=2.71 L=2.71
XCS6N SN C6N sky130_fd_pr__cap_mim_m3_1 W=2.71 L=2.71
XCS10P SP C10P sky130_fd_pr__cap_mim_m3_1 W=3.43 L=3.43
XCS10N SN C10N sky130_fd_pr__cap_mim_m3_1 W=3.43 L=3.43
XCS14P SP C14P sky130_fd_pr__cap_mim_m3_1 W=4.43 L=4.43
XCS14N SN C14N sky130_fd_pr__cap_mim_m3_1 W=4.43 L=4.43
XCS18P SP C18P sky130_fd_pr__cap_mim_m3_1 W=5.82 L=5.82
XCS18N SN C18N sky130_fd_pr__cap_mim_m3_1 W=5.82 L=5.82
.ends
* pga2_decoder, written by mosaic-gain
.subckt pga2_decoder G2 G1 G0 SEL2 SEL6 SEL10 SEL14 SEL18 SELB2 SELB6 SELB10 SELB14 SELB18 VDD VSS
XMINVG2N G2B G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1
XMINVG2P G2B G2 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1.68 nf=1
XMINVG1N G1B G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1
XMINVG1P G1B G1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1.68 nf=1
XMINVG0N G0B G0 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1
XMINVG0P G0B G0 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1.68 nf=1
XMNAND2A SELB2 G2B NAND2_1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1
XMNAND2B NAND2_1 G1B NAND2_2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1
XMNAND2C NAND2_2 G0B VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1
XMNAND2PA SELB2 G2B VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1.68 nf=1
XMNAND2PB SELB2 G1B VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1.68 nf=1
XMNAND2PC SELB2 G0B VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1.68 nf=1
XMNAND6A SELB6 G2B NAND6_1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1
XMNAND6B NAND6_1 G1B NAND6_2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1
XMNAND6C NAND6_2 G0 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1
XMNAND6PA SELB6 G2B VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1.68 nf=1
XMNAND6PB SELB6 G1B VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1.68 nf=1
XMNAND6PC SELB6 G0 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1.68 nf=1
XMNAND10A SELB10 G2B NAND10_1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1
XMNAND10B NAND10_1 G1 NAND10_2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1
XMNAND10C NAND10_2 G0B VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1
XMNAND10PA SELB10 G2B VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1.68 nf=1
XMNAND10PB SELB10 G1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1.68 nf=1
XMNAND10PC SELB10 G0B VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1.68 nf=1
XMNAND14A SELB14 G2B NAND14_1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1
XMNAND14B NAND14_1 G1 NAND14_2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1
XMNAND14C NAND14_2 G0 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1
XMNAND14PA SELB14 G2B VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1.68 nf=1
XMNAND14PB SELB14 G1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1.68 nf=1
XMNAND14PC SELB14 G0 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1.68 nf=1
XMINVB18N SELB18 G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1
XMINVB18P SELB18 G2 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1.68 nf=1
XMINV2N SEL2 SELB2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1
XMINV2P SEL2 SELB2 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1.68 nf=1
XMINV6N SEL6 SELB6 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1
XMINV6P SEL6 SELB6 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1.68 nf=1
XMINV10N SEL10 SELB10 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1
XMINV10P SEL10 SELB10 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1.68 nf=1
XMINV14N SEL14 SELB14 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1
XMINV14P SEL14 SELB14 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1.68 nf=1
XMINV18N SEL18 SELB18 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1
XMINV18P SEL18 SELB18 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1.68 nf=1
.ends
