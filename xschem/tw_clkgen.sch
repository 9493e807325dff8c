v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tw_clkgen: pd gate, divide by two, non-overlap phases with current-starved delays} -600 -700 0 0 0.3 0.3 {}
C {iopin.sym} -800 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -800 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -800 -520 0 0 {name=p3 lab=clk}
C {ipin.sym} -800 -480 0 0 {name=p4 lab=pd}
C {ipin.sym} -800 -440 0 0 {name=p5 lab=vbn}
C {ipin.sym} -800 -400 0 0 {name=p6 lab=vbp}
C {opin.sym} -700 -600 0 0 {name=p7 lab=pdb}
C {opin.sym} -700 -560 0 0 {name=p8 lab=clkg}
C {opin.sym} -700 -520 0 0 {name=p9 lab=lclk}
C {opin.sym} -700 -480 0 0 {name=p10 lab=c1}
C {opin.sym} -700 -440 0 0 {name=p11 lab=c1b}
C {opin.sym} -700 -400 0 0 {name=p12 lab=c2}
C {opin.sym} -700 -360 0 0 {name=p13 lab=c2b}
T {pdb for bias, detector and amplifier, inv_2 for the pd switches of three blocks} -600 -300 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} -500 -220 0 0 {name=xpdb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -540 -220 0 0 {name=l1 lab=pd}
C {lab_pin.sym} -460 -220 0 1 {name=l2 lab=pdb}
T {pd gate, first gate on clk, so no flip-flop sees the ungated clock.
inv_2 on clkg drives the latch clock buffer and the qualifier.} -300 -300 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} -200 -220 0 0 {name=xgate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -260 -240 0 0 {name=l3 lab=clk}
C {lab_pin.sym} -260 -200 0 0 {name=l4 lab=pdb}
C {lab_pin.sym} -140 -220 0 1 {name=l5 lab=clkgb}
C {sky130_stdcells/inv_2.sym} 0 -220 0 0 {name=xclkg VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 -220 0 0 {name=l6 lab=clkgb}
C {lab_pin.sym} 40 -220 0 1 {name=l7 lab=clkg}
T {latch clock, buf_1 into one NAND input} 150 -300 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 200 -220 0 0 {name=xlclk VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 -220 0 0 {name=l8 lab=clkg}
C {lab_pin.sym} 240 -220 0 1 {name=l9 lab=lclk}
T {divide by two, toggles as clkg falls, reset by pd} 400 -300 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 500 -220 0 0 {name=xdivide VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 410 -240 0 0 {name=l10 lab=clkgb}
C {lab_pin.sym} 410 -220 0 0 {name=l11 lab=qb}
C {lab_pin.sym} 410 -200 0 0 {name=l12 lab=pdb}
C {lab_pin.sym} 590 -240 0 1 {name=l13 lab=q}
C {lab_pin.sym} 590 -220 0 1 {name=l14 lab=qb}
T {non-overlap pair, c1 is on in power-down} -600 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} -500 0 0 0 {name=xphase1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -560 -20 0 0 {name=l15 lab=q}
C {lab_pin.sym} -560 20 0 0 {name=l16 lab=d2}
C {lab_pin.sym} -440 0 0 1 {name=l17 lab=n1}
C {sky130_stdcells/nor2_1.sym} -500 200 0 0 {name=xphase2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -560 180 0 0 {name=l18 lab=qb}
C {lab_pin.sym} -560 220 0 0 {name=l19 lab=d1}
C {lab_pin.sym} -440 200 0 1 {name=l20 lab=n2}
T {phase drivers, inv_1 into about 40 fF of switch gates and route} -300 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -250 0 0 0 {name=xc1b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -290 0 0 0 {name=l21 lab=n1}
C {lab_pin.sym} -210 0 0 1 {name=l22 lab=c1b}
C {sky130_stdcells/inv_1.sym} -100 0 0 0 {name=xc1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -140 0 0 0 {name=l23 lab=c1b}
C {lab_pin.sym} -60 0 0 1 {name=l24 lab=c1}
C {sky130_stdcells/inv_1.sym} -250 200 0 0 {name=xc2b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -290 200 0 0 {name=l25 lab=n2}
C {lab_pin.sym} -210 200 0 1 {name=l26 lab=c2b}
C {sky130_stdcells/inv_1.sym} -100 200 0 0 {name=xc2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -140 200 0 0 {name=l27 lab=c2b}
C {lab_pin.sym} -60 200 0 1 {name=l28 lab=c2}
T {delay of phase 1, n1 to d1. Only the rise of s1 sets a dead time.} 100 -60 0 0 0.2 0.2 {}
T {input switch, minimum} 240 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 40 0 0 {name=MPI1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 10 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 180 40 0 0 {name=l30 lab=n1}
C {lab_pin.sym} 220 70 0 1 {name=l31 lab=a1}
C {lab_pin.sym} 220 40 0 1 {name=l32 lab=vdd}
T {half a vbp unit in W/L, about 125 nA, sets the dead time.
Kept small: the channel charge of a unit-sized device on a1 or b1 tripled the delay.} 240 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 150 0 0 {name=MPS1 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l33 lab=a1}
C {lab_pin.sym} 180 150 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 220 180 0 1 {name=l35 lab=s1}
C {lab_pin.sym} 220 150 0 1 {name=l36 lab=vdd}
T {one vbn unit in W/L, the fall is not timed} 240 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=MNS1 L=1 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l37 lab=s1}
C {lab_pin.sym} 180 260 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 220 290 0 1 {name=l39 lab=b1}
C {lab_pin.sym} 220 260 0 1 {name=l40 lab=vss}
T {input switch, minimum} 240 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 370 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 340 0 1 {name=l41 lab=b1}
C {lab_pin.sym} 180 370 0 0 {name=l42 lab=n1}
C {lab_pin.sym} 220 400 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 220 370 0 1 {name=l44 lab=vss}
T {holds s1 high while the bias is off} 440 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 40 0 0 {name=MPD1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 10 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 380 40 0 0 {name=l46 lab=pdb}
C {lab_pin.sym} 420 70 0 1 {name=l47 lab=s1}
C {lab_pin.sym} 420 40 0 1 {name=l48 lab=vdd}
T {restoring inverter, pull-up starved by one vbp unit.
The limit keeps the crowbar current of the slow ramp on s1 near 250 nA.} 440 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 150 0 0 {name=MPR1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l49 lab=e1}
C {lab_pin.sym} 380 150 0 0 {name=l50 lab=s1}
C {lab_pin.sym} 420 180 0 1 {name=l51 lab=d1}
C {lab_pin.sym} 420 150 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=MNR1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l53 lab=d1}
C {lab_pin.sym} 380 260 0 0 {name=l54 lab=s1}
C {lab_pin.sym} 420 290 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 420 260 0 1 {name=l56 lab=vss}
T {one vbp unit in W/L} 640 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=MPL1 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 580 150 0 0 {name=l118 lab=vbp}
C {lab_pin.sym} 620 180 0 1 {name=l119 lab=e1}
C {lab_pin.sym} 620 150 0 1 {name=l120 lab=vdd}
T {delay of phase 2, n2 to d2, same sizes} 700 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 40 0 0 {name=MPI2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 10 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 780 40 0 0 {name=l58 lab=n2}
C {lab_pin.sym} 820 70 0 1 {name=l59 lab=a2}
C {lab_pin.sym} 820 40 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 150 0 0 {name=MPS2 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l61 lab=a2}
C {lab_pin.sym} 780 150 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 820 180 0 1 {name=l63 lab=s2}
C {lab_pin.sym} 820 150 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=MNS2 L=1 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l65 lab=s2}
C {lab_pin.sym} 780 260 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 820 290 0 1 {name=l67 lab=b2}
C {lab_pin.sym} 820 260 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 370 0 0 {name=MNI2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 340 0 1 {name=l69 lab=b2}
C {lab_pin.sym} 780 370 0 0 {name=l70 lab=n2}
C {lab_pin.sym} 820 400 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 820 370 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 40 0 0 {name=MPD2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 10 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 980 40 0 0 {name=l74 lab=pdb}
C {lab_pin.sym} 1020 70 0 1 {name=l75 lab=s2}
C {lab_pin.sym} 1020 40 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 150 0 0 {name=MPR2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l77 lab=e2}
C {lab_pin.sym} 980 150 0 0 {name=l78 lab=s2}
C {lab_pin.sym} 1020 180 0 1 {name=l79 lab=d2}
C {lab_pin.sym} 1020 150 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 260 0 0 {name=MNR2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l81 lab=d2}
C {lab_pin.sym} 980 260 0 0 {name=l82 lab=s2}
C {lab_pin.sym} 1020 290 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1020 260 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 150 0 0 {name=MPL2 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1180 150 0 0 {name=l122 lab=vbp}
C {lab_pin.sym} 1220 180 0 1 {name=l123 lab=e2}
C {lab_pin.sym} 1220 150 0 1 {name=l124 lab=vdd}
T {estimated wire loads} -600 500 0 0 0.2 0.2 {}
C {capa.sym} -600 600 0 0 {name=CW1 value=3f m=1}
C {lab_pin.sym} -600 570 0 0 {name=l85 lab=clkgb}
C {lab_pin.sym} -600 630 0 0 {name=l86 lab=vss}
C {capa.sym} -500 600 0 0 {name=CW2 value=5f m=1}
C {lab_pin.sym} -500 570 0 0 {name=l87 lab=clkg}
C {lab_pin.sym} -500 630 0 0 {name=l88 lab=vss}
C {capa.sym} -400 600 0 0 {name=CW3 value=5f m=1}
C {lab_pin.sym} -400 570 0 0 {name=l89 lab=lclk}
C {lab_pin.sym} -400 630 0 0 {name=l90 lab=vss}
C {capa.sym} -300 600 0 0 {name=CW4 value=2f m=1}
C {lab_pin.sym} -300 570 0 0 {name=l91 lab=q}
C {lab_pin.sym} -300 630 0 0 {name=l92 lab=vss}
C {capa.sym} -200 600 0 0 {name=CW5 value=2f m=1}
C {lab_pin.sym} -200 570 0 0 {name=l93 lab=qb}
C {lab_pin.sym} -200 630 0 0 {name=l94 lab=vss}
C {capa.sym} -100 600 0 0 {name=CW6 value=3f m=1}
C {lab_pin.sym} -100 570 0 0 {name=l95 lab=n1}
C {lab_pin.sym} -100 630 0 0 {name=l96 lab=vss}
C {capa.sym} 0 600 0 0 {name=CW7 value=3f m=1}
C {lab_pin.sym} 0 570 0 0 {name=l97 lab=n2}
C {lab_pin.sym} 0 630 0 0 {name=l98 lab=vss}
C {capa.sym} 100 600 0 0 {name=CW8 value=1f m=1}
C {lab_pin.sym} 100 570 0 0 {name=l99 lab=s1}
C {lab_pin.sym} 100 630 0 0 {name=l100 lab=vss}
C {capa.sym} 200 600 0 0 {name=CW9 value=1f m=1}
C {lab_pin.sym} 200 570 0 0 {name=l101 lab=s2}
C {lab_pin.sym} 200 630 0 0 {name=l102 lab=vss}
C {capa.sym} 300 600 0 0 {name=CW10 value=2f m=1}
C {lab_pin.sym} 300 570 0 0 {name=l103 lab=d1}
C {lab_pin.sym} 300 630 0 0 {name=l104 lab=vss}
C {capa.sym} 400 600 0 0 {name=CW11 value=2f m=1}
C {lab_pin.sym} 400 570 0 0 {name=l105 lab=d2}
C {lab_pin.sym} 400 630 0 0 {name=l106 lab=vss}
C {capa.sym} 500 600 0 0 {name=CW12 value=4f m=1}
C {lab_pin.sym} 500 570 0 0 {name=l107 lab=c1}
C {lab_pin.sym} 500 630 0 0 {name=l108 lab=vss}
C {capa.sym} 600 600 0 0 {name=CW13 value=4f m=1}
C {lab_pin.sym} 600 570 0 0 {name=l109 lab=c1b}
C {lab_pin.sym} 600 630 0 0 {name=l110 lab=vss}
C {capa.sym} 700 600 0 0 {name=CW14 value=4f m=1}
C {lab_pin.sym} 700 570 0 0 {name=l111 lab=c2}
C {lab_pin.sym} 700 630 0 0 {name=l112 lab=vss}
C {capa.sym} 800 600 0 0 {name=CW15 value=4f m=1}
C {lab_pin.sym} 800 570 0 0 {name=l113 lab=c2b}
C {lab_pin.sym} 800 630 0 0 {name=l114 lab=vss}
C {capa.sym} 900 600 0 0 {name=CW16 value=5f m=1}
C {lab_pin.sym} 900 570 0 0 {name=l115 lab=pdb}
C {lab_pin.sym} 900 630 0 0 {name=l116 lab=vss}
