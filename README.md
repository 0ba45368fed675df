# LATIS

LATIS is one readout channel for a cathode pad of an interpolating-pad gas chamber, in IHP SG13G2
(sg13_lv devices, 1.08 to 1.32 V, -20 to 85 C). A charge-sensitive preamplifier (CSA) integrates
the pad charge from 35 pF on a MIM capacitor, and a CR-RC4 semi-Gaussian shaper turns the step into
a pulse for an analog sampling memory.

Every time constant of the shaper, the differentiator's included, is a capacitor over the
transconductance of identical gm cells, and every cell is biased from one tuning current (ITUNE).
Stage gains are ratios of cell counts, and the pole Q of each lowpass follows from coincident
first-order sections. ITUNE therefore moves the peaking time over the 25 to 40 ns range without a
second control.

## Block diagram

    IN ─┬─ CSA ── Cd driver ── CR differentiator ── LP1 ── LP2 ── PMOS follower ── OUT (10 pF)
        │  Cf, Rf on node X    Cd into 1/gm_d       (inv)         │
       Cinj ◄ CAL_IN, CAL_EN   Rpz across Cd          ▲      ▲     │
                                     ▲                │      │     │
                            ITUNE ───┴────────────────┴──────┘     │
                                     ▲                             │
                                     └──── baseline holder ◄───────┘

| block | file | description |
|---|---|---|
| CSA and Cd driver | spice/csa.spice | folded cascode with a large NMOS input, cap_cmim feedback and a triode MOS discharge, PMOS follower to Cd |
| gm cell | spice/gmcell.spice | PMOS pair with triode degeneration gated by its inputs, one tail per side mirrored from ITUNE |
| differentiator | spice/diff.spice | Cd into node d, held at vref by eight gm cells in unity feedback, Rpz across Cd |
| lowpass | spice/lp.spice | two first-order gm-C sections, three input cells into one load cell each, used as LP1 and LP2 |
| output follower | spice/sf.spice | PMOS source follower with its body on its source, 0.5 mA |
| baseline holder | spice/blh.spice | integrating OTA servo from OUT to node d against vrefo |
| bias | spice/bias.spice | IBIAS and ITUNE mirrors, shaper references vref, vref4 and vrefo |
| calibration | spice/cal.spice | 100 fF Cinj, transmission gate to CAL_IN, switch to VSS, enable inverter |
| top | spice/latis.spice | the channel, included by the testbenches |

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IN | input | detector pad, positive charge |
| OUT | output | positive pulse above the baseline, into 10 pF |
| IBIAS | input | 10 uA sunk |
| ITUNE | input | 2.5 to 40 uA sunk |
| CAL_IN | input | calibration step, 100 fC per volt through Cinj |
| CAL_EN | input | high connects Cinj to CAL_IN, low connects it to VSS |

## Results

All figures are from the schematic (no block is drawn yet), from the run `signoff run
signoff/latis.toml` of this tree, whose values are in build/signoff/latis/spec/values.csv. Worst
means the worst of the four corners tt, ss_hot, ss_cold and ff_cold. The noise split is from
`make noise-split` (runs/noise_split_tt.txt and runs/noise_split_ss_hot.txt).

| row | limit | tt | worst (corner) | status |
|---|---|---|---|---|
| ENC, 35 pF, 30 ns | at most 2000 e | 4208 e | 5079 e (ss_hot) | missed, pending |
| shortest peaking time | at most 25 ns | 17.1 ns | 23.9 ns (ss_hot) | met |
| longest peaking time | at least 40 ns | 75.4 ns | 67.3 ns (ff_cold) | met |
| gain change, 25 to 40 ns | at most 5 % | 27.1 % | 36.0 % (ss_cold) | missed, pending |
| gain, 2 to 100 fC fit | at least 2.5 mV/fC | 4.31 mV/fC | 2.80 mV/fC (ss_hot) | met |
| nonlinearity, 2 to 100 fC | at most 2 % | 7.9 % | 7.9 % (tt) | missed, pending |
| gain sigma, 30 samples | at most 2 % | 2.6 % | | missed, pending |
| baseline sigma, 30 samples | at most 10 mV | 9.6 mV | | met |
| power, idle | at most 6 mW | 4.78 mW | | met |
| 30 fC peak at 10 uA ITUNE | at least 75 mV | 94.6 mV | 80.9 mV (ss_hot) | met |
| CSA phase margin | at least 60 deg | 80.4 deg | 78.5 deg (ss_cold) | met |
| other loops' phase margin | at least 60 deg | 87.6 deg | 86.4 deg (ff_cold) | met |
| start-up after a 10 us ramp | at most 50 us | 30 us | 30 us (ss_hot, ss_cold) | met |
| model against transistors | at most 3 % | | | not built, pending |
| calibration pulse over detector pulse | 0.85 to 1.15 | 0.999 | 0.891 (ff_cold) | met |
| cal_in activity with cal_en low | at most 2 % | 0.07 % | 0.18 % (ff_cold) | met |

The stretch ENC of 1200 e is missed (3581 e at best, ff_cold). At tt the first lowpass section
contributes 3634 e of the ENC, the differentiator 1350 e, the second lowpass 1218 e and the CSA
945 e.

The plot below is made by `make pulse` (benches/plot_pulse.py from the pulse testbench at tt,
schematic): a 30 fC charge at 100 ns, then 0.3 V steps on CAL_IN with CAL_EN low (500 ns, no
pulse) and high (1300 ns, 30 fC).

![30 fC pulse at tt](doc/pulse.png)

## Running

The channel at typical, a 30 fC pulse with its figures and a plot in doc/pulse.png (the target
makes a venv under build/ and installs matplotlib from PyPI into it):

    make pulse

The tests (unit tests of the project's own measurements, then `signoff run` on every configuration
in signoff/, then the pending list):

    make test

CI runs `bash .ci/run`, which installs pytest in a venv under build/ and runs `make test`.

The project needs the `signoff` command of this machine, ngspice 45 and the IHP SG13G2 kit under
$PDK_ROOT. `signoff` runs the testbenches in benches/ at every corner of the specification and holds
each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on signoff/pending, the list of rows and parts that are
not met or not built yet.

Design records outside CI are make targets that write under runs/, from the schematic:

| target | record |
|---|---|
| make noise-split | noise share of each block at tt and ss_hot |
| make swings | every node's swing at 10 and 100 fC at tt and ss_cold, beside the 2 % point of the cell that senses it when runs/cells_CORNER.txt holds one |
| make tune-nodes | every node's 30 fC amplitude with ITUNE trimmed to 25 and to 40 ns, at tt and ss_cold |
| make crossings | lin and the shortest bench of each block (pulse, stb, startup) at the three crossings, held to the locked rows |

The last three run `signoff sim` on benches/records.toml and benches/crossings.toml. Both include
build/configs/channel.toml, which `make configs` derives from signoff/latis.toml with its library
and benches but without its rows, so these configurations judge nothing themselves. A missed row is
recorded in runs/crossings_CORNER.txt, while a run that prints no figure fails the target. The nodes
they probe are listed once, in benches/nodes.spice. `make cell-figures CELL_RUN=FOLDER` prints the
figures of one cell run.

The power bench reads each block's supply current from a twin of the top level with a zero-volt
source in every instance's supply pin (benches/supplies.spice). `make supplies` remakes it after
spice/latis.spice changes, and the unit tests fail until it is remade.

## Files

| folder | contents |
|---|---|
| spice/ | one block a file, hand-written SPICE |
| benches/ | plain ngspice testbenches, the fixture they share, and the project's measurement scripts |
| signoff/ | latis.toml (configuration), latis.limits.toml (copy of the locked limits), pending |
| tests/ | unit tests; cases/ holds inputs written here, fixtures/ files from elsewhere, faults/ planted bugs |
| doc/ | design review table, design failures, plots |
| runs/ | recorded runs of make targets |
