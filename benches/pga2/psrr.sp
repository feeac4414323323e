* PGA2 psrr bench: differential gain over the supply-to-differential-output gain at 1 MHz, every code

* SUPPLIES
vdd VDD 0 dc {vdd} ac 0
vss VSS 0 dc 0
ibias VDD IBIAS dc 5u

* INPUT
* One source drives both inputs through ideal halves, so v(in) is the differential input.
vin IN 0 dc 0 ac 0
einp INP VCM IN 0 0.5
einn INN VCM IN 0 -0.5

* CODES
vg2 G2 0 dc 0
vg1 G1 0 dc 0
vg0 G0 0 dc 0

* STAGES
* The stage has no load here. Its outputs would drive only the gates of a next stage, which draw no current at DC
* and little at 1 MHz. At tt_27 with M1P 2% and M2P 1% wide, the load stage moved the offset by under 0.01 uV and
* psrr_db by under 0.04 dB at any code (doc/benches.md), and leaving it out cuts a run to about 40% of its time.
xdut VDD VSS INP INN OUTP OUTN VCM IBIAS G2 G1 G0 pga2

* The operating point comes from source stepping alone. From gmin stepping the load stage settled with its
* outputs at 72 mV at ff_m40 and the stage with CMS above the supply at ss_m40, since the kit's resistor body
* turns negative at a few volts across a short unit.
.option noopiter gminsteps=0

.control
* A figure carried from one AC run to the next must exist before the first analysis, so that it lives in the
* constant plot, which every later plot can read.
let signal = 0
foreach code 0 1 2 3 4
  let dut = $code
  alter vg2 dc = @vdd[dc] * floor(dut / 4)
  alter vg1 dc = @vdd[dc] * (floor(dut / 2) - 2 * floor(dut / 4))
  alter vg0 dc = @vdd[dc] * (dut - 2 * floor(dut / 2))
  alter @vin[acmag] = 1
  alter @vdd[acmag] = 0
  ac lin 1 1e6 1e6
  let signal = mag(v(outp) - v(outn))
  alter @vin[acmag] = 0
  alter @vdd[acmag] = 1
  ac lin 1 1e6 1e6
  let ripple = mag(v(outp) - v(outn))
  let psrr_db = db(signal / ripple)
  let supply_gain_db = db(ripple)
  echo "code $code"
  print psrr_db supply_gain_db
end
.endc
.end
