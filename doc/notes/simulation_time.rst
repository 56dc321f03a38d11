Macro simulation time
=====================

With ngspice's default SPARSE solver, a 1 us piece of the macro transient took 89 s of CPU, 26 s of it in matrix factoring, which put the whole 13.6 us run near 20 CPU minutes. The KLU solver cut the factoring to 3.5 s for the same piece, and a whole tt run now takes about 10.5 CPU minutes. KLU breaks .noise, so only the transient and the operating point decks of the macro bench set it.

The figures in this note come from schematic runs of the macro transient at tt.

The read now lasts 24.7 us (a wake wait of 37 cycles and rows of 13), and every run simulates the extracted column with about 12,700 wiring capacitors. A macro transient takes 1090 to 1180 s of CPU and its operating point 33 to 38 s, about 19.5 CPU minutes a run against the 15 minutes that the plan's time budget allows, and each run holds 3.3 GB. ``make check`` therefore hands ``signoff run`` as many jobs as the memory holds at 4 GB a job (5 on a machine of 24 GB), because more such runs at once exhausted the memory and the kernel killed them.

These figures come from the extracted macro runs of 2026-12-22 (``make enroll`` at tt and one ``signoff sim`` at ss_cold and ff_hot, both fixed-seed dies).


The key model added two operating points of the awake macro (one supply step and one temperature step) and two one-cell decks to every macro run. Each operating point runs as a deck of its own, because a second ``op`` in one deck took ten times as long as the first, and its warnings broke into the first one's printed values. The three operating points take 87 to 111 s of CPU together, and a macro run now takes about 20.5 CPU minutes. One operating point of the macro also took ten times as long when ngspice ran without the start-up file that ``signoff`` gives it (``set ngbehavior=hsa``), so a bench that calls ngspice outside ``signoff`` must give it the same file.

The other benches are short. At each corner and die the supply bench takes about 2 CPU minutes for its seven DC points and the wake bench about 75 s, the reference and one-cell benches under 5 s each (measured at tt), and the sequencer's testbenches 0.3 s for all eight runs. The stock flow on the sequencer takes 250 to 270 s of CPU on two cores.

These figures come from the extracted macro runs of ``make corners`` on 2026-12-22 (the second run, with the model's final benches), the short benches in ``signoff sim`` runs of the same day, and the flow bench in a ``signoff sim`` run.

With the sampled reference the macro bench also saves V2 and V3 of every cell and READ, VMIDL and ROW of every column, so that a misread can be traced. A macro transient then took 972 to 1080 s of CPU and its operating points 87 to 98 s, about 18 to 20 CPU minutes a run, and each run still held 3.3 GB. ``make check`` now hands ``signoff run`` one job for each 3.5 GB of memory, six on a machine of 24 GB, so that the six macro runs of a sign-off run at once. The short read bench takes 49 to 53 s of CPU a run. These figures come from ``make corners`` and ``signoff sim`` runs of the read bench on 2026-12-22 (extracted column, both fixed-seed dies).
