* delay_cell: third-order linear-phase OTA-C delay cell, 250 ps at delay code 16
* after Fig. 12.6.3 of "A CMOS 1Gb/s 5-Tap Transversal Equalizer Based on Inductorless 3rd-Order Delay Cells".

.subckt delay_cell inp inn outp outn en ibias itune vdd vss

* enable
xenbp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum inverter
xenbn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter

* tune mirror
* itune sets every tail of the cell, so a code scales all transconductors together.
xtunein itune vin stune vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ replica of a pair device at the tail density, so the tail units see their own Vds
xtune stune itune vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ four tail units, 100 uA at code 16
xtuneoff itune enb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ pulls the tune gate down when disabled
xpbias pbias itune vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ four units into the pmos reference
xpdiode ypd pbias vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ four pmos units, 3 uA/um at L 0.5 for 0.2 V of saturation margin
xpdcas pbias pcas ypd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ cascode, sets the reference Vds equal to the bleeds
xpcasd pcas pcas vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long diode, puts the cascode gate near 0.45 V
xpcass pcas itune vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ one tail unit
xpoff pbias en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ shuts the pmos sources when disabled

* input OTA gm0
xin0p an inp s0 vss sg13_lv_nmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u $ gm0 = 2 gm2 = 5.8 mS, gm/ID 16 to match the inversion level of the port diodes
xin0n ap inn s0 vss sg13_lv_nmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u $ as xin0p
xtail0 s0 itune vss vss sg13_lv_nmos w=140u l=0.5u ng=28 as=28.1p ad=26.6p ps=161.2u pd=150.6u $ 28 units, 0.71 mA at code 16

* gm3a, A minus B into C, split pairs
xin3ap cn ap s3ap vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ gm3a about gm2/2, each pair sees only A minus B
xin3bp cp outp s3ap vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ as xin3ap
xtail3ap s3ap itune vss vss sg13_lv_nmos w=35u l=0.5u ng=7 as=7.4p ad=7.4p ps=42.96u pd=42.96u $ 7 units
xin3an cp an s3an vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ as xin3ap
xin3bn cn outn s3an vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ as xin3ap
xtail3an s3an itune vss vss sg13_lv_nmos w=35u l=0.5u ng=7 as=7.4p ad=7.4p ps=42.96u pd=42.96u $ 7 units

* gm3b, C out of A and into B
xin3cap ap cp s3ca vss sg13_lv_nmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u $ gm3b = 2 gm2 halves the swing on C, same device as gm0
xin3can an cn s3ca vss sg13_lv_nmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u $ as xin3cap
xtail3ca s3ca itune vss vss sg13_lv_nmos w=140u l=0.5u ng=28 as=28.1p ad=26.6p ps=161.2u pd=150.6u $ 28 units
xin3cbp outn cp s3cb vss sg13_lv_nmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u $ as xin3cap
xin3cbn outp cn s3cb vss sg13_lv_nmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u $ as xin3cap
xtail3cb s3cb itune vss vss sg13_lv_nmos w=140u l=0.5u ng=28 as=28.1p ad=26.6p ps=161.2u pd=150.6u $ 28 units

* port terminations gm2 and bleeds
* PMOS diodes over NMOS pairs put ports A (ap, an) and B (outp, outn) near 0.72 V at the typical corner.
* The diode carries only part of the port current, so that gm0 = 2 gm2 with both at gm/ID near 16.
xtermap ap ap vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u $ gm2 about 2.9 mS with the port gds, gm/ID 16 at 0.12 mA puts the port near 0.72 V
xterman an an vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u $ as xtermap
xtermbp outp outp vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u $ as xtermap
xtermbn outn outn vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u $ as xtermap
xbleedap yap pbias vdd vdd sg13_lv_pmos w=153.5u l=0.5u ng=20 as=31.47p ad=29.16p ps=177.1u pd=161.1u $ supplies the pair currents at A beyond the diode share, trimmed for 0 dB at code 16
xbcasap ap pcas yap vdd sg13_lv_pmos w=76.75u l=0.13u ng=20 as=15.73p ad=14.58p ps=92.62u pd=84.35u $ cascode at the reference density
xbleedan yan pbias vdd vdd sg13_lv_pmos w=153.5u l=0.5u ng=20 as=31.47p ad=29.16p ps=177.1u pd=161.1u $ as xbleedap
xbcasan an pcas yan vdd sg13_lv_pmos w=76.75u l=0.13u ng=20 as=15.73p ad=14.58p ps=92.62u pd=84.35u $ as xbcasap
xbleedbp ybp pbias vdd vdd sg13_lv_pmos w=63.63u l=0.5u ng=8 as=14.48p ad=12.09p ps=83.18u pd=66.67u $ as xbleedap, at B the gm3b pair alone
xbcasbp outp pcas ybp vdd sg13_lv_pmos w=31.82u l=0.13u ng=8 as=7.239p ad=6.046p ps=43.41u pd=34.86u $ cascode at the reference density
xbleedbn ybn pbias vdd vdd sg13_lv_pmos w=63.63u l=0.5u ng=8 as=14.48p ad=12.09p ps=83.18u pd=66.67u $ as xbleedbp
xbcasbn outn pcas ybn vdd sg13_lv_pmos w=31.82u l=0.13u ng=8 as=7.239p ad=6.046p ps=43.41u pd=34.86u $ as xbcasbp

* gyrator node loads
xloadcp ycp pbias vdd vdd sg13_lv_pmos w=40u l=0.5u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u $ five of the seven units of gm3a current at C
xlcascp cp pcas ycp vdd sg13_lv_pmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u $ cascode keeps the integrator node high-ohmic
xcmfbcp cp pcm vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ two units under common-mode control
xloadcn ycn pbias vdd vdd sg13_lv_pmos w=40u l=0.5u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u $ as xloadcp
xlcascn cn pcas ycn vdd sg13_lv_pmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u $ as xlcascp
xcmfbcn cn pcm vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ as xcmfbcp

* common-mode reference, a port diode replica
xrefsink vref itune vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ one unit
xrefdiode vref vref vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ port diode at the same density, so C sits at the port common mode
xvinsink vin ibias vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ one ibias unit, independent of itune to avoid a second operating point
xvindiode vin vin vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u $ about 0.71 V, the input common mode the tune replica sees

* gyrator common-mode feedback
xcmsp vdd cp scm1 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ small pair, 100 uA tail
xcmrp pcm vref scm1 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ as xcmsp
xcmtp scm1 itune vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ four units
xcmsn vdd cn scm2 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ as xcmsp
xcmrn pcm vref scm2 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ as xcmsp
xcmtn scm2 itune vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ four units
xcmdiode pcm pcm vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ four pmos units, mirrors 2:1 into each C load
xcmoff pcm en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ shuts the C loads when disabled

* ladder capacitors
xc1 ap an cap_cmim w=1.77u l=1.77u $ C1, most of it at A is the devices' own capacitance
xc2 cp cn cap_cmim w=6.63u l=6.63u $ C2, 134 fF per side with the pair capacitance
xc3 outp outn cap_cmim w=12.79u l=12.79u $ C3, 495 fF per side beside the next stage and its wire

* keep-alive
xkabias ibias ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ ibias diode, two units
xkabp kbp ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 50 uA holds the port near its common mode
xkaswbp outp enb kbp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ closed when disabled
xkabn kbn ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ as xkabp
xkaswbn outn enb kbn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xkaswbp
xkaap kap ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ as xkabp
xkaswap ap enb kap vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xkaswbp
xkaan kan ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ as xkabp
xkaswan an enb kan vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xkaswbp

.ends delay_cell
