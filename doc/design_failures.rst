==========================
Design failures and fixes
==========================

Each failure met while the first cut was built is kept here with its cause
and fix, so that it is not met again. The runs named are the trial decks of
the block benches at tt unless stated otherwise.

1 Section output collapsed to 0.6 V
===================================

The first unit section settled with both outputs near 0.6 V and its load pair
starved. The cascoded PMOS loads were sized for a threshold of about 0.5 V,
but pfet_01v8 has a threshold near 1.0 V at tt (0.99 V at W/L = 10/0.5, 1.03 V
at 10/1), so the loads could not carry the 40 uA per side that the two pairs
sink, and the common-mode loop ran out of range. The loads were widened to
38/0.5 and a fixed share of their current now comes from a vtune unit (xtf)
into the mirror diode, so the common-mode loop trims only the difference.

2 PMOS cascode bias left the load in triode
===========================================

With a 1/1 diode for vcasp the cascode source sat 85 mV below vdd and the load
device was in triode. The diode was made 1/4, which gives vcasp = 0.33 V at
the design code and 0.13 V of Vds above Vdsat on the load. At code 63 the
same bias leaves the cascode in triode (0.11 V against 0.21 V of Vdsat), which
costs 0.45 dB a section there. This is acceptable while the typical code sits
near 24, and is a point for the corner work.

3 Shunt clamps on driven nodes pulled VCM to 1.39 V
===================================================

The first SPDT clamped whichever throw was open. At the end of a stage the
open throw can be the last section's output, which is driven, so each idle
stage pushed a few microamperes through its clamps into the VCM reference,
a high-impedance node. In the channel, VCM rose to 1.39 V, the calibration
settled at code 43 instead of about 24, and the gain spread reached 6.4 dB.
Only throw b is clamped now, and the stages put throw b on nodes that nothing
else drives (the first section's input, the reference wire at the stage end).
VCM is 1.249 V in the same channel afterwards.

4 Buffer loop gain read from device gm
======================================

The first buffer stability deck computed the return ratio from the device
parameter gm of the feedback transistors. The sign-off tool renumbers devices
in its runs, so the deck could not find them. The loops are now opened on a
copy of the cell, at the gates of the feedback devices, and the loop gain is
read with voltage and current injection (Middlebrook), which needs no device
parameter.

5 Latch threshold moved with the held state
===========================================

With the NAND set-reset latch wired straight to the comparator outputs, the
threshold depended on the state it held, 0.9 mV off centre with about
1.8 mV of hysteresis. Two inverters now sit between each comparator output
and the latch, and the threshold moves by less than 0.1 mV between the held
states (measured on an earlier sizing).

6 Each operating point of the channel needs gmin stepping
=========================================================

A direct Newton solution of the unit section does not converge from zero,
so every operating point of the channel falls back to gmin stepping (about
6 s of the 36 s of a channel operating point; 30 s go to expanding the kit's
device subcircuits). The code sweep therefore no longer runs an explicit
operating point before each ac analysis, which halved its time.

7 Extracted stage slower than its schematic
===========================================

The first drawn 8-unit stage needed bias code 63 to reach 100 ns at tt,
where the schematic needed code 25, and its gain match was 4.3 dB (stage8
bench at tt). A section of the extracted stage measured 13.99 ns at code 32
against 11.88 ns in the schematic. Removing every wiring capacitor from the
extraction left 12.79 ns, so the wiring gave about 1.2 ns and the devices
about 0.9 ns. The device part came from the drawing: pairs drawn as fingers
of 1.06 um and 1.0 um fall in other bins of the kit's models than the
schematic's single 2.12 um and 2 um devices, and the capacitor units of
8.75 x 17.5 um add perimeter capacitance. Junction areas were not the
cause (setting them to the schematic's values moved the delay by 0.01 ns).
The schematic of the section is now written with the fingers as drawn, and
the undrawn stages carry wire loads generated from the extraction of the
drawn stage (``make wire-estimates``). A section of S4 with those loads then
measured 12.64 ns against 12.67 ns for a section of the extracted S8 at
code 18, tt.

8 Integrated noise plot with one spectrum point
===============================================

A noise analysis with a summary interval keeps each device's integrated
contribution in its second plot, which the noise bench needs for its
breakdown by block, but its spectrum plot then holds a single frequency.
The bench therefore runs the analysis twice in one session, once for the
spectrum and once for the contributions.

9 Nested includes and the project path
======================================

The thd, noise and mismatch decks share the channel core through an include
file, whose own includes name the project as $ROOT. ngspice reads such a
name from the environment, so the command benches set ROOT for each run.

10 Cascode current bled below the signal current
================================================

PMOS current sources at the cascode sources of the section cut the load
current and its noise, but the 200 mVpp calibration signal current (about
55% of the pair current) then cut the cascodes off, and the transient delay
error reached 30 to 100%. They were removed; each cascode's bias current
must exceed its peak signal current.

11 Common-mode sense pair in triode
===================================

A PMOS diode node sits near 0.3 to 0.6 V at 1.7 V, because the PMOS
threshold is about 1 V, so an NMOS sense pair draining into it ran in triode
and the common mode sat 40 to 250 mV off. The sense devices are now long,
with their sources low, and drive wide trims at the cascode sources.

12 Load mirror fed from a unit at another drain voltage
=======================================================

A 2/1 vtune unit moves 0.15 to 0.35 of its current per volt of drain
voltage. Feeding the section's load mirror from a unit whose drain sat away
from the tails' gave 50 to 230 mV of common-mode error across codes. A copy
device with its gate on vcm now holds that unit at the tails' drain voltage.

13 Widened mirror devices
=========================

A 2:1 mirror made by doubling one device's width gave 1.7:1, because the
kit's models are binned by width. Ratios are now made by repeating identical
instances.

14 Bias devices longer than the model bins
==========================================

Devices longer than 20 um have no model bin in this kit ("could not find a
valid modelname"), and an nfet of w=0.42 l=20 falls in a bin whose pclm is
negative at ss, where ngspice stops. Long devices are made of series stacks.

15 Large matching devices slowed start-up
=========================================

DAC units and core mirrors of 100 um2 put about 45 pF on iref and 12 pF on
pcore, and start-up took 2.7 to 3.8 us. The units were kept at 49 um2 (the
sigma did not improve above that, the core PMOS set it), the K side was
halved in length, and the buffer and VCM legs moved to a mirror of their own.

16 DAC switches saturated at the slow corner
============================================

Doubling the DAC's current left the w=2 switches of the top legs in
saturation at ss and 1.7 V, so the top codes stopped adding current. The
switches now scale with their leg's current.

17 Buffer delay moving with the next stage's throw
==================================================

After the redesign, S4, S2 and S1 measured -2.90, -1.57 and -0.73 ns
against n/8 of S8 at tt, although their sections matched S8's to 0.03 ns.
B1's delay was 5.89 ns with S4 on its reference throw and 2.51 ns on its
delay throw (an .ac run of the extracted channel), because the reference
throw hands the buffer the reference wire and the next stage's input while
the delay throw hands it one section input, and the buffers' output
resistance is high. The undrawn stages now carry MIM dummies on the delay
throw's input (7.3, 5.3 and 3.6 um squares for S4, S2 and S1), sized from
the 24 ps/fF that B1 showed. The code-15 error at tt fell from 3.68 to
1.11 ns and at ss_1v7_0c from 7.25 to 0.96 ns (channel bench).

18 Drawn stage LVS after an output strap
========================================

An output strap added at the top of the section channel was drawn in the
switch blocks too, where nothing joins it to the outputs, and LVS of the
stage failed. The strap is now drawn in the sections alone.

19 Fast-corner calibration stopping at code 8
=============================================

At ff_1v9_85c the calibration applies code 8, where the 8-unit stage is
7.6 ns short, and the code-15 error is 16.99 ns. A transient of the
search with the latch and its clock saved shows the decision at trial 8
taken on a stage whose output common mode is still 115 mV high, 300 ns
after the code fell from 16 to 8: the loads' bias (vpl) lags the tails,
and the trims hold only a third of a unit against the loads' excess. The
cause is in the section's common-mode loop, not in the latch or the
logic; open limits, section 3, gives the runs.

Fix: the loads drop from 15 to 12 fingers a side, so that the trims carry
a whole unit a node at balance and can take off a falling code's excess
load current; the trims become W/L 6/0.5 um, which keeps vpb high at
ss_1v7_0c and puts the pole at vpb far out; the sense devices become W/L
2/3 um on half-unit tails. On the three-section step bench the outputs are
within 10 mV of their final common mode 182 ns after the fall at
ff_1v9_85c (580 ns before; ``section_step`` bench), and the loop gives 86
to 97 uS an output against 24.7 uS (``section_cm`` bench, 20 samples at
tt). The calibration at ff_1v9_85c now applies code 4 in place of 8.

20 Section common-mode loop phase margin after the gain rise
=============================================================

The first cuts of that fix kept the trims long (W/L 6/1.5 um, then
12/1 um): the loop's transconductance rose 3.6 times while the pole at
vpb, set by the trim diode against 16 trim gates, moved out only about 1.5
times, and the stability bench gave 50.5 to 53.9 degrees at code 0 at
the three locked corners with the 12/1 um trims (limit 60). Trims of
W/L 6/0.5 um, with the trim diode scaled alike, cut the gate capacitance at vpb by four: 78.8 to 81.8
degrees at code 0 and 95.8 to 125.4 degrees at code 63 (``signoff sim
signoff/ttd.toml stability --corner C`` at tt, ss_1v7_0c and ff_1v9_85c,
on the working tree of commit 1709837).

21 Sense pair in triode at the slow corner
==========================================

With the trims at a whole unit, W/L 6/1.5 um, vpb fell to 0.50 V at
ss_1v7_0c and code 63, and the reference-side sense device xs2 was 84 mV
short of saturation (its drain is vpb, its source about 0.44 V): the output
common mode sat 38 mV low. Trims of W/L 12 (6/0.5 um) and sense devices of
W/L 2/3 um in place of 3/2 um leave it 26 mV in saturation there (operating
points of three sections on the shared bias, trial deck not committed), and
the section bench gives a common mode 8.6 mV low at ss_1v7_0c and code 63.

22 Every operating point of the channel core fell back to gmin stepping
=======================================================================

From ngspice's default start, with every node at 0 V, Newton's method did
not converge on the channel core: the first attempt gave up after 100
iterations and dynamic gmin stepping took 765 more. That is 5.6 s an
operating point at tt, against 0.6 s for the 61-point sweep after it, and
the mismatch bench made 17 of them a sample. A lone section converges directly once VCM is given, and a
lone buffer once its outputs, its common-mode gate y and VCM are. The
channel core's decks now set the signal path (stage ends, section chain
nodes and VCM) to 1.25 V and the buffers' y nodes to 1.02 V, which gives 28
iterations at tt with the same delays to 0.002 ns (timing decks, not
committed, and the runs of "CI time", section 4). The same hints do not
take at the calibrated codes of ss_1v7_0c and ff_1v9_85c, where those
decks still fall back to gmin stepping.

23 The model's quadrature cubic as the derivative of the input's cube
=====================================================================

The section's and the line buffers' third-order terms measure about 96
degrees out of phase with their input at 5 MHz (model bench, block
transient), so a real cubic coefficient gives each block's HD3 but not the
way the blocks' distortion adds in the channel: the model gave -64.5 dBc at
code 0 and 200 mVpp at tt against -52.5 dBc from the transistors (thd deck
of the cd9f27c run at code 0, not committed). A quadrature term written as
b3 d(x^3)/dt on each block's input aborted the model channel's transient
after 30 ns: a section's output already holds a derivative of its state, so
the next block took the derivative of a derivative. The cubic now passes
through a state of its own, c = x^3 / (1 + s/wc) with its pole at 1 GHz,
and the quadrature term is b3 (dc/dt) / (3 w3), which is the state's own
derivative. The channel runs, and code 0 gives -56.0 dBc ("Model records
of the delay channel", section 4, from the CI run of commit b54d087).

24 Switched-off DAC groups sent every operating point to gmin stepping
=======================================================================

An earlier build of the exponential DAC, not kept, switched its PMOS groups
and its diode fingers through series switches. A group that was off left its
drain at vdd through nothing but leakage, and an off finger left its drain
and stack nodes near 0 V in the same way. The values of these nodes follow
the code, so no fixed hint could hold them, and in the channel every
operating point of every mismatch sample fell back to dynamic gmin stepping:
a clean-clone CI run of that build (commit 300173c, on a branch that was not kept) took 278 CPU minutes against 95 before.
The DAC now clamps an off group's drain to vdd and an off finger's to vss,
so no node floats, and the channel's decks give vtune, the reference nodes
and each section's pair sources and load-mirror node hints that follow the
bias code. The operating point of the channel at tt and code 29 converges
without gmin stepping (power_split bench, ``signoff sim signoff/ttd.toml
power_split --corner tt``).

25 The fast corner calibrated at code 0
=======================================

With the exponential DAC and Cf cut for the drawn wiring (section 26 of
"Open limits and attempts" gives the cut), the channel at ff_1v9_85c
calibrated at code 0 and the 8-unit stage reached 100 ns at code 2 at the
ff_1v9_0c crossing (channel and stage8 benches, extracted 8-unit stage, on
the circuits of commit a897240 with the DAC reference at 80 uA), so a pass there had no codes left below it. The sections need about
a quarter less current at every corner once Cf no longer carries the
wiring. The DAC reference was cut from 80 to 60 uA, one step of the
exponent, which moves every crossing up by about eight codes: 8 at
ff_1v9_85c, 11 at ff_1v9_0c, 29 at tt, 51 at ss_1v7_0c and 53 at
ss_1v7_85c. vtune still settles within 250 ns after every one-bit step at
ff_1v9_0c code 0 (167 ns worst, bit 5, vtune_step bench).

26 Line-buffer load headroom at the slow corner
===============================================

The first 90 uA line buffer, with 16 load fingers of 1.25/0.15, kept only
49 mV over Vdsat on its loads at ss_1v7_0c with the 200 mVpp swing. The
loads went to l=0.3, and the cascode bias moved from a 0.2 V resistor drop
to a short resistor (about 60 mV) and the Vsg of a single 1.25/0.8 PMOS,
because the resistor's drop grows about 42 % from 0 to 85 C and had left
the PMOS cascodes 37 mV at ss_1v7_85c. The least headroom is now 61.4 mV at
ss_1v7_0c and 74.1 mV at ss_1v7_85c (buffer_noise bench).

27 Line-buffer common-mode loop margin and drift
================================================

With three y units the line buffer's common-mode loop had 59 to 63 degrees
of phase margin, and when the fixed bleed supplied most of the y current
the output common mode moved 20 to 34 mV at ff_1v9_85c. The sense devices
went to 1/4 um with two tail units and four y units, so that the sense pair
carries half of the y current. The loop gives 77.8 to 82.9 degrees (stability
bench, bias codes 0 and 63) and the output common mode stays within 4.4 mV
of vcm (buffer_noise bench).

28 Smaller failures of the exponential DAC build
================================================

The failures below were met while the DAC was sized, in the DAC's own
benches at tt unless stated (dac_transfer, vtune_step, bias_chain, and
whole-channel operating-point decks that were not committed).

- A mantissa of 32 - m equal diode fingers gave steps of 3.2 to 4.0 %. The
  mantissa is thermometer-decoded and its finger widths are graded, so each
  step is the same share of the current.
- The stacked diode and a lone 1 um tail follow different laws, so the
  steps drifted from 4.1 to 3.4 % across the codes. The exponent sheds
  diode fingers too, and the group and finger sizes were fitted from the
  transfer at tt.
- With 2.12/7 units a group edge kicked iref by up to 64 mV, and vtune took
  427 ns to settle at ss_1v7_85c. The units are 2.12/3.5, which gave 107 ns
  with the 80 uA reference.
- The buffers' common-mode hint of 1.02 V sent ss_1v7_0c to gmin stepping.
  It is 0.87 V, between the tt and ss_1v7_0c values.
- ngspice fails a deck whose .nodeset names a missing instance, so the
  8-unit stage's hints use its extraction's net names, and
  scripts/reverse_order.py drops the section hints of the reversed order.
- With 60 replica tails the bias_chain bench read 1.26 % at code 0, mostly
  the replicas' own mismatch. It measures 375, the channel's own count of
  2/1 tail units on vtune.
