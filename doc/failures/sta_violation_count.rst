OpenSTA crash on the violation counts
=====================================

The first timing script of ``flow/flow.py`` asked OpenSTA for the counts of slew, capacitance and
fanout violations (``sta::max_slew_violation_count`` and its two siblings) straight after reading
the design, the SPEF and the SDC. ``sta`` then ended on a segmentation fault (exit code -11)
before it printed any slack, at both corners, and the flow bench failed with no figure.

The counts read limits that OpenSTA sets up only when a check report has run. The script now
calls ``report_check_types -max_slew -max_capacitance -max_fanout -violators`` first and asks for
the counts after it, and the run of ``signoff sim signoff/cromdac.toml flow`` then printed setup
9.68 ns, hold 0.096 ns and 0 violations. A crash still fails the bench, because the script
requires both slack lines and the violation line in the log.
