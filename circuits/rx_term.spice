* Receive termination with pad ESD, halving the pad signal at x0

.subckt rx_term padp padn x0p x0n vdd vss

* 50 ohm per side as two 25 ohm halves, x0 at the middle
* x0 sees half the pad signal from 18.75 ohm (25 ohm beside 25 ohm plus the 50 ohm line).
* Width 12 um at L 0.885 um is 25.0 ohm at tt in simulation, with the heads about a third of it;
* twice the width of a single 50 ohm leg keeps the same head share and current density.
xrtpa padp x0p vss rppd w=12e-6 l=0.885e-6 b=0
xrtpb x0p cm vss rppd w=12e-6 l=0.885e-6 b=0
xrtna padn x0n vss rppd w=12e-6 l=0.885e-6 b=0
xrtnb x0n cm vss rppd w=12e-6 l=0.885e-6 b=0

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
