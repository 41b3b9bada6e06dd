lane: transistor receive lane from the transmitter through the board channel to the demultiplexer words
* rxlane/bench.py places this text after the corner's models and cells, and writes the four included
* files beside it in the run folder, where deck.cir can be rerun by hand with ngspice -b deck.cir:
*   lane_circuits.spice  rx_analog, rx_lane and the board channel (subcircuit channel)
*   lane_stimulus.spice  transmitter EMF, 1 GHz clock sources and reset release
*   lane_codes.spice     en_long, tap, threshold and delay-bias code levels
*   lane_nodesets.spice  the analog path's operating point from the bench's AC run
.include lane_circuits.spice
.include lane_stimulus.spice
.include lane_codes.spice
.include lane_nodesets.spice

* transmitter, 50 ohm per side, and 200 fF of pad and ESD at each end of the channel
rtxp txsp txp 50
rtxn txsn txn 50
ctxp txp 0 200f
ctxn txn 0 200f
xch txp txn padp padn channel
cpadp padp 0 200f
cpadn padn 0 200f

* clocks and reset through real source impedances
rck0 ck0s ck0in 50
rck180 ck180s ck180in 50
rrst rsts rst_n 1k

* supply, 100 uA reference through 1 Mohm
vvdd vdd 0 {vdd}
iref vdd iref 100u
rref vdd iref 1meg

xlane padp padn ck0in ck180in rst_n iref enl
+ t0s t0m4 t0m3 t0m2 t0m1 t0m0 t1s t1m4 t1m3 t1m2 t1m1 t1m0 t2s t2m4 t2m3 t2m2 t2m1 t2m0
+ t3s t3m4 t3m3 t3m2 t3m1 t3m0 t4s t4m4 t4m3 t4m2 t4m1 t4m0
+ r0s r0m7 r0m6 r0m5 r0m4 r0m3 r0m2 r0m1 r0m0 r1s r1m7 r1m6 r1m5 r1m4 r1m3 r1m2 r1m1 r1m0
+ r2s r2m7 r2m6 r2m5 r2m4 r2m3 r2m2 r2m1 r2m0 r3s r3m7 r3m6 r3m5 r3m4 r3m3 r3m2 r3m1 r3m0
+ d4 d3 d2 d1 d0
+ q0b0 q0b1 q0b2 q0b3 q1b0 q1b1 q1b2 q1b3 q2b0 q2b1 q2b2 q2b3 q3b0 q3b1 q3b2 q3b3
+ tiap tian vdd 0 rx_lane

* KLU and a 40 ps step limit, against ngspice's defaults at 20 ps at tt (all 155 bits), move the TIA eye
* by about 0.15 mV, and KLU gives Sparse's waveform to 3 uV here, as the deck has neither a noise analysis
* nor an HBT. The tolerances stay ngspice's own: with reltol=2e-3 and trtol=10 the fast lane stopped on
* a too-small step at 56 ns, with KLU or without it (record of the lane benches' CPU time).
.options klu

* 2 ns of settling, 155 bits (16 lead-in, 127 PRBS7, 12 flush) and 3 ns for the last words
.control
tran 2p 82.5n 0 40p
wrdata lane.txt v(tiap)-v(tian) i(vvdd) v(xlane.ck250)
+ v(q0b0) v(q0b1) v(q0b2) v(q0b3) v(q1b0) v(q1b1) v(q1b2) v(q1b3)
+ v(q2b0) v(q2b1) v(q2b2) v(q2b3) v(q3b0) v(q3b1) v(q3b2) v(q3b3)
.endc
