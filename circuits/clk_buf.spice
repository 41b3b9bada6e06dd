* clk_buf: two-inverter buffer for one 1 GHz clock phase

.subckt clk_buf ckin ck vdd vss

* first stage
* 2.5/5 um: about 7 fF on the 50 ohm bench source, and a fanout near 3.5 into the second stage.
* Wp/Wn of 2 balances the rise and fall delays in the delay table.
xn1 mid ckin vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
xp1 mid ckin vdd vdd sg13_lv_pmos w=5u l=0.13u ng=4 as=1.325p ad=0.95p ps=9.62u pd=6.52u

* output stage
* 9/18 um keeps both edges under 60 ps at the slow corner into the heavier ck0 load (about 80 fF).
xn2 ck mid vss vss sg13_lv_nmos w=9u l=0.13u ng=6 as=2.16p ad=1.71p ps=14.88u pd=11.28u
xp2 ck mid vdd vdd sg13_lv_pmos w=18u l=0.13u ng=10 as=3.96p ad=3.42p ps=26u pd=21.8u

.ends clk_buf
