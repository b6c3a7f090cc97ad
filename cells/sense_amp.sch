v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {data-line precharge and equaliser, on while PRB is low} -40 -520 0 0 0.2 0.2 {}
T {isolation, open while SAE is low, so the latch nodes precharge through it} -40 -290 0 0 0.2 0.2 {}
T {latch pair long and wide for an offset sigma near 9 mV at ss} 560 -290 0 0 0.2 0.2 {}
T {tail on SAE} 660 200 0 0 0.2 0.2 {}
T {low-threshold inverters, so the dip of the winning node never reaches the Q latch; 0.8/1.2u to drive the drawn set and reset lines} 960 240 0 0 0.2 0.2 {}
T {set and reset gated by SAE, so a write leaves Q alone} 1360 240 0 0 0.2 0.2 {}
T {Q latch} 2160 240 0 0 0.2 0.2 {}
T {hold_b pull-down widened, it drives the output buffer} 2560 270 0 0 0.2 0.2 {}
T {output buffer for a flip-flop input and 10 fF of wire} 2960 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPP1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=PRB}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=DL}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MPP2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 220 -430 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=PRB}
C {lab_pin.sym} 220 -370 0 1 {name=l7 lab=DLB}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MPEQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 -430 0 1 {name=l9 lab=DL}
C {lab_pin.sym} 380 -400 0 0 {name=l10 lab=PRB}
C {lab_pin.sym} 420 -370 0 1 {name=l11 lab=DLB}
C {lab_pin.sym} 420 -400 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPI1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 -230 0 1 {name=l13 lab=DL}
C {lab_pin.sym} -20 -200 0 0 {name=l14 lab=SAE}
C {lab_pin.sym} 20 -170 0 1 {name=l15 lab=latch}
C {lab_pin.sym} 20 -200 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MPI2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 220 -230 0 1 {name=l17 lab=DLB}
C {lab_pin.sym} 180 -200 0 0 {name=l18 lab=SAE}
C {lab_pin.sym} 220 -170 0 1 {name=l19 lab=latch_b}
C {lab_pin.sym} 220 -200 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPL1 l=0.26u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 620 -230 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l22 lab=latch_b}
C {lab_pin.sym} 620 -170 0 1 {name=l23 lab=latch}
C {lab_pin.sym} 620 -200 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MPL2 l=0.26u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 820 -230 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l26 lab=latch}
C {lab_pin.sym} 820 -170 0 1 {name=l27 lab=latch_b}
C {lab_pin.sym} 820 -200 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNL1 l=0.26u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 -30 0 1 {name=l29 lab=latch}
C {lab_pin.sym} 580 0 0 0 {name=l30 lab=latch_b}
C {lab_pin.sym} 620 30 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 620 0 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNL2 l=0.26u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 -30 0 1 {name=l33 lab=latch_b}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=latch}
C {lab_pin.sym} 820 30 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 820 0 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 160 0 0 {name=MNT l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 720 130 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 680 160 0 0 {name=l38 lab=SAE}
C {lab_pin.sym} 720 190 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 720 160 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MPA1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 1020 -230 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 980 -200 0 0 {name=l42 lab=latch}
C {lab_pin.sym} 1020 -170 0 1 {name=l43 lab=read_zero}
C {lab_pin.sym} 1020 -200 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNA1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1020 -30 0 1 {name=l45 lab=read_zero}
C {lab_pin.sym} 980 0 0 0 {name=l46 lab=latch}
C {lab_pin.sym} 1020 30 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MPA2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 1220 -230 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l50 lab=latch_b}
C {lab_pin.sym} 1220 -170 0 1 {name=l51 lab=read_one}
C {lab_pin.sym} 1220 -200 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNA2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1220 -30 0 1 {name=l53 lab=read_one}
C {lab_pin.sym} 1180 0 0 0 {name=l54 lab=latch_b}
C {lab_pin.sym} 1220 30 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MPS1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 1420 -230 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1380 -200 0 0 {name=l58 lab=read_one}
C {lab_pin.sym} 1420 -170 0 1 {name=l59 lab=set_b}
C {lab_pin.sym} 1420 -200 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MPS2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 1620 -230 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1580 -200 0 0 {name=l62 lab=SAE}
C {lab_pin.sym} 1620 -170 0 1 {name=l63 lab=set_b}
C {lab_pin.sym} 1620 -200 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNS1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1420 -30 0 1 {name=l65 lab=set_b}
C {lab_pin.sym} 1380 0 0 0 {name=l66 lab=read_one}
C {lab_pin.sym} 1420 30 0 1 {name=l67 lab=set_stack}
C {lab_pin.sym} 1420 0 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 160 0 0 {name=MNS2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1420 130 0 1 {name=l69 lab=set_stack}
C {lab_pin.sym} 1380 160 0 0 {name=l70 lab=SAE}
C {lab_pin.sym} 1420 190 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1420 160 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=MPR1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 1820 -230 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1780 -200 0 0 {name=l74 lab=read_zero}
C {lab_pin.sym} 1820 -170 0 1 {name=l75 lab=reset_b}
C {lab_pin.sym} 1820 -200 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=MPR2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 2020 -230 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1980 -200 0 0 {name=l78 lab=SAE}
C {lab_pin.sym} 2020 -170 0 1 {name=l79 lab=reset_b}
C {lab_pin.sym} 2020 -200 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNR1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 -30 0 1 {name=l81 lab=reset_b}
C {lab_pin.sym} 1780 0 0 0 {name=l82 lab=read_zero}
C {lab_pin.sym} 1820 30 0 1 {name=l83 lab=reset_stack}
C {lab_pin.sym} 1820 0 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 160 0 0 {name=MNR2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 130 0 1 {name=l85 lab=reset_stack}
C {lab_pin.sym} 1780 160 0 0 {name=l86 lab=SAE}
C {lab_pin.sym} 1820 190 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1820 160 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -200 0 0 {name=MPQ1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 2220 -230 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 2180 -200 0 0 {name=l90 lab=set_b}
C {lab_pin.sym} 2220 -170 0 1 {name=l91 lab=hold}
C {lab_pin.sym} 2220 -200 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=MPQ2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 2420 -230 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 2380 -200 0 0 {name=l94 lab=hold_b}
C {lab_pin.sym} 2420 -170 0 1 {name=l95 lab=hold}
C {lab_pin.sym} 2420 -200 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MNQ1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 2220 -30 0 1 {name=l97 lab=hold}
C {lab_pin.sym} 2180 0 0 0 {name=l98 lab=set_b}
C {lab_pin.sym} 2220 30 0 1 {name=l99 lab=hold_stack}
C {lab_pin.sym} 2220 0 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 160 0 0 {name=MNQ2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 2220 130 0 1 {name=l101 lab=hold_stack}
C {lab_pin.sym} 2180 160 0 0 {name=l102 lab=hold_b}
C {lab_pin.sym} 2220 190 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2220 160 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -200 0 0 {name=MPQ3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 2620 -230 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 2580 -200 0 0 {name=l106 lab=reset_b}
C {lab_pin.sym} 2620 -170 0 1 {name=l107 lab=hold_b}
C {lab_pin.sym} 2620 -200 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -200 0 0 {name=MPQ4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 2820 -230 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 2780 -200 0 0 {name=l110 lab=hold}
C {lab_pin.sym} 2820 -170 0 1 {name=l111 lab=hold_b}
C {lab_pin.sym} 2820 -200 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MNQ3 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2620 -30 0 1 {name=l113 lab=hold_b}
C {lab_pin.sym} 2580 0 0 0 {name=l114 lab=reset_b}
C {lab_pin.sym} 2620 30 0 1 {name=l115 lab=hold_b_stack}
C {lab_pin.sym} 2620 0 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 160 0 0 {name=MNQ4 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2620 130 0 1 {name=l117 lab=hold_b_stack}
C {lab_pin.sym} 2580 160 0 0 {name=l118 lab=hold}
C {lab_pin.sym} 2620 190 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 2620 160 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -200 0 0 {name=MPO l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 3020 -230 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 2980 -200 0 0 {name=l122 lab=hold_b}
C {lab_pin.sym} 3020 -170 0 1 {name=l123 lab=Q}
C {lab_pin.sym} 3020 -200 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MNO l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3020 -30 0 1 {name=l125 lab=Q}
C {lab_pin.sym} 2980 0 0 0 {name=l126 lab=hold_b}
C {lab_pin.sym} 3020 30 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 3020 0 0 1 {name=l128 lab=VSS}
C {iopin.sym} -300 -640 0 0 {name=p1 lab=DL}
C {iopin.sym} -300 -610 0 0 {name=p2 lab=DLB}
C {ipin.sym} -200 -640 0 0 {name=p3 lab=PRB}
C {ipin.sym} -200 -610 0 0 {name=p4 lab=SAE}
C {opin.sym} -100 -640 0 0 {name=p5 lab=Q}
C {iopin.sym} 0 -640 0 0 {name=p6 lab=VDD}
C {iopin.sym} 0 -610 0 0 {name=p7 lab=VSS}
