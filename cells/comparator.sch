v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=CLKC}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=TRK}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=IBIAS}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=MODE}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=PD}
C {devices/opin.sym} -400 -260 0 0 {name=p8 lab=OUTP}
C {devices/opin.sym} -400 -240 0 0 {name=p9 lab=OUTN}
C {devices/iopin.sym} -400 -220 0 0 {name=p10 lab=VDDA}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=VSS}
T {comparator.sch  preamplifier, StrongARM latch and SR latch} -400 -660 0 0 0.3 0.3 {}
T {MODE high divides the tail by eight and multiplies the loads by seven. The smaller drop keeps the slow-mode pair, deeper in weak inversion, saturated at 0.72 V.} -400 -600 0 0 0.3 0.3 {}
T {The load drop is 3.6 n Vt ln8 (12 core currents through 190/637 of RB), 0.29 V at 27 C, so it tracks across rppd corners.} -400 -570 0 0 0.3 0.3 {}
T {TRK, its delayed copy or PD opens the tail, the equalizer holds both outputs at VDDA and M53 holds COMMON there.} -400 -540 0 0 0.3 0.3 {}
T {The tail turns on 9 to 16 ns after TRK falls, at least 8.6 ns after the sampling switches open.} -400 -510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=3u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=AMP_N}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=COMMON}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {4 units of 3u for the quad, 12u/1u: at 0.375 uA a side the narrow, long pair keeps its drain headroom at 0.72 V, and its gate adds the least to the top plates} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=M2 l=1u w=3u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 lab=AMP_P}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=INN}
C {devices/lab_pin.sym} 380 30 0 1 {name=l7 lab=COMMON}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 lab=VSS}
T {equal to M1, mirrored in the quad} 420 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 lab=COMMON}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=ENABLE}
C {devices/lab_pin.sym} 740 30 0 1 {name=l11 lab=TAIL_SLOW}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 lab=VSS}
T {switch for the slow-mode quarter, a few mV drop} 780 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l13 lab=COMMON}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 lab=ENABLE_FAST}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l15 lab=TAIL_FAST}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l16 lab=VSS}
T {switch for the rest of the fast-mode tail, a few mV drop} 1140 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=M4 l=2u w=1u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l17 lab=TAIL_SLOW}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l18 lab=IBIAS}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l20 lab=VSS}
T {3 units, 0.75 uA in slow mode, L 2u against DIBL} 1500 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M15 l=2u w=1u ng=1 m=21 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l21 lab=TAIL_FAST}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l22 lab=IBIAS}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l24 lab=VSS}
T {21 more units in fast mode, 6 uA in all} 1860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M5 l=2u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l25 lab=IBIAS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=IBIAS}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 lab=VSS}
T {2 units, so the tail is 1.5 IBIAS in slow mode and 12 IBIAS in fast mode} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 200 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 170 0 1 {name=l29 lab=IBIAS}
C {devices/lab_pin.sym} 340 200 0 0 {name=l30 lab=PD}
C {devices/lab_pin.sym} 380 230 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 380 200 0 1 {name=l32 lab=VSS}
T {holds the tail off in power-down} 420 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 200 0 0 {name=R1 w=0.5u l=190u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 170 0 1 {name=l33 lab=MID_N}
C {devices/lab_pin.sym} 720 230 0 1 {name=l34 lab=AMP_N}
T {190u, 0.29 V drop at 3 uA, about the most that ff, 85 C, 1.08 V allows} 780 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 200 0 0 {name=R2 w=0.5u l=190u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1080 170 0 1 {name=l35 lab=MID_P}
C {devices/lab_pin.sym} 1080 230 0 1 {name=l36 lab=AMP_P}
T {fast-mode load, equal to R1} 1140 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l41 lab=MID_N}
C {devices/lab_pin.sym} -20 400 0 0 {name=l42 lab=MODE}
C {devices/lab_pin.sym} 20 370 0 1 {name=l43 lab=VDDA}
C {devices/lab_pin.sym} 20 400 0 1 {name=l44 lab=VDDA}
T {shorts R3 to R8 in fast mode, Ron near 1 % of the load} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 400 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 430 0 1 {name=l45 lab=MID_P}
C {devices/lab_pin.sym} 340 400 0 0 {name=l46 lab=MODE}
C {devices/lab_pin.sym} 380 370 0 1 {name=l47 lab=VDDA}
C {devices/lab_pin.sym} 380 400 0 1 {name=l48 lab=VDDA}
T {shorts R10 to R15 in fast mode} 420 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 430 0 1 {name=l49 lab=AMP_N}
C {devices/lab_pin.sym} 700 400 0 0 {name=l50 lab=ENABLE}
C {devices/lab_pin.sym} 740 370 0 1 {name=l51 lab=AMP_P}
C {devices/lab_pin.sym} 740 400 0 1 {name=l52 lab=VDDA}
T {equalizes the outputs while tracking} 780 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 400 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 430 0 1 {name=l53 lab=ENABLE_MID}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l54 lab=TRK_HOLD}
C {devices/lab_pin.sym} 1100 370 0 1 {name=l55 lab=VDDA}
C {devices/lab_pin.sym} 1100 400 0 1 {name=l56 lab=VDDA}
T {nor gate, minimum size} 1140 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 400 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 430 0 1 {name=l57 lab=ENABLE}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l58 lab=PD}
C {devices/lab_pin.sym} 1460 370 0 1 {name=l59 lab=ENABLE_MID}
C {devices/lab_pin.sym} 1460 400 0 1 {name=l60 lab=VDDA}
T {nor gate, minimum size} 1500 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l61 lab=ENABLE}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l62 lab=TRK_HOLD}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l64 lab=VSS}
T {nor gate, minimum size} 1860 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l65 lab=ENABLE}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 lab=PD}
C {devices/lab_pin.sym} 20 630 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l68 lab=VSS}
T {nor gate, minimum size} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 600 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 630 0 1 {name=l69 lab=FAST_MID1}
C {devices/lab_pin.sym} 340 600 0 0 {name=l70 lab=TRK_HOLD}
C {devices/lab_pin.sym} 380 570 0 1 {name=l71 lab=VDDA}
C {devices/lab_pin.sym} 380 600 0 1 {name=l72 lab=VDDA}
T {three-input nor, minimum size} 420 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 600 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 630 0 1 {name=l73 lab=FAST_MID2}
C {devices/lab_pin.sym} 700 600 0 0 {name=l74 lab=PD}
C {devices/lab_pin.sym} 740 570 0 1 {name=l75 lab=FAST_MID1}
C {devices/lab_pin.sym} 740 600 0 1 {name=l76 lab=VDDA}
T {three-input nor, minimum size} 780 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 600 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 630 0 1 {name=l77 lab=ENABLE_FAST}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l78 lab=MODE}
C {devices/lab_pin.sym} 1100 570 0 1 {name=l79 lab=FAST_MID2}
C {devices/lab_pin.sym} 1100 600 0 1 {name=l80 lab=VDDA}
T {three-input nor, minimum size} 1140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 600 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 570 0 1 {name=l81 lab=ENABLE_FAST}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l82 lab=TRK_HOLD}
C {devices/lab_pin.sym} 1460 630 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1460 600 0 1 {name=l84 lab=VSS}
T {three-input nor, minimum size} 1500 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l85 lab=ENABLE_FAST}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l86 lab=PD}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l88 lab=VSS}
T {three-input nor, minimum size} 1860 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l89 lab=ENABLE_FAST}
C {devices/lab_pin.sym} -20 800 0 0 {name=l90 lab=MODE}
C {devices/lab_pin.sym} 20 830 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l92 lab=VSS}
T {three-input nor, minimum size} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 800 0 0 {name=M20 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 770 0 1 {name=l93 lab=LATCH_TAIL}
C {devices/lab_pin.sym} 340 800 0 0 {name=l94 lab=CLKC}
C {devices/lab_pin.sym} 380 830 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 380 800 0 1 {name=l96 lab=VSS}
T {latch tail, decision under 1 ns at 1.08 V} 420 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 800 0 0 {name=M21 l=0.2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 770 0 1 {name=l97 lab=DRAIN_P}
C {devices/lab_pin.sym} 700 800 0 0 {name=l98 lab=AMP_P}
C {devices/lab_pin.sym} 740 830 0 1 {name=l99 lab=LATCH_TAIL}
C {devices/lab_pin.sym} 740 800 0 1 {name=l100 lab=VSS}
T {latch pair, 4.4 mV sigma before the preamplifier gain} 780 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 800 0 0 {name=M22 l=0.2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 770 0 1 {name=l101 lab=DRAIN_N}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l102 lab=AMP_N}
C {devices/lab_pin.sym} 1100 830 0 1 {name=l103 lab=LATCH_TAIL}
C {devices/lab_pin.sym} 1100 800 0 1 {name=l104 lab=VSS}
T {latch pair, equal to M21} 1140 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 800 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 770 0 1 {name=l105 lab=LATCH_P}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l106 lab=LATCH_N}
C {devices/lab_pin.sym} 1460 830 0 1 {name=l107 lab=DRAIN_P}
C {devices/lab_pin.sym} 1460 800 0 1 {name=l108 lab=VSS}
T {cross-coupled NMOS, twice the PMOS} 1500 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l109 lab=LATCH_N}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l110 lab=LATCH_P}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l111 lab=DRAIN_N}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l112 lab=VSS}
T {cross-coupled NMOS} 1860 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l113 lab=LATCH_P}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l114 lab=LATCH_N}
C {devices/lab_pin.sym} 20 970 0 1 {name=l115 lab=VDDA}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l116 lab=VDDA}
T {cross-coupled PMOS} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1000 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1030 0 1 {name=l117 lab=LATCH_N}
C {devices/lab_pin.sym} 340 1000 0 0 {name=l118 lab=LATCH_P}
C {devices/lab_pin.sym} 380 970 0 1 {name=l119 lab=VDDA}
C {devices/lab_pin.sym} 380 1000 0 1 {name=l120 lab=VDDA}
T {cross-coupled PMOS} 420 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1000 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1030 0 1 {name=l121 lab=LATCH_P}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l122 lab=CLKC}
C {devices/lab_pin.sym} 740 970 0 1 {name=l123 lab=VDDA}
C {devices/lab_pin.sym} 740 1000 0 1 {name=l124 lab=VDDA}
T {reset, small to keep the load low} 780 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1000 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1030 0 1 {name=l125 lab=LATCH_N}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l126 lab=CLKC}
C {devices/lab_pin.sym} 1100 970 0 1 {name=l127 lab=VDDA}
C {devices/lab_pin.sym} 1100 1000 0 1 {name=l128 lab=VDDA}
T {reset} 1140 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1000 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1030 0 1 {name=l129 lab=DRAIN_P}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l130 lab=CLKC}
C {devices/lab_pin.sym} 1460 970 0 1 {name=l131 lab=VDDA}
C {devices/lab_pin.sym} 1460 1000 0 1 {name=l132 lab=VDDA}
T {reset} 1500 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l133 lab=DRAIN_N}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l134 lab=CLKC}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l135 lab=VDDA}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l136 lab=VDDA}
T {reset} 1860 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l137 lab=BUFFER_P}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l138 lab=LATCH_P}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l139 lab=VDDA}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l140 lab=VDDA}
T {equal loads on both latch outputs} 60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1200 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1170 0 1 {name=l141 lab=BUFFER_P}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l142 lab=LATCH_P}
C {devices/lab_pin.sym} 380 1230 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 380 1200 0 1 {name=l144 lab=VSS}
T {equal loads on both latch outputs} 420 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1200 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1230 0 1 {name=l145 lab=SET_P}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l146 lab=BUFFER_P}
C {devices/lab_pin.sym} 740 1170 0 1 {name=l147 lab=VDDA}
C {devices/lab_pin.sym} 740 1200 0 1 {name=l148 lab=VDDA}
T {buffer, PMOS twice for equal edges} 780 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1200 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1170 0 1 {name=l149 lab=SET_P}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l150 lab=BUFFER_P}
C {devices/lab_pin.sym} 1100 1230 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 1100 1200 0 1 {name=l152 lab=VSS}
T {buffer, minimum size} 1140 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1200 0 0 {name=M45 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1230 0 1 {name=l153 lab=BUFFER_N}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l154 lab=LATCH_N}
C {devices/lab_pin.sym} 1460 1170 0 1 {name=l155 lab=VDDA}
C {devices/lab_pin.sym} 1460 1200 0 1 {name=l156 lab=VDDA}
T {equal loads on both latch outputs} 1500 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l157 lab=BUFFER_N}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l158 lab=LATCH_N}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l160 lab=VSS}
T {equal loads on both latch outputs} 1860 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l161 lab=SET_N}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l162 lab=BUFFER_N}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l163 lab=VDDA}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l164 lab=VDDA}
T {buffer, PMOS twice for equal edges} 60 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1400 0 0 {name=M48 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1370 0 1 {name=l165 lab=SET_N}
C {devices/lab_pin.sym} 340 1400 0 0 {name=l166 lab=BUFFER_N}
C {devices/lab_pin.sym} 380 1430 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 380 1400 0 1 {name=l168 lab=VSS}
T {buffer, minimum size} 420 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1400 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1430 0 1 {name=l169 lab=OUTP}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l170 lab=SET_P}
C {devices/lab_pin.sym} 740 1370 0 1 {name=l171 lab=VDDA}
C {devices/lab_pin.sym} 740 1400 0 1 {name=l172 lab=VDDA}
T {nand, drives one buffer} 780 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1400 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1430 0 1 {name=l173 lab=OUTP}
C {devices/lab_pin.sym} 1060 1400 0 0 {name=l174 lab=OUTN}
C {devices/lab_pin.sym} 1100 1370 0 1 {name=l175 lab=VDDA}
C {devices/lab_pin.sym} 1100 1400 0 1 {name=l176 lab=VDDA}
T {nand} 1140 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1400 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1370 0 1 {name=l177 lab=OUTP}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l178 lab=SET_P}
C {devices/lab_pin.sym} 1460 1430 0 1 {name=l179 lab=STACK_P}
C {devices/lab_pin.sym} 1460 1400 0 1 {name=l180 lab=VSS}
T {nand} 1500 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1370 0 1 {name=l181 lab=STACK_P}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l182 lab=OUTN}
C {devices/lab_pin.sym} 1820 1430 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 1820 1400 0 1 {name=l184 lab=VSS}
T {nand} 1860 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l185 lab=OUTN}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l186 lab=SET_N}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l187 lab=VDDA}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l188 lab=VDDA}
T {nand} 60 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1600 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1630 0 1 {name=l189 lab=OUTN}
C {devices/lab_pin.sym} 340 1600 0 0 {name=l190 lab=OUTP}
C {devices/lab_pin.sym} 380 1570 0 1 {name=l191 lab=VDDA}
C {devices/lab_pin.sym} 380 1600 0 1 {name=l192 lab=VDDA}
T {nand} 420 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1600 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1570 0 1 {name=l193 lab=OUTN}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l194 lab=SET_N}
C {devices/lab_pin.sym} 740 1630 0 1 {name=l195 lab=STACK_N}
C {devices/lab_pin.sym} 740 1600 0 1 {name=l196 lab=VSS}
T {nand} 780 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1600 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1570 0 1 {name=l197 lab=STACK_N}
C {devices/lab_pin.sym} 1060 1600 0 0 {name=l198 lab=OUTP}
C {devices/lab_pin.sym} 1100 1630 0 1 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 1100 1600 0 1 {name=l200 lab=VSS}
T {nand} 1140 1580 0 0 0.2 0.2 {}
T {Slow-mode loads, six equal segments a side} 0 2480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 2600 0 0 {name=R3 w=0.5u l=190u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 2570 0 1 {name=lr3a lab=VDDA}
C {devices/lab_pin.sym} 0 2630 0 1 {name=lr3b lab=SLOW_N1}
T {segment equal to R1, six make the slow load seven times the fast} 60 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2800 0 0 {name=R10 w=0.5u l=190u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 2770 0 1 {name=lr10a lab=VDDA}
C {devices/lab_pin.sym} 0 2830 0 1 {name=lr10b lab=SLOW_P1}
T {segment equal to R1, interleaved with R3 to R8} 60 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 2600 0 0 {name=R4 w=0.5u l=190u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 360 2570 0 1 {name=lr4a lab=SLOW_N1}
C {devices/lab_pin.sym} 360 2630 0 1 {name=lr4b lab=SLOW_N2}
T {segment equal to R1} 420 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 2800 0 0 {name=R11 w=0.5u l=190u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 360 2770 0 1 {name=lr11a lab=SLOW_P1}
C {devices/lab_pin.sym} 360 2830 0 1 {name=lr11b lab=SLOW_P2}
T {segment equal to R1} 420 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 2600 0 0 {name=R5 w=0.5u l=190u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 2570 0 1 {name=lr5a lab=SLOW_N2}
C {devices/lab_pin.sym} 720 2630 0 1 {name=lr5b lab=SLOW_N3}
T {segment equal to R1} 780 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 2800 0 0 {name=R12 w=0.5u l=190u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 2770 0 1 {name=lr12a lab=SLOW_P2}
C {devices/lab_pin.sym} 720 2830 0 1 {name=lr12b lab=SLOW_P3}
T {segment equal to R1} 780 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 2600 0 0 {name=R6 w=0.5u l=190u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1080 2570 0 1 {name=lr6a lab=SLOW_N3}
C {devices/lab_pin.sym} 1080 2630 0 1 {name=lr6b lab=SLOW_N4}
T {segment equal to R1} 1140 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 2800 0 0 {name=R13 w=0.5u l=190u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1080 2770 0 1 {name=lr13a lab=SLOW_P3}
C {devices/lab_pin.sym} 1080 2830 0 1 {name=lr13b lab=SLOW_P4}
T {segment equal to R1} 1140 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 2600 0 0 {name=R7 w=0.5u l=190u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1440 2570 0 1 {name=lr7a lab=SLOW_N4}
C {devices/lab_pin.sym} 1440 2630 0 1 {name=lr7b lab=SLOW_N5}
T {segment equal to R1} 1500 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 2800 0 0 {name=R14 w=0.5u l=190u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1440 2770 0 1 {name=lr14a lab=SLOW_P4}
C {devices/lab_pin.sym} 1440 2830 0 1 {name=lr14b lab=SLOW_P5}
T {segment equal to R1} 1500 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2160 2600 0 0 {name=R8 w=0.5u l=190u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2160 2570 0 1 {name=lr8a lab=SLOW_N5}
C {devices/lab_pin.sym} 2160 2630 0 1 {name=lr8b lab=MID_N}
T {segment equal to R1} 2220 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2160 2800 0 0 {name=R15 w=0.5u l=190u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2160 2770 0 1 {name=lr15a lab=SLOW_P5}
C {devices/lab_pin.sym} 2160 2830 0 1 {name=lr15b lab=MID_P}
T {segment equal to R1} 2220 2780 0 0 0.2 0.2 {}
T {Tail enable delay} 0 3000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=M49 l=3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3230 0 1 {name=l301 lab=TRK_SLOW}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l302 lab=TRK}
C {devices/lab_pin.sym} 20 3170 0 1 {name=l303 lab=VDDA}
C {devices/lab_pin.sym} 20 3200 0 1 {name=l304 lab=VDDA}
T {weak long pull-up, 9 to 16 ns into C10 over the corners} 60 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 3200 0 0 {name=M50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 3170 0 1 {name=l305 lab=TRK_SLOW}
C {devices/lab_pin.sym} 340 3200 0 0 {name=l306 lab=TRK}
C {devices/lab_pin.sym} 380 3230 0 1 {name=l307 lab=VSS}
C {devices/lab_pin.sym} 380 3200 0 1 {name=l308 lab=VSS}
T {strong pull-down, so TRK rising turns the tail off within 0.7 ns} 420 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 3200 0 0 {name=C10 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 3170 0 0 {name=l309 lab=TRK_SLOW}
C {devices/lab_pin.sym} 720 3230 0 0 {name=l310 lab=VSS}
T {54 fF, sets the delay with M49} 780 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 3200 0 0 {name=M51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 3230 0 1 {name=l311 lab=TRK_HOLD}
C {devices/lab_pin.sym} 1060 3200 0 0 {name=l312 lab=TRK_SLOW}
C {devices/lab_pin.sym} 1100 3170 0 1 {name=l313 lab=VDDA}
C {devices/lab_pin.sym} 1100 3200 0 1 {name=l314 lab=VDDA}
T {inverter, minimum size} 1140 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 3200 0 0 {name=M52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 3170 0 1 {name=l315 lab=TRK_HOLD}
C {devices/lab_pin.sym} 1420 3200 0 0 {name=l316 lab=TRK_SLOW}
C {devices/lab_pin.sym} 1460 3230 0 1 {name=l317 lab=VSS}
C {devices/lab_pin.sym} 1460 3200 0 1 {name=l318 lab=VSS}
T {inverter, minimum size} 1500 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3200 0 0 {name=M53 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 3230 0 1 {name=l319 lab=COMMON}
C {devices/lab_pin.sym} 1780 3200 0 0 {name=l320 lab=ENABLE}
C {devices/lab_pin.sym} 1820 3170 0 1 {name=l321 lab=VDDA}
C {devices/lab_pin.sym} 1820 3200 0 1 {name=l322 lab=VDDA}
T {parks COMMON at VDDA while the tail is off, minimum size} 1860 3180 0 0 0.2 0.2 {}
