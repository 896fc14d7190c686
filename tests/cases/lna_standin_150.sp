* lna stand-in: 150 ohm across the input as two noisy 75 ohm halves, 50 mS from each pin into its output
.subckt lna inp inn outp outn en vdd vss vsub
Rtermp inp vss 75
Rtermn inn vss 75
Gp vss outp inp vss 50m
Gn vss outn inn vss 50m
Rholdp outp vss 1Meg noisy=0
Rholdn outn vss 1Meg noisy=0
.ends
