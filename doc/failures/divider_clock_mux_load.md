# Divider lost clocks at slow behind the mux buffer

With a 64 um pair on the buffer's 5 GHz input and the 2.5 GHz tail at 1.8 mA, the overdrive bench at slow counted 33 instead of 92.8, and the divide bench at slow lost div8 edges when its largest step was 20 ps. The runs were `signoff sim signoff/slitone.toml overdrive --corner slow` and a copy of the divide deck at slow with its step raised from 4 ps to 20 ps, on 2026-12-24 near 22:40 UTC. Today's buffer passes the same two runs.

The idle pair's drains load the 2.5 GHz clock, and the divide deck's clock swing at slow fell from 0.494 V to 0.455 V a side, below what the drawn divider needs at ss and -40 C.

The 5 GHz pair is now 48 um, which still gives 0.46 V a side at 5.8 GHz at slow, and the 2.5 GHz tail is 38 units (1.9 mA) instead of 36. The overdrive bench at slow then counted 93 (error 0.2), and the divide deck at slow gave a swing of 0.488 V and a ratio of 7.9995 with no late edges.
