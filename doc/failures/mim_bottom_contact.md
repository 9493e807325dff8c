# Source capacitors shorted to vss by their top-plate wires

The source capacitors CD and CR are drawn as a 4 x 4 checkerboard of sixteen MIM units, each unit's top plate joined on metal4 to a vdm or vdr line in the column gap beside it. The first layout's LVS (`signoff extract signoff/tw_det.toml`, 2026-12-25) reported the ports vss and vdm, and vss and vdr, shorted on the substrate's net.

## Cause

The kit's MIM generator draws a metal4 strip with a via to the bottom plate along the right side of every unit, also with `bconnect 0`. The plate's extent had been read from the unit's metal4, which takes in that strip, so every unit wired to the gap on its right had its top-plate wire laid over its own bottom-plate contact, which is vss.

## Fix

The top plate's extent is read from its contact (mimcc), and each unit that is wired to its right gap is flipped sideways, so that its bottom-plate strip faces the other gap. The units keep one size and one orientation of their plates' edges to each line, and LVS now matches.
