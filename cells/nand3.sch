v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {three-high n stack at 0.6u, so the word-line select is as fast as a nand2} -160 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=Y}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -60 0 0 {name=MPB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 180 -90 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 140 -60 0 0 {name=l6 lab=B}
C {lab_pin.sym} 180 -30 0 1 {name=l7 lab=Y}
C {lab_pin.sym} 180 -60 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -60 0 0 {name=MPC l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 340 -90 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 300 -60 0 0 {name=l10 lab=C}
C {lab_pin.sym} 340 -30 0 1 {name=l11 lab=Y}
C {lab_pin.sym} 340 -60 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.114p ad=0.204p ps=0.98u pd=1.88u}
C {lab_pin.sym} 20 30 0 1 {name=l13 lab=Y}
C {lab_pin.sym} -20 60 0 0 {name=l14 lab=A}
C {lab_pin.sym} 20 90 0 1 {name=l15 lab=N1}
C {lab_pin.sym} 20 60 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.114p ad=0.114p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 130 0 1 {name=l17 lab=N1}
C {lab_pin.sym} -20 160 0 0 {name=l18 lab=B}
C {lab_pin.sym} 20 190 0 1 {name=l19 lab=N2}
C {lab_pin.sym} 20 160 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNC l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.114p ps=1.88u pd=0.98u}
C {lab_pin.sym} 20 230 0 1 {name=l21 lab=N2}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=C}
C {lab_pin.sym} 20 290 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l24 lab=VSS}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=B}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=C}
C {opin.sym} -100 -200 0 0 {name=p4 lab=Y}
C {iopin.sym} -100 -170 0 0 {name=p5 lab=VDD}
C {iopin.sym} -100 -140 0 0 {name=p6 lab=VSS}
