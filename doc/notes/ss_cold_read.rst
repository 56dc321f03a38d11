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

On the schematic column the forward bias closed the flips at ss_cold (8 against 12), and the cells that still read against their operating point were weak ones whose stage-2 output had not reached its final value. The drawn column's READ line carries 36 fF of wiring where the schematic estimate had 14 fF, so a weak cell that reads 1 moves READ more slowly through the row switch, and at ss_cold 24 and 33 non-marginal cells read against their operating point, nearly all of them cells that should read 1 (ones fraction 0.38 and 0.39). Doubling the evaluation to 800 ns gained little. The next steps are a lighter READ line (a higher metal, or READ split at the middle of the column), a stronger stage-3 pull-up, or forward bias of the cell NMOS in a p-well isolated by deep n-well, which the architecture names. The last changes the cell's wells and needs a review first. The ss_cold rows stay open with these figures.

The figures in this note come from runs of the macro bench (signoff sim, both fixed-seed dies) at the corners named, on the schematic column for the first three attempts and on the column named in the table for the fourth, made while the design changed.
