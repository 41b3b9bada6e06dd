* slicer: degenerated preamplifier with a threshold pair, StrongARM latch, buffered set-reset output

.subckt slicer inp inn refp refn ck q qb vdd vss

* preamplifier
* Each device has its own rppd to vss instead of a shared tail, so the differential transconductance
* is close to 1/R of the degeneration whatever the common mode of its gates. The threshold pair is a
* copy of the input pair, which keeps the threshold equal to v(refp)-v(refn) within about 10% for an
* input common mode of 0.55 to 0.75 V. A tail current source has no headroom under a 0.55 V input.
xprein cn inp sin vss sg13_lv_nmos w=8u l=0.26u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 60 to 70 uA, 3.8 mV Pelgrom sigma per pair; 12 um added 5 fF of input load for nothing
xpreinn cp inn sinn vss sg13_lv_nmos w=8u l=0.26u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xprerefp cp refp srefp vss sg13_lv_nmos w=8u l=0.26u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ copy of the input pair
xprerefn cn refn srefn vss sg13_lv_nmos w=8u l=0.26u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xdegin sin vss vss rppd w=2u l=15u b=0 $ about 2 kohm, half the first sizing for the bandwidth at op/on; the threshold gain stays within 0.96 to 1.11
xdeginn sinn vss vss rppd w=2u l=15u b=0
xdegrefp srefp vss vss rppd w=2u l=15u b=0
xdegrefn srefn vss vss rppd w=2u l=15u b=0
xloadp vdd op vss rppd w=2u l=19u b=0 $ about 2.5 kohm, op/on at 0.76 V (slow) to 0.92 V (fast); the previous decision's kick on op/on fades in half the time
xloadn vdd on vss rppd w=2u l=19u b=0

* cascode
* The latch pair's tail pulls op and on down by about 0.3 V when the clock rises. Without the cascode
* that step reached the inputs through the drain capacitance of the input pair as 9 to 18 mV of kickback.
xcasp op vcas cp vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ as wide as the pair it covers; cp/cn sit 0.19 to 0.34 V above the degeneration
xcasn on vcas cn vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xcasbiast vdd vcas vss rppd w=0.5u l=10u b=0 $ vcas at six sevenths of vdd (0.97 to 1.07 V) for 33 uA at tt
xcasbiasb vcas vss vss rppd w=0.5u l=60u b=0
xcasdecap vss vcas vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ holds vcas against the clock step that both cascodes couple onto it

* clocked tail
xtail tail ck vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ keeps the tail node under 10 mV at the peak current of the pair

* latch input pair
xinp dn op tail vss sg13_lv_nmos w=12u l=0.26u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ twice the 6 um pair, 30 ps faster at slow, 3.1 mV Pelgrom sigma
xinn dp on tail vss sg13_lv_nmos w=12u l=0.26u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* regenerative latch
xnlatn latn latp dn vss sg13_lv_nmos w=3u l=0.18u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ L 0.18 has a lower threshold than 0.13 in this kit, which speeds the slow corner
xnlatp latp latn dp vss sg13_lv_nmos w=3u l=0.18u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ as xnlatn
xplatn latn latp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ wider pmos only added load on latn/latp
xplatp latp latn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ as xplatn

* reset
xrstln latn ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 um left a node a few mV low after 500 ps once wired, and the slicer repeated its last decision
xrstlp latp ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xrstln
xrstdn dn ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrstdp dp ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* latch node buffers
* Every gate on latn/latp must see the same load whatever the previous decision. A set-reset latch
* tied to latn/latp directly gave 17 mV of hysteresis, so each side is buffered by a small inverter.
xbufnn setn latn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the smallest, as the wiring of setn outweighs the gate load that it adds to latn
xbufnp setn latn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbufpn setp latp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xbufnn
xbufpp setp latp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvnn setnb setn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the 4 um pull-up of q
xinvnp setnb setn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xinvpn setpb setp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the 4 um pull-up of qb
xinvpp setpb setp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* output drivers
xqup q setnb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ q high when inp wins
xqdown q setp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ q low when inn wins
xqbup qb setpb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xqbdown qb setn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* keeper
* Holds q/qb through the reset phase while every driver is off. Long and narrow, so the drivers
* overcome it in a few ps.
xkeepqn q qb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkeepqp q qb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkeepqbn qb q vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkeepqbp qb q vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends slicer
