v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {transmission gates, the p half passes the small read split near VDD} -160 -200 0 0 0.2 0.2 {}
T {the n half carries the write pull-down} -160 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=BL}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=CS}
C {lab_pin.sym} 20 90 0 1 {name=l3 lab=DL}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 -90 0 1 {name=l5 lab=BL}
C {lab_pin.sym} -20 -60 0 0 {name=l6 lab=CSB}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=DL}
C {lab_pin.sym} 20 -60 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MNR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 220 30 0 1 {name=l9 lab=BLB}
C {lab_pin.sym} 180 60 0 0 {name=l10 lab=CS}
C {lab_pin.sym} 220 90 0 1 {name=l11 lab=DLB}
C {lab_pin.sym} 220 60 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MPR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 220 -90 0 1 {name=l13 lab=BLB}
C {lab_pin.sym} 180 -60 0 0 {name=l14 lab=CSB}
C {lab_pin.sym} 220 -30 0 1 {name=l15 lab=DLB}
C {lab_pin.sym} 220 -60 0 1 {name=l16 lab=VDD}
C {iopin.sym} -300 -260 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 -230 0 0 {name=p2 lab=BLB}
C {iopin.sym} -300 -200 0 0 {name=p3 lab=DL}
C {iopin.sym} -300 -170 0 0 {name=p4 lab=DLB}
C {ipin.sym} -200 -260 0 0 {name=p5 lab=CS}
C {ipin.sym} -200 -230 0 0 {name=p6 lab=CSB}
C {iopin.sym} -200 -200 0 0 {name=p7 lab=VDD}
C {iopin.sym} -200 -170 0 0 {name=p8 lab=VSS}
