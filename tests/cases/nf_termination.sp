* matched 75 ohm termination behind a noiseless 75 ohm source: the noise factor is 1 + T/290 K
Vsource emf 0 dc 0 ac 1
Rsource emf in 75 noisy=0
Rtermination in 0 75
.control
foreach celsius 27 85
  option temp=$celsius
  noise v(in) Vsource lin 1 100e6 100e6
  setplot noise1
  let factor = 1 + inoise_spectrum^2/(4*1.380649e-23*290*75)
  let nf_db = 10*log10(factor)
  echo "nf_termination $celsius $&nf_db"
  destroy all
end
.endc
.end
