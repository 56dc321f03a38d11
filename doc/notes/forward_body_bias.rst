Forward-biased cells and the bias tree
======================================

At ss, 0 C the first circuit's cells carried so little current that their stage-1 nodes settled with a time constant near 10 us, and the read at that corner returned the start-up state. The cells' PMOS now sit in the n-well VNW, which the bias tree holds below VVDD, so that every cell PMOS is forward body biased. This note gives the figures that sized the change and the faults met on the way.

One-cell settling
-----------------

A single cell (stages 1 and 2, no mismatch) was stepped onto a 0.68 V rail at ss, 0 C, and the time for its stage-1 node to come within 1 mV of its final value was measured for two NMOS lengths and four well voltages.

.. list-table::
   :header-rows: 1

   * - Forward bias (V)
     - NMOS 0.15 um (us)
     - NMOS 0.5 um (us)
   * - 0
     - 3.16
     - 4.15
   * - 0.2
     - 2.56
     - 2.70
   * - 0.3
     - 1.99
     - 1.75
   * - 0.4
     - 1.30
     - 1.06

The cell NMOS stays at 0.15 um. It is within 15% of the 0.5 um device at the forward bias that the rail gives, and its threshold spread, which sets the key, is 1.8 times larger. The bench that timed the chosen cell, ``cell_settling``, was later replaced by the settling bench, which times stage 3 (see the note on stage 2 at ss_cold).

VNW
---

A bank of eight unit pairs on the replica rail, whose own PMOS sit in VNW, sets the target at its trip point. A native follower (1.26 um by 0.9 um) copies it onto VNW and drives the wells of every cell and of the midpoint banks, with a sink of four bleed units. The native's gate-source voltage moves the well by a few tens of mV against the trip point, in the direction that gives the most forward bias where the cells are slowest. The forward bias, VVDD minus VNW, at the operating point of the bias tree with one column and no mismatch is 0.30 V at ss_cold, 0.22 V at tt and 0.09 V at ff_hot with a follower of 4 um. The follower was then narrowed to 1.26 um, which adds about 37 mV at every corner. The macro bench prints the largest forward bias that its transient sees, which must stay below 0.40 V.

Midpoint banks
--------------

VMID and VPRE are the trip points of two identical banks of 40 inverters of 24 unit pairs each, both on the one replica rail VREP and both with 1 pF, so that they settle together at wake and differ only by their own mismatch. They are not buffered. A native follower, as the plan proposed, adds its own threshold mismatch of a few mV to each rail, and the valid-bit rule holds VPRE within 2 mV of VMID. The first banks of 10 and 20 inverters recovered too slowly from the read lines' charge and the latches' kick. With a precharge of one cycle, VPRE sat 2 to 14 mV below VMID at the end of the precharge in every row at tt, so no row was valid. The banks were therefore made four times larger and the precharge two cycles long. VPRE then sat within 0.4 mV of VMID at tt, but still 2 to 7 mV below it at ss_cold on one die, so the precharge now lasts three cycles.

Wake
----

With the branch current alone, VBIAS took 2 us to rise at ss_cold, because it charges the gates of 24 native stacks. Two boosts now bring VBIAS and VBLEED up. Each is a follower from VDDA whose gate is pulled up by a reference copy until a sense device of eight times the replica's density pulls it down, about 90 mV (VBIAS) and 45 mV (VBLEED) below the final value, so the boosts are off in steady state at every corner. A boost on VR as well made the overshoot of VVDD worse, and was removed.

In the transient of the bias tree and 16 schematic columns without mismatch, every rail was within about 1 mV of its final value 3 us after EN at ss_cold, against 5 us before the boosts. VBIAS still overshoots by 40 to 70 mV and VVDD by 20 to 40 mV for about 1 us, because the followers' gate capacitance couples the rising VVDD back into VBIAS. The bench ``wake`` prints the overshoot and the settling time of every rail at every corner against the architecture's budgets (5 mV, 1.0 us), which are stretch rows.

Virtual supply
--------------

The follower is a stack of six natives of 1.26 um by 0.9 um (6.8 um2), which holds VVDD to about 4 mV (one sigma) between columns in a 30-copy mismatch run at tt. The replica is two stacks of 12 natives at the same density, and VR comes from 16 diodes of 0.42 um by 3 um in four stacks of four, so the offset that every column shares is averaged over 24 natives and 16 diodes. A diode of 4 um put VVDD at 0.68 V at ss_cold, and the crossing of slow devices with low resistors at 1.98 V then reached 0.702 V on one die. The diode was shortened to 3 um, which lowers VR by about 8 mV.

Read timing
-----------

The sequencer's wake wait, precharge and evaluation are parameters (WAKE_CYCLES, PRE_CYCLES, EVAL_CYCLES), now 37, 3 and 8 cycles of the 10 MHz clock. The first strobe comes 4.9 us after EN, the last moment that still meets the specification's 5 us, and a whole read takes 24.7 us. The wait was 41 cycles with 4 cycles of evaluation before the drawn column's read line made the evaluation longer (see the note on the read at ss_cold). At ss_cold a cell's stage-2 output reaches its final value long after its stage-1 node, because stage 2 drives the gates of stage 3 with a few hundred pA. With the first timing (a 3 us wait and two cycles of evaluation) the cells that read against their operating point sat mostly in rows 0 to 4, where stage 2 of a cell with a 13 mV offset was still at 430 mV on its way to 630 mV.

Runs
----

The one-cell table, the operating points and the wake transient in this note come from schematic runs of single cells, of the bias tree with one column, and of the bias tree with 16 columns, made while designing. The mismatch spread of the follower comes from 30 schematic follower copies with the kit's mismatch models at tt. The VPRE figures and the stage-2 waveform come from the macro bench at tt and ss_cold (signoff sim, schematic column, both fixed-seed dies). The crossing at 0.702 V comes from the ``make crossings`` run described in the note on the crossings.
