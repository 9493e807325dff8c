teawake ota_gain: open-loop DC gain of the OTA core, biased by ideal currents into kit diodes
* The bias is the device stack of tw_bias fed by ideal currents at its 0.25 uA reference. The kind
* analog judges a row on extracted cells only, and tw_bias has no layout, so it stays out of this deck.
* Each bias voltage still follows its own device at every corner; the reference's own spread does not.

vsupply vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}

* chopper held in phase c1
vc1 c1 0 {vdd}
vc1b c1b 0 0
vc2 c2 0 0
vc2b c2b 0 {vdd}

* vbp: one 4/4 PMOS unit at the reference current
xbiasp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
ibiasp vbp 0 0.25u
* vbn: one 2/4 NMOS unit at the reference current
xbiasn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
ibiasn vdd vbn 0.25u
* vbnc: two stacked 0.42/12 NMOS at a quarter of the reference
xbiasnc1 vbnc vbnc stacknc 0 sky130_fd_pr__nfet_01v8 L=12 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xbiasnc2 stacknc vbnc 0 0 sky130_fd_pr__nfet_01v8 L=12 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
ibiasnc vdd vbnc 62.5n
* vbpc: four stacks of two 0.42/16 PMOS at the reference current
xbiaspc1 stackpc1 vbpc vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xbiaspc2 vbpc vbpc stackpc1 vdd sky130_fd_pr__pfet_01v8 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xbiaspc3 stackpc2 vbpc vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xbiaspc4 vbpc vbpc stackpc2 vdd sky130_fd_pr__pfet_01v8 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xbiaspc5 stackpc3 vbpc vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xbiaspc6 vbpc vbpc stackpc3 vdd sky130_fd_pr__pfet_01v8 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xbiaspc7 stackpc4 vbpc vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xbiaspc8 vbpc vbpc stackpc4 vdd sky130_fd_pr__pfet_01v8 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
ibiaspc vbpc 0 0.25u

* differential input about 0.59 V
vcm cm 0 0.59
vdiff diff 0 dc 0 ac 1
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

xota vdd 0 pd pdb vbn vbp vbnc vbpc c1 c1b c2 c2b inp inn out tw_ota
rload out load 10meg
vload load 0 0.59

.save v(out)

.control
* small-signal gain at 1 Hz about the operating point, far below the output pole
op
ac lin 1 1 1
let gain_db = db(v(out))
echo "gain_db = $&gain_db"
.endc

.end
