v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {pull-up 0.2/0.35, long so that it leaks about 0.4 nA at ff and 105 C
and stays weak against the access device in a write} -160 -205 0 0 0.2 0.2 {}
T {pull-down 0.35/0.13, 1.75 times the access width, for 100 mV of read SNM
at ff; a longer channel leaks more here (reverse short-channel effect)} -160 90 0 0 0.2 0.2 {}
T {access 0.2/0.13, where the NMOS leaks least at ff and 105 C
(narrower or longer leaks more)} 140 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MP l=0.35u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 20 -150 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -90 0 1 {name=l3 lab=OUT}
C {lab_pin.sym} 20 -120 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MN l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.119p ad=0.119p ps=1.38u pd=1.38u}
C {lab_pin.sym} 20 10 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} -20 40 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 70 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 40 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -60 1 0 {name=MA l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 230 -40 0 1 {name=l9 lab=BL}
C {lab_pin.sym} 200 -80 0 0 {name=l10 lab=WL}
C {lab_pin.sym} 170 -40 0 0 {name=l11 lab=OUT}
C {lab_pin.sym} 200 -40 0 1 {name=l12 lab=VSS}
C {ipin.sym} -300 -260 0 0 {name=p1 lab=IN}
C {opin.sym} -200 -260 0 0 {name=p2 lab=OUT}
C {iopin.sym} -100 -260 0 0 {name=p3 lab=BL}
C {ipin.sym} -300 -230 0 0 {name=p4 lab=WL}
C {iopin.sym} -200 -230 0 0 {name=p5 lab=VDD}
C {iopin.sym} -100 -230 0 0 {name=p6 lab=VSS}
