v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {clock phases CLK and CLKB come from outside, shared by every register of one clock} -40 -480 0 0 0.2 0.2 {}
T {master, open while CLK is low} 360 -480 0 0 0.2 0.2 {}
T {slave, open while CLK is high} 960 -480 0 0 0.2 0.2 {}
T {keepers are clocked inverters at minimum size, so no gate fights them on a transfer} 760 280 0 0 0.2 0.2 {}
T {slave gate at 0.3u, so each register puts 0.9u of gate on each clock phase} 560 -450 0 0 0.2 0.2 {}
T {output inverters for two predecoder inputs, about 4 fF} 1560 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPT1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 420 -230 0 1 {name=l17 lab=D}
C {lab_pin.sym} 380 -200 0 0 {name=l18 lab=CLK}
C {lab_pin.sym} 420 -170 0 1 {name=l19 lab=master}
C {lab_pin.sym} 420 -200 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNT1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 420 -30 0 1 {name=l21 lab=D}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=CLKB}
C {lab_pin.sym} 420 30 0 1 {name=l23 lab=master}
C {lab_pin.sym} 420 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPM1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 620 -230 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l26 lab=master}
C {lab_pin.sym} 620 -170 0 1 {name=l27 lab=master_b}
C {lab_pin.sym} 620 -200 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNM1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 620 -30 0 1 {name=l29 lab=master_b}
C {lab_pin.sym} 580 0 0 0 {name=l30 lab=master}
C {lab_pin.sym} 620 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -360 0 0 {name=MPF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 820 -390 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 780 -360 0 0 {name=l34 lab=CLKB}
C {lab_pin.sym} 820 -330 0 1 {name=l35 lab=master_keep_p}
C {lab_pin.sym} 820 -360 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MPF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 820 -230 0 1 {name=l37 lab=master_keep_p}
C {lab_pin.sym} 780 -200 0 0 {name=l38 lab=master_b}
C {lab_pin.sym} 820 -170 0 1 {name=l39 lab=master}
C {lab_pin.sym} 820 -200 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 820 -30 0 1 {name=l41 lab=master}
C {lab_pin.sym} 780 0 0 0 {name=l42 lab=master_b}
C {lab_pin.sym} 820 30 0 1 {name=l43 lab=master_keep_n}
C {lab_pin.sym} 820 0 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=MNF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 820 130 0 1 {name=l45 lab=master_keep_n}
C {lab_pin.sym} 780 160 0 0 {name=l46 lab=CLK}
C {lab_pin.sym} 820 190 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 820 160 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MPT3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 -230 0 1 {name=l49 lab=master_b}
C {lab_pin.sym} 980 -200 0 0 {name=l50 lab=CLKB}
C {lab_pin.sym} 1020 -170 0 1 {name=l51 lab=slave_b}
C {lab_pin.sym} 1020 -200 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNT3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 -30 0 1 {name=l53 lab=master_b}
C {lab_pin.sym} 980 0 0 0 {name=l54 lab=CLK}
C {lab_pin.sym} 1020 30 0 1 {name=l55 lab=slave_b}
C {lab_pin.sym} 1020 0 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MPS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 -230 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l58 lab=slave_b}
C {lab_pin.sym} 1220 -170 0 1 {name=l59 lab=slave}
C {lab_pin.sym} 1220 -200 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNS1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 1220 -30 0 1 {name=l61 lab=slave}
C {lab_pin.sym} 1180 0 0 0 {name=l62 lab=slave_b}
C {lab_pin.sym} 1220 30 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -360 0 0 {name=MPG2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1420 -390 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1380 -360 0 0 {name=l66 lab=CLK}
C {lab_pin.sym} 1420 -330 0 1 {name=l67 lab=slave_keep_p}
C {lab_pin.sym} 1420 -360 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MPG1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1420 -230 0 1 {name=l69 lab=slave_keep_p}
C {lab_pin.sym} 1380 -200 0 0 {name=l70 lab=slave}
C {lab_pin.sym} 1420 -170 0 1 {name=l71 lab=slave_b}
C {lab_pin.sym} 1420 -200 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNG1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1420 -30 0 1 {name=l73 lab=slave_b}
C {lab_pin.sym} 1380 0 0 0 {name=l74 lab=slave}
C {lab_pin.sym} 1420 30 0 1 {name=l75 lab=slave_keep_n}
C {lab_pin.sym} 1420 0 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 160 0 0 {name=MNG2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1420 130 0 1 {name=l77 lab=slave_keep_n}
C {lab_pin.sym} 1380 160 0 0 {name=l78 lab=CLKB}
C {lab_pin.sym} 1420 190 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1420 160 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MPQ l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 1620 -230 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1580 -200 0 0 {name=l82 lab=slave_b}
C {lab_pin.sym} 1620 -170 0 1 {name=l83 lab=Q}
C {lab_pin.sym} 1620 -200 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1620 -30 0 1 {name=l85 lab=Q}
C {lab_pin.sym} 1580 0 0 0 {name=l86 lab=slave_b}
C {lab_pin.sym} 1620 30 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=MPQB l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1820 -230 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1780 -200 0 0 {name=l90 lab=slave}
C {lab_pin.sym} 1820 -170 0 1 {name=l91 lab=QB}
C {lab_pin.sym} 1820 -200 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNQB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1820 -30 0 1 {name=l93 lab=QB}
C {lab_pin.sym} 1780 0 0 0 {name=l94 lab=slave}
C {lab_pin.sym} 1820 30 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l96 lab=VSS}
C {ipin.sym} -300 -560 0 0 {name=p1 lab=D}
C {ipin.sym} -300 -530 0 0 {name=p2 lab=CLK}
C {ipin.sym} -300 -500 0 0 {name=p7 lab=CLKB}
C {opin.sym} -200 -560 0 0 {name=p3 lab=Q}
C {opin.sym} -200 -530 0 0 {name=p4 lab=QB}
C {iopin.sym} -100 -560 0 0 {name=p5 lab=VDD}
C {iopin.sym} -100 -530 0 0 {name=p6 lab=VSS}
