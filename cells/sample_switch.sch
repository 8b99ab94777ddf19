v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sample_switch  Bootstrapped NMOS sampling switch} -400 -1000 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -900 0 0 {name=p1 lab=VIN}
C {devices/ipin.sym} -400 -940 0 0 {name=p6 lab=VINX}
C {devices/opin.sym} -400 -860 0 0 {name=p2 lab=VOUT}
C {devices/ipin.sym} -400 -820 0 0 {name=p3 lab=TRK}
C {devices/iopin.sym} -400 -780 0 0 {name=p4 lab=VDDA}
C {devices/iopin.sym} -400 -740 0 0 {name=p5 lab=VSS}
T {Main switch and bootstrap} 0 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -750 0 0 {name=MS l=0.13u w=11u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -750 0 0 {name=l6 lab=G}
C {devices/lab_pin.sym} 20 -780 0 1 {name=l7 lab=VIN}
C {devices/lab_pin.sym} 20 -720 0 1 {name=l8 lab=VOUT}
C {devices/lab_pin.sym} 20 -750 0 1 {name=l9 lab=VSS}
T {11 um puts the ff_hot hold droop (leakage grows with width) and the ss_cold
Ron spread (falls with width) both just inside their budgets.
L stays at minimum since longer channels leak more (halo)} 100 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -550 0 0 {name=MB l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -550 0 0 {name=l10 lab=G}
C {devices/lab_pin.sym} 20 -580 0 1 {name=l11 lab=VIN}
C {devices/lab_pin.sym} 20 -520 0 1 {name=l12 lab=CBB}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l13 lab=VSS}
T {Lifts the bootstrap capacitor bottom to VIN} 100 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -350 0 0 {name=CB model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -380 0 0 {name=l14 lab=CBT}
C {devices/lab_pin.sym} 0 -320 0 0 {name=l15 lab=CBB}
T {Bootstrap capacitor. 25 um keeps the Ron spread of the drawn
switch under 50 ohm with slow transistors, low passives and cold,
where 22 um gave 56.9 ohm} 100 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MPCHG l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l16 lab=G}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l18 lab=CBT}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l19 lab=CBT}
T {Recharges CB to VDDA in hold; its well follows CBT} 100 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 50 0 0 {name=MPON l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 50 0 0 {name=l20 lab=X}
C {devices/lab_pin.sym} 20 20 0 1 {name=l21 lab=CBT}
C {devices/lab_pin.sym} 20 80 0 1 {name=l22 lab=G}
C {devices/lab_pin.sym} 20 50 0 1 {name=l23 lab=CBT}
T {Connects CBT to the gate while tracking} 100 20 0 0 0.2 0.2 {}
T {Gate control} 900 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -750 0 0 {name=MNOFF l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 -750 0 0 {name=l24 lab=X}
C {devices/lab_pin.sym} 920 -780 0 1 {name=l25 lab=G}
C {devices/lab_pin.sym} 920 -720 0 1 {name=l26 lab=CBB}
C {devices/lab_pin.sym} 920 -750 0 1 {name=l27 lab=VSS}
T {Gate pull-down into CBB, which MC then resets to VSS.
MNOFF is the cascode of the pull-down: the gate falls with
CBB and CBT, so no device sees more than VDDA at any time} 1000 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -750 0 0 {name=MDC l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -750 0 0 {name=l28 lab=VDDA}
C {devices/lab_pin.sym} 1420 -780 0 1 {name=l29 lab=G}
C {devices/lab_pin.sym} 1420 -720 0 1 {name=l30 lab=N1}
C {devices/lab_pin.sym} 1420 -750 0 1 {name=l31 lab=VSS}
T {Weak static gate keeper for hold and power-up, where the
switch could otherwise latch on. MDC is its cascode and MU
holds N1 at VDDA while tracking, so MDC sees at most VIN} 1500 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -550 0 0 {name=MD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -550 0 0 {name=l32 lab=KEEP}
C {devices/lab_pin.sym} 1420 -580 0 1 {name=l33 lab=N1}
C {devices/lab_pin.sym} 1420 -520 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 1420 -550 0 1 {name=l35 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -350 0 0 {name=MU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -350 0 0 {name=l36 lab=KEEP}
C {devices/lab_pin.sym} 1420 -380 0 1 {name=l37 lab=N1}
C {devices/lab_pin.sym} 1420 -320 0 1 {name=l38 lab=VDDA}
C {devices/lab_pin.sym} 1420 -350 0 1 {name=l39 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -550 0 0 {name=MXUP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 -550 0 0 {name=l40 lab=G}
C {devices/lab_pin.sym} 920 -580 0 1 {name=l41 lab=CBT}
C {devices/lab_pin.sym} 920 -520 0 1 {name=l42 lab=X}
C {devices/lab_pin.sym} 920 -550 0 1 {name=l43 lab=CBT}
T {Keeper of X in hold. It also drags X down with CBT while CB is reset,
so X stays within VDDA of CBB and G} 1000 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -350 0 0 {name=MXDN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 -350 0 0 {name=l44 lab=G}
C {devices/lab_pin.sym} 920 -380 0 1 {name=l45 lab=X}
C {devices/lab_pin.sym} 920 -320 0 1 {name=l46 lab=CBB}
C {devices/lab_pin.sym} 920 -350 0 1 {name=l47 lab=VSS}
T {Makes X follow CBB as the boost rises, above VDDA minus Vth.
Kept small enough that the kick wins at hold} 1000 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -150 0 0 {name=MXC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l48 lab=VDDA}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l49 lab=X}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l50 lab=XN}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l51 lab=VSS}
T {Cascode of the X pull-down} 1000 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -150 0 0 {name=MXNP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l52 lab=TRK}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l53 lab=VDDA}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l54 lab=XN}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l55 lab=VDDA}
T {Parks XN at VDDA in hold, so the kick lifts X at most
VDDA above XN and XN at most VDDA above CBB} 1500 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 50 0 0 {name=MXDN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 50 0 0 {name=l56 lab=TRK}
C {devices/lab_pin.sym} 920 20 0 1 {name=l57 lab=XN}
C {devices/lab_pin.sym} 920 80 0 1 {name=l58 lab=CBB}
C {devices/lab_pin.sym} 920 50 0 1 {name=l59 lab=VSS}
T {Starts tracking by pulling X to CBB} 1000 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 250 0 0 {name=CK model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 220 0 0 {name=l60 lab=X}
C {devices/lab_pin.sym} 900 280 0 0 {name=l61 lab=TRKBD}
T {Kick capacitor, several times the X load. At hold its edge turns
MPON off and MNOFF on, which starts the gate pull-down without
tying the boosted gate to VSS through a single device} 1000 220 0 0 0.2 0.2 {}
T {Hold clock chain and CBB reset} 1800 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -750 0 0 {name=MPI1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -750 0 0 {name=l62 lab=TRK}
C {devices/lab_pin.sym} 1820 -780 0 1 {name=l63 lab=VDDA}
C {devices/lab_pin.sym} 1820 -720 0 1 {name=l64 lab=TRKB}
C {devices/lab_pin.sym} 1820 -750 0 1 {name=l65 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -650 0 0 {name=MNI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -650 0 0 {name=l66 lab=TRK}
C {devices/lab_pin.sym} 1820 -680 0 1 {name=l67 lab=TRKB}
C {devices/lab_pin.sym} 1820 -620 0 1 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 1820 -650 0 1 {name=l69 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -530 0 0 {name=MPI2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -530 0 0 {name=l70 lab=TRKB}
C {devices/lab_pin.sym} 1820 -560 0 1 {name=l71 lab=VDDA}
C {devices/lab_pin.sym} 1820 -500 0 1 {name=l72 lab=TRKD}
C {devices/lab_pin.sym} 1820 -530 0 1 {name=l73 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -430 0 0 {name=MNI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -430 0 0 {name=l74 lab=TRKB}
C {devices/lab_pin.sym} 1820 -460 0 1 {name=l75 lab=TRKD}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l76 lab=VSS}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l77 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -310 0 0 {name=MPI3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -310 0 0 {name=l78 lab=TRKD}
C {devices/lab_pin.sym} 1820 -340 0 1 {name=l79 lab=VDDA}
C {devices/lab_pin.sym} 1820 -280 0 1 {name=l80 lab=TRKBD}
C {devices/lab_pin.sym} 1820 -310 0 1 {name=l81 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -210 0 0 {name=MNI3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -210 0 0 {name=l82 lab=TRKD}
C {devices/lab_pin.sym} 1820 -240 0 1 {name=l83 lab=TRKBD}
C {devices/lab_pin.sym} 1820 -180 0 1 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 1820 -210 0 1 {name=l85 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -90 0 0 {name=MPI4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -90 0 0 {name=l86 lab=TRKB}
C {devices/lab_pin.sym} 1820 -120 0 1 {name=l87 lab=VDDA}
C {devices/lab_pin.sym} 1820 -60 0 1 {name=l88 lab=TRKDS}
C {devices/lab_pin.sym} 1820 -90 0 1 {name=l89 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 10 0 0 {name=MNI4 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 10 0 0 {name=l90 lab=TRKB}
C {devices/lab_pin.sym} 1820 -20 0 1 {name=l91 lab=TRKDS}
C {devices/lab_pin.sym} 1820 40 0 1 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 1820 10 0 1 {name=l93 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 130 0 0 {name=MPI5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 130 0 0 {name=l94 lab=TRKDS}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l95 lab=VDDA}
C {devices/lab_pin.sym} 1820 160 0 1 {name=l96 lab=TRKBS}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l97 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 230 0 0 {name=MNI5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 230 0 0 {name=l98 lab=TRKDS}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l99 lab=TRKBS}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l101 lab=VSS}
T {I3 drives the kick capacitor with a fast rise
and a slow fall, to limit the undershoot of
X and CBB at track start} 1950 -310 0 0 0.2 0.2 {}
T {I4 and CD delay KEEP and TRKBS by about 1 ns. CD is a MIM capacitor
because a MOS load is small near 0 V and let the TRKB edge
push TRKDS below VSS} 1950 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 -90 0 0 {name=CD model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -120 0 0 {name=l102 lab=TRKDS}
C {devices/lab_pin.sym} 2300 -60 0 0 {name=l103 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 350 0 0 {name=MPK1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 350 0 0 {name=l104 lab=TRK}
C {devices/lab_pin.sym} 1820 320 0 1 {name=l105 lab=VDDA}
C {devices/lab_pin.sym} 1820 380 0 1 {name=l106 lab=KP}
C {devices/lab_pin.sym} 1820 350 0 1 {name=l107 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=MPK2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l108 lab=TRKDS}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l109 lab=KP}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l110 lab=KEEP}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l111 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 650 0 0 {name=MNK1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 650 0 0 {name=l112 lab=TRK}
C {devices/lab_pin.sym} 1820 620 0 1 {name=l113 lab=KEEP}
C {devices/lab_pin.sym} 1820 680 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 1820 650 0 1 {name=l115 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MNK2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l116 lab=TRKDS}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l117 lab=KEEP}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l119 lab=VSS}
T {KEEP falls at once at track start and
rises late at hold} 1950 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -750 0 0 {name=MC l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 -750 0 0 {name=l120 lab=TRKBS}
C {devices/lab_pin.sym} 2720 -780 0 1 {name=l121 lab=CBB}
C {devices/lab_pin.sym} 2720 -720 0 1 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 2720 -750 0 1 {name=l123 lab=VSS}
T {CBB reset on the delayed clock. At hold it waits for the gate to
reach CBB. At track start it holds CBB while MPON shares CB with
the gate, which would otherwise pull CBB below VSS} 2800 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 -550 0 0 {name=CBS model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -580 0 0 {name=l124 lab=CBB}
C {devices/lab_pin.sym} 2700 -520 0 0 {name=l125 lab=VSS}
T {Takes the gate charge at hold, so CBB stays near VIN
until MC resets it} 2800 -580 0 0 0.2 0.2 {}
T {Cross-coupled dummy} 1600 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -750 0 0 {name=MSX l=0.13u w=11u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -750 0 0 {name=l1001 lab=VSS}
C {devices/lab_pin.sym} 1620 -780 0 1 {name=l1002 lab=VINX}
C {devices/lab_pin.sym} 1620 -720 0 1 {name=l1003 lab=VOUT}
C {devices/lab_pin.sym} 1620 -750 0 1 {name=l1004 lab=VSS}
T {Equal to MS and always off. VINX is the other side's input, so the off-state
leakage and feedthrough of MS reach both top plates alike and cancel in the difference.} 1700 -780 0 0 0.2 0.2 {}
