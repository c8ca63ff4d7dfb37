Design review
=============

Every finding of the design review of the architecture is tracked here with the test or run that
covers it. A finding whose test does not exist yet keeps its ``bigsteer:review`` row in
``signoff/pending``. Severities are those of the review.

Findings R1 to R12
------------------

=====  ========  ==========================================  ==========================================  ==========================================  =======
id     severity  failing case                                fix                                         test or run                                 exists
=====  ========  ==========================================  ==========================================  ==========================================  =======
R1     high      a native source cascode cannot be biased    lvt source cascode and the self-biased      unit bench rows unit_src_margin,            yes
                 by the self-biased bias cell, so the        resistor in the bias cell                   unit_casc_margin, unit_swcasc_margin and
                 cascode sat in triode                                                                   the bias rows at tt, ss, ff and the 
                                                                                                         crossings
R2     high      a limiter with its gate on VDD sets no      native limiters on VLIM, and a driver       unit bench rows unit_high_margin,           yes
                 high level (native) or too low a level      whose pull-ups lead its pull-downs          unit_tail_margin, unit_current and the
                 (lvt), and the current falls                                                            printed crossing level
R3     high      row-wide mismatch dominates the             row sigma budget in the sizing step         sizing unit test with a 2 % row sigma,      yes
                 40-sample INL                                                                           Pelgrom proof with a row current (both
                                                                                                         in ``cargo test``), inl_mismatch row:
                                                                                                         0.298 to 0.405 LSB at worst in CI
R4     high      the reference branch has no headroom at ss  native pass device, VREF at 0.3 V, the      opamp bench at ss (CI) and ss_cold          yes
                                                             1.25 V branch rule                          (crossings): I_ref and the op-amp output
                                                                                                         level at codes 0 and 15
R5     high      the TIA clips at full scale at ss           rail-to-rail output stage, feedback         ota bench rows tia_out_margin_code0 and     part
                                                             capacitor                                   tia_out_margin_code63, dip bench row
                                                                                                         tia_dip, linearity through the tia; the
                                                                                                         step bench is not built
R6     high      LVS compared the tiler with itself          netlister apart from the tiler              dropped_bias_cell fault fails lvs of the    yes
                                                                                                         matrix (signoff's faults check)
R7     high      CI did not fit 60 minutes on 2 cores        calibration folded into linearity, cost     CI's printed times held against the table   part
                                                             table                                       (section Linearity run cost): 41 to 53
                                                                                                         minutes on 8 cores, 110 to 124 on 2
R8     medium    staircase windows did not fit the run       one lead-in period, windows before each     cargo tests of ``bigsteer measure           yes
                                                             latching edge, error on a missing window    linearity`` with a raw file cut short
                                                                                                         inside code 63's window or inside its
                                                                                                         values, and with an empty window
R9     medium    the area row is a bounding box              strip floorplan                             area row on the first tiler output:         yes
                                                                                                         dac6.area_um2 = 59585 in CI
R10    medium    recompute ran before any raw file existed   recompute after signoff run                 ``tests/recompute.py`` after the sign-off   yes
                                                                                                         in ``.ci/run``, and again on a copy with
                                                                                                         the ss raw file removed, which must fail
R11    medium    views written inside signoff's runs         views as a make target after a whole run    build the views twice and compare           no
R12    medium    ngspice gives res_xhigh_po no temperature   reference resistor is res_high_po           held bench rows ref_string_cold and         yes
                 coefficient                                                                             ref_string_hot: VREF over the held code's
                                                                                                         string resistance moves +1.2 and -2.2 %
=====  ========  ==========================================  ==========================================  ==========================================  =======

Notes on R2 and R12 from this project's runs:

- With the cross-coupled driver of the plan the two switch gates crossed near 0.1 V at tt, far below the
  switch need, and the tail fell by 300 to 490 mV at every edge. No sizing of that driver (pull-downs
  0.42 to 2 um, loads 0.42 to 1 um, limiters 0.42 to 1 um) lifted the crossing above 0.36 V, because
  one gate can only rise once the other has fallen. The pull-ups that lead the pull-downs fix this at
  the cause (``doc/design.rst``, section Unit cell).
- R12 holds for the model set that signoff simulates: 0.3 V across a 14 um res_high_po_0p35 gave
  20.39, 20.14 and 19.69 uA at 0, 27 and 70 C, and across a res_xhigh_po_0p35 16.46, 16.46 and
  16.47 uA. The kit's sky130.lib.spice, which signoff does not use, does apply a coefficient to
  res_xhigh_po (19.40, 20.17 and 21.37 uA), so a study run on that library would not see R12.

Findings R13 to R17
-------------------

=====  ========  ==========================================  ==========================================  ==========================================  =======
id     severity  failing case                                fix                                         test or run                                 exists
=====  ========  ==========================================  ==========================================  ==========================================  =======
R13    high      the SAR search ends on the last code below  after the four steps, measure the next      a calibration test with the target 0.9 of   no
                 the target: with a 1.6 % step, code 7 at    code up and keep the smaller absolute       a step above a code, and the full_scale
                 1.2420 mA (-1.43 %) is kept where code 8    error                                       rows
                 reads +0.17 %
R14    high      the DC trim search has no defined code:     a .nodeset of every latch and flop node     the run fails when the DC code-63 current   part
                 cross-coupled lvt inverters settle at       at its code-63 state                        differs from the staircase's code 63 by
                 0.803 V on both nodes under op                                                          more than 0.1 %: ``tests/recompute.py``
                                                                                                         holds the full-scale bench (cell latches
                                                                                                         transparent, no nodesets) against it at
                                                                                                         tt, ss and ff; the calibration's own
                                                                                                         search is not built
R15    high      a diode-connected mirror input keeps its    the input's drain is held at the VBC of a   held bench rows ref_held_low and            yes
                 V_SG while the outputs see VDD - VBC, so a  replica bias cell by a second loop          ref_held_high at tt, ss and ff, and the
                 280 um2 output loses 0.65 to 0.97 % from                                                opamp bench's ref_drain_match
                 1.5 to 1.35 V
R16    medium    a PTAT offset at the op-amp's input lifts   the PTAT term is a current sunk from the    opamp bench's ref_branch at code 15, and    part
                 the sensed tap, and the branch sum reaches  mirror's input, so the tap stays at VREF    the held bench's temperature rows
                 1.386 V at ss, 0 C, 1.35 V
R17    medium    the gradient test read the wrong places:    the mirror outputs in common centroid       the gradient test on dac6.gds with a        part
                 outputs along the strip in row order give   about the input in ``reference``; the       sequential mirror-output order (fails at
                 0.534 LSB at 6 %                            test reads them from dac6.gds               0.391 LSB) and a sequential column order
                                                                                                         (0.065 LSB, a listed miss)
=====  ========  ==========================================  ==========================================  ==========================================  =======

Findings R18 to R22
-------------------

=====  ========  ==========================================  ==========================================  ==========================================  =======
id     severity  failing case                                fix                                         test or run                                 exists
=====  ========  ==========================================  ==========================================  ==========================================  =======
R18    medium    a 1.6 % step breaks the held-code row:      the step is at most 2 x (1 % - 0.1 % -      held bench rows ref_held_mid_low_cold and   yes
                 half a step and the search's 0.1 % leave    drift), applied to the largest step, with   ref_held_mid_high_cold at tt, ss and ff,
                 nothing for drift, and equal segments grow  geometric taps                              and ``bigsteer trim``'s cargo test of the
                 the step towards the high end                                                           largest step against its bound
R19    medium    the search has no rule at the top of the    the last comparison only where the next     calibration tests beyond each end of the    no
                 range and asks for code 16                  code exists, the end of range reported      range, and the inverted_trim_sign fault
R20    high      wire resistance moves full scale 4.6 %:     a current-free return from the string's     full scale on the rc extraction within      yes
                 the trim string returns through VSS         base to the VSS port                        0.5 % of the c figure at tt: the held-code
                 wiring that carries the DAC's current                                                   check deck on signoff/rc.toml beside the
                                                                                                         sign-off in ``make test`` (``bigsteer
                                                                                                         measure wiring``), and ``make wiring``
R21    high      the study's output stage does not hold at   the common-mode loop designed and measured  the ota bench's common-mode loop and        part
                 transistor level: 26 to 34 degrees of       with its own break and a supply-ramp        start-up rows, the dip row with the stack
                 phase margin, a 248 to 313 mV dip, a        start; the dip judged by the DAC's stack    margin at ss, and the step bench
                 common mode that oscillates after a         margin at its lowest point
                 supply ramp
R22    medium    full-scale steps put 2.04 V on switch       each pull-down a short switch under a       dip bench row dac6_device_voltage, corners  yes
                 gates at ff                                 limiter on VSC; a capacitor on the          and crossings
                                                             decoder NAND's stack node
=====  ========  ==========================================  ==========================================  ==========================================  =======

Cases of the second review
--------------------------

=====  ===========================================  ================================================  ================================
case   finding                                      run or calculation                                state
=====  ===========================================  ================================================  ================================
S1     a static trim code cannot hold full scale    the drift run above: the reference current        held; met by the PTAT current in
       from 0 to 70 C, because the res_high_po      falls 2.2 % from 27 to 70 C, so a part trimmed    the mirror's input. The held
       reference drifts 3.4 % over the range and    to 1.260 mA reads 1.232 mA hot, outside           bench (signoff run, extracted)
       the full-scale window is 2 % wide            1.2474 to 1.2726 mA                               moves at most 0.25 % at 0 and
                                                                                                      70 C and 1.35 and 1.65 V at tt,
                                                                                                      ss and ff; full scale itself
                                                                                                      waits for the calibration
S2     LVS and the mismatch samples cannot see a    ``doc/order_gradient.py``: end-point INL under    held for the row order; the
       wrong switching order                        a linear row gradient g is 8.9 g LSB for the      dac6 test (below) reads 0.094
                                                    sequential order and 3.6 g LSB centre-out,        LSB for the design and fails the
                                                    0.53 against 0.21 LSB at 6 %                      mirror outputs in row order at
                                                                                                      0.391 LSB; sequential columns
                                                                                                      read 0.065 LSB, a listed miss;
                                                                                                      pending under
                                                                                                      bigsteer:review:S2
S3     the plan's own staircase time puts CI        the staircase probe (below) on the 8 by 9         part; the tiled matrix takes 2.9
       past 60 minutes on 2 cores                   matrix of extracted cells took 11.1 CPU-minutes   CPU-minutes a staircase and the
                                                    at tt, against 1.5 in the cost table              whole DAC 3.98 to 4.64 in CI
                                                                                                      against 4 (section Linearity
                                                                                                      run cost);
                                                                                                      pending under
                                                                                                      bigsteer:review:R7 and S3
=====  ===========================================  ================================================  ================================

Rules for parts not built yet
-----------------------------

Reference and trim. The reference block is built (``doc/design.rst``, section Reference block). Full
scale itself is judged once the calibration sets the trim code; until then the held bench bounds the
drift of one code at each process corner.

Tiler. ``layout/order_gradient.py`` (in ``make test``) reads each cell's position and the row,
column, VBN and VBC lines that reach it from the matrix, takes each unit's current as its difference
from the bias cell on its VBN line under a linear gradient of 6 % from edge to edge of the array, and
bounds the end-point INL at 0.25 LSB. On ``build/gds/dac6.gds`` it also follows each mirror output
from the p device under its IB pin through the top-level wires to the VBC stub and the bias cell that
it feeds, and scales that row's units under a gradient of 6 % from end to end of the reference, alone
and with each matrix gradient in either sign. The design reads 0.0263 LSB in x, 0 in y, 0.0131 on
either diagonal, 0.0801 along the strip and 0.0937 at worst (x gradient against the strip's). The
sequential-mirror case of ``tests/order_gradient_test.py`` (``tests/cases/sequential_mirror.patch``
on a copy of ``layout/reference.tcl``, rebuilt by Magic and tiled afresh) reads 0.3784 LSB along the
strip and 0.3913 at worst, and fails. That is less than the review's 0.534 LSB, because the outputs
span 0.65 of the strip rather than all of it. The sequential-column case
(``tests/cases/sequential_columns.patch`` on a copy of the order table, tiled afresh) reads 0.0650 LSB,
worst at code 4 under the x gradient, which agrees with the hand calculation in the test and passes
the limit. It stays in the test as a listed miss: column order alone cannot reach 0.25 LSB at 6 %.

Output stage. The tia is built (``doc/design.rst``, section Output stage). Before it was, a study of
the plan's output stage on the schematic, in scratch decks with the combined model library, set
these rules for it. With VOCM at 0.9 V, the input common
mode that the matrix's headroom needs, and 0.2 V of headroom at 1.35 V, the feedback resistor can be
at most about 396 ohm. At 300 ohm a class-A output stage with a 600/0.35 um PMOS driver over a 0.79
mA NMOS sink keeps the sourcing driver 32 mV above V_dsat at ss and code 63. Such a driver sits in
weak inversion, with V_SG near 0.37 V at tt, and the first stage's PMOS loads then have too little
V_SD for a high output resistance: a simple first stage gave 24 to 28 dB and the second stage,
loaded by the feedback resistor, 19 to 20 dB, so the loop gain as wired was 42 to 47 dB against the
60 dB row. A 200 um driver raised the first stage to 30 to 34 dB and the loop to about 50 dB at tt,
but left the driver in triode at ss (V_dsat 0.38 V against 0.25 V). An NMOS cascode under the first
stage, with its gate on a fixed bias, let the whole loop settle in a second operating point with
both outputs at the supply. A folded-cascode first stage driving NMOS second-stage devices under
PMOS sources, tried last with ideal biases, also settled with its common mode near the supply, so
its common-mode loop through the fold needs the next look. The last point of the study keeps the
plain two-stage loop and puts the first stage in weak inversion, so that its loads hold their output
resistance in the driver's small V_SG: an NMOS pair of 160/4 um and PMOS loads of 256/8 um at 50 uA
each, an 800/0.35 um driver over a 1.6 mA sink, and a Miller network of 1 pF and 500 ohm. With an
ideal bias current, 10 pF across each feedback resistor and 2 pF on each input it gave, at tt, ss
and ff and codes 0 and 63, a loop gain as wired of 63.2, 60.2 and 62.2 dB, phase margins of 64.8,
65.0 and 65.0 degrees, common-mode errors of -4.5, -8.9 and -3.6 mV, and 53 mV of driver margin at
ss, for 5.1 mA from the supply. Its noise and its virtual-ground dip were not run. The sizing step
can start from this point, with the gain and the common-mode error at ss as its thin rows.

A first schematic and bench of the plan's two-stage TIA, on hand sizes, were kept on a branch and
not merged, because their sizes had to come from the sizing step. A capacitance deck on
the extracted dac6 at tt measured the DAC's output capacitance at 0.48 pF on each output with its
cells off and 0.83 pF with them on, from a 20 mV triangle on the held outputs. On the TIA's
schematic at tt, ss and ff the loop was read by double injection (voltage and current), because
voltage injection alone read a stand-in's phase margin 4.4 degrees high. The virtual-ground dip in a
full-scale step at ss fell with the feedback capacitor to a floor of about 160 mV from 80 pF up (157
mV at 180 pF), where the output stage's speed sets it, against the 0.1 V of R5, so the output stage
must also be faster, not only given a larger capacitor.

The built tia's dip (R5's 0.1 V) was worked in these recorded steps, on the schematic with an ideal
1.26 mA current step of 1 ns edges on each input:

=========================================================  ============================================
attempt                                                    dip
=========================================================  ============================================
the two-stage loop at R_f 150 ohm, C_f 40 pF, 200 uA tail  230 mV at tt; C_f from 15 to 40 pF moved it
                                                           only from 265 to 230 mV, because the input
                                                           and output move together through C_f and
                                                           their only capacitance to ground is about
                                                           2 pF
a 20 pF capacitor between the inputs                       106 mV at tt, but settling to 0.5 LSB took
                                                           80 ns, so it was dropped
each sink's gate AC-coupled to its driver's (class AB)     81 to 127 mV over tt, ss and ff; dropped for
                                                           the common-mode loop (doc/design.rst,
                                                           section Output stage)
the unity-gain frequency from 250 to 400 MHz               148 against 148 mV at ss: the dip is set by
                                                           how far the first stage must be driven to
                                                           slew, not by its small-signal speed
the tail from 200 to 400 uA                                99 mV at tt and 86 mV at ff, but the tia did
                                                           not start from the supply ramp at ss
the tail at 300 uA (the design)                            109, 130 and 95 mV at tt, ss and ff
=========================================================  ============================================

With the extracted dac6 as the source, whose edges are not ideal steps, the design's dip reads 41.4,
49.1 and 32.9 mV at tt, ss and ff (dip bench, on the build of commit f9296c6), within R5's bound.
What is left at ss is the level on which the dip sits: the virtual grounds rest 38 mV below 0.9 V
there, and the switch cascode is 10 mV into triode at the dip's lowest point (R21).

CI time. Before the linearity bench lands, a 64-code staircase on a full-size array of extracted unit
cells is timed, the trim search runs on DC operating points, and the solver and time-step options are
settled until the 43 runs fit the cost table with slack.

Staircase time
--------------

``benches/staircase_probe.py`` writes ``benches/staircase_probe.sp``: the tiled matrix as signoff
extracts it, stepped through the 64-code staircase at 20 MS/s by bench sources on the row and column
lines, with one lead-in period, a 20 uA source into each VBC and no decoder, reference or TIA. Each
code is the mean of the current into IOUT over the last 5 ns before the falling CLK edge that latches
the next code, and a PWL source with a corner at each end of every window puts a time point there.
Without those corners some windows held no time point and ngspice's averages failed. It runs with
``signoff sim signoff/probe.toml staircase --corner tt``. The other rows are the same deck, taken from
that run's folder with only the options changed, run by ngspice with one thread. Every row used KLU.
CPU times are of ngspice alone, on a machine that ran two to six such runs side by side.

==================================  ========  ==================  ===========
options                             CPU time  largest difference  full scale
==================================  ========  ==================  ===========
step cap 0.2 ns (reference)         16.8 min  0                   1.25967 mA
step cap 10 ns                      5.0 min   0.0042 LSB          1.25965 mA
step cap 10 ns, trtol 20            4.5 min   0.0042 LSB          1.25965 mA
(signoff sim, with extraction)
step cap 10 ns, trtol 40            3.9 min   0.0047 LSB          1.25969 mA
the same, reltol 2e-3               3.2 min   0.0077 LSB          1.25968 mA
the same, trtol 80                  3.1 min   0.0078 LSB          1.25968 mA
step cap 10 ns, trtol 40,           2.9 min   0.0078 LSB          1.25975 mA
reltol 3e-3 (settled)
==================================  ========  ==================  ===========

The largest difference is that of any code's level from the reference run, in LSB of the reference.
The settled options are the committed deck's. Its run through ``signoff sim`` alone on the machine
took 3.0 minutes with the extraction and gave the same levels. The settled options meet the 0.01 LSB bound and the 3 CPU-minute target for one staircase of the
matrix. Every code that differs most is code 47 or 55, where the column lines have just fallen
(``doc/design.rst``, section Matrix, Column-line coupling into VBN). Clock edges of 1 ns in place
of 0.3 ns saved 15 % at trtol 40 alone but nothing with reltol 2e-3, so the bench keeps 0.3 ns. Gear
integration took 6.9 minutes where the trapezoidal rule took 6.3 (trtol 20, on the 55-device cells).

The device count sets the rest: the cells as first tiled extracted to 55 devices each (3960 in the
matrix), and with wider, fewer fingers to 38 (2736). The same options took 6.3 minutes (trtol 20) on
the 55-device cells and at most 4.5 minutes on the 38-device cells. Full scale agrees with 63 times the unit
bench's 19.99 uA at tt (1.2594 mA) within 0.03 %.

Before the tiler existed, the probe instanced the 72 cells one by one and stepped with a fixed 1 ns
time step. It took 11.1 CPU-minutes with Sparse 1.3 and 7.1 with KLU. The cost table allows 1.5
CPU-minutes for a whole linearity run with its trim search, and the linearity bench adds the
decoders, the reference and the TIA to the matrix, so R7 stays open until that bench is timed.

The dac6 block bench (``doc/design.rst``, section dac6) showed that the settled options do not carry
over to the whole block. With the trapezoidal rule the currents through its ideal output sources rang
from step to step after extraction, and Gear integration at a 10 ns step cap was needed. It runs
0.525 us of the block in about 90 CPU-seconds a corner.

Linearity run cost
------------------

The linearity bench (``doc/design.rst``, section Linearity bench) runs the whole extracted dac6: 3697
devices (1706 nfet_01v8_lvt, 1297 pfet_01v8_lvt, 588 nfet_03v3_nvt, 100 resistors and 6 MIM
capacitors) and 19941 coupling capacitors. Its options were settled against a run at a 0.2 ns step
cap with Gear integration and the default tolerances, which took 2109 CPU-seconds at tt. Each row
below is the same deck run by ngspice with one thread and KLU at tt, on a machine that ran six to ten
such runs side by side, and the difference is that of any code's differential level from the
reference run, in its LSB.

=============================================  ========  ==================  ========  ========
options                                        CPU time  largest difference  DNL       INL
=============================================  ========  ==================  ========  ========
Gear, step cap 0.2 ns (reference)              35.2 min  0                   0.0353    0.0411
Gear, step cap 10 ns, nodesets, signoff sim    17.5 min  0.0045 LSB          0.0300    0.0355
Gear, trtol 40, reltol 3e-3, nodesets          11.6 min  0.0102 LSB
trapezoidal, trtol 40, reltol 3e-3, nodesets   10.3 min
trapezoidal, trtol 40, default reltol          7.9 min   0.0093 LSB
trapezoidal, trtol 40, reltol 3e-3 (settled)   6.6 min   0.0069 LSB          0.0404    0.0392
the same with 1 ns clock and code edges        6.6 min   0.0057 LSB          0.0360    0.0362
=============================================  ========  ==================  ========  ========

All rows but the reference use a 10 ns step cap, and only the rows marked so carry nodesets. In this
deck the trapezoidal rule kept every level within 0.007 LSB of the reference, so the deck does not
need the Gear integration of the block bench. The settled run's differential current at code 0 is
within 0.0053 LSB of the reference's. Clock and code edges of 1 ns change the figures by up to
0.004 LSB and save nothing, so the bench keeps the 0.3 ns edges of the block bench. Stepping the clock
and code by behavioural sources, which set no breakpoints, put full scale at 1.093 mA and was
rejected.

The settled run spends about 43 s loading, parsing and expanding the netlist and the models, 15 s in
the operating point, and the rest in 2316 time points at about 4.8 Newton iterations each and 30 ms
an iteration, three quarters of it in device evaluation. The time points follow the breakpoints: the
step restarts near 0.03 ns after each clock, code and window corner and doubles from there, so a
period takes about 35 points whatever the step cap. Nodesets made the operating point seven times as
costly per iteration (107 s against 15 s) and did not hold the latches, because gmin stepping drops
them. A trtol of 80, a reltol of 5e-3, an abstol of 1e-10 A, a vntol of 1e-5 V and an xmu of 0.4 each
left the iteration count unchanged.

In CI the CPU time of every ngspice run is sampled from /proc once a second while the sign-off runs
(``tests/run_times.py``), and ``.ci/run`` prints each bench's sum. The rows above ran six to ten decks
side by side outside signoff and read about 40 % more CPU time a run than the same deck in CI, so they
compare with each other and not with the cost table. The sign-off of commit d3b91f9 on a clean clone
read:

==========================  ====  =============  ============  ==========================
item                        runs  CPU minutes    largest run   cost table
==========================  ====  =============  ============  ==========================
linearity                   43    199.7          4.92          172 (4 a run)
linearity_check             3     2.2            0.80
dac6, unit, therm, opamp,   27    14.1           1.75          30 with the step, glitch
held, refunit, drift                                           and ota benches
faults check (5 entries)          14.3 of wall                 30
whole CI                          247 (user      52.7 of wall  268, about 35 minutes of
                                  and system)                  wall on 8 cores
==========================  ====  =============  ============  ==========================

The next sign-off (commit 8e50185), with the other simulations on the machine at the lowest
priority, took 43.4 minutes of wall time: 189.8 CPU-minutes for the linearity runs (4.41 a run,
largest 4.99), 1667 s for the spec check and 761 s for the faults check, with the same figures.

The sign-off of commit acde94a, with no other runs on the machine, took 41.3 minutes of wall time and
217 CPU-minutes: 171.0 for the 43 linearity runs (3.98 a run, largest 4.37), 7.5 for the 43 runs of
the full-scale bench, 1542 s for the spec check and 771 s for the faults check.

One linearity run of the whole DAC costs 3.98 to 4.64 CPU-minutes on average, by how many other runs
share the machine, and up to 4.99 for one run, against the 4 of the cost table (review S3), so the 43
runs take 171 to 200 against 172. The faults check runs the half_width_source
fault's three staircases one after another, so it adds about 14 minutes of wall time while one core
works. CI fits the 60 minutes on this machine's 8 cores. On 2 cores the same work would take about
110 to 124 minutes (review R7). The lever that remains for S3 is the device count: the matrix's 72 cells
extract to 40 devices each, 2880 of the block's 3697.

Wire resistance
---------------

``make linearity-rc`` runs the staircase at tt on dac6 extracted with wire resistance as well
(``signoff/rc.toml``, 103817 resistors and 68716 capacitors) and compares every code with the run on
the capacitance-only extraction that CI uses. The rc run took about 47 CPU-minutes, ten times the c
run's 4.6, so it stays outside CI. Against the c run of the sign-off above:

=============================  =================  =================  ==================
figure                         c (CI)             rc                 change
=============================  =================  =================  ==================
untrimmed full scale           1.2546 mA          1.1971 mA          -4.58 %
LSB                            39.83 uA           37.98 uA
DNL                            0.0404 LSB (7)     0.0326 LSB (55)
INL                            0.0392 LSB (7)     0.0369 LSB (6)
end-point error of a code                                            -0.0572 LSB at 7
=============================  =================  =================  ==================

The full scale falls by the 4.6 % of review R20, which the trim string's Kelvin return must mend.
The code errors, each run against its own end points, move by more than the 0.02 LSB that the plan
allows. Codes 1 to 31 read 0.012 to 0.057 LSB lower on the rc extraction and codes 32 to 63 within
0.007 LSB, so rows 0 to 3 in code order carry a little less current than rows 4 to 7 once the wiring
has resistance. This is a layout fault (rail widths or the bias lines' returns). After the changes
below, ``make linearity-rc`` was run again on a build whose cells and decks equal those of commit
041593d: full scale moves -0.237 % (1.266162 mA on the rc extraction at code 63), the levels by up
to -0.089 LSB (code 63, the gain), and the end-point errors by up to 0.0233 LSB (code 32), against
0.057 LSB before. That is still a little over the 0.02 LSB, and it is recorded here only: no row of
``signoff/pending`` carries it, since the locked list has none for it and review R20's own test,
full scale within 0.5 %, now holds.

The string's return and the reference's grounds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Review R20 is mended in three steps, each measured by the held-code check deck (code 63 held for two
periods, ``benches/linearity_check.sp``) at tt on the rc and the c extraction of dac6. Those runs were
made on the working tree at each step, with probes of inner nets added to the deck; their folders
were not kept. The figure that gates is ``bigsteer measure wiring`` in ``make test`` (below).

==============================================================  ============  ============  ========
layout                                                          c (mA)        rc (mA)       change
==============================================================  ============  ============  ========
string base on the shared VSS (e41025e)                         1.267988      1.208716      -4.67 %
return VSSR on a line of its own, t15 on a met4 line            1.267994      1.257830      -0.80 %
and the PTAT cascodes' new bias                                 1.264184      1.254007      -0.81 %
and a met2 strap across the mirror's sources                    1.264181      1.254146      -0.79 %
and the PTAT resistor's ground at the core's source, the new    1.269330      1.265567      -0.30 %
string of ``design/trim.toml``
the same, committed (CI of 041593d, ``make test``)                1.269330      1.265816      -0.28 %
==============================================================  ============  ============  ========

With the return on its own line, the string's base sat 0.24 mV above the VSS port. The rest of the
0.8 % came from inside the reference, found by probing the rc run's nets and by runs of the
full-scale bench with the reference alone extracted with resistance, one net's wiring at a time set
to zero. The reference's VSS wiring sits 5.7 to 6.6 mV above the port, and the PTAT core's parts
joined it at different places: the two copies that feed the mirror's input 0.65 and 0.71 mV above the
core device's source, and the PTAT resistor's ground end, 130 um away in the resistor block, 0.91 mV
above it. The copies then carry about 1 % less, and the core's current, which is the V_GS difference
across that resistor, about 1 % less again, some -0.5 % of full scale together. The junctions of the
string's heads, 5 to 20 ohm each in the extraction, add about 100 ohm below tap 8 (-0.4 %), and the
op-amp read 0.8 mV of offset on the rc netlist against 0.07 mV on the c one (+0.2 %). With the
reference alone, the VSS wiring accounted for 0.68 %, VDD's for 0.25 % and the string's for 0.43 % of
that bench's -1.53 %.

The mend: the copies flank the core device in the row, and the PTAT resistor's ground end reaches the
ring only at the core device's source, on a line of met2 and met3 that the router may not join. The
strap across the mirror's sources (met2, 2.9 um) moved the block's figure by 0.01 % only, since with
VDD entering at the rail's left end the outputs on either side of the input move in opposite
directions; it stays, because by the sheet resistances it cuts the rail's resistance along the
mirror to about a sixth. The remaining -0.3 % is mostly the heads' junctions, which no wiring
removes: the kit's model of res_high_po holds a contact resistance of its own (rcon), and the
extraction adds the resistance of each head's contacts and metal as well.

``make test`` runs the check deck on ``signoff/rc.toml`` beside the sign-off (``build/rc_check``) and
``bigsteer measure wiring`` compares its full scale with the sign-off's own figure at tt (row
``linearity_check_full_scale``), failing beyond 0.5 %. ``make wiring`` runs both decks outside CI.
In the CI of 041593d the rc deck took 6.4 CPU-minutes beside the sign-off, read -0.2768 %, and moved
the INL at code 32 by 0.0076 LSB; the whole CI took 37.7 minutes.
