.subckt pga2 VDD VSS INP INN OUTP OUTN VCM G2 G1 G0
vcommon VCM VSS dc 0.75
bgain amplified VSS v = 2 * v(INP, INN)
rfilter amplified filtered 1k
cfilter filtered VSS 1p
boutp OUTP VSS v = v(VCM, VSS) + v(filtered, VSS) / 2
boutn OUTN VSS v = v(VCM, VSS) - v(filtered, VSS) / 2
vmi1p VDD sp dc 0.3
vmi1n VDD sn dc 0.3
vm1p sp dp dc 0.2
vm1n sn dn dc 0.2
rsupply VDD VSS 15k
.ends
