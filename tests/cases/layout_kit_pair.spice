* layout kit test: a pair on a tail inside a wrapper, with a resistor and a MIM capacitor
.subckt pair inp inn outp outn tail vss
xm1 outp inp tail vss sg13_lv_nmos w=4u l=0.13u ng=4
xm2 outn inn tail vss sg13_lv_nmos w=4u l=0.13u ng=4
.ends

.subckt block inp inn outp outn bias vdd vss
xpair inp inn outp outn tail vss pair
xtail tail bias vss vss sg13_lv_nmos w=8u l=0.5u ng=2
xrl outp vdd vss rppd w=1u l=5u
xcc outp outn cap_cmim w=5u l=5u
.ends
