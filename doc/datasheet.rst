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
one supply of 1.08 to 1.32 V at -20 to 85 C and takes 5.6 mW.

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
   * - ITUNE (30 ns at 10 to 15 uA, see below)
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
charge as a 1 ns current pulse through a 5 Ohm trace into 35 pF.

RESULTS_HERE
