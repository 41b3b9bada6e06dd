* rx_lane: pads to four deserialised slicer streams
* Level above the leaf cells; benches include it with rx_analog.spice, and neither is listed as a cell.

.subckt rx_lane padp padn ck0in ck180in rst_n iref en_long
+ t0s t0m4 t0m3 t0m2 t0m1 t0m0 t1s t1m4 t1m3 t1m2 t1m1 t1m0 t2s t2m4 t2m3 t2m2 t2m1 t2m0
+ t3s t3m4 t3m3 t3m2 t3m1 t3m0 t4s t4m4 t4m3 t4m2 t4m1 t4m0
+ r0s r0m7 r0m6 r0m5 r0m4 r0m3 r0m2 r0m1 r0m0 r1s r1m7 r1m6 r1m5 r1m4 r1m3 r1m2 r1m1 r1m0
+ r2s r2m7 r2m6 r2m5 r2m4 r2m3 r2m2 r2m1 r2m0 r3s r3m7 r3m6 r3m5 r3m4 r3m3 r3m2 r3m1 r3m0
+ d4 d3 d2 d1 d0
+ q0b0 q0b1 q0b2 q0b3 q1b0 q1b1 q1b2 q1b3 q2b0 q2b1 q2b2 q2b3 q3b0 q3b1 q3b2 q3b3
+ tiap tian vdd vss

* analog path
xana padp padn ck0 ck180 iref en_long
+ t0s t0m4 t0m3 t0m2 t0m1 t0m0 t1s t1m4 t1m3 t1m2 t1m1 t1m0 t2s t2m4 t2m3 t2m2 t2m1 t2m0
+ t3s t3m4 t3m3 t3m2 t3m1 t3m0 t4s t4m4 t4m3 t4m2 t4m1 t4m0
+ r0s r0m7 r0m6 r0m5 r0m4 r0m3 r0m2 r0m1 r0m0 r1s r1m7 r1m6 r1m5 r1m4 r1m3 r1m2 r1m1 r1m0
+ r2s r2m7 r2m6 r2m5 r2m4 r2m3 r2m2 r2m1 r2m0 r3s r3m7 r3m6 r3m5 r3m4 r3m3 r3m2 r3m1 r3m0
+ d4 d3 d2 d1 d0
+ s0 s1 s2 s3 tiap tian vdd vss rx_analog

* clocks
xckbuf0 ck0in ck0 vdd vss clk_buf
xckbuf180 ck180in ck180 vdd vss clk_buf
* About 150 um of clock wire for each phase.
xwireck0 ck0 vss cparasitic c=30f
xwireck180 ck180 vss cparasitic c=30f
xdiv ck180 rst_n ck250 vdd vss clk_div
xwireck250 ck250 vss cparasitic c=20f

* demultiplexers
* Even streams are retimed on ck180 and odd ones on ck0, in the middle of each decision's valid window.
xdemux0 s0 ck180 ck0 ck250 q0b0 q0b1 q0b2 q0b3 vdd vss demux4
xdemux1 s1 ck180 ck0 ck250 q1b0 q1b1 q1b2 q1b3 vdd vss demux4
xdemux2 s2 ck0 ck0 ck250 q2b0 q2b1 q2b2 q2b3 vdd vss demux4
xdemux3 s3 ck0 ck0 ck250 q3b0 q3b1 q3b2 q3b3 vdd vss demux4

.ends rx_lane
