.subckt pga2 VDD VSS INP INN OUTP OUTN VCM IBIAS G2 G1 G0

* CODE
bcode code VSS v = (4 * v(G2, VSS) + 2 * v(G1, VSS) + v(G0, VSS)) / v(VDD, VSS)

* GAIN
* The input resistors carry no current, so their noise reaches the gain source whole and they load nothing.
rinp INP inp_inner {input_resistance}
rinn INN inn_inner {input_resistance}
* The gain bends with the cube of the input, and an input offset stands in series with INP.
bsum sum VSS v = v(inp_inner, inn_inner) + {input_offset}
bgain amplified VSS v = pow(10, (2 + 4 * v(code) + {gain_offset}) / 20) * (v(sum) - {cubic} * v(sum) * v(sum) * v(sum))

* LOW-PASS
rfilter amplified middle {filter_resistance}
lfilter middle filtered {filter_inductance}
cfilter filtered VSS {filter_capacitance}

* COMMON MODE
vcommon VCM VSS dc {common_mode}
bfirst shift second v = {first_step} * min(max(v(code) - {first_step_code} + 1, 0), 1)
bsecond second VSS v = {second_step} * min(max(v(code) - {second_step_code} + 1, 0), 1)
* Each rise of G0 kicks the common mode, by first_glitch into code 1 and by later_glitch into codes 3, 5 and 7.
bbit bit VSS v = v(G0, VSS) / v(VDD, VSS)
ckick bit kick {glitch_capacitance}
rkick kick VSS 1k
bglitch glitch VSS v = max(v(kick, VSS), 0)
+ * ({first_glitch} + ({later_glitch} - {first_glitch}) * min(max(v(code) - 1, 0), 1))
* Only OUTP follows the supply, so supply_coupling is the supply's gain to the differential output.
boutp OUTP VSS v = v(VCM, VSS) + v(filtered, VSS) / 2 + v(shift, VSS) + v(glitch, VSS)
+ + {supply_coupling} * v(VDD, VSS)
boutn OUTN VSS v = v(VCM, VSS) - v(filtered, VSS) / 2 + v(shift, VSS) + v(glitch, VSS)

* INNER NETS
vmi1p VDD sp dc {vsd_mi1p}
vmi1n VDD sn dc {vsd_mi1n}
vm1p sp dp dc {vsd_m1p}
vm1n sn dn dc {vsd_m1n}

* SUPPLY
rbias IBIAS VSS 20k
rsupply VDD VSS {supply_resistance}
bsupply VDD VSS i = {supply_step} * v(code)
.ends
