* bias_gen: mirrors of the 100 uA reference and the 5-bit delay-tune current DAC

.subckt bias_gen iref d4 d3 d2 d1 d0 ib_dly0 ib_dly1 ib_dly2 ib_dly3 ib_sum ib_tap0 ib_tap1 ib_tap2 ib_tap3 ib_tap4
+ ib_thr0 ib_thr1 ib_thr2 ib_thr3 itune0 itune1 itune2 itune3 vdd vss

* reference and cascode biases
* Every NMOS mirror device is cascoded from vcn at its own density, so its drain sits where the
* reference's does. An uncascoded DAC unit at Vds = psum ran up to 13% off its design current.
xref rr iref vss vss sg13_lv_nmos w=20u l=1u ng=20 as=4.1p ad=3.8p ps=30.2u pd=27.6u $ 20 units of 5 uA, L 1 for matching
xrefcas iref vcn rr vss sg13_lv_nmos w=20u l=0.5u ng=20 as=4.1p ad=3.8p ps=30.2u pd=27.6u $ cascode unit 1 um at L 0.5 a unit, as on every mirror device
xvcnsink pvcn iref vss vss sg13_lv_nmos w=5u l=1u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u $ 5 units, 25 uA for the vcn replica, uncascoded so vcn cannot start at zero
xvcndiode pvcn pvcn vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ turns the 25 uA round
xvcnsrc vcn pvcn vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 25 uA into the replica
xvcnrep vcn vcn vcnlo vss sg13_lv_nmos w=5u l=0.5u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u $ cascode replica at the units' density
xrvcn vcnlo vss vss rppd w=1e-6 l=34e-6 b=0 $ 0.25 V at tt, the mirror devices' Vds
xvcpfix vcphi iref vss vss sg13_lv_nmos w=6u l=1u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u $ 6 units, the fixed part of the vcp drop
xvcpcopy pcopy psum vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ one eighth of the pmos diode, about an eighth of the tune current
xvcpndiode pcopy pcopy vss vss sg13_lv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ turns the copy round
xvcpsink vcp pcopy vss vss sg13_lv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ pulls the copy through the replica
xvcprep vcp vcp vcphi vdd sg13_lv_pmos w=20u l=0.25u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ one eighth of a pmos cascode, at their density at every code
xrvcp vdd vcphi vss rppd w=1e-6 l=15e-6 b=0 $ the pmos mirror's Vsd, 0.18 V at code 0 to 0.25 V at code 31 at tt

* 50 uA outputs
xibsink pibc iref vss vss sg13_lv_nmos w=21u l=1u ng=21 as=4.14p ad=4.14p ps=30.28u pd=30.28u $ 21 units, keeps the outputs at their 50 uA at tt, which the uncascoded 20 gave
xibcas pib vcn pibc vss sg13_lv_nmos w=21u l=0.5u ng=21 as=4.14p ad=4.14p ps=30.28u pd=30.28u $ as xrefcas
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
xdacfix mfix iref vss vss sg13_lv_nmos w=9u l=1u ng=9 as=1.86p ad=1.86p ps=13.72u pd=13.72u $ nine units, 45 uA at code 0
xfixcas psum vcn mfix vss sg13_lv_nmos w=9u l=0.5u ng=9 as=1.86p ad=1.86p ps=13.72u pd=13.72u $ as xrefcas
xdac0 m0 iref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 unit, 5 uA
xcas0 c0 vcn m0 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xrefcas
xsw0 psum d0 c0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch above the cascode, a few mV at its branch current
xdac1 m1 iref vss vss sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ 2 units, 10 uA
xcas1 c1 vcn m1 vss sg13_lv_nmos w=2u l=0.5u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ as xrefcas
xsw1 psum d1 c1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xsw0
xdac2 m2 iref vss vss sg13_lv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ 4 units, 20 uA
xcas2 c2 vcn m2 vss sg13_lv_nmos w=4u l=0.5u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ as xrefcas
xsw2 psum d2 c2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xsw0
xdac3 m3 iref vss vss sg13_lv_nmos w=8u l=1u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u $ 8 units, 40 uA
xcas3 c3 vcn m3 vss sg13_lv_nmos w=8u l=0.5u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u $ as xrefcas
xsw3 psum d3 c3 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ as xsw0
xdac4 m4 iref vss vss sg13_lv_nmos w=16u l=1u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u $ 16 units, 80 uA
xcas4 c4 vcn m4 vss sg13_lv_nmos w=16u l=0.5u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u $ as xrefcas
xsw4 psum d4 c4 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ as xsw0

* cascoded pmos mirror, 1:1 into the four cells' tune diodes
* The diode's gate is taken from its cascode's drain, so diode and outputs share one Vsd, a resistor drop
* below vdd. The drop carries a fixed current and a copy of the tune current. With a fixed drop the
* diode's own cascode ran 60 mV in triode at code 0 at slow, because the diode's Vsg falls with the code.
xsumdiode pd psum vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u $ 45 to 200 uA, wide for a small Vsd at code 31
xsumcas psum vcp pd vdd sg13_lv_pmos w=160u l=0.25u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u $ twice the width, for a small Vdsat
xtune0 po0 psum vdd vdd sg13_lv_pmos w=78.24u l=0.5u ng=16 as=16.33p ad=14.87p ps=94.7u pd=84.32u $ 0.978 of the diode, trimmed to centre the error over corners
xtcas0 itune0 vcp po0 vdd sg13_lv_pmos w=156.5u l=0.25u ng=32 as=31.2p ad=29.74p ps=179u pd=168.7u $ as xsumcas, 0.978
xtune1 po1 psum vdd vdd sg13_lv_pmos w=78.24u l=0.5u ng=16 as=16.33p ad=14.87p ps=94.7u pd=84.32u $ as xtune0
xtcas1 itune1 vcp po1 vdd sg13_lv_pmos w=156.5u l=0.25u ng=32 as=31.2p ad=29.74p ps=179u pd=168.7u $ as xtcas0
xtune2 po2 psum vdd vdd sg13_lv_pmos w=78.24u l=0.5u ng=16 as=16.33p ad=14.87p ps=94.7u pd=84.32u $ as xtune0
xtcas2 itune2 vcp po2 vdd sg13_lv_pmos w=156.5u l=0.25u ng=32 as=31.2p ad=29.74p ps=179u pd=168.7u $ as xtcas0
xtune3 po3 psum vdd vdd sg13_lv_pmos w=78.24u l=0.5u ng=16 as=16.33p ad=14.87p ps=94.7u pd=84.32u $ as xtune0
xtcas3 itune3 vcp po3 vdd sg13_lv_pmos w=156.5u l=0.25u ng=32 as=31.2p ad=29.74p ps=179u pd=168.7u $ as xtcas0

.ends bias_gen
