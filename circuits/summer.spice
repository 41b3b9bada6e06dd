* summer: five Gilbert taps into the M3/R1 TIA, drawn as one cell

.include gilbert.spice
.include tia.spice

.subckt summer x0p x0n x1p x1n x2p x2n x3p x3n x4p x4n w0p w0n w1p w1n w2p w2n w3p w3n w4p w4n
+ outp outn ibias vdd vss

* taps
* The tail gates sit on the ibias diode inside the TIA.
xtap0 x0p x0n w0p w0n sump sumn ibias vss gilbert
xtap1 x1p x1n w1p w1n sump sumn ibias vss gilbert
xtap2 x2p x2n w2p w2n sump sumn ibias vss gilbert
xtap3 x3p x3n w3p w3n sump sumn ibias vss gilbert
xtap4 x4p x4n w4p w4n sump sumn ibias vss gilbert

* transimpedance load
xtia sump sumn outp outn ibias vdd vss tia

.ends summer
