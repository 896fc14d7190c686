* lna stand-in: the 75 ohm stand-in with a noiseless termination, so nothing in the cell makes noise
.subckt lna inp inn outp outn en vdd vss vsub
Rtermp inp vss 37.5 noisy=0
Rtermn inn vss 37.5 noisy=0
Gp vss outp inp vss 50m
Gn vss outn inn vss 50m
Rholdp outp vss 1Meg noisy=0
Rholdn outn vss 1Meg noisy=0
.ends
