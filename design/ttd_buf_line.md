# Line buffers B1 to B3

## 1 Design

B1 to B3 are the g=1 set of ttd_buf. The topology is the same as B0: an NMOS input pair and an equal NMOS feedback pair, each with a single tail under two degeneration halves, share their drains, and their summed current drives the outputs through NMOS cascodes against cascoded PMOS loads. The loop forces the feedback pair's current to follow the input pair's, so the gain is the ratio of two equal transconductors and their distortion cancels except for the error current that charges the load. The common mode is sensed at gates by a long NMOS pair and returned through the gate net y of the loads.

The line buffers were redesigned for noise. Each pair now runs on 40 uA at tt (four units in each tail device) with 14/0.25 devices for flicker noise and 2.5 kOhm halves. The loads are 16 fingers of 1.25/0.3, the cascodes 16 fingers of 4/0.5. The common-mode sense devices are 1/4, and the sense pair carries half of the y current, so that the loads follow the tails and the output common mode stays within a few mV of vcm. The cascode bias takes only about 60 mV of load headroom from xrb and the rest from the Vsg of a single 1.25/0.8 xpb, because the resistor's drop grows about 40% from ss_1v7_0c to ss_1v7_85c while the loads' Vdsat grows less. The B0 set is unchanged, and its figures are identical to the previous cell's at ss_1v7_0c.

## 2 Results

The figures below come from the buffer_noise bench (cell and bench at commit 79420b6). The buffer is driven through 1 kOhm a side (noiseless, so the noise is the buffer's own) and loaded with 160 fF a side. Noise is differential over 1 to 10 MHz, and headroom is the least Vds over Vdsat of the tails, cascodes, loads, pairs and sense devices at both peaks of 200 mVpp differential.

| Figure | tt | ss_1v7_0c | ff_1v9_85c | ss_1v7_85c |
|---|---|---|---|---|
| supply current (uA) | 96.6 | 68.6 | 160.1 | 92.3 |
| output noise (uVrms) | 118.6 | 119.0 | 121.3 | 134.7 |
| gain at 5 MHz | 0.9975 | 0.9976 | 0.9969 | 0.9968 |
| group delay at 5 MHz (ns) | 1.50 | 1.82 | 1.23 | 1.82 |
| HD3 at 100 mVpp, 5 MHz (dBc) | -72.8 | -67.3 | -80.9 | -72.8 |
| HD3 at 200 mVpp, 5 MHz (dBc) | -59.7 | -54.0 | -67.7 | -59.8 |
| least headroom (mV) | 97.8 (xl1) | 61.4 (xcr2) | 66.5 (xtc) | 74.1 (xlc2) |
| output common mode less vcm (mV) | +2.7 | -3.8 | +4.4 | +1.9 |

The previous g=1 set gives the following on the same bench.

| Figure | tt | ss_1v7_0c |
|---|---|---|
| supply current (uA) | 34.2 | 24.2 |
| output noise (uVrms) | 216.2 | 214.7 |
| gain at 5 MHz | 0.9859 | 0.9833 |
| group delay at 5 MHz (ns) | 4.27 | 5.05 |
| HD3 at 100 mVpp, 5 MHz (dBc) | -65.0 | -59.7 |
| HD3 at 200 mVpp, 5 MHz (dBc) | -51.9 | -46.5 |

The stability bench (driven through 1 kOhm, loaded by the 8-unit stage, bias codes 0 and 63) gives these phase margins for B1 at cell commit 6c99f00. The ss_1v7_85c run is the crossing configuration's.

| Loop | tt | ss_1v7_0c | ff_1v9_85c | ss_1v7_85c |
|---|---|---|---|---|
| differential (deg) | 90.9 | 90.6 | 91.0 | 91.1 |
| common mode (deg) | 78.9 | 77.8 | 82.9 | 80.9 |

## 3 Limits of this cut

The HD3 at 200 mVpp misses -65 dBc at tt, ss_1v7_0c and ss_1v7_85c. It falls in proportion to frequency (12.8 dB lower at 1 MHz at ss_1v7_0c), so it is the error current that charges the load, about wC/Gm of the signal, acting on the near weak-inversion pairs. More degeneration trades it against load noise: 4.5 kOhm halves reach -66.9 dBc at ss_1v7_0c but give 162 uVrms. At the 100 mVpp line swing every corner is at -67.3 dBc or below.

The input capacitance at 5 MHz, crossover included, is 36.0 fF a side at ss_1v7_0c against 27.9 fF for the previous set (a design deck outside the benches, driven without source resistance). This load sits on the last section of each of the 8, 4 and 2-unit stages. The supply current is 96.6 uA at tt, of which 80 uA is in the pairs.

## 4 Channel noise

The noise bench of the whole channel (extracted 8-unit stage, calibrated bias code of each corner, cell commit 6c99f00) gives the figures below, with B1 to B3 near 100 uVrms each in place of the previous 177 to 180 uVrms at ss_1v7_0c.

| Figure | tt | ss_1v7_0c | ff_1v9_85c |
|---|---|---|---|
| bias code | 18 | 58 | 4 |
| channel noise (uVrms) | 529.7 | 590.3 | 513.4 |
| B1, B2, B3 (uVrms) | 100.4, 98.5, 98.9 | 101.5, 99.2, 99.3 | 98.2, 98.4, 100.2 |
