v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {drives a predecode line of four row gates and 7 fF of wire; B is the late input, next to Y} -160 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MPA l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.544p ad=0.304p ps=3.88u pd=1.98u}
C {lab_pin.sym} 20 -190 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -160 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -130 0 1 {name=l3 lab=P1}
C {lab_pin.sym} 20 -160 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPB l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.304p ad=0.544p ps=1.98u pd=3.88u}
C {lab_pin.sym} 20 -90 0 1 {name=l5 lab=P1}
C {lab_pin.sym} -20 -60 0 0 {name=l6 lab=B}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=Y}
C {lab_pin.sym} 20 -60 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=Y}
C {lab_pin.sym} -20 60 0 0 {name=l10 lab=A}
C {lab_pin.sym} 20 90 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 60 0 0 {name=MNB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 180 30 0 1 {name=l13 lab=Y}
C {lab_pin.sym} 140 60 0 0 {name=l14 lab=B}
C {lab_pin.sym} 180 90 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 180 60 0 1 {name=l16 lab=VSS}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=B}
C {opin.sym} -100 -200 0 0 {name=p3 lab=Y}
C {iopin.sym} -100 -170 0 0 {name=p4 lab=VDD}
C {iopin.sym} -100 -140 0 0 {name=p5 lab=VSS}
