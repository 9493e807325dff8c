# Real-number model

model/teawake.sv is a real-number SystemVerilog model of the macro, one decision per latch clock period. It instantiates rtl/qualifier.sv itself for the logic. The model bench (`signoff sim signoff/teawake.toml model`, tools/model_bench.py) takes every parameter from transistor runs of the same corner, simulates the model's threshold in Icarus, and runs a transistor threshold deck of its own beside it.

## Equations

At decision k, with the carrier peak A at rfin and the chopper phase p alternating from one decision to the next:

| Block | Equation | Parameter from |
| --- | --- | --- |
| detector | d(A) = vdm - vdr, linear in A squared between the staircase's points, d(0) the replica's offset | detector bench staircase, 14 steps from 10 to 70 mV |
| amplifier | y[k] = y[k-1] + (1 - rho) (d(A) + e_p - y[k-1]) | e_p from the offset bench's mid-phase samples, referred to the input |
| loop | rho = exp(-2 pi f_bw T), T = 2 us | f_bw from the loop bench's closed-loop bandwidth |
| noise | n[k] = rho n[k-1] + sqrt(1 - rho^2) s w[k], w from $dist_normal with a fixed seed | s from .noise at the latch inputs, over the gain |
| latch | dec = G (y[k] + n[k]) > v_trip | G from the offset bench, v_trip from the latch offset bench |
| qualifier | rtl/qualifier.sv on the falling edge of clk, reset by pd | the RTL itself |

The noise is an estimate. model/noise.sp runs .noise from 10 kHz to 100 MHz at the latch inputs, after the latch's input filters, with the detector driving tw_amp and the choppers held in phase c1. The band starts at 10 kHz because chopping moves the amplifier's 1/f noise out of the loop's band, which a static analysis would count in it. The detector's own 1/f noise below 10 kHz is left out too. The StrongARM's own noise is not in the model, since ngspice has no periodic noise analysis. The noise is correlated from one decision to the next through the loop's first-order band, which is how the qualifier sees it.

## Threshold agreement

The threshold is the rise of vdm above its no-field value where the decisions change, as the mean of the up and down ramps and of the two chopper phases. The transistors' figure comes from benches/threshold.sp with its ramp moved so that it is centred on the detector bench's threshold peak. The span in peak squared is the sign-off deck's, so the ramp's rate is the same at every corner. The model runs the same ramp in model/threshold_tb.sv and its decisions go through the same function of tools/decisions.py.
