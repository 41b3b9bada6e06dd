* tia: M3/R1 transimpedance load of the summing node, with its bias

.subckt tia sump sumn outp outn vtail ibias vdd vss

* M3, shunt-feedback devices
* about 0.85 mA at Vsg 0.53 V (6.7 uA/um), gm3 near 10 mS; kept narrow since its Cgd sits across R1
xm3p outp sump vdd vdd sg13_lv_pmos w=128u l=0.13u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u
xm3n outn sumn vdd vdd sg13_lv_pmos w=128u l=0.13u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u

* R1, feedback
* about 1 kohm, for a full-scale gain near 1.5 with Gm near 2.3 mS
xr1p sump outp vss rppd w=1u l=3.6u b=0
xr1n sumn outn vss rppd w=1u l=3.6u b=0

* M4, output loads
* the M3 current at Vgs equal to the output common mode (about 40 uA/um at L=0.5)
xm4p outp cmout vss vss sg13_lv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xm4n outn cmout vss vss sg13_lv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* R2, output common mode to the M4 gates
* about 20 kohm each, far above R1
xr2p outp cmout vss rppd w=0.5u l=40u b=0
xr2n outn cmout vss rppd w=0.5u l=40u b=0

* M5, Gilbert supply
* 60 times ibias, 3 mA per side for five half tails, about 30 uA/um (L=0.26) for a small drain
xm5p sump vbp vdd vdd sg13_lv_pmos w=96u l=0.26u ng=12 as=20.64p ad=18.24p ps=117.2u pd=100.6u
xm5n sumn vbp vdd vdd sg13_lv_pmos w=96u l=0.26u ng=12 as=20.64p ad=18.24p ps=117.2u pd=100.6u

* tail bias from the summing node
* M5 fixes the Gilbert current and the tails follow the summing-node common mode through R3 and R4.
* A loop from the outputs to M5 would be positive through the inverting TIA, and fixed mirrors on
* both ends would push their mismatch through R1.
* R3 and R4 divide by 0.57, so the summing node sits near 0.66 V for a tail Vgs of 0.38 V
xr3p sump vtail vss rppd w=0.5u l=20u b=0
xr3n sumn vtail vss rppd w=0.5u l=20u b=0
xr4 vtail vss vss rppd w=0.5u l=13.2u b=0

* reference
* ibias into an NMOS diode, mirrored once into the PMOS diode of M5 (1:60)
xbiasn ibias ibias vss vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmirn vbp ibias vss vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbiasp vbp vbp vdd vdd sg13_lv_pmos w=1.6u l=0.26u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u

.ends tia
