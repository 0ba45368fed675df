Dynamic range in 6 mW
=====================

The ENC row is missed at ss_hot (2324 e against 2000 e); it is met at tt (1943 e), ss_cold (1890 e)
and ff_cold (1669 e). This note works out, from the cells built and their measured noise, range and
current, the lowest ENC that the chain reaches in 6 mW, and what would have to change. Every input
figure is from the schematic; the results are estimates from the scaling rule below, not runs.

Inputs
------
- Noise split by block, from the noise bench of this tree at tt and ss_hot (the runs that
  `make noise-split` records in runs/noise_split_tt.txt and runs/noise_split_ss_hot.txt):

  ======== ======= ========
  block    tt (e)  ss_hot (e)
  ======== ======= ========
  CSA      1026    1177
  diff      858    1051
  LP1       944    1129
  LP2      1036    1267
  others    142     173
  total    1943    2324
  ======== ======= ========

- Supply current of each shaper block at tt, from the power bench: differentiator 294 uA, LP1
  158 uA, LP2 217 uA (669 uA together); the channel takes 4.84 mW, so 1.16 mW (0.97 mA at 1.2 V)
  is left under the 6 mW row.
- The cells, from runs/cells_tt.txt and runs/cells_ss_cold.txt (make cells): gmcell at 10 uA a side
  has gm 169 uS, an excess noise of 4.8 at 1 MHz (5.3 at ss_cold) and holds 2 % to 37 mV; the
  3 kOhm cell tried at 20 uA a side had 231 uS, 6.3 and 62 mV (doc/failures.rst).

Scaling rule
------------
A section scaled by k, with k times its cells (more instances, never m=) and k times its capacitors,
keeps its time constant, gain and swings; its noise power falls by k and its current rises by k.
With n_i the ENC share and I_i the current of block i, the shaper's noise power for a total
current I is smallest when k_i is proportional to n_i / sqrt(I_i), and then equals
(sum of n_i sqrt(I_i))^2 / I. The CSA's share and the small blocks stay as they are.

Results
-------
- With the whole 6 mW (1635 uA for the three shaper blocks, k = 2.0 for the differentiator, 2.9 for
  LP1 and 2.8 for LP2), ENC is about 1730 e at ss_hot and 1470 e at tt.
- 2000 e at ss_hot needs about 1000 uA for the shaper (k near 1.5), that is about 5.2 mW at tt.
- At the present 4.84 mW, 2000 e at ss_hot needs the shaper's noise power 0.65 times what it is,
  that is cells with an excess noise of about 3.1 at tt in place of 4.8.

What it costs and what it leaves
--------------------------------
Scaling leaves the swings and the cells unchanged, so it does not move the nonlinearity, while it
averages the cells' mismatch over k times more instances, which would lower the gain sigma by about
sqrt(k). It costs MIM area (about 2.5 times the shaper's capacitors), the Cd driver's load if the
differentiator is scaled (Cd near 12 pF, with its loop margin and pole-zero unit to redo), and the
phase of the larger nodes' wiring. None of this is built yet; the ENC row stays pending until a
scaled channel is simulated at every corner.

The wider-range cell does not help the noise: at 20 uA a side its excess noise is 6.3 for 1.37
times the gm and 2 times the current, so the same ENC would take about 1.9 times the current, and
its tuning law differs from gmcell's (doc/failures.rst).
