tap_steps: tap 1's weight at every code, summing node with its five tap DACs and four slicers

* supply
vvdd vdd 0 {vdd}

* bias currents, 50 uA each with a 1 Mohm shunt
isum vdd ibsum 50u
rshsum vdd ibsum 1meg
itap0 vdd ibtap0 50u
rshtap0 vdd ibtap0 1meg
itap1 vdd ibtap1 50u
rshtap1 vdd ibtap1 1meg
itap2 vdd ibtap2 50u
rshtap2 vdd ibtap2 1meg
itap3 vdd ibtap3 50u
rshtap3 vdd ibtap3 1meg
itap4 vdd ibtap4 50u
rshtap4 vdd ibtap4 1meg

* tap inputs, 100 ohm a side at 0.7 V
vx0p sx0p 0 0.7
vx0n sx0n 0 0.7
vx1p sx1p 0 0.7
vx1n sx1n 0 0.7
vx2p sx2p 0 0.7
vx2n sx2n 0 0.7
vx3p sx3p 0 0.7
vx3n sx3n 0 0.7
vx4p sx4p 0 0.7
vx4n sx4n 0 0.7
rx0p sx0p x0p 100
rx0n sx0n x0n 100
rx1p sx1p x1p 100
rx1n sx1n x1n 100
rx2p sx2p x2p 100
rx2n sx2n x2n 100
rx3p sx3p x3p 100
rx3n sx3n x3n 100
rx4p sx4p x4p 100
rx4n sx4n x4n 100

* tap codes through 1 kohm
* Tap 1's code is stepped below, the other taps stay at 0.
vc0s sc0s 0 0
vc0m4 sc0m4 0 0
vc0m3 sc0m3 0 0
vc0m2 sc0m2 0 0
vc0m1 sc0m1 0 0
vc0m0 sc0m0 0 0
vc1s sc1s 0 0
vc1m4 sc1m4 0 0
vc1m3 sc1m3 0 0
vc1m2 sc1m2 0 0
vc1m1 sc1m1 0 0
vc1m0 sc1m0 0 0
vc2s sc2s 0 0
vc2m4 sc2m4 0 0
vc2m3 sc2m3 0 0
vc2m2 sc2m2 0 0
vc2m1 sc2m1 0 0
vc2m0 sc2m0 0 0
vc3s sc3s 0 0
vc3m4 sc3m4 0 0
vc3m3 sc3m3 0 0
vc3m2 sc3m2 0 0
vc3m1 sc3m1 0 0
vc3m0 sc3m0 0 0
vc4s sc4s 0 0
vc4m4 sc4m4 0 0
vc4m3 sc4m3 0 0
vc4m2 sc4m2 0 0
vc4m1 sc4m1 0 0
vc4m0 sc4m0 0 0
rc0s sc0s c0s 1k
rc0m4 sc0m4 c0m4 1k
rc0m3 sc0m3 c0m3 1k
rc0m2 sc0m2 c0m2 1k
rc0m1 sc0m1 c0m1 1k
rc0m0 sc0m0 c0m0 1k
rc1s sc1s c1s 1k
rc1m4 sc1m4 c1m4 1k
rc1m3 sc1m3 c1m3 1k
rc1m2 sc1m2 c1m2 1k
rc1m1 sc1m1 c1m1 1k
rc1m0 sc1m0 c1m0 1k
rc2s sc2s c2s 1k
rc2m4 sc2m4 c2m4 1k
rc2m3 sc2m3 c2m3 1k
rc2m2 sc2m2 c2m2 1k
rc2m1 sc2m1 c2m1 1k
rc2m0 sc2m0 c2m0 1k
rc3s sc3s c3s 1k
rc3m4 sc3m4 c3m4 1k
rc3m3 sc3m3 c3m3 1k
rc3m2 sc3m2 c3m2 1k
rc3m1 sc3m1 c3m1 1k
rc3m0 sc3m0 c3m0 1k
rc4s sc4s c4s 1k
rc4m4 sc4m4 c4m4 1k
rc4m3 sc4m3 c4m3 1k
rc4m2 sc4m2 c4m2 1k
rc4m1 sc4m1 c4m1 1k
rc4m0 sc4m0 c4m0 1k

* tap DACs
xdac0 c0s c0m4 c0m3 c0m2 c0m1 c0m0 w0p w0n ibtap0 vdd 0 tap_dac
xdac1 c1s c1m4 c1m3 c1m2 c1m1 c1m0 w1p w1n ibtap1 vdd 0 tap_dac
xdac2 c2s c2m4 c2m3 c2m2 c2m1 c2m0 w2p w2n ibtap2 vdd 0 tap_dac
xdac3 c3s c3m4 c3m3 c3m2 c3m1 c3m0 w3p w3n ibtap3 vdd 0 tap_dac
xdac4 c4s c4m4 c4m3 c4m2 c4m1 c4m0 w4p w4n ibtap4 vdd 0 tap_dac

* summer
xsum x0p x0n x1p x1n x2p x2n x3p x3n x4p x4n w0p w0n w1p w1n w2p w2n w3p w3n w4p w4n
+ outp outn ibsum vdd 0 summer

* load: 16 fF of wire a side and four slicers held in reset (clock low)
xwireop outp 0 cparasitic c=16f
xwireon outn 0 cparasitic c=16f
vref sref 0 0.6
rrefp sref refp 1k
rrefn sref refn 1k
vck sck 0 0
rck sck ck 1k
xslice0 outp outn refp refn ck q0 qb0 vdd 0 slicer
xslice1 outp outn refp refn ck q1 qb1 vdd 0 slicer
xslice2 outp outn refp refn ck q2 qb2 vdd 0 slicer
xslice3 outp outn refp refn ck q3 qb3 vdd 0 slicer

* starting levels near the typical operating point, the blocks bench's, which spare each op the gmin steps
.nodeset v(outp)=0.63 v(outn)=0.63 v(ibsum)=0.34 v(xsum.sump)=0.73 v(xsum.sumn)=0.73
+ v(xsum.xtia.vref)=0.73 v(xsum.xtia.cmsum)=0.73 v(xsum.xtia.vbp)=0.51 v(xsum.xtia.otas)=0.36
+ v(xsum.xtia.otad)=0.53 v(xsum.xtia.vbc)=0.42 v(xsum.xtia.cmout)=0.63 v(xsum.xtia.m3p)=0.99
+ v(xsum.xtia.m3n)=0.99
+ v(xsum.xtap0.ap)=0.455 v(xsum.xtap0.an)=0.455 v(xsum.xtap0.sp)=0.22 v(xsum.xtap0.sn)=0.22
+ v(xsum.xtap1.ap)=0.455 v(xsum.xtap1.an)=0.455 v(xsum.xtap1.sp)=0.22 v(xsum.xtap1.sn)=0.22
+ v(xsum.xtap2.ap)=0.455 v(xsum.xtap2.an)=0.455 v(xsum.xtap2.sp)=0.22 v(xsum.xtap2.sn)=0.22
+ v(xsum.xtap3.ap)=0.455 v(xsum.xtap3.an)=0.455 v(xsum.xtap3.sp)=0.22 v(xsum.xtap3.sn)=0.22
+ v(xsum.xtap4.ap)=0.455 v(xsum.xtap4.an)=0.455 v(xsum.xtap4.sp)=0.22 v(xsum.xtap4.sn)=0.22
+ v(xdac0.rep)=0.46 v(xdac0.vbp)=0.71 v(w0p)=0.965 v(w0n)=0.965
+ v(xdac1.rep)=0.46 v(xdac1.vbp)=0.71 v(w1p)=0.965 v(w1n)=0.965
+ v(xdac2.rep)=0.46 v(xdac2.vbp)=0.71 v(w2p)=0.965 v(w2n)=0.965
+ v(xdac3.rep)=0.46 v(xdac3.vbp)=0.71 v(w3p)=0.965 v(w3n)=0.965
+ v(xdac4.rep)=0.46 v(xdac4.vbp)=0.71 v(w4p)=0.965 v(w4n)=0.965

* Each code takes two operating points, tap 1's input at +20 mV and -20 mV differential around 0.7 V,
* and its weight is the output difference over the input difference, as the blocks bench takes it.
* reltol is tightened because at the default each operating point stops within about 5e-4 of the
* full-scale weight, a few hundredths of a step.
.option reltol=1e-5
.control
op
let supply = v(vdd)
set high = "$&supply"
setplot const
let weights = vector(63)
let index = 0
while index lt 63
  let code = index - 31
  let magnitude = abs(code)
  let bit4 = floor(magnitude / 16)
  let rest = magnitude - 16 * bit4
  let bit3 = floor(rest / 8)
  let rest = rest - 8 * bit3
  let bit2 = floor(rest / 4)
  let rest = rest - 4 * bit2
  let bit1 = floor(rest / 2)
  let bit0 = rest - 2 * bit1
  let negative = code lt 0
  let level = negative * $high
  alter vc1s dc = $&level
  let level = bit4 * $high
  alter vc1m4 dc = $&level
  let level = bit3 * $high
  alter vc1m3 dc = $&level
  let level = bit2 * $high
  alter vc1m2 dc = $&level
  let level = bit1 * $high
  alter vc1m1 dc = $&level
  let level = bit0 * $high
  alter vc1m0 dc = $&level

  alter vx1p dc = 0.71
  alter vx1n dc = 0.69
  op
  let output = v(outp) - v(outn)
  set up = "$&output"
  alter vx1p dc = 0.69
  alter vx1n dc = 0.71
  op
  let output = v(outp) - v(outn)
  set down = "$&output"

  setplot const
  let weights[index] = ($up - $down) / 0.04
  let index = index + 1
end

* steps against the mean step
let steps = weights[1,62] - weights[0,61]
let mean_step = (weights[62] - weights[0]) / 62
if mean_step le 0
  echo "error: the tap weight does not rise from code -31 to +31"
  quit 1
end
let step_min_lsb = vecmin(steps) / mean_step
let step_max_lsb = vecmax(steps) / mean_step
let weight_plus = weights[62]
let weight_minus = weights[0]
print weights
print step_min_lsb step_max_lsb weight_plus weight_minus
.endc
