Stage operating point at ss_cold with the bootstrap drivers
===========================================================

With the bootstrapped input switches and the matched replica, the stage bench's second transient
at ss_cold stopped with "Transient op failed, timestep too small" (``signoff sim
crossings/cromdac.toml stage``, commit 7a90b2e, extracted core). The first one-step transient, whose
starting point the deck reuses, had converged through dynamic gmin stepping.

Cause
-----

The decks start inside p1, where each boot capacitor sits between the input and the switch gates
with nothing at DC to set its charge: its top plate reaches vdd only through Mtop, whose gate is
the switch gate itself. The operating point then has to find the charge of two floating
capacitors beside the CMFB's, which the slow, cold corner did not manage.

Fix
---

The decks that start in p1 (stage and nyquist through ``benches/stage_fixture.spice``, settle,
the model's step deck and testgain) give the top plates and the switch gates 1.55 V and the bottom
plates 0.6 V in their ``.ic``, the charge of the last low ph1. The values are plain numbers,
because ngspice rejects a brace expression on a node two subcircuit levels down (".ic syntax
error"), and a gate net is named by the core's port (``xdut.bsp``), since the boot leaf's own
port name does not exist as a node. The stage bench at ss_cold then gave 1.30 mV.
