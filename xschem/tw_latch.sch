v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tw_latch: PMOS-input StrongARM with a self-timed tail, NMOS-set hold latch} -600 -640 0 0 0.4 0.4 {}
C {iopin.sym} -800 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -800 -520 0 0 {name=p2 lab=vss}
C {ipin.sym} -800 -480 0 0 {name=p3 lab=pd}
C {ipin.sym} -800 -440 0 0 {name=p4 lab=inp}
C {ipin.sym} -800 -400 0 0 {name=p5 lab=inn}
C {ipin.sym} -800 -360 0 0 {name=p6 lab=lclk}
C {opin.sym} -700 -560 0 0 {name=p7 lab=dec}
T {Tail switch W 0.42 L 1, opened by tailgate once a decision is made. Its small current leaves the tail at 1.2 to 1.3 V
when it opens, so the pair's channel charge, dumped by the mid-node reset, falls from 0.79 to 0.11 pC a decision at fast.
With the W 2 L 0.5 switch of before, the tail still reached 1.5 V before it opened.} -40 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MT L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=tailgate}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {input pair, 72 um2 each. At 8 um2 the offset sigma was 3.9 mV, and 3.3 mV at 32 um2 in lvt. lvt because the inputs sit near 0.6 V,
where a regular pfet at slow and 1.5 V has under 0.9 V against a threshold near 1.0 V.} -420 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -200 0 0 {name=M1 L=1.5 W=48 nf=4 mult=1 ad=6.96 pd=49.16 as=10.44 ps=73.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=l5 lab=tail}
C {lab_pin.sym} -220 -200 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -180 -170 0 1 {name=l7 lab=midn}
C {lab_pin.sym} -180 -200 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=M2 L=1.5 W=48 nf=4 mult=1 ad=6.96 pd=49.16 as=10.44 ps=73.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 220 -170 0 1 {name=l11 lab=midp}
C {lab_pin.sym} 220 -200 0 1 {name=l12 lab=vdd}
T {regenerative PMOS pair, 2 um2 for matching, L 0.5 for speed} -420 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l13 lab=midn}
C {lab_pin.sym} -220 0 0 0 {name=l14 lab=outp}
C {lab_pin.sym} -180 30 0 1 {name=l15 lab=outn}
C {lab_pin.sym} -180 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M4 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l17 lab=midp}
C {lab_pin.sym} 180 0 0 0 {name=l18 lab=outn}
C {lab_pin.sym} 220 30 0 1 {name=l19 lab=outp}
C {lab_pin.sym} 220 0 0 1 {name=l20 lab=vdd}
T {regenerative NMOS pair, 1 um2 for matching, L 0.5 for speed} -420 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 200 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 170 0 1 {name=l21 lab=outn}
C {lab_pin.sym} -220 200 0 0 {name=l22 lab=outp}
C {lab_pin.sym} -180 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -180 200 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 220 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l28 lab=vss}
T {mid-node reset switches, minimum size} -660 -60 0 0 0.2 0.2 {}
T {Output reset switches 2 um2. At minimum size their mismatch set the offset at 1.8 V and above,
4.0 mV sigma at typical and 6.6 mV at fast, against 2.2 and 2.7 mV now.} -660 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -200 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -230 0 1 {name=l29 lab=midn}
C {lab_pin.sym} -620 -200 0 0 {name=l30 lab=reset}
C {lab_pin.sym} -580 -170 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -580 -200 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l33 lab=midp}
C {lab_pin.sym} 580 -200 0 0 {name=l34 lab=reset}
C {lab_pin.sym} 620 -170 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 620 -200 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -600 200 0 0 {name=M9 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 170 0 1 {name=l37 lab=outn}
C {lab_pin.sym} -620 200 0 0 {name=l38 lab=reset}
C {lab_pin.sym} -580 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} -580 200 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M10 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=reset}
C {lab_pin.sym} 620 230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l44 lab=vss}
T {clock gate, reset high while lclk is low or pd is high} 880 -300 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1000 -400 0 0 {name=xenable VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 -400 0 0 {name=l45 lab=pd}
C {lab_pin.sym} 1040 -400 0 1 {name=l46 lab=enable}
C {sky130_stdcells/nand2_1.sym} 1000 -200 0 0 {name=xreset VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 -220 0 0 {name=l47 lab=lclk}
C {lab_pin.sym} 940 -180 0 0 {name=l48 lab=enable}
C {lab_pin.sym} 1060 -200 0 1 {name=l49 lab=reset}
T {tail gate, opens the tail once done falls, and in power-down} 880 -100 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 1000 0 0 0 {name=xtail VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 -40 0 0 {name=l50 lab=lclk}
C {lab_pin.sym} 940 0 0 0 {name=l51 lab=enable}
C {lab_pin.sym} 940 40 0 0 {name=l52 lab=done}
C {lab_pin.sym} 1060 0 0 1 {name=l53 lab=tailgate}
T {Decision detect, done precharged by a minimum pfet while lclk is low. Only nfet gates sit on outp and outn, since the
winning output stays at the tail's 1.2 to 1.3 V once the tail opens, and a CMOS gate there drew 54 nA of crowbar current at fast.
Detect pair W 0.42 L 0.5, slow enough that done falls once the outputs have parted.} 880 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 220 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 190 0 1 {name=l_M11s lab=vdd}
C {lab_pin.sym} 980 220 0 0 {name=l_M11g lab=lclk}
C {lab_pin.sym} 1020 250 0 1 {name=l_M11d lab=done}
C {lab_pin.sym} 1020 220 0 1 {name=l_M11b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 340 0 0 {name=M12 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 310 0 1 {name=l_M12d lab=done}
C {lab_pin.sym} 880 340 0 0 {name=l_M12g lab=outp}
C {lab_pin.sym} 920 370 0 1 {name=l_M12s lab=vss}
C {lab_pin.sym} 920 340 0 1 {name=l_M12b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 340 0 0 {name=M13 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 310 0 1 {name=l_M13d lab=done}
C {lab_pin.sym} 1080 340 0 0 {name=l_M13g lab=outn}
C {lab_pin.sym} 1120 370 0 1 {name=l_M13s lab=vss}
C {lab_pin.sym} 1120 340 0 1 {name=l_M13b lab=vss}
T {Hold latch set and cleared through nfets of W 1, which overpower the keeper's pfet with the output near 1.2 V at slow.
Equal loads on outp and outn. pd clears dec through a third.} 1300 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -60 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -90 0 1 {name=l_M14d lab=decb}
C {lab_pin.sym} 1280 -60 0 0 {name=l_M14g lab=outp}
C {lab_pin.sym} 1320 -30 0 1 {name=l_M14s lab=vss}
C {lab_pin.sym} 1320 -60 0 1 {name=l_M14b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -60 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -90 0 1 {name=l_M15d lab=dec}
C {lab_pin.sym} 1480 -60 0 0 {name=l_M15g lab=outn}
C {lab_pin.sym} 1520 -30 0 1 {name=l_M15s lab=vss}
C {lab_pin.sym} 1520 -60 0 1 {name=l_M15b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -60 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -90 0 1 {name=l_M16d lab=dec}
C {lab_pin.sym} 1680 -60 0 0 {name=l_M16g lab=pd}
C {lab_pin.sym} 1720 -30 0 1 {name=l_M16s lab=vss}
C {lab_pin.sym} 1720 -60 0 1 {name=l_M16b lab=vss}
T {keeper pair of inv_1, the one on decb drives dec and its load} 1300 80 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1400 160 0 0 {name=xdec VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1360 160 0 0 {name=l56 lab=decb}
C {lab_pin.sym} 1440 160 0 1 {name=l58 lab=dec}
C {sky130_stdcells/inv_1.sym} 1400 260 0 0 {name=xdecb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1360 260 0 0 {name=l59 lab=dec}
C {lab_pin.sym} 1440 260 0 1 {name=l61 lab=decb}
T {estimated wire loads} -600 340 0 0 0.2 0.2 {}
C {capa.sym} -600 440 0 0 {name=C1 value=2f m=1}
C {lab_pin.sym} -600 410 0 0 {name=l62 lab=tail}
C {lab_pin.sym} -600 470 0 0 {name=l63 lab=vss}
C {capa.sym} -450 440 0 0 {name=C2 value=2f m=1}
C {lab_pin.sym} -450 410 0 0 {name=l64 lab=midn}
C {lab_pin.sym} -450 470 0 0 {name=l65 lab=vss}
C {capa.sym} -300 440 0 0 {name=C3 value=2f m=1}
C {lab_pin.sym} -300 410 0 0 {name=l66 lab=midp}
C {lab_pin.sym} -300 470 0 0 {name=l67 lab=vss}
C {capa.sym} -150 440 0 0 {name=C4 value=4f m=1}
C {lab_pin.sym} -150 410 0 0 {name=l68 lab=outn}
C {lab_pin.sym} -150 470 0 0 {name=l69 lab=vss}
C {capa.sym} 0 440 0 0 {name=C5 value=4f m=1}
C {lab_pin.sym} 0 410 0 0 {name=l70 lab=outp}
C {lab_pin.sym} 0 470 0 0 {name=l71 lab=vss}
C {capa.sym} 150 440 0 0 {name=C6 value=5f m=1}
C {lab_pin.sym} 150 410 0 0 {name=l72 lab=reset}
C {lab_pin.sym} 150 470 0 0 {name=l73 lab=vss}
C {capa.sym} 300 440 0 0 {name=C7 value=2f m=1}
C {lab_pin.sym} 300 410 0 0 {name=l74 lab=enable}
C {lab_pin.sym} 300 470 0 0 {name=l75 lab=vss}
C {capa.sym} 450 440 0 0 {name=C8 value=2f m=1}
C {lab_pin.sym} 450 410 0 0 {name=l76 lab=tailgate}
C {lab_pin.sym} 450 470 0 0 {name=l77 lab=vss}
C {capa.sym} 600 440 0 0 {name=C9 value=2f m=1}
C {lab_pin.sym} 600 410 0 0 {name=l78 lab=done}
C {lab_pin.sym} 600 470 0 0 {name=l79 lab=vss}
C {capa.sym} 750 440 0 0 {name=C10 value=2f m=1}
C {lab_pin.sym} 750 410 0 0 {name=l80 lab=decb}
C {lab_pin.sym} 750 470 0 0 {name=l81 lab=vss}
C {capa.sym} 900 440 0 0 {name=C11 value=5f m=1}
C {lab_pin.sym} 900 410 0 0 {name=l82 lab=dec}
C {lab_pin.sym} 900 470 0 0 {name=l83 lab=vss}
