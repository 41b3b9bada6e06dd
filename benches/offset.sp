offset: slicer and threshold DAC, raw offset, calibration trim and residual offset of one mismatch sample

* supply, 100 uA reference through 1 Mohm
vvdd vdd 0 {vdd}
iref vdd iref 100u
rref vdd iref 1meg

* bias mirrors
* Only ib_thr0 feeds a block here, so the delay-tune code is held at zero and every other mirror
* output sinks into ground.
vdtune dtunes 0 0
rdtune dtunes dtune 1k
xbias iref dtune dtune dtune dtune dtune 0 0 0 0 0 0 0 0 0 0 ibthr 0 0 0 0 0 0 0 vdd 0 bias_gen

* threshold code, sign and magnitude through 1 kohm
vcode_s cs_s 0 0
vcode_m7 cs_m7 0 0
vcode_m6 cs_m6 0 0
vcode_m5 cs_m5 0 0
vcode_m4 cs_m4 0 0
vcode_m3 cs_m3 0 0
vcode_m2 cs_m2 0 0
vcode_m1 cs_m1 0 0
vcode_m0 cs_m0 0 0
rcode_s cs_s c_s 1k
rcode_m7 cs_m7 c_m7 1k
rcode_m6 cs_m6 c_m6 1k
rcode_m5 cs_m5 c_m5 1k
rcode_m4 cs_m4 c_m4 1k
rcode_m3 cs_m3 c_m3 1k
rcode_m2 cs_m2 c_m2 1k
rcode_m1 cs_m1 c_m1 1k
rcode_m0 cs_m0 c_m0 1k
xdac c_s c_m7 c_m6 c_m5 c_m4 c_m3 c_m2 c_m1 c_m0 refp refn ibthr vdd 0 thr_dac

* 1 GHz clock, 50 ohm source with 30 ps edges, through clk_buf and its wire
* In the lane this clock also drives a second slicer and two demultiplexers, so its edges are a
* little slower there.
vck cks 0 pulse(0 {vdd} 0.25n 30p 30p 470p 1n)
rck cks ckin 50
xckbuf ckin ck vdd 0 clk_buf
xwireck ck 0 cparasitic c=30f

* TIA output, quiet
* 0.594 V and 519 ohm a side are the typical TIA output common mode and low-frequency output
* resistance, from an operating point and AC run of the summer bench with tap 1 at +24 (0.636 V and
* 623 ohm at slow, 0.564 V and 427 ohm at fast). The control part moves the two sources apart for the
* input search.
vinp inps 0 dc 0.594
vinn inns 0 dc 0.594
rinp inps inp 519
rinn inns inn 519
xwireinp inp 0 cparasitic c=16f
xwireinn inn 0 cparasitic c=16f

* slicer and its load
* In the lane q drives the retiming flop of a demultiplexer, 0.7 to 4.5 fF over a clock cycle. An
* inverter of the flop's first stage (2.4 to 2.7 fF) stands in for it, because the whole
* demultiplexer made each transient four times as long. qb is unloaded, as in the lane.
xslicer inp inn refp refn ck q qb vdd 0 slicer
xloadn qload q 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xloadp qload q vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* tolerances and time step
* abstol=1e-10 finds the thresholds of the defaults at codes 2 and 16, to the 0.06 mV of the search,
* in 15% fewer iterations. reltol=2e-3 moved the threshold at code 2 by 0.9 mV, trtol=10 by 0.2 mV and
* chgtol=1e-13 by 0.3 mV, so they stay at their defaults. The direct Newton pass fails at every
* operating point here, so noopiter goes straight to gmin stepping.
* The calibration transients hold their step to 20 ps and the input searches to 10 ps. Around a
* latch balanced to a few microvolts the step grew to 190 ps, near twice the regeneration time
* constant, where the Newton matrix of a trapezoidal step can be nearly singular. The next iterate
* reached megavolts, PSP returned NaN and about one mismatch sample in four stopped on a time step
* too small. In one sample, 2, 5 and 10 ps found the same raw offset and 20 ps moved it by 0.13 mV.
.options noinit noopiter abstol=1e-10

.control
* results and search state
let supply = 0
let input_cm = 0
let input_cm_v = 0
let trial = 0
let code = 0
let magnitude = 0
let level = 0
let step = 0
let bit = 0
let edge = 0
let ones = 0
let tries = 0
let decision = 0
let low_end = 0
let unsigned = 0
let trim_code = 0
let trim_fail = 0
let pass = 0
let low = 0
let high = 0
let middle = 0
let raw_mv = 0
let raw_signed_mv = 0
let trimmed_mv = 0

* quiet levels
op
let const.supply = v(vdd)
let const.input_cm = (v(inps) + v(inns)) / 2
let const.input_cm_v = (v(inp) + v(inn)) / 2
destroy all
save v(q)

* calibration
* This follows the calibration logic: both ends of the trim range first, which must disagree, then a
* successive approximation on trim + 64 from bit 6 down that keeps a bit when most of 32 decisions
* put the input above the threshold. Ends that agree set trim_fail and leave the trim at the end they
* point to. The logic's wait of four word clocks for the DAC and the demultiplexer is not needed
* here, since every trial starts from its own operating point. A tie of 16 is retaken at most
* twice, as a retake repeats exactly.
* Transients are noiseless, so the 32 decisions agree unless the slicer sits within its own resolution.
repeat 9
  if step eq 0
    let trial = -64
  else
    if step eq 1
      let trial = 63
    else
      let bit = 8 - step
      let trial = unsigned + 2^bit - 64
    end
  end

  let magnitude = abs(trial)
  let level = supply * (trial lt 0)
  alter vcode_s dc = $&level
  foreach index 0 1 2 3 4 5 6 7
    let level = supply * (floor(magnitude / 2^$index) % 2)
    alter vcode_m$index dc = $&level
  end

  * 33 clock edges, each read 0.95 ns after its source edge, the first left out since it starts
  * from the operating point
  let tries = 0
  let ones = 16
  while ones eq 16 and tries lt 3
    tran 200p 33.4n 0 20p
    linearize v(q)
    let const.ones = 0
    let const.edge = 1
    repeat 32
      let const.ones = ones + (v(q)[6 + 5 * edge] gt supply / 2)
      let const.edge = edge + 1
    end
    destroy all
    let tries = tries + 1
  end
  let decision = ones gt 16

  if step eq 0
    let low_end = decision
  end
  if step eq 1
    let trim_fail = decision eq low_end
    if trim_fail
      let unsigned = 127 * decision
      break
    end
  end
  if step ge 2 and decision
    let unsigned = unsigned + 2^bit
  end
  let step = step + 1
end
let trim_code = unsigned - 64

* input searches
* Twelve halvings of +-128 mV, at code 0 and then at the trim code, each from two clock edges with
* the second decision read 0.95 ns after its source edge. An offset outside the window would end its
* search at the edge, 127.97 mV.
repeat 2
  let code = pass * trim_code
  let magnitude = abs(code)
  let level = supply * (code lt 0)
  alter vcode_s dc = $&level
  foreach index 0 1 2 3 4 5 6 7
    let level = supply * (floor(magnitude / 2^$index) % 2)
    alter vcode_m$index dc = $&level
  end

  let low = -0.128
  let high = 0.128
  repeat 12
    let middle = (low + high) / 2
    let level = input_cm + middle / 2
    alter vinp dc = $&level
    let level = input_cm - middle / 2
    alter vinn dc = $&level
    tran 200p 2.4n 0 10p
    linearize v(q)
    let const.decision = v(q)[11] gt supply / 2
    destroy all
    if decision
      let high = middle
    else
      let low = middle
    end
  end

  * The signed raw offset is the differential input inp - inn at which q turns high, so it is
  * positive when the slicer needs a positive input to flip.
  if pass eq 0
    let raw_signed_mv = 1e3 * (low + high) / 2
    let raw_mv = abs(raw_signed_mv)
  else
    let trimmed_mv = 1e3 * abs(low + high) / 2
  end
  let pass = pass + 1
end

print raw_mv raw_signed_mv trimmed_mv trim_code trim_fail input_cm_v
.endc
