* demux4: 1:4 deserialiser for one slicer stream
* The decision is sampled on the rising edge of ckr, shifted through four stages on the rising
* edges of ck and loaded into the output register on the rising edge of ck250. q0 holds the
* oldest of the four bits and q3 the newest.

* Static master-slave flip-flop on the rising edge of ck, with its own clock inverters so that
* every flop presents the same small load to the clock net.
.subckt demux4_dff d ck q vdd vss

* local clock
* 0.3/0.6 um: about 1 fF on the clock net, fanout near 4 into the gates below.
xcnn cn ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcnp cn ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcpn cp cn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcpp cp cn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* master, open while ck is low
* Transmission gates of 0.3/0.45 um pass both levels at about the unit inverter's speed.
xtmn d cn m1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtmp d cp m1 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xmin m2 m1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmip m2 m1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* master keeper, on while ck is high
* Minimum devices, since the keeper never fights the open gate.
xkmn1 m1 cp km_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkmn2 km_n m2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkmp1 m1 cn km_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkmp2 km_p m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* slave, open while ck is high
xtsn m2 cp s1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtsp m2 cn s1 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
* 0.45/0.9 um: fanout near 3 into the next flop, its hold delay and the output flop.
xsin q s1 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xsip q s1 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u

* slave keeper, on while ck is low
xksn1 s1 cn ks_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xksn2 ks_n q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xksp1 s1 cp ks_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xksp2 ks_p q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends demux4_dff

* Retiming flop with a lockup latch. The flop samples d on the rising edge of ckr, and the latch
* behind it is open while ck is low. In the odd streams (ckr and ck both ck0) r then changes on the
* falling edge of ck0 instead of racing the shift register on the rising one, and in the even
* streams (ckr on ck180) the latch is already open when the flop changes. The latch is a clocked
* inverter from the slave node: a pass gate there would share charge with the slave node when it
* opens in the odd streams, which pulled the held level to mid-rail at the slow corner.
.subckt demux4_retime d ckr ck r vdd vss

* sampling delay
* A minimum inverter pair and a half-width first clock inverter delay sampling by about 70 ps at the
* slow corner, towards the middle of the slicer's valid window. That costs the even streams' half
* cycle as much, so both setup margins stay above 150 ps there.
xdan cka ckr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdap cka ckr vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdbn ckd cka vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdbp ckd cka vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* flop clock
xcnn cn ckd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcnp cn ckd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcpn cp cn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcpp cp cn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* master, open while ckr is low
xtmn d cn m1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtmp d cp m1 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
* Twice the flop's widths from m1 to the latch, since this path is half a cycle long in the even
* streams.
xmin m2 m1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmip m2 m1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xkmn1 m1 cp km_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkmn2 km_n m2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkmp1 m1 cn km_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkmp2 km_p m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* slave, open while ckr is high
xtsn m2 cp s1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xtsp m2 cn s1 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xsin s2 s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsip s2 s1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xksn1 s1 cn ks_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xksn2 ks_n s2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xksp1 s1 cp ks_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xksp2 ks_p s2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* lockup latch clock
xlcnn lcn ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlcnp lcn ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlcpn lcp lcn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlcpp lcp lcn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* lockup latch, on while ck is low
* Stacked 1.2/2.4 um pairs drive r like a 0.6/1.2 um inverter into the first shift flop and its
* wire.
xlnd r lcn ln vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xlns ln s1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xlpd r lcp lp vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u
xlps lp s1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u

* lockup keeper, on while ck is high
xlbn rb r vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlbp rb r vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlkn1 r lcp lk_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlkn2 lk_n rb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlkp1 r lcn lk_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlkp2 lk_p rb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends demux4_retime

* Hold delay between shift stages, which share one clock edge
* L = 0.4 um gives about 160 ps at tt and 120 ps at fast, against a same-edge hold margin of only
* 75 ps at fast without it. Setup keeps more than 500 ps at slow.
.subckt demux4_hold a y vdd vss
xan ay a vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xap ay a vdd vdd sg13_lv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbn y ay vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbp y ay vdd vdd sg13_lv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends demux4_hold

.subckt demux4 d ckr ck ck250 q0 q1 q2 q3 vdd vss

* retime
xretime d ckr ck r vdd vss demux4_retime

* shift register, newest bit in s0
xshift0 r ck s0 vdd vss demux4_dff
xhold1 s0 h1 vdd vss demux4_hold
xshift1 h1 ck s1 vdd vss demux4_dff
xhold2 s1 h2 vdd vss demux4_hold
xshift2 h2 ck s2 vdd vss demux4_dff
xhold3 s2 h3 vdd vss demux4_hold
xshift3 h3 ck s3 vdd vss demux4_dff

* parallel load
xload0 s3 ck250 q0 vdd vss demux4_dff
xload1 s2 ck250 q1 vdd vss demux4_dff
xload2 s1 ck250 q2 vdd vss demux4_dff
xload3 s0 ck250 q3 vdd vss demux4_dff

.ends demux4
