# Latch kickback rectified by the replica follower

At the fast corner a 50 mV burst gave no run of 32 decisions. The StrongARM's input pair kicks vdr at every evaluation, and the replica MR, a weak-inversion follower, rectifies that kick just as MD rectifies the carrier. vdr moved up by 2.2 to 2.6 mV, most of the 50 mV margin. The lvt input pair of W 48 L 1.5, chosen for the latch's offset, kicks harder than the first chain's W 32 L 1.

Both latch inputs now sit behind 500 kOhm of res_high_po and 2 pF of MIM, so the kick reaches vdr spread over a microsecond. At fast with 50 mV, vdm - vdr went from +0.06 mV to +2.6 mV, and the detect bench finds 32 decisions 69 us after the burst starts.

The figures come from ngspice runs of the wakeup deck at fast, cut to one release with the field held, on the schematic on 2026-12-24, in folders that were not kept, and from `signoff sim signoff/teawake.toml detect --corner fast` on the same day.

The filters are now 125 kOhm on each side with the same 2 pF, which puts the mid-phase sample back on the ripple's zero crossing ("Mid-phase samples at fast", fourth attempt). The kick then reaches vdr over about a quarter of a microsecond. In a hand-run chain deck at fast with no field, its DC effect on vdm - vdr grows from 0.023 to 0.047 mV, and the detect bench at fast still finds 32 decisions 69 us after the burst starts.
