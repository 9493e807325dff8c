v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tw_bias: weak-inversion beta multiplier, K = 4, unit 250 nA PTAT} -200 -400 0 0 0.3 0.3 {}
T {vbn: gate of a diode nfet W=2 L=4 at one unit. vbp: gate of a diode pfet W=4 L=4 at one unit.
vbnc: gate of two stacked diode nfet W=0.42 L=12 at a quarter unit. It puts the sources of
the amplifier's nfet W=32 L=4 cascodes at 1 uA 0.25 V (slow) to 0.28 V (fast) above vss,
so its degenerated sinks stay saturated.
vbpc: gate of two stacked diode pfet W=0.42 L=16 at a quarter unit. It puts the drains of
pfet W=16 L=4 mirror devices under pfet W=16 L=2 cascodes at 1 uA 0.12 V (slow, 1.5 V, 0 C)
to 0.26 V (fast) below vdd.
With pd high vbn, vbnc sit at vss and vbp, vbpc at vdd.} -200 -360 0 0 0.2 0.2 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=pd}
C {ipin.sym} -300 20 0 0 {name=p4 lab=pdb}
C {opin.sym} -300 60 0 0 {name=p5 lab=vbn}
C {opin.sym} -300 100 0 0 {name=p6 lab=vbp}
C {opin.sym} -300 140 0 0 {name=p7 lab=vbnc}
C {opin.sym} -300 180 0 0 {name=p8 lab=vbpc}

T {core mirror} 0 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=4 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vbp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP2 L=4 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=gate}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}

T {weak inversion, IC about 0.05} 0 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MN1 L=2 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l9 lab=gate}
C {lab_pin.sym} 180 300 0 0 {name=l10 lab=gate}
C {lab_pin.sym} 220 330 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 300 0 1 {name=l12 lab=vss}
T {K = 4, four separate units} 400 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN2A L=2 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l13 lab=vbp}
C {lab_pin.sym} 380 300 0 0 {name=l14 lab=gate}
C {lab_pin.sym} 420 330 0 1 {name=l15 lab=degen}
C {lab_pin.sym} 420 300 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MN2B L=2 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l17 lab=vbp}
C {lab_pin.sym} 580 300 0 0 {name=l18 lab=gate}
C {lab_pin.sym} 620 330 0 1 {name=l19 lab=degen}
C {lab_pin.sym} 620 300 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MN2C L=2 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l21 lab=vbp}
C {lab_pin.sym} 780 300 0 0 {name=l22 lab=gate}
C {lab_pin.sym} 820 330 0 1 {name=l23 lab=degen}
C {lab_pin.sym} 820 300 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MN2D L=2 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l25 lab=vbp}
C {lab_pin.sym} 980 300 0 0 {name=l26 lab=gate}
C {lab_pin.sym} 1020 330 0 1 {name=l27 lab=degen}
C {lab_pin.sym} 1020 300 0 1 {name=l28 lab=vss}

T {180 um in four pieces, sets 250 nA at typical} 400 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 550 0 0 {name=R1 W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 520 0 0 {name=l29 lab=degen}
C {lab_pin.sym} 400 580 0 0 {name=l30 lab=degen1}
C {lab_pin.sym} 380 550 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 550 0 0 {name=R2 W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 520 0 0 {name=l32 lab=degen1}
C {lab_pin.sym} 600 580 0 0 {name=l33 lab=degen2}
C {lab_pin.sym} 580 550 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 550 0 0 {name=R3 W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 520 0 0 {name=l35 lab=degen2}
C {lab_pin.sym} 800 580 0 0 {name=l36 lab=degen3}
C {lab_pin.sym} 780 550 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 550 0 0 {name=R4 W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 520 0 0 {name=l38 lab=degen3}
C {lab_pin.sym} 1000 580 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 980 550 0 0 {name=l40 lab=vss}

T {vbn branch, contract diode} 1200 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP3 L=4 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 1220 30 0 1 {name=l43 lab=vbn}
C {lab_pin.sym} 1220 0 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MN3 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l45 lab=vbn}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 1220 330 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l48 lab=vss}

T {vbnc branch, quarter unit} 1400 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MP4 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} 1420 30 0 1 {name=l51 lab=vbnc}
C {lab_pin.sym} 1420 0 0 1 {name=l52 lab=vdd}
T {long diode pair, about 0.2 V above the cascode VGS} 1400 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MN4A L=12 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l53 lab=vbnc}
C {lab_pin.sym} 1380 300 0 0 {name=l54 lab=vbnc}
C {lab_pin.sym} 1420 330 0 1 {name=l55 lab=vbnc_stack}
C {lab_pin.sym} 1420 300 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MN4B L=12 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l57 lab=vbnc_stack}
C {lab_pin.sym} 1380 500 0 0 {name=l58 lab=vbnc}
C {lab_pin.sym} 1420 530 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1420 500 0 1 {name=l60 lab=vss}

T {vbpc branch, one unit into four stacks, so that vbpc reaches its level within a few us after power-down;
the OTA's mirror only wakes once the PMOS cascodes conduct, and its tail step then disturbs vbp.
Four narrow stacks, not one wide one, because the narrow devices' threshold sets vbpc's level.} 1600 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MP5A L=16 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l62 lab=vbpc}
C {lab_pin.sym} 1620 30 0 1 {name=l63 lab=vbpc_stack}
C {lab_pin.sym} 1620 0 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 150 0 0 {name=MP5B L=16 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 120 0 1 {name=l65 lab=vbpc_stack}
C {lab_pin.sym} 1580 150 0 0 {name=l66 lab=vbpc}
C {lab_pin.sym} 1620 180 0 1 {name=l67 lab=vbpc}
C {lab_pin.sym} 1620 150 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MN5 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l69 lab=vbpc}
C {lab_pin.sym} 1580 300 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 1620 330 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1620 300 0 1 {name=l72 lab=vss}

T {start-up sense, 26 nA up against 13 nA down} 0 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP6 L=4 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l74 lab=vbp}
C {lab_pin.sym} 20 830 0 1 {name=l75 lab=sense}
C {lab_pin.sym} 20 800 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MN6 L=16 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l77 lab=sense}
C {lab_pin.sym} -20 1000 0 0 {name=l78 lab=vbn}
C {lab_pin.sym} 20 1030 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l81 lab=sense}
C {lab_pin.sym} 180 1000 0 0 {name=l82 lab=pd}
C {lab_pin.sym} 220 1030 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 220 1000 0 1 {name=l84 lab=vss}

T {kick = NOR(sense, pd)} 400 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MP8 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 380 800 0 0 {name=l86 lab=pd}
C {lab_pin.sym} 420 830 0 1 {name=l87 lab=nor_stack}
C {lab_pin.sym} 420 800 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 950 0 0 {name=MP9 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 920 0 1 {name=l89 lab=nor_stack}
C {lab_pin.sym} 380 950 0 0 {name=l90 lab=sense}
C {lab_pin.sym} 420 980 0 1 {name=l91 lab=kick}
C {lab_pin.sym} 420 950 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MN8 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l93 lab=kick}
C {lab_pin.sym} 580 1000 0 0 {name=l94 lab=sense}
C {lab_pin.sym} 620 1030 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 620 1000 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MN9 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l97 lab=kick}
C {lab_pin.sym} 780 1000 0 0 {name=l98 lab=pd}
C {lab_pin.sym} 820 1030 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 820 1000 0 1 {name=l100 lab=vss}
T {start-up injector} 1000 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MN10 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l101 lab=vbp}
C {lab_pin.sym} 980 1000 0 0 {name=l102 lab=kick}
C {lab_pin.sym} 1020 1030 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1020 1000 0 1 {name=l104 lab=vss}

T {power-down clamps} 1200 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MP11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1180 800 0 0 {name=l106 lab=pdb}
C {lab_pin.sym} 1220 830 0 1 {name=l107 lab=vbp}
C {lab_pin.sym} 1220 800 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=MP12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1380 800 0 0 {name=l110 lab=pdb}
C {lab_pin.sym} 1420 830 0 1 {name=l111 lab=vbpc}
C {lab_pin.sym} 1420 800 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MN13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l113 lab=vbn}
C {lab_pin.sym} 1180 1000 0 0 {name=l114 lab=pd}
C {lab_pin.sym} 1220 1030 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1220 1000 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=MN14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l117 lab=vbnc}
C {lab_pin.sym} 1380 1000 0 0 {name=l118 lab=pd}
C {lab_pin.sym} 1420 1030 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1420 1000 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=MN15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l121 lab=gate}
C {lab_pin.sym} 1580 1000 0 0 {name=l122 lab=pd}
C {lab_pin.sym} 1620 1030 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1620 1000 0 1 {name=l124 lab=vss}

T {wire loads until drawn} 1800 -100 0 0 0.2 0.2 {}
C {capa.sym} 1800 0 0 0 {name=CW1 value=5f m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l125 lab=vbp}
C {lab_pin.sym} 1800 30 0 0 {name=l126 lab=vss}
C {capa.sym} 1900 0 0 0 {name=CW2 value=5f m=1}
C {lab_pin.sym} 1900 -30 0 0 {name=l127 lab=vbn}
C {lab_pin.sym} 1900 30 0 0 {name=l128 lab=vss}
C {capa.sym} 2000 0 0 0 {name=CW3 value=4f m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l129 lab=vbnc}
C {lab_pin.sym} 2000 30 0 0 {name=l130 lab=vss}
C {capa.sym} 2100 0 0 0 {name=CW4 value=4f m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l131 lab=vbpc}
C {lab_pin.sym} 2100 30 0 0 {name=l132 lab=vss}
C {capa.sym} 2200 0 0 0 {name=CW5 value=5f m=1}
C {lab_pin.sym} 2200 -30 0 0 {name=l133 lab=gate}
C {lab_pin.sym} 2200 30 0 0 {name=l134 lab=vss}
C {capa.sym} 1800 200 0 0 {name=CW6 value=3f m=1}
C {lab_pin.sym} 1800 170 0 0 {name=l135 lab=degen}
C {lab_pin.sym} 1800 230 0 0 {name=l136 lab=vss}
C {capa.sym} 1900 200 0 0 {name=CW7 value=2f m=1}
C {lab_pin.sym} 1900 170 0 0 {name=l137 lab=degen1}
C {lab_pin.sym} 1900 230 0 0 {name=l138 lab=vss}
C {capa.sym} 2000 200 0 0 {name=CW8 value=2f m=1}
C {lab_pin.sym} 2000 170 0 0 {name=l139 lab=degen2}
C {lab_pin.sym} 2000 230 0 0 {name=l140 lab=vss}
C {capa.sym} 2100 200 0 0 {name=CW9 value=2f m=1}
C {lab_pin.sym} 2100 170 0 0 {name=l141 lab=degen3}
C {lab_pin.sym} 2100 230 0 0 {name=l142 lab=vss}
C {capa.sym} 2200 200 0 0 {name=CW10 value=1f m=1}
C {lab_pin.sym} 2200 170 0 0 {name=l143 lab=vbnc_stack}
C {lab_pin.sym} 2200 230 0 0 {name=l144 lab=vss}
C {capa.sym} 1800 400 0 0 {name=CW11 value=1f m=1}
C {lab_pin.sym} 1800 370 0 0 {name=l145 lab=vbpc_stack}
C {lab_pin.sym} 1800 430 0 0 {name=l146 lab=vss}
C {capa.sym} 1900 400 0 0 {name=CW12 value=2f m=1}
C {lab_pin.sym} 1900 370 0 0 {name=l147 lab=sense}
C {lab_pin.sym} 1900 430 0 0 {name=l148 lab=vss}
C {capa.sym} 2000 400 0 0 {name=CW13 value=1f m=1}
C {lab_pin.sym} 2000 370 0 0 {name=l149 lab=nor_stack}
C {lab_pin.sym} 2000 430 0 0 {name=l150 lab=vss}
C {capa.sym} 2100 400 0 0 {name=CW14 value=2f m=1}
C {lab_pin.sym} 2100 370 0 0 {name=l151 lab=kick}
C {lab_pin.sym} 2100 430 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=MP5A2 L=16 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l1000 lab=vdd}
C {lab_pin.sym} 2680 0 0 0 {name=l1001 lab=vbpc}
C {lab_pin.sym} 2720 30 0 1 {name=l1002 lab=vbpc_stack2}
C {lab_pin.sym} 2720 0 0 1 {name=l1003 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2700 150 0 0 {name=MP5B2 L=16 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 120 0 1 {name=l1004 lab=vbpc_stack2}
C {lab_pin.sym} 2680 150 0 0 {name=l1005 lab=vbpc}
C {lab_pin.sym} 2720 180 0 1 {name=l1006 lab=vbpc}
C {lab_pin.sym} 2720 150 0 1 {name=l1007 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2850 0 0 0 {name=MP5A3 L=16 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2870 -30 0 1 {name=l1008 lab=vdd}
C {lab_pin.sym} 2830 0 0 0 {name=l1009 lab=vbpc}
C {lab_pin.sym} 2870 30 0 1 {name=l1010 lab=vbpc_stack3}
C {lab_pin.sym} 2870 0 0 1 {name=l1011 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2850 150 0 0 {name=MP5B3 L=16 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2870 120 0 1 {name=l1012 lab=vbpc_stack3}
C {lab_pin.sym} 2830 150 0 0 {name=l1013 lab=vbpc}
C {lab_pin.sym} 2870 180 0 1 {name=l1014 lab=vbpc}
C {lab_pin.sym} 2870 150 0 1 {name=l1015 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MP5A4 L=16 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l1016 lab=vdd}
C {lab_pin.sym} 2980 0 0 0 {name=l1017 lab=vbpc}
C {lab_pin.sym} 3020 30 0 1 {name=l1018 lab=vbpc_stack4}
C {lab_pin.sym} 3020 0 0 1 {name=l1019 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 150 0 0 {name=MP5B4 L=16 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 120 0 1 {name=l1020 lab=vbpc_stack4}
C {lab_pin.sym} 2980 150 0 0 {name=l1021 lab=vbpc}
C {lab_pin.sym} 3020 180 0 1 {name=l1022 lab=vbpc}
C {lab_pin.sym} 3020 150 0 1 {name=l1023 lab=vdd}
