* lna noise: noise referred to the source EMF from 54 to 882 MHz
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
noise v(outp,outn) Vsrc dec 40 54e6 882e6
setplot noise1
wrdata lna_noise.dat inoise_spectrum onoise_spectrum
destroy all
noise v(outp,outn) Vsrc lin 1 882e6 882e6
setplot noise1
set appendwrite
wrdata lna_noise.dat inoise_spectrum onoise_spectrum
.endc
.end
