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

Every figure below is from one `signoff run signoff/dobgain.toml` of this revision (the run
that `make test` makes), on the schematic: every block is transistors from its SPICE file,
with junction areas and estimated wire loads, and no layout is extracted yet. A figure is the
worst over the corners tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -20 C, res and cap high) and
ff_hot (ff, 1.98 V, 85 C, res and cap low), and over the mismatch samples where the row has
them.

| row | limit | worst figure (schematic) | status |
|---|---|---|---|
| function_typical: whole circuit at tt, top.gain_db | >= -8 dB | -1.23 dB | met |
| function_corners: the same at every corner | >= -8 dB | -5.79 dB at ss_cold | met |
| conversion_gain, highest step | >= -8 dB | -5.74 dB at ss_cold | met |
| gain_step, each adjacent step | 2.4 to 3.6 dB | 2.89 to 2.99 dB (all corners) | met |
| if_bandwidth, every step | >= 80 MHz | 2450 MHz at ss_cold | met |
| compression at -18 dBm output | <= 1.0 dB | 0.56 dB at ss_cold | met |
| residual_offset, 20 samples at ss_cold | <= 2.0 mV | 7.61 mV (17 of 20 within 1.21 mV) | not met, pending |
| search_cycles | <= 64 | 51 | met |
| trim_range, each polarity | >= 20 mV | 35.6 mV at ss_cold | met |
| trim_step | <= 0.999 mV | 0.478 mV at ff_hot | met |
| lo_feedthrough | <= -45 dBm | -48.9 dBm at ff_hot (-58.9 dBm at tt) | met |
| lo_feedthrough_mismatch, 5 samples a corner | <= -45 dBm | -45.8 dBm at ff_hot | met |
| supply_power at tt | <= 22 mW | 15.4 mW | met |
| stability_ssf / cascode / diode / outbuf | >= 45 deg | 51.4 / 115.6 / 91.3 / 86.2 deg | met |
| startup | <= 2.0 us | 1.46 us at ss_cold | met |
| bandwidth_spread (stretch) | <= 25 % | 9.7 % at ss_cold | met |
| oip3 at tt (stretch) | >= -8 dBm | -12.7 dBm | not met |
| model_agreement, logic_bench, logic_reset, flow rows | | not built yet | pending |

The search runs through the SAR logic in ngspice (d_cosim with Verilator) at 20 MHz: 51 clocks
from hold to DONE. At tt the whole circuit draws 15.4 mW and leaves -58.9 dBm of LO at RFOUT.
What is not built yet, and every row not met, stands in `signoff/pending` with its reason.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines, together
with ngspice 45 (with XSPICE d_cosim), Verilator, Python 3 with numpy and pytest, and the
sky130A PDK under `$PDK_ROOT`. `signoff run` judges every row of the specification on the
transistor benches. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
every failing item stands in `signoff/pending`, which CI prints.

## Running

Set up a fresh machine and run the whole circuit at tt (start-up, calibration through the SAR,
then gain, LO feedthrough and supply power):

    bash .ci/install && make top

Run the tests (the measurement tests, then every sign-off configuration whole):

    make test

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one subcircuit a file; vtoi, core, txpath and dobgain are the parents |
| rtl/ | calibration logic in SystemVerilog and its co-simulation wrapper |
| benches/ | ngspice decks of the specification's figures, the loop-gain script and the post-processing script |
| benches/design/ | block design benches, run one at a time with `make design BENCH=name CORNER=tt` |
| dobgain/ | Python measurement code |
| tests/ | pytest tests; tests/cases holds inputs written here, tests/faults the planted faults |
| signoff/ | sign-off configuration, the copy of the locked limits, and the pending list |
| doc/ | design review, block notes, measurement definitions, design failures |
