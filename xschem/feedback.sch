v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {MIRROR} 0 -300 0 0 0.4 0.4 {}
T {INTEGRATION CAPACITOR AND RESET} 800 -300 0 0 0.4 0.4 {}
T {PH1 GATING, A SIDE} 0 300 0 0 0.4 0.4 {}
T {PH1 GATING, B SIDE} 0 1300 0 0 0.4 0.4 {}
T {MIRROR DRAIN EXCHANGE} 0 2400 0 0 0.4 0.4 {}
T {CH_HB and CH_H never overlap, so DA and DB are never joined through the switches} 0 2440 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} 1600 -300 0 0 0.4 0.4 {}
T {PH1A = PH1 and not FRZ and (SW or take), PH1B = PH1 and not FRZ and (not SW or take), where take = QB} 0 240 0 0 0.25 0.25 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=DA}
C {iopin.sym} -400 -60 0 0 {name=p2 lab=DB}
C {iopin.sym} -400 -20 0 0 {name=p3 lab=P1}
C {iopin.sym} -400 20 0 0 {name=p4 lab=P2}
C {ipin.sym} -400 60 0 0 {name=p5 lab=QB}
C {ipin.sym} -400 100 0 0 {name=p6 lab=SW_H}
C {ipin.sym} -400 140 0 0 {name=p7 lab=SW_HB}
C {ipin.sym} -400 180 0 0 {name=p8 lab=FRZ_H}
C {ipin.sym} -400 220 0 0 {name=p9 lab=IR_H}
C {ipin.sym} -400 260 0 0 {name=p10 lab=IR_HB}
C {ipin.sym} -400 300 0 0 {name=p11 lab=PH1}
C {opin.sym} -400 340 0 0 {name=p12 lab=PH1A}
C {opin.sym} -400 380 0 0 {name=p13 lab=PH1B}
C {iopin.sym} -400 420 0 0 {name=p14 lab=VDDA}
C {ipin.sym} -400 460 0 0 {name=p16 lab=CH_H}
C {ipin.sym} -400 500 0 0 {name=p17 lab=CH_HB}
C {iopin.sym} -400 540 0 0 {name=p15 lab=VSS}
T {the device on DA is the diode; the gate node stays on DA in both chop states} 0 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MP1 l=6u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=DA}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=NM1}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDDA}
T {42 um2 for a ratio-error sigma near 0.5%, a third of the first mirror's gate so three times faster; W/L of 1.2 keeps Vsg near 1.1 V for follower headroom at 3.0 V} 60 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MP2 l=6u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 380 -100 0 0 {name=l6 lab=DA}
C {lab_pin.sym} 420 -70 0 1 {name=l7 lab=NM2}
C {lab_pin.sym} 420 -100 0 1 {name=l8 lab=VDDA}
T {equal to MP1} 460 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -100 0 0 {name=CINT model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -130 0 1 {name=l9 lab=P2}
C {lab_pin.sym} 800 -70 0 1 {name=l10 lab=P1}
T {0.25 pF, because the mirror returns half of the difference charge, so a 100 fC reference step still moves the comparator input by 200 mV} 840 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -100 0 0 {name=MNRS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l11 lab=P1}
C {lab_pin.sym} 980 -100 0 0 {name=l12 lab=IR_H}
C {lab_pin.sym} 1020 -70 0 1 {name=l13 lab=P2}
C {lab_pin.sym} 1020 -100 0 1 {name=l14 lab=VSS}
T {clears 0.5 pF within one blank cycle} 1060 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 100 0 0 {name=MPRS l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l15 lab=P1}
C {lab_pin.sym} 980 100 0 0 {name=l16 lab=IR_HB}
C {lab_pin.sym} 1020 130 0 1 {name=l17 lab=P2}
C {lab_pin.sym} 1020 100 0 1 {name=l18 lab=VDDA}
T {the plates sit near 2 V, where the NMOS alone is weak} 1060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 450 0 0 {name=MPI l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} -20 450 0 0 {name=l20 lab=PH1}
C {lab_pin.sym} 20 480 0 1 {name=l21 lab=PH1N}
C {lab_pin.sym} 20 450 0 1 {name=l22 lab=VDDA}
T {PH1 inverter} 60 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNI l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l23 lab=PH1N}
C {lab_pin.sym} -20 600 0 0 {name=l24 lab=PH1}
C {lab_pin.sym} 20 630 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 450 0 0 {name=MPNA1 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 420 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 380 450 0 0 {name=l28 lab=SW_H}
C {lab_pin.sym} 420 480 0 1 {name=l29 lab=XA}
C {lab_pin.sym} 420 450 0 1 {name=l30 lab=VDDA}
T {two in series, so twice the inverter width} 460 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MPNA2 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l31 lab=XA}
C {lab_pin.sym} 380 600 0 0 {name=l32 lab=QB}
C {lab_pin.sym} 420 630 0 1 {name=l33 lab=NA}
C {lab_pin.sym} 420 600 0 1 {name=l34 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 750 0 0 {name=MNNA1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 720 0 1 {name=l35 lab=NA}
C {lab_pin.sym} 380 750 0 0 {name=l36 lab=SW_H}
C {lab_pin.sym} 420 780 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 420 750 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=MNNA2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l39 lab=NA}
C {lab_pin.sym} 380 900 0 0 {name=l40 lab=QB}
C {lab_pin.sym} 420 930 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 420 900 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 450 0 0 {name=MPGA1 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 420 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} 780 450 0 0 {name=l44 lab=FRZ_H}
C {lab_pin.sym} 820 480 0 1 {name=l45 lab=YA1}
C {lab_pin.sym} 820 450 0 1 {name=l46 lab=VDDA}
T {three in series; PH1A rises within 2 ns} 860 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MPGA2 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l47 lab=YA1}
C {lab_pin.sym} 780 600 0 0 {name=l48 lab=NA}
C {lab_pin.sym} 820 630 0 1 {name=l49 lab=YA2}
C {lab_pin.sym} 820 600 0 1 {name=l50 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 750 0 0 {name=MPGA3 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 720 0 1 {name=l51 lab=YA2}
C {lab_pin.sym} 780 750 0 0 {name=l52 lab=PH1N}
C {lab_pin.sym} 820 780 0 1 {name=l53 lab=PH1A}
C {lab_pin.sym} 820 750 0 1 {name=l54 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 900 0 0 {name=MNGA1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l55 lab=PH1A}
C {lab_pin.sym} 780 900 0 0 {name=l56 lab=PH1N}
C {lab_pin.sym} 820 930 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 820 900 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1050 0 0 {name=MNGA2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1020 0 1 {name=l59 lab=PH1A}
C {lab_pin.sym} 780 1050 0 0 {name=l60 lab=FRZ_H}
C {lab_pin.sym} 820 1080 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 820 1050 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=MNGA3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l63 lab=PH1A}
C {lab_pin.sym} 780 1200 0 0 {name=l64 lab=NA}
C {lab_pin.sym} 820 1230 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 820 1200 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1450 0 0 {name=MPNB1 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1420 0 1 {name=l67 lab=VDDA}
C {lab_pin.sym} 380 1450 0 0 {name=l68 lab=SW_HB}
C {lab_pin.sym} 420 1480 0 1 {name=l69 lab=XB}
C {lab_pin.sym} 420 1450 0 1 {name=l70 lab=VDDA}
T {as the A side} 460 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1600 0 0 {name=MPNB2 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l71 lab=XB}
C {lab_pin.sym} 380 1600 0 0 {name=l72 lab=QB}
C {lab_pin.sym} 420 1630 0 1 {name=l73 lab=NB}
C {lab_pin.sym} 420 1600 0 1 {name=l74 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1750 0 0 {name=MNNB1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1720 0 1 {name=l75 lab=NB}
C {lab_pin.sym} 380 1750 0 0 {name=l76 lab=SW_HB}
C {lab_pin.sym} 420 1780 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 420 1750 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1900 0 0 {name=MNNB2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1870 0 1 {name=l79 lab=NB}
C {lab_pin.sym} 380 1900 0 0 {name=l80 lab=QB}
C {lab_pin.sym} 420 1930 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 420 1900 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1450 0 0 {name=MPGB1 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1420 0 1 {name=l83 lab=VDDA}
C {lab_pin.sym} 780 1450 0 0 {name=l84 lab=FRZ_H}
C {lab_pin.sym} 820 1480 0 1 {name=l85 lab=YB1}
C {lab_pin.sym} 820 1450 0 1 {name=l86 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1600 0 0 {name=MPGB2 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l87 lab=YB1}
C {lab_pin.sym} 780 1600 0 0 {name=l88 lab=NB}
C {lab_pin.sym} 820 1630 0 1 {name=l89 lab=YB2}
C {lab_pin.sym} 820 1600 0 1 {name=l90 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1750 0 0 {name=MPGB3 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1720 0 1 {name=l91 lab=YB2}
C {lab_pin.sym} 780 1750 0 0 {name=l92 lab=PH1N}
C {lab_pin.sym} 820 1780 0 1 {name=l93 lab=PH1B}
C {lab_pin.sym} 820 1750 0 1 {name=l94 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1900 0 0 {name=MNGB1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1870 0 1 {name=l95 lab=PH1B}
C {lab_pin.sym} 780 1900 0 0 {name=l96 lab=PH1N}
C {lab_pin.sym} 820 1930 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 820 1900 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2050 0 0 {name=MNGB2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2020 0 1 {name=l99 lab=PH1B}
C {lab_pin.sym} 780 2050 0 0 {name=l100 lab=FRZ_H}
C {lab_pin.sym} 820 2080 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 820 2050 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2200 0 0 {name=MNGB3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2170 0 1 {name=l103 lab=PH1B}
C {lab_pin.sym} 780 2200 0 0 {name=l104 lab=NB}
C {lab_pin.sym} 820 2230 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 820 2200 0 1 {name=l106 lab=VSS}
C {capa.sym} 1600 -100 0 0 {name=CWDA value=5f m=1}
C {lab_pin.sym} 1600 -130 0 1 {name=l107 lab=DA}
C {lab_pin.sym} 1600 -70 0 1 {name=l108 lab=VSS}
C {capa.sym} 1800 -100 0 0 {name=CWDB value=5f m=1}
C {lab_pin.sym} 1800 -130 0 1 {name=l109 lab=DB}
C {lab_pin.sym} 1800 -70 0 1 {name=l110 lab=VSS}
C {capa.sym} 2000 -100 0 0 {name=CWP1 value=5f m=1}
C {lab_pin.sym} 2000 -130 0 1 {name=l111 lab=P1}
C {lab_pin.sym} 2000 -70 0 1 {name=l112 lab=VSS}
C {capa.sym} 2200 -100 0 0 {name=CWP2 value=5f m=1}
C {lab_pin.sym} 2200 -130 0 1 {name=l113 lab=P2}
C {lab_pin.sym} 2200 -70 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2600 0 0 {name=MPX1A l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l200 lab=DA}
C {lab_pin.sym} -20 2600 0 0 {name=l201 lab=CH0B}
C {lab_pin.sym} 20 2630 0 1 {name=l202 lab=NM1}
C {lab_pin.sym} 20 2600 0 1 {name=l203 lab=VDDA}
T {PMOS alone, because DA and DB sit near 2.2 V where an NMOS is off. Small: its junctions carry the integrator swing at each exchange} 60 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2600 0 0 {name=MPX1B l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2570 0 1 {name=l204 lab=DB}
C {lab_pin.sym} 380 2600 0 0 {name=l205 lab=CH1B}
C {lab_pin.sym} 420 2630 0 1 {name=l206 lab=NM1}
C {lab_pin.sym} 420 2600 0 1 {name=l207 lab=VDDA}
T {as MPX1A} 460 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2600 0 0 {name=MPX2B l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2570 0 1 {name=l208 lab=DB}
C {lab_pin.sym} 780 2600 0 0 {name=l209 lab=CH0B}
C {lab_pin.sym} 820 2630 0 1 {name=l210 lab=NM2}
C {lab_pin.sym} 820 2600 0 1 {name=l211 lab=VDDA}
T {as MPX1A} 860 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2600 0 0 {name=MPX2A l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 1 {name=l212 lab=DA}
C {lab_pin.sym} 1180 2600 0 0 {name=l213 lab=CH1B}
C {lab_pin.sym} 1220 2630 0 1 {name=l214 lab=NM2}
C {lab_pin.sym} 1220 2600 0 1 {name=l215 lab=VDDA}
T {as MPX1A} 1260 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2900 0 0 {name=MPC0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2870 0 1 {name=l216 lab=VDDA}
C {lab_pin.sym} -20 2900 0 0 {name=l217 lab=CH_HB}
C {lab_pin.sym} 20 2930 0 1 {name=l218 lab=CH0B}
C {lab_pin.sym} 20 2900 0 1 {name=l219 lab=VDDA}
T {local inverters give the PMOS switches their active-low gates} 60 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3100 0 0 {name=MNC0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3070 0 1 {name=l220 lab=CH0B}
C {lab_pin.sym} -20 3100 0 0 {name=l221 lab=CH_HB}
C {lab_pin.sym} 20 3130 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 20 3100 0 1 {name=l223 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2900 0 0 {name=MPC1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2870 0 1 {name=l224 lab=VDDA}
C {lab_pin.sym} 380 2900 0 0 {name=l225 lab=CH_H}
C {lab_pin.sym} 420 2930 0 1 {name=l226 lab=CH1B}
C {lab_pin.sym} 420 2900 0 1 {name=l227 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3100 0 0 {name=MNC1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3070 0 1 {name=l228 lab=CH1B}
C {lab_pin.sym} 380 3100 0 0 {name=l229 lab=CH_H}
C {lab_pin.sym} 420 3130 0 1 {name=l230 lab=VSS}
C {lab_pin.sym} 420 3100 0 1 {name=l231 lab=VSS}
