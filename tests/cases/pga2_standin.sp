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

* LOAD STAGE MIRROR
* The hd3 decks read the drain currents of XMIRROR's XM2P and XM2N by the kit's name of the device inside them.
* Each stand-in is a level-1 nfet in triode with its drain driven from the stage's own input, so its current is
* kp W/L ((m2_gate - vto) vds - vds^2 / 2) with vds = m2_drain +- m2_swing v(INP, INN), of either sign.
XMIRROR INP INN VSS standin_mirror

* RS SWITCHES
* The op deck reads the conductance of each branch's switch XMSR<gain>, and of XMSR<gain>Q where the branch has
* one (2 and 6 dB here). Each sits with both ends on swnode and so carries no current, as the selected switch does
* in the stage. Level-1 devices without body effect give gds = kp W/L (VGS - vto) when on and 0 when off.
vswitch swnode VSS dc {switch_level}
bsel2 SEL2 VSS v = v(VDD, VSS) * (abs(v(code)) < 0.5 ? 1 : 0)
bsel6 SEL6 VSS v = v(VDD, VSS) * (abs(v(code) - 1) < 0.5 ? 1 : 0)
bsel10 SEL10 VSS v = v(VDD, VSS) * (abs(v(code) - 2) < 0.5 ? 1 : 0)
bsel14 SEL14 VSS v = v(VDD, VSS) * (abs(v(code) - 3) < 0.5 ? 1 : 0)
bsel18 SEL18 VSS v = v(VDD, VSS) * (v(code) > 3.5 ? 1 : 0)
bselb2 SELB2 VSS v = v(VDD, SEL2)
bselb6 SELB6 VSS v = v(VDD, SEL6)
XMSR2 swnode SEL2 swnode VSS standin_nfet W=2 L=1
XMSR2Q swnode SELB2 swnode swnode standin_pfet W=3 L=1
XMSR6 swnode SEL6 swnode VSS standin_nfet W=4 L=1
XMSR6Q swnode SELB6 swnode swnode standin_pfet W=5 L=1
XMSR10 swnode SEL10 swnode VSS standin_nfet W=6 L=1
XMSR14 swnode SEL14 swnode VSS standin_nfet W=8 L=1
XMSR18 swnode SEL18 swnode VSS standin_nfet W=10 L=1

* CS SWITCHES AND KEEPERS
* The op deck reads VGS - VTH of each code's CS switches XMSC<gain><side> and of the keepers XMSK<gain><side>,
* and of the pfet half Q of a gate (XMSC6PQ, XMSK10NQ). Each is a BSIM4 device without body effect or DIBL, and
* the last term of its gate source is its overdrive in V. Both ends sit on swnode, except XMSK14P, whose drain
* sits 0.2 V lower, so that its larger VGS is the one from its drain, and its VGS from its source pin gives -60 mV.
vcskdrain cskdrain VSS dc 0.5
vgxmsc2p gxmsc2p VSS dc {switch_level + standin_switch_vth + 0.3}
XMSC2P swnode gxmsc2p swnode VSS standin_switch_nfet
vgxmsc2n gxmsc2n VSS dc {switch_level + standin_switch_vth + 0.35}
XMSC2N swnode gxmsc2n swnode VSS standin_switch_nfet
vgxmsc6p gxmsc6p VSS dc {switch_level + standin_switch_vth + 0.42}
XMSC6P swnode gxmsc6p swnode VSS standin_switch_nfet
vgxmsc6pq gxmsc6pq VSS dc {switch_level - standin_switch_vth - 0.52}
XMSC6PQ swnode gxmsc6pq swnode swnode standin_switch_pfet
vgxmsc6n gxmsc6n VSS dc {switch_level + standin_switch_vth + 0.48}
XMSC6N swnode gxmsc6n swnode VSS standin_switch_nfet
vgxmsc10p gxmsc10p VSS dc {switch_level + standin_switch_vth + 0.6}
XMSC10P swnode gxmsc10p swnode VSS standin_switch_nfet
vgxmsc10n gxmsc10n VSS dc {switch_level + standin_switch_vth + 0.56}
XMSC10N swnode gxmsc10n swnode VSS standin_switch_nfet
vgxmsc14p gxmsc14p VSS dc {switch_level + standin_switch_vth + 0.25}
XMSC14P swnode gxmsc14p swnode VSS standin_switch_nfet
vgxmsc14n gxmsc14n VSS dc {switch_level + standin_switch_vth + 0.27}
XMSC14N swnode gxmsc14n swnode VSS standin_switch_nfet
vgxmsc18p gxmsc18p VSS dc {switch_level + standin_switch_vth + 0.7}
XMSC18P swnode gxmsc18p swnode VSS standin_switch_nfet
vgxmsc18n gxmsc18n VSS dc {switch_level + standin_switch_vth + 0.64}
XMSC18N swnode gxmsc18n swnode VSS standin_switch_nfet
vgxmsk2p gxmsk2p VSS dc {switch_level + standin_switch_vth + 0.18}
XMSK2P swnode gxmsk2p swnode VSS standin_switch_nfet
vgxmsk2n gxmsk2n VSS dc {switch_level + standin_switch_vth + 0.15}
XMSK2N swnode gxmsk2n swnode VSS standin_switch_nfet
vgxmsk6p gxmsk6p VSS dc {switch_level + standin_switch_vth + 0.21}
XMSK6P swnode gxmsk6p swnode VSS standin_switch_nfet
vgxmsk6n gxmsk6n VSS dc {switch_level + standin_switch_vth + 0.2}
XMSK6N swnode gxmsk6n swnode VSS standin_switch_nfet
vgxmsk10p gxmsk10p VSS dc {switch_level + standin_switch_vth + 0.33}
XMSK10P swnode gxmsk10p swnode VSS standin_switch_nfet
vgxmsk10n gxmsk10n VSS dc {switch_level + standin_switch_vth + 0.32}
XMSK10N swnode gxmsk10n swnode VSS standin_switch_nfet
vgxmsk10nq gxmsk10nq VSS dc {switch_level - standin_switch_vth - 0.28}
XMSK10NQ swnode gxmsk10nq swnode swnode standin_switch_pfet
vgxmsk14p gxmsk14p VSS dc {0.5 + standin_switch_vth + 0.14}
XMSK14P cskdrain gxmsk14p swnode VSS standin_switch_nfet
vgxmsk14n gxmsk14n VSS dc {switch_level + standin_switch_vth + 0.39}
XMSK14N swnode gxmsk14n swnode VSS standin_switch_nfet
vgxmsk18p gxmsk18p VSS dc {switch_level + standin_switch_vth + 0.13}
XMSK18P swnode gxmsk18p swnode VSS standin_switch_nfet
vgxmsk18n gxmsk18n VSS dc {switch_level + standin_switch_vth + 0.12}
XMSK18N swnode gxmsk18n swnode VSS standin_switch_nfet

* SUPPLY
rbias IBIAS VSS 20k
rsupply VDD VSS {supply_resistance}
bsupply VDD VSS i = {supply_step} * v(code)
.ends

.subckt standin_mirror INP INN VSS
bdp dp VSS v = {m2_drain} + {m2_swing} * v(INP, INN)
bdn dn VSS v = {m2_drain} - {m2_swing} * v(INP, INN)
vgate gate VSS dc {m2_gate}
XM2P dp gate VSS VSS standin_mirror_nfet
XM2N dn gate VSS VSS standin_mirror_nfet
.ends

* The device inside carries the kit's name, so that the decks' probe of the load stage's M2 reaches it.
.subckt standin_mirror_nfet d g s b
msky130_fd_pr__nfet_01v8_lvt d g s b standin_nmos W=10u L=1u
.ends

* As in the kit, the device inside is named M followed by the subcircuit's name.
.subckt standin_nfet d g s b W=1 L=1
mstandin_nfet d g s b standin_nmos W={W * 1u} L={L * 1u}
.ends

.subckt standin_pfet d g s b W=1 L=1
mstandin_pfet d g s b standin_pmos W={W * 1u} L={L * 1u}
.ends

.subckt standin_switch_nfet d g s b
mstandin_switch_nfet d g s b standin_nmos4 W=3u L=1u
.ends

.subckt standin_switch_pfet d g s b
mstandin_switch_pfet d g s b standin_pmos4 W=3u L=1u
.ends

.model standin_nmos nmos level=1 vto={standin_vto} kp={standin_kp} gamma=0 lambda=0
.model standin_pmos pmos level=1 vto={-standin_vto} kp={standin_kp} gamma=0 lambda=0
* BSIM4 without body effect (k1, k2), short-channel shift (dvt0) or DIBL (eta0), so that vth stays near
* standin_switch_vth at every bias; level 1 gives no vth.
.model standin_nmos4 nmos level=54 version=4.5 vth0=0.4 k1=0 k2=0 dvt0=0 eta0=0
.model standin_pmos4 pmos level=54 version=4.5 vth0=-0.4 k1=0 k2=0 dvt0=0 eta0=0
