* lna iip2: tones at 396 and 402 MHz, -30 dBm available each from 75 ohm, sum product at 798 MHz
* each tone's EMF is sqrt(8 * 75 ohm * P); 50 ns to settle, then one 166.67 ns window, a period of 6 MHz
* 100 ps steps and 50 ns to settle read at most 0.16 dB above 10 ps and 300 ns on four tt samples, 14 times faster
* KLU for this transient; noise analysis cannot run under it, so it stays out of the shared options
.option klu
.param amplitude=0.0244949
Vtone1 emfp mid dc 0 sin(0 {amplitude} 396e6)
Vtone2 mid emfn dc 0 sin(0 {amplitude} 402e6)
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
tran 100p 217n 0 100p
let out = v(outp) - v(outn)
wrdata lna_iip2.dat out
.endc
.end
