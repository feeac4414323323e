* PGA2 ac bench: gain, bandwidth, flatness and peaking at every code against every code of the load stage

* SUPPLIES
vdd VDD 0 dc {vdd}
vnext NEXT 0 dc {vdd}
vss VSS 0 dc 0
ibias VDD IBIAS dc 5u
inext NEXT NIBIAS dc 5u

* INPUT
vinp INP VCM dc 0 ac 0.5
vinn INN VCM dc 0 ac 0.5 180

* CODES
vg2 G2 0 dc 0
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
foreach code 0 1 2 3 4
  foreach next 0 1 2 3 4
    * Each pair solves its operating point from the deck's own state, since one solved from the pair before can
    * land on a root of the kit's resistor ends far outside the rails: at ss_m40, after 18/2, the load stage at
    * 6 dB settled with its RS centre at 1.3 kV (one-off run).
    reset
    let dut = $code
    let load = $next
    alter vg2 dc = @vdd[dc] * floor(dut / 4)
    alter vg1 dc = @vdd[dc] * (floor(dut / 2) - 2 * floor(dut / 4))
    alter vg0 dc = @vdd[dc] * (dut - 2 * floor(dut / 2))
    alter vn2 dc = @vdd[dc] * floor(load / 4)
    alter vn1 dc = @vdd[dc] * (floor(load / 2) - 2 * floor(load / 4))
    alter vn0 dc = @vdd[dc] * (load - 2 * floor(load / 2))
    ac dec 40 1meg 3g
    let response = db(v(outp) - v(outn))
    meas ac low find response at=1e6
    meas ac signal find response at=4e6
    meas ac edge find response at=12.33e6
    meas ac highest max response from=1e6 to=3e9
    let corner3 = low - 3
    meas ac bw when response=corner3 fall=1 from=1e6
    let gain = 2 + 4 * $code
    let gain_db = signal
    let gain_error_db = signal - gain
    let bw_mhz = bw / 1e6
    let band_flatness_db = edge - low
    let peaking_db = highest - low
    * The highest gain from 1 MHz on includes the 1 MHz point, so a small negative difference is interpolation.
    if peaking_db < 0
      let peaking_db = 0
    end
    echo "code $code, load stage code $next"
    print gain_db gain_error_db bw_mhz band_flatness_db peaking_db
  end
end
.endc
.end
