* gilbert: one tap multiplier, tap on the lower pair, weight on the quad

.subckt gilbert xp xn wp wn sump sumn vtail vss

* split tail
* 0.5 mA each near 5 uA/um (L=0.26), so Vdsat stays near 0.14 V below s at 0.22 V
xtailp sp vtail vss vss sg13_lv_nmos w=120u l=0.26u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u
xtailn sn vtail vss vss sg13_lv_nmos w=120u l=0.26u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u

* source degeneration
* about 460 ohm, Gm near 2.3 mS from gm 5.8 mS, for a linear lower pair up to about 0.5 Vppd
xrdeg sp sn vss rppd w=2u l=3.3u b=0

* lower pair
* 0.5 mA each at about 10 uA/um (L=0.26), Vgs near 0.48 V with body effect, leaving s at 0.22 V with x at 0.7 V
xlowp ap xp sp vss sg13_lv_nmos w=48u l=0.26u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u
xlown an xn sn vss sg13_lv_nmos w=48u l=0.26u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u

* quad
* 0.25 to 0.5 mA each at up to 12.5 uA/um (L=0.26), narrow because every drain loads the summing node
xquad1 sump wp ap vss sg13_lv_nmos w=40u l=0.26u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xquad2 sumn wn ap vss sg13_lv_nmos w=40u l=0.26u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xquad3 sumn wp an vss sg13_lv_nmos w=40u l=0.26u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xquad4 sump wn an vss sg13_lv_nmos w=40u l=0.26u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

.ends gilbert
