* PGA2 op bench: supply current at every code, M1 and MI1 headroom, S, the RS and CS switches, and the output common mode through code steps

* SUPPLIES
* IBIAS is drawn from the stage's own supply, so idd_ua counts the reference current.
vdd VDD 0 dc {vdd}
vss VSS 0 dc 0
ibias VDD IBIAS dc 5u

* INPUT
vinp INP VCM dc 0
vinn INN VCM dc 0

* CODES
* In the transient each code is held for 0.5 us, from 0 up to 7 and back to 0.
vg2 G2 0 dc 0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0)
vg1 G1 0 dc 0 pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0)
vg0 G0 0 dc 0 pwl(0 0 0.5u 0 0.501u {vdd} 1u {vdd} 1.001u 0 1.5u 0 1.501u {vdd} 2u {vdd} 2.001u 0
+ 2.5u 0 2.501u {vdd} 3u {vdd} 3.001u 0 3.5u 0 3.501u {vdd} 4u {vdd} 4.001u 0)

* STAGES
* The stage has no load here. Its operating point does not see the gates of a next stage, and in the code steps
* the load stage's input slows the edges: at ff_125 and ss_125 without it the held figure moved by under 0.005 mV
* and the glitch figure rose by 4% and 0.3% (doc/benches.md), and the run took half the time.
xdut VDD VSS INP INN OUTP OUTN VCM IBIAS G2 G1 G0 pga2

* The operating point comes from source stepping alone. From gmin stepping the load stage settled with its
* outputs at 72 mV at ff_m40 and the stage with CMS above the supply at ss_m40, since the kit's resistor body
* turns negative at a few volts across a short unit.
.option noopiter gminsteps=0

.control
foreach code 0 1 2 3 4 5 6 7
  let word = $code
  alter vg2 dc = @vdd[dc] * floor(word / 4)
  alter vg1 dc = @vdd[dc] * (floor(word / 2) - 2 * floor(word / 4))
  alter vg0 dc = @vdd[dc] * (word - 2 * floor(word / 2))
  op
  let idd_ua = -i(vdd) * 1e6
  let vsd_m1p_mv = (v(xdut.sp) - v(xdut.dp)) * 1e3
  let vsd_m1n_mv = (v(xdut.sn) - v(xdut.dn)) * 1e3
  let vsd_mi1p_mv = (v(vdd) - v(xdut.sp)) * 1e3
  let vsd_mi1n_mv = (v(vdd) - v(xdut.sn)) * 1e3
  let output_cm_mv = (v(outp) + v(outn)) * 500
  let vcm_mv = v(vcm) * 1e3
* S, where the selected RS switch sits, since no DC current flows in RS (review finding RV3).
  let v_sp_mv = v(xdut.sp) * 1e3
  let v_sn_mv = v(xdut.sn) * 1e3
* The command writes here, from the netlist, rs_switch_gds: the gds of each branch's switch XMSR<gain>, plus that
* of XMSR<gain>Q where the branch has one, for codes 0 to 4 in order. Codes 5 to 7 select the 18 dB branch.
*@rs_switch_gds
  let branch = word - (word - 4) * (word gt 4)
  let rs_switch_ohm = 1 / rs_switch_gds[branch]
* The command writes here, from the netlist, cs_switch_od and cs_keeper_od: for codes 0 to 4 in order, the least
* VGS - VTH of the code's CS switches, and that of the keepers of every other code, each from the end of the
* device that gives the larger VGS.
*@cs_switch_overdrive
  let cs_switch_od_mv = cs_switch_od[branch] * 1e3
  let cs_keeper_od_mv = cs_keeper_od[branch] * 1e3
  echo "code $code"
  print idd_ua vsd_m1p_mv vsd_m1n_mv vsd_mi1p_mv vsd_mi1n_mv output_cm_mv vcm_mv v_sp_mv v_sn_mv rs_switch_ohm
  print cs_switch_od_mv cs_keeper_od_mv
end

* CODE STEPS
* The held figure starts 100 ns after each edge, the glitch figure takes the edges too.
tran 2n 4.5u 0 2n
let common = (v(outp) + v(outn)) / 2 - v(vcm)
meas tran start find common at=0.45u
let excursion = abs(common - start)
let phase = time - 0.5u * floor(time / 0.5u + 1e-6)
let held = excursion * (phase gt 100n)
meas tran held_max max held from=0.5u to=4.5u
meas tran glitch_max max excursion from=0.5u to=4.5u
let cm_held_mv = held_max * 1e3
let cm_glitch_mv = glitch_max * 1e3
print cm_held_mv cm_glitch_mv
.endc
.end
