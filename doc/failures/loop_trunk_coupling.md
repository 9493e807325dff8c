# rfb loop slowed by its own trunks

With the first drawn tw_det extracted in the detector bench, the no-carrier settling of rfb, vdm and vdr into a 5 mV band after the release of pd took 9.03 us at typical, against 6.14 us with tw_det on its schematic without wire loads. The bench's margins and its no-carrier offset moved by less than 0.02 mV.

## Cause

The trunks of error and charge_gate ran side by side on metal3 from the lower edge to the PMOS region, and the extraction gave 22.7 fF between the two nets. error is the input of the loop's gain-of-four mirror and charge_gate its output, so the coupling acts as a Miller capacitance on the loop's fastest node, whose own capacitance is a few tens of fF.

## Fix

The error, charge_gate and level trunks now have a quiet net on either side (vss, rfb and pd), and trunks of inner nets run only over the span of their own buses. The coupling between error and charge_gate falls to 6.75 fF, most of it in the channel where their stripe buses meet beside the mirror, and the settling takes 7.07 us at typical.

## Figures

All come from `signoff sim signoff/teawake.toml detector --corner typical` on 2026-12-25, in a copy of the project whose configuration gives tw_det its layout key, with the extracted tw_ota and tw_det and the other blocks on their schematics. The capacitances come from the sign-off's extracted netlist of `signoff run signoff/tw_det.toml`.
