tia prbs7 eye at 16 Gb/s with the detector

.include $ROOT/benches/detector.inc
.include $ROOT/benches/prbs7_16g.inc

Vdd vdd 0 {vdd}
Iref 0 iref 20u
Rref iref 0 1meg
Xbias iref vbn_tia vbn_la vbn_pi vbn_ck vdd 0 bias

Xdetector pat inp inn detector
Xpads inp inn pads
Xtia inp inn outp outn vbn_tia vdd 0 tia

Rcal cal_en_drive cal_en 1k
Vcal cal_en_drive 0 0
Xla outp outn la_outp la_outn cal_en vbn_la vdd 0 la

.options klu
.control
tran 0.5p 26n 0 1p
let stop_ns = time[length(time)-1]*1e9
echo "stop_ns = $&stop_ns"

* eye over bits 48 to 389 of the pattern, whose bits start at 1 ns
* each bit is classed by the pattern at its centre, and the phases span two bits because the latency is not known
let output = v(outp) - v(outn)
let data = v(pat)
linearize output data
let best = -1
let open = 0
let phase = 0
while phase < 250
  let upper = 1
  let lower = -1
  let bit = 48
  while bit < 390
    let start = 2000 + bit*125
    let centre = start + 62
    let index = start + phase
    let sample = output[$&index]
    if data[$&centre] > 0.5
      if sample < upper
        let upper = sample
      end
    else
      if sample > lower
        let lower = sample
      end
    end
    let bit = bit + 1
  end
  let height = upper - lower
  if height > 0
    let open = open + 1
  end
  if height > best
    let best = height
  end
  let phase = phase + 1
end
let eye_height_mv = best*1e3
let eye_width_ui = open/125
echo "eye_height_mv = $&eye_height_mv"
echo "eye_width_ui = $&eye_width_ui"
.endc

.end
