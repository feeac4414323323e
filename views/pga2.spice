* pga2, written by mosaic-gain from designs/pga2.toml
.subckt pga2 VDD VSS INP INN OUTP OUTN VCM IBIAS G2 G1 G0
XPAIR INP INN SP SN DP DN VSS pga2_input_pair
XMIRROR DP DN SP SN OUTP OUTN VSS pga2_mirror
XDECODER G2 G1 G0 SEL2 SEL6 SEL10 SEL14 SELB2 SELB6 SELB10 SELB14 SELB18 VDD VSS pga2_decoder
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
XMSL2P L2P SEL2 CMS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=61.375 nf=25 ad=11.0475 as=11.0475 pd=70.375 ps=70.375
XMSL2N L2N SEL2 CMS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=61.375 nf=25 ad=11.0475 as=11.0475 pd=70.375 ps=70.375
XMSL6P L6P SEL6 CMS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36.825 nf=15 ad=6.6285 as=6.6285 pd=42.225 ps=42.225
XMSL6N L6N SEL6 CMS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36.825 nf=15 ad=6.6285 as=6.6285 pd=42.225 ps=42.225
XMSL10P L10P SEL10 CMS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=24.55 nf=10 ad=4.419 as=4.419 pd=28.15 ps=28.15
XMSL10N L10N SEL10 CMS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=24.55 nf=10 ad=4.419 as=4.419 pd=28.15 ps=28.15
XMSL14P L14P SEL14 CMS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=14.73 nf=6 ad=2.6514 as=2.6514 pd=16.89 ps=16.89
XMSL14N L14N SEL14 CMS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=14.73 nf=6 ad=2.6514 as=2.6514 pd=16.89 ps=16.89
XMSC2 C2P SELB2 C2N VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.405 nf=1 ad=0.7929 as=0.7929 pd=4.765 ps=4.765
XMSK2P C2P SELB2 SCM VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
XMSK2N C2N SELB2 SCM VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
XMSC6 C6P SELB6 C6N VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.47 nf=1 ad=0.2646 as=0.2646 pd=1.83 ps=1.83
XMSK6P C6P SELB6 SCM VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
XMSK6N C6N SELB6 SCM VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
XMSC10 C10P SELB10 C10N VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.205 nf=1 ad=0.3969 as=0.3969 pd=2.565 ps=2.565
XMSK10P C10P SELB10 SCM VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
XMSK10N C10N SELB10 SCM VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
XMSC14 C14P SELB14 C14N VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.675 nf=1 ad=0.6615 as=0.6615 pd=4.035 ps=4.035
XMSK14P C14P SELB14 SCM VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
XMSK14N C14N SELB14 SCM VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
XMSC18 C18P SELB18 C18N VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6.02 nf=2 ad=1.0836 as=1.0836 pd=6.74 ps=6.74
XMSK18P C18P SELB18 SCM VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
XMSK18N C18N SELB18 SCM VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.0756 as=0.0756 pd=0.78 ps=0.78
XRSP_1 SP RSP_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRSP_2 RSP_1 RSP_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRSP_3 RSP_2 RSP_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRSP_4 RSP_3 SCM VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRSN_1 SN RSN_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRSN_2 RSN_1 RSN_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRSN_3 RSN_2 RSN_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRSN_4 RSN_3 SCM VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL2P_1 OUTP RL2P_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL2P_2 RL2P_1 RL2P_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL2P_3 RL2P_2 RL2P_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL2P_4 RL2P_3 RL2P_4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL2P_5 RL2P_4 RL2P_5 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL2P_6 RL2P_5 L2P VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL2N_1 OUTN RL2N_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL2N_2 RL2N_1 RL2N_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL2N_3 RL2N_2 RL2N_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL2N_4 RL2N_3 RL2N_4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL2N_5 RL2N_4 RL2N_5 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL2N_6 RL2N_5 L2N VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL6P_1 L2P RL6P_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL6P_2 RL6P_1 RL6P_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL6P_3 RL6P_2 RL6P_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL6P_4 RL6P_3 L6P VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL6N_1 L2N RL6N_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL6N_2 RL6N_1 RL6N_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL6N_3 RL6N_2 RL6N_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL6N_4 RL6N_3 L6N VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL10P_1 L6P RL10P_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL10P_2 RL10P_1 RL10P_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL10P_3 RL10P_2 RL10P_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL10P_4 RL10P_3 RL10P_4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL10P_5 RL10P_4 L10P VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL10N_1 L6N RL10N_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL10N_2 RL10N_1 RL10N_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL10N_3 RL10N_2 RL10N_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL10N_4 RL10N_3 RL10N_4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL10N_5 RL10N_4 L10N VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL14P_1 L10P RL14P_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL14P_2 RL14P_1 RL14P_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL14P_3 RL14P_2 RL14P_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL14P_4 RL14P_3 RL14P_4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL14P_5 RL14P_4 RL14P_5 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL14P_6 RL14P_5 RL14P_6 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL14P_7 RL14P_6 RL14P_7 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL14P_8 RL14P_7 RL14P_8 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL14P_9 RL14P_8 RL14P_9 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL14P_10 RL14P_9 L14P VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL14N_1 L10N RL14N_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL14N_2 RL14N_1 RL14N_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL14N_3 RL14N_2 RL14N_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL14N_4 RL14N_3 RL14N_4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL14N_5 RL14N_4 RL14N_5 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL14N_6 RL14N_5 RL14N_6 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL14N_7 RL14N_6 RL14N_7 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL14N_8 RL14N_7 RL14N_8 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL14N_9 RL14N_8 RL14N_9 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL14N_10 RL14N_9 L14N VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL18P_1 L14P RL18P_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL18P_2 RL18P_1 RL18P_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL18P_3 RL18P_2 RL18P_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL18P_4 RL18P_3 RL18P_4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL18P_5 RL18P_4 RL18P_5 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL18P_6 RL18P_5 RL18P_6 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL18P_7 RL18P_6 RL18P_7 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL18P_8 RL18P_7 RL18P_8 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL18P_9 RL18P_8 RL18P_9 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL18P_10 RL18P_9 RL18P_10 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL18P_11 RL18P_10 RL18P_11 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL18P_12 RL18P_11 RL18P_12 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL18P_13 RL18P_12 RL18P_13 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL18P_14 RL18P_13 RL18P_14 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL18P_15 RL18P_14 RL18P_15 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL18P_16 RL18P_15 CMS VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL18N_1 L14N RL18N_1 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL18N_2 RL18N_1 RL18N_2 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL18N_3 RL18N_2 RL18N_3 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL18N_4 RL18N_3 RL18N_4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL18N_5 RL18N_4 RL18N_5 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL18N_6 RL18N_5 RL18N_6 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL18N_7 RL18N_6 RL18N_7 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL18N_8 RL18N_7 RL18N_8 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL18N_9 RL18N_8 RL18N_9 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL18N_10 RL18N_9 RL18N_10 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL18N_11 RL18N_10 RL18N_11 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL18N_12 RL18N_11 RL18N_12 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL18N_13 RL18N_12 RL18N_13 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL18N_14 RL18N_13 RL18N_14 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL18N_15 RL18N_14 RL18N_15 VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRL18N_16 RL18N_15 CMS VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.62
XRDEGP_1 SINKP VSS VSS sky130_fd_pr__res_xhigh_po_1p41 L=3.79
XRDEGN_1 SINKN VSS VSS sky130_fd_pr__res_xhigh_po_1p41 L=3.79
XRDEGB_1 SINKB RDEGB_1 VSS sky130_fd_pr__res_xhigh_po_1p41 L=3.79
XRDEGB_2 RDEGB_1 RDEGB_2 VSS sky130_fd_pr__res_xhigh_po_1p41 L=3.79
XRDEGB_3 RDEGB_2 RDEGB_3 VSS sky130_fd_pr__res_xhigh_po_1p41 L=3.79
XRDEGB_4 RDEGB_3 RDEGB_4 VSS sky130_fd_pr__res_xhigh_po_1p41 L=3.79
XRDEGB_5 RDEGB_4 RDEGB_5 VSS sky130_fd_pr__res_xhigh_po_1p41 L=3.79
XRDEGB_6 RDEGB_5 RDEGB_6 VSS sky130_fd_pr__res_xhigh_po_1p41 L=3.79
XRDEGB_7 RDEGB_6 RDEGB_7 VSS sky130_fd_pr__res_xhigh_po_1p41 L=3.79
XRDEGB_8 RDEGB_7 VSS VSS sky130_fd_pr__res_xhigh_po_1p41 L=3.79
XRHEAD_1 REPS RHEAD_1 VSS sky130_fd_pr__res_xhigh_po_1p41 L=22.93
XRHEAD_2 RHEAD_1 RHEAD_2 VSS sky130_fd_pr__res_xhigh_po_1p41 L=22.93
XRHEAD_3 RHEAD_2 RHEAD_3 VSS sky130_fd_pr__res_xhigh_po_1p41 L=22.93
XRHEAD_4 RHEAD_3 REPD VSS sky130_fd_pr__res_xhigh_po_1p41 L=22.93
XCS2P SP C2P sky130_fd_pr__cap_mim_m3_1 W=7.09 L=7.09
XCS2N SN C2N sky130_fd_pr__cap_mim_m3_1 W=7.09 L=7.09
XCS6P SP C6P sky130_fd_pr__cap_mim_m3_1 W=4.03 L=4.03
XCS6N SN C6N sky130_fd_pr__cap_mim_m3_1 W=4.03 L=4.03
XCS10P SP C10P sky130_fd_pr__cap_mim_m3_1 W=4.97 L=4.97
XCS10N SN C10N sky130_fd_pr__cap_mim_m3_1 W=4.97 L=4.97
XCS14P SP C14P sky130_fd_pr__cap_mim_m3_1 W=6.46 L=6.46
XCS14N SN C14N sky130_fd_pr__cap_mim_m3_1 W=6.46 L=6.46
XCS18P SP C18P sky130_fd_pr__cap_mim_m3_1 W=8.31 L=8.31
XCS18N SN C18N sky130_fd_pr__cap_mim_m3_1 W=8.31 L=8.31
.ends
* pga2_decoder, written by mosaic-gain
.subckt pga2_decoder G2 G1 G0 SEL2 SEL6 SEL10 SEL14 SELB2 SELB6 SELB10 SELB14 SELB18 VDD VSS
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
.ends
