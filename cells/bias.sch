v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=IBIAS}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=PD}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=VDDA}
C {devices/iopin.sym} -400 -320 0 0 {name=p4 lab=VSS}
T {bias.sch  beta multiplier with start-up and power-down} -400 -660 0 0 0.3 0.3 {}
T {IBIAS is 4 units (0.5 uA) in both modes. MODE sets the comparator tail mirror alone.} -400 -600 0 0 0.3 0.3 {}
T {PD high opens the core, the start-up leg and the outputs, so no current flows.} -400 -570 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l219 lab=NGATE}
C {devices/lab_pin.sym} -20 0 0 0 {name=l220 lab=PGATE}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l221 lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l222 lab=VDDA}
T {core mirror, 2 units of 0.5/1} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=M2 l=1u w=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 30 0 1 {name=l223 lab=PGATE}
C {devices/lab_pin.sym} 340 0 0 0 {name=l224 lab=PGATE}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l225 lab=VDDA}
C {devices/lab_pin.sym} 380 0 0 1 {name=l226 lab=VDDA}
T {core mirror, 2 units of 0.5/1} 420 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M3 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l227 lab=NGATE}
C {devices/lab_pin.sym} 700 0 0 0 {name=l228 lab=NGATE}
C {devices/lab_pin.sym} 740 30 0 1 {name=l229 lab=VSS}
C {devices/lab_pin.sym} 740 0 0 1 {name=l230 lab=VSS}
T {weak inversion, 2 units of 2/1} 780 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=M4 l=1u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l231 lab=PGATE}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l232 lab=NGATE}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l233 lab=DEGEN}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l234 lab=VSS}
T {K = 8 for I = n Vt ln8 / R, about 0.25 uA} 1140 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=R1 w=0.5u l=637u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1440 -30 0 1 {name=l235 lab=DEGEN}
C {devices/lab_pin.sym} 1440 30 0 1 {name=l236 lab=FOOT}
T {core current 0.25 uA, 3.35 preamplifier fast loads} 1500 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l237 lab=FOOT}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l238 lab=PD_B}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l240 lab=VSS}
T {opens the core in power-down against leakage} 1860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M5 l=1u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l241 lab=IBIAS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l242 lab=PGATE}
C {devices/lab_pin.sym} 20 170 0 1 {name=l243 lab=VDDA}
C {devices/lab_pin.sym} 20 200 0 1 {name=l244 lab=VDDA}
T {4 units, 0.5 uA, twice the core} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 200 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l253 lab=PD_B}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l254 lab=PD}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l255 lab=VDDA}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l256 lab=VDDA}
T {inverter, minimum size} 1140 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 200 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l257 lab=PD_B}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l258 lab=PD}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l259 lab=VSS}
C {devices/lab_pin.sym} 1460 200 0 1 {name=l260 lab=VSS}
T {inverter, minimum size} 1500 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l261 lab=PGATE}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l262 lab=PD_B}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l263 lab=VDDA}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l264 lab=VDDA}
T {turns the core off in power-down} 1860 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l265 lab=NGATE}
C {devices/lab_pin.sym} -20 400 0 0 {name=l266 lab=PD}
C {devices/lab_pin.sym} 20 430 0 1 {name=l267 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l268 lab=VSS}
T {turns the core off in power-down} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 400 0 0 {name=M12 l=16u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 430 0 1 {name=l269 lab=KICK}
C {devices/lab_pin.sym} 340 400 0 0 {name=l270 lab=PD}
C {devices/lab_pin.sym} 380 370 0 1 {name=l271 lab=VDDA}
C {devices/lab_pin.sym} 380 400 0 1 {name=l272 lab=VDDA}
T {weak pull-up, about 0.2 uA} 420 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=M13 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 370 0 1 {name=l273 lab=KICK}
C {devices/lab_pin.sym} 700 400 0 0 {name=l274 lab=NGATE}
C {devices/lab_pin.sym} 740 430 0 1 {name=l275 lab=VSS}
C {devices/lab_pin.sym} 740 400 0 1 {name=l276 lab=VSS}
T {4 units, outpulls M12 once the core runs} 780 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 400 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 370 0 1 {name=l277 lab=PGATE}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l278 lab=KICK}
C {devices/lab_pin.sym} 1100 430 0 1 {name=l279 lab=NGATE}
C {devices/lab_pin.sym} 1100 400 0 1 {name=l280 lab=VSS}
T {start-up injector} 1140 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 400 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 370 0 1 {name=l281 lab=KICK}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l282 lab=PD}
C {devices/lab_pin.sym} 1460 430 0 1 {name=l283 lab=VSS}
C {devices/lab_pin.sym} 1460 400 0 1 {name=l284 lab=VSS}
T {holds the start-up off in power-down} 1500 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l285 lab=VDDA}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l286 lab=KICK}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l287 lab=IBIAS}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l288 lab=VSS}
T {precharges IBIAS during start-up} 1860 380 0 0 0.2 0.2 {}
