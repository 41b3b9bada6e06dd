slicer_resolve: slicer resolving a 1 mV input of either sign under the lane's drive and load

* Drive at each corner, told apart by its supply
* 0.594 V and 519 ohm a side are the TIA output common mode and low-frequency output resistance at
* tt (0.636 V and 623 ohm at slow, 0.564 V and 427 ohm at fast), as in the offset bench. The threshold
* DAC at code 0, from an operating point and AC run of thr_dac alone with its 50 uA bias, puts refp and
* refn at 0.649 V (0.701 at slow, 0.602 at fast) behind 2291 ohm each (2539, 2059) to a node shared
* through 1209 ohm (1511, 1026), its DC output resistance. Its switches and decoupling capacitor add
* 1.41 pF a side at 1 GHz (1.49, 1.36), which holds the threshold against the kickback: without them
* a 1 mV input resolved 6 ps sooner at slow.
.param slow = {vdd < 1.17}
.param fast = {vdd > 1.23}
.param tia_cm = {slow ? 0.636 : fast ? 0.564 : 0.594}
.param tia_ohm = {slow ? 623 : fast ? 427 : 519}
.param ref_v = {slow ? 0.7013 : fast ? 0.6022 : 0.6494}
.param ref_ohm = {slow ? 2539 : fast ? 2059 : 2291}
.param ref_shared_ohm = {slow ? 1511 : fast ? 1026 : 1209}
.param ref_cap = {slow ? 1.49p : fast ? 1.36p : 1.41p}
.param half_mv = 0.5m

* supplies
vvdd vdd 0 {vdd}
vaux vdd_aux 0 {vdd}

* 1 GHz clock, 50 ohm source with 30 ps edges
* The blocks bench's inverter pair stands for the last stages of the clock buffer. A clock straight
* from the source has a sharper edge at ck and resolved 8 ps sooner at slow.
vck ck_src 0 pulse(0 {vdd} 0.2n 30p 30p 470p 1n)
rck ck_src ck_in 50
xck1n ck_mid ck_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xck1p ck_mid ck_in vdd_aux vdd_aux sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xck2n ck ck_mid 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xck2p ck ck_mid vdd_aux vdd_aux sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xwireck ck 0 cparasitic c=10f

* input, +1 mV at odd clock edges (the first at 0.2 ns) and -1 mV at even ones
* Each step lies in the middle of the reset phase, with 50 ps edges, so the decisions alternate and q
* moves at every edge.
vinp inp_src 0 pwl(0 {tia_cm+half_mv} 0.95n {tia_cm+half_mv} 1n {tia_cm-half_mv} 1.95n {tia_cm-half_mv}
+ 2n {tia_cm+half_mv} 2.95n {tia_cm+half_mv} 3n {tia_cm-half_mv} 3.95n {tia_cm-half_mv} 4n {tia_cm+half_mv})
vinn inn_src 0 pwl(0 {tia_cm-half_mv} 0.95n {tia_cm-half_mv} 1n {tia_cm+half_mv} 1.95n {tia_cm+half_mv}
+ 2n {tia_cm-half_mv} 2.95n {tia_cm-half_mv} 3n {tia_cm+half_mv} 3.95n {tia_cm+half_mv} 4n {tia_cm-half_mv})
rinp inp_src inp {tia_ohm}
rinn inn_src inn {tia_ohm}
xwireinp inp 0 cparasitic c=16f
xwireinn inn 0 cparasitic c=16f

* threshold at code 0
vref ref_src 0 {ref_v}
rrefshared ref_src ref_mid {ref_shared_ohm}
rrefp ref_mid refp {ref_ohm}
rrefn ref_mid refn {ref_ohm}
crefp refp 0 {ref_cap}
crefn refn 0 {ref_cap}

* slicer
xdut inp inn refp refn ck q qb vdd 0 slicer

* load: the retiming flop's input stage on each output, and its wire
xloadqn qload q 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xloadqp qload q vdd_aux vdd_aux sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xloadqbn qbload qb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xloadqbp qbload qb vdd_aux vdd_aux sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwireq q 0 cparasitic c=5f
xwireqb qb 0 cparasitic c=5f

.control
save v(ck) v(q) v(vdd)
tran 1p 4.25n

* Clock edges 3 and 4 (2.2 and 3.2 ns) follow an earlier decision of the other sign. After edge 3
* (+1 mV) q must rise and after edge 4 (-1 mV) fall. A wrong decision leaves q still, so its crossing
* comes a period later or never, and the run fails.
let supply = v(vdd)[0]
let known = abs(supply - 1.2) lt 1e-3 or abs(supply - 1.14) lt 1e-3 or abs(supply - 1.26) lt 1e-3
if known eq 0
  echo "error: the drive is set for 1.14, 1.2 and 1.26 V only, not for $&supply V"
else
  let half = supply / 2
  meas tran ck_edge3 when v(ck)=$&half rise=3
  meas tran ck_edge4 when v(ck)=$&half rise=4
  meas tran q_rise when v(q)=$&half rise=1 td=$&ck_edge3
  meas tran q_fall when v(q)=$&half fall=1 td=$&ck_edge4
  let resolve_rise_ps = (q_rise - ck_edge3) * 1e12
  let resolve_fall_ps = (q_fall - ck_edge4) * 1e12
  let resolve_ps = (resolve_fall_ps gt resolve_rise_ps) * resolve_fall_ps + (resolve_fall_ps le resolve_rise_ps) * resolve_rise_ps
  print resolve_fall_ps resolve_rise_ps resolve_ps
end
.endc
