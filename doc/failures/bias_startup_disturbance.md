# Bias start-up disturbed by the amplifier

With the top current sources on vbp, the bias took 8.1 us to settle after power-down and 14.0 us after a supply ramp at slow, against 10 us. The sources' drains and the input pair's tail fall as the PMOS cascodes turn on, which happens only when vbpc has come down, about 8 us after release, and the step coupled into vbp.

The top sources now hang on a local diode fed by one vbn unit, and the vbpc branch in tw_bias carries one unit in place of a quarter, through four narrow stacks so that vbpc keeps its level. The startup bench reads 4.8 us after power-down and 0.95 us after the ramp at slow.

The figures come from `signoff sim` runs of the startup bench on the schematic on 2026-12-24, whose folders were not kept.
