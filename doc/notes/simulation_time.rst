Macro simulation time
=====================

With ngspice's default SPARSE solver, a 1 us piece of the macro transient took 89 s of CPU, 26 s of it in matrix factoring, which put the whole 13.6 us run near 20 CPU minutes. The KLU solver cut the factoring to 3.5 s for the same piece, and a whole tt run now takes about 10.5 CPU minutes. KLU breaks .noise, so only the transient and the operating point decks of the macro bench set it.

The figures in this note come from schematic runs of the macro transient at tt.

The read now lasts 24.7 us (a wake wait of 37 cycles and rows of 13), and every run simulates the extracted column with about 12,700 wiring capacitors. A macro transient takes 1090 to 1180 s of CPU and its operating point 33 to 38 s, about 19.5 CPU minutes a run against the 15 minutes that the plan's time budget allows, and each run holds 3.3 GB. ``make check`` therefore hands ``signoff run`` as many jobs as the memory holds at 4 GB a job (5 on a machine of 24 GB), because more such runs at once exhausted the memory and the kernel killed them.

These figures come from the extracted macro runs of 2026-12-22 (``make enroll`` at tt and one ``signoff sim`` at ss_cold and ff_hot, both fixed-seed dies).

