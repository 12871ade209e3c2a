Test buffer bias lines and the bias block's reference devices
=============================================================

The first tbuf mirrored tbn and tbp straight into 8u/2u NMOS and 16u/2u PMOS units. The bias
block defines the lines differently: tbn sets 10 uA in a 1u/1u NMOS and tbp sets 10 uA in a
4u/1u PMOS. Mirrored directly, the buffer would have drawn about four times its current from the
NMOS side.

Each buffer now turns tbn and tbp into one 10 uA leg each and builds its own unit gate lines from
them. Only the two reference devices (MRN and MRP) depend on how the bias block defines the
lines, so a change there means resizing those two.
