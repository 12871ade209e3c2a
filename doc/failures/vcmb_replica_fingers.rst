vcmb replica off after the OTA was resized
==========================================

After the OTA's devices were widened, the replica in the bias cell was scaled to one tenth of an
OTA half by width, with single devices whose widths were not those of the OTA's fingers (for
example a 2.4 um tail replica against 2 um tail fingers). The replica's first-stage level rx then
sat 12 mV under x1 and vcmb came out 20 mV above the cmc that the output needs. A copy of the
loop bench's deck then put the static output common mode 33 mV off at ss_hot, where the bench
stops at 20 mV.

The tail, sinks, NMOS cascodes and PMOS cascodes are now split into fingers of the replica's own
width (20 x 2.4 um, 10 x 3.08 um, 10 x 2.4 um, 20 x 3.6 um with a two-finger replica). rx is
then within 1 mV of x1, and the loop bench's output common mode is within 6 mV of VCM at the four
corners of the locked configuration and within 11 mV at the crossings.
