* gilbert: one tap multiplier, tap on the lower pair, weight on the quad

.subckt gilbert xp xn wp wn sump sumn vtail vss

* split tail
* 1 mA each at about 2 uA/um, where vdss is near its floor (0.15 V at slow)
xtailp sp vtail vss vss sg13_lv_nmos w=480u l=0.26u ng=48 as=94.2p ad=91.2p ps=518.84u pd=498.24u
xtailn sn vtail vss vss sg13_lv_nmos w=480u l=0.26u ng=48 as=94.2p ad=91.2p ps=518.84u pd=498.24u

* source degeneration
* about 230 ohm, so that gm*Rdeg/2 stays near 2 with the doubled pair, as with the single-width one
xrdeg sp sn vss rppd w=4u l=3.3u b=0
* about 0.5 pF, a zero near 1.3 GHz that lifts the tap's Gm where the summing node rolls off
* The zero follows the passive corner, so it lifts most at slow. More capacitance peaks above 1 dB
* at ff with slow passives.
xcdeg sp sn cap_cmim w=18.5u l=18.5u

* lower pair
* 1 mA each at about 2.8 uA/um, wide so that its Vgs leaves the tail 50 mV above saturation at ss,
* 1.14 V and -20 C
xlowp ap xp sp vss sg13_lv_nmos w=352u l=0.13u ng=40 as=69.52p ad=66.88p ps=385.4u pd=367.2u
xlown an xn sn vss sg13_lv_nmos w=352u l=0.13u ng=40 as=69.52p ad=66.88p ps=385.4u pd=367.2u

* quad
* up to 1 mA each at 8 uA/um, the density of the tap DAC's replica, and L=0.13 for a lower vdss at
* full scale than L=0.26 gives
xquad1 sump wp ap vss sg13_lv_nmos w=128u l=0.13u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u
xquad2 sumn wn ap vss sg13_lv_nmos w=128u l=0.13u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u
xquad3 sumn wp an vss sg13_lv_nmos w=128u l=0.13u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u
xquad4 sump wn an vss sg13_lv_nmos w=128u l=0.13u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u

.ends gilbert
