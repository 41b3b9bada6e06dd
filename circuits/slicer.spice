* slicer: degenerated preamplifier with a threshold pair, StrongARM latch, buffered set-reset output

.subckt slicer inp inn refp refn ck q qb vdd vss

* preamplifier
* Each device has its own rppd to vss instead of a shared tail, so the differential transconductance
* is close to 1/R of the degeneration whatever the common mode of its gates. The threshold pair is a
* copy of the input pair, which keeps the threshold equal to v(refp)-v(refn) within about 10% for an
* input common mode of 0.55 to 0.75 V. A tail current source has no headroom under a 0.55 V input.
xprein on inp sin vss sg13_lv_nmos w=8u l=0.26u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ gm/ID near 15 at 40 to 60 uA, 3.8 mV Pelgrom sigma per pair
xpreinn op inn sinn vss sg13_lv_nmos w=8u l=0.26u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xprerefp op refp srefp vss sg13_lv_nmos w=8u l=0.26u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ copy of the input pair
xprerefn on refn srefn vss sg13_lv_nmos w=8u l=0.26u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xdegin sin vss vss rppd w=1u l=15u b=0 $ about 4 kohm, gm R near 3 so the threshold gain stays within 0.93 to 1.12
xdeginn sinn vss vss rppd w=1u l=15u b=0
xdegrefp srefp vss vss rppd w=1u l=15u b=0
xdegrefn srefn vss vss rppd w=1u l=15u b=0
xloadp vdd op vss rppd w=1u l=19u b=0 $ about 5 kohm, gain 0.7 to 0.8 and op/on at 0.55 to 0.85 V for the latch pair
xloadn vdd on vss rppd w=1u l=19u b=0

* clocked tail
xtail tail ck vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ keeps the tail node under 10 mV at the peak current of the pair

* latch input pair
xinp dn op tail vss sg13_lv_nmos w=6u l=0.26u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ 4.4 mV Pelgrom sigma, 6 mV at the slicer input
xinn dp on tail vss sg13_lv_nmos w=6u l=0.26u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* regenerative latch
xnlatn latn latp dn vss sg13_lv_nmos w=3u l=0.18u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ L 0.18 has a lower threshold than 0.13 in this kit, which speeds the slow corner
xnlatp latp latn dp vss sg13_lv_nmos w=3u l=0.18u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ as xnlatn
xplatn latn latp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ wider pmos only added load on latn/latp
xplatp latp latn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ as xplatn

* reset
xrstln latn ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ restores latn within the 500 ps reset phase at the slow corner
xrstlp latp ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xrstln
xrstdn dn ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrstdp dp ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch node buffers
* Every gate on latn/latp must see the same load whatever the previous decision. A set-reset latch
* tied to latn/latp directly gave 17 mV of hysteresis, so each side is buffered by a small inverter.
xbufnn setn latn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ smallest load on latn
xbufnp setn latn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbufpn setp latp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ smallest load on latp
xbufpp setp latp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvnn setnb setn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the 2 um pull-up of q
xinvnp setnb setn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvpn setpb setp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the 2 um pull-up of qb
xinvpp setpb setp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output drivers
xqup q setnb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ q high when inp wins
xqdown q setp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ q low when inn wins
xqbup qb setpb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqbdown qb setn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* keeper
* Holds q/qb through the reset phase while every driver is off. Long and narrow, so the drivers
* overcome it in a few ps.
xkeepqn q qb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkeepqp q qb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkeepqbn qb q vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkeepqbp qb q vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends slicer
