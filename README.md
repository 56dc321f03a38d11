# akaveil

akaveil is a 256-bit weak PUF key macro for a battery-powered microcontroller on SKY130. Each bit is the sign of the trip-point difference between the first two stages of a three-stage subthreshold inverter chain, so the key comes from the native mismatch of the cells with no stabilization and no trim. The cells of each column run from a virtual supply VVDD that a native NMOS source follower (nfet_03v3_nvt) makes from a gate bias shared by all 16 columns. VVDD is then one NMOS Vgs at the bias density, so it tracks the threshold of the cells and rejects the main supply without an LDO. The cells' PMOS sit in an n-well VNW that the bias tree holds a trip point below VVDD, and their NMOS in a p-well VPW, isolated by a deep n-well, that it holds one low-threshold NMOS Vgs above VSS, so both are forward body biased where the cells are slowest. A SystemVerilog sequencer wakes the macro from full power-down, waits a fixed count, reads the 16 rows into 16 column latches and powers the analog down again. One column (follower, 16 cells and latch) is drawn, and every transistor run simulates its extracted netlist.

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
sequencer (SystemVerilog, 10 MHz bench clock): start, en, wait, 16 row reads, key[255:0], en off
```

## Results

Every transistor figure below comes from the extracted column with the reference, the bias tree and the drivers as schematics. Every transistor row, the sequencer rows and the flow come from the clean-clone CI run of 2026-12-23 on the compact column with each row selected as PRE falls (commit 429e06c), after `make enroll` on that revision. The column-alone row comes from the CI run of the revision that first drew the column, and was not run again here. Model rows come from the key model on the parameter files of the same macro runs. Each cell gives the two fixed-seed dies. A dash means that the specification sets the row at other corners only.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Virtual supply VVDD (V) | 0.33 to 0.70 | 0.582 to 0.601 | 0.641 to 0.662 | 0.489 to 0.506 | met |
| Line sensitivity (mV/V) | at most 20 | 9.2 to 10.9 | 9.9 to 11.7 | 9.2 to 10.8 | met |
| Line sensitivity, extracted column alone (mV/V) | at most 20 | 10.6, 11.0 | 10.2, 10.6 | 10.7, 11.5 | met |
| Enable to first valid row (us) | at most 5 | 4.9, 4.9 | 6.2, 4.9 | 4.9, 4.9 | missed on die 1 with slow transistors at 0 C, at 1.62 V (ss_cold) and at 1.98 V |
| Bits flipped against the typical read | at most 12 | 0, 0 | 4, 2 | 4, 3 | met |
| Valid bits | 256 | 256, 256 | 255, 256 | 256, 256 | missed on die 1 with slow transistors at 0 C, at 1.62 V (ss_cold) and at 1.98 V |
| Fraction of ones | 0.40 to 0.60 | 0.496, 0.484 | - | - | met |
| Active analog current (uA) | at most 20 | 10.1, 11.5 | - | - | met |
| Powered-down analog current (nA) | at most 100 | - | - | 4.2, 4.7 | met |
| Typical read against the enrolled key (bits) | 0 | 0, 0 | - | - | met |
| Reference start-up (us) | at most 1.5 | 0.46 to 0.57 | 0.47 to 0.66 | 0.38 to 0.48 | met |
| Reference loop gain (dB) | at most -3 | -7.5 to -7.2 | -7.3 to -7.0 | -7.7 to -7.4 | met |
| Model flip fraction against the transistors' (points, model) | at most 2 | 0.50, 0.26 | 0.15, 0.56 | 0.58, 0.50 | met |
| 10,000 model dies against the transistors (points, model) | at most 2 | 0.50, 0.26 | 0.15, 0.56 | 0.57, 0.50 | met |
| Read bench, non-marginal cells read against their operating point | 0 | 0, 0 | 0, 0 | 0, 0 | met |
| Read bench, forced cell's READ - VMIDL over the latch's offset | at least 3 (ss_cold) | 10.42, 7.74 | 10.28, 8.44 | 8.96, 6.05 | met |
| Sequencer testbench failures, four parameter sets | 0 | 0 | | | met |
| Sequencer outputs unknown after reset (bits) | 0 | 0 | | | met |
| Flow setup and hold slack, slow and fast, 5% derate (ns) | at least 0 | 75.1, 0.207 | | | met |
| Flow routing violations | 0 | 0 | | | met |

The last two transistor rows are the project's own, on the short read bench (one extracted column on ideal rails, another die than the macro's). The forced-cell row gives the cell at three times its noise, which pulls READ 103.6 and 77.3 mV past VMIDL by the strobe at tt, 87.1 and 71.5 mV at ss_cold and 113.2 and 76.5 mV at ff_hot (47.2 and 37.8 mV at ss_cold with the row selected through the precharge, 25.1 and 28.7 mV on the first drawing). The cell of 3 mV against a stage-3 trip point 10 mV away reaches 16.5 and 14.2 times the offset at tt, 16.8 and 16.1 at ss_cold and 10.1 and 7.1 at ff_hot. Both forced cells pull READ up, the side that the row edge's kick now helps (see below). The latch's offset is estimated at 8.5 mV (one sigma) at ss_cold, 10.0 mV at tt and 12.6 mV at ff_hot from the schematic latch's sensitivity to each device's threshold.

The model predicts from the same runs a native bit error of 0.50% and 0.26% at tt and a mean inter-die Hamming distance of 49.95% and 49.95% over 10,000 dies. Its sweep over temperature and supply (`make ber`, recorded in `doc/results/ber_sweep.md`) was made on the macro runs of the revision before the sampled reference and was not run again. The paper on the self-regulated subthreshold inverter PUF measured a native bit error of 0.30% and 0.12% more per 10 C in 65 nm. Note that every bit error here rests on the cells' `.noise` estimate.

The drawn column is 1204 um2 (7.0 by 172.0 um, from `signoff run` of the column configuration), down from 8580 um2, and its cell is 7.0 by 5.6 um (39.2 um2, against 277 um2 before). READ carries 18.8 fF of extracted wiring, down from 38.5 fF (`make layout`). The script that draws it has 444 lines, against the 300 of the plan (see the note on the compact column). Its line-sensitivity row, one column alone on the schematic bias tree, has its own configuration, `signoff/akaveil_column.toml`.

The stretch rows were measured in the same runs. Line sensitivity (stretch 6 mV/V) and wake-up (stretch 1 us) are missed at every corner, and so is the read bench's 2 mV budget for the kick of a PRE or STROBE edge (9.8 and 9.5 mV at tt, 2.4 and 1.4 mV at ss_cold, 28.8 and 27.8 mV at ff_hot, against 3.1, 1.4, 2.6, 2.6, 14.9 and 15.6 mV on the first drawing; the compact latch couples STROBE and CKB 0.05 and 0.04 fF more into VMIDL than into READ). The settling bench's budget is met at tt and ff_hot (2.2 to 4.2 us to spare) and missed at ss_cold by 0.29 and 0.54 us. At tt the block currents are 0.50 and 0.53 uA for the reference, 4.6 and 5.4 uA for the bias tree, 1.5 and 2.0 uA for the followers, 2.6 and 2.8 uA for the array and 0.85 and 0.86 uA for the latches, against budgets of 2, 3, 2, 2 and 1 uA, and the total of 10.1 and 11.5 uA misses the 10 uA budget. The rails miss their wake budgets (wake bench: VBIAS overshoots by up to 92 mV at tt and the slowest rail leaves its 1% band 2.9 us after EN at ss_cold, against 5 mV and 1.0 us).

The simulated line sensitivity may be optimistic, because the kit's native models of 0.6 um and longer hold no subthreshold DIBL (eta0 is zero). With every native at 0.5 um the line sensitivity came to 7.6 to 10.9 mV/V, but VVDD rose by about 80 mV (see the note on the native follower). Every row is met at tt and ff_hot. Each row is now selected as PRE falls. While the row was selected through the precharge, the 16 selected cells drove the one VMID through their read lines and pulled it from 347 mV to between 100 and 236 mV at ss_cold, so cells whose stage-3 output sat at 24 to 107 mV were sampled at or below it, and 8 and 6 settled cells read against their operating point (CI of commit 290b83d; finding D8 of the design review, and the note on the compact column). Now VMID stays within 10 mV of its level as PRE falls (macro bench waveforms at ss_cold, die 2), and 1 and 0 cells read against their operating point. The one left, row 0, column 3 of die 1, still had its stage-2 output 23 mV from its operating point at row 0, and the row edge, which now lands on READ alone, lifted READ 25 mV above VMIDL. Every other open row, with its best figure, is listed in `signoff/pending`. The datasheet, `doc/datasheet.md`, has the ports, the timing and the main curves.

## Getting started

You need the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice 45 with d_cosim, Icarus Verilog 13, Yosys with read_slang, Magic and Netgen, a Python with the klayout module (`$PYTHON_EXE`), Python 3.11 with NumPy and pytest, the OpenROAD flow scripts under `$FLOW_HOME`, and the sign-off command `signoff`. `make datasheet` also needs Matplotlib. The project relies on `signoff` for its verdict. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Two commands cover the normal work:

| Command | What it does |
|---|---|
| `make typ` | Wakes the macro at the typical corner for both fixed-seed dies and prints each key, its fraction of ones and its read figures. Seed 1 is the key of record. About 20 CPU minutes a die. |
| `make check` | Runs the project's tests, draws and checks the column (`make layout`), then runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`. CI (`.ci/run`) installs what it needs and calls this target. |

Further targets are `make layout` (draws the column with Magic, checks its matched pairs and its coupling, extracts it and matches it), `make corners` (bits that flip against the typical read at each corner), `make enroll` (writes `benches/enrolled_keys.json` from the typical read of both dies), `make crossings` (the short benches once at the crossings of the specification's ranges, outside CI), `make picture` (the column's picture in `doc/`), `make ber` (the model's bit error over temperature and supply from the typical runs of `make corners`, recorded in `doc/results/ber_sweep.md`), `make datasheet` (the plots of the datasheet, from the supply bench, `make corners` and `make ber`) and `make build` (compiles the sequencer with Icarus and checks that Yosys can synthesise it). Each macro-level ngspice run holds about 3.3 GB, so `make check` runs as many sign-off jobs as the memory allows.

## Operation

The ports, the sequencer's parameters and the timing of a read are in the datasheet, `doc/datasheet.md`. With the default parameters (a wait of 37 cycles of the 10 MHz clock, 3 cycles of precharge and 8 of evaluation a row) the first strobe comes 4.9 us after EN and a whole read takes 24.7 us.

## Verification

Every transistor run carries one fixed-seed mismatch draw (seeds 1 and 2), so every corner reads the same two dies. Every deck that reads a die instantiates `akaveil_macro` first, and the macro bench prints a die fingerprint from its awake operating point (VM1 of cells 0/0, 7/7 and 15/15, VVDD of column 0, VNW and VPW). The bench `macro` runs the whole circuit in one ngspice transient with the sequencer in d_cosim, then measures the read with the package `akaveil`, whose definitions are in `akaveil/measure.py` and whose tests are in `tests/`. A row of the read is settled when VBP, VBIAS, VNW, VPW and every VVDD lie within 1% of their median over rows 8 to 15. A bit is valid when its row is settled, READ lies no more than 1 mV from VMIDL against its cell's operating point as PRE falls, its latch output is at a rail and, unless its cell is marginal, it reads its operating point's sign. A cell is marginal when its margin is below three times its noise, which a one-cell deck estimates from .noise. The margin is the stage-1 offset, or (V3 - VMID)/A^2 where the operating point's V3 lies more than 10% of VVDD from both rails, so that a stage-3 trip point that cancels the stage-1 offset is counted. The same bench runs three awake operating points (at the corner, and after a step of 0.1 V and of 10 C) and the one-cell deck, writes them to `model_parameters.json` and prints the key model's predictions beside the transistors' read (see the note on the key model). The bench `read` reads the 16 rows of one extracted column on ideal rails at the corner's awake values, prints READ - VMIDL in every row and the kick of every PRE and STROBE edge of an empty read, and forces one cell by threshold shifts to three times its noise, and to 3 mV against a stage-3 trip point 10 mV away, to size the read window against the latch's offset. The bench `supply` sweeps both supplies at DC, `reference` shows the start-up and the loop gain of the current reference, `wake` shows how every rail comes up, and `settling` wakes one extracted column from EN with four cells forced by threshold shifts and times V3 of each against the first strobe.

The sequencer has a self-checking testbench (`benches/akaveil_sequencer_tb.sv`) that compares every output on every cycle with a cycle model, for the default parameters and three other sets of row length and wake wait, and a reset test (`benches/akaveil_sequencer_reset_tb.sv`) that counts output bits left unknown in and after reset. `benches/sequencer.py` runs both in Icarus. `benches/flow.py` takes the sequencer through the stock OpenROAD flow (`flow/config.mk`) at the slow and fast corners of sky130_fd_sc_hd with a 5% derate and prints the worst slack and the routing violations.

Four faults are planted as patches that `signoff run` applies to a copy: the follower typed as nfet_01v8 (caught by virtual_supply), the latch inputs swapped (caught by read_misreads on the short read bench), a cell's row switch on the next row line (caught by LVS in the column's configuration) and the row counter ending one row early (caught by the sequencer's testbench).

The drawn column has its own configuration, `signoff/akaveil_column.toml`, which runs DRC, LVS, extraction and the line sensitivity of the extracted column on the schematic bias tree. `make layout` also runs two checks of the drawing: stages 1 and 2 of every cell must be a matched pair (`layout/check_pairs.py`), and the extracted couplings between a cell's nodes, from the row lines into the cells and in the latch must stay within limits (`layout/check_coupling.py`).

The enrolled keys in `benches/enrolled_keys.json` are a generated file. `make enroll` writes it from the typical read of both dies, and it must run again whenever a netlist or the layout changes, because the mismatch draw follows the device order.

The findings of the plan review, with the test or run that covers each, are in `doc/design_review.rst`. Design failures met so far are described in `doc/notes/`.

## Files

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit per block: reference, bias tree, follower, cell, latch, drivers, column and macro |
| `benches/` | The decks `supply.sp`, `reference.sp`, `wake.sp` and `column_supply.sp`, the command benches `macro.py`, `read.py`, `settling.py`, `sequencer.py` and `flow.py`, the sequencer's testbenches and d_cosim wrapper, and the enrolled keys |
| `rtl/` | The sequencer |
| `layout/` | The Magic script that draws the column, its pair and coupling checks, and the script that draws its picture |
| `akaveil/` | Measurement code of the macro bench, the enrolment file, the key model (`model.py`), its sweep (`ber_sweep.py`) and the datasheet's plots (`datasheet_plots.py`) |
| `flow/` | The stock OpenROAD flow's configuration for the sequencer, its constraints and two hooks |
| `tests/` | pytest tests of the measurement code, the model and the sequencer in d_cosim, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | The configurations, the locked copy of the specification's limits, and the pending list |
| `crossings/` | The configuration of the crossings, which CI does not run |
| `doc/` | Datasheet, design review table, design notes, the model's sweep (`doc/results/`), the datasheet's plots (`doc/plots/`, drawn by `make datasheet`) and the column's picture (`make picture` draws it from the GDS) |
