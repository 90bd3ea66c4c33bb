===========================
Open limits and attempts
===========================

The first cut meets the main function at every corner, but some rows of the
specification are still missed. Each is listed here with the attempts made
on it, the figure each attempt gave and the run that gave it, so that the
next attempt starts from a known point. The same rows stand in
signoff/pending. All figures are from the schematic.

1 Output noise at code 15
=========================

Attempt 1 is the first cut: 774 uVrms over 1 to 10 MHz at tt against
600 uVrms (noise bench at tt, bias code 27 from the latch-criterion search,
``signoff sim signoff/ttd.toml noise --corner tt``).

The contributions were read at 3 MHz from a .noise run of the 8-unit stage
alone at the design code (trial deck, ideal vtune). The cascoded PMOS loads
give 31% of the noise power, the load pair 28% and the input pair 28%, most
of the last two as flicker noise of the small 2/1 pair devices. The tails
give 8% and the degeneration resistors 4%. The next attempt lowers the
PMOS load transconductance (longer devices at a higher overdrive, or source
degeneration in place of the cascode) and enlarges the pair devices as far
as the 60 fF input-capacitance budget of a section allows.

2 Delay error with mismatch
===========================

Attempt 1 is the first cut: the worst of 8 samples at tt is 5.21 ns against
5 ns, with samples from 1.71 to 5.21 ns (mismatch bench, 8 samples,
``signoff sim signoff/ttd.toml mismatch --corner tt --samples 8``; the
sign-off run takes 30). The bias chain shared by all sections has a current
sigma of 4.1% (reference and DAC trial run of 30 samples), against the 0.3%
in Gm budgeted in section 6 of the architecture (Abatau delay channel:
architecture). Its diode and PMOS mirrors would need several hundred square
micrometres each to reach that budget, so the next attempt revisits the
error budget and the chain's device areas together.

3 Gain spread at the corners
============================

Attempt 1 is the first cut: 0.45 dB at tt, 1.15 dB at ss_1v7_0c and
3.74 dB at ff_1v9_85c against 1.0 dB (channel bench at each corner). At
ff_1v9_85c the one-section stage gains 0.67 dB and the 8-unit stage loses
2.3 dB, so a section's gain at 5 MHz depends on its place in the stage and
on the calibrated code (22 there). The section bench holds 0 +/- 0.04 dB
only near code 24 at tt: it gives -0.54 dB at code 0 and -0.45 dB at code 63,
where the PMOS cascode leaves saturation. The next attempt equalises the
stage-end load of every section with dummies, as section 4 of the
architecture asks, and makes
the cascode bias track the load current over the code range.
