* lna headroom: the stacked devices' drain-source and saturation voltages and the levels that set them
* at the corner's own supply; design/lna/headroom.py reads it over mismatch samples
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
op
let m2_vds = abs(@m.xdut.xhalfp.xm2_0.msky130_fd_pr__nfet_01v8[vds])
let m2_vdsat = abs(@m.xdut.xhalfp.xm2_0.msky130_fd_pr__nfet_01v8[vdsat])
echo "m2_vds = $&m2_vds"
echo "m2_vdsat = $&m2_vdsat"
let m1_vds = abs(@m.xdut.xhalfp.xm1_0.msky130_fd_pr__nfet_01v8[vds])
let m1_vdsat = abs(@m.xdut.xhalfp.xm1_0.msky130_fd_pr__nfet_01v8[vdsat])
echo "m1_vds = $&m1_vds"
echo "m1_vdsat = $&m1_vdsat"
let m1c_vds = abs(@m.xdut.xhalfp.xm1c_0.msky130_fd_pr__nfet_01v8[vds])
let m1c_vdsat = abs(@m.xdut.xhalfp.xm1c_0.msky130_fd_pr__nfet_01v8[vdsat])
echo "m1c_vds = $&m1c_vds"
echo "m1c_vdsat = $&m1c_vdsat"
let m4_vds = abs(@m.xdut.xhalfp.xm4_0.msky130_fd_pr__pfet_01v8_lvt[vds])
let m4_vdsat = abs(@m.xdut.xhalfp.xm4_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "m4_vds = $&m4_vds"
echo "m4_vdsat = $&m4_vdsat"
let m2_switch_vds = abs(@m.xdut.xhalfp.xm2_switch_0.msky130_fd_pr__nfet_01v8[vds])
echo "m2_switch_vds = $&m2_switch_vds"
let vpin_v = v(xdut.vpin)
echo "vpin_v = $&vpin_v"
let pin_v = v(inp)
echo "pin_v = $&pin_v"
let vc1_v = v(xdut.vc1)
echo "vc1_v = $&vc1_v"
let vb1_v = v(xdut.vb1)
echo "vb1_v = $&vb1_v"
let vg2_v = v(xdut.vg2)
echo "vg2_v = $&vg2_v"
let vc3_v = v(xdut.vc3)
echo "vc3_v = $&vc3_v"
let x1_v = v(xdut.xhalfp.x1)
echo "x1_v = $&x1_v"
let d1_v = v(xdut.xhalfp.d1)
echo "d1_v = $&d1_v"
let supply_v = v(vdd)
echo "supply_v = $&supply_v"
.endc
.end
