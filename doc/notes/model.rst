Key model
=========

The model in ``akaveil/model.py`` predicts how the key of a die changes with corner, temperature, supply and noise. It takes its parameters from block simulations that the macro bench runs at its own corner and writes to ``model_parameters.json`` in its run folder:

- the awake operating point of the die, three times: at the corner, after a supply step of 0.1 V and after a temperature step of 10 C, each toward the middle of the range;
- the stage gain A and the input-referred noise of the one-cell bench at the corner (the noise is a ``.noise`` estimate, because ngspice has no periodic noise analysis);
- the margins and noise of the typical read, which ``make enroll`` stores with the enrolled key.

Decision of a cell
------------------

The latch compares the stage-3 output V3 with VMID. Each stage inverts around its own trip point, so in the linear range the decision referred to the stage-1 node is

    m = (V3 - VMID) / A^2

Where stage 3 sits on a rail this is only a lower bound, and so is the stage-1 offset (VM1 - V2) / (1 + A) against the stage-2 trip point. The model then takes the larger bound with the sign of V3 against VMID. The sign is therefore always the operating point's own decision. A cell with VM1 of 210.0 mV, a stage-2 trip point of 209.5 mV, A of 15 and a stage-3 trip point of 195 mV has a stage-1 offset of +0.5 mV, but stage 2 gives 202 mV, stage 3 goes low and the bit is 0. The model gives 0, and a test holds it there.

A read gives 1 with probability P = Phi(m / sigma), where sigma is the cell's input-referred noise. Two independent reads differ with probability P_a (1 - P_b) + P_b (1 - P_a). The die's flip fraction is the mean of that probability over the 256 cells, between the read at the corner and the typical read. The transistor bench has no noise, so its flips are the bits whose read changed sign.

Supply and temperature
----------------------

The follower moves each column's rail by dVVDD = s_V dV + s_T dT. The slopes s_V and s_T come from VVDD in the stepped operating points. Each cell's margin moves with its rail by k_V = dm/dVVDD from the supply step, and with temperature alone by k_T, the rest of its change in the temperature step. A margin at another supply and temperature is

    m(dV, dT) = m + k_V (s_V dV + s_T dT) + k_T dT

and the noise scales as the square root of the absolute temperature. ``make ber`` uses this form to sweep the die from 0 to 70 C and from 1.62 to 1.98 V. Note that this is a linear extrapolation from one step of each kind.

Many dies
---------

Each cell of a new die draws its typical and corner margins as one pair from the 256 pairs measured on the simulated die, so a cell's drift between the two corners stays with it, and each read adds its own noise. The macro bench draws 10,000 dies with a fixed seed and prints the flip fraction beside the transistors' (population_flip_pct against flip_pct), the native bit error, the fraction of ones and the mean inter-die Hamming distance over every pair of dies.
