* bias_gen: mirrors of the 100 uA reference and the 5-bit delay-tune current DAC

.subckt bias_gen iref d4 d3 d2 d1 d0 ib_dly0 ib_dly1 ib_dly2 ib_dly3 ib_sum ib_tap0 ib_tap1 ib_tap2 ib_tap3 ib_tap4
+ ib_thr0 ib_thr1 ib_thr2 ib_thr3 itune0 itune1 itune2 itune3 vdd vss

* reference diode
xref iref iref vss vss sg13_lv_nmos w=20u l=1u ng=20 as=3.92p ad=3.92p ps=28.64u pd=28.64u $ 20 units of 5 uA, L 1 for matching

* 50 uA outputs
xibsink pib iref vss vss sg13_lv_nmos w=20u l=1u ng=20 as=3.92p ad=3.92p ps=28.64u pd=28.64u $ 100 uA into the pmos diode
xibdiode pib pib vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ two output units, about 0.6 V Vsg
xibdly0 ib_dly0 pib vdd vdd sg13_lv_pmos w=9.36u l=0.5u ng=2 as=3.182p ad=1.778p ps=20.08u pd=10.12u $ one unit narrowed 6%, trimmed for 50 uA at the Vds of a block's bias node
xibdly1 ib_dly1 pib vdd vdd sg13_lv_pmos w=9.36u l=0.5u ng=2 as=3.182p ad=1.778p ps=20.08u pd=10.12u $ as xibdly0
xibdly2 ib_dly2 pib vdd vdd sg13_lv_pmos w=9.36u l=0.5u ng=2 as=3.182p ad=1.778p ps=20.08u pd=10.12u $ as xibdly0
xibdly3 ib_dly3 pib vdd vdd sg13_lv_pmos w=9.36u l=0.5u ng=2 as=3.182p ad=1.778p ps=20.08u pd=10.12u $ as xibdly0
xibsum ib_sum pib vdd vdd sg13_lv_pmos w=9.36u l=0.5u ng=2 as=3.182p ad=1.778p ps=20.08u pd=10.12u $ as xibdly0
xibtap0 ib_tap0 pib vdd vdd sg13_lv_pmos w=9.36u l=0.5u ng=2 as=3.182p ad=1.778p ps=20.08u pd=10.12u $ as xibdly0
xibtap1 ib_tap1 pib vdd vdd sg13_lv_pmos w=9.36u l=0.5u ng=2 as=3.182p ad=1.778p ps=20.08u pd=10.12u $ as xibdly0
xibtap2 ib_tap2 pib vdd vdd sg13_lv_pmos w=9.36u l=0.5u ng=2 as=3.182p ad=1.778p ps=20.08u pd=10.12u $ as xibdly0
xibtap3 ib_tap3 pib vdd vdd sg13_lv_pmos w=9.36u l=0.5u ng=2 as=3.182p ad=1.778p ps=20.08u pd=10.12u $ as xibdly0
xibtap4 ib_tap4 pib vdd vdd sg13_lv_pmos w=9.36u l=0.5u ng=2 as=3.182p ad=1.778p ps=20.08u pd=10.12u $ as xibdly0
xibthr0 ib_thr0 pib vdd vdd sg13_lv_pmos w=9.36u l=0.5u ng=2 as=3.182p ad=1.778p ps=20.08u pd=10.12u $ as xibdly0
xibthr1 ib_thr1 pib vdd vdd sg13_lv_pmos w=9.36u l=0.5u ng=2 as=3.182p ad=1.778p ps=20.08u pd=10.12u $ as xibdly0
xibthr2 ib_thr2 pib vdd vdd sg13_lv_pmos w=9.36u l=0.5u ng=2 as=3.182p ad=1.778p ps=20.08u pd=10.12u $ as xibdly0
xibthr3 ib_thr3 pib vdd vdd sg13_lv_pmos w=9.36u l=0.5u ng=2 as=3.182p ad=1.778p ps=20.08u pd=10.12u $ as xibdly0

* tune DAC
* itune = 5 uA x (9 + code), 125 uA at code 16
xdacfix psum iref vss vss sg13_lv_nmos w=9u l=1u ng=9 as=1.86p ad=1.86p ps=13.72u pd=13.72u $ nine units, 45 uA at code 0
xdac0 m0 iref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 unit, 5 uA
xsw0 psum d0 m0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, a few mV at its branch current
xdac1 m1 iref vss vss sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ 2 units, 10 uA
xsw1 psum d1 m1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xsw0
xdac2 m2 iref vss vss sg13_lv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ 4 units, 20 uA
xsw2 psum d2 m2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xsw0
xdac3 m3 iref vss vss sg13_lv_nmos w=8u l=1u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u $ 8 units, 40 uA
xsw3 psum d3 m3 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ as xsw0
xdac4 m4 iref vss vss sg13_lv_nmos w=16u l=1u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u $ 16 units, 80 uA
xsw4 psum d4 m4 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ as xsw0
xsumdiode psum psum vdd vdd sg13_lv_pmos w=40u l=0.5u ng=10 as=9.1p ad=7.6p ps=54.55u pd=43.8u $ 45 to 200 uA, L 0.5 for matching
xtune0 itune0 psum vdd vdd sg13_lv_pmos w=36.25u l=0.5u ng=10 as=8.248p ad=6.887p ps=49.86u pd=40.05u $ 0.9 of the diode, trims out the Vsd step to the cell's tune node
xtune1 itune1 psum vdd vdd sg13_lv_pmos w=36.25u l=0.5u ng=10 as=8.248p ad=6.887p ps=49.86u pd=40.05u $ as xtune0
xtune2 itune2 psum vdd vdd sg13_lv_pmos w=36.25u l=0.5u ng=10 as=8.248p ad=6.887p ps=49.86u pd=40.05u $ as xtune0
xtune3 itune3 psum vdd vdd sg13_lv_pmos w=36.25u l=0.5u ng=10 as=8.248p ad=6.887p ps=49.86u pd=40.05u $ as xtune0

.ends bias_gen
