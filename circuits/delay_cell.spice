* delay_cell: third-order linear-phase OTA-C delay cell, 250 ps near delay code 16 at tt
* after Fig. 12.6.3 of "A CMOS 1Gb/s 5-Tap Transversal Equalizer Based on Inductorless 3rd-Order Delay Cells".

.subckt delay_cell inp inn outp outn en ibias itune vdd vss

* enable
xenbp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum inverter
xenbn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter

* common-mode reference
* Every port is held at vcm, one replica Vgs above a 0.18 V resistor drop, so each tail below a pair keeps
* that drop and the replica's extra Vgs at every corner. The replica runs denser than the pairs, because the
* resistor drop moves with the resistor corner. Two stacked diodes had put the ports at 0.58 V at ff, 1.14 V
* and 100 C.
xibd ibias ibias vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ takes the 50 uA of ibias
xibm1 pm0 ibias vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ copy of xibd
xibp0 pm0 pm0 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ turns the copy round
xibp1 vcm pm0 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ about 60 uA into the reference stack
xrefdio vcm vcm vcmlo vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one 4 um finger, denser than the pairs, so less of vcm rests on the resistor
xrref vcmlo vss vss rppd w=1e-6 l=11.6e-6 b=0 $ 3.0 kohm, 0.18 V at tt

* tune mirror
xtune itune itune vss vss sg13_lv_nmos w=140u l=0.5u ng=28 as=28.1p ad=26.6p ps=161.2u pd=150.6u $ 3.73 tail units of 37.5 um, for 250 ps at slow below code 26
xtuneoff itune enb vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ pulls the tune gate within 10 mV of vss when disabled, against the 100 uA of the tune DAC

* source reference and cascode bias
* A plain diode sets pbias, because a cascoded one left its cascode out of saturation at ff, 1.14 V and 100 C.
* The cascode gate sits one cascode Vsg below a resistor drop from vdd, which is the sources' Vds.
xpbrep pbias vcm spb vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ pair replica, gives xpbias the tails' Vds
xpbias spb itune vss vss sg13_lv_nmos w=120u l=0.5u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u $ 3.2 units
xpdiode pbias pbias vdd vdd sg13_lv_pmos w=192u l=0.5u ng=24 as=38.88p ad=36.48p ps=217.7u pd=201.1u $ 3.2 source units of 60 um
xrpc vdd ypc vss rppd w=1e-6 l=7.0e-6 b=0 $ 1.9 kohm, 0.19 V at tt, the sources' Vds
xpcdio pcas pcas ypc vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ one cascode unit at one tail unit
xibm2 ypc ibias vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ code-free current through xrpc, about 75 uA at its Vds
xpcass pcas itune vss vss sg13_lv_nmos w=30u l=0.5u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u $ 0.8 unit
xpoff pbias en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ shuts the sources when disabled

* input OTA gm0
xin0p an inp s0 vss sg13_lv_nmos w=112u l=0.13u ng=28 as=22.48p ad=21.28p ps=131.2u pd=122.6u $ as wide as IM3 allows, for a low Vgs at cell 1's 0.70 V input
xin0n ap inn s0 vss sg13_lv_nmos w=112u l=0.13u ng=28 as=22.48p ad=21.28p ps=131.2u pd=122.6u $ as xin0p
xtail0 s0 itune vss vss sg13_lv_nmos w=1269u l=0.5u ng=255 as=241.8p ad=241.8p ps=1371u pd=1371u $ 33.9 units, trimmed for 0 dB DC gain in place

* terminations gm2
* The two pairs carry about the current of gm0 at a higher density, so they compress with it and the
* large-signal gain stays within 1% of the small-signal gain at 0.25 Vppd.
xt2ap ap ap s2a vss sg13_lv_nmos w=24.75u l=0.18u ng=12 as=5.321p ad=4.702p ps=34.03u pd=29.31u $ gm2 at A, L 0.18 keeps the gain flat over corners, wide enough to leave its tail 30 mV at 1.14 V
xt2an an an s2a vss sg13_lv_nmos w=24.75u l=0.18u ng=12 as=5.321p ad=4.702p ps=34.03u pd=29.31u $ as xt2ap
xtail2a s2a itune vss vss sg13_lv_nmos w=412.4u l=0.5u ng=82 as=79.86p ad=78.36p ps=454.2u pd=443.6u $ 11 units
xt2bp outp outp s2b vss sg13_lv_nmos w=33.89u l=0.18u ng=16 as=7.075p ad=6.439p ps=44.81u pd=39.97u $ gm2 at B, less port gds at B than at A, as wide for its tail as xt2ap
xt2bn outn outn s2b vss sg13_lv_nmos w=33.89u l=0.18u ng=16 as=7.075p ad=6.439p ps=44.81u pd=39.97u $ as xt2bp
xtail2b s2b itune vss vss sg13_lv_nmos w=581.2u l=0.5u ng=116 as=111.9p ad=110.4p ps=635.9u pd=625.3u $ 15.5 units

* gm3a
xin3ap cn ap s3ap vss sg13_lv_nmos w=14.01u l=0.13u ng=6 as=3.362p ad=2.662p ps=21.56u pd=16.29u $ low gm3a with C2 set for the flattest delay, six fingers for its tail's headroom
xin3bp cp outp s3ap vss sg13_lv_nmos w=14.01u l=0.13u ng=6 as=3.362p ad=2.662p ps=21.56u pd=16.29u $ as xin3ap
xtail3ap s3ap itune vss vss sg13_lv_nmos w=150u l=0.5u ng=30 as=30p ad=28.5p ps=172u pd=161.4u $ 4 units
xin3an cp an s3an vss sg13_lv_nmos w=14.01u l=0.13u ng=6 as=3.362p ad=2.662p ps=21.56u pd=16.29u $ as xin3ap
xin3bn cn outn s3an vss sg13_lv_nmos w=14.01u l=0.13u ng=6 as=3.362p ad=2.662p ps=21.56u pd=16.29u $ as xin3ap
xtail3an s3an itune vss vss sg13_lv_nmos w=150u l=0.5u ng=30 as=30p ad=28.5p ps=172u pd=161.4u $ 4 units

* gm3b
xin3cap ap cp s3ca vss sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131.4u $ gm3b = 2 gm2 halves the swing on C, widened with gm2
xin3can an cn s3ca vss sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131.4u $ as xin3cap
xtail3ca s3ca itune vss vss sg13_lv_nmos w=1050u l=0.5u ng=210 as=201p ad=199.5p ps=1140u pd=1130u $ 28 units
xin3cbp outn cp s3cb vss sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131.4u $ as xin3cap
xin3cbn outp cn s3cb vss sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131.4u $ as xin3cap
xtail3cb s3cb itune vss vss sg13_lv_nmos w=1050u l=0.5u ng=210 as=201p ad=199.5p ps=1140u pd=1130u $ 28 units

* port A sources and common-mode feedback
* Wide sources keep Vdsat near 0.18 V at slow at code 31, and the cascode hides their drain capacitance
* from the port.
xsrcap yap pbias vdd vdd sg13_lv_pmos w=1784u l=0.5u ng=223 as=340.2p ad=340.2p ps=1877u pd=1877u $ 29.7 units, the sinks at A less the feedback share
xcasap ap pcas yap vdd sg13_lv_pmos w=146u l=0.13u ng=29 as=28.5p ad=28.5p ps=162.4u pd=162.4u $ kept narrow, its drain sits on the port
xfbap ap pcma vdd vdd sg13_lv_pmos w=80u l=0.5u ng=10 as=18.2p ad=15.2p ps=104.5u pd=83.8u $ eight units of 8 um, range 0 to 16
xsrcan yan pbias vdd vdd sg13_lv_pmos w=1784u l=0.5u ng=223 as=340.2p ad=340.2p ps=1877u pd=1877u $ as xsrcap
xcasan an pcas yan vdd sg13_lv_pmos w=146u l=0.13u ng=29 as=28.5p ad=28.5p ps=162.4u pd=162.4u $ as xcasap
xfban an pcma vdd vdd sg13_lv_pmos w=80u l=0.5u ng=10 as=18.2p ad=15.2p ps=104.5u pd=83.8u $ as xfbap
xcmsap dcma ap scmap vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ sense pair, one side against vcm, six fingers for its tail's headroom
xcmrap pcma vcm scmap vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ as xcmsap
xcmtap scmap itune vss vss sg13_lv_nmos w=150u l=0.5u ng=30 as=30p ad=28.5p ps=172u pd=161.4u $ 4 units
xcmsan dcma an scman vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ as xcmsap
xcmran pcma vcm scman vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ as xcmsap
xcmtan scman itune vss vss sg13_lv_nmos w=150u l=0.5u ng=30 as=30p ad=28.5p ps=172u pd=161.4u $ 4 units
xcmda pcma pcma vdd vdd sg13_lv_pmos w=40u l=0.5u ng=5 as=10.6p ad=7.6p ps=62.65u pd=41.9u $ mirrors 1:2 into each feedback source
xcmdda dcma dcma vdd vdd sg13_lv_pmos w=40u l=0.5u ng=5 as=10.6p ad=7.6p ps=62.65u pd=41.9u $ dummy diode, gives the sense device the Vds of its partner
xcmoffa pcma en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ shuts the feedback sources when disabled

* port B sources and common-mode feedback
xsrcbp ybp pbias vdd vdd sg13_lv_pmos w=884u l=0.5u ng=110 as=170.4p ad=168p ps=942.4u pd=925.8u $ 14.7 units, as xsrcap
xcasbp outp pcas ybp vdd sg13_lv_pmos w=75u l=0.13u ng=15 as=15p ad=15p ps=86u pd=86u $ as xcasap
xfbbp outp pcmb vdd vdd sg13_lv_pmos w=80u l=0.5u ng=10 as=18.2p ad=15.2p ps=104.5u pd=83.8u $ as xfbap
xsrcbn ybn pbias vdd vdd sg13_lv_pmos w=884u l=0.5u ng=110 as=170.4p ad=168p ps=942.4u pd=925.8u $ as xsrcbp
xcasbn outn pcas ybn vdd sg13_lv_pmos w=75u l=0.13u ng=15 as=15p ad=15p ps=86u pd=86u $ as xcasap
xfbbn outn pcmb vdd vdd sg13_lv_pmos w=80u l=0.5u ng=10 as=18.2p ad=15.2p ps=104.5u pd=83.8u $ as xfbap
xcmsbp dcmb outp scmbp vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ as xcmsap
xcmrbp pcmb vcm scmbp vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ as xcmsap
xcmtbp scmbp itune vss vss sg13_lv_nmos w=150u l=0.5u ng=30 as=30p ad=28.5p ps=172u pd=161.4u $ 4 units
xcmsbn dcmb outn scmbn vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ as xcmsap
xcmrbn pcmb vcm scmbn vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ as xcmsap
xcmtbn scmbn itune vss vss sg13_lv_nmos w=150u l=0.5u ng=30 as=30p ad=28.5p ps=172u pd=161.4u $ 4 units
xcmdb pcmb pcmb vdd vdd sg13_lv_pmos w=40u l=0.5u ng=5 as=10.6p ad=7.6p ps=62.65u pd=41.9u $ as xcmda
xcmddb dcmb dcmb vdd vdd sg13_lv_pmos w=40u l=0.5u ng=5 as=10.6p ad=7.6p ps=62.65u pd=41.9u $ as xcmdda
xcmoffb pcmb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xcmoffa

* port C sources and common-mode feedback
* Port C sinks only the 4 units of gm3a, so its feedback is a quarter of A's, from a 2:1 mirror.
xsrccp ycp pbias vdd vdd sg13_lv_pmos w=112.9u l=0.5u ng=14 as=23.87p ad=21.45p ps=134.9u pd=118.2u $ 1.9 units
xcascp cp pcas ycp vdd sg13_lv_pmos w=10.75u l=0.13u ng=2 as=3.655p ad=2.042p ps=22.86u pd=11.51u $ as xcasap
xfbcp cp pcmc vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.7u pd=20.95u $ two units of 8 um, range 0 to 4
xsrccn ycn pbias vdd vdd sg13_lv_pmos w=112.9u l=0.5u ng=14 as=23.87p ad=21.45p ps=134.9u pd=118.2u $ as xsrccp
xcascn cn pcas ycn vdd sg13_lv_pmos w=10.75u l=0.13u ng=2 as=3.655p ad=2.042p ps=22.86u pd=11.51u $ as xcasap
xfbcn cn pcmc vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.7u pd=20.95u $ as xfbcp
xcmscp dcmc cp scmcp vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ as xcmsap
xcmrcp pcmc vcm scmcp vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ as xcmsap
xcmtcp scmcp itune vss vss sg13_lv_nmos w=150u l=0.5u ng=30 as=30p ad=28.5p ps=172u pd=161.4u $ 4 units
xcmscn dcmc cn scmcn vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ as xcmsap
xcmrcn pcmc vcm scmcn vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ as xcmsap
xcmtcn scmcn itune vss vss sg13_lv_nmos w=150u l=0.5u ng=30 as=30p ad=28.5p ps=172u pd=161.4u $ 4 units
xcmdc pcmc pcmc vdd vdd sg13_lv_pmos w=40u l=0.5u ng=5 as=10.6p ad=7.6p ps=62.65u pd=41.9u $ mirrors 2:1 into each feedback source
xcmddc dcmc dcmc vdd vdd sg13_lv_pmos w=40u l=0.5u ng=5 as=10.6p ad=7.6p ps=62.65u pd=41.9u $ as xcmdda
xcmoffc pcmc en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xcmoffa

* ladder capacitors
* Device capacitance and the drawn wiring (about 93, 44 and 69 fF a side on A, C and B, extracted) are
* nearly all of C1 to C3, so the MIMs only trim what is left, against 340 fF of tap input a side on B.
xc1 ap an cap_cmim w=1.20u l=1.20u $ C1
xc2 cp cn cap_cmim w=1.90u l=1.90u $ C2, half its schematic trim, as port C's wiring adds 44 fF a side
xc3 outp outn cap_cmim w=1.20u l=1.20u $ C3, a fifth of its schematic trim, 3 ps at slow from the drawn cell's code 31

* disabled hold
xholdap ap enb vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds the port at the reference when disabled
xholdan an enb vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xholdap
xholdoutp outp enb vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xholdap
xholdoutn outn enb vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xholdap

.ends delay_cell
