* clk_div: divide-by-four of the ck180 phase for the demultiplexer word clock
* Two resettable flops form a twisted ring (Johnson counter), so ck250 has a 50% duty cycle.
* While rst_n is low both flops hold 0, and ck250 then rises on the second rising edge of ck
* after rst_n is released.

* Static master-slave flip-flop on the rising edge of ck with an asynchronous reset to q = 0.
* The reset forces the master output high through a NAND and the slave output low through a NOR,
* which are the states that each keeper would hold after a 0 had been clocked in.
.subckt clk_div_dffr d ck rst_n q vdd vss

* local clock and reset
xcnn cn ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcnp cn ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcpn cp cn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcpp cp cn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xrsn rst rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrsp rst rst_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* master, open while ck is low
xtmn d cn m1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtmp d cp m1 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
* NAND with rst_n, series nmos at twice the unit width to match the unit inverter
xman1 m2 m1 mn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xman2 mn rst_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmap1 m2 m1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmap2 m2 rst_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* master keeper, on while ck is high
xkmn1 m1 cp km_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkmn2 km_n m2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkmp1 m1 cn km_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkmp2 km_p m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* slave, open while ck is high
xtsn m2 cp s1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtsp m2 cn s1 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
* NOR with rst, series pmos at twice the unit width
xsan1 q s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsan2 q rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsap1 sp rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xsap2 q s1 sp vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* slave keeper, on while ck is low
xksn1 s1 cn ks_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xksn2 ks_n q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xksp1 s1 cp ks_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xksp2 ks_p q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends clk_div_dffr

.subckt clk_div ck rst_n ck250 vdd vss

* twisted ring
xff1 d1 ck rst_n q1 vdd vss clk_div_dffr
xff2 q1 ck rst_n q2 vdd vss clk_div_dffr
xfbn d1 q2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfbp d1 q2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* output buffer
* ck250 carries sixteen flop clock inputs and about 20 fF of wire, near 40 fF in all. Fanout
* steps of about 4 from the delay table give 0.6/1.2 um and then 2.5/5 um.
xb1n ckb q2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xb1p ckb q2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xb2n ck250 ckb vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
xb2p ck250 ckb vdd vdd sg13_lv_pmos w=5u l=0.13u ng=4 as=1.325p ad=0.95p ps=9.62u pd=6.52u

.ends clk_div
