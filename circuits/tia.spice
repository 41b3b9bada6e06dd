* tia: M3/R1 transimpedance load of the summing node, with its bias

.subckt tia sump sumn outp outn ibias vdd vss

* M3, shunt-feedback devices
* 0.9 mA at about 2 uA/um (gm3 near 13 mS), so Vsg stays near 0.49 V and the summing node near 0.65 V at slow
xm3p m3p sump vdd vdd sg13_lv_pmos w=480u l=0.13u ng=60 as=93.6p ad=91.2p ps=519.4u pd=502.8u
xm3n m3n sumn vdd vdd sg13_lv_pmos w=480u l=0.13u ng=60 as=93.6p ad=91.2p ps=519.4u pd=502.8u

* M3 cascodes
* A device this wide has enough Cgd to put a pole near 1.6 GHz across R1, so a cascode keeps it off the output.
* 11 uA/um: the cascode's drain is a large share of the output node, and a narrower one leaves M3 too little Vsd.
xm3cp outp vbc m3p vdd sg13_lv_pmos w=80u l=0.13u ng=10 as=17.6p ad=15.2p ps=100.4u pd=83.8u
xm3cn outn vbc m3n vdd sg13_lv_pmos w=80u l=0.13u ng=10 as=17.6p ad=15.2p ps=100.4u pd=83.8u

* R1, feedback
* about 1.35 kohm, for a full-scale gain near 3 with the doubled taps
xr1p sump outp vss rppd w=1u l=5u b=0
xr1n sumn outn vss rppd w=1u l=5u b=0

* M4, output loads
* the M3 current at about 32 uA/um (L=0.5), which sets the output common mode near 0.6 V, low enough
* to leave M3 and its cascode their Vsd at slow
xm4p outp cmout vss vss sg13_lv_nmos w=28u l=0.5u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u
xm4n outn cmout vss vss sg13_lv_nmos w=28u l=0.5u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u

* R2, output common mode to the M4 gates
* about 20 kohm each, far above R1
xr2p outp cmout vss rppd w=0.5u l=40u b=0
xr2n outn cmout vss rppd w=0.5u l=40u b=0

* M5, Gilbert supply
* 5 mA per side at 26 uA/um, at L=0.13 for half the drain capacitance on the summing node that L=0.26 gives
xm5p sump vbp vdd vdd sg13_lv_pmos w=192u l=0.13u ng=24 as=38.88p ad=36.48p ps=217.72u pd=201.12u
xm5n sumn vbp vdd vdd sg13_lv_pmos w=192u l=0.13u ng=24 as=38.88p ad=36.48p ps=217.72u pd=201.12u

* tail bias
* ibias into a diode at the tail density, about 1:23 to each Gilbert half tail
xbiasn ibias ibias vss vss sg13_lv_nmos w=21u l=0.26u ng=2 as=7.14p ad=3.99p ps=43.36u pd=21.76u

* M3 replica and cascode bias
* 1/40 of M3 at about 21 uA sets the summing-node level, vdd minus the Vsg of M3 at its own current
xrefn vref ibias vss vss sg13_lv_nmos w=9u l=0.26u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xrefp vref vref vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* the same current at five times the cascode density leaves M3 about 0.2 V of Vsd
xcasn vbc ibias vss vss sg13_lv_nmos w=9u l=0.26u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xcasp vbc vbc vdd vdd sg13_lv_pmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u

* summing-node common mode
* about 20 kohm each, far above the TIA input impedance
xr3p sump cmsum vss rppd w=0.5u l=20u b=0
xr3n sumn cmsum vss rppd w=0.5u l=20u b=0

* error amplifier onto M5
* It holds the summing node at vref, so the M3 current follows its replica at every corner.
* The Gilbert tails stay on their mirror, and the amplifier trims M5 to whatever they sink.
* 20 uA tail, loads at the M5 density and L so that vbp sits at the load diode level without offset
xotat otas ibias vss vss sg13_lv_nmos w=8.4u l=0.26u ng=1 as=2.856p ad=2.856p ps=17.48u pd=17.48u
xotasum otad cmsum otas vss sg13_lv_nmos w=8u l=0.26u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xotaref vbp vref otas vss sg13_lv_nmos w=8u l=0.26u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xotadiode otad otad vdd vdd sg13_lv_pmos w=0.38u l=0.13u ng=1 as=0.1292p ad=0.1292p ps=1.44u pd=1.44u
xotamir vbp otad vdd vdd sg13_lv_pmos w=0.38u l=0.13u ng=1 as=0.1292p ad=0.1292p ps=1.44u pd=1.44u
* about 2 pF, the dominant pole of the common-mode loop (settles a 50 mV input step in 30 ns with one small overshoot)
xccomp vbp vdd cap_cmim w=36u l=36u

.ends tia
