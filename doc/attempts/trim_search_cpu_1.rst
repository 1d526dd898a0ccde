Trim search CPU, attempt 1
==========================

Aim: at most 40 s of CPU a trim search, with the core extracted, and no
result moved by more than 0.1 uV.

Change (commit 06cc808): the search solved the middle code once, and every
later point of the same ngspice run started from that solution by
``.nodeset``, with the core string and its switch tree left free and the pnp
emitters set to their Vbe predicted at -40 C. The tolerance was tightened to
reltol 1e-6.

Result: at tt without mismatch, 17 s to 23 s of CPU, with every point solved
by Newton. In ``signoff run signoff/keelgap.toml -j 6`` at commit 8a7b296 the
nominal search failed at ss_hot (its first point fell to a transient
operating point), and 24 of the 30 tt samples failed on the sweep of a code
other than 16 at -40 C, so the trim rows were not measured.

Cause: at -40 C Newton also needs the switch tree's nodes near their own
code's values, and one run can hold only one set of nodesets.
