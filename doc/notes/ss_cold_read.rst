Read at ss_cold
===============

At ss, 1.62 V and 0 C the macro reads a key that flips 78 and 101 bits of 256 against the typical read of the two dies, 106 and 144 bits are valid, and no row has all 16 bits valid, so wake_us reads the end of the read (11.4 us). The specification allows 12 flipped bits and 5 us, and asks for every bit valid.

The cause is the speed of the cells. At ss_cold, pfet_01v8 at 0.15 um is far into weak inversion at VVDD of 0.58 to 0.64 V, so a stage of the cell carries tens of pA at its trip point. Stage 2 then needs many microseconds to leave its start-up state, and the stage-3 PMOS of a cell that reads 1 moves READ by only about 20 mV in the 200 ns between PRE and STROBE. That is comparable to the residue of the precharge and the offset of the latch. Widening the cell does not help, because its capacitance grows with its current, and VVDD is already within 70 mV of the specification's 0.70 V at this corner.

Three attempts were run at ss_cold with both dies, all on the schematic:

1. VMID and VPRE from separate banks of 80 and 320 unit pairs. VMID settled too slowly and was 21% low at row 0, so nearly every bit read 1 (16 to 38 valid bits).
2. Identical banks of 960 unit pairs for VMID and VPRE, with PRE held through the wake wait and the latch isolated from the kick of its neighbours. 106 and 144 valid bits, ones fraction 0.85 and 0.77, 78 and 101 flips.
3. ROW raised with PRE, so that the row switch's charge went to VPRE. The cells then pulled VPRE down during the precharge, with 88 and 110 valid bits and ones fraction 0.25 and 0.19. This was reverted.

The first circuit kept the second attempt. The plan was then changed, and a fourth attempt built it: every cell PMOS forward biased from VNW (0.30 V at ss_cold), VVDD near 0.66 V at ss_cold, VMID and VPRE from identical banks of 960 unit pairs on one replica rail, wake boosts on VBIAS and VBLEED, and the read timing as parameters (see the note on forward-biased cells). The figures of this attempt, on both dies:

.. list-table::
   :header-rows: 1

   * - Column, timing (wait, precharge, evaluation)
     - Valid bits at ss_cold
     - Flips against tt
     - Wake at ss_cold (us)
   * - schematic, 42, 2, 4
     - 16 and 167
     - 8 and 8
     - 5.7 and 9.7
   * - extracted (first layout), 42, 2, 4
     - 0 and 0, every bit 1
     - not measured (the die check stopped the run)
     - no valid row
   * - extracted, 41, 3, 4
     - 38 and 71
     - not computed
     - no valid row
   * - extracted, 37, 3, 8
     - 62 and 64
     - 19 and 26
     - 10.1 and 25.7

On the schematic column the forward bias closed the flips at ss_cold (8 against 12), and the cells that still read against their operating point were weak ones whose stage-2 output had not reached its final value. On the drawn column 24 and 33 non-marginal cells read against their operating point, nearly all of them cells that should read 1 (ones fraction 0.38 and 0.39), and doubling the evaluation to 800 ns gained little.

These misreads were first put down to weak cells on the heavier drawn READ line. That was wrong. With READ and VMIDL saved in every column, 19 of 24 (seed 1) and 29 of 33 (seed 2) of them had READ above VMIDL by 4 to 57 mV 2 ns before the strobe and still read 0, because the drawn latch kicked READ down by about 60 mV at every strobe (see the note on the strobe kick). The other 5 and 4 were cells whose stage-2 node V2 had not left the state that the wake leaves it in. The cure was the read itself: a sampled reference precharged with READ from VMID, ROW raised with PRE, and READ shielded in the latch.

The fifth attempt built that cure on the same timing (37, 3, 8), on both dies:

.. list-table::
   :header-rows: 1

   * - Corner
     - Valid bits
     - Flips against tt
     - Wake (us)
     - Read against the operating point (unsettled)
   * - tt
     - 256 and 256
     - 0 and 0
     - 4.9 and 4.9
     - 0 and 0
   * - ss_cold
     - 221 and 234
     - 7 and 8
     - 7.5 and 6.2
     - 5 (3) and 7 (3)
   * - ff_hot
     - 256 and 256
     - 2 and 0
     - 4.9 and 4.9
     - 0 and 0

The flips now meet the specification at every corner. At ss_cold the first two rows of seed 1 are invalid because VVDD of column 6 lies 1.05% and 1.08% from its median at their strobes, against the 1% rule, so the wake is not over by row 0's strobe. A cell is counted unsettled when its V3, 10 ns before its row rose, lay on the other side of VMID from its operating point's V3. The saved waveforms of seed 1 show the other two kinds. Cell 5/11 reads 0 at its operating point (V3 of 3 mV, V2 of 507 mV), but its V2 sat at 447 mV 2 us before its row and at 464 mV at its strobe, so stage 3 pulled READ only 10.9 mV below VMIDL in 800 ns, and the column's latch read 1. Cell 1/13 pulled READ 5.4 mV below VMIDL and also read 1, while the same latch read 0 from 8.4 mV in another row. Through the strobe edge READ - VMIDL moved by less than 1 mV in both. These are slow V2 settling and the latch's offset (about 8 mV, one sigma, at ss_cold), not the kick. The short read bench shows the same shortfall: its cell at three times its noise pulls READ 13.2 and 9.8 mV past VMIDL at ss_cold, 1.6 and 1.2 times the latch's offset against the 3 that the read window needs. The wake and the settling of V2 are the next steps, and the latch's offset or a longer evaluation within the 5 us wake is the step after them. The ss_cold rows stay open with these figures.

The figures in this note come from runs of the macro bench (signoff sim, both fixed-seed dies) at the corners named, on the schematic column for the first three attempts and on the column named in the table for the fourth, made while the design changed. The fifth attempt's figures come from ``make corners`` on 2026-12-22 on the extracted column, and the forced-cell figures from the short read bench (``signoff sim``, extracted column, its own die).
