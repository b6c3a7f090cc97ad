v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {latch on EN, open while CLK is low, so EN cannot change while GCLK is high} -40 -480 0 0 0.2 0.2 {}
T {keeper clocked at minimum size, as in the registers} 560 280 0 0 0.2 0.2 {}
T {GCLK = CLK and latched EN, a NOR of CLKB and the latch's inverted output} 960 -480 0 0 0.2 0.2 {}
T {CLKB on the p next to GCLK, so the stack's middle node is charged before the edge} 960 -450 0 0 0.2 0.2 {}
T {p at 3.6u in two fingers for about 25 fF of register phases and delay chain, as GCLK starts every access} 960 -420 0 0 0.2 0.2 {}
T {GCLKB inverter for the registers' other phase} 1360 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=latch}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=EN}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=EN}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=CLKB}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=latch}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MPI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 220 -230 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=latch}
C {lab_pin.sym} 220 -170 0 1 {name=l11 lab=latch_b}
C {lab_pin.sym} 220 -200 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 220 -30 0 1 {name=l13 lab=latch_b}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=latch}
C {lab_pin.sym} 220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -360 0 0 {name=MPK2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 620 -390 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 580 -360 0 0 {name=l18 lab=CLKB}
C {lab_pin.sym} 620 -330 0 1 {name=l19 lab=keep_p}
C {lab_pin.sym} 620 -360 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPK1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 620 -230 0 1 {name=l21 lab=keep_p}
C {lab_pin.sym} 580 -200 0 0 {name=l22 lab=latch_b}
C {lab_pin.sym} 620 -170 0 1 {name=l23 lab=latch}
C {lab_pin.sym} 620 -200 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNK1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=latch}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=latch_b}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=keep_n}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=MNK2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 620 130 0 1 {name=l29 lab=keep_n}
C {lab_pin.sym} 580 160 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 620 190 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 160 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -360 0 0 {name=MPE l=0.13u w=3.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.224p ad=0.684p ps=8.56u pd=4.36u}
C {lab_pin.sym} 1020 -390 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 980 -360 0 0 {name=l34 lab=latch_b}
C {lab_pin.sym} 1020 -330 0 1 {name=l35 lab=stack}
C {lab_pin.sym} 1020 -360 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MPC l=0.13u w=3.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.224p ad=0.684p ps=8.56u pd=4.36u}
C {lab_pin.sym} 1020 -230 0 1 {name=l37 lab=stack}
C {lab_pin.sym} 980 -200 0 0 {name=l38 lab=CLKB}
C {lab_pin.sym} 1020 -170 0 1 {name=l39 lab=GCLK}
C {lab_pin.sym} 1020 -200 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1020 -30 0 1 {name=l41 lab=GCLK}
C {lab_pin.sym} 980 0 0 0 {name=l42 lab=latch_b}
C {lab_pin.sym} 1020 30 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 0 0 0 {name=MNC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1180 -30 0 1 {name=l45 lab=GCLK}
C {lab_pin.sym} 1140 0 0 0 {name=l46 lab=CLKB}
C {lab_pin.sym} 1180 30 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1180 0 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MPB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1420 -230 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1380 -200 0 0 {name=l50 lab=GCLK}
C {lab_pin.sym} 1420 -170 0 1 {name=l51 lab=GCLKB}
C {lab_pin.sym} 1420 -200 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1420 -30 0 1 {name=l53 lab=GCLKB}
C {lab_pin.sym} 1380 0 0 0 {name=l54 lab=GCLK}
C {lab_pin.sym} 1420 30 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l56 lab=VSS}
C {ipin.sym} -300 -560 0 0 {name=p1 lab=EN}
C {ipin.sym} -300 -530 0 0 {name=p2 lab=CLK}
C {ipin.sym} -300 -500 0 0 {name=p3 lab=CLKB}
C {opin.sym} -200 -560 0 0 {name=p4 lab=GCLK}
C {opin.sym} -200 -530 0 0 {name=p5 lab=GCLKB}
C {iopin.sym} -100 -560 0 0 {name=p6 lab=VDD}
C {iopin.sym} -100 -530 0 0 {name=p7 lab=VSS}
