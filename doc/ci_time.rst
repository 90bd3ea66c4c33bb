=========
CI time
=========

One CI run (``bash .ci/run`` in a clean clone) must stay within 120 CPU
minutes, user plus system, so that it fits a two-core machine inside CI's
120 minutes, and within 30 minutes on 8 cores. The sign-off runs one ngspice
process a bench, corner or mismatch sample, each on one thread, as many at a
time as there are cores. A whole-channel ngspice run holds about 2.4 GB and
spends most of its time evaluating the kit's device models, so eight at a
time on one machine run about twice as slowly as one alone. The CPU time of a
run therefore grows with the cores it shares.

1 Runs
======

The two runs below are compared throughout this document.

========== =========================================================== ======== =========
Commit     Command                                                     Wall     CPU
========== =========================================================== ======== =========
01e2279    ``time signoff run signoff/ttd.toml`` in a clone, 8 cores    28.9 min 218.9 min
66d0357    ``time bash .ci/run`` in a clean clone, empty HOME, 8 cores  19.9 min 104.8 min
========== =========================================================== ======== =========

The first covers the ttd configuration alone, the second the whole CI run
(pytest, both configurations, the drawn stage's DRC, LVS and extraction).
A third clean-clone run, of commit cd9f27c, adds the logic bench, the stock
OpenROAD flow, the model bench and their two planted faults, and runs at
most six benches at once (``signoff run -j 6``, because a whole-channel
ngspice run holds about 2.4 GB): green in 22.7 minutes and 103.6 CPU
minutes, with the channel's figures equal to those of 66d0357. In that
run the flow bench took 2.1 minutes, the model bench's three corners, run
side by side, 1.9 minutes, and the faults group 136 s. A clean-clone run
of commit b54d087 (the model's quadrature cubic and ``make model-records``,
which is not part of CI) was green in 20.6 minutes and 94.8 CPU minutes
(90.8 user, 4.0 system) with nothing else on the machine.
Both ran with nothing else on the machine, except that six trial operating
points of the slow corner ran for about two minutes beside the ttd_stage8
part of the second. The spec group of ttd took 1730 s in the first and 892 s
in the second.

2 Where the time went
=====================

In the run of 01e2279 the 30 mismatch samples took about 5 minutes each,
eight at a time, and the channel bench 17 minutes at ss_1v7_0c. A timing
deck on the typical netlist (not committed) shows why. The deck expansion
takes 12 s, and every operating point of the channel core takes 5.6 s
alone: ngspice's first Newton attempt fails after 100 iterations, and
dynamic gmin stepping converges after 765 more. At ss_1v7_0c dynamic gmin
stepping fails too, and true gmin stepping takes over. The mismatch deck
made 17 operating points a sample, one to read the supply and one for each
code's sweep. Frequency points are cheap
in comparison: a 61-point sweep costs 0.2 s more than a 21-point one.

3 Changes
=========

The changes below were kept, because the figures of section 4 hold with them.

- Operating-point hints (``.nodeset``) in benches/channel_core.inc put the
  signal path at VCM (1.25 V) and the buffers' common-mode gates at 1.02 V.
  At tt the operating point then converges directly in 28 iterations
  (1.4 s, most of it a cost that every analysis pays whatever its
  iterations). At the calibrated codes of ss_1v7_0c and ff_1v9_85c the
  hints do not take, and those sweeps fall back to gmin stepping as before. At ss_1v7_0c a
  full set of hints from that corner's own operating point converges in 7
  iterations, but not once the bias core's nodes are left out of it; at
  ff_1v9_85c the buffers' common-mode gates sit at 1.31 V.
- The code sweep is one loop of the control language over the 16 codes,
  with the code's bits computed in the loop and the supply read from the
  source, so the operating point that only read the supply is gone.
- The mismatch bench sweeps at 10 points a decade. Up to 5 MHz, all that it
  reads, the phase of code 15 then turns by at most 75.7 degrees a point
  over the 30 samples of the run of 66d0357; above 6 MHz the steps near 180
  degrees and are not read. The channel bench reuses the deck at 30 points a
  decade from 0.1 to 20 MHz, the grid of its group-delay reading, so its
  figures do not move.
- The channel transient sets ``xtrtol=7``. Its d_cosim instance makes
  ngspice cut trtol from 7 to 1 for the whole circuit. Back at 7 the tt
  transient takes 8073 time points against 9325.

The 30 mismatch samples alone (``time signoff sim signoff/ttd.toml mismatch
--corner tt`` on the working tree before commit 66d0357, with the same
mismatch deck and hints) took 5.4 minutes and 34.6 CPU minutes. The channel bench took 7.0, 14.7 and 10.0 minutes at tt, ss_1v7_0c
and ff_1v9_85c (transient 6.0, 5.7 and 5.9 minutes), against 11.5, 17.0 and
11.6 minutes in the run of 01e2279.

Levers tried and not kept are listed below.

- A sweep of codes 0, 1, 2, 4 and 8 only, each other code's delay taken as
  the sum of its stages' delays. In the sweeps of mismatch samples 1 to 5 of
  the run of 01e2279 that sum lies up to 0.173 ns from the measured delay
  (sample 2, code 15), because a stage's offset moves the operating point of
  the stages after it. Over the 0.05 ns allowed, so every code is still
  swept.
- ngspice's convergence options on the typical netlist: ``noopiter`` (765
  iterations, 6.5 s), ``gminfactor=3`` (785), ``itl2=20`` (775), source
  stepping alone (636 iterations, 6.3 s), ``bypass=1`` and ``rshunt=1e12``
  (no gain). None was faster than the default.
- Source stepping in place of gmin stepping (``option gminsteps=0``) in the
  code sweep. At ss_1v7_0c it converges in 857 iterations against 2000 to
  2300, and the sweep took 4.2 minutes beside a few other runs (9.0 in the
  CI run of 66d0357), with the delays within
  0.0074 ns. At ff_1v9_85c it fails on some codes, and ngspice's fallback,
  a transient operating point, ends the sweep with 'Timestep too small'.

4 Figures of both runs
======================

Every row of signoff/ttd.toml at every corner is given below for both runs.
The mismatch samples move by 0.0073 ns at most. Reading the 5 MHz phase
from the 10-point grid in place of the 30-point one accounts for about that
much: on the sweeps of sample 1 of the run of 01e2279, every third point
moves the 16 delays by 0.0054 ns at most. cal_time at ss_1v7_0c moves by 0.0003 us, cal_delay,
gd15_variation and gain_spread at tt by 0.0001 of their units, and the noise
at tt by 0.01 uVrms. Everything else is the same to the printed digit.

======================== ============ ========== ========== ========== ======
Row                      Corner       01e2279    66d0357    Change     Unit
======================== ============ ========== ========== ========== ======
function_tt              tt           1.692      1.692      +0.0000    ns
function                 tt           1.692      1.692      +0.0000    ns
function                 ss_1v7_0c    0.02       0.02       +0.0000    ns
function                 ff_1v9_85c   6.9147     6.9147     +0.0000    ns
cal_time                 tt           7.5007     7.5007     +0.0000    us
cal_time                 ss_1v7_0c    7.5007     7.501      +0.0003    us
cal_time                 ff_1v9_85c   7.5007     7.5007     +0.0000    us
cal_delay                tt           0.3123     0.3122     -0.0001    ns
cal_delay                ss_1v7_0c    0.9093     0.9093     +0.0000    ns
cal_delay                ff_1v9_85c   4.9888     4.9888     +0.0000    ns
gd15_variation           tt           10.7133    10.7132    -0.0001    %
gd15_variation           ss_1v7_0c    9.8918     9.8918     +0.0000    %
gd15_variation           ff_1v9_85c   12.0784    12.0784    +0.0000    %
gain_spread              tt           0.2417     0.2416     -0.0001    dB
gain_spread              ss_1v7_0c    0.572      0.572      +0.0000    dB
gain_spread              ff_1v9_85c   0.8337     0.8337     +0.0000    dB
thd                      tt           -50.154    -50.154    +0.0000    dBc
thd                      ss_1v7_0c    -49.946    -49.946    +0.0000    dBc
thd                      ff_1v9_85c   -50.614    -50.614    +0.0000    dBc
noise                    tt           580.66     580.67     +0.0100    uVrms
noise                    ss_1v7_0c    630.8      630.8      +0.0000    uVrms
noise                    ff_1v9_85c   562.95     562.95     +0.0000    uVrms
power                    tt           5.289      5.289      +0.0000    mW
section_cmfb_stability   tt           79.59      79.59      +0.0000    deg
section_cmfb_stability   ss_1v7_0c    81.78      81.78      +0.0000    deg
section_cmfb_stability   ff_1v9_85c   78.81      78.81      +0.0000    deg
buffer_stability         tt           90.31      90.31      +0.0000    deg
buffer_stability         ss_1v7_0c    90.19      90.19      +0.0000    deg
buffer_stability         ff_1v9_85c   90.57      90.57      +0.0000    deg
buffer_cmfb_stability    tt           75.95      75.95      +0.0000    deg
buffer_cmfb_stability    ss_1v7_0c    76.03      76.03      +0.0000    deg
buffer_cmfb_stability    ff_1v9_85c   78.01      78.01      +0.0000    deg
bias_startup             tt           1.2425     1.2425     +0.0000    us
bias_startup             ss_1v7_0c    1.7775     1.7775     +0.0000    us
bias_startup             ff_1v9_85c   0.7475     0.7475     +0.0000    us
code_drift               tt           0.0        0.0        +0.0000    codes
code_drift               ss_1v7_0c    0.0        0.0        +0.0000    codes
code_drift               ff_1v9_85c   0.0        0.0        +0.0000    codes
======================== ============ ========== ========== ========== ======

====== ================ ================ ======== ============== ==============
Sample Mismatch 01e2279 Mismatch 66d0357 Change   Latch 01e2279  Latch 66d0357
====== ================ ================ ======== ============== ==============
1      1.2641           1.2586           -0.0055  0.4158         0.4158
2      1.2579           1.2518           -0.0061  0.0658         0.0658
3      1.4697           1.464            -0.0057  0.2526         0.2526
4      0.5104           0.5156           +0.0052  0.1893         0.1893
5      0.2458           0.2487           +0.0029  0.4479         0.4479
6      0.4042           0.3989           -0.0053  0.3482         0.3482
7      0.8337           0.8389           +0.0052  0.0656         0.0656
8      1.0366           1.0312           -0.0054  0.3205         0.3205
9      2.499            2.4934           -0.0056  0.0655         0.0655
10     1.2083           1.2029           -0.0054  0.0938         0.0938
11     0.6929           0.6876           -0.0053  0.1291         0.1291
12     0.8896           0.8842           -0.0054  0.0655         0.0655
13     1.0537           1.0496           -0.0041  0.4440         0.4440
14     0.3389           0.3413           +0.0024  0.0300         0.0300
15     0.3653           0.3674           +0.0021  0.7024         0.7024
16     0.8648           0.8587           -0.0061  0.0336         0.0336
17     0.4804           0.475            -0.0054  0.2212         0.2212
18     2.0382           2.0327           -0.0055  0.6033         0.6033
19     0.9617           0.9669           +0.0052  0.1930         0.1930
20     0.5931           0.588            -0.0051  0.1928         0.1928
21     1.5111           1.5053           -0.0058  0.0337         0.0337
22     1.0145           1.0119           -0.0026  0.0299         0.0299
23     0.4925           0.4971           +0.0046  0.0654         0.0654
24     1.1065           1.1011           -0.0054  0.2566         0.2566
25     0.401            0.3955           -0.0055  0.4158         0.4158
26     1.7975           1.7902           -0.0073  0.4795         0.4795
27     1.1392           1.1334           -0.0058  0.0656         0.0656
28     0.8637           0.8604           -0.0033  0.0617         0.0617
29     0.8645           0.8591           -0.0054  0.2212         0.2212
30     1.0556           1.0493           -0.0063  0.5752         0.5752
====== ================ ================ ======== ============== ==============

The drawn stage's row, stage8_gain_match, is 0.1126, 0.2927 and 0.1493 dB at
tt, ss_1v7_0c and ff_1v9_85c in the run of 66d0357, as in the clean-clone
CI run of commit 1709837. No file that configuration reads was changed, and
its configuration was not run on commit 01e2279 here.

5 Run with the exponential DAC
==============================

The clean-clone CI run of commit aef8b3d (``time bash .ci/run``, empty
HOME, 8 cores, nothing else on the machine) was green, with SIGNOFF PASS
for both configurations, but took 35.3 minutes and 156.0 CPU minutes
(150.7 user, 5.3 system), over the budget of 120 CPU minutes and the aim of
30 minutes. The spec group of ttd took 1260 s against 892 s in the run of
66d0357, and the faults group 236 s. Summed over the run folders of the
spec group (first to last file written in each, six runs at a time), the
channel bench took 35.2 minutes over its three corners, the 30 mismatch
samples 41.7 (1.4 to 1.9 minutes each), thd 11.9, stability 10.2, noise
7.6, the model bench 6.3, latch 4.4 and the flow 2.2.

The operating points no longer fall back to gmin stepping (design failure
24 of "Design failures and fixes"), so the growth is in the cost of each
analysis. The DAC went from 130 to 568 transistors and the bias cell from
108 to 195 (shared-chain units repeated one instance each, because copies
made with m share one mismatch draw, and decoders for the exponent and
mantissa), about a fifth more devices in the channel, and every channel
deck evaluates them at every point. The run is therefore over budget, and
the next change must bring it back under 120 CPU minutes without weakening
a bench, for example with fewer, larger shared units in the DAC where the
matching allows. Those levers have not been tried.
