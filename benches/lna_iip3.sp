* lna iip3: tones at 400 and 406 MHz, -30 dBm and then -24 dBm available each from 75 ohm
* the amplitude is each tone's EMF, sqrt(8 * 75 ohm * P); the post script reads the two traces
* KLU for this transient; noise analysis cannot run under it, so it stays out of the shared options
.option klu
.param amplitude=0.0244949
Vtone1 emfp mid dc 0 sin(0 {amplitude} 400e6)
Vtone2 mid emfn dc 0 sin(0 {amplitude} 406e6)
Ecentre emfn 0 emfp emfn -0.5
Rsrcp emfp srcp 37.5 noisy=0
Rsrcn emfn srcn 37.5 noisy=0
Cinp srcp inp 10n
Cinn srcn inn 10n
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
tran 100p 600n 0 100p
let out = v(outp) - v(outn)
wrdata lna_iip3_low.dat out
alterparam amplitude=0.0488737
reset
tran 100p 600n 0 100p
let out = v(outp) - v(outn)
wrdata lna_iip3_high.dat out
.endc
.end
