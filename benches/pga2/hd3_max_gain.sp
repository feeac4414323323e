* PGA2 hd3_max_gain bench: third harmonic at 4 MHz and 300 mVpp differential output, 18 dB code

* SUPPLIES
vdd VDD 0 dc {vdd}
vnext NEXT 0 dc {vdd}
vss VSS 0 dc 0
ibias VDD IBIAS dc 5u
inext NEXT NIBIAS dc 5u

* INPUT
* One source drives both inputs through ideal halves, so v(in) is the differential input.
vin IN 0 dc 0 ac 0 sin(0 1m 4e6)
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
* The load stage sits at its 2 dB code (code 0), where it is least driven: it carries 75 mV/RS(2 dB), about 1.26
* times the DUT's 18 dB signal current, and at a higher code it clips (review finding RV6). Its output and the
* drain currents of its M2 are written beside the judged waveform, and the command fails where that current
* reaches zero.
xdut VDD VSS INP INN OUTP OUTN VCM IBIAS G2 G1 G0 pga2
xnext NEXT VSS OUTP OUTN NOUTP NOUTN NVCM NIBIAS N2 N1 N0 pga2

* The operating point comes from source stepping alone. From gmin stepping the load stage settled with its
* outputs at 72 mV at ff_m40 and the stage with CMS above the supply at ss_m40, since the kit's resistor body
* turns negative at a few volts across a short unit.
.option noopiter gminsteps=0

* Only what the command reads is kept: both outputs and the drain currents of the load stage's M2.
.save v(outp) v(outn) v(noutp) v(noutn)
+ @m.xnext.xmirror.xm2p.msky130_fd_pr__nfet_01v8_lvt[id] @m.xnext.xmirror.xm2n.msky130_fd_pr__nfet_01v8_lvt[id]

.control
* Each pair makes an AC run and exactly two transient runs. The input of the first transient comes from the
* small-signal gain at 4 MHz. The second takes the input at which a fundamental bent as in the first run reaches
* 300 mVpp. A run settles for 0.25 us and reads one period in the first run and two in the second. The first run only
* sets the input, so it takes steps and a grid of 5 ns; at tt_27 and 18 dB that read the fundamental 0.12% low in
* 40% less time (one-off run). The second run keeps 2.5 ns. Over its first two periods the judged waveforms of the CI
* run of 35b9ff1 gave HD3 within 0.04 dB of all four at every code and corner. The command judges the second run's
* waveform, and ngspice's own fourier of it goes to the log as a second reading. The load stage's M2 currents are
* written at the simulator's own time points, so that the least current is not smoothed by the grid.
let target = 0.3
let tone = 4e6
* Figures carried from one analysis to the next must exist before the first one, so that they live in the constant
* plot, which every later plot can read and which destroy leaves in place.
let small = 0
let nominal = 0
let refused = 0
let amplitude = 0
let bend = 0
let guess = 0
let solved = 0
foreach code 4
  let dut = $code
  foreach next 0
    * Each pair solves its operating point from the deck's own state, as in the ac deck, so the codes are set
    * after the reset.
    reset
    alter vg2 dc = @vdd[dc] * floor(dut / 4)
    alter vg1 dc = @vdd[dc] * (floor(dut / 2) - 2 * floor(dut / 4))
    alter vg0 dc = @vdd[dc] * (dut - 2 * floor(dut / 2))
    let load = $next
    alter vn2 dc = @vdd[dc] * floor(load / 4)
    alter vn1 dc = @vdd[dc] * (floor(load / 2) - 2 * floor(load / 4))
    alter vn0 dc = @vdd[dc] * (load - 2 * floor(load / 2))
    alter @vin[acmag] = 1
    ac lin 1 4e6 4e6
    let small = mag(v(outp) - v(outn))
    * At ss_m40 the AC run after code 3 once settled on another operating point and gave 0.13 at 18 dB, so a gain
    * more than 6 dB off the code's nominal one is not taken, and the first input then comes from the nominal gain.
    let nominal = 10^((2 + 4 * dut) / 20)
    let refused = 0
    if small lt nominal / 2 or small gt nominal * 2
      echo "small-signal gain at code $code, load stage code $next: $&small refused, nominal gain taken"
      let small = nominal
      let refused = 1
    end
    let amplitude = target / 2 / small
    echo "small-signal gain at code $code, load stage code $next: $&small"
    destroy all
    alter @vin[acmag] = 0
    let attempt = 0
    repeat 2
      let attempt = attempt + 1
      alter @vin[sin] = [ 0 $&amplitude $&tone ]
      if attempt eq 1
        tran 5n 0.5u 0.25u
      else
        tran 2.5n 0.75u 0.25u
      end
      if attempt eq 2
        let m2p = @m.xnext.xmirror.xm2p.msky130_fd_pr__nfet_01v8_lvt[id]
        let m2n = @m.xnext.xmirror.xm2n.msky130_fd_pr__nfet_01v8_lvt[id]
        wrdata m2p_{$code}_{$next}.txt m2p
        wrdata m2n_{$code}_{$next}.txt m2n
      end
      linearize v(outp) v(outn) v(noutp) v(noutn)
      let vd = v(outp) - v(outn)
      let last = length(vd) - 2
      let window = vd[0,$&last]
      let phase = 2 * pi * tone * time[0,$&last]
      let inphase = 2 * mean(window * sin(phase))
      let quadrature = 2 * mean(window * cos(phase))
      let reached = 2 * sqrt(inphase^2 + quadrature^2)
      echo "run $&attempt at code $code, load stage code $next: input $&amplitude V peak, output fundamental $&reached Vpp"
      if attempt eq 2
        wrdata hd3_{$code}_{$next}.txt vd
        let vnext = v(noutp) - v(noutn)
        wrdata next_{$code}_{$next}.txt vnext
        fourier $&tone vd
      end
      * The fundamental bends as s a (1 - k a^2) from the small-signal gain s. Run 1 gives k, and the input for run 2
      * solves that cubic by fixed-point steps from the proportional guess; past the bend's peak the guess stands.
      * Without a small-signal gain of its own the second run scales the first in proportion.
      if refused eq 1
        let small = reached / (2 * amplitude)
      end
      let bend = (1 - reached / (2 * small * amplitude)) / amplitude^2
      let guess = amplitude * target / reached
      let solved = guess
      repeat 8
        if 1 - bend * solved^2 gt 0.2
          let solved = target / 2 / (small * (1 - bend * solved^2))
        end
      end
      if solved gt 0 and 1 - bend * solved^2 gt 0.2
        let amplitude = solved
      else
        let amplitude = guess
      end
      destroy all
    end
  end
end
.endc
.end
