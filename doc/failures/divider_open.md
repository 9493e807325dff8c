# Feedback divider generated with a unit missing

The first tw_fb from its generator script dropped one of the 19 units between out and fb, which left the string open, so out ran to the rail. The cause was the loop range in tools/amp_schematics.py. The range is fixed, and the netlist is read after each generation.
