* rx_analog: pads to the four slicer decisions
* Level above the leaf cells, included by benches; the in-place AC sweep of the delay line uses it
* alone, since the clocking and demultiplexers load no analog net.

.subckt rx_analog padp padn ck0 ck180 iref en_long
+ t0s t0m4 t0m3 t0m2 t0m1 t0m0 t1s t1m4 t1m3 t1m2 t1m1 t1m0 t2s t2m4 t2m3 t2m2 t2m1 t2m0
+ t3s t3m4 t3m3 t3m2 t3m1 t3m0 t4s t4m4 t4m3 t4m2 t4m1 t4m0
+ r0s r0m7 r0m6 r0m5 r0m4 r0m3 r0m2 r0m1 r0m0 r1s r1m7 r1m6 r1m5 r1m4 r1m3 r1m2 r1m1 r1m0
+ r2s r2m7 r2m6 r2m5 r2m4 r2m3 r2m2 r2m1 r2m0 r3s r3m7 r3m6 r3m5 r3m4 r3m3 r3m2 r3m1 r3m0
+ d4 d3 d2 d1 d0 s0 s1 s2 s3 tiap tian vdd vss

* termination
xterm padp padn x0p x0n vdd vss rx_term

* bias and delay tune
xbias iref d4 d3 d2 d1 d0 ib_dly0 ib_dly1 ib_dly2 ib_dly3 ib_sum ib_tap0 ib_tap1 ib_tap2 ib_tap3 ib_tap4
+ ib_thr0 ib_thr1 ib_thr2 ib_thr3 itune0 itune1 itune2 itune3 vdd vss bias_gen

* delay line
* Cells 3 and 4 are the ones that the short-channel mode will power down.
xdly1 x0p x0n x1p x1n vdd ib_dly0 itune0 vdd vss delay_cell
xdly2 x1p x1n x2p x2n vdd ib_dly1 itune1 vdd vss delay_cell
xdly3 x2p x2n x3p x3n en_long ib_dly2 itune2 vdd vss delay_cell
xdly4 x3p x3n x4p x4n en_long ib_dly3 itune3 vdd vss delay_cell

* tap lines
* About 60 um of wire from the termination and each cell to its Gilbert cell at 0.2 fF/um.
xwire0p x0p vss cparasitic c=12f
xwire0n x0n vss cparasitic c=12f
xwire1p x1p vss cparasitic c=12f
xwire1n x1n vss cparasitic c=12f
xwire2p x2p vss cparasitic c=12f
xwire2n x2n vss cparasitic c=12f
xwire3p x3p vss cparasitic c=12f
xwire3n x3n vss cparasitic c=12f
xwire4p x4p vss cparasitic c=12f
xwire4n x4n vss cparasitic c=12f

* dummy load on x4
* Cell 4 has no next cell, so one delay-cell input's worth of capacitance (119 fF a side at tt, from an
* AC run of the cell) keeps its delay with the other three.
xdummy4p x4p vss cap_cmim w=8.9e-6 l=8.9e-6
xdummy4n x4n vss cap_cmim w=8.9e-6 l=8.9e-6

* tap weights
xtapdac0 t0s t0m4 t0m3 t0m2 t0m1 t0m0 w0p w0n ib_tap0 vdd vss tap_dac
xtapdac1 t1s t1m4 t1m3 t1m2 t1m1 t1m0 w1p w1n ib_tap1 vdd vss tap_dac
xtapdac2 t2s t2m4 t2m3 t2m2 t2m1 t2m0 w2p w2n ib_tap2 vdd vss tap_dac
xtapdac3 t3s t3m4 t3m3 t3m2 t3m1 t3m0 w3p w3n ib_tap3 vdd vss tap_dac
xtapdac4 t4s t4m4 t4m3 t4m2 t4m1 t4m0 w4p w4n ib_tap4 vdd vss tap_dac

* summing node and TIA
xsum x0p x0n x1p x1n x2p x2n x3p x3n x4p x4n w0p w0n w1p w1n w2p w2n w3p w3n w4p w4n
+ tiap tian ib_sum vdd vss summer

* TIA output to the slicers
* About 80 um of wire to the four slicers.
xwiretp tiap vss cparasitic c=16f
xwiretn tian vss cparasitic c=16f

* thresholds
xthrdac0 r0s r0m7 r0m6 r0m5 r0m4 r0m3 r0m2 r0m1 r0m0 ref0p ref0n ib_thr0 vdd vss thr_dac
xthrdac1 r1s r1m7 r1m6 r1m5 r1m4 r1m3 r1m2 r1m1 r1m0 ref1p ref1n ib_thr1 vdd vss thr_dac
xthrdac2 r2s r2m7 r2m6 r2m5 r2m4 r2m3 r2m2 r2m1 r2m0 ref2p ref2n ib_thr2 vdd vss thr_dac
xthrdac3 r3s r3m7 r3m6 r3m5 r3m4 r3m3 r3m2 r3m1 r3m0 ref3p ref3n ib_thr3 vdd vss thr_dac

* slicers
* 0 even +h1, 1 even -h1, 2 odd +h1, 3 odd -h1
xslice0 tiap tian ref0p ref0n ck0 s0 s0b vdd vss slicer
xslice1 tiap tian ref1p ref1n ck0 s1 s1b vdd vss slicer
xslice2 tiap tian ref2p ref2n ck180 s2 s2b vdd vss slicer
xslice3 tiap tian ref3p ref3n ck180 s3 s3b vdd vss slicer

.ends rx_analog
