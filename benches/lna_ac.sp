* lna ac: gain and input match at the pins from 54 to 882 MHz
* a dec sweep need not land on 882 MHz, so that edge runs alone and is appended
Vsrc emfp emfn dc 0 ac 1
Ecentre emfn 0 emfp emfn -0.5
Rsrcp emfp srcp 37.5 noisy=0
Rsrcn emfn srcn 37.5 noisy=0
Cinp srcp probep 10n
Cinn srcn proben 10n
Vprobep probep inp dc 0
Vproben proben inn dc 0
Vsupply vdd 0 {vdd}
Venable en 0 {vdd}
Xdut inp inn outp outn en vdd 0 0 lna
Coutp outp loadp 10n
Coutn outn loadn 10n
Rloadp loadp 0 100 noisy=0
Rloadn loadn 0 100 noisy=0
Cloadp loadp 0 0.3p
Cloadn loadn 0 0.3p

.control
set wr_singlescale
ac dec 40 54e6 882e6
wrdata lna_ac.dat v(inp) v(inn) v(outp) v(outn) i(Vprobep) i(Vproben)
ac lin 1 882e6 882e6
set appendwrite
wrdata lna_ac.dat v(inp) v(inn) v(outp) v(outn) i(Vprobep) i(Vproben)
.endc
.end
