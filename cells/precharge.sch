v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {test-mode select: N low only for LPR high on an unselected column} -400 -420 0 0 0.2 0.2 {}
T {PCHB follows PRB while N is high, else the neighbour OAI21} -400 -400 0 0 0.2 0.2 {}
T {neighbour path gated by PR so it is off while the word line is open} -400 -380 0 0 0.2 0.2 {}
T {0.4u restores a discharged bit line to VDD - 50 mV well inside 1 ns at ss} 500 -420 0 0 0.2 0.2 {}
T {control NMOS 0.2/0.13 and PMOS at L 0.25, where each leaks least at ff and 105 C} -400 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -260 0 0 {name=MPNA l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -280 -290 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -320 -260 0 0 {name=l2 lab=LPR}
C {lab_pin.sym} -280 -230 0 1 {name=l3 lab=N}
C {lab_pin.sym} -280 -260 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -260 0 0 {name=MPNB l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -140 -290 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -180 -260 0 0 {name=l6 lab=CSB}
C {lab_pin.sym} -140 -230 0 1 {name=l7 lab=N}
C {lab_pin.sym} -140 -260 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -140 0 0 {name=MNNA l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.038p ad=0.068p ps=0.58u pd=1.08u}
C {lab_pin.sym} -280 -170 0 1 {name=l9 lab=N}
C {lab_pin.sym} -320 -140 0 0 {name=l10 lab=LPR}
C {lab_pin.sym} -280 -110 0 1 {name=l11 lab=NS}
C {lab_pin.sym} -280 -140 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -40 0 0 {name=MNNB l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.038p ps=1.08u pd=0.58u}
C {lab_pin.sym} -280 -70 0 1 {name=l13 lab=NS}
C {lab_pin.sym} -320 -40 0 0 {name=l14 lab=CSB}
C {lab_pin.sym} -280 -10 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -280 -40 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -260 0 0 {name=MPI l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 0 -290 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -40 -260 0 0 {name=l18 lab=N}
C {lab_pin.sym} 0 -230 0 1 {name=l19 lab=NB}
C {lab_pin.sym} 0 -260 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -140 0 0 {name=MNI l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 0 -170 0 1 {name=l21 lab=NB}
C {lab_pin.sym} -40 -140 0 0 {name=l22 lab=N}
C {lab_pin.sym} 0 -110 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 0 -140 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -140 0 0 {name=MNT1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 140 -170 0 1 {name=l25 lab=PRB}
C {lab_pin.sym} 100 -140 0 0 {name=l26 lab=N}
C {lab_pin.sym} 140 -110 0 1 {name=l27 lab=PCHB}
C {lab_pin.sym} 140 -140 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -260 0 0 {name=MPT1 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 140 -290 0 1 {name=l29 lab=PRB}
C {lab_pin.sym} 100 -260 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 140 -230 0 1 {name=l31 lab=PCHB}
C {lab_pin.sym} 140 -260 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -140 0 0 {name=MNT2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 280 -170 0 1 {name=l33 lab=OAI}
C {lab_pin.sym} 240 -140 0 0 {name=l34 lab=NB}
C {lab_pin.sym} 280 -110 0 1 {name=l35 lab=PCHB}
C {lab_pin.sym} 280 -140 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -260 0 0 {name=MPT2 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 280 -290 0 1 {name=l37 lab=OAI}
C {lab_pin.sym} 240 -260 0 0 {name=l38 lab=N}
C {lab_pin.sym} 280 -230 0 1 {name=l39 lab=PCHB}
C {lab_pin.sym} 280 -260 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 100 0 0 {name=MPOP l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -280 70 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -320 100 0 0 {name=l42 lab=PR}
C {lab_pin.sym} -280 130 0 1 {name=l43 lab=OAI}
C {lab_pin.sym} -280 100 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 100 0 0 {name=MPOL l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.114p ps=1.88u pd=0.98u}
C {lab_pin.sym} -140 70 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} -180 100 0 0 {name=l46 lab=CSL}
C {lab_pin.sym} -140 130 0 1 {name=l47 lab=PU}
C {lab_pin.sym} -140 100 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 200 0 0 {name=MPOR l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.114p ad=0.204p ps=0.98u pd=1.88u}
C {lab_pin.sym} -140 170 0 1 {name=l49 lab=PU}
C {lab_pin.sym} -180 200 0 0 {name=l50 lab=CSR}
C {lab_pin.sym} -140 230 0 1 {name=l51 lab=OAI}
C {lab_pin.sym} -140 200 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNOP l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.038p ad=0.068p ps=0.58u pd=1.08u}
C {lab_pin.sym} 20 70 0 1 {name=l53 lab=OAI}
C {lab_pin.sym} -20 100 0 0 {name=l54 lab=PR}
C {lab_pin.sym} 20 130 0 1 {name=l55 lab=PD}
C {lab_pin.sym} 20 100 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNOL l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.038p ps=1.08u pd=0.58u}
C {lab_pin.sym} 20 170 0 1 {name=l57 lab=PD}
C {lab_pin.sym} -20 200 0 0 {name=l58 lab=CSL}
C {lab_pin.sym} 20 230 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 200 0 0 {name=MNOR l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.038p ps=1.08u pd=0.58u}
C {lab_pin.sym} 160 170 0 1 {name=l61 lab=PD}
C {lab_pin.sym} 120 200 0 0 {name=l62 lab=CSR}
C {lab_pin.sym} 160 230 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 160 200 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -260 0 0 {name=MPBL l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 540 -290 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 500 -260 0 0 {name=l66 lab=PCHB}
C {lab_pin.sym} 540 -230 0 1 {name=l67 lab=BL}
C {lab_pin.sym} 540 -260 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -260 0 0 {name=MPBLB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 700 -290 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 660 -260 0 0 {name=l70 lab=PCHB}
C {lab_pin.sym} 700 -230 0 1 {name=l71 lab=BLB}
C {lab_pin.sym} 700 -260 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -140 0 0 {name=MPEQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 620 -170 0 1 {name=l73 lab=BL}
C {lab_pin.sym} 580 -140 0 0 {name=l74 lab=PCHB}
C {lab_pin.sym} 620 -110 0 1 {name=l75 lab=BLB}
C {lab_pin.sym} 620 -140 0 1 {name=l76 lab=VDD}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -500 -270 0 0 {name=p2 lab=BLB}
C {ipin.sym} -500 -240 0 0 {name=p3 lab=PRB}
C {ipin.sym} -500 -210 0 0 {name=p4 lab=PR}
C {ipin.sym} -500 -180 0 0 {name=p5 lab=LPR}
C {ipin.sym} -500 -150 0 0 {name=p6 lab=CSB}
C {ipin.sym} -500 -120 0 0 {name=p7 lab=CSL}
C {ipin.sym} -500 -90 0 0 {name=p8 lab=CSR}
C {iopin.sym} -500 -60 0 0 {name=p9 lab=VDD}
C {iopin.sym} -500 -30 0 0 {name=p10 lab=VSS}
