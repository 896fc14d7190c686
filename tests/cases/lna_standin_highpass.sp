* lna stand-in: noisy 75 ohm termination, each pin through a 1 pF and noiseless 1 kohm high-pass into 50 mS
.subckt lna inp inn outp outn en vdd vss vsub
Rtermp inp vss 37.5
Rtermn inn vss 37.5
Cfilterp inp filterp 1p
Cfiltern inn filtern 1p
Rfilterp filterp vss 1k noisy=0
Rfiltern filtern vss 1k noisy=0
Gp vss outp filterp vss 50m
Gn vss outn filtern vss 50m
Rholdp outp vss 1Meg noisy=0
Rholdn outn vss 1Meg noisy=0
.ends
