teawake noise: amplifier input white noise at 500 kHz, .noise estimate with the choppers static
.include ../spice/tw_amp.spice

.include amplifier_rig.spice

.param vin=0.6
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

* noise is referred to vdm itself, so the source drives it directly; the replica's
* source impedance stays in the divider without its noise, which the detector bench carries
vdmsource vdm 0 dc {vin} ac 1
vdrsource vdrsource 0 {vin}
rdr vdrsource vdr 43k noisy=0
xcdr1 vdr 0 sky130_fd_pr__cap_mim_m3_1 W=75 L=75 MF=1 m=1

xamp vdd 0 pd pdb vbn vbp vbnc vbpc c1 c1b c2 c2b vdm vdr out tw_amp
clatchp out 0 20f
clatchn vdr 0 20f


* bias last, so that a change to it re-deals no other block's mismatch draws
xbias vdd 0 pd pdb vbn vbp vbnc vbpc biasreset tw_bias

.control
op
let level = v(levelvdr)
alterparam vin = $&level
reset
noise v(out, vdr) vdmsource lin 3 499k 501k 1
setplot noise1
let input_nv = inoise_spectrum[1] * 1e9
let output_uv = onoise_spectrum[1] * 1e6
let level_mv = op1.level * 1e3
print level_mv input_nv output_uv

* poly resistors must make noise: the share of the unit from fb to vdr, over the 2 kHz band
setplot noise2
let rg_nv = sqrt("inoise_total_r.xamp.xfb.xr10.rbody"^2 + "inoise_total_r.xamp.xfb.xr10.rhead"^2) / sqrt(2e3) * 1e9
print rg_nv
.endc
.end
