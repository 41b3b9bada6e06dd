* tap_dac: sign and magnitude to the quad control voltages of one Gilbert cell

.subckt tap_dac s m4 m3 m2 m1 m0 wp wn ibias vdd vss

* reference
* ibias into an NMOS diode, mirrored into a PMOS diode of 32 units (50 uA)
xbiasn ibias ibias vss vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmirn vbp ibias vss vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbiasp vbp vbp vdd vdd sg13_lv_pmos w=32u l=0.5u ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u

* unit sources
* 1.56 uA per 1 um finger (L=0.5), weak inversion so Vdsat fits under the 0.25 V left above wp
* The 32-unit source always feeds plus and one spare unit always feeds minus, so plus and minus
* carry 32 + m and 32 - m units and magnitude 0 gives exactly zero weight for either sign.
xsrc32 plus vbp vdd vdd sg13_lv_pmos w=32u l=0.5u ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u
xsrc16 d4 vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
xsrc8 d3 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xsrc4 d2 vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xsrc2 d1 vbp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xsrc1 d0 vbp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrcbal minus vbp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* magnitude steering
* 0.5 um per unit, a few mV of drop at these currents
xon4 plus mb4 d4 vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xoff4 minus m4 d4 vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xon3 plus mb3 d3 vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xoff3 minus m3 d3 vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xon2 plus mb2 d2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoff2 minus m2 d2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xon1 plus mb1 d1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff1 minus m1 d1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xon0 plus mb0 d0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff0 minus m0 d0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sign swap
* up to 100 uA, wide for a small drop
xplusp wp s plus vdd sg13_lv_pmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
xplusn wn sb plus vdd sg13_lv_pmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
xminusn wn s minus vdd sg13_lv_pmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
xminusp wp sb minus vdd sg13_lv_pmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u

* replica diodes
* one fifth of a quad device at its L, at the quad density (32 + m units against 0.5 mA for 2 x 32 units)
xrepp wp wp rep vss sg13_lv_nmos w=12.8u l=0.13u ng=2 as=4.352p ad=2.432p ps=26.96u pd=13.56u
xrepn wn wn rep vss sg13_lv_nmos w=12.8u l=0.13u ng=2 as=4.352p ad=2.432p ps=26.96u pd=13.56u
* about 4.5 kohm holds the replica sources near 0.45 V, the quad source level that splits
* the Vds margin evenly between lower pair and quad at slow
xrrep rep vss vss rppd w=0.5u l=8.2u b=0

* code inverters
* minimum devices, static levels only
xinvn_s sb s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp_s sb s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn_m4 mb4 m4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp_m4 mb4 m4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn_m3 mb3 m3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp_m3 mb3 m3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn_m2 mb2 m2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp_m2 mb2 m2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn_m1 mb1 m1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp_m1 mb1 m1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn_m0 mb0 m0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp_m0 mb0 m0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends tap_dac
