v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {storage nodes Q and QB are named for .ic} -200 -200 0 0 0.2 0.2 {}
C {bitcell_half.sym} -100 0 0 0 {name=XL}
C {lab_pin.sym} -160 -20 0 0 {name=l1 lab=QB}
C {lab_pin.sym} -40 -20 0 1 {name=l2 lab=Q}
C {lab_pin.sym} -40 0 0 1 {name=l3 lab=BL}
C {lab_pin.sym} -160 0 0 0 {name=l4 lab=WL}
C {lab_pin.sym} -100 -60 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -100 60 0 1 {name=l6 lab=VSS}
C {bitcell_half.sym} 200 0 0 0 {name=XR}
C {lab_pin.sym} 140 -20 0 0 {name=l7 lab=Q}
C {lab_pin.sym} 260 -20 0 1 {name=l8 lab=QB}
C {lab_pin.sym} 260 0 0 1 {name=l9 lab=BLB}
C {lab_pin.sym} 140 0 0 0 {name=l10 lab=WL}
C {lab_pin.sym} 200 -60 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 200 60 0 1 {name=l12 lab=VSS}
C {iopin.sym} -300 -260 0 0 {name=p1 lab=BL}
C {iopin.sym} -200 -260 0 0 {name=p2 lab=BLB}
C {ipin.sym} -300 -230 0 0 {name=p3 lab=WL}
C {iopin.sym} -200 -230 0 0 {name=p4 lab=VDD}
C {iopin.sym} -100 -230 0 0 {name=p5 lab=VSS}
