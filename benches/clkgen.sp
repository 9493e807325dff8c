teawake clkgen: chopper phases, dead time and current of tw_clkgen with tw_bias and its loads

* supplies, the clock and the latch on their own ammeters
vsupply vdd 0 {vdd}
vclock vdd vddclock 0
vlatch vdd vddlatch 0

* clk and pd through a real source impedance, clkg falls at 1.5 us + 2 us k
vclksource clksource 0 pulse(0 {vdd} 0.5u 3n 3n 0.997u 2u)
rclk clksource clk 1k
cclk clk 0 5f
vpdsource pdsource 0 pwl(0 {vdd} 2u {vdd} 2.003u 0 36u 0 36.003u {vdd})
rpd pdsource pd 1k
cpd pd 0 5f

* device under test and the bias that feeds it
xclock vddclock 0 clk pd vbn vbp pdb clkg lclk c1 c1b c2 c2b tw_clkgen

* latch on lclk, inputs near the detector level
vout outsource 0 0.605
rout outsource out 10k
cout out 0 10p
vvdr vdrsource 0 0.6
rvdr vdrsource vdr 40k
cvdr vdr 0 5p
xlatch vddlatch 0 pd out vdr lclk dec tw_latch
xdecload dec 0 0 vdd vdd decload sky130_fd_sc_hd__inv_1

* qualifier input bridge is ideal, so clkg carries its route alone
cqualifier clkg 0 10f

* three choppers of the amplifier, sizes as drawn in tw_ota, with their routes
.subckt chopper_load c1 c1b c2 c2b vdd vss
vin in 0 0.6
vfold fold 0 0.27
vmirror mirror 0 {vdd-0.1}
xin1 in c1 ga vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin2 in c1 gb vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin3 in c2 gb vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin4 in c2 ga vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdummy1 in c1b in vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdummy2 ga c1b ga vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdummy3 in c1b in vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdummy4 gb c1b gb vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdummy5 in c2b in vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdummy6 gb c2b gb vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdummy7 in c2b in vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdummy8 ga c2b ga vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cga ga 0 5p
cgb gb 0 5p
xdm1 fold c1 fa vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdm2 fold c1 fb vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdm3 fold c2 fb vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdm4 fold c2 fa vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc1 mirror c1b ma vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc2 mirror c1b mb vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc3 mirror c2b mb vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc4 mirror c2b ma vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cfa fa 0 50f
cfb fb 0 50f
cma ma 0 50f
cmb mb 0 50f
croute1 c1 0 20f
croute1b c1b 0 20f
croute2 c2 0 20f
croute2b c2b 0 20f
.ends chopper_load
xchoppers c1 c1b c2 c2b vdd 0 chopper_load

* delay stages: every pfet that the two stages hang from vdd
.save v(vdd) v(pd) v(clk) v(clkg) v(lclk) v(c1) v(c1b) v(c2) v(c2b) v(dec) i(vclock) i(vlatch)
.save v(vbp) v(xclock.s1) v(xclock.s2) v(xclock.d1) v(xclock.d2)
.save @m.xclock.xmpi1.msky130_fd_pr__pfet_01v8[id] @m.xclock.xmpi2.msky130_fd_pr__pfet_01v8[id]
.save @m.xclock.xmpd1.msky130_fd_pr__pfet_01v8[id] @m.xclock.xmpd2.msky130_fd_pr__pfet_01v8[id]
.save @m.xclock.xmpl1.msky130_fd_pr__pfet_01v8[id] @m.xclock.xmpl2.msky130_fd_pr__pfet_01v8[id]

* bias last, so that a change to it re-deals no other block's mismatch draws
xbias vdd 0 pd pdb vbn vbp vbnc vbpc biasreset tw_bias

.control
tran 0.5n 44u
let half = v(vdd)[0] / 2

* dead times over three chopper periods once the bias has settled
* Each window opens 1 us before a chopper edge.
let dead = vector(12)
let k = 0
while k < 3
  let tstart = 18.5u + 4u * k
  meas tran dead12 trig v(c1) val=$&half fall=1 td=$&tstart targ v(c2) val=$&half rise=1 td=$&tstart
  meas tran dead21 trig v(c2) val=$&half fall=1 td=$&tstart targ v(c1) val=$&half rise=1 td=$&tstart
  meas tran dead12b trig v(c1b) val=$&half rise=1 td=$&tstart targ v(c2b) val=$&half fall=1 td=$&tstart
  meas tran dead21b trig v(c2b) val=$&half rise=1 td=$&tstart targ v(c1b) val=$&half fall=1 td=$&tstart
  let dead[4*k] = dead12
  let dead[4*k+1] = dead21
  let dead[4*k+2] = dead12b
  let dead[4*k+3] = dead21b
  let k = k + 1
end
let dead_min_ns = 1e9 * minimum(dead)
let dead_max_ns = 1e9 * maximum(dead)

* currents over four whole chopper periods, then in power-down with clk running
let delay_current = @m.xclock.xmpi1.msky130_fd_pr__pfet_01v8[id] + @m.xclock.xmpi2.msky130_fd_pr__pfet_01v8[id]
+ + @m.xclock.xmpd1.msky130_fd_pr__pfet_01v8[id] + @m.xclock.xmpd2.msky130_fd_pr__pfet_01v8[id]
+ + @m.xclock.xmpl1.msky130_fd_pr__pfet_01v8[id] + @m.xclock.xmpl2.msky130_fd_pr__pfet_01v8[id]
meas tran delay_avg avg delay_current from=18u to=34u
meas tran clock_avg avg i(vclock) from=18u to=34u
meas tran latch_avg avg i(vlatch) from=18u to=34u
meas tran clock_pd avg i(vclock) from=38u to=44u
meas tran latch_pd avg i(vlatch) from=38u to=44u
let delay_na = 1e9 * abs(delay_avg)
let clock_na = 1e9 * clock_avg
let latch_na = 1e9 * latch_avg
let block_na = clock_na + latch_na
let block_pd_na = 1e9 * (clock_pd + latch_pd)

echo "dead_min_ns = $&dead_min_ns"
echo "dead_max_ns = $&dead_max_ns"
echo "delay_na = $&delay_na"
echo "clock_na = $&clock_na"
echo "latch_na = $&latch_na"
echo "block_na = $&block_na"
echo "block_pd_na = $&block_pd_na"
print dead
rusage time
.endc
.end
