v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tw_bias: weak-inversion beta multiplier, K = 4, unit 250 nA PTAT} -440 -330 0 0 0.3 0.3 {}
T {vbn: gate of a diode nfet W=2 L=4 at one unit. vbp: gate of a diode pfet W=4 L=4 at one unit.
vbnc: gate of two stacked diode nfet W=0.42 L=12 at a quarter unit. It puts the sources of
the amplifier's nfet W=32 L=4 cascodes at 1 uA 0.25 V (slow) to 0.28 V (fast) above vss,
so its degenerated sinks stay saturated.
vbpc: gate of two stacked diode pfet W=0.42 L=16 at a quarter unit. It puts the drains of
pfet W=16 L=4 mirror devices under pfet W=16 L=2 cascodes at 1 uA 0.12 V (slow, 1.5 V, 0 C)
to 0.26 V (fast) below vdd.
With pd high vbn, vbnc sit at vss and vbp, vbpc at vdd.} -440 -290 0 0 0.2 0.2 {}
T {core mirror} 860 -60 0 0 0.2 0.2 {}
T {weak inversion, IC about 0.05} 560 320 0 0 0.2 0.2 {}
T {K = 4, four separate units} 560 300 0 0 0.2 0.2 {}
T {180 um in four pieces, sets 250 nA at typical} 620 680 0 0 0.2 0.2 {}
T {vbn branch, contract diode} 1620 -60 0 0 0.2 0.2 {}
T {vbnc branch, quarter unit} 2600 -60 0 0 0.2 0.2 {}
T {long diode pair, about 0.2 V above the cascode VGS} 2190 500 0 0 0.2 0.2 {}
T {vbpc branch, one unit into four stacks, so that vbpc reaches its level within a few us after power-down;
the OTA's mirror only wakes once the PMOS cascodes conduct, and its tail step then disturbs vbp.
Four narrow stacks, not one wide one, because the narrow devices' threshold sets vbpc's level.} 1760 -170 0 0 0.2 0.2 {}
T {power-down clamps} 1200 480 0 0 0.2 0.2 {}
C {iopin.sym} -440 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -440 900 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 100 0 0 {name=p3 lab=pd}
C {ipin.sym} -600 140 0 0 {name=p4 lab=pdb}
C {opin.sym} -600 180 0 0 {name=p5 lab=vbn}
C {opin.sym} -600 220 0 0 {name=p6 lab=vbp}
C {opin.sym} -600 260 0 0 {name=p7 lab=vbnc}
C {opin.sym} -600 300 0 0 {name=p8 lab=vbpc}
C {sky130_fd_pr/pfet_01v8.sym} 920 100 0 1 {name=MP1 L=4 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1060 100 0 0 {name=MP2 L=4 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1060 400 0 0 {name=MN1 L=2 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 400 0 1 {name=MN2A L=2 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 400 0 1 {name=MN2B L=2 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 1 {name=MN2C L=2 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 400 0 1 {name=MN2D L=2 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 540 540 0 1 {name=R1 W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 540 640 0 1 {name=R2 W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 540 740 0 1 {name=R3 W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 540 840 0 1 {name=R4 W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1640 100 0 0 {name=MP3 L=4 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 400 0 1 {name=MN3 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2620 100 0 0 {name=MP4 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2620 400 0 0 {name=MN4A L=12 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2620 520 0 0 {name=MN4B L=12 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1780 100 0 0 {name=MP5A L=16 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1780 220 0 0 {name=MP5B L=16 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 400 0 0 {name=MN5 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MP11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2440 100 0 0 {name=MP12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 400 0 0 {name=MN13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2760 520 0 0 {name=MN14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 400 0 0 {name=MN15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1940 100 0 0 {name=MP5A2 L=16 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1940 220 0 0 {name=MP5B2 L=16 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2100 100 0 0 {name=MP5A3 L=16 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2100 220 0 0 {name=MP5B3 L=16 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2260 100 0 0 {name=MP5A4 L=16 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2260 220 0 0 {name=MP5B4 L=16 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 480 0 0 {name=l4 lab=degen}
C {lab_pin.sym} 540 570 0 1 {name=l5 lab=degen1}
C {lab_pin.sym} 540 670 0 1 {name=l6 lab=degen2}
C {lab_pin.sym} 540 770 0 1 {name=l7 lab=degen3}
C {lab_pin.sym} 980 200 0 1 {name=l8 lab=vbp}
C {lab_pin.sym} 1080 200 0 1 {name=l9 lab=gate}
C {lab_pin.sym} 1660 200 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 1800 160 0 1 {name=l11 lab=vbpc_stack}
C {lab_pin.sym} 1960 160 0 1 {name=l12 lab=vbpc_stack2}
C {lab_pin.sym} 2120 160 0 1 {name=l13 lab=vbpc_stack3}
C {lab_pin.sym} 2280 160 0 1 {name=l14 lab=vbpc_stack4}
C {lab_pin.sym} 2460 290 0 1 {name=l15 lab=vbpc}
C {lab_pin.sym} 2640 200 0 1 {name=l16 lab=vbnc}
C {lab_pin.sym} 2640 460 0 1 {name=l17 lab=vbnc_stack}
C {lab_pin.sym} 540 400 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 660 400 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 780 400 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 900 400 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 560 540 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 560 640 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 560 740 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 560 840 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1620 100 0 0 {name=l27 lab=vbp}
C {lab_pin.sym} 2600 100 0 0 {name=l28 lab=vbp}
C {lab_pin.sym} 2640 400 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1800 220 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 280 100 0 0 {name=l37 lab=pdb}
C {lab_pin.sym} 2420 100 0 0 {name=l38 lab=pdb}
C {lab_pin.sym} 1400 400 0 0 {name=l39 lab=pd}
C {lab_pin.sym} 2740 520 0 0 {name=l40 lab=pd}
C {lab_pin.sym} 1220 400 0 0 {name=l41 lab=pd}
C {lab_pin.sym} 1960 220 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 2120 220 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2280 220 0 1 {name=l58 lab=vdd}
N 580 400 580 470 {lab=gate}
N 700 400 700 470 {lab=gate}
N 820 400 820 470 {lab=gate}
N 940 400 940 470 {lab=gate}
N 900 70 900 0 {lab=vdd}
N 1080 70 1080 0 {lab=vdd}
N 1080 430 1080 900 {lab=vss}
N 320 370 540 370 {lab=vbp}
N 540 370 660 370 {lab=vbp}
N 660 370 780 370 {lab=vbp}
N 780 370 900 370 {lab=vbp}
N 900 130 900 200 {lab=vbp}
N 900 200 900 370 {lab=vbp}
N 900 200 980 200 {lab=vbp}
N 980 200 980 100 {lab=vbp}
N 940 100 980 100 {lab=vbp}
N 980 100 1040 100 {lab=vbp}
N 1080 130 1080 200 {lab=gate}
N 1080 200 1080 250 {lab=gate}
N 1080 250 1080 300 {lab=gate}
N 1080 300 1080 370 {lab=gate}
N 1080 300 1040 300 {lab=gate}
N 1040 300 1040 400 {lab=gate}
N 1040 400 1040 470 {lab=gate}
N 1040 470 940 470 {lab=gate}
N 940 470 820 470 {lab=gate}
N 820 470 700 470 {lab=gate}
N 700 470 580 470 {lab=gate}
N 540 430 660 430 {lab=degen}
N 660 430 780 430 {lab=degen}
N 780 430 900 430 {lab=degen}
N 540 430 540 480 {lab=degen}
N 540 480 540 510 {lab=degen}
N 540 570 540 610 {lab=degen1}
N 540 670 540 710 {lab=degen2}
N 540 770 540 810 {lab=degen3}
N 540 870 540 900 {lab=vss}
N 320 70 320 0 {lab=vdd}
N 320 130 320 370 {lab=vbp}
N 1260 430 1260 900 {lab=vss}
N 1260 370 1260 250 {lab=gate}
N 1260 250 1080 250 {lab=gate}
N 1660 70 1660 0 {lab=vdd}
N 1660 430 1660 900 {lab=vss}
N 1800 430 1800 900 {lab=vss}
N 1660 130 1660 200 {lab=vbn}
N 1660 200 1660 250 {lab=vbn}
N 1660 250 1660 320 {lab=vbn}
N 1660 320 1660 370 {lab=vbn}
N 1660 320 1730 320 {lab=vbn}
N 1730 320 1730 400 {lab=vbn}
N 1700 400 1730 400 {lab=vbn}
N 1730 400 1760 400 {lab=vbn}
N 1440 430 1440 900 {lab=vss}
N 1440 370 1440 250 {lab=vbn}
N 1440 250 1660 250 {lab=vbn}
N 1800 70 1800 0 {lab=vdd}
N 1800 130 1800 160 {lab=vbpc_stack}
N 1800 160 1800 190 {lab=vbpc_stack}
N 1760 100 1760 220 {lab=vbpc}
N 1760 220 1760 290 {lab=vbpc}
N 1800 250 1800 290 {lab=vbpc}
N 1960 70 1960 0 {lab=vdd}
N 1960 130 1960 160 {lab=vbpc_stack2}
N 1960 160 1960 190 {lab=vbpc_stack2}
N 1920 100 1920 220 {lab=vbpc}
N 1920 220 1920 290 {lab=vbpc}
N 1960 250 1960 290 {lab=vbpc}
N 2120 70 2120 0 {lab=vdd}
N 2120 130 2120 160 {lab=vbpc_stack3}
N 2120 160 2120 190 {lab=vbpc_stack3}
N 2080 100 2080 220 {lab=vbpc}
N 2080 220 2080 290 {lab=vbpc}
N 2120 250 2120 290 {lab=vbpc}
N 2280 70 2280 0 {lab=vdd}
N 2280 130 2280 160 {lab=vbpc_stack4}
N 2280 160 2280 190 {lab=vbpc_stack4}
N 2240 100 2240 220 {lab=vbpc}
N 2240 220 2240 290 {lab=vbpc}
N 2280 250 2280 290 {lab=vbpc}
N 2460 70 2460 0 {lab=vdd}
N 1760 290 1800 290 {lab=vbpc}
N 1800 290 1920 290 {lab=vbpc}
N 1920 290 1960 290 {lab=vbpc}
N 1960 290 2080 290 {lab=vbpc}
N 2080 290 2120 290 {lab=vbpc}
N 2120 290 2240 290 {lab=vbpc}
N 2240 290 2280 290 {lab=vbpc}
N 2280 290 2460 290 {lab=vbpc}
N 2460 290 2460 130 {lab=vbpc}
N 1800 290 1800 370 {lab=vbpc}
N 2640 70 2640 0 {lab=vdd}
N 2640 550 2640 900 {lab=vss}
N 2640 130 2640 200 {lab=vbnc}
N 2640 200 2640 250 {lab=vbnc}
N 2640 250 2640 320 {lab=vbnc}
N 2640 320 2640 370 {lab=vbnc}
N 2640 320 2600 320 {lab=vbnc}
N 2600 320 2600 400 {lab=vbnc}
N 2600 400 2600 520 {lab=vbnc}
N 2640 430 2640 460 {lab=vbnc_stack}
N 2640 460 2640 490 {lab=vbnc_stack}
N 2780 550 2780 900 {lab=vss}
N 2780 490 2780 250 {lab=vbnc}
N 2780 250 2640 250 {lab=vbnc}
N 900 100 900 70 {lab=vdd}
N 1080 100 1080 70 {lab=vdd}
N 1080 400 1080 430 {lab=vss}
N 1660 100 1660 70 {lab=vdd}
N 1660 400 1660 430 {lab=vss}
N 2640 100 2640 70 {lab=vdd}
N 2640 520 2640 550 {lab=vss}
N 1800 100 1800 70 {lab=vdd}
N 1800 400 1800 430 {lab=vss}
N 320 100 320 70 {lab=vdd}
N 2460 100 2460 70 {lab=vdd}
N 1440 400 1440 430 {lab=vss}
N 2780 520 2780 550 {lab=vss}
N 1260 400 1260 430 {lab=vss}
N 1960 100 1960 70 {lab=vdd}
N 2120 100 2120 70 {lab=vdd}
N 2280 100 2280 70 {lab=vdd}
N -440 0 -320 0 {lab=vdd}
N -320 0 20 0 {lab=vdd}
N 20 0 320 0 {lab=vdd}
N 320 0 900 0 {lab=vdd}
N 900 0 1080 0 {lab=vdd}
N 1080 0 1660 0 {lab=vdd}
N 1660 0 1800 0 {lab=vdd}
N 1800 0 1960 0 {lab=vdd}
N 1960 0 2120 0 {lab=vdd}
N 2120 0 2280 0 {lab=vdd}
N 2280 0 2460 0 {lab=vdd}
N 2460 0 2640 0 {lab=vdd}
N 2640 0 2830 0 {lab=vdd}
N -440 900 -320 900 {lab=vss}
N -320 900 -180 900 {lab=vss}
N -180 900 20 900 {lab=vss}
N 20 900 160 900 {lab=vss}
N 160 900 320 900 {lab=vss}
N 320 900 540 900 {lab=vss}
N 540 900 1080 900 {lab=vss}
N 1080 900 1260 900 {lab=vss}
N 1260 900 1440 900 {lab=vss}
N 1440 900 1660 900 {lab=vss}
N 1660 900 1800 900 {lab=vss}
N 1800 900 2640 900 {lab=vss}
N 2640 900 2780 900 {lab=vss}
N 2780 900 2830 900 {lab=vss}
T {start-up: the kick injects into gate (MPK). Whenever MP1 carries less than half of MN1's current, as
while vbp is still high, MN10 pulls vbp down, kick or not.
It holds while MPS (MP1's current) outweighs MNS (MN1's) and MNG (vbn's): the loop's own ratio
MN2 over MN1 is 4 at zero current, 1 at the final current, 1.4 near 0.75 of it. MNH adds hysteresis
that still leaves a dead loop (ratio 4) reading as dead, so the kick returns if the bias is lost.
reset is high while pd is high or the kick holds, at vdd levels, for the qualifier's rst.} -440 1180 0 0 0.2 0.2 {}
T {MPS: 0.55 of MP1 (narrow W reads above 1/4), pull-up ~ unit current} -470 1436 0 0 0.14 0.14 {}
T {MNG: twice MN3, holds the kick until vbn carries its share} -470 1636 0 0 0.14 0.14 {}
T {MNS: 0.7 of MN1, same L, ends the kick near 0.75 of final} -470 1776 0 0 0.14 0.14 {}
T {MPC: clamp, sense high in power-down; L 0.15 so that its leak holds a dead loop at kick} -290 1436 0 0 0.14 0.14 {}
T {MNHS: hysteresis switch, on once the kick ends} -290 1636 0 0 0.14 0.14 {}
T {MNH: half of MNS, on MN1 like it, so a dead loop still reads as one} -290 1776 0 0 0.14 0.14 {}
T {MPA, MPB, MNA, MNB: NAND, L 0.5 for leakage} -110 1436 0 0 0.14 0.14 {}
T {MNA: NAND} -110 1636 0 0 0.14 0.14 {}
T {MNB: NAND} -110 1776 0 0 0.14 0.14 {}
T {MPB: NAND} 70 1436 0 0 0.14 0.14 {}
T {MPI, MNI: inverter for kick} 250 1436 0 0 0.14 0.14 {}
T {MNI: inverter} 250 1776 0 0 0.14 0.14 {}
T {MPK: injector into gate, 0.26 uA slow to about 1.3 uA fast} 430 1436 0 0 0.14 0.14 {}
T {MPD: as MPS, MP1's current for the catch-up} 610 1436 0 0 0.14 0.14 {}
T {MNQ: a quarter of MN1, pull on vbp stops once MP1 carries half of MN1} 610 1776 0 0 0.14 0.14 {}
T {MNQC: clamp, catch low in power-down} 790 1776 0 0 0.14 0.14 {}
T {MPQI, MNQI: inverter} 970 1436 0 0 0.14 0.14 {}
T {MNQI: inverter} 970 1776 0 0 0.14 0.14 {}
T {MN10: pull on vbp while MP1 is off, some uA} 1150 1636 0 0 0.14 0.14 {}
T {MN10B: no pull in power-down} 1150 1776 0 0 0.14 0.14 {}
T {MPR1, MPR2, MNR1, MNR2: reset = NAND(kickb, pdb)} 1330 1436 0 0 0.14 0.14 {}
T {MNR1: NAND} 1330 1636 0 0 0.14 0.14 {}
T {MNR2: NAND} 1330 1776 0 0 0.14 0.14 {}
T {MPR2: NAND} 1510 1436 0 0 0.14 0.14 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 1400 0 0 {name=MPS L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -400 1600 0 0 {name=MNG L=4 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -400 1740 0 0 {name=MNS L=2 W=14 nf=1 mult=1 ad=4.06 pd=28.58 as=4.06 ps=28.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -220 1400 0 0 {name=MPC L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -220 1600 0 0 {name=MNHS L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -220 1740 0 0 {name=MNH L=2 W=7 nf=1 mult=1 ad=2.03 pd=14.58 as=2.03 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -40 1400 0 0 {name=MPA L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -40 1600 0 0 {name=MNA L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -40 1740 0 0 {name=MNB L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 140 1400 0 0 {name=MPB L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 320 1400 0 0 {name=MPI L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 1740 0 0 {name=MNI L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 1400 0 0 {name=MPK L=16 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 680 1400 0 0 {name=MPD L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 1740 0 0 {name=MNQ L=2 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 1740 0 0 {name=MNQC L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1400 0 0 {name=MPQI L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1740 0 0 {name=MNQI L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1600 0 0 {name=MN10 L=2 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1740 0 0 {name=MN10B L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1400 0 0 {name=MPR1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1600 0 0 {name=MNR1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1740 0 0 {name=MNR2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1580 1400 0 0 {name=MPR2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 1400 0 0 {name=l101 lab=vbp}
C {lab_pin.sym} -380 1400 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} -420 1600 0 0 {name=l103 lab=vbn}
C {lab_pin.sym} -380 1600 0 1 {name=l104 lab=vss}
C {lab_pin.sym} -380 1670 0 1 {name=l105 lab=senselow}
C {lab_pin.sym} -420 1740 0 0 {name=l106 lab=gate}
C {lab_pin.sym} -380 1740 0 1 {name=l107 lab=vss}
C {lab_pin.sym} -380 1500 0 1 {name=l108 lab=sense}
C {lab_pin.sym} -240 1400 0 0 {name=l109 lab=pdb}
C {lab_pin.sym} -200 1400 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} -240 1600 0 0 {name=l111 lab=kickb}
C {lab_pin.sym} -200 1600 0 1 {name=l112 lab=vss}
C {lab_pin.sym} -200 1670 0 1 {name=l113 lab=hyst}
C {lab_pin.sym} -240 1740 0 0 {name=l114 lab=gate}
C {lab_pin.sym} -200 1740 0 1 {name=l115 lab=vss}
C {lab_pin.sym} -200 1500 0 1 {name=l116 lab=sense}
C {lab_pin.sym} -60 1400 0 0 {name=l117 lab=sense}
C {lab_pin.sym} -20 1400 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} -60 1600 0 0 {name=l119 lab=sense}
C {lab_pin.sym} -20 1600 0 1 {name=l120 lab=vss}
C {lab_pin.sym} -20 1670 0 1 {name=l121 lab=nand1}
C {lab_pin.sym} -60 1740 0 0 {name=l122 lab=pdb}
C {lab_pin.sym} -20 1740 0 1 {name=l123 lab=vss}
C {lab_pin.sym} -20 1500 0 1 {name=l124 lab=kickb}
C {lab_pin.sym} 120 1400 0 0 {name=l125 lab=pdb}
C {lab_pin.sym} 160 1400 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 160 1490 0 1 {name=l127 lab=kickb}
C {lab_pin.sym} 300 1400 0 0 {name=l128 lab=kickb}
C {lab_pin.sym} 340 1400 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 300 1740 0 0 {name=l130 lab=kickb}
C {lab_pin.sym} 340 1740 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 340 1470 0 1 {name=l132 lab=kick}
C {lab_pin.sym} 480 1400 0 0 {name=l133 lab=kickb}
C {lab_pin.sym} 520 1400 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 520 1490 0 1 {name=l135 lab=gate}
C {lab_pin.sym} 660 1400 0 0 {name=l136 lab=vbp}
C {lab_pin.sym} 700 1400 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 660 1740 0 0 {name=l138 lab=gate}
C {lab_pin.sym} 700 1740 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 700 1470 0 1 {name=l140 lab=catch}
C {lab_pin.sym} 840 1740 0 0 {name=l141 lab=pd}
C {lab_pin.sym} 880 1740 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 880 1650 0 1 {name=l143 lab=catch}
C {lab_pin.sym} 1020 1400 0 0 {name=l144 lab=catch}
C {lab_pin.sym} 1060 1400 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1020 1740 0 0 {name=l146 lab=catch}
C {lab_pin.sym} 1060 1740 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1060 1470 0 1 {name=l148 lab=catchb}
C {lab_pin.sym} 1200 1600 0 0 {name=l149 lab=catchb}
C {lab_pin.sym} 1240 1600 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 1240 1670 0 1 {name=l151 lab=pull}
C {lab_pin.sym} 1200 1740 0 0 {name=l152 lab=pdb}
C {lab_pin.sym} 1240 1740 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 1240 1510 0 1 {name=l154 lab=vbp}
C {lab_pin.sym} 1380 1400 0 0 {name=l155 lab=kickb}
C {lab_pin.sym} 1420 1400 0 1 {name=l156 lab=vdd}
C {lab_pin.sym} 1380 1600 0 0 {name=l157 lab=kickb}
C {lab_pin.sym} 1420 1600 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 1420 1670 0 1 {name=l159 lab=nand2}
C {lab_pin.sym} 1380 1740 0 0 {name=l160 lab=pdb}
C {lab_pin.sym} 1420 1740 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 1420 1500 0 1 {name=l162 lab=reset}
C {lab_pin.sym} 1560 1400 0 0 {name=l163 lab=pdb}
C {lab_pin.sym} 1600 1400 0 1 {name=l164 lab=vdd}
C {lab_pin.sym} 1600 1490 0 1 {name=l165 lab=reset}
C {lab_pin.sym} -440 1300 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} -440 1860 0 0 {name=l167 lab=vss}
C {opin.sym} -600 340 0 0 {name=p9 lab=reset}
N -380 1300 -380 1370 {lab=vdd}
N -380 1630 -380 1710 {lab=senselow}
N -380 1770 -380 1860 {lab=vss}
N -380 1430 -380 1570 {lab=sense}
N -200 1300 -200 1370 {lab=vdd}
N -200 1630 -200 1710 {lab=hyst}
N -200 1770 -200 1860 {lab=vss}
N -200 1430 -200 1570 {lab=sense}
N -20 1300 -20 1370 {lab=vdd}
N -20 1630 -20 1710 {lab=nand1}
N -20 1770 -20 1860 {lab=vss}
N -20 1430 -20 1570 {lab=kickb}
N 160 1300 160 1370 {lab=vdd}
N 160 1430 160 1490 {lab=kickb}
N 340 1300 340 1370 {lab=vdd}
N 340 1770 340 1860 {lab=vss}
N 340 1430 340 1710 {lab=kick}
N 520 1300 520 1370 {lab=vdd}
N 520 1430 520 1490 {lab=gate}
N 700 1300 700 1370 {lab=vdd}
N 700 1770 700 1860 {lab=vss}
N 700 1430 700 1710 {lab=catch}
N 880 1770 880 1860 {lab=vss}
N 880 1710 880 1650 {lab=catch}
N 1060 1300 1060 1370 {lab=vdd}
N 1060 1770 1060 1860 {lab=vss}
N 1060 1430 1060 1710 {lab=catchb}
N 1240 1630 1240 1710 {lab=pull}
N 1240 1770 1240 1860 {lab=vss}
N 1240 1570 1240 1510 {lab=vbp}
N 1420 1300 1420 1370 {lab=vdd}
N 1420 1630 1420 1710 {lab=nand2}
N 1420 1770 1420 1860 {lab=vss}
N 1420 1430 1420 1570 {lab=reset}
N 1600 1300 1600 1370 {lab=vdd}
N 1600 1430 1600 1490 {lab=reset}
N -440 1300 -380 1300 {lab=vdd}
N -440 1860 -380 1860 {lab=vss}
N -380 1300 -200 1300 {lab=vdd}
N -380 1860 -200 1860 {lab=vss}
N -200 1300 -20 1300 {lab=vdd}
N -200 1860 -20 1860 {lab=vss}
N -20 1300 160 1300 {lab=vdd}
N -20 1860 160 1860 {lab=vss}
N 160 1300 340 1300 {lab=vdd}
N 160 1860 340 1860 {lab=vss}
N 340 1300 520 1300 {lab=vdd}
N 340 1860 520 1860 {lab=vss}
N 520 1300 700 1300 {lab=vdd}
N 520 1860 700 1860 {lab=vss}
N 700 1300 880 1300 {lab=vdd}
N 700 1860 880 1860 {lab=vss}
N 880 1300 1060 1300 {lab=vdd}
N 880 1860 1060 1860 {lab=vss}
N 1060 1300 1240 1300 {lab=vdd}
N 1060 1860 1240 1860 {lab=vss}
N 1240 1300 1420 1300 {lab=vdd}
N 1240 1860 1420 1860 {lab=vss}
N 1420 1300 1600 1300 {lab=vdd}
N 1420 1860 1600 1860 {lab=vss}
N 1600 1300 1700 1300 {lab=vdd}
N 1600 1860 1700 1860 {lab=vss}
