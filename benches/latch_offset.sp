teawake latch offset: input-referred trip point by binary search, one decision a step

vsupply vdd 0 {vdd}

* pd held low, one lclk edge at 0.3 us, both through a real source impedance
vpdsource pdsource 0 0
rpd pdsource pd 1k
cpd pd 0 5f
vclksource lclksource 0 pwl(0 0 0.3u 0 0.303u {vdd})
rclk lclksource lclk 1k
cclk lclk 0 5f

* inputs with the source impedances of out and vdr (75 um square MIM)
.param vmid=0.6 offset=0
vout outsource 0 {vmid+offset}
rout outsource out 10k
cout out 0 10p
vvdr vdrsource 0 {vmid}
rvdr vdrsource vdr 40k
cvdr vdr 0 11p

* the latch's input filters, as in teawake.spice
xfilterout out outlatch 0 sky130_fd_pr__res_high_po W=0.35 L=125
xfiltervdr vdr vdrlatch 0 sky130_fd_pr__res_high_po W=0.35 L=125
xholdout outlatch 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
xholdvdr vdrlatch 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1

xlatch vdd 0 pd outlatch vdrlatch lclk dec tw_latch
xload dec 0 0 vdd vdd decload sky130_fd_sc_hd__inv_1
cdec dec 0 10f

.save v(dec) v(vdd)

* The latch bench's step: a 1 ns largest step with trtol=1 gives the trip point of the
* 0.1 ns step within the search's 15 uV, where a 2 ns step moved it by up to 4 mV.
.options trtol=1

.control
let low = -15m
let high = 15m
let step = 0

* Each step halves the window around the trip point, so 11 steps give 15 uV.
while step < 11
  let middle = (low + high) / 2
  alterparam offset = $&middle
  reset
  tran 0.1n 0.45u 0 1n
  let half = v(vdd)[0] / 2
  meas tran decision find v(dec) at=0.44u
  if decision gt half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

let offset_mv = 1e3 * (low + high) / 2
echo "offset_mv = $&offset_mv"
rusage time
.endc
.end
