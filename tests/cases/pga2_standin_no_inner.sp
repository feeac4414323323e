.subckt pga2 VDD VSS INP INN OUTP OUTN VCM IBIAS G2 G1 G0
vcommon VCM VSS dc 0.75
bgain amplified VSS v = 2 * v(INP, INN)
rfilter amplified filtered 1k
cfilter filtered VSS 1p
boutp OUTP VSS v = v(VCM, VSS) + v(filtered, VSS) / 2
boutn OUTN VSS v = v(VCM, VSS) - v(filtered, VSS) / 2
rbias IBIAS VSS 20k
rsupply VDD VSS 15k
.ends
