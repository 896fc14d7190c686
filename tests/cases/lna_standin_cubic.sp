* lna stand-in: matched 75 ohm input and a cubic output, out = 10 v - 200 v^3 of the differential pin voltage
.subckt lna inp inn outp outn en vdd vss vsub
Rtermp inp vss 37.5
Rtermn inn vss 37.5
Bout outp vss V = 10 * v(inp, inn) - 200 * v(inp, inn) ^ 3
Vout outn vss 0
.ends
