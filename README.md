# dobgain

dobgain is a self-calibrating variable-gain up-converter for the 2.44 GHz transmit path of
a low-power radio, built on SKY130 (sky130A). A 10 MHz IF from a 50 ohm source is
up-converted with a 2.43 GHz differential LO to the upper sideband at 2.44 GHz into 50 ohm.
Four gain steps 3 dB apart are set by the pins G1:G0 at constant IF bandwidth, and the carrier
leakage is nulled at start-up by an 8-bit current trim found by a SAR search. It runs from
1.62 to 1.98 V over -20 to 85 C.

The IF input drives a super source follower whose output current goes through a switched
res_high_po ladder into the low-impedance node X of a micromixer input stage. Node X is held
by a two-stage op-amp acting on a common-gate device (branch a) and by a regulating amplifier
acting on a mirrored device (branch b), so the difference of the two branch currents is the
ladder current and the gain changes with the resistor only. A Gilbert quad switches the
branch currents, an LC current combiner (coils modelled as L with series R, Q = 10) adds the
two halves, and a resistive shunt-feedback buffer drives the 50 ohm load.

```
            +------ bias (constant-gm, start-up): block currents, vifb, vref, vcas, vlob
            |
IFIN -Cin-+-SSF--ladder R(G1:G0)--X--micromixer--a--+   +--quad--outp--+ L1
 (50 ohm)  Rb                      | (M5 + op-amp)   |   |   |          C        (coils outside
                                   | (M3/M4 + amp)   b--+   |   outn----+ L2      the core)
                                   |                 |  |   |          |
                          trim DAC (8 bit) -> a, b   sense -+  LOP/LON  +-Cc- outbuf -Cdc- RFOUT
                                                     StrongARM
CLK (50 ohm) -> clkbuf -> SAR logic (d_cosim, Verilator) -> trim, hold, swap, eq, strobe, DONE
```

## Results

The table below is from revision 505d46f, before one search and one stored code a gain step.
The CI run of revision aabca20, with the four searches, the supply-ready and the Python
model, was not green: two of its mismatch runs stopped with a time step too small under the
KLU solver (``cal`` ss_cold sample 6, ``top`` tt sample 1), and KLU was then removed from the
benches; its ``comp`` run at tt passed its time allowance on an overloaded machine. Its other figures, extracted core: gain -4.29 dB at ss_cold (gain), residual 0.39 mV
worst of 19 samples at ss_cold (sample 6 rerun by hand without KLU: 0.21 mV; ``top`` tt sample 1 likewise: -72.7 dBm), 51 clocks a
search, LO feedthrough -67.2 dBm worst of the three corners and -54.6 dBm worst of the
mismatch samples that ran, -53.3 dBm after a change to the lowest step (project row
lo_feedthrough_step), 17.0 mW at tt. The document *dobgain datasheet* lists them all.

Every figure below names its run. `CI run` is one `signoff run signoff/dobgain.toml` of the
main configuration, the run that `make test` makes on a clean clone (`.ci/run`, HOME empty),
on revision 505d46f. It simulates the drawn V-to-I stage and quad from their extractions
(capacitance, parallel fingers merged by `make merged`) and every other block from its
schematic: transistors with junction areas and estimated wire loads. The drawn core is
signed off whole by `signoff/dobgain_core.toml` in the same CI run (DRC zero in KLayout and
Magic, LVS match, the planted layout fault caught: SIGNOFF PASS). The schematic column gives
single runs of the same circuit with `signoff sim --schematic` (every block from its
schematic, no mismatch samples), so the difference of the two columns is the margin that
extraction took; rows without such a run say so.

| row | limit | extracted core (CI run) | schematic (single runs) |
|---|---|---|---|
| conversion_gain, highest step | >= -8 dB | -4.29 dB at ss_cold (gain) | -3.76 dB at ss_cold (gain) |
| gain_step | 2.4 to 3.6 dB | 2.87 to 2.98 dB | 2.95 to 2.98 dB at ss_cold |
| if_bandwidth, every step | >= 80 MHz | 153 to 310 MHz (153 at ss_cold) | 161.8 to 188.7 MHz at ss_cold |
| bandwidth_spread | <= 25 % | 17.2 % at ss_cold | 16.6 % at ss_cold |
| branch_balance (project) | <= 1 dB | 0.82 dB at ss_cold | 0.56 dB at ss_cold |
| branch_antiphase (project) | <= 10 deg | 2.1 deg at ff_hot | 1.7 deg at ss_cold |
| residual_offset, 20 samples at ss_cold | <= 2.0 mV | 0.33 mV worst | not run |
| search_hold_a / search_hold_b (project), 5 samples a corner | <= 20 mV | 18.3 mV (ff_hot sample 3) / 17.7 mV (tt sample 2) | not run |
| search_cycles | <= 64 | 51 | not run |
| trim_range / trim_step | >= 20 mV / <= 0.999 mV | 34.9 mV at ss_cold / 0.487 mV at ff_hot | not run |
| lo_feedthrough, no mismatch | <= -45 dBm | -66.9 dBm at ff_hot (worst of three corners) | -61.6 dBm at ff_hot (worst of three corners; top) |
| lo_feedthrough_mismatch, 5 samples a corner | <= -45 dBm | -51.7 dBm at tt sample 1 (worst of 15) | not run |
| whole-circuit gain (top) | >= -8 dB | -4.92 dB at ss_cold | -4.40 dB at ss_cold (top) |
| compression | <= 1 dB | 0.17 dB at ss_cold | not run |
| output third-order intercept (stretch) | >= -8 dBm | +0.49 dBm at tt | not run |
| supply_power at tt | <= 22 mW | 17.0 mW | 17.0 mW (top) |
| stability rows | >= 45 deg | least 52.5 deg (common-mode loop at ff_hot) | least 57.4 deg (the same loop) |
| startup | <= 2.0 us | 1.47 us at ss_cold | not run |

The margin that extraction took at ss_cold: 0.53 dB of conversion gain, 0.26 dB of branch
balance, 5 % of IF bandwidth; 4.9 deg of the common-mode loop's margin at ff_hot. Cases
outside the three main corners (the supply and passive crossings) that still miss are
listed in `signoff/pending` with their design notes, as is everything not built yet; the
document *Design review* lists each finding with the run that covers it.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines, together
with ngspice 45 (with XSPICE d_cosim), Verilator, Icarus Verilog 13, OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, Netgen and KLayout, Python 3 with numpy, pytest,
cocotb and matplotlib (the datasheet's plots), and the sky130A PDK under `$PDK_ROOT`. `signoff run` judges every row of the specification on the
transistor benches. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
every failing item stands in `signoff/pending`, which CI prints.

## Running

Set up a fresh machine and run the whole circuit at tt (start-up, calibration through the SAR,
then gain, LO feedthrough and supply power):

    bash .ci/install && make top

Run the model's leakage yield over 100,000 draws at ss_cold, a record too long for CI (about
10 minutes on one core; the document *Python model* holds its result):

    make model-record

Run the tests (the measurement tests, then every sign-off configuration whole):

    make test

Take the calibration logic through the kit's OpenROAD flow to a routed block, and print
its violations, slacks, area and power (document *Logic flow*):

    make flow

Draw the datasheet's plots (document *dobgain datasheet*) from the last whole run of the main
configuration:

    make datasheet

On the project's CI machine the whole of `.ci/run` took 3608 s (revision 505d46f, 8 cores,
green). With the four searches a step it takes more than 80 minutes; the run of aabca20
is described under Results.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one subcircuit a file; vtoi, core, txpath and dobgain are the parents |
| rtl/ | calibration logic in SystemVerilog and its co-simulation wrapper |
| rtl/bench/ | the logic bench (cocotb around the model), the start-up and the reset tests |
| model/ | Python model; calibration.py is the plant that answers the logic bench |
| flow/ | the logic's OpenROAD flow: script, settings, constraints and report readers |
| benches/ | ngspice decks of the specification's figures, the loop-gain script and the post-processing script |
| benches/design/ | block design benches, run one at a time with `make design BENCH=name CORNER=tt` |
| dobgain/ | Python measurement code |
| model/ | Python model: gain, step error, LO leakage, noise floor and leakage yield (document *Python model*) |
| tests/ | pytest tests; tests/cases holds inputs written here, tests/faults the planted faults |
| signoff/ | sign-off configuration, the copy of the locked limits, and the pending list |
| doc/ | design review, block notes, measurement definitions, design failures |
