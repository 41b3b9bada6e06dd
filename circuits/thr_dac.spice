* thr_dac: sign and 8-bit magnitude threshold DAC for the slicer's threshold pair

.subckt thr_dac s m7 m6 m5 m4 m3 m2 m1 m0 refp refn ibias vdd vss

* Each bit owns two equal pmos current halves. With the bit low one half goes to refp and one to refn;
* with the bit high both go to the node steer, which the sign sends to refp (s low) or refn (s high).
* The current in the two loads is then the same for every code, so the common mode of refp/refn stays
* put and only the difference moves, by 2 x 50 uA / 255 x 2.4 kohm (about 0.95 mV) a code.

* bias input and mirror
xbias ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ L 1 for matching, about 0.5 V at 50 uA
xmirror pgate ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ copy of xbias
xpdiode pgate pgate vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=255 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 255 units carry the 50 uA

* sign
xsignn sb s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsignp sb s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The sign switches carry up to 510 units, and are as wide as 512 unit switches so that their drop
* stays below that of the bit switches.
xsignswp refp s steer vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=512 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsignswn refn sb steer vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=512 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 0
xinvn0 mb0 m0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp0 mb0 m0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsrca0 srca0 pgate vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one unit of 50 uA / 255, the same device as the diode
xsrcb0 srcb0 pgate vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswap0 refp m0 srca0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ to refp while the bit is low
xswas0 steer mb0 srca0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ to the signed output while the bit is high
xswbn0 refn m0 srcb0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ to refn while the bit is low
xswbs0 steer mb0 srcb0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* bit 1
xinvn1 mb1 m1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp1 mb1 m1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsrca1 srca1 pgate vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 2 units
xsrcb1 srcb1 pgate vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswap1 refp m1 srca1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswas1 steer mb1 srca1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswbn1 refn m1 srcb1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswbs1 steer mb1 srcb1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* bit 2
xinvn2 mb2 m2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp2 mb2 m2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsrca2 srca2 pgate vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 4 units
xsrcb2 srcb2 pgate vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswap2 refp m2 srca2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswas2 steer mb2 srca2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswbn2 refn m2 srcb2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswbs2 steer mb2 srcb2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* bit 3
xinvn3 mb3 m3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp3 mb3 m3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsrca3 srca3 pgate vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 8 units
xsrcb3 srcb3 pgate vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswap3 refp m3 srca3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswas3 steer mb3 srca3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswbn3 refn m3 srcb3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswbs3 steer mb3 srcb3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* bit 4
xinvn4 mb4 m4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp4 mb4 m4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsrca4 srca4 pgate vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 16 units
xsrcb4 srcb4 pgate vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswap4 refp m4 srca4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswas4 steer mb4 srca4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswbn4 refn m4 srcb4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswbs4 steer mb4 srcb4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* bit 5
xinvn5 mb5 m5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp5 mb5 m5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsrca5 srca5 pgate vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 32 units
xsrcb5 srcb5 pgate vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswap5 refp m5 srca5 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswas5 steer mb5 srca5 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswbn5 refn m5 srcb5 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswbs5 steer mb5 srcb5 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* bit 6
xinvn6 mb6 m6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp6 mb6 m6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsrca6 srca6 pgate vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 64 units
xsrcb6 srcb6 pgate vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswap6 refp m6 srca6 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswas6 steer mb6 srca6 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswbn6 refn m6 srcb6 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswbs6 steer mb6 srcb6 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* bit 7
xinvn7 mb7 m7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp7 mb7 m7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsrca7 srca7 pgate vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 128 units
xsrcb7 srcb7 pgate vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswap7 refp m7 srca7 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswas7 steer mb7 srca7 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswbn7 refn m7 srcb7 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswbs7 steer mb7 srcb7 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* loads and common mode
* 1/8.7 um of rppd, about 2.4 kohm with the heads, so the threshold step is near 1 mV with the
* slicer preamplifier gain of 0.93 to 1.12. The resistor corners move the step by -6 to +8%.
xloadp refp cmref vss rppd w=1u l=8.7u b=0
xloadn refn cmref vss rppd w=1u l=8.7u b=0
xcm cmref cmref vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ nmos diode under the whole 100 uA, so the common mode follows Vgs like the TIA load

* decoupling
* Each pair of the slicer kicks its gates at both clock edges. 150 fF holds refp/refn within a few mV.
xdecp refp vss cap_cmim w=10u l=10u
xdecn refn vss cap_cmim w=10u l=10u

.ends thr_dac
