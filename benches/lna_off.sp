* lna off: supply current and pin voltages with EN low
Vsrc emfp emfn dc 0 ac 1
Ecentre emfn 0 emfp emfn -0.5
Rsrcp emfp srcp 37.5 noisy=0
Rsrcn emfn srcn 37.5 noisy=0
Cinp srcp probep 10n
Cinn srcn proben 10n
Vprobep probep inp dc 0
Vproben proben inn dc 0
Vsupply vdd 0 {vdd}
Venable en 0 0
Xdut inp inn outp outn en vdd 0 0 lna
Coutp outp loadp 10n
Coutn outn loadn 10n
Rloadp loadp 0 100 noisy=0
Rloadn loadn 0 100 noisy=0
Cloadp loadp 0 0.3p
Cloadn loadn 0 0.3p

.control
op
let ioff = -1e6 * i(Vsupply)
let vinp = v(inp)
let vinn = v(inn)
let voutp = v(outp)
let voutn = v(outn)
echo "ioff_ua = $&ioff"
echo "vinp_v = $&vinp"
echo "vinn_v = $&vinn"
echo "voutp_v = $&voutp"
echo "voutn_v = $&voutn"
.endc
.end
