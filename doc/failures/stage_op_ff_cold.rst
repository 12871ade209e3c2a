Stage operating point lost at ff_cold after the reset resize
============================================================

Once the p1 reset switches were widened, the plain ``op`` at the start of the stage and settle
decks no longer converged at ff_cold: dynamic gmin, true gmin and source stepping all failed, and
ngspice's transient fallback stopped on a small timestep. The decks read vcmb and VCM from that
operating point to set the CMFB's starting charge, so both runs at ff_cold gave no figure and the
CI run failed on the rows function, settling, bad_codes, p1_reset, ocm_drift and
settled_residue there. The transient that followed, whose own starting point holds cmc and both
outputs by ``.ic``, converged at the same corner.

The decks now take vcmb and VCM from the starting point of a one-step transient (``tran 1p 1p``)
with the same ``.ic``, and no plain operating point is solved. With that change the stage at
ff_cold gives 1.75 mV of residue error and 0.38 mV of reset residue, and the settle deck 0.017 mV
(``signoff sim signoff/cromdac.toml stage --corner ff_cold`` and ``settle --corner
ff_cold,ss_hot``, extracted core).
