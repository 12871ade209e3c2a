Common mode still settling during the judged conversions
========================================================

The stage bench started with the CMFB's capacitors uncharged, so the output common mode began
near the supply and was still 58 mV above VCM when the first judged conversion started, drifting
another 60 mV while the 16 were judged. The switched-capacitor loop removes only about a third of
its error each cycle, so eight warm-up cycles cannot recover from a rail.

A first fix forced cmc to the replica level vcmb by ``.ic`` and let the outputs find their own
level. At ss_cold the replica is 74 mV off, so the sense capacitors started with 74 mV of error
and the output common mode still drifted by 6.1 mV between the first and the last judged
conversion (row ocm_drift, limit 5 mV). A second try trimmed cmc from two forced operating points
2 mV apart, but the second operating point did not converge at ss_cold.

What matters is the charge on the capacitors, not where cmc sits. After every p2 the refresh
capacitors hold VCM minus vcmb, and in p1 they sit across the sense capacitors. The stage and
settle benches now hold the outputs at VCM and cmc at vcmb in the starting operating point, which
puts exactly that voltage on both capacitor pairs, and let both go at t = 0. The loop then finds
its own level within the first p1. At ss_cold the drift is now -0.18 mV and the output common
mode ends 0.04 mV from VCM (``signoff sim signoff/cromdac.toml stage --corner ss_cold``,
schematic).
