# Metal2 notch between two vss pads on one trunk

The first full sign-off of the drawn tw_det (`signoff run signoff/tw_det.toml -j 2`, 2026-12-25) failed DRC with one metal2 spacing error in KLayout's deck (m2.2) and two in Magic's (met2.2), at (45.1, 35.66) on the vss trunk.

## Cause

A channel gives a net that has both stripes and gates in it two buses, one pitch of 0.5 um apart. In a sink channel the stripe bus and the gate bus of vss were neighbours, and each took a via to the vss trunk. The two via pads of 0.38 um were 0.12 um apart, which both decks count as a spacing error although both pads are vss.

## Fix

Where a net's second via lands on its trunk within 0.6 um of its first, metal2 fills the gap between the two pads. DRC is clean in both decks.
