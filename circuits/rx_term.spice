* Receive termination with pad ESD

.subckt rx_term padp padn vdd vss

* 50 ohm per side
* Width 6 um carries the 2 mA signal current with room to spare. The length is set by simulation
* (49.9 ohm at tt), because the two heads add 12 ohm to the 39 ohm of the sheet alone.
xrtp padp cm vss rppd w=6e-6 l=0.885e-6 b=0
xrtn padn cm vss rppd w=6e-6 l=0.885e-6 b=0

* Common-mode divider
* 2.99 k over 4.18 k puts cm at 0.70 V and draws 0.17 mA at 1.2 V.
xrtop vdd cm vss rppd w=1e-6 l=11.35e-6 b=0
xrbot cm vss vss rppd w=1e-6 l=16e-6 b=0

* Common-mode decoupling
* 4.1 pF is 40 ohm at 1 GHz and, with the divider's 1.75 k, filters supply noise above 23 MHz.
xcdec cm vss cap_cmim w=52e-6 l=52e-6

* Pad ESD
xesdpu vdd padp vss diodevdd_2kv
xesdpd vdd padp vss diodevss_2kv
xesdnu vdd padn vss diodevdd_2kv
xesdnd vdd padn vss diodevss_2kv

.ends rx_term
