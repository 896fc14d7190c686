* noiseless current-output amplifier into two noisy 100 ohm loads, gain 3.0 from the source EMF
Vsource emfp emfn dc 0 ac 1
Rsourcep emfp inp 37.5 noisy=0
Rsourcen emfn inn 37.5 noisy=0
Rinputp inp 0 37.5 noisy=0
Rinputn inn 0 37.5 noisy=0
Gp 0 outp inp 0 0.06
Gn 0 outn inn 0 0.06
Rloadp outp 0 100
Rloadn outn 0 100
.control
option temp=16.85
noise v(outp,outn) Vsource lin 1 100e6 100e6
setplot noise1
let added = inoise_spectrum^2/(4*1.380649e-23*290*75)
echo "load_noise_factor $&added"
.endc
.end
