* gilbert: one tap multiplier, tap on the lower pair, weight on the quad

.subckt gilbert xp xn wp wn sump sumn vtail vss

* split tail
* 0.5 mA each at about 2 uA/um, where vdss is near its floor (0.15 V at slow)
xtailp sp vtail vss vss sg13_lv_nmos w=240u l=0.26u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u
xtailn sn vtail vss vss sg13_lv_nmos w=240u l=0.26u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u

* source degeneration
* about 460 ohm, for a linear lower pair up to about 0.5 Vppd
xrdeg sp sn vss rppd w=2u l=3.3u b=0

* lower pair
* 0.5 mA each at about 3 uA/um, wide so that its Vgs leaves the tail 0.21 V at slow with 0.7 V inputs
xlowp ap xp sp vss sg13_lv_nmos w=160u l=0.13u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u
xlown an xn sn vss sg13_lv_nmos w=160u l=0.13u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u

* quad
* up to 0.5 mA each at 8 uA/um, L=0.13 for a lower vdss at full scale than L=0.26 gives
xquad1 sump wp ap vss sg13_lv_nmos w=64u l=0.13u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
xquad2 sumn wn ap vss sg13_lv_nmos w=64u l=0.13u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
xquad3 sumn wp an vss sg13_lv_nmos w=64u l=0.13u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
xquad4 sump wn an vss sg13_lv_nmos w=64u l=0.13u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u

.ends gilbert
