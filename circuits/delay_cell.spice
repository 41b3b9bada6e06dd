* delay_cell: third-order linear-phase OTA-C delay cell, 250 ps near delay code 17 at tt
* after Fig. 12.6.3 of "A CMOS 1Gb/s 5-Tap Transversal Equalizer Based on Inductorless 3rd-Order Delay Cells".

.subckt delay_cell inp inn outp outn en ibias itune vdd vss

* enable
xenbp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum inverter
xenbn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter

* common-mode reference
* Every port is held at vcm, one pair Vgs above a 0.22 V resistor drop, so each tail below a pair keeps
* about that drop at every corner. Two stacked diodes had put the ports at 0.58 V at ff, 1.14 V and 100 C.
xibd ibias ibias vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ takes the 50 uA of ibias
xibm1 pm0 ibias vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ copy of xibd
xibp0 pm0 pm0 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ turns the copy round
xibp1 vcm pm0 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ about 60 uA into the reference stack
xrefdio vcm vcm vcmlo vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ pair replica at the pairs' density near code 31
xrref vcmlo vss vss rppd w=1e-6 l=13.8e-6 b=0 $ 3.6 kohm, 0.22 V at tt

* tune mirror
xtune itune itune vss vss sg13_lv_nmos w=75u l=0.5u ng=15 as=16.12p ad=14.25p ps=93.95u pd=80.7u $ four tail units of 18.75 um, 125 uA at code 16
xtuneoff itune enb vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ pulls the tune gate within 10 mV of vss when disabled, against the 100 uA of the tune DAC

* source reference and cascode bias
* A plain diode sets pbias, because a cascoded one left its cascode out of saturation at ff, 1.14 V and 100 C.
* The cascode gate sits one cascode Vsg below a resistor drop from vdd, which is the sources' Vds.
xpbrep pbias vcm spb vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ pair replica, gives xpbias the tails' Vds
xpbias spb itune vss vss sg13_lv_nmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u $ four tail units
xpdiode pbias pbias vdd vdd sg13_lv_pmos w=192u l=0.5u ng=24 as=38.88p ad=36.48p ps=217.7u pd=201.1u $ four source units of 48 um
xrpc vdd ypc vss rppd w=1e-6 l=7.0e-6 b=0 $ 1.9 kohm, 0.19 V at tt, the sources' Vds
xpcdio pcas pcas ypc vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ one cascode unit at one tail unit
xibm2 ypc ibias vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ code-free current through xrpc, about 75 uA at its Vds
xpcass pcas itune vss vss sg13_lv_nmos w=15u l=0.5u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u $ one tail unit
xpoff pbias en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ shuts the sources when disabled

* input OTA gm0
xin0p an inp s0 vss sg13_lv_nmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u $ gm/ID 16, same width as gm3b
xin0n ap inn s0 vss sg13_lv_nmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u $ as xin0p
xtail0 s0 itune vss vss sg13_lv_nmos w=622.5u l=0.5u ng=125 as=120.1p ad=118.3p ps=683.2u pd=670u $ 33.2 units, trimmed for 0 dB DC gain

* terminations gm2
* The two pairs carry about the current of gm0 at a higher density, so they compress with it and the
* large-signal gain stays within 1% of the small-signal gain at 0.25 Vppd.
xt2ap ap ap s2a vss sg13_lv_nmos w=16.5u l=0.18u ng=8 as=3.754p ad=3.135p ps=24.27u pd=19.54u $ gm2 at A, L 0.18 keeps the gain flat over corners
xt2an an an s2a vss sg13_lv_nmos w=16.5u l=0.18u ng=8 as=3.754p ad=3.135p ps=24.27u pd=19.54u $ as xt2ap
xtail2a s2a itune vss vss sg13_lv_nmos w=206.2u l=0.5u ng=41 as=40.12p ad=40.12p ps=228.5u pd=228.5u $ 11 units
xt2bp outp outp s2b vss sg13_lv_nmos w=23.3u l=0.18u ng=11 as=4.745p ad=4.745p ps=29.9u pd=29.9u $ gm2 at B, less port gds at B than at A
xt2bn outn outn s2b vss sg13_lv_nmos w=23.3u l=0.18u ng=11 as=4.745p ad=4.745p ps=29.9u pd=29.9u $ as xt2bp
xtail2b s2b itune vss vss sg13_lv_nmos w=290.6u l=0.5u ng=58 as=57.11p ad=55.21p ps=325.9u pd=312.5u $ 15.5 units

* gm3a
xin3ap cn ap s3ap vss sg13_lv_nmos w=9.34u l=0.13u ng=4 as=2.475p ad=1.775p ps=16.13u pd=10.86u $ low gm3a with C2 set for the flattest delay
xin3bp cp outp s3ap vss sg13_lv_nmos w=9.34u l=0.13u ng=4 as=2.475p ad=1.775p ps=16.13u pd=10.86u $ as xin3ap
xtail3ap s3ap itune vss vss sg13_lv_nmos w=75u l=0.5u ng=15 as=16.12p ad=14.25p ps=93.95u pd=80.7u $ 4 units
xin3an cp an s3an vss sg13_lv_nmos w=9.34u l=0.13u ng=4 as=2.475p ad=1.775p ps=16.13u pd=10.86u $ as xin3ap
xin3bn cn outn s3an vss sg13_lv_nmos w=9.34u l=0.13u ng=4 as=2.475p ad=1.775p ps=16.13u pd=10.86u $ as xin3ap
xtail3an s3an itune vss vss sg13_lv_nmos w=75u l=0.5u ng=15 as=16.12p ad=14.25p ps=93.95u pd=80.7u $ 4 units

* gm3b
xin3cap ap cp s3ca vss sg13_lv_nmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u $ gm3b = 2 gm2 halves the swing on C
xin3can an cn s3ca vss sg13_lv_nmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u $ as xin3cap
xtail3ca s3ca itune vss vss sg13_lv_nmos w=525u l=0.5u ng=105 as=101.6p ad=99.75p ps=578.1u pd=564.9u $ 28 units
xin3cbp outn cp s3cb vss sg13_lv_nmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u $ as xin3cap
xin3cbn outp cn s3cb vss sg13_lv_nmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u $ as xin3cap
xtail3cb s3cb itune vss vss sg13_lv_nmos w=525u l=0.5u ng=105 as=101.6p ad=99.75p ps=578.1u pd=564.9u $ 28 units

* port A sources and common-mode feedback
* Wide sources keep Vdsat near 0.18 V at slow at code 31, and the cascode hides their drain capacitance
* from the port.
xsrcap yap pbias vdd vdd sg13_lv_pmos w=1752u l=0.5u ng=219 as=334.4p ad=334.4p ps=1845u pd=1845u $ 29.2 units, the sinks at A less the feedback share
xcasap ap pcas yap vdd sg13_lv_pmos w=146u l=0.13u ng=29 as=28.5p ad=28.5p ps=162.4u pd=162.4u $ 5 um per unit
xfbap ap pcma vdd vdd sg13_lv_pmos w=80u l=0.5u ng=10 as=18.2p ad=15.2p ps=104.5u pd=83.8u $ eight units of 8 um, range 0 to 16
xsrcan yan pbias vdd vdd sg13_lv_pmos w=1752u l=0.5u ng=219 as=334.4p ad=334.4p ps=1845u pd=1845u $ as xsrcap
xcasan an pcas yan vdd sg13_lv_pmos w=146u l=0.13u ng=29 as=28.5p ad=28.5p ps=162.4u pd=162.4u $ as xcasap
xfban an pcma vdd vdd sg13_lv_pmos w=80u l=0.5u ng=10 as=18.2p ad=15.2p ps=104.5u pd=83.8u $ as xfbap
xcmsap dcma ap scmap vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ sense pair, one side against vcm
xcmrap pcma vcm scmap vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as xcmsap
xcmtap scmap itune vss vss sg13_lv_nmos w=75u l=0.5u ng=15 as=16.12p ad=14.25p ps=93.95u pd=80.7u $ 4 units
xcmsan dcma an scman vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as xcmsap
xcmran pcma vcm scman vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as xcmsap
xcmtan scman itune vss vss sg13_lv_nmos w=75u l=0.5u ng=15 as=16.12p ad=14.25p ps=93.95u pd=80.7u $ 4 units
xcmda pcma pcma vdd vdd sg13_lv_pmos w=40u l=0.5u ng=5 as=10.6p ad=7.6p ps=62.65u pd=41.9u $ mirrors 1:2 into each feedback source
xcmdda dcma dcma vdd vdd sg13_lv_pmos w=40u l=0.5u ng=5 as=10.6p ad=7.6p ps=62.65u pd=41.9u $ dummy diode, gives the sense device the Vds of its partner
xcmoffa pcma en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ shuts the feedback sources when disabled

* port B sources and common-mode feedback
xsrcbp ybp pbias vdd vdd sg13_lv_pmos w=900u l=0.5u ng=112 as=174p ad=171p ps=963.5u pd=942.8u $ 15 units, the sinks at B less the feedback share
xcasbp outp pcas ybp vdd sg13_lv_pmos w=75u l=0.13u ng=15 as=15p ad=15p ps=86u pd=86u $ as xcasap
xfbbp outp pcmb vdd vdd sg13_lv_pmos w=80u l=0.5u ng=10 as=18.2p ad=15.2p ps=104.5u pd=83.8u $ as xfbap
xsrcbn ybn pbias vdd vdd sg13_lv_pmos w=900u l=0.5u ng=112 as=174p ad=171p ps=963.5u pd=942.8u $ as xsrcbp
xcasbn outn pcas ybn vdd sg13_lv_pmos w=75u l=0.13u ng=15 as=15p ad=15p ps=86u pd=86u $ as xcasap
xfbbn outn pcmb vdd vdd sg13_lv_pmos w=80u l=0.5u ng=10 as=18.2p ad=15.2p ps=104.5u pd=83.8u $ as xfbap
xcmsbp dcmb outp scmbp vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as xcmsap
xcmrbp pcmb vcm scmbp vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as xcmsap
xcmtbp scmbp itune vss vss sg13_lv_nmos w=75u l=0.5u ng=15 as=16.12p ad=14.25p ps=93.95u pd=80.7u $ 4 units
xcmsbn dcmb outn scmbn vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as xcmsap
xcmrbn pcmb vcm scmbn vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as xcmsap
xcmtbn scmbn itune vss vss sg13_lv_nmos w=75u l=0.5u ng=15 as=16.12p ad=14.25p ps=93.95u pd=80.7u $ 4 units
xcmdb pcmb pcmb vdd vdd sg13_lv_pmos w=40u l=0.5u ng=5 as=10.6p ad=7.6p ps=62.65u pd=41.9u $ as xcmda
xcmddb dcmb dcmb vdd vdd sg13_lv_pmos w=40u l=0.5u ng=5 as=10.6p ad=7.6p ps=62.65u pd=41.9u $ as xcmdda
xcmoffb pcmb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xcmoffa

* port C sources and common-mode feedback
* Port C sinks only the 4 units of gm3a, so its feedback is a quarter of A's, from a 2:1 mirror.
xsrccp ycp pbias vdd vdd sg13_lv_pmos w=129u l=0.5u ng=16 as=26p ad=26p ps=145.5u pd=145.5u $ 2.15 units
xcascp cp pcas ycp vdd sg13_lv_pmos w=10.75u l=0.13u ng=2 as=3.655p ad=2.042p ps=22.86u pd=11.51u $ as xcasap
xfbcp cp pcmc vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.7u pd=20.95u $ two units of 8 um, range 0 to 4
xsrccn ycn pbias vdd vdd sg13_lv_pmos w=129u l=0.5u ng=16 as=26p ad=26p ps=145.5u pd=145.5u $ as xsrccp
xcascn cn pcas ycn vdd sg13_lv_pmos w=10.75u l=0.13u ng=2 as=3.655p ad=2.042p ps=22.86u pd=11.51u $ as xcasap
xfbcn cn pcmc vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.7u pd=20.95u $ as xfbcp
xcmscp dcmc cp scmcp vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as xcmsap
xcmrcp pcmc vcm scmcp vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as xcmsap
xcmtcp scmcp itune vss vss sg13_lv_nmos w=75u l=0.5u ng=15 as=16.12p ad=14.25p ps=93.95u pd=80.7u $ 4 units
xcmscn dcmc cn scmcn vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as xcmsap
xcmrcn pcmc vcm scmcn vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as xcmsap
xcmtcn scmcn itune vss vss sg13_lv_nmos w=75u l=0.5u ng=15 as=16.12p ad=14.25p ps=93.95u pd=80.7u $ 4 units
xcmdc pcmc pcmc vdd vdd sg13_lv_pmos w=40u l=0.5u ng=5 as=10.6p ad=7.6p ps=62.65u pd=41.9u $ mirrors 2:1 into each feedback source
xcmddc dcmc dcmc vdd vdd sg13_lv_pmos w=40u l=0.5u ng=5 as=10.6p ad=7.6p ps=62.65u pd=41.9u $ as xcmdda
xcmoffc pcmc en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xcmoffa

* ladder capacitors
* Device capacitance is nearly all of C1 and most of C2, so the values were trimmed in simulation for
* 250 ps and the flattest delay with 240 fF of tap input and wire on each side of port B.
xc1 ap an cap_cmim w=1.20u l=1.20u $ C1
xc2 cp cn cap_cmim w=2.69u l=2.69u $ C2
xc3 outp outn cap_cmim w=3.00u l=3.00u $ C3

* disabled hold
xholdap ap enb vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds the port at the reference when disabled
xholdan an enb vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xholdap
xholdoutp outp enb vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xholdap
xholdoutn outn enb vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xholdap

.ends delay_cell
