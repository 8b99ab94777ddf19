v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cdac  Binary cap_cmim array with VREF bottom-plate drivers} -400 -1100 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=TOP}
C {devices/ipin.sym} -400 -960 0 0 {name=p2 lab=UP[8]}
C {devices/ipin.sym} -400 -920 0 0 {name=p3 lab=UP[7]}
C {devices/ipin.sym} -400 -880 0 0 {name=p4 lab=UP[6]}
C {devices/ipin.sym} -400 -840 0 0 {name=p5 lab=UP[5]}
C {devices/ipin.sym} -400 -800 0 0 {name=p6 lab=UP[4]}
C {devices/ipin.sym} -400 -760 0 0 {name=p7 lab=UP[3]}
C {devices/ipin.sym} -400 -720 0 0 {name=p8 lab=UP[2]}
C {devices/ipin.sym} -400 -680 0 0 {name=p9 lab=UP[1]}
C {devices/ipin.sym} -400 -640 0 0 {name=p10 lab=UP[0]}
C {devices/ipin.sym} -400 -1200 0 0 {name=p14 lab=DN[8]}
C {devices/ipin.sym} -400 -1160 0 0 {name=p15 lab=DN[7]}
C {devices/iopin.sym} -400 -600 0 0 {name=p11 lab=VREF}
C {devices/iopin.sym} -400 -560 0 0 {name=p12 lab=VDDD}
C {devices/iopin.sym} -400 -520 0 0 {name=p13 lab=VSS}
T {UP is placed bit by bit because a bus pin is written
to the subcircuit line as one comma-joined name} -300 -960 0 0 0.2 0.2 {}
T {Capacitor k is 2^k units of 2.8 um by 2.8 um (about 12 fF, inside the 10 to 14 fF
unit budget), one instance each, so every unit draws its own mismatch as in the
drawn array. Wire loads come from the extracted layout, so none are estimated here.} -400 -520 0 0 0.25 0.25 {}
T {Bit 8, VSS half, 128 units} 0 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -450 0 0 {name=C8[127:0] model=cap_cmim w=2.8u l=2.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -480 0 0 {name=l14 lab=TOP}
C {devices/lab_pin.sym} 0 -420 0 0 {name=l15 lab=BOT8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP8 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l16 lab=UPB8}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l17 lab=VREF}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l18 lab=BOT8}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l19 lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MN8 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l20 lab=UPB8}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l21 lab=BOT8}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l23 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MQ8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 150 0 0 {name=l24 lab=UP[8]}
C {devices/lab_pin.sym} 20 120 0 1 {name=l25 lab=VDDD}
C {devices/lab_pin.sym} 20 180 0 1 {name=l26 lab=UPB8}
C {devices/lab_pin.sym} 20 150 0 1 {name=l27 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MR8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l28 lab=UP[8]}
C {devices/lab_pin.sym} 20 270 0 1 {name=l29 lab=UPB8}
C {devices/lab_pin.sym} 20 330 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l31 lab=VSS}
T {Bit 7, VSS half, 64 units} 700 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 700 -450 0 0 {name=C7[63:0] model=cap_cmim w=2.8u l=2.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -480 0 0 {name=l34 lab=TOP}
C {devices/lab_pin.sym} 700 -420 0 0 {name=l35 lab=BOT7}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MP7 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l36 lab=UPB7}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l37 lab=VREF}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l38 lab=BOT7}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l39 lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -50 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -50 0 0 {name=l40 lab=UPB7}
C {devices/lab_pin.sym} 720 -80 0 1 {name=l41 lab=BOT7}
C {devices/lab_pin.sym} 720 -20 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l43 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 150 0 0 {name=MQ7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 150 0 0 {name=l44 lab=UP[7]}
C {devices/lab_pin.sym} 720 120 0 1 {name=l45 lab=VDDD}
C {devices/lab_pin.sym} 720 180 0 1 {name=l46 lab=UPB7}
C {devices/lab_pin.sym} 720 150 0 1 {name=l47 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=MR7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 300 0 0 {name=l48 lab=UP[7]}
C {devices/lab_pin.sym} 720 270 0 1 {name=l49 lab=UPB7}
C {devices/lab_pin.sym} 720 330 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 720 300 0 1 {name=l51 lab=VSS}
T {Bit 6, 64 units} 1400 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -450 0 0 {name=C6[63:0] model=cap_cmim w=2.8u l=2.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -480 0 0 {name=l54 lab=TOP}
C {devices/lab_pin.sym} 1400 -420 0 0 {name=l55 lab=BOT6}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MP6 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l56 lab=UPB6}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l57 lab=VREF}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l58 lab=BOT6}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l59 lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -50 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -50 0 0 {name=l60 lab=UPB6}
C {devices/lab_pin.sym} 1420 -80 0 1 {name=l61 lab=BOT6}
C {devices/lab_pin.sym} 1420 -20 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l63 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 150 0 0 {name=MQ6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l64 lab=UP[6]}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l65 lab=VDDD}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l66 lab=UPB6}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l67 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MR6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l68 lab=UP[6]}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l69 lab=UPB6}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l71 lab=VSS}
T {Bit 5, 32 units} 2100 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -450 0 0 {name=C5[31:0] model=cap_cmim w=2.8u l=2.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -480 0 0 {name=l74 lab=TOP}
C {devices/lab_pin.sym} 2100 -420 0 0 {name=l75 lab=BOT5}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=MP5 l=0.13u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l76 lab=UPB5}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l77 lab=VREF}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l78 lab=BOT5}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l79 lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -50 0 0 {name=MN5 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 -50 0 0 {name=l80 lab=UPB5}
C {devices/lab_pin.sym} 2120 -80 0 1 {name=l81 lab=BOT5}
C {devices/lab_pin.sym} 2120 -20 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 2120 -50 0 1 {name=l83 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 150 0 0 {name=MQ5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 150 0 0 {name=l84 lab=UP[5]}
C {devices/lab_pin.sym} 2120 120 0 1 {name=l85 lab=VDDD}
C {devices/lab_pin.sym} 2120 180 0 1 {name=l86 lab=UPB5}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l87 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MR5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l88 lab=UP[5]}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l89 lab=UPB5}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l91 lab=VSS}
T {Bit 4, 16 units} 2800 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2800 -450 0 0 {name=C4[15:0] model=cap_cmim w=2.8u l=2.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -480 0 0 {name=l94 lab=TOP}
C {devices/lab_pin.sym} 2800 -420 0 0 {name=l95 lab=BOT4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -200 0 0 {name=MP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l96 lab=UPB4}
C {devices/lab_pin.sym} 2820 -230 0 1 {name=l97 lab=VREF}
C {devices/lab_pin.sym} 2820 -170 0 1 {name=l98 lab=BOT4}
C {devices/lab_pin.sym} 2820 -200 0 1 {name=l99 lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -50 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 -50 0 0 {name=l100 lab=UPB4}
C {devices/lab_pin.sym} 2820 -80 0 1 {name=l101 lab=BOT4}
C {devices/lab_pin.sym} 2820 -20 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 2820 -50 0 1 {name=l103 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 150 0 0 {name=MQ4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 150 0 0 {name=l104 lab=UP[4]}
C {devices/lab_pin.sym} 2820 120 0 1 {name=l105 lab=VDDD}
C {devices/lab_pin.sym} 2820 180 0 1 {name=l106 lab=UPB4}
C {devices/lab_pin.sym} 2820 150 0 1 {name=l107 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MR4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l108 lab=UP[4]}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l109 lab=UPB4}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l111 lab=VSS}
T {Bit 3, 8 units} 3500 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3500 -450 0 0 {name=C3[7:0] model=cap_cmim w=2.8u l=2.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 -480 0 0 {name=l114 lab=TOP}
C {devices/lab_pin.sym} 3500 -420 0 0 {name=l115 lab=BOT3}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -200 0 0 {name=MP3 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 -200 0 0 {name=l116 lab=UPB3}
C {devices/lab_pin.sym} 3520 -230 0 1 {name=l117 lab=VREF}
C {devices/lab_pin.sym} 3520 -170 0 1 {name=l118 lab=BOT3}
C {devices/lab_pin.sym} 3520 -200 0 1 {name=l119 lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -50 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 -50 0 0 {name=l120 lab=UPB3}
C {devices/lab_pin.sym} 3520 -80 0 1 {name=l121 lab=BOT3}
C {devices/lab_pin.sym} 3520 -20 0 1 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 3520 -50 0 1 {name=l123 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 150 0 0 {name=MQ3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 150 0 0 {name=l124 lab=UP[3]}
C {devices/lab_pin.sym} 3520 120 0 1 {name=l125 lab=VDDD}
C {devices/lab_pin.sym} 3520 180 0 1 {name=l126 lab=UPB3}
C {devices/lab_pin.sym} 3520 150 0 1 {name=l127 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 300 0 0 {name=MR3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 300 0 0 {name=l128 lab=UP[3]}
C {devices/lab_pin.sym} 3520 270 0 1 {name=l129 lab=UPB3}
C {devices/lab_pin.sym} 3520 330 0 1 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 3520 300 0 1 {name=l131 lab=VSS}
T {Bit 2, 4 units} 4200 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 4200 -450 0 0 {name=C2[3:0] model=cap_cmim w=2.8u l=2.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 -480 0 0 {name=l134 lab=TOP}
C {devices/lab_pin.sym} 4200 -420 0 0 {name=l135 lab=BOT2}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -200 0 0 {name=MP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 -200 0 0 {name=l136 lab=UPB2}
C {devices/lab_pin.sym} 4220 -230 0 1 {name=l137 lab=VREF}
C {devices/lab_pin.sym} 4220 -170 0 1 {name=l138 lab=BOT2}
C {devices/lab_pin.sym} 4220 -200 0 1 {name=l139 lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -50 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 -50 0 0 {name=l140 lab=UPB2}
C {devices/lab_pin.sym} 4220 -80 0 1 {name=l141 lab=BOT2}
C {devices/lab_pin.sym} 4220 -20 0 1 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 4220 -50 0 1 {name=l143 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 150 0 0 {name=MQ2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 150 0 0 {name=l144 lab=UP[2]}
C {devices/lab_pin.sym} 4220 120 0 1 {name=l145 lab=VDDD}
C {devices/lab_pin.sym} 4220 180 0 1 {name=l146 lab=UPB2}
C {devices/lab_pin.sym} 4220 150 0 1 {name=l147 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 300 0 0 {name=MR2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 300 0 0 {name=l148 lab=UP[2]}
C {devices/lab_pin.sym} 4220 270 0 1 {name=l149 lab=UPB2}
C {devices/lab_pin.sym} 4220 330 0 1 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 4220 300 0 1 {name=l151 lab=VSS}
T {Bit 1, 2 units} 4900 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 4900 -450 0 0 {name=C1[1:0] model=cap_cmim w=2.8u l=2.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4900 -480 0 0 {name=l154 lab=TOP}
C {devices/lab_pin.sym} 4900 -420 0 0 {name=l155 lab=BOT1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -200 0 0 {name=MP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4880 -200 0 0 {name=l156 lab=UPB1}
C {devices/lab_pin.sym} 4920 -230 0 1 {name=l157 lab=VREF}
C {devices/lab_pin.sym} 4920 -170 0 1 {name=l158 lab=BOT1}
C {devices/lab_pin.sym} 4920 -200 0 1 {name=l159 lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 -50 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4880 -50 0 0 {name=l160 lab=UPB1}
C {devices/lab_pin.sym} 4920 -80 0 1 {name=l161 lab=BOT1}
C {devices/lab_pin.sym} 4920 -20 0 1 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 4920 -50 0 1 {name=l163 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 150 0 0 {name=MQ1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4880 150 0 0 {name=l164 lab=UP[1]}
C {devices/lab_pin.sym} 4920 120 0 1 {name=l165 lab=VDDD}
C {devices/lab_pin.sym} 4920 180 0 1 {name=l166 lab=UPB1}
C {devices/lab_pin.sym} 4920 150 0 1 {name=l167 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 300 0 0 {name=MR1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4880 300 0 0 {name=l168 lab=UP[1]}
C {devices/lab_pin.sym} 4920 270 0 1 {name=l169 lab=UPB1}
C {devices/lab_pin.sym} 4920 330 0 1 {name=l170 lab=VSS}
C {devices/lab_pin.sym} 4920 300 0 1 {name=l171 lab=VSS}
T {Bit 0, 1 unit} 5600 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 5600 -450 0 0 {name=C0 model=cap_cmim w=2.8u l=2.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5600 -480 0 0 {name=l174 lab=TOP}
C {devices/lab_pin.sym} 5600 -420 0 0 {name=l175 lab=BOT0}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -200 0 0 {name=MP0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5580 -200 0 0 {name=l176 lab=UPB0}
C {devices/lab_pin.sym} 5620 -230 0 1 {name=l177 lab=VREF}
C {devices/lab_pin.sym} 5620 -170 0 1 {name=l178 lab=BOT0}
C {devices/lab_pin.sym} 5620 -200 0 1 {name=l179 lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -50 0 0 {name=MN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5580 -50 0 0 {name=l180 lab=UPB0}
C {devices/lab_pin.sym} 5620 -80 0 1 {name=l181 lab=BOT0}
C {devices/lab_pin.sym} 5620 -20 0 1 {name=l182 lab=VSS}
C {devices/lab_pin.sym} 5620 -50 0 1 {name=l183 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 150 0 0 {name=MQ0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5580 150 0 0 {name=l184 lab=UP[0]}
C {devices/lab_pin.sym} 5620 120 0 1 {name=l185 lab=VDDD}
C {devices/lab_pin.sym} 5620 180 0 1 {name=l186 lab=UPB0}
C {devices/lab_pin.sym} 5620 150 0 1 {name=l187 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 300 0 0 {name=MR0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5580 300 0 0 {name=l188 lab=UP[0]}
C {devices/lab_pin.sym} 5620 270 0 1 {name=l189 lab=UPB0}
C {devices/lab_pin.sym} 5620 330 0 1 {name=l190 lab=VSS}
C {devices/lab_pin.sym} 5620 300 0 1 {name=l191 lab=VSS}
T {Drivers on VREF, binary-scaled from the MSB for a top-plate tau under 1 ns at ss_cold,
minimum width below bit 3. With UP low the PMOS gate sits at VDDD, above VREF,
which keeps the power-down VREF leakage in the picoampere range.} 0 -320 0 0 0.2 0.2 {}
T {Inversion on VDDD} 0 400 0 0 0.2 0.2 {}
T {Dummy unit, bottom plate on VSS} 6300 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 6300 -450 0 0 {name=CD model=cap_cmim w=2.8u l=2.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 6300 -480 0 0 {name=l194 lab=TOP}
C {devices/lab_pin.sym} 6300 -420 0 0 {name=l195 lab=VSS}
T {Bit 8, VREF half, 128 units} 7000 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 7000 -450 0 0 {name=C8D[127:0] model=cap_cmim w=2.8u l=2.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 7000 -480 0 0 {name=l1001 lab=TOP}
C {devices/lab_pin.sym} 7000 -420 0 0 {name=l1002 lab=BOT8D}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 -200 0 0 {name=MP8D l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6980 -200 0 0 {name=l1003 lab=DNBB8}
C {devices/lab_pin.sym} 7020 -230 0 1 {name=l1004 lab=VREF}
C {devices/lab_pin.sym} 7020 -170 0 1 {name=l1005 lab=BOT8D}
C {devices/lab_pin.sym} 7020 -200 0 1 {name=l1006 lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 -50 0 0 {name=MN8D l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6980 -50 0 0 {name=l1007 lab=DNBB8}
C {devices/lab_pin.sym} 7020 -80 0 1 {name=l1008 lab=BOT8D}
C {devices/lab_pin.sym} 7020 -20 0 1 {name=l1009 lab=VSS}
C {devices/lab_pin.sym} 7020 -50 0 1 {name=l1010 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 150 0 0 {name=MQ8D l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6980 150 0 0 {name=l1011 lab=DN[8]}
C {devices/lab_pin.sym} 7020 120 0 1 {name=l1012 lab=VDDD}
C {devices/lab_pin.sym} 7020 180 0 1 {name=l1013 lab=DNB8}
C {devices/lab_pin.sym} 7020 150 0 1 {name=l1014 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 300 0 0 {name=MR8D l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6980 300 0 0 {name=l1015 lab=DN[8]}
C {devices/lab_pin.sym} 7020 270 0 1 {name=l1016 lab=DNB8}
C {devices/lab_pin.sym} 7020 330 0 1 {name=l1017 lab=VSS}
C {devices/lab_pin.sym} 7020 300 0 1 {name=l1018 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 450 0 0 {name=MS8D l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6980 450 0 0 {name=l1019 lab=DNB8}
C {devices/lab_pin.sym} 7020 420 0 1 {name=l1020 lab=VDDD}
C {devices/lab_pin.sym} 7020 480 0 1 {name=l1021 lab=DNBB8}
C {devices/lab_pin.sym} 7020 450 0 1 {name=l1022 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 600 0 0 {name=MT8D l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6980 600 0 0 {name=l1023 lab=DNB8}
C {devices/lab_pin.sym} 7020 570 0 1 {name=l1024 lab=DNBB8}
C {devices/lab_pin.sym} 7020 630 0 1 {name=l1025 lab=VSS}
C {devices/lab_pin.sym} 7020 600 0 1 {name=l1026 lab=VSS}
T {Bit 7, VREF half, 64 units} 7700 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 7700 -450 0 0 {name=C7D[63:0] model=cap_cmim w=2.8u l=2.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 7700 -480 0 0 {name=l1029 lab=TOP}
C {devices/lab_pin.sym} 7700 -420 0 0 {name=l1030 lab=BOT7D}
C {sg13g2_pr/sg13_lv_pmos.sym} 7700 -200 0 0 {name=MP7D l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 7680 -200 0 0 {name=l1031 lab=DNBB7}
C {devices/lab_pin.sym} 7720 -230 0 1 {name=l1032 lab=VREF}
C {devices/lab_pin.sym} 7720 -170 0 1 {name=l1033 lab=BOT7D}
C {devices/lab_pin.sym} 7720 -200 0 1 {name=l1034 lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 -50 0 0 {name=MN7D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7680 -50 0 0 {name=l1035 lab=DNBB7}
C {devices/lab_pin.sym} 7720 -80 0 1 {name=l1036 lab=BOT7D}
C {devices/lab_pin.sym} 7720 -20 0 1 {name=l1037 lab=VSS}
C {devices/lab_pin.sym} 7720 -50 0 1 {name=l1038 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7700 150 0 0 {name=MQ7D l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 7680 150 0 0 {name=l1039 lab=DN[7]}
C {devices/lab_pin.sym} 7720 120 0 1 {name=l1040 lab=VDDD}
C {devices/lab_pin.sym} 7720 180 0 1 {name=l1041 lab=DNB7}
C {devices/lab_pin.sym} 7720 150 0 1 {name=l1042 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 300 0 0 {name=MR7D l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7680 300 0 0 {name=l1043 lab=DN[7]}
C {devices/lab_pin.sym} 7720 270 0 1 {name=l1044 lab=DNB7}
C {devices/lab_pin.sym} 7720 330 0 1 {name=l1045 lab=VSS}
C {devices/lab_pin.sym} 7720 300 0 1 {name=l1046 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7700 450 0 0 {name=MS7D l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 7680 450 0 0 {name=l1047 lab=DNB7}
C {devices/lab_pin.sym} 7720 420 0 1 {name=l1048 lab=VDDD}
C {devices/lab_pin.sym} 7720 480 0 1 {name=l1049 lab=DNBB7}
C {devices/lab_pin.sym} 7720 450 0 1 {name=l1050 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 600 0 0 {name=MT7D l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7680 600 0 0 {name=l1051 lab=DNB7}
C {devices/lab_pin.sym} 7720 570 0 1 {name=l1052 lab=DNBB7}
C {devices/lab_pin.sym} 7720 630 0 1 {name=l1053 lab=VSS}
C {devices/lab_pin.sym} 7720 600 0 1 {name=l1054 lab=VSS}
T {The VREF halves start at VREF and fall on DN, while the VSS halves rise on UP,
so the comparator common mode stays near the sampled one through bits 8 and 7.
Two inverters on VDDD keep DN's sense and spare the logic the driver's gate load.} 7000 -700 0 0 0.2 0.2 {}
