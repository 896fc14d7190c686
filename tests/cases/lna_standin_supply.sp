* lna stand-in: 2.5 mS times v(EN) and 3.6 Mohm from VDD to VSS; pins held at fractions of VDD and EN
.subckt lna inp inn outp outn en vdd vss vsub
Genable vdd vss en vss 2.5m
Rleak vdd vss 3.6Meg
Einp inp vss vdd vss 0.5
Einn inn vss vdd vss 0.4
Eoutp outp vss vdd vss 0.7
Eoutn outn vss en vss 0.3
.ends
