Trim search CPU, attempt 3
==========================

Aim: as in attempt 1.

Change (commit a5e671d): a sample takes its first point from the same corner
without mismatch, the middle code's -40 C point is solved in its own run as a
seed for every sweep, and a seed that Newton and gmin stepping cannot solve is
taken from a transient with the supply ramped over 10 us, accepted only as a
seed and only when vbg regulates.

Result: ``signoff run signoff/keelgap.toml -j 8`` at commit a5e671d ended
SIGNOFF PASS with samples at every corner, in 13.6 minutes. Its 124 searches
took 23.2 s to 47.6 s of CPU, 30.8 s at the median. Six searches, all ss_cold
samples, took more than 40 s (40.6 s to 47.6 s), the slowest because its seed
needed the supply ramp.

Best figure: 47.6 s of CPU for the slowest search, 30.8 s at the median. The
aim is missed at ss_cold, where each point takes more Newton iterations.
Further time would come from fewer ngspice runs a search (each parses the
extracted core again, about 1.6 s), which needs nodesets that can change
within one run.
