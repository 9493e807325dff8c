v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tw_latch: PMOS-input StrongARM with a self-timed tail and reset, NMOS-set hold latch} -1000 -780 0 0 0.4 0.4 {}
T {Tail switch W 0.42 L 1, opened by tailgate once a decision is
made. Its small current leaves the tail at 1.2 to 1.3 V when
it opens, so the pair's channel charge, dumped by the mid-node
reset, falls from 0.79 to 0.11 pC a decision at fast. With the
W 2 L 0.5 switch of before, the tail still reached 1.5 V
before it opened.} 130 -490 0 0 0.2 0.2 {}
T {input pair, 72 um2 each. At 8 um2 the offset sigma was 3.9
mV, and 3.3 mV at 32 um2 in lvt. lvt because the inputs
sit near 0.6 V, where a regular pfet at slow and 1.5 V has
under 0.9 V against a threshold near 1.0 V.} -1060 -420 0 0 0.2 0.2 {}
T {regenerative PMOS pair, 2 um2 for
matching, L 0.5 for speed} -100 -230 0 0 0.2 0.2 {}
T {regenerative NMOS pair, 1 um2 for
matching, L 0.5 for speed} -100 80 0 0 0.2 0.2 {}
T {mid-node reset switches, minimum size} -1060 -190 0 0 0.2 0.2 {}
T {Output reset switches 2 um2. At minimum size their
mismatch set the offset at 1.8 V and above, 4.0 mV sigma
at typical and 6.6 mV at fast, against 2.2 and 2.7 mV now.} -1060 -100 0 0 0.2 0.2 {}
T {reset gate, high while lclk is low, in power-down, and once
slowdone has followed done down after a decision} 820 -495 0 0 0.2 0.2 {}
T {tail gate, opens the tail once
done falls, and in power-down} 1080 -335 0 0 0.2 0.2 {}
T {Decision detect, done precharged by a minimum pfet while lclk is low.
Only nfet gates sit on outp and outn, since the winning output stays
at the tail's 1.2 to 1.3 V once the tail opens, and a CMOS gate there
drew 54 nA of crowbar current at fast. Detect pair W 0.42 L 0.5, slow
enough that done falls once the outputs have parted.} 1360 175 0 0 0.2 0.2 {}
T {Hold latch set and cleared through nfets of W 1, which overpower
the keeper's pfet with the output near 1.2 V at slow. Equal loads
on outp and outn. pd clears dec through a third.} 1940 -520 0 0 0.2 0.2 {}
T {keeper pair of inv_1, the one on decb
drives dec and its load} 2040 -130 0 0 0.2 0.2 {}
C {iopin.sym} -1000 -640 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1000 -600 0 0 {name=p2 lab=vss}
C {ipin.sym} -1000 -560 0 0 {name=p3 lab=pd}
C {ipin.sym} -760 -270 0 0 {name=p4 lab=inp}
C {ipin.sym} -1000 -480 0 0 {name=p5 lab=inn}
C {ipin.sym} -1000 -520 0 0 {name=p6 lab=lclk}
C {opin.sym} 2600 -300 0 0 {name=p7 lab=dec}
C {sky130_fd_pr/pfet_01v8.sym} -20 -420 0 0 {name=MT L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -270 0 0 {name=M1 L=1.5 W=48 nf=4 mult=1 ad=6.96 pd=49.16 as=10.44 ps=73.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -270 0 1 {name=M2 L=1.5 W=48 nf=4 mult=1 ad=6.96 pd=49.16 as=10.44 ps=73.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -160 -130 0 1 {name=M3 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 160 -130 0 0 {name=M4 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -160 50 0 1 {name=M5 L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 50 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -380 -170 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 -170 0 1 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -560 -10 0 0 {name=M9 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 -10 0 1 {name=M10 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_stdcells/inv_1.sym} 900 -420 0 0 {name=xenable VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nand3_1.sym} 1120 -400 0 0 {name=xreset VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nand3_1.sym} 1120 -200 0 0 {name=xtail VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -280 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M12 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1660 0 0 1 {name=M13 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 1 {name=M15 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2460 0 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_stdcells/inv_1.sym} 2100 -300 0 0 {name=xdec VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 2100 -180 0 1 {name=xdecb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 0 -420 0 -450 {lab=vdd}
N -40 -420 -70 -420 {lab=tailgate}
C {lab_pin.sym} -70 -420 0 0 {name=l1 lab=tailgate}
C {lab_pin.sym} -180 -270 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 180 -270 0 0 {name=l3 lab=vdd}
N 220 -270 250 -270 {lab=inn}
C {lab_pin.sym} 250 -270 0 1 {name=l4 lab=inn}
C {lab_pin.sym} -180 -130 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -130 0 1 {name=l6 lab=vdd}
N -180 50 -180 80 {lab=vss}
N 180 50 180 80 {lab=vss}
N -360 -170 -360 -140 {lab=vss}
N -400 -170 -430 -170 {lab=reset}
C {lab_pin.sym} -430 -170 0 0 {name=l7 lab=reset}
N 360 -170 360 -140 {lab=vss}
N 400 -170 430 -170 {lab=reset}
C {lab_pin.sym} 430 -170 0 1 {name=l8 lab=reset}
N -540 -10 -540 20 {lab=vss}
N -580 -10 -610 -10 {lab=reset}
C {lab_pin.sym} -610 -10 0 0 {name=l9 lab=reset}
N 540 -10 540 20 {lab=vss}
N 580 -10 610 -10 {lab=reset}
C {lab_pin.sym} 610 -10 0 1 {name=l10 lab=reset}
N 0 -450 0 -500 {lab=vdd}
N 0 -390 0 -360 {lab=tail}
N 0 -360 0 -330 {lab=tail}
N -180 -330 0 -330 {lab=tail}
N 0 -330 180 -330 {lab=tail}
N -180 -330 -180 -300 {lab=tail}
N 180 -330 180 -300 {lab=tail}
C {lab_pin.sym} 0 -360 0 1 {name=l11 lab=tail}
N -760 -270 -220 -270 {lab=inp}
N -180 -240 -180 -200 {lab=midn}
N -180 -200 -180 -160 {lab=midn}
N -180 -200 -270 -200 {lab=midn}
N -270 -200 -360 -200 {lab=midn}
N 180 -240 180 -200 {lab=midp}
N 180 -200 180 -160 {lab=midp}
N 180 -200 270 -200 {lab=midp}
N 270 -200 360 -200 {lab=midp}
C {lab_pin.sym} -270 -200 0 0 {name=l12 lab=midn}
C {lab_pin.sym} 270 -200 0 1 {name=l13 lab=midp}
N -180 -100 -180 -40 {lab=outn}
N -180 -40 -180 20 {lab=outn}
N -180 -40 -460 -40 {lab=outn}
N -460 -40 -540 -40 {lab=outn}
N 180 -100 180 -40 {lab=outp}
N 180 -40 180 20 {lab=outp}
N 180 -40 460 -40 {lab=outp}
N 460 -40 540 -40 {lab=outp}
N -140 -130 -140 -70 {lab=outp}
N -140 -70 -140 -10 {lab=outp}
N -140 -10 -140 50 {lab=outp}
N 140 -130 140 -70 {lab=outn}
N 140 -70 140 -10 {lab=outn}
N 140 -10 140 50 {lab=outn}
N -140 -70 180 -40 {lab=outp}
N 140 -70 -180 -40 {lab=outn}
C {lab_pin.sym} -460 -40 0 0 {name=l14 lab=outn}
C {lab_pin.sym} 460 -40 0 1 {name=l15 lab=outp}
N -180 80 -180 150 {lab=vss}
N 180 80 180 150 {lab=vss}
N -360 -140 -360 150 {lab=vss}
N 360 -140 360 150 {lab=vss}
N -540 20 -540 150 {lab=vss}
N 540 20 540 150 {lab=vss}
N -540 150 540 150 {lab=vss}
N 860 -420 820 -420 {lab=pd}
C {lab_pin.sym} 820 -420 0 0 {name=l16 lab=pd}
N 940 -420 980 -420 {lab=enable}
N 980 -420 980 -400 {lab=enable}
N 980 -400 980 -380 {lab=enable}
N 980 -400 1060 -400 {lab=enable}
N 980 -380 980 -300 {lab=enable}
N 980 -300 980 -200 {lab=enable}
N 980 -200 1060 -200 {lab=enable}
C {lab_pin.sym} 980 -300 0 1 {name=l17 lab=enable}
N 1060 -440 1030 -440 {lab=lclk}
C {lab_pin.sym} 1030 -440 0 0 {name=l18 lab=lclk}
N 1060 -360 1030 -360 {lab=slowdone}
C {lab_pin.sym} 1030 -360 0 0 {name=l32 lab=slowdone}
N 1060 -240 1030 -240 {lab=lclk}
C {lab_pin.sym} 1030 -240 0 0 {name=l19 lab=lclk}
N 1060 -160 1030 -160 {lab=done}
N 1030 -160 1030 -100 {lab=done}
N 1030 -100 1420 -100 {lab=done}
N 1180 -400 1220 -400 {lab=reset}
C {lab_pin.sym} 1220 -400 0 1 {name=l20 lab=reset}
N 1180 -200 1220 -200 {lab=tailgate}
C {lab_pin.sym} 1220 -200 0 1 {name=l21 lab=tailgate}
N 1420 -280 1420 -310 {lab=vdd}
N 1380 -280 1350 -280 {lab=lclk}
C {lab_pin.sym} 1350 -280 0 0 {name=l22 lab=lclk}
N 1420 0 1420 30 {lab=vss}
N 1380 0 1350 0 {lab=outp}
C {lab_pin.sym} 1350 0 0 0 {name=l23 lab=outp}
N 1640 0 1640 30 {lab=vss}
N 1680 0 1710 0 {lab=outn}
C {lab_pin.sym} 1710 0 0 1 {name=l24 lab=outn}
N 1420 -310 1420 -500 {lab=vdd}
N 1420 -250 1420 -100 {lab=done}
N 1420 -100 1420 -30 {lab=done}
N 1420 -100 1540 -100 {lab=done}
N 1540 -100 1640 -100 {lab=done}
N 1640 -100 1640 -30 {lab=done}
C {lab_pin.sym} 1540 -100 3 1 {name=l25 lab=done}
N 1420 30 1420 150 {lab=vss}
N 1640 30 1640 150 {lab=vss}
N 2020 0 2020 30 {lab=vss}
N 1980 0 1950 0 {lab=outp}
C {lab_pin.sym} 1950 0 0 0 {name=l26 lab=outp}
N 2180 0 2180 30 {lab=vss}
N 2220 0 2250 0 {lab=outn}
C {lab_pin.sym} 2250 0 0 1 {name=l27 lab=outn}
N 2480 0 2480 30 {lab=vss}
N 2440 0 2410 0 {lab=pd}
C {lab_pin.sym} 2410 0 0 0 {name=l28 lab=pd}
N 2020 -30 2020 -180 {lab=decb}
N 2020 -180 2020 -240 {lab=decb}
N 2020 -240 2020 -300 {lab=decb}
N 2020 -300 2060 -300 {lab=decb}
N 2020 -180 2060 -180 {lab=decb}
N 2180 -30 2180 -180 {lab=dec}
N 2180 -180 2180 -300 {lab=dec}
N 2180 -300 2140 -300 {lab=dec}
N 2180 -180 2140 -180 {lab=dec}
N 2180 -300 2480 -300 {lab=dec}
N 2480 -300 2600 -300 {lab=dec}
N 2480 -30 2480 -300 {lab=dec}
C {lab_pin.sym} 2020 -240 0 0 {name=l29 lab=decb}
N 2020 30 2020 150 {lab=vss}
N 2180 30 2180 150 {lab=vss}
N 2480 30 2480 150 {lab=vss}
N 540 150 1420 150 {lab=vss}
N 1420 150 1680 150 {lab=vss}
N 1680 150 2020 150 {lab=vss}
N 2020 150 2180 150 {lab=vss}
N 2180 150 2480 150 {lab=vss}
N 0 -500 1420 -500 {lab=vdd}
C {lab_pin.sym} -60 -500 0 0 {name=l30 lab=vdd}
N -60 -500 0 -500 {lab=vdd}
C {lab_pin.sym} -600 150 0 0 {name=l31 lab=vss}
N -600 150 -540 150 {lab=vss}
T {Reset delay, 200 kOhm and 30 fF. The reset waits a few ns after
done falls, so that the winning output stays up while the hold
latch is written, and then clears the latch at mid-phase, 1 us
from either chopper transition. Reset at lclk falling put its kick
on the chopper transition, where the chopping turned it into 140 uV
of residual offset at fast. With no delay the hold latch lost
alternating decisions at every corner, and 50 kOhm still wrote them
all. The capacitor is charged once a cycle, so it is kept small.} 1760 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1780 -390 0 0 {name=RD W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 -290 0 0 {name=CD model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
N 1780 -420 1780 -450 {lab=done}
C {lab_pin.sym} 1780 -450 0 1 {name=l33 lab=done}
N 1780 -360 1780 -320 {lab=slowdone}
C {lab_pin.sym} 1780 -340 0 1 {name=l34 lab=slowdone}
N 1760 -390 1730 -390 {lab=vss}
C {lab_pin.sym} 1730 -390 0 0 {name=l35 lab=vss}
N 1780 -260 1780 -230 {lab=vss}
C {lab_pin.sym} 1780 -230 0 1 {name=l36 lab=vss}
T {Keeper, minimum nfets. It holds done low once the latch has
decided and lets go when lclk falls, so that no second
evaluation starts while lclk is high.} 1360 300 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1480 420 0 0 {name=xdoneb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_fd_pr/nfet_01v8.sym} 1640 400 0 0 {name=MK1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 490 0 0 {name=MK2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1440 420 1410 420 {lab=done}
C {lab_pin.sym} 1410 420 0 0 {name=l37 lab=done}
N 1520 420 1560 420 {lab=doneb}
N 1560 420 1560 400 {lab=doneb}
N 1560 400 1620 400 {lab=doneb}
C {lab_pin.sym} 1560 420 3 1 {name=l38 lab=doneb}
N 1660 370 1660 340 {lab=done}
C {lab_pin.sym} 1660 340 0 1 {name=l39 lab=done}
N 1660 430 1660 460 {lab=keep}
C {lab_pin.sym} 1660 445 0 1 {name=l40 lab=keep}
N 1660 400 1690 400 {lab=vss}
C {lab_pin.sym} 1690 400 0 1 {name=l41 lab=vss}
N 1620 490 1590 490 {lab=lclk}
C {lab_pin.sym} 1590 490 0 0 {name=l42 lab=lclk}
N 1660 490 1660 520 {lab=vss}
N 1660 520 1660 550 {lab=vss}
C {lab_pin.sym} 1660 550 0 1 {name=l43 lab=vss}
