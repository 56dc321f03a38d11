Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases through it by hand and ran no simulation. A second reading of the plan later added the cases S1 to S3, a review of the first circuit and of the changed plan added C1 to C12, and a review of the drawn column's read added D1 to D7. D8 was found in the macro bench's waveforms while D2 was worked, and D9 in the macro bench's transient agreement after the column was redrawn compact. Each row gives the failing case, its severity, the fix, and the test or run that covers it. The status is *covered* when that test or run exists in the project and is run by ``make check``, and *open* otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - A native follower longer than 0.908 um has no model, so every deck with a column stops. Native bins of L 0.6 um and more set eta0 to zero.
     - serious
     - Every native has L = 0.9 um. The follower and its replica are three natives in series on one gate, for output resistance. The datasheet notes the missing DIBL.
     - supply bench at every corner (no model error), line_sensitivity rows
     - covered
   * - R2
     - Four replica inverters settle VMID with a time constant of several microseconds at ss_cold, so the first strobe sees VMID low.
     - serious
     - VMID and VPRE each come from 40 inverters of 24 unit pairs on one shared replica rail, with 1 pF each, and their PMOS are forward biased like the cells'.
     - wake bench (rail settling), wake_time and valid_bits rows of the macro bench at ss_cold
     - covered
   * - R3
     - Comparing every node with its value at the end of the read fails in every row, because strobes kick VMID and READ dips VVDD.
     - serious
     - Nodes are sampled 10 ns before each strobe and compared with their sample before the strobe of row 15.
     - tests/test_measure.py (kicks of known size, slow settling)
     - covered
   * - R4
     - A weak cell cannot move READ across VMID in 200 ns, so the previous row's level decides.
     - serious
     - PRE precharges every READ to VPRE for two cycles at the start of each row and through the wake wait, from a bank strong enough to absorb the READ lines' charge. Stage 3 is two stage-1 pairs in parallel. A row takes 8 cycles, 4 of them for evaluation.
     - flipped_bits rows at every corner
     - covered
   * - R5
     - At ff_hot the cells' current grows against the bleed and VVDD droops below 0.33 V.
     - serious
     - VR comes from 16 diodes of 0.42 um by 3 um, near 0.61 V at tt, and every column has a bleed at the replica density.
     - virtual_supply row at ff_hot, and the crossing of fast devices with high resistors at 70 C and 1.62 V (``make crossings``)
     - covered
   * - R6
     - The operating point of the macro bench is taken with EN low, so its fingerprint never matches the awake transient, and a latch may start metastable.
     - moderate
     - The fingerprint comes from an operating point with EN high. EN_B forces the latch output low. Idle current is taken from the transient, 1 us after EN falls.
     - macro bench at ff_hot (powered_down_current), fingerprint check in every macro run
     - covered
   * - R7
     - A model that decides from (VM1 - V2)/(1 + A2) disagrees with the circuit for about 2% of cells.
     - moderate
     - The model refers each decision through all three stage voltages and VMID of the same operating point, so its sign is always the operating point's own.
     - ``tests/test_model.py`` (the case above must give 0), model_key_against_read_bits printed by every macro run
     - covered
   * - R8
     - Decks that instantiate other devices first draw another die.
     - moderate
     - Every deck that reads a die instantiates akaveil_macro first. The macro bench prints a fingerprint from its awake operating point, compares 19 nodes of its transient with that operating point within 5 mV, and at tt holds the operating point to the enrolled fingerprint within 0.1 mV. The reference bench holds the reference and bias tree alone and says so.
     - macro bench, key_typical row
     - covered
   * - R9
     - The macro transient may not fit the CPU budget of CI.
     - serious
     - The transient uses the KLU solver. The CPU time of each macro run, of its three operating points and of its one-cell deck is printed. A macro run takes about 20.5 CPU minutes on the extracted column, over the 15-minute budget, and the closing note of each change records the wall time of a whole CI run.
     - tran_cpu_s, op_cpu_s and cell_cpu_s of every macro run
     - covered
   * - R10
     - Latch and array currents exceed their shares of the budget.
     - moderate
     - At most 45 fJ a decision and 7.8 nA a cell, with the active window from EN rising to EN falling.
     - the five block-current stretch rows at tt
     - covered
   * - S1
     - Row 0 is strobed while stage 2 of a cell is still slewing, the latch stores the start-up state at full rail, and the bit counts as valid.
     - serious
     - A bit is valid only if it also matches the sign of its stage-3 output against VMID at the awake operating point, for every cell more than 50 mV from VMID.
     - tests/test_measure.py (operating-point rule), valid_bits rows
     - covered
   * - S2
     - The layout matches cell to cell but not stage 1 to stage 2 inside a cell, so a systematic offset biases every key.
     - serious
     - Stages 1 and 2 are drawn as a matched pair, with the same size, orientation, load, well-edge distance and neighbours.
     - ``layout/check_pairs.py``, run by ``make layout`` in CI, fails where the two stages of any cell differ
     - covered
   * - S3
     - The model reads each stage voltage from the operating point of the simulated die, so model_agreement passes by construction and says nothing of other dies.
     - moderate
     - Each cell of 10,000 model dies draws its typical and corner margins as one pair from the pairs measured on the simulated die, so its drift between corners goes with it, and that path is held to the same 2-point limit.
     - population_agreement row of ``signoff/akaveil.toml`` at every corner, ``tests/test_model.py``
     - covered
   * - C1
     - At ss, 0 C a unit inverter carries 4 to 16 pA, so the stage-1 nodes settle with a time constant near 10 us and the read returns the start-up state.
     - serious
     - Every cell PMOS sits in the n-well VNW, forward biased by 0.2 to 0.33 V, and VVDD sits near 0.66 V at ss_cold. The cell NMOS stays at 0.15 um (see the note on forward-biased cells).
     - settling bench at every corner, wake_time, valid_bits and flipped_bits rows at ss_cold
     - covered
   * - C2
     - With 0.29 V of forward bias the plan's own figures give 6.2 to 7.0 us from EN to the first row at ss_cold.
     - serious
     - The one-cell bench chose the cell, and the wake wait was lengthened to 42 cycles. The ss_cold rows stay open until a measured design closes them.
     - wake_time, valid_bits and flipped_bits rows at ss_cold
     - covered
   * - C3
     - VPRE on its own replica rail sits 3 to 5 mV from VMID, which a weak cell cannot cross in time.
     - serious
     - VMID and VPRE come from identical banks on one replica rail. A bit of a marginal cell is not judged.
     - VPRE-to-VMID rule of valid_bits, tests/test_measure.py
     - covered
   * - C4
     - A replica of one native and one diode gives a common offset of 5 mV or more, so a die exceeds 0.70 V at ss_cold.
     - moderate
     - The replica holds 24 natives and 16 diodes, and the nominal VVDD at ss_cold is about 0.66 V.
     - virtual_supply rows at ss_cold on both dies, crossing of slow devices with low resistors at 1.98 V
     - covered
   * - C5
     - A trip-point bank alone charges the 5 pF of wells in about 2.8 us at ss_cold.
     - moderate
     - A small bank sets the target and a native follower with a sink from the reference drives VNW.
     - wake bench, VNW in the settling rule of valid_bits
     - covered
   * - C6
     - The raised rail and the forward bias raise the array current, and the shares at tt no longer add up.
     - moderate
     - The shares are printed by the macro bench, and the total is held to the specification's 20 uA.
     - active_current row and the five block-current stretch rows
     - covered
   * - C7
     - With VNW 7 mV low, every stage-1 node lags its stage-2 trip point in one direction while VMID looks settled.
     - moderate
     - VNW is sampled with the other rails, held to the same 1% window and printed with the fingerprint.
     - tests/test_measure.py (VNW out of its window), macro bench
     - covered
   * - C8
     - VPRE moves 4 to 7 mV with each row's pattern, and a rule that compares with row 15 alone failed four whole rows on one die.
     - serious
     - VPRE is sampled before each PRE fall against VMID, and every node is compared with the median of rows 8 to 15.
     - tests/test_measure.py (outlier reference row, VPRE window in both signs)
     - covered
   * - C9
     - The stage-3 output sits at a rail for offsets of about 1 mV, so a 50 mV rule on it exempts almost no cell.
     - serious
     - A cell is marginal when its stage-1 offset, (VM1 - V2)/(1 + A) with A from a one-cell deck, is below three times its .noise estimate. Every other cell must read its operating point's sign.
     - tests/test_measure.py (cells on both sides of the bound), valid_bits rows
     - covered
   * - C10
     - VVDD overshoots its final value at wake and the stage-1 nodes follow it.
     - moderate
     - Wake boosts on VBIAS and VBLEED that end below the final values. VBIAS and VVDD still overshoot, which the wake bench prints against the 5 mV budget.
     - wake bench (stretch rows rail_overshoot_budget and rail_settle_budget)
     - covered
   * - C11
     - The fingerprint tolerance of 0.1 mV between transient and operating point is below ngspice's own.
     - moderate
     - 20 nodes (three VM1, 16 VVDD and VNW) within 5 mV between transient and operating point, and 0.1 mV against the enrolled fingerprint at tt.
     - every macro run, key_typical row
     - covered
   * - C12
     - The native bins of 0.6 um and longer hold no DIBL, so the simulated line sensitivity may be optimistic.
     - moderate
     - One supply run with every native at 0.5 um bounds the figure (see the note on the native follower), and the datasheet is to give both.
     - supply run with 0.5 um natives, recorded in the note on the native follower
     - covered
   * - D1
     - The drawn latch couples READ to its strobe inverter's output by 2.6 fF and VMIDL not at all, so every strobe pulls READ about 60 mV below VMIDL and weak 1 cells read 0.
     - serious
     - The READ bus runs between VSS shields with the VMIDL link beside it, clear of every clocked link, and the input tracks lie beyond the clock stubs. READ and VMIDL must couple to every net that moves at a PRE, ROW or STROBE edge within 0.1 fF of each other.
     - layout/check_coupling.py in make layout, read_kick stretch rows of the read bench, valid_bits and wake_time rows
     - covered
   * - D2
     - V2 is the slow node of the cell, and the settling budget watched VM1.
     - serious
     - The settling bench times V3 of four forced cells from EN (three times the noise and 3 mV against stage 3, each in both signs) and replaces the VM1 row. Every cell NMOS sits in an isolated p-well on VPW (0.34 to 0.38 V at ss_cold), drawn in a deep n-well. An equalizing switch and one stage-3 pair were tried on the settling bench and not built (see the note on stage 2 at ss_cold). A wake without overshoot was tried and made the cells later, so it was not kept. The budget is missed at ss_cold by 4.8 and 0.2 us.
     - settling bench at every corner (stage3_settle_budget stretch row), wake_time, valid_bits and flipped_bits rows at ss_cold, the macro bench's count of unsettled misreads
     - open
   * - D3
     - The precharge level depends on the previous row, because the READ lines share their charge with VPRE, and VPRE sat up to 9.9 mV below VMID.
     - moderate
     - VMIDL is precharged from VMID together with READ through a matched switch, and floats with it. VPRE and its bank are gone. ROW first rose with PRE, so that the row edge fell inside the precharge; it now rises as PRE falls (D8).
     - read bench (READ - VMIDL as PRE falls in every row), valid_bits rows
     - covered
   * - D4
     - A weak cell pulls READ too slowly for the read window with one stage-3 pair.
     - serious
     - Stage 3 keeps two pairs. The window is judged on the read bench from two cells forced by threshold shifts, one at three times its noise and one of 3 mV against a stage-3 trip point 10 mV away. The compact column cut READ's wiring from 38.5 to 18.8 fF, which raised the weak cell's pull.
     - forced_margin row of the read bench at ss_cold, CPU time of the macro bench in the simulation-time note
     - covered
   * - D5
     - With a sampled reference, the rule that VPRE lies within 2 mV of VMID judges nothing that the latch sees.
     - serious
     - A bit is invalid when READ lies more than 1 mV from VMIDL against its cell's operating point as PRE falls. VMID leaves the 1% median rule, which keeps VBP, VBIAS, VNW and every VVDD.
     - tests/test_measure.py (disturbed midpoint, 0.9 and 1.1 mV in both signs, judged against the cell)
     - covered
   * - D6
     - The marginal rule ignores the stage-3 trip point, so a cell whose stage 3 cancels its stage-1 offset counts as decided.
     - moderate
     - Where the operating point's V3 lies more than 10% of VVDD from both rails, the margin is referred through stage 3 as (V3 - VMID)/A^2.
     - tests/test_measure.py (cancelling stage-3 trip points with V3 linear and on a rail)
     - covered
   * - D7
     - The latch fault reruns the 20-minute macro bench twice in CI.
     - serious
     - The swapped latch inputs are aimed at read_misreads on the short read bench, which is met at every corner with VPW, so the fault counts.
     - fault entry of signoff/akaveil.toml, wall time of a clean-clone CI run
     - covered
   * - D8
     - Each precharge joins the 16 READ lines to the unbuffered VMID, and READ lines of cells that read 0 sit near 0 V, so VMID sags from 348 mV to 130 to 310 mV by the end of the precharge at ss_cold. The latch then decides at a common mode near 130 mV, where cells 31, 7.8 and 5.2 mV below VMIDL read 1, and the precharge level lies far from the cells' trip point. On the compact column the waveforms showed the larger part of the sag to come from the selected row: at row 0, with every READ line already at VMID, VMID fell from 347 to 236 mV in the 300 ns that ROW and PRE were both high, because the 16 selected cells drove it through their read lines. Cells whose stage-3 output sat at 24 to 107 mV then started at or below it and read against their operating point.
     - serious
     - ROW rises as PRE falls, so the precharge holds only the read lines' charge, which the VMID bank restores within the precharge (VMID within 10 mV of its level as PRE falls at ss_cold). A buffered midpoint, as the architecture describes for the bias tree, was not needed for this and is not built.
     - macro bench at every corner on both dies (valid_bits, model_agreement and population_agreement rows, and the count of settled cells read against their operating point), sequencer bench (ROW against PRE at every cycle)
     - covered
   * - D9
     - The compact column holds 173 fF of VNW and 59 fF of VPW a column, against 546 and 288 fF in the first drawing, while READ still couples 3.3 and 1.4 fF into them. The wells' followers pull up hard but down only through their bleed, so the read lines' swing at each row lifts the wells, and through them the bias tree. At ss_cold on die 2 every VVDD sat 5.4 to 5.8 mV above the operating point at row 15's capture, and the macro bench stopped on its 5 mV agreement check.
     - serious
     - MIM decoupling at the bias tree's VNW (2.96 pF) and VPW (1.97 pF), which gives back about the wells' former share of the read's kick. The 16 columns' wells then load the followers at wake with less than the first drawing did.
     - transient agreement of the macro bench at every corner (fingerprint_tran_op_mv), wake bench, wake_time rows
     - covered

