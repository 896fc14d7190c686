* lna wake: the output amplitude of a -40 dBm tone at 400 MHz after EN rises, from four transients
* The first run keeps EN high and gives the final amplitude. The others are the first wake after VDD
* rises from 0 V (every capacitor empty, EN after the VDD-to-EN delay), a wake from the EN-low
* operating point, and a re-wake after 200 ns of power-down. The post script reads the four traces.
* the VDD-to-EN delay of the first wake is 30 us, written out in its tran line
* Steps of 200 ps read the settle times of steps of 100 ps within 1 ns at tt, ss and ff, in half the time.
* KLU for this transient; noise analysis cannot run under it, so it stays out of the shared options
.option klu
.param amplitude=7.74597m
.param supply_on=1
.param tone_start=0
.param start_on=1
.param middle_on=1
.param first_edge=100n
.param second_edge=300n
Vtone emfp emfn dc 0 sin(0 {amplitude} 400e6 {tone_start})
Ecentre emfn 0 emfp emfn -0.5
Rsrcp emfp srcp 37.5 noisy=0
Rsrcn emfn srcn 37.5 noisy=0
Cinp srcp inp 10n
Cinn srcn inn 10n
Vsupply vdd 0 pwl(0 {vdd * supply_on} 1u {vdd})
Venable en 0 pwl(0 {vdd * start_on} {first_edge} {vdd * start_on} {first_edge + 1n} {vdd * middle_on} {second_edge} {vdd * middle_on} {second_edge + 1n} {vdd})
Xdut inp inn outp outn en vdd 0 0 lna
Coutp outp loadp 10n
Coutn outn loadn 10n
Rloadp loadp 0 100 noisy=0
Rloadn loadn 0 100 noisy=0
Cloadp loadp 0 0.3p
Cloadn loadn 0 0.3p

.control
set wr_singlescale
tran 200p 400n 0 200p
wrdata lna_wake_final.dat v(outp)-v(outn) v(en)

alterparam start_on=0
reset
tran 200p 5.1u 0 200p
wrdata lna_wake_long.dat v(outp)-v(outn) v(en)

alterparam start_on=1
alterparam middle_on=0
reset
tran 200p 5.3u 0 200p
wrdata lna_wake_rewake.dat v(outp)-v(outn) v(en)

* the tone starts 100 ns before EN, so the steps are short only from there
alterparam supply_on=0
alterparam start_on=0
alterparam middle_on=0
alterparam first_edge=1u
alterparam second_edge=30u
alterparam tone_start=29.9u
reset
tran 200p 35u 29.8u 200p uic
wrdata lna_wake_first.dat v(outp)-v(outn) v(en)
.endc
.end
