delay_cell: delay of one cell at the tune currents of the 32 delay codes, driven from x0's source and loaded by the next cell and the summing node

* supply
vvdd vdd 0 {vdd}

* tune DAC design current, tune_unit x (tune_fixed + code)
* The tune DAC gives every cell nine units at code 0 and one more unit a code step. The unit is 5 uA so
* that code 31 carries 1.25 times the 160 uA of the first line, which is what reaching 250 ps at slow
* with the drawn wiring took. The blocks bench reads these two lines for bias_gen's design current.
.param tune_unit = 5u
.param tune_fixed = 9
.param delay_code = 0

* bias currents, 50 uA each with a 1 Mohm shunt
idly0 vdd ibdly0 50u
rshdly0 vdd ibdly0 1meg
idly1 vdd ibdly1 50u
rshdly1 vdd ibdly1 1meg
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

* tune currents into both cells at delay_code, stepped below
itune0 vdd itn0 {tune_unit * (tune_fixed + delay_code)}
itune1 vdd itn1 {tune_unit * (tune_fixed + delay_code)}

* x0's source
* The termination's divider, the same rppd pair, sets x0's common mode at every corner, and each side
* drives the cell through 18.75 ohm (25 ohm to the common mode beside 25 ohm to the matched pad).
xrtop vdd cm 0 rppd w=1e-6 l=11.35e-6 b=0
xrbot cm 0 0 rppd w=1e-6 l=16e-6 b=0
vcm scm cm 0
vsp sp scm dc 0 ac 0.5
vsn sn scm dc 0 ac 0.5 180
rsp sp x0p 18.75
rsn sn x0n 18.75

* cell under test and the next cell, each output on its tap input
vdut vdd vddut 0
xdut x0p x0n x1p x1n vdd ibdly0 itn0 vddut 0 delay_cell
xnext x1p x1n x2p x2n vdd ibdly1 itn1 vdd 0 delay_cell

* taps 3 and 4 held at x0's common mode through 100 ohm a side
r3p cm x3p 100
r3n cm x3n 100
r4p cm x4p 100
r4n cm x4n 100

* tap codes through 1 kohm
* Tap 1 sits at +24 (sign 0, magnitude 11000) and the others at 0, the lane's reset codes.
vc0s sc0s 0 0
vc0m4 sc0m4 0 0
vc0m3 sc0m3 0 0
vc0m2 sc0m2 0 0
vc0m1 sc0m1 0 0
vc0m0 sc0m0 0 0
vc1s sc1s 0 0
vc1m4 sc1m4 0 {vdd}
vc1m3 sc1m3 0 {vdd}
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

* summing node, taps 0 to 2 on the line
xsum x0p x0n x1p x1n x2p x2n x3p x3n x4p x4n w0p w0n w1p w1n w2p w2n w3p w3n w4p w4n
+ outp outn ibsum vdd 0 summer

* four slicers held in reset (clock low)
vref sref 0 0.6
rrefp sref refp 1k
rrefn sref refn 1k
vck sck 0 0
rck sck ck 1k
xslice0 outp outn refp refn ck q0 qb0 vdd 0 slicer
xslice1 outp outn refp refn ck q1 qb1 vdd 0 slicer
xslice2 outp outn refp refn ck q2 qb2 vdd 0 slicer
xslice3 outp outn refp refn ck q3 qb3 vdd 0 slicer

* starting levels near the typical operating point, the blocks bench's and the line's ports, which spare
* each op the gmin steps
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
+ v(x1p)=0.76 v(x1n)=0.76 v(x2p)=0.76 v(x2n)=0.76
+ v(xdut.ap)=0.76 v(xdut.an)=0.76 v(xdut.cp)=0.76 v(xdut.cn)=0.76 v(xdut.vcm)=0.76
+ v(xnext.ap)=0.76 v(xnext.an)=0.76 v(xnext.cp)=0.76 v(xnext.cn)=0.76 v(xnext.vcm)=0.76

* KLU solves the extracted cells' operating points in seconds where the default solver took minutes. On
* the schematic at tt both solvers pick the same code, 248.09 against 247.91 ps, with the same ripple.
.option klu

* The delay falls as the code rises, so after codes 0 and 31 a bisection finds the two codes around
* 250 ps. Each code sets both cells' tune current and reads the group delay of x1 over x0 on a 10 MHz
* grid to 2 GHz, the grid of the cell's own fixture. The delay is the one at 10 MHz and the ripple is
* its spread up to 1 GHz (the first 100 points) against it.
.control
setplot const
let delays = vector(32)
let ripples = vector(32)
let gains = vector(32)
let low_code = 0
let high_code = 31
let code = 0
let step = 0
while step lt 7
  alterparam delay_code = $&code
  reset
  ac lin 200 10meg 2g
  let ratio = (v(x1p) - v(x1n)) / (v(x0p) - v(x0n))
  let group = -real(deriv(cph(ratio))) / (2 * pi)
  let band = group[0,99]
  let low = group[0]
  let spread = 100 * (vecmax(band) - vecmin(band)) / low
  let gain = db(ratio[0])
  set low_s = "$&low"
  set spread_pct = "$&spread"
  set gain_db = "$&gain"
  setplot const
  let delays[code] = $low_s
  let ripples[code] = $spread_pct
  let gains[code] = $gain_db
  echo "code $&code: $low_s s"

  if step eq 0
    let code = 31
  else
    if step gt 1
      if delays[code] gt 250e-12
        let low_code = code
      else
        let high_code = code
      end
    end
    let code = floor((low_code + high_code) / 2)
    if delays[0] le 250e-12
      let step = 7
    end
    if delays[31] ge 250e-12
      let step = 7
    end
    if high_code - low_code le 1
      let step = 7
    end
  end
  let step = step + 1
end

* the nearer of the two codes around 250 ps, or an end of the range
let best = low_code
if abs(delays[high_code] - 250e-12) lt abs(delays[low_code] - 250e-12)
  let best = high_code
end
if delays[0] le 250e-12
  let best = 0
end
if delays[31] ge 250e-12
  let best = 31
end
let delay_ps = delays[best] * 1e12
let ripple_pct = ripples[best]
let gain_db = gains[best]
let delay_code = best
let delay_code0_ps = delays[0] * 1e12
let delay_code31_ps = delays[31] * 1e12

* the cell's own supply at that code: its vdd pin, its tune current and its 50 uA bias
alterparam delay_code = $&best
reset
op
let tune = @itune0[dc]
let supply = i(vdut) + tune + 50e-6
set tune_a = "$&tune"
set supply_a = "$&supply"
setplot const
let tune_ua = $tune_a * 1e6
let supply_ma = $supply_a * 1e3
print delay_ps delay_code tune_ua ripple_pct gain_db supply_ma delay_code0_ps delay_code31_ps
.endc
