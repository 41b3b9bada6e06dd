* delay_cell: third-order linear-phase OTA-C delay cell, 250 ps at delay code 16
* after Fig. 12.6.3 of "A CMOS 1Gb/s 5-Tap Transversal Equalizer Based on Inductorless 3rd-Order Delay Cells".

.subckt delay_cell inp inn outp outn en ibias itune vdd vss

* enable
xenbp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum inverter
xenbn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter

* common-mode reference
* The ibias pin is the top of this stack, and every port common-mode loop holds its port at it, so the ports do not follow vdd.
xrefup ibias ibias vcmlo vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ two L 0.5 diodes at 3 uA/um stack to about 0.75 V, following the nmos threshold
xreflo vcmlo vcmlo vss vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as xrefup, its gate node is only a stack tap

* tune mirror
xtunein itune ibias stune vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ replica of a pair device at the tail density, so the tail units see their own Vds
xtune stune itune vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ four tail units, 100 uA at code 16
xtuneoff itune enb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ pulls the tune gate down when disabled
xpbrep pbias ibias spb vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as xtunein, for the pmos reference unit
xpbias spb itune vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ four units into the pmos reference
xpdiode ypd pbias vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ four pmos units, 8 um at L 0.5 each
xpdcas pbias pcas ypd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ cascode, sets the reference Vds equal to the sources
xpcasd pcas pcas vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long diode, puts the cascode gate near 0.42 V
xpcass pcas itune vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ one tail unit
xpoff pbias en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ shuts the pmos sources when disabled

* input OTA gm0
xin0p an inp s0 vss sg13_lv_nmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u $ gm0 = 5.8 mS at gm/ID 16, same density as the terminations
xin0n ap inn s0 vss sg13_lv_nmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u $ as xin0p
xtail0 s0 itune vss vss sg13_lv_nmos w=140u l=0.5u ng=28 as=28.1p ad=26.6p ps=161.2u pd=150.6u $ 28 units, 0.71 mA at code 16

* terminations gm2
xt2ap ap ap s2a vss sg13_lv_nmos w=22.29u l=0.18u ng=8 as=5.071p ad=4.235p ps=31.5u pd=25.33u $ gm2 at A, 7.8 units, trimmed so the port gds makes up the rest, L 0.18 keeps the gain flat over corners
xt2an an an s2a vss sg13_lv_nmos w=22.29u l=0.18u ng=8 as=5.071p ad=4.235p ps=31.5u pd=25.33u $ as xt2ap
xtail2a s2a itune vss vss sg13_lv_nmos w=39u l=0.5u ng=8 as=8.873p ad=7.41p ps=52.39u pd=42.04u $ 7.8 units
xt2bp outp outp s2b vss sg13_lv_nmos w=31.43u l=0.18u ng=11 as=6.4p ad=6.4p ps=38.77u pd=38.77u $ gm2 at B, 11 units, less gds at B than at A, L 0.18 as at A
xt2bn outn outn s2b vss sg13_lv_nmos w=31.43u l=0.18u ng=11 as=6.4p ad=6.4p ps=38.77u pd=38.77u $ as xt2bp
xtail2b s2b itune vss vss sg13_lv_nmos w=55u l=0.5u ng=11 as=11.2p ad=11.2p ps=64.48u pd=64.48u $ 11 units

* gm3a
xin3ap cn ap s3ap vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ gm3a about gm2/2, each pair sees only A minus B
xin3bp cp outp s3ap vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ as xin3ap
xtail3ap s3ap itune vss vss sg13_lv_nmos w=35u l=0.5u ng=7 as=7.4p ad=7.4p ps=42.96u pd=42.96u $ 7 units
xin3an cp an s3an vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ as xin3ap
xin3bn cn outn s3an vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ as xin3ap
xtail3an s3an itune vss vss sg13_lv_nmos w=35u l=0.5u ng=7 as=7.4p ad=7.4p ps=42.96u pd=42.96u $ 7 units

* gm3b
xin3cap ap cp s3ca vss sg13_lv_nmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u $ gm3b = 2 gm2 halves the swing on C, same device as gm0
xin3can an cn s3ca vss sg13_lv_nmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u $ as xin3cap
xtail3ca s3ca itune vss vss sg13_lv_nmos w=140u l=0.5u ng=28 as=28.1p ad=26.6p ps=161.2u pd=150.6u $ 28 units
xin3cbp outn cp s3cb vss sg13_lv_nmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u $ as xin3cap
xin3cbn outp cn s3cb vss sg13_lv_nmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u $ as xin3cap
xtail3cb s3cb itune vss vss sg13_lv_nmos w=140u l=0.5u ng=28 as=28.1p ad=26.6p ps=161.2u pd=150.6u $ 28 units

* port A sources and common-mode feedback
xsrcap yap pbias vdd vdd sg13_lv_pmos w=243.26u l=0.5u ng=30 as=48.65p ad=46.22p ps=271.5u pd=254.7u $ 30.4 pmos units, the sinks at A less the feedback share
xcasap ap pcas yap vdd sg13_lv_pmos w=121.63u l=0.13u ng=30 as=24.33p ad=23.11p ps=141.7u pd=133u $ cascode at the reference density, keeps the source gds and drain area off the port
xfbap ap pcma vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ two units under common-mode control, range 0 to 4
xsrcan yan pbias vdd vdd sg13_lv_pmos w=243.26u l=0.5u ng=30 as=48.65p ad=46.22p ps=271.5u pd=254.7u $ as xsrcap
xcasan an pcas yan vdd sg13_lv_pmos w=121.63u l=0.13u ng=30 as=24.33p ad=23.11p ps=141.7u pd=133u $ as xcasap
xfban an pcma vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ as xfbap
xcmsap dcma ap scmap vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ sense pair at gm/ID 16, one side against the reference
xcmrap pcma ibias scmap vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as xcmsap
xcmtap scmap itune vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ four units
xcmsan dcma an scman vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as xcmsap
xcmran pcma ibias scman vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as xcmrap
xcmtan scman itune vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ as xcmtap
xcmda pcma pcma vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ four units, mirrors 2:1 into each feedback source
xcmdda dcma dcma vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ dummy diode, gives the sense device the Vds of its partner
xcmoffa pcma en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ shuts the feedback sources when disabled

* port B sources and common-mode feedback
xsrcbp ybp pbias vdd vdd sg13_lv_pmos w=144.44u l=0.5u ng=18 as=29.85p ad=27.44p ps=167.9u pd=151.3u $ 18.1 units, the sinks at B less the feedback share
xcasbp outp pcas ybp vdd sg13_lv_pmos w=72.22u l=0.13u ng=18 as=14.93p ad=13.72p ps=87.68u pd=79.06u $ as xcasap
xfbbp outp pcmb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ as xfbap
xsrcbn ybn pbias vdd vdd sg13_lv_pmos w=144.44u l=0.5u ng=18 as=29.85p ad=27.44p ps=167.9u pd=151.3u $ as xsrcbp
xcasbn outn pcas ybn vdd sg13_lv_pmos w=72.22u l=0.13u ng=18 as=14.93p ad=13.72p ps=87.68u pd=79.06u $ as xcasap
xfbbn outn pcmb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ as xfbap
xcmsbp dcmb outp scmbp vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as xcmsap
xcmrbp pcmb ibias scmbp vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as xcmrap
xcmtbp scmbp itune vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ as xcmtap
xcmsbn dcmb outn scmbn vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as xcmsap
xcmrbn pcmb ibias scmbn vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as xcmrap
xcmtbn scmbn itune vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ as xcmtap
xcmdb pcmb pcmb vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ as xcmda
xcmddb dcmb dcmb vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ as xcmdda
xcmoffb pcmb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xcmoffa

* port C sources and common-mode feedback
xsrccp ycp pbias vdd vdd sg13_lv_pmos w=38.4u l=0.5u ng=5 as=8.448p ad=8.448p ps=48.28u pd=48.28u $ 4.8 units, the gm3a current at C less the feedback share
xcascp cp pcas ycp vdd sg13_lv_pmos w=19.2u l=0.13u ng=5 as=4.224p ad=4.224p ps=25.24u pd=25.24u $ as xcasap
xfbcp cp pcmc vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ as xfbap
xsrccn ycn pbias vdd vdd sg13_lv_pmos w=38.4u l=0.5u ng=5 as=8.448p ad=8.448p ps=48.28u pd=48.28u $ as xsrccp
xcascn cn pcas ycn vdd sg13_lv_pmos w=19.2u l=0.13u ng=5 as=4.224p ad=4.224p ps=25.24u pd=25.24u $ as xcasap
xfbcn cn pcmc vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ as xfbap
xcmscp dcmc cp scmcp vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as xcmsap
xcmrcp pcmc ibias scmcp vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as xcmrap
xcmtcp scmcp itune vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ as xcmtap
xcmscn dcmc cn scmcn vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as xcmsap
xcmrcn pcmc ibias scmcn vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as xcmrap
xcmtcn scmcn itune vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ as xcmtap
xcmdc pcmc pcmc vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ as xcmda
xcmddc dcmc dcmc vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ as xcmdda
xcmoffc pcmc en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xcmoffa

* ladder capacitors
* Device capacitance is most of C1 and much of C2 and C3, so the values were trimmed in simulation for 250 ps and low ripple.
xc1 ap an cap_cmim w=1.20u l=1.20u $ C1
xc2 cp cn cap_cmim w=6.20u l=6.20u $ C2
xc3 outp outn cap_cmim w=10.60u l=10.60u $ C3, trimmed for the drawn summer's extracted tap inputs on port B

* disabled hold
xholdap ap enb ibias vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds the port at the reference when disabled
xholdan an enb ibias vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xholdap
xholdoutp outp enb ibias vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xholdap
xholdoutn outn enb ibias vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xholdap

.ends delay_cell
