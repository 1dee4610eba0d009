v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror_ota: two-stage amplifier of the mirror} -260 -620 0 0 0.4 0.4 {}
T {IN is the + input and VC the - input, so G rises with IN. Mo sinks from SO.
Input pair and load 100 um2 a device; tail and cascode bias from IBIAS / 500.
Netlist: xschem/netlist.sh mirror_ota build/netlist} -260 -580 0 0 0.25 0.25 {layer=8}
N -260 -480 -220 -480 {lab=VDD}
C {devices/iopin.sym} -260 -480 0 1 {name=p1 lab=VDD}
N -260 -440 -220 -440 {lab=VSS}
C {devices/iopin.sym} -260 -440 0 1 {name=p2 lab=VSS}
N -260 -400 -220 -400 {lab=IN}
C {devices/ipin.sym} -260 -400 0 0 {name=p3 lab=IN}
N -260 -360 -220 -360 {lab=VC}
C {devices/ipin.sym} -260 -360 0 0 {name=p4 lab=VC}
N -260 -320 -220 -320 {lab=IBIAS}
C {devices/ipin.sym} -260 -320 0 0 {name=p5 lab=IBIAS}
N -260 -280 -220 -280 {lab=G}
C {devices/iopin.sym} -260 -280 0 1 {name=p6 lab=G}
N -260 -240 -220 -240 {lab=SO}
C {devices/iopin.sym} -260 -240 0 1 {name=p7 lab=SO}
T {IBIAS divider} -40 -520 0 0 0.3 0.3 {}
N 20 -430 20 -460 {lab=IBIAS}
N 20 -370 20 -340 {lab=VSS}
N -20 -400 -60 -400 {lab=IBIAS}
N 20 -400 80 -400 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=MB0
l=4u
w=2u
ng=1
m=20
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -460 0 1 {name=lMB0t lab=IBIAS}
C {devices/lab_pin.sym} 20 -340 0 1 {name=lMB0u lab=VSS}
C {devices/lab_pin.sym} -60 -400 0 0 {name=lMB0g lab=IBIAS}
C {devices/lab_pin.sym} 80 -400 0 1 {name=lMB0b lab=VSS}
N 320 -430 320 -460 {lab=PB}
N 320 -370 320 -340 {lab=VSS}
N 280 -400 240 -400 {lab=IBIAS}
N 320 -400 380 -400 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -400 0 0 {name=MB1
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -460 0 1 {name=lMB1t lab=PB}
C {devices/lab_pin.sym} 320 -340 0 1 {name=lMB1u lab=VSS}
C {devices/lab_pin.sym} 240 -400 0 0 {name=lMB1g lab=IBIAS}
C {devices/lab_pin.sym} 380 -400 0 1 {name=lMB1b lab=VSS}
N 620 -430 620 -460 {lab=VDD}
N 620 -370 620 -340 {lab=PB}
N 580 -400 540 -400 {lab=PB}
N 620 -400 680 -400 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MB2
l=10u
w=2u
ng=1
m=25
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -460 0 1 {name=lMB2t lab=VDD}
C {devices/lab_pin.sym} 620 -340 0 1 {name=lMB2u lab=PB}
C {devices/lab_pin.sym} 540 -400 0 0 {name=lMB2g lab=PB}
C {devices/lab_pin.sym} 680 -400 0 1 {name=lMB2b lab=VDD}
T {tail and cascode bias} -40 -260 0 0 0.3 0.3 {}
N 20 -170 20 -200 {lab=VDD}
N 20 -110 20 -80 {lab=TS}
N -20 -140 -60 -140 {lab=PB}
N 20 -140 80 -140 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -140 0 0 {name=MT
l=10u
w=2u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -200 0 1 {name=lMTt lab=VDD}
C {devices/lab_pin.sym} 20 -80 0 1 {name=lMTu lab=TS}
C {devices/lab_pin.sym} -60 -140 0 0 {name=lMTg lab=PB}
C {devices/lab_pin.sym} 80 -140 0 1 {name=lMTb lab=VDD}
N 320 -170 320 -200 {lab=VDD}
N 320 -110 320 -80 {lab=VBN}
N 280 -140 240 -140 {lab=PB}
N 320 -140 380 -140 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -140 0 0 {name=MB3
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -200 0 1 {name=lMB3t lab=VDD}
C {devices/lab_pin.sym} 320 -80 0 1 {name=lMB3u lab=VBN}
C {devices/lab_pin.sym} 240 -140 0 0 {name=lMB3g lab=PB}
C {devices/lab_pin.sym} 380 -140 0 1 {name=lMB3b lab=VDD}
N 620 -170 620 -200 {lab=VBN}
N 620 -110 620 -80 {lab=VSS}
N 580 -140 540 -140 {lab=VBN}
N 620 -140 680 -140 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -140 0 0 {name=MB4
l=20u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -200 0 1 {name=lMB4t lab=VBN}
C {devices/lab_pin.sym} 620 -80 0 1 {name=lMB4u lab=VSS}
C {devices/lab_pin.sym} 540 -140 0 0 {name=lMB4g lab=VBN}
C {devices/lab_pin.sym} 680 -140 0 1 {name=lMB4b lab=VSS}
N 920 -170 920 -200 {lab=VBP}
N 920 -110 920 -80 {lab=VSS}
N 880 -140 840 -140 {lab=VBN}
N 920 -140 980 -140 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -140 0 0 {name=MB5
l=20u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -200 0 1 {name=lMB5t lab=VBP}
C {devices/lab_pin.sym} 920 -80 0 1 {name=lMB5u lab=VSS}
C {devices/lab_pin.sym} 840 -140 0 0 {name=lMB5g lab=VBN}
C {devices/lab_pin.sym} 980 -140 0 1 {name=lMB5b lab=VSS}
N 1220 -170 1220 -200 {lab=TS}
N 1220 -110 1220 -80 {lab=VBP}
N 1180 -140 1140 -140 {lab=VBP}
N 1220 -140 1280 -140 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -140 0 0 {name=MB6
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=lMB6t lab=TS}
C {devices/lab_pin.sym} 1220 -80 0 1 {name=lMB6u lab=VBP}
C {devices/lab_pin.sym} 1140 -140 0 0 {name=lMB6g lab=VBP}
C {devices/lab_pin.sym} 1280 -140 0 1 {name=lMB6b lab=VDD}
T {input pair} -40 0 0 0 0.3 0.3 {}
N 20 90 20 60 {lab=TS}
N 20 150 20 180 {lab=A1}
N -20 120 -60 120 {lab=IN}
N 20 120 80 120 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=MP1
l=5u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 60 0 1 {name=lMP1t lab=TS}
C {devices/lab_pin.sym} 20 180 0 1 {name=lMP1u lab=A1}
C {devices/lab_pin.sym} -60 120 0 0 {name=lMP1g lab=IN}
C {devices/lab_pin.sym} 80 120 0 1 {name=lMP1b lab=VDD}
N 320 90 320 60 {lab=TS}
N 320 150 320 180 {lab=A2}
N 280 120 240 120 {lab=VC}
N 320 120 380 120 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 120 0 0 {name=MP2
l=5u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 60 0 1 {name=lMP2t lab=TS}
C {devices/lab_pin.sym} 320 180 0 1 {name=lMP2u lab=A2}
C {devices/lab_pin.sym} 240 120 0 0 {name=lMP2g lab=VC}
C {devices/lab_pin.sym} 380 120 0 1 {name=lMP2b lab=VDD}
T {cascodes} -40 260 0 0 0.3 0.3 {}
N 20 350 20 320 {lab=A1}
N 20 410 20 440 {lab=X1}
N -20 380 -60 380 {lab=VBP}
N 20 380 80 380 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 380 0 0 {name=MP3
l=2u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 320 0 1 {name=lMP3t lab=A1}
C {devices/lab_pin.sym} 20 440 0 1 {name=lMP3u lab=X1}
C {devices/lab_pin.sym} -60 380 0 0 {name=lMP3g lab=VBP}
C {devices/lab_pin.sym} 80 380 0 1 {name=lMP3b lab=VDD}
N 320 350 320 320 {lab=A2}
N 320 410 320 440 {lab=G}
N 280 380 240 380 {lab=VBP}
N 320 380 380 380 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 380 0 0 {name=MP4
l=2u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 320 0 1 {name=lMP4t lab=A2}
C {devices/lab_pin.sym} 320 440 0 1 {name=lMP4u lab=G}
C {devices/lab_pin.sym} 240 380 0 0 {name=lMP4g lab=VBP}
C {devices/lab_pin.sym} 380 380 0 1 {name=lMP4b lab=VDD}
N 620 350 620 320 {lab=X1}
N 620 410 620 440 {lab=Y1}
N 580 380 540 380 {lab=VBN}
N 620 380 680 380 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 380 0 0 {name=MN3
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 320 0 1 {name=lMN3t lab=X1}
C {devices/lab_pin.sym} 620 440 0 1 {name=lMN3u lab=Y1}
C {devices/lab_pin.sym} 540 380 0 0 {name=lMN3g lab=VBN}
C {devices/lab_pin.sym} 680 380 0 1 {name=lMN3b lab=VSS}
N 920 350 920 320 {lab=G}
N 920 410 920 440 {lab=Y2}
N 880 380 840 380 {lab=VBN}
N 920 380 980 380 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 380 0 0 {name=MN4
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 320 0 1 {name=lMN4t lab=G}
C {devices/lab_pin.sym} 920 440 0 1 {name=lMN4u lab=Y2}
C {devices/lab_pin.sym} 840 380 0 0 {name=lMN4g lab=VBN}
C {devices/lab_pin.sym} 980 380 0 1 {name=lMN4b lab=VSS}
T {load} -40 520 0 0 0.3 0.3 {}
N 20 610 20 580 {lab=Y1}
N 20 670 20 700 {lab=VSS}
N -20 640 -60 640 {lab=X1}
N 20 640 80 640 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=MN1
l=10u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 580 0 1 {name=lMN1t lab=Y1}
C {devices/lab_pin.sym} 20 700 0 1 {name=lMN1u lab=VSS}
C {devices/lab_pin.sym} -60 640 0 0 {name=lMN1g lab=X1}
C {devices/lab_pin.sym} 80 640 0 1 {name=lMN1b lab=VSS}
N 320 610 320 580 {lab=Y2}
N 320 670 320 700 {lab=VSS}
N 280 640 240 640 {lab=X1}
N 320 640 380 640 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 640 0 0 {name=MN2
l=10u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 580 0 1 {name=lMN2t lab=Y2}
C {devices/lab_pin.sym} 320 700 0 1 {name=lMN2u lab=VSS}
C {devices/lab_pin.sym} 240 640 0 0 {name=lMN2g lab=X1}
C {devices/lab_pin.sym} 380 640 0 1 {name=lMN2b lab=VSS}
T {sink} -40 780 0 0 0.3 0.3 {}
N 20 870 20 840 {lab=SO}
N 20 930 20 960 {lab=VSS}
N -20 900 -60 900 {lab=G}
N 20 900 80 900 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MO
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 840 0 1 {name=lMOt lab=SO}
C {devices/lab_pin.sym} 20 960 0 1 {name=lMOu lab=VSS}
C {devices/lab_pin.sym} -60 900 0 0 {name=lMOg lab=G}
C {devices/lab_pin.sym} 80 900 0 1 {name=lMOb lab=VSS}
T {dummies, gate on the bulk, both ends on the source} -40 1300 0 0 0.3 0.3 {}
N 20 1390 20 1360 {lab=TS}
N 20 1450 20 1480 {lab=TS}
N -20 1420 -60 1420 {lab=VDD}
N 20 1420 80 1420 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1420 0 0 {name=MDIN
l=5u
w=5u
ng=1
m=24
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1360 0 1 {name=lMDINt lab=TS}
C {devices/lab_pin.sym} 20 1480 0 1 {name=lMDINu lab=TS}
C {devices/lab_pin.sym} -60 1420 0 0 {name=lMDINg lab=VDD}
C {devices/lab_pin.sym} 80 1420 0 1 {name=lMDINb lab=VDD}
N 320 1390 320 1360 {lab=TS}
N 320 1450 320 1480 {lab=TS}
N 280 1420 240 1420 {lab=VDD}
N 320 1420 380 1420 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1420 0 0 {name=MDB6
l=20u
w=0.5u
ng=1
m=4
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1360 0 1 {name=lMDB6t lab=TS}
C {devices/lab_pin.sym} 320 1480 0 1 {name=lMDB6u lab=TS}
C {devices/lab_pin.sym} 240 1420 0 0 {name=lMDB6g lab=VDD}
C {devices/lab_pin.sym} 380 1420 0 1 {name=lMDB6b lab=VDD}
N 620 1390 620 1360 {lab=A1}
N 620 1450 620 1480 {lab=A1}
N 580 1420 540 1420 {lab=VDD}
N 620 1420 680 1420 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1420 0 0 {name=MDP3
l=2u
w=5u
ng=1
m=4
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1360 0 1 {name=lMDP3t lab=A1}
C {devices/lab_pin.sym} 620 1480 0 1 {name=lMDP3u lab=A1}
C {devices/lab_pin.sym} 540 1420 0 0 {name=lMDP3g lab=VDD}
C {devices/lab_pin.sym} 680 1420 0 1 {name=lMDP3b lab=VDD}
N 920 1390 920 1360 {lab=A2}
N 920 1450 920 1480 {lab=A2}
N 880 1420 840 1420 {lab=VDD}
N 920 1420 980 1420 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1420 0 0 {name=MDP4
l=2u
w=5u
ng=1
m=4
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1360 0 1 {name=lMDP4t lab=A2}
C {devices/lab_pin.sym} 920 1480 0 1 {name=lMDP4u lab=A2}
C {devices/lab_pin.sym} 840 1420 0 0 {name=lMDP4g lab=VDD}
C {devices/lab_pin.sym} 980 1420 0 1 {name=lMDP4b lab=VDD}
N 1220 1390 1220 1360 {lab=Y1}
N 1220 1450 1220 1480 {lab=Y1}
N 1180 1420 1140 1420 {lab=VSS}
N 1220 1420 1280 1420 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1420 0 0 {name=MDN3
l=2u
w=5u
ng=1
m=4
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1360 0 1 {name=lMDN3t lab=Y1}
C {devices/lab_pin.sym} 1220 1480 0 1 {name=lMDN3u lab=Y1}
C {devices/lab_pin.sym} 1140 1420 0 0 {name=lMDN3g lab=VSS}
C {devices/lab_pin.sym} 1280 1420 0 1 {name=lMDN3b lab=VSS}
N 1520 1390 1520 1360 {lab=Y2}
N 1520 1450 1520 1480 {lab=Y2}
N 1480 1420 1440 1420 {lab=VSS}
N 1520 1420 1580 1420 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1420 0 0 {name=MDN4
l=2u
w=5u
ng=1
m=4
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 1360 0 1 {name=lMDN4t lab=Y2}
C {devices/lab_pin.sym} 1520 1480 0 1 {name=lMDN4u lab=Y2}
C {devices/lab_pin.sym} 1440 1420 0 0 {name=lMDN4g lab=VSS}
C {devices/lab_pin.sym} 1580 1420 0 1 {name=lMDN4b lab=VSS}
T {compensation} -40 1040 0 0 0.3 0.3 {}
N 0 1130 0 1100 {lab=G}
N 0 1190 0 1220 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1160 0 0 {name=CG
model=cap_cmim
w=81.6u
l=81.6u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 1100 0 1 {name=lCGt lab=G}
C {devices/lab_pin.sym} 0 1220 0 1 {name=lCGu lab=VSS}
