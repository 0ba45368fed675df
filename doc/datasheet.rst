LATIS readout channel
=====================

LATIS is one readout channel for a cathode pad of an interpolating-pad gas chamber, in IHP SG13G2
with sg13_lv devices. A charge-sensitive preamplifier (CSA) integrates the pad charge from 35 pF
on a 0.75 pF MIM capacitor, and a CR-RC4 semi-Gaussian shaper turns the step into a positive pulse
of about 3 mV/fC above a held baseline, for an analog sampling memory with 10 pF of input.

Every time constant of the shaper, the differentiator's included, is a capacitor over the
transconductance of gm cells that are all biased from one tuning current (ITUNE). The stage gains
are ratios of cell counts and capacitors, so ITUNE moves the peaking time from below 25 ns to above
40 ns at every corner while the 30 fC amplitude changes by less than 5 %. The channel runs from
one supply of 1.08 to 1.32 V at -20 to 85 C and takes 5.65 mW at 10 uA of ITUNE (tt).

Block diagram
-------------

::

    IN ─┬─ CSA ── Cd driver ── Cd ── d ─ copy ─► na1 ── n2 ── na2 ── n4 ═╡15 pF╞═ gate ── PMOS follower ── OUT
        │  Cf, Rf on X             1/gm_d      LP1          LP2  └ tap t4     │
       Cinj ◄ CAL_IN, CAL_EN       Rpz unit into d                            └── holder to vrefg
                 ITUNE ─► every gm cell, the follower source and the cell bias replicas

.. list-table::
   :header-rows: 1
   :widths: 18 16 66

   * - block
     - file
     - function
   * - CSA and Cd driver
     - spice/csa.spice
     - folded cascode with a 2 mm NMOS input at 2.3 mA, Cf 0.75 pF (cap_cmim), a triode NMOS
       discharge of about 10 MOhm, a triode pole-zero unit into d, and a shunt-feedback follower that
       drives Cd; drawn (layout/csa.py)
   * - differentiator
     - spice/diff.spice
     - Cd into node d, held at vref_d by fifteen copy cells whose copy halves feed na1
   * - first lowpass
     - spice/lp1.spice
     - na1 (three loads on the copy current) and n2 (nine inputs into six loads)
   * - second lowpass
     - spice/lp2.spice
     - na2 (six into six) and n4 (twelve inputs into nine loads that sense a tap of n4)
   * - output follower
     - spice/sf.spice
     - PMOS source follower, its gate coupled from n4 by 15 pF, 35 ITUNE copies as its source
   * - baseline holder
     - spice/blh.spice
     - slow servo that holds the follower's gate at vrefg, so OUT rests one follower Vsg above it
   * - bias
     - spice/bias.spice
     - IBIAS and ITUNE mirrors, cell bias replicas, filtered shaper references, start-up bypass
   * - calibration
     - spice/cal.spice
     - 100 fF Cinj, transmission gate to CAL_IN, switch to VSS, enable inverter

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - pin
     - direction
     - description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V; VSS is the substrate
   * - IN
     - input
     - detector pad, held by the CSA at 0.33 to 0.55 V over the corners; positive charge gives a
       positive pulse at OUT
   * - OUT
     - output
     - pulse above the baseline, into 10 pF; the baseline sits at 0.49 to 0.62 V over the corners
   * - IBIAS
     - input
     - 10 uA sunk from the pin, which sits a PMOS diode drop below VDD; sets every fixed current
   * - ITUNE
     - input
     - 2.5 to 40 uA sunk from the pin, which sits a PMOS diode drop below VDD; sets the peaking time
   * - CAL_IN
     - input
     - calibration step, 100 fC per volt through Cinj
   * - CAL_EN
     - input
     - high connects Cinj to CAL_IN, low connects it to VSS

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - quantity
     - min
     - typical
     - max
   * - supply VDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - temperature
     - -20 C
     - 27 C
     - 85 C
   * - IBIAS
     -
     - 10 uA
     -
   * - ITUNE (30 ns at 8.7 to 14.6 uA, see below)
     - 2.5 uA
     -
     - 40 uA
   * - detector capacitance
     -
     - 35 pF
     -
   * - load on OUT
     -
     - 10 pF
     -
   * - charge, for the linearity row
     - 2 fC
     -
     - 100 fC

The benches feed IBIAS and ITUNE from current sinks with 10 MOhm in parallel, and the detector
charge as a 1 ns current pulse through a 5 Ohm trace into 35 pF. The noise bench takes the trace
and the pins' 10 MOhm as noiseless, so the ENC rows hold the channel's own noise. A real trace adds
its thermal noise.

Electrical characteristics
--------------------------

Figures are from the transistors, with the CSA extracted from its layout (Magic, capacitance only)
and every other block as schematic, in the `signoff run signoff/latis.toml` of this tree, which CI
repeats on every landing; the run folder of each bench and corner is under build/signoff/latis/spec/.
signoff's own tables print "on the schematic" for these rows because four of the five blocks are
schematic. The CSA in their netlists (cells.spice in each run folder) is Magic's extraction with the
parallel fingers of each device merged into one instance with m (`make extracted`), which gives the
30 fC peak of Magic's flat netlist at tt (96.18 mV both).

The corners are tt (1.2 V, 27 C), ss_hot (ss, 1.08 V, 85 C, resistors and MIM wcs), ss_cold (ss,
1.08 V, -20 C, wcs) and ff_cold (ff, 1.32 V, -20 C, bcs). Peaking times and amplitudes are at 10 uA
of ITUNE unless a row trims ITUNE to 30 ns.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 10 12

   * - row
     - limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - status
   * - ENC, 35 pF, 30 ns (e rms)
     - at most 2000
     - 1632
     - 1933
     - 1517
     - 1408
     - met
   * - shortest peaking time (ns)
     - at most 25
     - 16.9
     - 19.6
     - 16.6
     - 14.9
     - met
   * - longest peaking time (ns)
     - at least 40
     - 83.9
     - 98.1
     - 78.4
     - 71.4
     - met
   * - 30 fC gain change, 25 to 40 ns (%)
     - at most 5
     - 1.22
     - 4.61
     - 0.44
     - 0.46
     - met
   * - gain, 2 to 100 fC fit (mV/fC)
     - at least 2.5
     - 3.09
     - 2.78
     - 2.96
     - 3.29
     - met
   * - nonlinearity, 2 to 100 fC (% of 100 fC)
     - at most 2
     - 1.21
     - 0.73
     - 0.27
     - 2.17
     - open at ff_cold
   * - 30 fC peak at 10 uA ITUNE (mV)
     - at least 75
     - 96.5
     - 84.8
     - 90.1
     - 106.6
     - met
   * - peaking time at 10 uA ITUNE (ns)
     -
     - 31.9
     - 36.9
     - 30.9
     - 27.6
     -
   * - output baseline (mV)
     -
     - 522
     - 543
     - 620
     - 490
     -
   * - gain sigma (%)
     - at most 2
     - 1.10 (1)
     - 1.36 (2)
     - 1.04 (2)
     - 1.18 (2)
     - met
   * - baseline sigma (mV)
     - at most 10
     - 1.04 (1)
     - 1.14 (2)
     - 1.18 (2)
     - 1.10 (2)
     - met
   * - CSA phase margin, 35 pF (deg)
     - at least 60
     - 77.5
     - 79.9
     - 75.2
     - 78.0
     - met
   * - other loops' least phase margin (deg)
     - at least 60
     - 65.4
     - 67.3
     - 65.1
     - 63.6
     - met
   * - start-up after a 10 us supply ramp (us)
     - at most 50
     - 35
     - 45
     - 35
     - 25
     - met
   * - idle power at 10 uA of ITUNE (mW)
     - at most 6
     - 5.65
     -
     -
     -
     - met (tt only)
   * - model against transistors, 30 fC peak (%)
     - at most 3
     - 0.54
     - 0.44
     - 0.26
     - 0.79
     - met
   * - calibration pulse over the 30 fC pulse
     - 0.85 to 1.15
     - 0.997
     - 1.106
     - 1.096
     - 0.900
     - met
   * - output from CAL_IN with CAL_EN low (% of 30 fC)
     - at most 2
     - 0.20
     - 0.21
     - 0.19
     - 0.20
     - met
   * - stretch: ENC (e rms)
     - at most 1200
     - 1632
     - 1933
     - 1517
     - 1408
     - missed, gates nothing

(1) 30 samples of the pulse bench in the signoff run, which samples mismatch at tt only. Over 90
samples (`make mismatch`, runs/mismatch_tt.txt) the tt figures are 1.18 % and 1.12 mV.

(2) 90 samples of the pulse bench at 10 uA of ITUNE, CSA extracted (`make mismatch`,
runs/mismatch_CORNER.txt).

The row limits are the specification's. The gain change is read on the tune bench with ITUNE
trimmed to 25 and to 40 ns (to within the trim's 0.125 ns) and at ten log steps of ITUNE between
them, so the largest and smallest amplitudes in the window are measured points. The earlier bench
sampled ITUNE in sqrt(2) steps and interpolated the window's ends, which gave 1.34, 4.85, 0.61 and
0.69 % at tt, ss_hot, ss_cold and ff_cold with Magic's flat CSA.

The nonlinearity row is open: it misses 2 % at ff_cold (2.17 % here), and doc/failures.rst lists
the eight attempts behind it. The sixth gave 1.39 % at ff_cold at the cost of
a 5.007 % gain change at ss_hot. The seventh, a triode degeneration in every cell that follows
ITUNE, gave 0.17 to 0.53 % at the four corners but lost 13 to 17 % of the gain (2.37 mV/fC at
ss_hot) and raised the ENC at ss_hot to 2169 e. At the
specification's crossings, with the CSA extracted (`make crossings`, runs/crossings_*.txt), the
nonlinearity is missed at ff, 85 C, 1.08 V, bcs (4.24 %, with a gain of 2.57 mV/fC); ss, -20 C,
1.08 V, bcs (3.38 mV/fC, 1.13 %) and ff, -20 C, 1.32 V, wcs (2.93 mV/fC, 0.68 %) meet. The ENC
meets 2000 e at all three: 1909 e at ff, 85 C, 1.08 V, bcs, 1437 e at ss, -20 C, 1.08 V, bcs and
1494 e at ff, -20 C, 1.32 V, wcs (noise bench, same runs).

Typical characteristics
-----------------------

The curves below are from `make curves` (runs/curves.txt holds every plotted number and the commands),
with the CSA extracted and the rest as schematic, at tt unless the plot names the corners.

.. figure:: window.png

   30 fC with ITUNE trimmed to 25, 30 and 40 ns peaking (records bench window).

.. figure:: charge.png

   Peak amplitude at 30 ns against charge, and its deviation from the least-squares line through
   2 to 100 fC as a share of the 100 fC amplitude (lin bench of the signoff run).

.. figure:: enc_cdet.png

   ENC at 30 ns peaking against detector capacitance (noise bench with cdet at 10, 20, 35 and 50 pF).

.. figure:: gain_itune.png

   30 fC gain and peaking time against ITUNE at the four corners (tune bench of the signoff run).
   The shaded band is the 25 to 40 ns window.

.. figure:: pulse.png

   30 fC at 100 ns, then 0.3 V steps on CAL_IN with CAL_EN low (350 ns) and high (750 ns), from
   the cal bench at tt (`make pulse`).

Setting the peaking time
------------------------

The peaking time follows ITUNE roughly as ITUNE^-0.6, because every cell's gm follows its tail that
way, and no other pin moves it. 30 ns needs 11.1 uA at tt, 14.6 uA at ss_hot, 10.5 uA at ss_cold
and 8.7 uA at ff_cold (trimmed ITUNE in the lin run), and 25 to 40 ns needs 6.8 to 15.9 uA at tt
(window run). A system that sets ITUNE per chip from a measured peaking time can use the calibration
input: a step of V on CAL_IN with CAL_EN high injects 100 fC per volt, within the MIM corner of 10 %.
The gain then holds within the gain-change row across the window. Power rises with ITUNE, because
every cell's tails and the follower's source copy it.

Calibration
-----------

CAL_EN high connects Cinj (100 fF) to CAL_IN through a transmission gate, low connects Cinj to
VSS, so a CAL_IN step with CAL_EN low gives no pulse (0.19 to 0.21 % of the 30 fC pulse). The
calibration pulse from a 0.3 V step is 0.90 to 1.11 of the 30 fC detector pulse over the corners,
because Cinj follows the MIM corner while the bench charge is exact (cal bench of the signoff run,
CSA extracted).
The cal bench steps CAL_IN at 350 and 750 ns, 250 ns after the 30 fC pulse; with the steps at 500
and 1300 ns, as in the earlier pulse bench, the output with CAL_EN low was 0.09 to 0.16 %.

Layout
------

Only the CSA, with its Cd driver, references and bias filters, is drawn. layout/csa.py places the
kit's PCells (library SG13_dev) for every device of spice/csa.spice and wires them with its own
metal and vias, and `make layout` writes build/gds/csa.gds. The transistors, Cf and the driver's
compensation capacitor stand in one row, the resistors and the bias-filter capacitors in a second
row above it, and every net has one Metal4 trunk in the channel between the rows.

- The input device is one row of 202 fingers of 10 um, the two end fingers being dummies with gate,
  source and drain on VSS, so every input finger sees the same poly pitch.
- Cf is placed against one end of the input, the Rf chain and the pole-zero unit against the other,
  with the 20-finger Rf reference beside the chain.
- The signal path follows in order (input cascode, fold, PMOS and NMOS cascodes, follower), so the
  fold node and X stay short. The reference and its five copies are single fold fingers in the
  fold's well, and the sinks stand beside their diode with their ratios as finger counts.
- The 150 um and 80 um filter capacitors are arrays of 50 um and 40 um units, because one cap_cmim
  may hold at most 8 pF in the PCell and 5625 um2 of MIM (MIM.g).

.. figure:: csa_layout.png

   The drawn CSA, 1869 um by 263 um (`make layout-png`).

signoff/latis_csa.toml judges the drawn CSA alone. Its bench (benches/csa_stb.sp) has the 35 pF
detector behind 5 Ohm on IN, the differentiator's Cd from y into a node held at 0.40 V that also
takes pz, and a 10 uA sink on ib. Figures from `signoff run signoff/latis_csa.toml`, extracted
layout:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - CSA phase margin, at least 60 deg
     - 70.1 deg
     - 74.1 deg
     - 67.6 deg
     - 71.0 deg
   * - unity-gain frequency
     - 77.6 MHz
     - 68.2 MHz
     - 88.4 MHz
     - 84.8 MHz
   * - 30 fC step at y (not judged)
     - 44.8 mV
     - 40.3 mV
     - 43.5 mV
     - 48.5 mV

The kit's KLayout DRC deck finds no error (density and antenna rules are not run), LVS (Magic and
netgen) matches the schematic, the area is 491 782 um2 and the extracted wiring adds 6642 fF over
all nets (fold 512 fF, y 452 fF, in_drain 405 fF, x 166 fF, in 145 fF). A planted slip
(tests/faults/dummy_gate_bar.patch, the input's gate bar drawn across the dummies) is caught by
LVS. Magic extracts every finger as a device (1110 MOS), which makes a channel run with the CSA
extracted about 2.2 times slower than on the schematic (pulse at tt, 209 s against 94 s).

Model
-----

model/ holds a real-number SystemVerilog model of the channel, one module a block, run by Verilator
with a C++ harness (model/harness.cpp) at a fixed step of 0.01 ns. Every node is a deviation in mV
from its rest level.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - module
     - equations
   * - csa
     - the charge on Cf decays by Rf Cf, and y answers it through the loop's two time constants
   * - differentiator
     - Cd and the pole-zero current charge d against 1/gm_d, whose cells answer with their own lag
   * - section
     - a gm-C node integrates its input cells' current against its load cells', both through the
       cells' lag; each cell's current is s tanh(v/s), with one scale s for the input cells and one
       for the loads, and the node clips at its swing limits
   * - lp1, lp2
     - two sections each: na1 and n2, na2 and n4
   * - follower
     - the coupling capacitor and the PMOS follower as a gain and one pole, clipped, on the baseline
   * - latis_model
     - the blocks chained from the charge to OUT

benches/model.py is the model bench. At the corner it runs at, it simulates the blocks that it wires
itself (the CSA with 35 pF and the differentiator as its load; the shaper driven by the CSA's step;
DC sweeps for Rf and the swing limits), fits every parameter from those block runs, runs the model
for 30 fC at 10 uA of ITUNE and the transistor channel for the same charge, and prints error_pct,
the difference of the two peaks as a share of the transistors'. A wiring slip in the top level
therefore shows as a model error (tests/faults/lp2_input_from_na1.patch moves it to 36 to 39 % on
the schematic).

The scales of each section are fitted from a 100 fC step of the shaper block at the same corner,
and the 30 fC fit of the time constants is then made through the fitted cells. The fits use
scipy's Nelder-Mead. The CSA stays linear, and the model has no baseline holder, so it shows none
of the holder's undershoot in a pile-up. Its two records, made from block runs at tt with the CSA
extracted:

- runs/pileup_tt.txt (`make pileup`): a second 30 fC charge 50 ns after the first peaks 0.07 %
  higher than a lone one, and 0.002 % from 75 ns on; at 200 ns the transistors give -0.08 %, the
  holder's undershoot.
- runs/linearity_tt.txt (`make linearity`): against its small-signal line through -20 to 20 fC
  (3.21 mV/fC) the model falls 1.37 % at 50 fC, 5.4 % at 100 fC and 17.5 % at 200 fC, and negative
  charges clip at -158 mV. At 100 fC the transistors give 308.6 mV against the model's 303.5 mV, so
  the model is 1.6 % low there (it was 3.4 % high without compression). A development run of the
  same bench at ff_cold, made on the cells before their replica cascode bias, gave 2.4 % low, and
  it was not repeated. The 1 % that the model aims for at 100 fC is not reached; the n4 section and
  the follower carry most of the gap.

Open rows
---------

signoff/pending lists every row that is not met yet, with its best figure. In this release:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - row
     - state
   * - nonlinearity
     - 2.17 % at ff_cold against 2 % (CSA extracted); eight attempts in doc/failures.rst, the
       sixth 1.39 % at ff_cold with the gain change at 5.007 % at ss_hot, the seventh within 2 %
       everywhere but with the gain and ENC missed at ss_hot
   * - crossings
     - at ff, 85 C, 1.08 V, bcs: nonlinearity 4.24 % (CSA extracted, make crossings)
   * - cell targets
     - excess noise 4.85 against 3.5, gm sigma 0.85 % against 0.35 %, copy-cell output conductance
       1.45 % of gm against 0.5 % (make cells); these are the plan's targets for the cells, not rows
       of the specification
   * - model linearity
     - 1.6 % below the transistors at 100 fC at tt (and 2.4 % at ff_cold on the earlier cells),
       against 1 %
   * - front end in use
     - overload recovery, mean input current, supply steps and small detectors (design review R37 to
       R40) have no bench yet
   * - pulse delay
     - a third of the peaking time is delay (R41, runs/pulse_fit_tt.txt)
