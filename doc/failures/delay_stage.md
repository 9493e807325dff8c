# Non-overlap delay too long and too hungry

The first current-starved delay stages in tw_clkgen gave a 70 ns dead time. Their starving devices were unit-sized (W=8 L=4), and the channel charge they put on the nodes beside the output tripled the delay, while the nfet's node was kicked below ground and fought the rising edge. Small starving devices placed next to the output bring the dead time to 20.5 to 20.7 ns at typical.

The stages then drew 42 nA at the fast corner against 50 nA, from crowbar current in the restoring inverter during the slow ramp. That inverter's pull-up is now limited by one vbp unit, which brings the stages to 23.6 nA at fast.

The figures before the fix come from `signoff sim` runs of the clkgen bench on the schematic while designing, on 2026-12-23, whose folders were not kept. The figures after it come from the CI sign-off run of 2026-12-24 on the schematic (`.ci/run` on a clean clone).
