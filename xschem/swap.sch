v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=VR}
C {ipin.sym} -400 -60 0 0 {name=p2 lab=VS}
C {opin.sym} -400 -20 0 0 {name=p3 lab=GA}
C {opin.sym} -400 20 0 0 {name=p4 lab=GB}
C {iopin.sym} -400 60 0 0 {name=p5 lab=DA}
C {iopin.sym} -400 100 0 0 {name=p6 lab=DB}
C {iopin.sym} -400 140 0 0 {name=p7 lab=P1}
C {iopin.sym} -400 180 0 0 {name=p8 lab=P2}
C {ipin.sym} -400 220 0 0 {name=p9 lab=SW}
C {ipin.sym} -400 260 0 0 {name=p10 lab=IR}
C {ipin.sym} -400 300 0 0 {name=p11 lab=FRZ}
C {opin.sym} -400 340 0 0 {name=p12 lab=SW_H}
C {opin.sym} -400 380 0 0 {name=p13 lab=SW_HB}
C {opin.sym} -400 420 0 0 {name=p14 lab=IR_H}
C {opin.sym} -400 460 0 0 {name=p15 lab=IR_HB}
C {opin.sym} -400 500 0 0 {name=p16 lab=FRZ_H}
C {iopin.sym} -400 540 0 0 {name=p17 lab=VDDA}
C {iopin.sym} -400 580 0 0 {name=p18 lab=VDDD}
C {iopin.sym} -400 620 0 0 {name=p19 lab=VSS}
C {ipin.sym} -400 660 0 0 {name=p20 lab=CH}
C {opin.sym} -400 700 0 0 {name=p21 lab=CH_H}
C {opin.sym} -400 740 0 0 {name=p22 lab=CH_HB}
T {UP-SHIFTER SW} 0 50 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MLPS l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=SW}
C {lab_pin.sym} 20 330 0 1 {name=l3 lab=SWN}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=VDDD}
T {1.2 V input inverter, sg13g2_inv_1 sizes} 60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MLNS l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l5 lab=SWN}
C {lab_pin.sym} -20 450 0 0 {name=l6 lab=SW}
C {lab_pin.sym} 20 480 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 450 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 450 0 0 {name=MNDS l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=l9 lab=LSWN}
C {lab_pin.sym} 280 450 0 0 {name=l10 lab=SW}
C {lab_pin.sym} 320 480 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 320 450 0 1 {name=l12 lab=VSS}
T {wide, its gate sees only 1.08 V at slow} 360 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 450 0 0 {name=MNUS l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l13 lab=LSW}
C {lab_pin.sym} 580 450 0 0 {name=l14 lab=SWN}
C {lab_pin.sym} 620 480 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 450 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 300 0 0 {name=MPDS l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 280 300 0 0 {name=l18 lab=LSW}
C {lab_pin.sym} 320 330 0 1 {name=l19 lab=LSWN}
C {lab_pin.sym} 320 300 0 1 {name=l20 lab=VDDA}
T {weak and long, so the pull-down wins} 360 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=MPUS l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 580 300 0 0 {name=l22 lab=LSWN}
C {lab_pin.sym} 620 330 0 1 {name=l23 lab=LSW}
C {lab_pin.sym} 620 300 0 1 {name=l24 lab=VDDA}
T {UP-SHIFTER IR} 0 650 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MLPI l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l25 lab=VDDD}
C {lab_pin.sym} -20 900 0 0 {name=l26 lab=IR}
C {lab_pin.sym} 20 930 0 1 {name=l27 lab=IRN}
C {lab_pin.sym} 20 900 0 1 {name=l28 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1050 0 0 {name=MLNI l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1020 0 1 {name=l29 lab=IRN}
C {lab_pin.sym} -20 1050 0 0 {name=l30 lab=IR}
C {lab_pin.sym} 20 1080 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 1050 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1050 0 0 {name=MNDI l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1020 0 1 {name=l33 lab=LIRN}
C {lab_pin.sym} 280 1050 0 0 {name=l34 lab=IR}
C {lab_pin.sym} 320 1080 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 320 1050 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1050 0 0 {name=MNUI l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1020 0 1 {name=l37 lab=LIR}
C {lab_pin.sym} 580 1050 0 0 {name=l38 lab=IRN}
C {lab_pin.sym} 620 1080 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 620 1050 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 900 0 0 {name=MPDI l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 280 900 0 0 {name=l42 lab=LIR}
C {lab_pin.sym} 320 930 0 1 {name=l43 lab=LIRN}
C {lab_pin.sym} 320 900 0 1 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 900 0 0 {name=MPUI l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 580 900 0 0 {name=l46 lab=LIRN}
C {lab_pin.sym} 620 930 0 1 {name=l47 lab=LIR}
C {lab_pin.sym} 620 900 0 1 {name=l48 lab=VDDA}
T {UP-SHIFTER FRZ} 0 1250 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MLPF l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l49 lab=VDDD}
C {lab_pin.sym} -20 1500 0 0 {name=l50 lab=FRZ}
C {lab_pin.sym} 20 1530 0 1 {name=l51 lab=FRZN}
C {lab_pin.sym} 20 1500 0 1 {name=l52 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1650 0 0 {name=MLNF l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1620 0 1 {name=l53 lab=FRZN}
C {lab_pin.sym} -20 1650 0 0 {name=l54 lab=FRZ}
C {lab_pin.sym} 20 1680 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 20 1650 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1650 0 0 {name=MNDF l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1620 0 1 {name=l57 lab=LFRZN}
C {lab_pin.sym} 280 1650 0 0 {name=l58 lab=FRZ}
C {lab_pin.sym} 320 1680 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 320 1650 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1650 0 0 {name=MNUF l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1620 0 1 {name=l61 lab=LFRZ}
C {lab_pin.sym} 580 1650 0 0 {name=l62 lab=FRZN}
C {lab_pin.sym} 620 1680 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 620 1650 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1500 0 0 {name=MPDF l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 280 1500 0 0 {name=l66 lab=LFRZ}
C {lab_pin.sym} 320 1530 0 1 {name=l67 lab=LFRZN}
C {lab_pin.sym} 320 1500 0 1 {name=l68 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1500 0 0 {name=MPUF l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l69 lab=VDDA}
C {lab_pin.sym} 580 1500 0 0 {name=l70 lab=LFRZN}
C {lab_pin.sym} 620 1530 0 1 {name=l71 lab=LFRZ}
C {lab_pin.sym} 620 1500 0 1 {name=l72 lab=VDDA}
T {OUTPUT DRIVERS} 1000 50 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 300 0 0 {name=MPSW_HB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l73 lab=VDDA}
C {lab_pin.sym} 980 300 0 0 {name=l74 lab=LSW}
C {lab_pin.sym} 1020 330 0 1 {name=l75 lab=SW_HB}
C {lab_pin.sym} 1020 300 0 1 {name=l76 lab=VDDA}
T {gating logic and the non-overlap gates only} 1060 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 450 0 0 {name=MNSW_HB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 420 0 1 {name=l77 lab=SW_HB}
C {lab_pin.sym} 980 450 0 0 {name=l78 lab=LSW}
C {lab_pin.sym} 1020 480 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1020 450 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 300 0 0 {name=MPSW_H l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l81 lab=VDDA}
C {lab_pin.sym} 1280 300 0 0 {name=l82 lab=SW_HB}
C {lab_pin.sym} 1320 330 0 1 {name=l83 lab=SW_H}
C {lab_pin.sym} 1320 300 0 1 {name=l84 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 450 0 0 {name=MNSW_H l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 420 0 1 {name=l85 lab=SW_H}
C {lab_pin.sym} 1280 450 0 0 {name=l86 lab=SW_HB}
C {lab_pin.sym} 1320 480 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1320 450 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 900 0 0 {name=MPIR_HB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l89 lab=VDDA}
C {lab_pin.sym} 980 900 0 0 {name=l90 lab=LIR}
C {lab_pin.sym} 1020 930 0 1 {name=l91 lab=IR_HB}
C {lab_pin.sym} 1020 900 0 1 {name=l92 lab=VDDA}
T {one transmission gate} 1060 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1050 0 0 {name=MNIR_HB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1020 0 1 {name=l93 lab=IR_HB}
C {lab_pin.sym} 980 1050 0 0 {name=l94 lab=LIR}
C {lab_pin.sym} 1020 1080 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1020 1050 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 900 0 0 {name=MPIR_H l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 870 0 1 {name=l97 lab=VDDA}
C {lab_pin.sym} 1280 900 0 0 {name=l98 lab=IR_HB}
C {lab_pin.sym} 1320 930 0 1 {name=l99 lab=IR_H}
C {lab_pin.sym} 1320 900 0 1 {name=l100 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1050 0 0 {name=MNIR_H l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1020 0 1 {name=l101 lab=IR_H}
C {lab_pin.sym} 1280 1050 0 0 {name=l102 lab=IR_HB}
C {lab_pin.sym} 1320 1080 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1320 1050 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1500 0 0 {name=MPFRZ_HB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 1 {name=l105 lab=VDDA}
C {lab_pin.sym} 980 1500 0 0 {name=l106 lab=LFRZ}
C {lab_pin.sym} 1020 1530 0 1 {name=l107 lab=FRZ_HB}
C {lab_pin.sym} 1020 1500 0 1 {name=l108 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1650 0 0 {name=MNFRZ_HB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1620 0 1 {name=l109 lab=FRZ_HB}
C {lab_pin.sym} 980 1650 0 0 {name=l110 lab=LFRZ}
C {lab_pin.sym} 1020 1680 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1020 1650 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1500 0 0 {name=MPFRZ_H l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1470 0 1 {name=l113 lab=VDDA}
C {lab_pin.sym} 1280 1500 0 0 {name=l114 lab=FRZ_HB}
C {lab_pin.sym} 1320 1530 0 1 {name=l115 lab=FRZ_H}
C {lab_pin.sym} 1320 1500 0 1 {name=l116 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1650 0 0 {name=MNFRZ_H l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1620 0 1 {name=l117 lab=FRZ_H}
C {lab_pin.sym} 1280 1650 0 0 {name=l118 lab=FRZ_HB}
C {lab_pin.sym} 1320 1680 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1320 1650 0 1 {name=l120 lab=VSS}
T {BREAK-BEFORE-MAKE ENABLES} 1800 50 0 0 0.4 0.4 {}
T {E1 rises only after E0B has turned the first set of PMOS off, and the reverse, so no two gates ever join VR to VS or P1 to P2} 1800 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 300 0 0 {name=MPE01 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l121 lab=VDDA}
C {lab_pin.sym} 1780 300 0 0 {name=l122 lab=SW_H}
C {lab_pin.sym} 1820 330 0 1 {name=l123 lab=XE0}
C {lab_pin.sym} 1820 300 0 1 {name=l124 lab=VDDA}
T {one NOR delay plus two inverters of dead time} 1860 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 450 0 0 {name=MPE02 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 420 0 1 {name=l125 lab=XE0}
C {lab_pin.sym} 1780 450 0 0 {name=l126 lab=X1}
C {lab_pin.sym} 1820 480 0 1 {name=l127 lab=E0}
C {lab_pin.sym} 1820 450 0 1 {name=l128 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 600 0 0 {name=MNE01 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l129 lab=E0}
C {lab_pin.sym} 1780 600 0 0 {name=l130 lab=SW_H}
C {lab_pin.sym} 1820 630 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1820 600 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 750 0 0 {name=MNE02 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 720 0 1 {name=l133 lab=E0}
C {lab_pin.sym} 1780 750 0 0 {name=l134 lab=X1}
C {lab_pin.sym} 1820 780 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1820 750 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 300 0 0 {name=MPE0B l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l137 lab=VDDA}
C {lab_pin.sym} 2080 300 0 0 {name=l138 lab=E0}
C {lab_pin.sym} 2120 330 0 1 {name=l139 lab=E0B}
C {lab_pin.sym} 2120 300 0 1 {name=l140 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 450 0 0 {name=MNE0B l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 420 0 1 {name=l141 lab=E0B}
C {lab_pin.sym} 2080 450 0 0 {name=l142 lab=E0}
C {lab_pin.sym} 2120 480 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 2120 450 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 300 0 0 {name=MPX0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l145 lab=VDDA}
C {lab_pin.sym} 2380 300 0 0 {name=l146 lab=E0B}
C {lab_pin.sym} 2420 330 0 1 {name=l147 lab=X0}
C {lab_pin.sym} 2420 300 0 1 {name=l148 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 450 0 0 {name=MNX0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 420 0 1 {name=l149 lab=X0}
C {lab_pin.sym} 2380 450 0 0 {name=l150 lab=E0B}
C {lab_pin.sym} 2420 480 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 2420 450 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1100 0 0 {name=MPE11 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l153 lab=VDDA}
C {lab_pin.sym} 1780 1100 0 0 {name=l154 lab=SW_HB}
C {lab_pin.sym} 1820 1130 0 1 {name=l155 lab=XE1}
C {lab_pin.sym} 1820 1100 0 1 {name=l156 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1250 0 0 {name=MPE12 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1220 0 1 {name=l157 lab=XE1}
C {lab_pin.sym} 1780 1250 0 0 {name=l158 lab=X0}
C {lab_pin.sym} 1820 1280 0 1 {name=l159 lab=E1}
C {lab_pin.sym} 1820 1250 0 1 {name=l160 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1400 0 0 {name=MNE11 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l161 lab=E1}
C {lab_pin.sym} 1780 1400 0 0 {name=l162 lab=SW_HB}
C {lab_pin.sym} 1820 1430 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 1820 1400 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1550 0 0 {name=MNE12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1520 0 1 {name=l165 lab=E1}
C {lab_pin.sym} 1780 1550 0 0 {name=l166 lab=X0}
C {lab_pin.sym} 1820 1580 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 1820 1550 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1100 0 0 {name=MPE1B l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 1 {name=l169 lab=VDDA}
C {lab_pin.sym} 2080 1100 0 0 {name=l170 lab=E1}
C {lab_pin.sym} 2120 1130 0 1 {name=l171 lab=E1B}
C {lab_pin.sym} 2120 1100 0 1 {name=l172 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1250 0 0 {name=MNE1B l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1220 0 1 {name=l173 lab=E1B}
C {lab_pin.sym} 2080 1250 0 0 {name=l174 lab=E1}
C {lab_pin.sym} 2120 1280 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 2120 1250 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1100 0 0 {name=MPX1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 1 {name=l177 lab=VDDA}
C {lab_pin.sym} 2380 1100 0 0 {name=l178 lab=E1B}
C {lab_pin.sym} 2420 1130 0 1 {name=l179 lab=X1}
C {lab_pin.sym} 2420 1100 0 1 {name=l180 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1250 0 0 {name=MNX1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1220 0 1 {name=l181 lab=X1}
C {lab_pin.sym} 2380 1250 0 0 {name=l182 lab=E1B}
C {lab_pin.sym} 2420 1280 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 2420 1250 0 1 {name=l184 lab=VSS}
T {TRANSMISSION GATES} 2900 50 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 300 0 0 {name=MNTR0A l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 270 0 1 {name=l185 lab=VR}
C {lab_pin.sym} 2880 300 0 0 {name=l186 lab=E0}
C {lab_pin.sym} 2920 330 0 1 {name=l187 lab=GA}
C {lab_pin.sym} 2920 300 0 1 {name=l188 lab=VSS}
T {small, to add little charge to the follower gates} 2960 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 500 0 0 {name=MPTR0A l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 470 0 1 {name=l189 lab=GA}
C {lab_pin.sym} 2880 500 0 0 {name=l190 lab=E0B}
C {lab_pin.sym} 2920 530 0 1 {name=l191 lab=VR}
C {lab_pin.sym} 2920 500 0 1 {name=l192 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 300 0 0 {name=MNTS0B l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 270 0 1 {name=l193 lab=VS}
C {lab_pin.sym} 3280 300 0 0 {name=l194 lab=E0}
C {lab_pin.sym} 3320 330 0 1 {name=l195 lab=GB}
C {lab_pin.sym} 3320 300 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 500 0 0 {name=MPTS0B l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 470 0 1 {name=l197 lab=GB}
C {lab_pin.sym} 3280 500 0 0 {name=l198 lab=E0B}
C {lab_pin.sym} 3320 530 0 1 {name=l199 lab=VS}
C {lab_pin.sym} 3320 500 0 1 {name=l200 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 300 0 0 {name=MNTS1A l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 270 0 1 {name=l201 lab=VS}
C {lab_pin.sym} 3680 300 0 0 {name=l202 lab=E1}
C {lab_pin.sym} 3720 330 0 1 {name=l203 lab=GA}
C {lab_pin.sym} 3720 300 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 500 0 0 {name=MPTS1A l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 470 0 1 {name=l205 lab=GA}
C {lab_pin.sym} 3680 500 0 0 {name=l206 lab=E1B}
C {lab_pin.sym} 3720 530 0 1 {name=l207 lab=VS}
C {lab_pin.sym} 3720 500 0 1 {name=l208 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 4100 300 0 0 {name=MNTR1B l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 270 0 1 {name=l209 lab=VR}
C {lab_pin.sym} 4080 300 0 0 {name=l210 lab=E1}
C {lab_pin.sym} 4120 330 0 1 {name=l211 lab=GB}
C {lab_pin.sym} 4120 300 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4100 500 0 0 {name=MPTR1B l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 470 0 1 {name=l213 lab=GB}
C {lab_pin.sym} 4080 500 0 0 {name=l214 lab=E1B}
C {lab_pin.sym} 4120 530 0 1 {name=l215 lab=VR}
C {lab_pin.sym} 4120 500 0 1 {name=l216 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 1000 0 0 {name=MPTD0P2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 970 0 1 {name=l217 lab=P2}
C {lab_pin.sym} 2880 1000 0 0 {name=l218 lab=E0B}
C {lab_pin.sym} 2920 1030 0 1 {name=l219 lab=DB}
C {lab_pin.sym} 2920 1000 0 1 {name=l220 lab=VDDA}
T {PMOS alone, because the plates sit near 2.4 V where an NMOS is off. The small gate keeps down the injection that the mirror copies into C_INT} 2960 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 1000 0 0 {name=MPTD0P1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 970 0 1 {name=l221 lab=P1}
C {lab_pin.sym} 3280 1000 0 0 {name=l222 lab=E0B}
C {lab_pin.sym} 3320 1030 0 1 {name=l223 lab=DA}
C {lab_pin.sym} 3320 1000 0 1 {name=l224 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 1000 0 0 {name=MPTD1P2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 970 0 1 {name=l225 lab=P2}
C {lab_pin.sym} 3680 1000 0 0 {name=l226 lab=E1B}
C {lab_pin.sym} 3720 1030 0 1 {name=l227 lab=DA}
C {lab_pin.sym} 3720 1000 0 1 {name=l228 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 4100 1000 0 0 {name=MPTD1P1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 970 0 1 {name=l229 lab=P1}
C {lab_pin.sym} 4080 1000 0 0 {name=l230 lab=E1B}
C {lab_pin.sym} 4120 1030 0 1 {name=l231 lab=DB}
C {lab_pin.sym} 4120 1000 0 1 {name=l232 lab=VDDA}
T {CHOP UP-SHIFTER} 0 2000 0 0 0.4 0.4 {}
T {NON-OVERLAPPING CHOP ENABLES} 1000 2000 0 0 0.4 0.4 {}
T {CH_HB = NOR(LCH, CH_H) and CH_H = NOR(LCHN, CH_HB): each enable rises only after the other has fallen, so the sink and mirror exchange switches break before they make} 1000 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2300 0 0 {name=MLPC l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2270 0 1 {name=l400 lab=VDDD}
C {lab_pin.sym} -20 2300 0 0 {name=l401 lab=CH}
C {lab_pin.sym} 20 2330 0 1 {name=l402 lab=CHN}
C {lab_pin.sym} 20 2300 0 1 {name=l403 lab=VDDD}
T {as the SW up-shifter} 60 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2450 0 0 {name=MLNC l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2420 0 1 {name=l404 lab=CHN}
C {lab_pin.sym} -20 2450 0 0 {name=l405 lab=CH}
C {lab_pin.sym} 20 2480 0 1 {name=l406 lab=VSS}
C {lab_pin.sym} 20 2450 0 1 {name=l407 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2450 0 0 {name=MNDC l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2420 0 1 {name=l408 lab=LCHN}
C {lab_pin.sym} 280 2450 0 0 {name=l409 lab=CH}
C {lab_pin.sym} 320 2480 0 1 {name=l410 lab=VSS}
C {lab_pin.sym} 320 2450 0 1 {name=l411 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2450 0 0 {name=MNUC l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2420 0 1 {name=l412 lab=LCH}
C {lab_pin.sym} 580 2450 0 0 {name=l413 lab=CHN}
C {lab_pin.sym} 620 2480 0 1 {name=l414 lab=VSS}
C {lab_pin.sym} 620 2450 0 1 {name=l415 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2300 0 0 {name=MPDC l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2270 0 1 {name=l416 lab=VDDA}
C {lab_pin.sym} 280 2300 0 0 {name=l417 lab=LCH}
C {lab_pin.sym} 320 2330 0 1 {name=l418 lab=LCHN}
C {lab_pin.sym} 320 2300 0 1 {name=l419 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2300 0 0 {name=MPUC l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2270 0 1 {name=l420 lab=VDDA}
C {lab_pin.sym} 580 2300 0 0 {name=l421 lab=LCHN}
C {lab_pin.sym} 620 2330 0 1 {name=l422 lab=LCH}
C {lab_pin.sym} 620 2300 0 1 {name=l423 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2300 0 0 {name=MPN01 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2270 0 1 {name=l424 lab=VDDA}
C {lab_pin.sym} 980 2300 0 0 {name=l425 lab=LCH}
C {lab_pin.sym} 1020 2330 0 1 {name=l426 lab=XN0}
C {lab_pin.sym} 1020 2300 0 1 {name=l427 lab=VDDA}
T {two in series, so 1.5 times the driver PMOS; the load is four switch gates and one inverter} 1060 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2450 0 0 {name=MPN02 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2420 0 1 {name=l428 lab=XN0}
C {lab_pin.sym} 980 2450 0 0 {name=l429 lab=CH_H}
C {lab_pin.sym} 1020 2480 0 1 {name=l430 lab=CH_HB}
C {lab_pin.sym} 1020 2450 0 1 {name=l431 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2600 0 0 {name=MNN01 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2570 0 1 {name=l432 lab=CH_HB}
C {lab_pin.sym} 980 2600 0 0 {name=l433 lab=LCH}
C {lab_pin.sym} 1020 2630 0 1 {name=l434 lab=VSS}
C {lab_pin.sym} 1020 2600 0 1 {name=l435 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2750 0 0 {name=MNN02 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2720 0 1 {name=l436 lab=CH_HB}
C {lab_pin.sym} 980 2750 0 0 {name=l437 lab=CH_H}
C {lab_pin.sym} 1020 2780 0 1 {name=l438 lab=VSS}
C {lab_pin.sym} 1020 2750 0 1 {name=l439 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2300 0 0 {name=MPN11 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2270 0 1 {name=l440 lab=VDDA}
C {lab_pin.sym} 1380 2300 0 0 {name=l441 lab=LCHN}
C {lab_pin.sym} 1420 2330 0 1 {name=l442 lab=XN1}
C {lab_pin.sym} 1420 2300 0 1 {name=l443 lab=VDDA}
T {as the CH_HB gate} 1460 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2450 0 0 {name=MPN12 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2420 0 1 {name=l444 lab=XN1}
C {lab_pin.sym} 1380 2450 0 0 {name=l445 lab=CH_HB}
C {lab_pin.sym} 1420 2480 0 1 {name=l446 lab=CH_H}
C {lab_pin.sym} 1420 2450 0 1 {name=l447 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2600 0 0 {name=MNN11 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2570 0 1 {name=l448 lab=CH_H}
C {lab_pin.sym} 1380 2600 0 0 {name=l449 lab=LCHN}
C {lab_pin.sym} 1420 2630 0 1 {name=l450 lab=VSS}
C {lab_pin.sym} 1420 2600 0 1 {name=l451 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2750 0 0 {name=MNN12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2720 0 1 {name=l452 lab=CH_H}
C {lab_pin.sym} 1380 2750 0 0 {name=l453 lab=CH_HB}
C {lab_pin.sym} 1420 2780 0 1 {name=l454 lab=VSS}
C {lab_pin.sym} 1420 2750 0 1 {name=l455 lab=VSS}
