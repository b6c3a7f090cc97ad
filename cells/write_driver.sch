v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {data inverter} -40 -300 0 0 0.2 0.2 {}
T {DR = 1 pulls DLB} 360 -300 0 0 0.2 0.2 {}
T {DR = 0 pulls DL} 760 -300 0 0 0.2 0.2 {}
T {enable next to the data line, so DR may change while WDE is low without touching it} 360 200 0 0 0.2 0.2 {}
T {stacks at 2 um write the far cell at sf with about half the window to spare} 360 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MPI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 -190 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -160 0 0 {name=l2 lab=DR}
C {lab_pin.sym} 20 -130 0 1 {name=l3 lab=drb}
C {lab_pin.sym} 20 -160 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNI l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=drb}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=DR}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -160 0 0 {name=MNE1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 -190 0 1 {name=l9 lab=DLB}
C {lab_pin.sym} 380 -160 0 0 {name=l10 lab=WDE}
C {lab_pin.sym} 420 -130 0 1 {name=l11 lab=stack_one}
C {lab_pin.sym} 420 -160 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MND1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 -30 0 1 {name=l13 lab=stack_one}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=DR}
C {lab_pin.sym} 420 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -160 0 0 {name=MNE0 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 -190 0 1 {name=l17 lab=DL}
C {lab_pin.sym} 780 -160 0 0 {name=l18 lab=WDE}
C {lab_pin.sym} 820 -130 0 1 {name=l19 lab=stack_zero}
C {lab_pin.sym} 820 -160 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MND0 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 -30 0 1 {name=l21 lab=stack_zero}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=drb}
C {lab_pin.sym} 820 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l24 lab=VSS}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=DR}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=WDE}
C {iopin.sym} -200 -400 0 0 {name=p3 lab=DL}
C {iopin.sym} -200 -370 0 0 {name=p4 lab=DLB}
C {iopin.sym} -100 -400 0 0 {name=p5 lab=VDD}
C {iopin.sym} -100 -370 0 0 {name=p6 lab=VSS}
