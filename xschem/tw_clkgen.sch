v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tw_clkgen: pd gate, divide by two, non-overlap phases with current-starved delays} -1040 -810 0 0 0.3 0.3 {}
T {pdb for bias, detector and amplifier, inv_2 for the pd switches of three blocks} -1080 -385 0 0 0.2 0.2 {}
T {pd gate, first gate on clk, so no flip-flop sees the ungated clock.
inv_2 on clkg drives the latch clock buffer and the qualifier.} -1040 -765 0 0 0.2 0.2 {}
T {latch clock, buf_1 into one NAND input} -470 -775 0 0 0.2 0.2 {}
T {divide by two, toggles as clkg falls, reset by pd} -560 -530 0 0 0.2 0.2 {}
T {non-overlap pair, c1 is on in power-down} -300 -680 0 0 0.2 0.2 {}
T {phase drivers, inv_1 into about 40 fF of switch gates and route} -40 -680 0 0 0.2 0.2 {}
T {delay of phase 1, n1 to d1. Only the rise of s1 sets a dead time.} -760 -260 0 0 0.2 0.2 {}
T {input switch, minimum} -490 -110 0 1 0.15 0.15 {}
T {half a vbp unit in W/L, about 125 nA, sets the dead time.
Kept small: the channel charge of a unit-sized device on a1 or b1 tripled the delay.} -490 0 0 1 0.15 0.15 {}
T {one vbn unit in W/L, the fall is not timed} -490 160 0 1 0.15 0.15 {}
T {input switch, minimum} -490 270 0 1 0.15 0.15 {}
T {holds s1 high while the bias is off} -210 -250 0 0 0.15 0.15 {}
T {restoring inverter, pull-up starved by one vbp unit.
The limit keeps the crowbar current of the slow ramp on s1 near 250 nA.} 120 0 0 0 0.15 0.15 {}
T {one vbp unit in W/L} 120 -110 0 0 0.15 0.15 {}
T {delay of phase 2, n2 to d2, same sizes} 450 -260 0 0 0.2 0.2 {}
T {estimated wire loads} -900 500 0 0 0.2 0.2 {}
C {iopin.sym} -1040 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1040 400 0 0 {name=p2 lab=vss}
C {ipin.sym} -980 -620 0 0 {name=p3 lab=clk}
C {ipin.sym} -1040 -480 0 0 {name=p4 lab=pd}
C {ipin.sym} -1040 -300 0 0 {name=p5 lab=vbn}
C {ipin.sym} -1040 -260 0 0 {name=p6 lab=vbp}
C {opin.sym} -880 -420 0 0 {name=p7 lab=pdb}
C {opin.sym} -540 -760 0 0 {name=p8 lab=clkg}
C {opin.sym} -360 -700 0 0 {name=p9 lab=lclk}
C {opin.sym} 260 -580 0 0 {name=p10 lab=c1}
C {opin.sym} 80 -640 0 0 {name=p11 lab=c1b}
C {opin.sym} 260 -400 0 0 {name=p12 lab=c2}
C {opin.sym} 80 -340 0 0 {name=p13 lab=c2b}
C {sky130_stdcells/inv_2.sym} -940 -480 0 0 {name=xpdb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nand2_1.sym} -800 -600 0 0 {name=xgate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_2.sym} -620 -700 0 0 {name=xclkg VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/buf_1.sym} -460 -700 0 0 {name=xlclk VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/dfrbp_1.sym} -470 -580 0 0 {name=xdivide VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nor2_1.sym} -200 -580 0 0 {name=xphase1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nor2_1.sym} -200 -400 0 0 {name=xphase2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 0 -580 0 0 {name=xc1b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 160 -580 0 0 {name=xc1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 0 -400 0 0 {name=xc2b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 160 -400 0 0 {name=xc2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_fd_pr/pfet_01v8.sym} -350 -100 0 0 {name=MPI1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -350 10 0 0 {name=MPS1 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -350 170 0 0 {name=MNS1 L=1 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -350 280 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -170 -100 0 0 {name=MPD1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -10 10 0 0 {name=MPR1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -10 170 0 0 {name=MNR1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -10 -100 0 0 {name=MPL1 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 550 -100 0 0 {name=MPI2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 550 10 0 0 {name=MPS2 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 550 170 0 0 {name=MNS2 L=1 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 550 280 0 0 {name=MNI2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 730 -100 0 0 {name=MPD2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 890 10 0 0 {name=MPR2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 890 170 0 0 {name=MNR2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 890 -100 0 0 {name=MPL2 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {capa.sym} -900 580 0 0 {name=CW1 value=3f m=1}
C {capa.sym} -775 580 0 0 {name=CW2 value=5f m=1}
C {capa.sym} -650 580 0 0 {name=CW3 value=5f m=1}
C {capa.sym} -525 580 0 0 {name=CW4 value=2f m=1}
C {capa.sym} -400 580 0 0 {name=CW5 value=2f m=1}
C {capa.sym} -275 580 0 0 {name=CW6 value=3f m=1}
C {capa.sym} -150 580 0 0 {name=CW7 value=3f m=1}
C {capa.sym} -25 580 0 0 {name=CW8 value=1f m=1}
C {capa.sym} 100 580 0 0 {name=CW9 value=1f m=1}
C {capa.sym} 225 580 0 0 {name=CW10 value=2f m=1}
C {capa.sym} 350 580 0 0 {name=CW11 value=2f m=1}
C {capa.sym} 475 580 0 0 {name=CW12 value=4f m=1}
C {capa.sym} 600 580 0 0 {name=CW13 value=4f m=1}
C {capa.sym} 725 580 0 0 {name=CW14 value=4f m=1}
C {capa.sym} 850 580 0 0 {name=CW15 value=4f m=1}
C {capa.sym} 975 580 0 0 {name=CW16 value=5f m=1}
C {lab_pin.sym} -700 -650 0 0 {name=l1 lab=clkgb}
C {lab_pin.sym} -560 -580 0 0 {name=l2 lab=qb}
C {lab_pin.sym} -560 -560 0 0 {name=l3 lab=pdb}
C {lab_pin.sym} -330 -600 0 1 {name=l4 lab=q}
C {lab_pin.sym} -340 -500 0 0 {name=l5 lab=qb}
C {lab_pin.sym} -100 -540 0 1 {name=l6 lab=n1}
C {lab_pin.sym} -100 -360 0 1 {name=l7 lab=n2}
C {lab_pin.sym} -330 -45 0 1 {name=l8 lab=a1}
C {lab_pin.sym} -330 225 0 1 {name=l9 lab=b1}
C {lab_pin.sym} 10 -45 0 1 {name=l10 lab=e1}
C {lab_pin.sym} 90 90 0 1 {name=l11 lab=d1}
C {lab_pin.sym} -450 90 0 0 {name=l12 lab=n1}
C {lab_pin.sym} -260 90 0 1 {name=l13 lab=s1}
C {lab_pin.sym} 570 -45 0 1 {name=l14 lab=a2}
C {lab_pin.sym} 570 225 0 1 {name=l15 lab=b2}
C {lab_pin.sym} 910 -45 0 1 {name=l16 lab=e2}
C {lab_pin.sym} 990 90 0 1 {name=l17 lab=d2}
C {lab_pin.sym} 450 90 0 0 {name=l18 lab=n2}
C {lab_pin.sym} 640 90 0 1 {name=l19 lab=s2}
C {lab_pin.sym} -900 610 0 0 {name=l20 lab=vss}
C {lab_pin.sym} -260 -560 0 0 {name=l21 lab=d2}
C {lab_pin.sym} -260 -380 0 0 {name=l22 lab=d1}
C {lab_pin.sym} -370 10 0 0 {name=l23 lab=vbp}
C {lab_pin.sym} -330 10 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} -370 170 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} -330 170 0 1 {name=l26 lab=vss}
C {lab_pin.sym} -190 -100 0 0 {name=l27 lab=pdb}
C {lab_pin.sym} 10 10 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} -30 -100 0 0 {name=l29 lab=vbp}
C {lab_pin.sym} 530 10 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 570 10 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 530 170 0 0 {name=l32 lab=vbn}
C {lab_pin.sym} 570 170 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 710 -100 0 0 {name=l34 lab=pdb}
C {lab_pin.sym} 910 10 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 870 -100 0 0 {name=l36 lab=vbp}
C {lab_pin.sym} -900 550 0 0 {name=l37 lab=clkgb}
C {lab_pin.sym} -775 550 0 0 {name=l38 lab=clkg}
C {lab_pin.sym} -650 550 0 0 {name=l39 lab=lclk}
C {lab_pin.sym} -525 550 0 0 {name=l40 lab=q}
C {lab_pin.sym} -400 550 0 0 {name=l41 lab=qb}
C {lab_pin.sym} -275 550 0 0 {name=l42 lab=n1}
C {lab_pin.sym} -150 550 0 0 {name=l43 lab=n2}
C {lab_pin.sym} -25 550 0 0 {name=l44 lab=s1}
C {lab_pin.sym} 100 550 0 0 {name=l45 lab=s2}
C {lab_pin.sym} 225 550 0 0 {name=l46 lab=d1}
C {lab_pin.sym} 350 550 0 0 {name=l47 lab=d2}
C {lab_pin.sym} 475 550 0 0 {name=l48 lab=c1}
C {lab_pin.sym} 600 550 0 0 {name=l49 lab=c1b}
C {lab_pin.sym} 725 550 0 0 {name=l50 lab=c2}
C {lab_pin.sym} 850 550 0 0 {name=l51 lab=c2b}
C {lab_pin.sym} 975 550 0 0 {name=l52 lab=pdb}
N -980 -620 -860 -620 {lab=clk}
N -1040 -480 -980 -480 {lab=pd}
N -900 -480 -880 -480 {lab=pdb}
N -880 -480 -880 -580 {lab=pdb}
N -880 -580 -860 -580 {lab=pdb}
N -880 -480 -880 -420 {lab=pdb}
N -740 -600 -700 -600 {lab=clkgb}
N -700 -600 -560 -600 {lab=clkgb}
N -700 -600 -700 -650 {lab=clkgb}
N -700 -650 -700 -700 {lab=clkgb}
N -700 -700 -660 -700 {lab=clkgb}
N -580 -700 -540 -700 {lab=clkg}
N -540 -700 -500 -700 {lab=clkg}
N -540 -700 -540 -760 {lab=clkg}
N -420 -700 -360 -700 {lab=lclk}
N -380 -600 -330 -600 {lab=q}
N -330 -600 -260 -600 {lab=q}
N -380 -580 -340 -580 {lab=qb}
N -340 -580 -340 -500 {lab=qb}
N -340 -500 -340 -420 {lab=qb}
N -340 -420 -260 -420 {lab=qb}
N -140 -580 -100 -580 {lab=n1}
N -100 -580 -40 -580 {lab=n1}
N -100 -580 -100 -540 {lab=n1}
N 40 -580 80 -580 {lab=c1b}
N 80 -580 120 -580 {lab=c1b}
N 80 -580 80 -640 {lab=c1b}
N 200 -580 260 -580 {lab=c1}
N -140 -400 -100 -400 {lab=n2}
N -100 -400 -40 -400 {lab=n2}
N -100 -400 -100 -360 {lab=n2}
N 40 -400 80 -400 {lab=c2b}
N 80 -400 120 -400 {lab=c2b}
N 80 -400 80 -340 {lab=c2b}
N 200 -400 260 -400 {lab=c2}
N -330 -130 -330 -200 {lab=vdd}
N -150 -130 -150 -200 {lab=vdd}
N 10 -130 10 -200 {lab=vdd}
N -330 310 -330 400 {lab=vss}
N 10 200 10 400 {lab=vss}
N -330 -70 -330 -45 {lab=a1}
N -330 -45 -330 -20 {lab=a1}
N -330 40 -330 90 {lab=s1}
N -330 90 -330 140 {lab=s1}
N -330 200 -330 225 {lab=b1}
N -330 225 -330 250 {lab=b1}
N -150 -70 -150 90 {lab=s1}
N -150 90 -260 90 {lab=s1}
N -260 90 -330 90 {lab=s1}
N -150 90 -30 90 {lab=s1}
N -30 10 -30 90 {lab=s1}
N -30 90 -30 170 {lab=s1}
N 10 -70 10 -45 {lab=e1}
N 10 -45 10 -20 {lab=e1}
N 10 40 10 90 {lab=d1}
N 10 90 10 140 {lab=d1}
N 10 90 90 90 {lab=d1}
N -370 -100 -450 -100 {lab=n1}
N -450 -100 -450 90 {lab=n1}
N -450 90 -450 280 {lab=n1}
N -450 280 -370 280 {lab=n1}
N 570 -130 570 -200 {lab=vdd}
N 750 -130 750 -200 {lab=vdd}
N 910 -130 910 -200 {lab=vdd}
N 570 310 570 400 {lab=vss}
N 910 200 910 400 {lab=vss}
N 570 -70 570 -45 {lab=a2}
N 570 -45 570 -20 {lab=a2}
N 570 40 570 90 {lab=s2}
N 570 90 570 140 {lab=s2}
N 570 200 570 225 {lab=b2}
N 570 225 570 250 {lab=b2}
N 750 -70 750 90 {lab=s2}
N 750 90 640 90 {lab=s2}
N 640 90 570 90 {lab=s2}
N 750 90 870 90 {lab=s2}
N 870 10 870 90 {lab=s2}
N 870 90 870 170 {lab=s2}
N 910 -70 910 -45 {lab=e2}
N 910 -45 910 -20 {lab=e2}
N 910 40 910 90 {lab=d2}
N 910 90 910 140 {lab=d2}
N 910 90 990 90 {lab=d2}
N 530 -100 450 -100 {lab=n2}
N 450 -100 450 90 {lab=n2}
N 450 90 450 280 {lab=n2}
N 450 280 530 280 {lab=n2}
N -330 -100 -330 -130 {lab=vdd}
N -330 280 -330 310 {lab=vss}
N -150 -100 -150 -130 {lab=vdd}
N 10 170 10 200 {lab=vss}
N 10 -100 10 -130 {lab=vdd}
N 570 -100 570 -130 {lab=vdd}
N 570 280 570 310 {lab=vss}
N 750 -100 750 -130 {lab=vdd}
N 910 170 910 200 {lab=vss}
N 910 -100 910 -130 {lab=vdd}
N -1040 -200 -330 -200 {lab=vdd}
N -330 -200 -150 -200 {lab=vdd}
N -150 -200 10 -200 {lab=vdd}
N 10 -200 570 -200 {lab=vdd}
N 570 -200 750 -200 {lab=vdd}
N 750 -200 910 -200 {lab=vdd}
N 910 -200 1020 -200 {lab=vdd}
N -1040 400 -330 400 {lab=vss}
N -330 400 10 400 {lab=vss}
N 10 400 570 400 {lab=vss}
N 570 400 910 400 {lab=vss}
N 910 400 1020 400 {lab=vss}
N -900 610 -775 610 {lab=vss}
N -775 610 -650 610 {lab=vss}
N -650 610 -525 610 {lab=vss}
N -525 610 -400 610 {lab=vss}
N -400 610 -275 610 {lab=vss}
N -275 610 -150 610 {lab=vss}
N -150 610 -25 610 {lab=vss}
N -25 610 100 610 {lab=vss}
N 100 610 225 610 {lab=vss}
N 225 610 350 610 {lab=vss}
N 350 610 475 610 {lab=vss}
N 475 610 600 610 {lab=vss}
N 600 610 725 610 {lab=vss}
N 725 610 850 610 {lab=vss}
N 850 610 975 610 {lab=vss}
