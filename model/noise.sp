teawake model noise: detector and amplifier .noise at the latch inputs, choppers static
* The rig's no-carrier tw_det drives tw_amp here, so the detector's own noise and
* its source impedances reach the amplifier as in the chain. ngspice has no periodic
* noise analysis, so this is an estimate with the choppers held in phase c1. The band
* starts at 10 kHz, because chopping moves the amplifier's 1/f noise above the loop's
* band, which a static analysis would count as in-band.
.include ../spice/tw_amp.spice
.include ../benches/amplifier_rig.spice
.options sparse

* chopper phase c1 held, through a driver's impedance
vc1source c1source 0 {vdd}
vc1bsource c1bsource 0 0
vc2source c2source 0 0
vc2bsource c2bsource 0 {vdd}
rc1 c1source c1 1k
cc1 c1 0 5f
rc1b c1bsource c1b 1k
cc1b c1b 0 5f
rc2 c2source c2 1k
cc2 c2 0 5f
rc2b c2bsource c2b 1k
cc2b c2b 0 5f

xamp vdd 0 pd pdb vbn vbp vbnc vbpc c1 c1b c2 c2b levelvdm levelvdr out tw_amp

* the latch's input filters, as in teawake.spice, and the latch's input capacitance
xfilterout out outlatch 0 sky130_fd_pr__res_high_po W=0.35 L=125
xfiltervdr levelvdr vdrlatch 0 sky130_fd_pr__res_high_po W=0.35 L=125
xholdout outlatch 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
xholdvdr vdrlatch 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
clatchp outlatch 0 20f
clatchn vdrlatch 0 20f

* .noise needs an input with an AC value; only the output noise is used
vnoise noisein 0 dc 0 ac 1
rnoise noisein 0 1k

* bias last, so that a change to it re-deals no other block's mismatch draws
xbias vdd 0 pd pdb vbn vbp vbnc vbpc biasreset tw_bias

.control
op
* latch inputs, over the decision band
noise v(outlatch, vdrlatch) vnoise dec 20 10k 100meg
setplot noise2
let latch_noise_uv = onoise_total * 1e6
set latch_noise = "$&latch_noise_uv"
* detector outputs alone, same band
noise v(levelvdm, levelvdr) vnoise dec 20 10k 100meg
setplot noise4
let detector_noise_uv = onoise_total * 1e6
echo "latch_noise_uv = $latch_noise"
echo "detector_noise_uv = $&detector_noise_uv"
.endc
.end
