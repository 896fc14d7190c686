* two fingers, a dummy tied to S and a shorted device, written as Magic writes a cell
.subckt two_fingers D G S B
X0 D__label3xt0 G__label0xt0 S__label2xt0 B sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0.3 ps=2.2 w=1 l=0.15
X1 S__label2xt1 G__label0xt1 D__label3xt0 B sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0.3 ps=2.2 w=1 l=0.15
X2 S__label2xt2 S__label2xt3 S__label2xt4 B sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0 ps=0 w=1 l=0.15
X3 D__label3xt0 G__label0xt2 D__label3xt0 B sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0 ps=0 w=1 l=0.15
Rw0 G G__label0xn1 10
Rw1 G__label0xn1 G__label0xt0 100
Rw2 G__label0xn1 G__label0xt1 300
Rw3 G__label0xn1 G__label0xt2 50
Rw4 S S__label2xt0 20
Rw5 S S__label2xt1 20
Rw6 S S__label2xt2 5
Rw7 S__label2xt2 S__label2xt3 5
Rw8 S__label2xt3 S__label2xt4 5
Cw0 B G__label0xn1 1.5e-16
Cw1 D__label3xt0 G__label0xt0 0.2f
.ends two_fingers
