# akaveil key macro

akaveil gives a battery-powered microcontroller on SKY130 a 256-bit key that comes from the native mismatch of its cells. Each bit is the sign of the trip-point difference between the first two stages of a three-stage subthreshold inverter chain. The 256 cells form 16 columns of 16. Each column runs from its own virtual supply VVDD, made by a native NMOS source follower (nfet_03v3_nvt) whose gate bias VBIAS is shared by all columns. The bias tree builds VBIAS from a diode-connected nfet_01v8 stacked on a native replica, so VVDD is one NMOS Vgs at the bias density. It tracks the threshold of the cells and moves by about 11 mV for each volt of supply, with no regulator. The cells' PMOS sit in an n-well VNW held a trip point below VVDD, and their NMOS in a p-well VPW, isolated by a deep n-well, held one low-threshold NMOS Vgs above VSS. This forward bias speeds the cells at the slow, cold corner.

A read is precharged, then evaluated and latched row by row. Each column has a read line READ and a reference node VMIDL in its latch, which matched switches precharge together to VMID, the trip point of a bank of the cells' own inverters. When PRE falls VMIDL holds the precharge level, the selected cell's stage-3 output pulls READ, and a clocked PMOS-input StrongARM latch compares READ with VMIDL. The PRE, ROW and STROBE edges do not kick the two inputs alike: they lift READ against VMIDL. The read bench gives the largest change of READ - VMIDL across a PRE or STROBE edge as 9.8 and 9.5 mV at tt, 2.4 and 1.4 mV at ss_cold and 28.8 and 27.8 mV at ff_hot, against a budget of 2 mV (extracted column, CI of commit 429e06c). The macro has no stabilization and no trim, so marginal cells are left to their noise.

```
VDDA ─┬─ reference ── VBP ──> bias tree ──┬─ VBIAS ───────────────────────────┐
      │  (beta multiplier,                ├─ VMID (replica trip point)         │
      │   start-up, EN)                   ├─ VNW (cell n-well, forward bias)   │
      │                                   ├─ VPW (cell p-well, forward bias)   │
      │                                   └─ VBLEED                            │
      │                                                                        v
      └─ 16 columns: header (pfet, EN_B) ─ native follower ─ VVDD[c] ─ 16 cells, bleed
                                                                        │ ROW[r]
                                                                        v
          VMID ─(PRE)─┬─ READ[c] ──> StrongARM latch ─> BIT[c]
                      └─ VMIDL[c] ─> (sampled reference)
VDDD ─ drivers (sky130_fd_sc_hd): EN_B, ROW[15:0], PRE, STROBE
sequencer (SystemVerilog, 10 MHz clock): start, en, wait, 16 row reads, key[255:0], en off
```

## Ports

### Analog macro (akaveil_macro)

| Port | Direction | Description |
|---|---|---|
| VDDA | supply | Analog supply, 1.62 to 1.98 V |
| VDDD | supply | Supply of the line drivers, the same rail as VDDA in the application |
| VSS | supply | Ground |
| EN | input | High to wake the analog blocks, low for full power-down |
| ROW0 to ROW15 | input | Row select, one row at a time |
| PRE | input | High to precharge every READ line and its latch's reference VMIDL to VMID |
| STROBE | input | High to decide, low to reset the latches |
| BIT0 to BIT15 | output | Column bits at full VDDA swing, low while EN is low |

### Sequencer (akaveil_sequencer)

| Port | Direction | Description |
|---|---|---|
| clk | input | 10 MHz clock |
| rst_n | input | Asynchronous reset, active low |
| start | input | Starts a read when the sequencer is idle |
| column_bits[15:0] | input | BIT0 to BIT15 of the macro |
| en | output | To EN |
| row[15:0] | output | To ROW0 to ROW15 |
| pre | output | To PRE |
| strobe | output | To STROBE |
| key[255:0] | output | The key, bit 16r + c from row r, column c, held after done |
| done | output | Rises after the read and stays high, with the key held, until the next start is taken |

| Parameter | Default | Description |
|---|---|---|
| WAKE_CYCLES | 37 | Wait after en rises, before row 0 |
| PRE_CYCLES | 3 | Precharge of each row with every row off |
| EVAL_CYCLES | 8 | Evaluation of each row, from PRE falling to STROBE rising |

## Operation

A read starts when start is sampled high in idle. The sequencer raises en and PRE, waits WAKE_CYCLES, then reads the 16 rows and powers the analog down.

| Step | Cycles | What happens |
|---|---|---|
| start | 1 | EN rises. EN_B falls, the headers turn on, and the reference and bias tree start. PRE rises and holds every READ and VMIDL at VMID. |
| wait | WAKE_CYCLES | The bias nodes, VNW, every VVDD and the cells settle. |
| row r, precharge | PRE_CYCLES | PRE rises with every row off. READ and VMIDL are held at VMID. |
| row r, evaluation | EVAL_CYCLES | PRE falls and ROW[r] rises. VMIDL holds the precharge level and READ moves toward the selected cell's stage-3 output. |
| row r, strobe | 1 | STROBE rises and the latches decide. |
| row r, capture | 1 | The 16 bits are stored in key[16r+15:16r]. STROBE and ROW[r] fall. |
| done | 1 | EN falls and done rises. done stays high, with the key held, until the next start is taken. |

With the default parameters the first strobe comes 4.9 us after EN, and a whole read takes 24.7 us. Because READ starts at the midpoint and the edges lift it, a cell that drives READ weakly errs toward 1, and never toward the previous row's bit. Between reads the macro draws only leakage.

You must enrol each die at 27 C and the typical supply, and store the key with helper data of your own. The macro has no error correction.

## Characteristics

Every transistor figure comes from the extracted column with the reference, the bias tree and the drivers as schematics. The table below and the results table of the README come from the clean-clone CI run of 2026-12-23 on the compact column with each row selected as PRE falls (commit 429e06c), after `make enroll` on that revision. The curves and the model tables further down come from runs of earlier revisions, named with each, and were not made again on the compact column. The column-alone line sensitivity comes from a run of an earlier revision and was not run again. Each cell gives the two fixed-seed dies. The source column says whether a figure comes from the extracted layout, the schematic or the model.

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Virtual supply VVDD (V) | 0.33 to 0.70 | 0.582 to 0.601 | 0.641 to 0.662 | 0.489 to 0.506 | extracted, supply bench |
| Line sensitivity (mV/V) | at most 20 | 9.2 to 10.9 | 9.9 to 11.7 | 9.2 to 10.8 | extracted, supply bench |
| Line sensitivity, column alone (mV/V) | at most 20 | 10.6, 11.0 | 10.2, 10.6 | 10.7, 11.5 | extracted, column_supply bench |
| Enable to first valid row (us) | at most 5 | 4.9, 4.9 | 6.2, 4.9 | 4.9, 4.9 | extracted, macro bench |
| Bits flipped against the typical read | at most 12 | 0, 0 | 4, 2 | 4, 3 | extracted, macro bench |
| Valid bits | 256 | 256, 256 | 255, 256 | 256, 256 | extracted, macro bench |
| Fraction of ones | 0.40 to 0.60 | 0.496, 0.484 | 0.512, 0.492 | 0.504, 0.488 | extracted, macro bench |
| Active analog current (uA) | at most 20 | 10.1, 11.5 | 6.1, 7.3 | 23.9, 25.8 | extracted, macro bench |
| Powered-down analog current (nA) | at most 100 | 2.2, 2.5 | 1.9, 2.0 | 4.2, 4.7 | extracted, macro bench |
| Reference start-up (us) | at most 1.5 | 0.46 to 0.57 | 0.47 to 0.66 | 0.38 to 0.48 | schematic, reference bench |
| Reference loop gain (dB) | at most -3 | -7.5 to -7.2 | -7.3 to -7.0 | -7.7 to -7.4 | schematic, reference bench |
| EN to V3 of the slowest forced cell 30 mV past its trip point (us) | first strobe, 4.9 (budget) | 1.35, 2.66 | 5.19, 5.44 | 0.68, 1.12 | extracted, settling bench |
| Largest forward bias of the cell PMOS (mV) | 400 (design) | 311, 307 | 379, 378 | 178, 168 | extracted, macro bench |
| VPW, forward bias of the cell NMOS (mV) | 400 (design) | 326, 331 | 342, 351 | 282, 281 | extracted, macro bench (awake operating point) |
| Model flip fraction (%) | | 0.50, 0.26 | 1.41, 0.22 | 0.99, 1.67 | model |
| Model against the transistors (points) | at most 2 | 0.50, 0.26 | 0.15, 0.56 | 0.58, 0.50 | model |
| 10,000 model dies against the transistors (points) | at most 2 | 0.50, 0.26 | 0.15, 0.56 | 0.57, 0.50 | model |

The specification sets the fraction of ones and the active current at tt, and the powered-down current at ff_hot. The other corners are given for your own budgets. Note that at ff_hot VPW forward biases the NMOS of the cells and of the bias tree's midpoint bank at 70 C, and the awake current is then 23.9 and 25.8 uA. At ss_cold one cell of die 1 (row 0, column 3) reads against its operating point, because its stage-2 output had not settled by row 0 and the row edge, which lands on READ alone, lifted READ above VMIDL; so die 1's first fully valid row is row 1. The forced cells of the settling bench at ss_cold are timed on the column's own die, which is not the macro's.

## Model predictions

The model takes its parameters from the macro bench's own operating points and one-cell benches (see the design note on the key model). The noise is an estimate from `.noise`, so every bit error below is an estimate too. The comparison points are the rates that the paper on the self-regulated, reconfigurable subthreshold inverter PUF measured in 65 nm before any stabilization (abstract and Sections IV.B to IV.D).

| Figure | Seed 1 | Seed 2 | Paper |
|---|---|---|---|
| Native bit error at tt (%) | 0.19 | 0.48 | 0.30 |
| Growth per 10 C, 0 to 70 C (%) | 0.048 | 0.027 | 0.12 |
| Growth per 0.1 V, 1.62 to 1.98 V (%) | 0.0001 | 0.0001 | 0.057 |
| Worst bit error over the sweep (%) | 0.51 | 0.65 | |
| Inter-die Hamming distance, 10,000 dies (%) | 49.97 | 49.70 | 49.98 |
| Fraction of ones, 10,000 dies | 0.488 | 0.539 | |
| Follower supply slope at tt (mV/V) | 10.9 | 10.8 | |
| Follower temperature slope at tt (mV/C) | -1.06 | -1.05 | |

These figures come from `make ber` on the tt runs of `make corners` of the revision before the sampled reference (recorded in `doc/results/ber_sweep.md`) and from that macro bench's own output. They were not run again on this revision, whose tt runs (CI of commit 429e06c) give a native bit error of 0.50% and 0.26% and an inter-die distance of 49.95% and 49.95%. The sweep extrapolates one step of 10 C and one of 0.1 V linearly. The worst figure stays far inside the specification's 5%, but note that it holds only the cells' noise and drift, and not the read failure at ss_cold.

## Curves

The plots were drawn by `make datasheet` from the runs of the revision before the sampled reference, and were not drawn again for this revision.

![VVDD against VDDA](plots/vvdd_vs_vdda.png)

VVDD of the 16 columns of the die of seed 1 against the supply, at the three corners (supply bench, extracted column on the schematic bias tree, `make datasheet`). The shaded band spans the columns, and the grey band is the specified supply range.

![Wake at tt](plots/wake_tt.png)

![Wake at ss_cold](plots/wake_ss_cold.png)

EN, VVDD of column 0, the stage-1 node of cell 0/0, VNW and BIT0 through one read at tt and at ss_cold (macro bench, extracted column, die of seed 1, `make corners`).

![Flipped bits](plots/flipped_bits.png)

Bits that differ from the typical read at each corner for both dies (macro bench, extracted column, `make corners`), with the model's expected count from the same runs.

![Model bit error](plots/model_ber.png)

The model's bit error against the typical read over temperature and supply for both dies (`make ber`), beside the rates that the self-regulated, reconfigurable subthreshold inverter PUF paper measured in 65 nm before any stabilization (abstract and Sections IV.B and IV.C).

## Layout

![Drawn column](akaveil_column.png) ![One cell](akaveil_cell.png)

The drawn column holds the latch with its matching capacitor at the bottom, 16 cells between two dummy cells in a deep n-well, and the follower and the VVDD decap at the top. It is 7.0 um wide, the width of a cell, and 172.0 um high, 1204 um2, with 351 fF of extracted wiring, 18.8 fF of it on READ (from `signoff run` of the column configuration and `make layout`). A cell is 7.0 um by 5.6 um (39.2 um2, against about 12.6 um2 for the 562 F2 of the paper on the self-regulated subthreshold inverter PUF at 0.15 um). Stages 1 and 2 of every cell are a matched pair, the latch is mirrored about its axis and its input pair is interdigitated with dummies. Every line that crosses the array leaves the column on both sides in metal 3, but 16 columns side by side were not drawn. The reference, the bias tree and the drivers are not drawn.

## Limitations

- The noise of the cells is an estimate from ngspice's `.noise` at the operating point, because ngspice has no periodic noise analysis and its devices are silent in a transient. Every bit error in this datasheet rests on that estimate.
- The kit's native models of 0.6 um and longer hold no subthreshold DIBL (eta0 is zero), so the simulated line sensitivity may be optimistic. With every native at 0.5 um, in a bin that models DIBL, the line sensitivity came to 7.6 to 10.9 mV/V.
- With slow transistors at 0 C a cell whose stage 2 has not settled by its row can read against its operating point (one cell of die 1 in row 0), so the read misses the wake and validity rows of the specification on that die at both ends of the supply range, 1.62 V (ss_cold) and 1.98 V. Stage 2's slow settling at 0 C does not depend on the supply. The model sees the cells' settled decisions and not the read, so it does not predict such a flip.
- The supply and temperature sweeps of the model extrapolate one step of each kind linearly.
