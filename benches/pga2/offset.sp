* PGA2 offset bench: input-referred offset at the 18 dB code and at the code with the largest RS, one mismatch sample a run

* SUPPLIES
vdd VDD 0 dc {vdd}
vss VSS 0 dc 0
ibias VDD IBIAS dc 5u

* INPUT
* One source drives both inputs through ideal halves, so v(in) is the differential input.
vin IN 0 dc 0
einp INP VCM IN 0 0.5
einn INN VCM IN 0 -0.5

* CODES
vg2 G2 0 dc {vdd}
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
* Figures carried from one operating point to the next must exist before the first analysis, so that they
* live in the constant plot, which every later plot can read.
let start = 0
let slope = 0
let estimate = 0
* The offset is the output at zero input over the DC gain, so the figure is the input source that, placed in
* series with INP, would make the output. One Newton step from the first estimate removes the gain's bend.
* Signoff holds one value of vos_mv a sample to the row's mean +- 3 sigma, and refuses a run that prints it twice.
* vos_mv is therefore the offset at code 0 (2 dB), the code with the largest RS, where the current-mismatch part
* is largest and which bounds the row (review finding RV2). The 18 dB code's offset is vos_18db_mv, which no row
* names, so signoff does not judge it.
foreach code 4 0
  let word = $code
  alter vg2 dc = @vdd[dc] * floor(word / 4)
  alter vg1 dc = @vdd[dc] * (floor(word / 2) - 2 * floor(word / 4))
  alter vg0 dc = @vdd[dc] * (word - 2 * floor(word / 2))
  alter vin dc = 0
  op
  let start = v(outp) - v(outn)
  alter vin dc = 1m
  op
  let slope = (v(outp) - v(outn) - start) / 1m
  let estimate = start / slope
  alter vin dc = -estimate
  op
  let offset = estimate + (v(outp) - v(outn)) / slope
  let dc_gain_db = db(slope)
  let output_offset_mv = start * 1e3
  echo "code $code"
  if word eq 0
    let vos_mv = offset * 1e3
    print vos_mv dc_gain_db output_offset_mv
  else
    let vos_18db_mv = offset * 1e3
    print vos_18db_mv dc_gain_db output_offset_mv
  end
end
.endc
.end
