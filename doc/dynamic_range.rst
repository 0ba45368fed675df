Dynamic range in 6 mW
=====================

The ENC row is met at every corner: 1613 e at tt, 1915 e at ss_hot, 1539 e at ss_cold and 1392 e
at ff_cold, for 5.56 mW at tt (signoff run of the tree before the CSA was drawn, schematic; with the
CSA extracted and the cells on their replica cascode bias 1632 e at tt and 1933 e at ss_hot,
doc/datasheet.rst). This note gives the noise split
that led there, the scaling rule that sized the sections and how far the chain could go in 6 mW.
Inputs are from the schematic; the estimates below are from the scaling rule, not runs, unless a
run is named.

Where the noise is
------------------
Split by node (the CSA, node d with the differentiator's cells, na1, n2, na2, n4, and the other
blocks by name), from the noise bench at 30 ns, in runs/noise_split_tt.txt and
runs/noise_split_ss_hot.txt (`make noise-split`). Each node holds its own cells, capacitor and, for
n4, the tap. The first two columns are the channel with one unit section at each node (noise run
of that tree at tt, signoff run at ss_hot by block); the last two the shipped channel, with n2, na2
and n4 three units wide.

  ======== ============== ================ ============== ================
  node     one unit, tt   one unit, ss_hot three wide, tt three wide, ss_hot
  ======== ============== ================ ============== ================
  CSA      1026           1177             1025           1170
  d         858           1051              824           1016
  na1       526           not split         512            608
  n2        784           not split         448            537
  na2       782           not split         460            557
  n4        680           not split         426            522
  others    142            173              128            150
  total    1943           2324             1613           1915
  ======== ============== ================ ============== ================

(One unit at ss_hot was split by block only: LP1 1129 e, LP2 1267 e.) In the shipped channel the
CSA and node d hold two thirds of the noise power, and each of the four lowpass nodes 7 to 10 %.

Scaling rule
------------
A section scaled by k, with k times its cells (more instances, never m=) and k times its
capacitance, keeps its time constant, gain and swings; its noise power falls by k and its current
rises by k. With n_i the ENC share and I_i the current of node i, the shaper's noise power for a
total current I is smallest when k_i is proportional to n_i / sqrt(I_i).

With one unit, n_i / sqrt(I_i) at tt was 88 for na2 (four cells, about 79 uA), 79 for n2 (five
cells, 99 uA), 68 for na1 (three loads, 59 uA), 58 for n4 (seven cells, 138 uA) and 46 for d with
na1's loads (347 uA), at about 19.7 uA a cell (power bench at tt: LP1 158 uA for eight cells).
na1 cannot be scaled alone, since its signal is the copy current of d's cells, so n2, na2 and n4
were scaled, all by 3: 32 more cells, 0.72 mW more at tt. The rule gave 1627 e at tt and about 1940 e
at ss_hot; the runs gave 1613 and 1915 e. The capacitors were set so that each node's capacitance at
1 MHz, cells included, is three times the unit's (development ac runs at tt; the values are beside
the capacitors in spice/lp1.spice and spice/lp2.spice).

Scaling also averages the cells' mismatch over three times the instances: the gain sigma fell from
1.54 to 1.15 % at tt and from 3.53 to 1.97 % at ss_cold (pulse over 30 samples), while the nonlinearity,
set by the swings, moved little (2.69 to 2.38 % at ff_cold).

What is left in 6 mW
--------------------
0.44 mW (0.37 mA at 1.2 V) is left under the power row at tt. Node d (824 e at tt) and na1 (512 e)
now dominate the shaper. Scaling d by k scales Cd and the copy current into na1 with it, so na1's
loads and capacitor must follow; d and na1 together take about 0.35 mA per unit (diff 288 uA and
na1's three loads, power bench at tt), so the 0.37 mA left would buy k = 2 for both and lower the
ENC to about 1460 e at tt and 1720 e at ss_hot, at the cost of a 12 pF Cd, whose driver loop and
pole-zero unit would have to be redone. That is not built.

The cells set the rest. gmcell's excess noise is 4.8 at tt against the 3.5 the budget wants
(runs/cells_tt.txt). Each side's tail, 80u/1u at 10 uA, runs near weak inversion with a gm near
I/(n UT), about 300 uS, above the cell's 169 uS, and a degenerated pair passes its tail's noise
current to the output almost in full (R/(R + 2/gm) of it); the NMOS mirror adds the same way. With
tails and mirror in strong inversion (lower gm/I) the excess noise would fall towards 3, but that
needs more overdrive than 1.08 V at ss_cold leaves the outputs. With such a cell the stretch ENC of
1200 e would still need about twice the shaper's current.

The wider-range cell does not help the noise: at 20 uA a side its excess noise is 6.3 for 1.37
times the gm and 2 times the current, so the same ENC would take about 1.9 times the current, and
its tuning law differs from gmcell's (doc/failures.rst).
