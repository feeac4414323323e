* PGA2 noise bench: input-referred noise density at 4 MHz, 18 dB code, against every code of the load stage

* SUPPLIES
vdd VDD 0 dc {vdd}
vnext NEXT 0 dc {vdd}
vss VSS 0 dc 0
ibias VDD IBIAS dc 5u
inext NEXT NIBIAS dc 5u

* INPUT
* The differential input is one source, so ngspice refers the output noise to the differential input.
vin IN 0 dc 0 ac 1
einp INP VCM IN 0 0.5
einn INN VCM IN 0 -0.5

* CODES
vg2 G2 0 dc {vdd}
vg1 G1 0 dc 0
vg0 G0 0 dc 0
vn2 N2 0 dc 0
vn1 N1 0 dc 0
vn0 N0 0 dc 0

* STAGES
xdut VDD VSS INP INN OUTP OUTN VCM IBIAS G2 G1 G0 pga2
xnext NEXT VSS OUTP OUTN NOUTP NOUTN NVCM NIBIAS N2 N1 N0 pga2

* The operating point comes from source stepping alone. From gmin stepping the load stage settled with its
* outputs at 72 mV at ff_m40 and the stage with CMS above the supply at ss_m40, since the kit's resistor body
* turns negative at a few volts across a short unit.
.option noopiter gminsteps=0

.control
set filetype=ascii
foreach next 0 1 2 3 4
  * Each pair solves its operating point from the deck's own state, as in the ac deck.
  reset
  let load = $next
  alter vn2 dc = @vdd[dc] * floor(load / 4)
  alter vn1 dc = @vdd[dc] * (floor(load / 2) - 2 * floor(load / 4))
  alter vn0 dc = @vdd[dc] * (load - 2 * floor(load / 2))
  * One frequency gives one plot of spectra and no plot of totals, so the spectra are the current plot. With the
  * load stage at code 0 a summary at every point adds each device's output density to the plot, and the plot goes
  * to a file for the bench command's --sources 4 0.
  if load = 0
    noise v(outp, outn) vin lin 1 4e6 4e6 1
    write noise_sources_4_0.raw
  else
    noise v(outp, outn) vin lin 1 4e6 4e6
  end
  let vn_in_nv = inoise_spectrum * 1e9
  let vn_out_nv = onoise_spectrum * 1e9
  echo "code 4, load stage code $next"
  print vn_in_nv vn_out_nv
end
.endc
.end
