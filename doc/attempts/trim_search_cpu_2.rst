Trim search CPU, attempt 2
==========================

Aim: as in attempt 1.

Change (commits 1eef85f and e82353d): each temperature sweep ran in its own
ngspice run, from its own code's 27 C solution for the tree and from the
middle code's -40 C solution for the rest, with a check point at 27 C that
must repeat the first run within 0.1 uV. The tolerance was tightened to
reltol 1e-7.

Result: ``signoff run signoff/keelgap.toml -j 8`` at commit e82353d ended
SIGNOFF PASS with samples at tt only, the 34 searches taking 19.4 s to 31.7 s
of CPU. With samples at every corner (``signoff run signoff/keelgap.toml -j
6`` at commit 6df1242), 22 of the 120 searches failed: 18 at their first
point, solved from 0 V, and 4 at the middle code's -40 C point, all at
ss_cold and ss_hot, with transient operating points.
