* lna stand-in: noisy 75 ohm termination, each pin through a noiseless 1 kohm and 1 pF low-pass into 50 mS
.subckt lna inp inn outp outn en vdd vss vsub
Rtermp inp vss 37.5
Rtermn inn vss 37.5
Rfilterp inp filterp 1k noisy=0
Rfiltern inn filtern 1k noisy=0
Cfilterp filterp vss 1p
Cfiltern filtern vss 1p
Gp vss outp filterp vss 50m
Gn vss outn filtern vss 50m
Rholdp outp vss 1Meg noisy=0
Rholdn outn vss 1Meg noisy=0
.ends
