v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror: trimmable source-driven active-input current mirror} -600 -1100 0 0 0.4 0.4 {}
T {mirror_core with mirror_ota between IN and S (SO and S joined outside), input clamp MCL at IN,
64-unit rppd trim ladder with T32 on VG2C and its current a 1:1 copy of IBIAS, 6-bit tap selector to M2's gate.
The OTA's own diode MB0 (2/4 um, m=20) takes IBIAS in. MLN sinks the ladder current from L0 and MLM feeds
the p diode MLD, and MLP sources it into L64.
The cascodes (n gates on VG2C, p self-biased) hold each copy's drain near its diode's.
Netlist: xschem/netlist.sh mirror build/netlist} -600 -1060 0 0 0.25 0.25 {layer=8}
C {devices/iopin.sym} -600 -940 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -920 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -600 -900 0 1 {name=p3 lab=IN}
C {devices/iopin.sym} -600 -880 0 1 {name=p4 lab=OUT}
C {devices/ipin.sym} -600 -860 0 0 {name=p5 lab=VC}
C {devices/ipin.sym} -600 -840 0 0 {name=p6 lab=VG2C}
C {devices/ipin.sym} -600 -820 0 0 {name=p7 lab=IBIAS}
C {devices/iopin.sym} -600 -800 0 1 {name=p8 lab=SO}
C {devices/iopin.sym} -600 -780 0 1 {name=p9 lab=S}
C {devices/ipin.sym} -600 -760 0 0 {name=p10 lab=T0}
C {devices/ipin.sym} -600 -740 0 0 {name=p11 lab=T1}
C {devices/ipin.sym} -600 -720 0 0 {name=p12 lab=T2}
C {devices/ipin.sym} -600 -700 0 0 {name=p13 lab=T3}
C {devices/ipin.sym} -600 -680 0 0 {name=p14 lab=T4}
C {devices/ipin.sym} -600 -660 0 0 {name=p15 lab=T5}
T {mirror and amplifier} -200 -1000 0 0 0.3 0.3 {}
C {mirror_core.sym} -40 -880 0 0 {name=x_core}
C {devices/lab_pin.sym} -160 -920 0 0 {name=lx_core_IN lab=IN}
C {devices/lab_pin.sym} 80 -940 0 1 {name=lx_core_OUT lab=OUT}
C {devices/lab_pin.sym} -160 -880 0 0 {name=lx_core_VG2 lab=VG2}
C {devices/lab_pin.sym} -160 -840 0 0 {name=lx_core_VC lab=VC}
C {devices/lab_pin.sym} 80 -900 0 1 {name=lx_core_VDD lab=VDD}
C {devices/lab_pin.sym} 80 -860 0 1 {name=lx_core_S lab=S}
C {devices/lab_pin.sym} 80 -820 0 1 {name=lx_core_VSS lab=VSS}
C {mirror_ota.sym} -40 -680 0 0 {name=x_ota}
C {devices/lab_pin.sym} 80 -740 0 1 {name=lx_ota_VDD lab=VDD}
C {devices/lab_pin.sym} 80 -620 0 1 {name=lx_ota_VSS lab=VSS}
C {devices/lab_pin.sym} -160 -720 0 0 {name=lx_ota_IN lab=IN}
C {devices/lab_pin.sym} -160 -680 0 0 {name=lx_ota_VC lab=VC}
C {devices/lab_pin.sym} -160 -640 0 0 {name=lx_ota_IBIAS lab=IBIAS}
C {devices/lab_pin.sym} 80 -700 0 1 {name=lx_ota_G lab=G}
C {devices/lab_pin.sym} 80 -660 0 1 {name=lx_ota_SO lab=SO}
T {input clamp} 300 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -900 0 0 {name=MCL
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -930 0 1 {name=lMCLt lab=IN}
C {devices/lab_pin.sym} 340 -900 0 0 {name=lMCLg lab=VC}
C {devices/lab_pin.sym} 380 -870 0 1 {name=lMCLu lab=G}
C {devices/lab_pin.sym} 380 -900 0 1 {name=lMCLb lab=VDD}
T {ladder current from IBIAS} 300 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -600 0 0 {name=MLN
l=4u
w=2u
ng=1
m=20
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -630 0 1 {name=lMLNt lab=NN}
C {devices/lab_pin.sym} 340 -600 0 0 {name=lMLNg lab=IBIAS}
C {devices/lab_pin.sym} 380 -570 0 1 {name=lMLNu lab=VSS}
C {devices/lab_pin.sym} 380 -600 0 1 {name=lMLNb lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -700 0 0 {name=MLNC
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -730 0 1 {name=lMLNCt lab=L0}
C {devices/lab_pin.sym} 340 -700 0 0 {name=lMLNCg lab=VG2C}
C {devices/lab_pin.sym} 380 -670 0 1 {name=lMLNCu lab=NN}
C {devices/lab_pin.sym} 380 -700 0 1 {name=lMLNCb lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -600 0 0 {name=MLM
l=4u
w=2u
ng=1
m=20
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -630 0 1 {name=lMLMt lab=NM}
C {devices/lab_pin.sym} 540 -600 0 0 {name=lMLMg lab=IBIAS}
C {devices/lab_pin.sym} 580 -570 0 1 {name=lMLMu lab=VSS}
C {devices/lab_pin.sym} 580 -600 0 1 {name=lMLMb lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -700 0 0 {name=MLMC
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -730 0 1 {name=lMLMCt lab=PC}
C {devices/lab_pin.sym} 540 -700 0 0 {name=lMLMCg lab=VG2C}
C {devices/lab_pin.sym} 580 -670 0 1 {name=lMLMCu lab=NM}
C {devices/lab_pin.sym} 580 -700 0 1 {name=lMLMCb lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -760 0 0 {name=MLD
l=10u
w=2u
ng=1
m=20
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -790 0 1 {name=lMLDt lab=VDD}
C {devices/lab_pin.sym} 740 -760 0 0 {name=lMLDg lab=PL}
C {devices/lab_pin.sym} 780 -730 0 1 {name=lMLDu lab=PL}
C {devices/lab_pin.sym} 780 -760 0 1 {name=lMLDb lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -660 0 0 {name=MLDC
l=2u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -690 0 1 {name=lMLDCt lab=PL}
C {devices/lab_pin.sym} 740 -660 0 0 {name=lMLDCg lab=PC}
C {devices/lab_pin.sym} 780 -630 0 1 {name=lMLDCu lab=PC}
C {devices/lab_pin.sym} 780 -660 0 1 {name=lMLDCb lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -760 0 0 {name=MLP
l=10u
w=2u
ng=1
m=20
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -790 0 1 {name=lMLPt lab=VDD}
C {devices/lab_pin.sym} 940 -760 0 0 {name=lMLPg lab=PL}
C {devices/lab_pin.sym} 980 -730 0 1 {name=lMLPu lab=PP}
C {devices/lab_pin.sym} 980 -760 0 1 {name=lMLPb lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -660 0 0 {name=MLPC
l=2u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -690 0 1 {name=lMLPCt lab=PP}
C {devices/lab_pin.sym} 940 -660 0 0 {name=lMLPCg lab=PC}
C {devices/lab_pin.sym} 980 -630 0 1 {name=lMLPCu lab=L64}
C {devices/lab_pin.sym} 980 -660 0 1 {name=lMLPCb lab=VDD}
T {trim ladder and tap selector} -200 -540 0 0 0.3 0.3 {}
C {trim_ladder.sym} -200 -400 0 0 {name=x_ladder}
C {devices/lab_pin.sym} -320 -400 0 0 {name=lx_ladder_VSS lab=VSS}
C {devices/lab_pin.sym} -80 -400 0 1 {name=lx_ladder_L0 lab=L0}
C {devices/lab_pin.sym} -80 -380 0 1 {name=lx_ladder_L1 lab=L1}
C {devices/lab_pin.sym} -80 -360 0 1 {name=lx_ladder_L2 lab=L2}
C {devices/lab_pin.sym} -80 -340 0 1 {name=lx_ladder_L3 lab=L3}
C {devices/lab_pin.sym} -80 -320 0 1 {name=lx_ladder_L4 lab=L4}
C {devices/lab_pin.sym} -80 -300 0 1 {name=lx_ladder_L5 lab=L5}
C {devices/lab_pin.sym} -80 -280 0 1 {name=lx_ladder_L6 lab=L6}
C {devices/lab_pin.sym} -80 -260 0 1 {name=lx_ladder_L7 lab=L7}
C {devices/lab_pin.sym} -80 -240 0 1 {name=lx_ladder_L8 lab=L8}
C {devices/lab_pin.sym} -80 -220 0 1 {name=lx_ladder_L9 lab=L9}
C {devices/lab_pin.sym} -80 -200 0 1 {name=lx_ladder_L10 lab=L10}
C {devices/lab_pin.sym} -80 -180 0 1 {name=lx_ladder_L11 lab=L11}
C {devices/lab_pin.sym} -80 -160 0 1 {name=lx_ladder_L12 lab=L12}
C {devices/lab_pin.sym} -80 -140 0 1 {name=lx_ladder_L13 lab=L13}
C {devices/lab_pin.sym} -80 -120 0 1 {name=lx_ladder_L14 lab=L14}
C {devices/lab_pin.sym} -80 -100 0 1 {name=lx_ladder_L15 lab=L15}
C {devices/lab_pin.sym} -80 -80 0 1 {name=lx_ladder_L16 lab=L16}
C {devices/lab_pin.sym} -80 -60 0 1 {name=lx_ladder_L17 lab=L17}
C {devices/lab_pin.sym} -80 -40 0 1 {name=lx_ladder_L18 lab=L18}
C {devices/lab_pin.sym} -80 -20 0 1 {name=lx_ladder_L19 lab=L19}
C {devices/lab_pin.sym} -80 0 0 1 {name=lx_ladder_L20 lab=L20}
C {devices/lab_pin.sym} -80 20 0 1 {name=lx_ladder_L21 lab=L21}
C {devices/lab_pin.sym} -80 40 0 1 {name=lx_ladder_L22 lab=L22}
C {devices/lab_pin.sym} -80 60 0 1 {name=lx_ladder_L23 lab=L23}
C {devices/lab_pin.sym} -80 80 0 1 {name=lx_ladder_L24 lab=L24}
C {devices/lab_pin.sym} -80 100 0 1 {name=lx_ladder_L25 lab=L25}
C {devices/lab_pin.sym} -80 120 0 1 {name=lx_ladder_L26 lab=L26}
C {devices/lab_pin.sym} -80 140 0 1 {name=lx_ladder_L27 lab=L27}
C {devices/lab_pin.sym} -80 160 0 1 {name=lx_ladder_L28 lab=L28}
C {devices/lab_pin.sym} -80 180 0 1 {name=lx_ladder_L29 lab=L29}
C {devices/lab_pin.sym} -80 200 0 1 {name=lx_ladder_L30 lab=L30}
C {devices/lab_pin.sym} -80 220 0 1 {name=lx_ladder_L31 lab=L31}
C {devices/lab_pin.sym} -80 240 0 1 {name=lx_ladder_VG2C lab=VG2C}
C {devices/lab_pin.sym} -80 260 0 1 {name=lx_ladder_L33 lab=L33}
C {devices/lab_pin.sym} -80 280 0 1 {name=lx_ladder_L34 lab=L34}
C {devices/lab_pin.sym} -80 300 0 1 {name=lx_ladder_L35 lab=L35}
C {devices/lab_pin.sym} -80 320 0 1 {name=lx_ladder_L36 lab=L36}
C {devices/lab_pin.sym} -80 340 0 1 {name=lx_ladder_L37 lab=L37}
C {devices/lab_pin.sym} -80 360 0 1 {name=lx_ladder_L38 lab=L38}
C {devices/lab_pin.sym} -80 380 0 1 {name=lx_ladder_L39 lab=L39}
C {devices/lab_pin.sym} -80 400 0 1 {name=lx_ladder_L40 lab=L40}
C {devices/lab_pin.sym} -80 420 0 1 {name=lx_ladder_L41 lab=L41}
C {devices/lab_pin.sym} -80 440 0 1 {name=lx_ladder_L42 lab=L42}
C {devices/lab_pin.sym} -80 460 0 1 {name=lx_ladder_L43 lab=L43}
C {devices/lab_pin.sym} -80 480 0 1 {name=lx_ladder_L44 lab=L44}
C {devices/lab_pin.sym} -80 500 0 1 {name=lx_ladder_L45 lab=L45}
C {devices/lab_pin.sym} -80 520 0 1 {name=lx_ladder_L46 lab=L46}
C {devices/lab_pin.sym} -80 540 0 1 {name=lx_ladder_L47 lab=L47}
C {devices/lab_pin.sym} -80 560 0 1 {name=lx_ladder_L48 lab=L48}
C {devices/lab_pin.sym} -80 580 0 1 {name=lx_ladder_L49 lab=L49}
C {devices/lab_pin.sym} -80 600 0 1 {name=lx_ladder_L50 lab=L50}
C {devices/lab_pin.sym} -80 620 0 1 {name=lx_ladder_L51 lab=L51}
C {devices/lab_pin.sym} -80 640 0 1 {name=lx_ladder_L52 lab=L52}
C {devices/lab_pin.sym} -80 660 0 1 {name=lx_ladder_L53 lab=L53}
C {devices/lab_pin.sym} -80 680 0 1 {name=lx_ladder_L54 lab=L54}
C {devices/lab_pin.sym} -80 700 0 1 {name=lx_ladder_L55 lab=L55}
C {devices/lab_pin.sym} -80 720 0 1 {name=lx_ladder_L56 lab=L56}
C {devices/lab_pin.sym} -80 740 0 1 {name=lx_ladder_L57 lab=L57}
C {devices/lab_pin.sym} -80 760 0 1 {name=lx_ladder_L58 lab=L58}
C {devices/lab_pin.sym} -80 780 0 1 {name=lx_ladder_L59 lab=L59}
C {devices/lab_pin.sym} -80 800 0 1 {name=lx_ladder_L60 lab=L60}
C {devices/lab_pin.sym} -80 820 0 1 {name=lx_ladder_L61 lab=L61}
C {devices/lab_pin.sym} -80 840 0 1 {name=lx_ladder_L62 lab=L62}
C {devices/lab_pin.sym} -80 860 0 1 {name=lx_ladder_L63 lab=L63}
C {devices/lab_pin.sym} -80 880 0 1 {name=lx_ladder_L64 lab=L64}
C {tap_selector.sym} 300 -400 0 0 {name=x_select}
C {devices/lab_pin.sym} 420 -400 0 1 {name=lx_select_VG2 lab=VG2}
C {devices/lab_pin.sym} 420 -380 0 1 {name=lx_select_VDD lab=VDD}
C {devices/lab_pin.sym} 420 -360 0 1 {name=lx_select_VSS lab=VSS}
C {devices/lab_pin.sym} 420 -340 0 1 {name=lx_select_T0 lab=T0}
C {devices/lab_pin.sym} 420 -320 0 1 {name=lx_select_T1 lab=T1}
C {devices/lab_pin.sym} 420 -300 0 1 {name=lx_select_T2 lab=T2}
C {devices/lab_pin.sym} 420 -280 0 1 {name=lx_select_T3 lab=T3}
C {devices/lab_pin.sym} 420 -260 0 1 {name=lx_select_T4 lab=T4}
C {devices/lab_pin.sym} 420 -240 0 1 {name=lx_select_T5 lab=T5}
C {devices/lab_pin.sym} 180 -400 0 0 {name=lx_select_L0 lab=L0}
C {devices/lab_pin.sym} 180 -380 0 0 {name=lx_select_L1 lab=L1}
C {devices/lab_pin.sym} 180 -360 0 0 {name=lx_select_L2 lab=L2}
C {devices/lab_pin.sym} 180 -340 0 0 {name=lx_select_L3 lab=L3}
C {devices/lab_pin.sym} 180 -320 0 0 {name=lx_select_L4 lab=L4}
C {devices/lab_pin.sym} 180 -300 0 0 {name=lx_select_L5 lab=L5}
C {devices/lab_pin.sym} 180 -280 0 0 {name=lx_select_L6 lab=L6}
C {devices/lab_pin.sym} 180 -260 0 0 {name=lx_select_L7 lab=L7}
C {devices/lab_pin.sym} 180 -240 0 0 {name=lx_select_L8 lab=L8}
C {devices/lab_pin.sym} 180 -220 0 0 {name=lx_select_L9 lab=L9}
C {devices/lab_pin.sym} 180 -200 0 0 {name=lx_select_L10 lab=L10}
C {devices/lab_pin.sym} 180 -180 0 0 {name=lx_select_L11 lab=L11}
C {devices/lab_pin.sym} 180 -160 0 0 {name=lx_select_L12 lab=L12}
C {devices/lab_pin.sym} 180 -140 0 0 {name=lx_select_L13 lab=L13}
C {devices/lab_pin.sym} 180 -120 0 0 {name=lx_select_L14 lab=L14}
C {devices/lab_pin.sym} 180 -100 0 0 {name=lx_select_L15 lab=L15}
C {devices/lab_pin.sym} 180 -80 0 0 {name=lx_select_L16 lab=L16}
C {devices/lab_pin.sym} 180 -60 0 0 {name=lx_select_L17 lab=L17}
C {devices/lab_pin.sym} 180 -40 0 0 {name=lx_select_L18 lab=L18}
C {devices/lab_pin.sym} 180 -20 0 0 {name=lx_select_L19 lab=L19}
C {devices/lab_pin.sym} 180 0 0 0 {name=lx_select_L20 lab=L20}
C {devices/lab_pin.sym} 180 20 0 0 {name=lx_select_L21 lab=L21}
C {devices/lab_pin.sym} 180 40 0 0 {name=lx_select_L22 lab=L22}
C {devices/lab_pin.sym} 180 60 0 0 {name=lx_select_L23 lab=L23}
C {devices/lab_pin.sym} 180 80 0 0 {name=lx_select_L24 lab=L24}
C {devices/lab_pin.sym} 180 100 0 0 {name=lx_select_L25 lab=L25}
C {devices/lab_pin.sym} 180 120 0 0 {name=lx_select_L26 lab=L26}
C {devices/lab_pin.sym} 180 140 0 0 {name=lx_select_L27 lab=L27}
C {devices/lab_pin.sym} 180 160 0 0 {name=lx_select_L28 lab=L28}
C {devices/lab_pin.sym} 180 180 0 0 {name=lx_select_L29 lab=L29}
C {devices/lab_pin.sym} 180 200 0 0 {name=lx_select_L30 lab=L30}
C {devices/lab_pin.sym} 180 220 0 0 {name=lx_select_L31 lab=L31}
C {devices/lab_pin.sym} 180 240 0 0 {name=lx_select_VG2C lab=VG2C}
C {devices/lab_pin.sym} 180 260 0 0 {name=lx_select_L33 lab=L33}
C {devices/lab_pin.sym} 180 280 0 0 {name=lx_select_L34 lab=L34}
C {devices/lab_pin.sym} 180 300 0 0 {name=lx_select_L35 lab=L35}
C {devices/lab_pin.sym} 180 320 0 0 {name=lx_select_L36 lab=L36}
C {devices/lab_pin.sym} 180 340 0 0 {name=lx_select_L37 lab=L37}
C {devices/lab_pin.sym} 180 360 0 0 {name=lx_select_L38 lab=L38}
C {devices/lab_pin.sym} 180 380 0 0 {name=lx_select_L39 lab=L39}
C {devices/lab_pin.sym} 180 400 0 0 {name=lx_select_L40 lab=L40}
C {devices/lab_pin.sym} 180 420 0 0 {name=lx_select_L41 lab=L41}
C {devices/lab_pin.sym} 180 440 0 0 {name=lx_select_L42 lab=L42}
C {devices/lab_pin.sym} 180 460 0 0 {name=lx_select_L43 lab=L43}
C {devices/lab_pin.sym} 180 480 0 0 {name=lx_select_L44 lab=L44}
C {devices/lab_pin.sym} 180 500 0 0 {name=lx_select_L45 lab=L45}
C {devices/lab_pin.sym} 180 520 0 0 {name=lx_select_L46 lab=L46}
C {devices/lab_pin.sym} 180 540 0 0 {name=lx_select_L47 lab=L47}
C {devices/lab_pin.sym} 180 560 0 0 {name=lx_select_L48 lab=L48}
C {devices/lab_pin.sym} 180 580 0 0 {name=lx_select_L49 lab=L49}
C {devices/lab_pin.sym} 180 600 0 0 {name=lx_select_L50 lab=L50}
C {devices/lab_pin.sym} 180 620 0 0 {name=lx_select_L51 lab=L51}
C {devices/lab_pin.sym} 180 640 0 0 {name=lx_select_L52 lab=L52}
C {devices/lab_pin.sym} 180 660 0 0 {name=lx_select_L53 lab=L53}
C {devices/lab_pin.sym} 180 680 0 0 {name=lx_select_L54 lab=L54}
C {devices/lab_pin.sym} 180 700 0 0 {name=lx_select_L55 lab=L55}
C {devices/lab_pin.sym} 180 720 0 0 {name=lx_select_L56 lab=L56}
C {devices/lab_pin.sym} 180 740 0 0 {name=lx_select_L57 lab=L57}
C {devices/lab_pin.sym} 180 760 0 0 {name=lx_select_L58 lab=L58}
C {devices/lab_pin.sym} 180 780 0 0 {name=lx_select_L59 lab=L59}
C {devices/lab_pin.sym} 180 800 0 0 {name=lx_select_L60 lab=L60}
C {devices/lab_pin.sym} 180 820 0 0 {name=lx_select_L61 lab=L61}
C {devices/lab_pin.sym} 180 840 0 0 {name=lx_select_L62 lab=L62}
C {devices/lab_pin.sym} 180 860 0 0 {name=lx_select_L63 lab=L63}
