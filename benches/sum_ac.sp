sum_ac: summing node with its five tap DACs and four slicers, differential response from tap 1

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

* tap inputs, 100 ohm a side at 0.7 V, signal on tap 1 only
vx0p sx0p 0 dc 0.7 ac 0
vx0n sx0n 0 dc 0.7 ac 0
vx1p sx1p 0 dc 0.7 ac 0.5
vx1n sx1n 0 dc 0.7 ac 0.5 180
vx2p sx2p 0 dc 0.7 ac 0
vx2n sx2n 0 dc 0.7 ac 0
vx3p sx3p 0 dc 0.7 ac 0
vx3n sx3n 0 dc 0.7 ac 0
vx4p sx4p 0 dc 0.7 ac 0
vx4n sx4n 0 dc 0.7 ac 0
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
* Tap 1 sits at +24 (sign 0, magnitude 11000) and the others at 0, the setting at which the
* response is characterised.
vlow clow 0 0
vhigh chigh 0 {vdd}
rc0s clow c0s 1k
rc0m4 clow c0m4 1k
rc0m3 clow c0m3 1k
rc0m2 clow c0m2 1k
rc0m1 clow c0m1 1k
rc0m0 clow c0m0 1k
rc1s clow c1s 1k
rc1m4 chigh c1m4 1k
rc1m3 chigh c1m3 1k
rc1m2 clow c1m2 1k
rc1m1 clow c1m1 1k
rc1m0 clow c1m0 1k
rc2s clow c2s 1k
rc2m4 clow c2m4 1k
rc2m3 clow c2m3 1k
rc2m2 clow c2m2 1k
rc2m1 clow c2m1 1k
rc2m0 clow c2m0 1k
rc3s clow c3s 1k
rc3m4 clow c3m4 1k
rc3m3 clow c3m3 1k
rc3m2 clow c3m2 1k
rc3m1 clow c3m1 1k
rc3m0 clow c3m0 1k
rc4s clow c4s 1k
rc4m4 clow c4m4 1k
rc4m3 clow c4m3 1k
rc4m2 clow c4m2 1k
rc4m1 clow c4m1 1k
rc4m0 clow c4m0 1k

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

* 10 MHz to 20 GHz in 10 MHz steps, the grid of the blocks bench
.control
ac lin 2000 10meg 20g
let gain = (v(outp) - v(outn)) / (v(x1p) - v(x1n))
let gain_db = db(gain)
let sum_gain = real(gain[0])
let sum_peaking_db = vecmax(gain_db) - gain_db[0]
if sum_peaking_db lt 0
  let sum_peaking_db = 0
end
let target = gain_db[0] - 3
meas ac sum_bw_hz when gain_db=target fall=1
let sum_bw_ghz = sum_bw_hz / 1e9
print sum_bw_ghz sum_peaking_db sum_gain
.endc
