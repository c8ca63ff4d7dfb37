bigsteer design
===============

The unit cell sinks 20 uA from IOUT or IOUTB, chosen by its row and column lines and retimed by the
falling CLK edge. The bias cell has the same devices and footprint and sets VBN and VBC for the eight
unit cells of its row. Their schematics in ``netlist/`` are typed out by ``bigsteer cells`` from
hand-written templates and the sizes file, ``layout/cell.tcl`` draws them, and both are signed off by
``signoff run signoff/dac6.toml``. The circuit follows the current cell and bias cell
of *A 6-bit fully segmented current-steering DAC in a 2 um process* (sections Current Cell and Bias
Cell), moved to a 1.5 V supply. The stack sizes come from the sizing step of the tool.

Ports
-----

===========  =========  ==========================================================================
port         direction  use
===========  =========  ==========================================================================
VDD          supply     1.5 V
VSS          ground     the only ground, taps the substrate
ROW          input      row line R(k)
ROWP         input      row line of the row below, R(k-1); tied high in the first row
COL          input      column line C(j)
CLK          input      cell latches are transparent while CLK is low and hold on its rising edge
VLIM         bias       gate of the native limiting devices, from the reference block
VSC          bias       gate of the native switch cascodes, from the reference block
VBN          bias       current-source gate, driven by the row's bias cell
VBC          bias       source-cascode gate, driven by the row's bias cell
IOUT         output     sinks the unit current while the cell is on
IOUTB        output     sinks the unit current while the cell is off
===========  =========  ==========================================================================

In the bias cell ROW, ROWP, COL and CLK pass through without a connection, and the reference current
enters at VBC.

The matrix's 64th place holds the dummy cell (``dummy_cell``), which has the unit cell's layout and
ports but its current source's gate on VSS, so it carries no current and full scale is 63 unit
currents. ``bigsteer cells`` derives its schematic from ``netlist/unit_cell.template``.

Unit cell
---------

The selector makes onb = not (ROW + ROWP COL) with a series-parallel PMOS network and its NMOS
complement, so a cell is on when its own row is full or when the row below is full and its column is
selected. A local inverter gives clkb. The latch is a transmission-gate latch, transparent while CLK
is low, so the switches follow the code on the falling CLK edge, half a period after the decoder flops
capture it. Its outputs are offl (the stored off level), on, and fb (the feedback inverter's output,
one gate after on).

The driver is the level-limited level shifter of the reference design: cross-coupled PMOS loads (xdpp,
xdpn) and native limiting devices (xdlp, xdln) whose gates sit on VLIM, so each switch gate rises to
about VLIM less the native threshold and the driver draws no static current. Its pull-downs are weak:
each is a 0.42/0.35 um switch on VSS (xdnp, xdnn) under a 0.42/1.5 um limiter whose gate sits on VSC
(xdbp, xdbn), so the switch's gate edge reaches only the node between the two and not the switch gate,
which floats once its native has cut off. The gate of each switch is pulled up by its own PMOS (xdup,
xdun) straight from the latch. The pull-ups are driven by offl and on and the pull-downs by on and fb,
which is one gate later on either edge. The rising switch gate therefore starts before the falling
one, and the slow fall holds the crossing near the high level. With the plain cross-coupled driver a
gate could only rise after the other had fallen, the two switch gates crossed near 0.1 V and the tail
collapsed by 300 to 490 mV at every edge (schematic runs at tt with the driver devices swept from 0.42
to 2 um).

The analog stack from each output down to VSS is the native switch cascode (VSC), the steering switch,
the source cascode (VBC) and the current source (VBN). The dummy poly resistor keeps the bias cell's
resistor in every cell, so the matrix is uniform.

Sizes
-----

The stack sizes come from ``design/sizes.toml``, which ``bigsteer size unit`` writes from the gm/ID
and Pelgrom tables in ``design/tables`` (``make sizes``), and ``bigsteer cells`` types them into the
netlists from ``netlist/unit_cell.template`` and ``netlist/bias_cell.template`` (``make netlists``).
The layout reads its sizes from the netlists. The logic and driver sizes are hand-written in the
templates.

==========  =================  ===========  ====================================================
device      type               W/L (um)     reason
==========  =================  ===========  ====================================================
xms         nfet_01v8_lvt      5.45 / 3.2   source, 0.3 V overdrive, unit sigma 0.78 %
xmc         nfet_01v8_lvt      8 / 0.5      source cascode, V_dsat 0.10 V
xwp, xwn    nfet_01v8_lvt      4 / 0.35     switches, shortest allowed L, V_dsat 0.11 V
xcp, xcn    nfet_03v3_nvt      3 / 0.5      switch cascodes, V_dsat 0.09 V
xdlp, xdln  nfet_03v3_nvt      10 / 0.5     limiters, wide so that the rising gate is fast
xdbp, xdbn  nfet_01v8_lvt      0.42 / 1.5   pull-down limiters, gate on VSC, set the slow fall
xdnp, xdnn  nfet_01v8_lvt      0.42 / 0.35  pull-down switches on fb and on
xdup, xdun  pfet_01v8_lvt      2 / 0.35     fast pull-ups of the switch gates
xdpp, xdpn  pfet_01v8_lvt      0.42 / 1     cross-coupled keepers
logic       lvt                0.5 to 1     selector, clock inverter and latch, L = 0.35 um
xrb, xrd    res_high_po_0p35   0.35 / 11.1  bias resistor (bias cell) and its dummy (unit cell)
==========  =================  ===========  ====================================================

Every nfet_01v8_lvt and pfet_01v8_lvt has L of at least 0.35 um. Note that the kit's sky130.lib.spice
bins the native device only at widths of 0.42, 0.7, 1, 4 and 10 um (L = 0.5 um), so the drawn 1.5 and
5 um fingers have no model there. The model set that signoff simulates has no such gaps, and the drawn
fingers simulate in it.

The sizing step takes the source at the target overdrive from the table at every length and at 0.1 um
steps between the table's lengths, and keeps the smallest area whose unit sigma is within 0.8 %. The
mirror output is found the same way at gm/ID 10 /V, as the smallest area that holds the row sigma
within 1 %. The
cascode, switch and switch cascode are sized for V_dsat near 0.1 V at V_SB = 0.4 V, with their widths
rounded up to 0.5 um and held to the 4 um (switch) and 8 um (cascode) that the cell's floorplan holds.
The bias resistor is sized for a 240 mV drop at 20 uA from two operating points of the resistor. The
mirror output that the reference must give each row is sized from the row budget,
sigma_row^2 = sigma_bias^2 + sigma_mirror^2 with sigma_bias equal to the unit's sigma. The row
figures below are for one unit cell fed by its own bias cell and mirror output, so they hold the unit
term too (sqrt(0.782^2 + 0.995^2) = 1.266 %).

========================  ===========  =====================================================
figure                    value        source
========================  ===========  =====================================================
A_VT nfet_01v8_lvt        7.33 mV um   pairs at four areas, 500 pairs each, tt_mm, seed 1301
A_VT pfet_01v8_lvt        14.62 mV um  the same
unit sigma, predicted     0.782 %      gm/ID 6.30 /V x 7.33 mV um / sqrt(2 x 5.45 x 3.2 um2)
unit sigma, simulated     0.764 %      200 stacks, tt_mm, seed 11 (``cargo test``)
mirror output             94 / 3       gm/ID 10 /V, 282 um2 (275 um2 needed)
row sigma, predicted      1.266 %      unit with its bias cell and mirror output
row sigma, simulated      1.373 %      200 chains of mirror output, bias cell and unit stack
40-sample yield           100 %        400 sets of 40 samples, seed 1
median worst INL          0.312 LSB    of the 400 sets (0.379 LSB at the 90th percentile)
========================  ===========  =====================================================

A_VT is defined for the difference of a pair, so one device has sigma(V_th) = A_VT / sqrt(2 W L).
The predicted unit sigma is the figure that the sizing step prints, and agrees with the hand
calculation in the table. ``bigsteer tables`` took 84 s on one core (75 s of user time) and
``bigsteer size unit`` 3.5 s, on this project's build machine.

The bias cell's resistor carries the reference current from VBC to VBN. At 11.1 um it is 12.0 kohm at
tt and 27 C (bench ``drift``), so VBC sits 240 mV above VBN.

Headroom
--------

The unit bench (``benches/unit.sp``) runs one bias cell and one unit cell with bench sources for the
reference current, VSC, VLIM, the clock and the lines, and 0.9 V on both outputs. VSC is 0.7 V. VLIM
stands in for the reference block's replica line. The bench finds the switch need (the gate level at
which a switch carries 20 uA with its source 100 mV above the source node, the source cascode's V_dsat
within 20 mV at every corner) and sets VLIM to the need plus 0.15 V plus the V_GS of a native limiter
of the cell's size (10/0.5 um) at 100 nA. The reference block must make the same line. With 0.1 V in
place of 0.15 V the crossing fell far enough that the tail margin went 8 mV negative at ss.

V_DS minus V_dsat of each stack device is read through replica devices in the bench that copy the
terminal voltages of the cell's devices, because the parameters of an extracted device cannot be
probed by name. The rows are defined as follows.

======================  ===================================================================  =========
row                     figure                                                               bound
======================  ===================================================================  =========
unit_current            current into IOUT with the cell on, 140 to 145 ns                    19.6 to 20.4 uA
unit_src_margin         V_DS - V_dsat of the source                                          >= 0 mV
unit_casc_margin        V_DS - V_dsat of the source cascode                                  >= 0 mV
unit_swcasc_margin      V_DS - V_dsat of the conducting switch cascode                       >= 0 mV
unit_high_margin        switch gate high level minus the switch need                         >= 0 mV
unit_tail_margin_off    source-cascode margin less the tail excursion, on-to-off edge        >= 0 mV
unit_tail_margin_on     source-cascode margin less the tail excursion, off-to-on edge        >= 0 mV
unit_cross_off, _on     crossing level of the two switch gates at each edge                  printed
unit_cross_margin_*     crossing minus the gate level for half the current on the tail       printed
unit_tail_excursion_*   drop of the tail below its static level at each edge                 printed
unit_vlim               the VLIM level that the bench's replica line sets                    printed
bias_src_margin         V_DS - V_dsat of the bias cell's source                              >= 0 mV
bias_casc_margin        V_DS - V_dsat of the bias cell's cascode                             >= 0 mV
======================  ===================================================================  =========

The tail rows are the crossing criterion that matters: the tail may dip at an edge, but never so far
that the source cascode leaves saturation, because the source's drain then moves and the cell's
current is disturbed for longer than the edge. The reference design makes the same trade (section
Current Cell): overlap spikes the tail, and a gap between the gates starves the source.

The figures of the unit bench after extraction, from ``signoff sim signoff/dac6.toml unit`` on the
build of commit c8a8435:

==========================  ===========  ===========  ===========  ======
row                         tt           ss           ff           unit
==========================  ===========  ===========  ===========  ======
unit_current                19.99        19.98        20.00        uA
unit_src_margin             73.0         46.6         93.4         mV
unit_casc_margin            145.0        90.2         175.4        mV
unit_swcasc_margin          114.7        107.2        105.9        mV
unit_high_margin            213.6        176.4        219.8        mV
unit_tail_margin_off        102.2        71.1         106.7        mV
unit_tail_margin_on         98.0         70.8         103.0        mV
unit_cross_off              1.235        1.265        1.203        V
unit_cross_on               1.228        1.258        1.198        V
unit_cross_margin_off       -27.9        22.9         -62.0        mV
unit_cross_margin_on        -34.4        15.7         -67.4        mV
unit_tail_excursion_off     42.8         19.2         68.8         mV
unit_tail_excursion_on      47.0         19.4         72.5         mV
unit_vlim                   1.062        1.104        1.015        V
unit_switch_need            1.142        1.171        1.119        V
bias_src_margin             75.4         50.2         95.1         mV
bias_casc_margin            303.6        299.2        295.2        mV
bias_vbn                    0.747        0.772        0.724        V
bias_res_drop               240.4        237.9        245.6        mV
==========================  ===========  ===========  ===========  ======

The source margin is the thinnest bound row (46.6 mV at ss). The extracted cell has less headroom
than the schematic at ss (source margin 46.6 mV against 54.2 mV, cascode 90.2 mV against 96.9 mV),
because the drawn fingers carry diffusion geometry that the schematic does not. The crossings are in
``doc/crossings.rst``.

Layout
------

``layout/cell.tcl`` draws the three cells with the kit's device generators and reads every device
size from the schematic when it runs, so the layout follows a change of size without an edit. ``make``
runs it once for each cell (``CELL=unit_cell``, ``dummy_cell`` or ``bias_cell``), headless with the
kit's magicrc, and writes ``build/gds/unit_cell.gds``, ``dummy_cell.gds`` and ``bias_cell.gds``. The
dummy cell differs from the unit cell only in the met2 wire from the source's gate, which ends on a
via2 on the VSS line (y 0.59 um) in place of the VBN line (y 1.5 um), so the VBN line still runs
through it.

The cell is 16.0 um wide and 23.4 um tall (374.4 um2, signoff's ``unit_cell.area_um2``), 2 um wider
than the 14 um of the area budget. The 9 by 8 cells of the matrix cover 144 by 187.2 um, and 159.4 by
199.4 um with the channels around them (section Matrix). The p-channel row of logic sits at the top under VDD, the
driver in the middle, and the analog stack at the bottom, mirrored about x = 8.0 um so that the two
switches, the two cascodes and the tail are symmetric. The native limiters sit at the cell's two side
edges beside the stack, with their pp and pn contacts rising straight into the keepers' drains. Their
HVI keeps 0.36 um from the side edges, so cells that abut in a row keep the 0.7 um HVI spacing. The
current source is one finger lying across the stack, and the source cascode, switches, switch
cascodes and limiters have two fingers each, so the extracted cell holds 40 devices against 33 in the
schematic. The pull-downs stand upright beside the stack, each switch on the VSS strip with its
limiter above it, whose gate reaches the VSC line on met2. The matrix is simulated after extraction,
and its run time follows the device count. The poly resistor is folded once with both heads at the
bottom, and is the same in both cells. Wells and substrate are tied inside the cell, and the n-well
reaches the top edge so that the wells of abutting rows merge.

Every line that the tiler joins runs straight across the cell from edge to edge, at the same place
in both cells, and carries its port label on the whole strip.

======  =======  ===================  ==========
line    layer    position (um)        width (um)
======  =======  ===================  ==========
VSS     met3     y 0.15 to 1.03       0.88
VBN     met3     y 1.33 to 1.67       0.34
VBC     met3     y 1.97 to 2.31       0.34
VSC     met3     y 9.73 to 10.07      0.34
VLIM    met3     y 11.755 to 12.095   0.34
ROW     met3     y 17.39 to 17.73     0.34
ROWP    met3     y 18.03 to 18.37     0.34
CLK     met3     y 18.67 to 19.01     0.34
VDD     met3     y 22.1 to 23.0       0.9
IOUT    met4     x 5.2 to 5.7         0.5
COL     met4     x 7.85 to 8.15       0.3
IOUTB   met4     x 10.3 to 10.8       0.5
======  =======  ===================  ==========

The horizontal lines run the full 16 um width and join by abutment along a row. The vertical lines run
the full 23.4 um height and join along a column. VBN and VBC run beside VSS at the bottom edge, as the
source gate and cascode bias lines run under the supply rail in the reference design. Inside the cell
the wiring uses li, met1 and met2 only. The implants of the devices at the side edges and of the
n-tap run to the cell edge through Magic's mask hints (MASKHINTS_PSDM and MASKHINTS_NSDM), so that
abutted cells merge them. The abutment is checked on the tiled matrix, which passes both DRC decks
(section Matrix).

In the bias cell ROW, ROWP, COL and CLK cross the cell on their strips and connect to nothing, so a row
line passes through the bias column. The bias cell's column line is not used by the matrix.

COL runs on the mirror axis (x = 8.0 um), halfway between IOUT and IOUTB, so a column edge couples
alike into both outputs. Its via stack reaches the selector gates through a met3 jog at y = 19.5 um.

Reference op-amp
----------------

``bigsteer size opamp`` sizes the reference block's PMOS-input folded-cascode op-amp by gm/ID from the
same tables and writes its chunk of ``design/sizes.toml``. The input pair carries 10 uA a side from a
20 uA PMOS tail, NMOS sinks fold into NMOS cascodes, and a wide-swing PMOS cascode mirror is the load.
A MIM capacitor at the output compensates the loop. The step checks its result in the reference loop
(op-amp, native pass device, res_high_po trim resistor and the mirror diode) with AC runs at tt, ss
and ff, breaking the loop at the op-amp's inverting input with a large inductor and injecting through
a large capacitor. Its bias currents are bench sources in that deck. The figures from its run are:

======  ==============  ================  ============  ====================
corner  loop gain (dB)  phase margin (°)  unity gain    least V_DS - V_dsat
======  ==============  ================  ============  ====================
tt      65.3            67.9              9.41 MHz      124 mV
ss      62.2            69.5              8.36 MHz      94 mV
ff      65.9            66.2              10.11 MHz     107 mV
======  ==============  ================  ============  ====================

The gain at ss has only 2.2 dB above the 60 dB target.

Reference block
---------------

The cell ``reference`` sets full scale and biases the matrix. The op-amp of the previous section holds
VREF (0.3 V) at a tap of a res_high_po string through the native pass device, and the pass current,
with a PTAT current added, is the input of a PMOS mirror whose eight outputs feed the rows' bias
cells at their VBC. The block also makes VSC and VLIM. The schematic is typed by ``bigsteer cells``
from ``netlist/reference.template`` and the sizes file. The string and the trim multiplexer, which
are regular, are written by the tool itself.

===========  =========  ==========================================================================
port         direction  use
===========  =========  ==========================================================================
VDD          supply     1.5 V nominal
VSS          ground     the only ground, also the guard ring
VSSR         ground     the trim string's return; dac6 joins it to VSS at its VSS port only
VREF         input      0.3 V, the op-amp's non-inverting input
TRIM0-TRIM3  input      static trim code, TRIM3 is the MSB
IB0-IB7      output     20 uA each into a bias cell's VBC
VSC          bias       gate of the native switch cascodes, about 0.7 V
VLIM         bias       gate of the drivers' native limiters
===========  =========  ==========================================================================

Trim
~~~~

The string runs from the pass device's source (tap t0) through fifteen segments to tap t15 and then
through the base to its own return, VSSR. Code c connects tap t(c) to the op-amp's inverting input through a
four-level tree of transmission gates, so the sensed resistance falls and the current rises with the
code, and no switch carries the reference current. This is the Kelvin sensing of the reference design
(A 6-bit fully segmented current-steering DAC in a 2 um process, section Reference Block), whose
op-amp senses the resistor on a wire apart from the one that carries the current. The segments follow
``design/trim.toml``, which ``bigsteer trim`` writes (Trim range, below). The taps are geometric: with
the PTAT current included, each code raises the reference current by the same 1.48 %, from 17.93 uA
at code 0 to 22.35 uA at code 15 at tt. The segments are res_high_po_2p85 of 433.0 ohm at the top
(L = 2.54 um) down to 312.7 ohm at the bottom (L = 1.49 um), and the base is four res_high_po_2p85 in
series (16.81 kohm, L = 35.64 um each), with lengths from two operating points of the width. The top
of the string reaches 0.40 V at code 15. The sizing step's own string, fifteen equal segments over
+-10 % of full scale, stays in ``design/sizes.toml`` (tables ``ptat``, ``trim`` and ``reference``) as
the default until ``bigsteer trim`` has written one. The spreads below were made with the string
that the previous ``design/trim.toml`` gave (step 1.17 %, 19.2524 kohm below tap 8).

Trim range
~~~~~~~~~~

A part is trimmed once, at 27 C and 1.5 V, and must then keep full scale within 1 % from 0 to 70 C
and from 1.35 to 1.65 V. Half a step, the search's measurement error of 0.1 % and the held code's
drift must fit in that 1 %, so the step is at most 2 x (1 % - 0.1 % - drift) (design review R18).
The held-code bench's 24 cases at tt, ss and ff (``design/held.csv``, from ``make spread`` on a clean
clone of commit 8be1957) read from -0.290 % (ff at 70 C and 1.35 V) to +0.027 % (ss at 27 C and
1.65 V) of the code's own output at 27 C and 1.5 V. The search aims at the middle of that band,
0.13 % above 20 uA, which leaves a drift of 0.159 % either way and a step of 1.48 %, rounded down to
0.01 %. Aimed at 20 uA itself, the same band would leave a drift of 0.290 % and a step of 1.22 %.
Fifteen steps of 1.48 % span -10.43 to +11.65 % about the centre, and the centre corrects the
process spread's mean error onto the aim. Before the PTAT cascodes' bias was mended (section
Temperature compensation) the band ran from -0.482 % (ss at 0 C and 1.35 V) to +0.142 %, a drift of
0.312 % and a step of 1.17 %.

``make spread`` writes the spreads that ``bigsteer trim`` reads. Every set is of the untrimmed full
scale at code 63 and trim code 8, from an operating point of the reference and the matrix with CLK
low, where the cell latches are transparent (``benches/fullscale.sp``).

=========================  ====  ================================  =========  ============================
set                        runs  mean                              sigma      made by
=========================  ====  ================================  =========  ============================
process and mismatch       200   1.2660 mA                         3.73 %     ngspice on the schematic
                                                                              netlists, seeds 1 to 200
mismatch                   40    1.2659 mA                         1.28 %     signoff's full-scale bench
                                                                              at tt
corners                    3     1.2636 (tt), 1.2760 (ss),                    signoff's full-scale bench
                                 1.2484 (ff) mA
res_high_po alone          200   4.334 kohm                        3.43 %     a base segment's copy in the
                                                                              process runs
PTAT current, one copy     200   2.234 uA                          5.79 %     the process runs
=========================  ====  ================================  =========  ============================

The process set uses the mc section of the combined model library with MC_MM_SWITCH=1. Two faults of
the kit shaped it. The library's other Monte Carlo section (``libs.tech/ngspice``) is micro-binned and
has no model for the schematic's devices (a 47 / 3 um pfet_01v8_lvt is refused), so it cannot run this
design. In the combined library res_high_po's sheet resistance carries a process term of
GAUSS(0, 0.035, 1), a relative spread of a zero nominal, which is always zero. ngspice draws a random
function in a .param afresh at every use, so a sheet written as such a .param would vary each
resistor on its own, and it keeps the library's value over a later .param of a plain number. The deck
therefore gives the sheet resistance a number drawn by the tool for each seed with the library's
3.5 % sigma, written with a zero random term. The library's process terms of the transistors are
written as such .params too, so in ngspice they act on each device separately, as extra mismatch, and
the corners tt, ss and ff bound the transistors' global process instead. The full scale follows the
resistor (correlation -0.93), and the PTAT current, whose resistor is res_high_po as well, adds to it.
The schematic runs omit the extracted devices' junctions, which do not move a DC current. In the CI
of e41025e the full-scale bench read 1.2541 mA at tt on the extracted cells against 1.2546 mA for
code 63 of the staircase (-0.04 %), and ``tests/recompute.py`` holds the two within 0.1 % in every CI.

The range must reach the mean error at each corner, 4 sigma of the mismatch set and 4 sigma of the
PTAT current's share of full scale (5.16 %), or ``bigsteer trim`` refuses. At tt, ss and ff the
untrimmed errors are +0.29, +1.27 and -0.92 %, and the codes that the search picks leave +0.55, +0.06
and -0.66 % against the aim, each within the budget of 0.74 %. Every one of the 200 process samples
lies where some code trims it within the budget, and a normal distribution with the set's mean and
sigma gives 0.998.

==========  ==========  ======================  ==================  ===============================
drift       step        range                   coverage, normal    design
==========  ==========  ======================  ==================  ===============================
0.159 %     1.48 %      -10.43 to +11.65 %      0.998               this one
0.312 %     1.17 %      -8.35 to +9.12 %        0.987               before the PTAT cascode bias
0.482 %     0.83 %      -6.01 to +6.40 %        0.924               that band aimed at 20 uA
==========  ==========  ======================  ==================  ===============================

Each 0.1 % of drift removed widens the range by about 1.9 % of full scale either way. The PTAT
cascodes' bias (section Temperature compensation) removed most of the supply drift: the worst case
moved from ss at 0 C and 1.35 V (-0.48 %) to ff at 70 C and 1.35 V (-0.29 %), and the hot cases now
lead (tt -0.22 %, ff -0.26 % at 70 C and 1.5 V against -0.08 % and -0.01 % at 0 C), so the PTAT
current's share is a little short of the fit and a slightly larger share is the next way to lower the
drift. No range of these covers the resistor crossings, which move full scale by about 20 % (code 0
gives 21.51 uA at ss_fast_rc, code 15 19.35 uA at ff_slow_rc; Crossings, section Reference block).
The larger step also raises the string's top at code 15 from 0.38 to 0.40 V, so the branch sum reads
1.245 V at ss (1.25 V allowed) and 1.321 V at ss_cold.

The held-code bench also holds a part whose best code lies half a step from the aim, below and above,
at 0 C (rows ``ref_held_mid_low_cold`` and ``ref_held_mid_high_cold``, within 0.9 %, the full-scale
limit less the search's 0.1 %). The bench moves VREF until the held code reads half a step below or
above the aim at 27 C and 1.5 V, then holds that part at 0 C.

Mirror and drain loop
~~~~~~~~~~~~~~~~~~~~~

Every mirror device is the sizing step's output device (94 / 3 um, pfet_01v8_lvt). The outputs drive
the bias cells' VBC, about 1.0 V, so their V_SD is VDD - VBC, which moves with the supply. A
diode-connected input would keep its own V_SG and lose 0.65 to 0.97 % between 1.5 and 1.35 V
(design review R15). The input's drain is therefore held at the VBC of a replica bias cell, fed by a
mirror copy of its own, by a small OTA that drives the mirror gate. The loop is a two-stage amplifier (OTA,
then the input device into the high-impedance drain node) and is compensated by a 3.2 pF MIM from
the gate to the drain. The pass device now sits between that drain and the string with about 0.6 V
across it.

The outputs lie along the strip in common centroid about the input, so that a linear gradient along
the strip cancels in the order in which the rows turn on. Output IBk feeds the row that turns on k-th.
From left to right the mirror row is:

======  =====  =====  =====  =====  =====  =====  ====  =====  =====  =====  =====  =====  =====
slot    -6     -5     -4     -3     -2     -1     0     1      2      3      4      5      6
device  xpnb   xpvsc  xpo3   xpo5   xpo1   xpo7   xp0   xpo0   xpo6   xpo2   xpo4   xprep  xpncb
======  =====  =====  =====  =====  =====  =====  ====  =====  =====  =====  =====  =====  =====

Under a gradient g per slot, row k's current is off by g times its slot, and the partial sums over the
rows in turn-on order are 1, -1, 2, -2, 2, -1, 1 and 0 slots, against -4, -7, -9, -10, -9, -7, -4 and 0
for the outputs in row order. The gradient test reads these positions from ``build/gds/dac6.gds``
(section Matrix).

Temperature compensation
~~~~~~~~~~~~~~~~~~~~~~~~

res_high_po rises about 535 ppm/K, so the pass current VREF / R falls 2.2 % from 27 to 70 C. A
cascoded beta multiplier in weak inversion (one unit of nfet_01v8_lvt against eight, with a
res_high_po_0p35 between the eight units' source and VSS) makes a current of about n kT/q ln 8 / R.
Two copies of it are sunk from the mirror's input, so they add to the pass current in every output
while the sensed tap stays at VREF. The sizing step takes the unit device at gm/ID = 16 /V and
L = 4 um from the table (W = 7.55 um at 2.25 uA) and the resistor from the table's V_GS difference
between one unit and eight at the same current, with the eight units' source raised by that drop
(88.6 mV, 39.4 kohm). A run of the pair alone, in ``cargo test``, carries the design current within
10 %. The PTAT share (4.5 of 20 uA) was set from the held-code runs: its own slope is about
1700 ppm/K in these runs, well short of the 2800 ppm/K of an ideal n kT/q over the same resistor,
because the devices sit in moderate inversion.

Each PMOS pair of the multiplier is cascoded, because an uncascoded mirror moved the PTAT current
3 % between 1.35 and 1.65 V, which alone moved full scale 0.46 %. The NMOS pair is cascoded as well,
and those cascodes need room: their drains sit on the PMOS side's diode, V_SG below VDD, and their
sources at the core device's V_GS. With the first cascode bias (two 2 / 4 um diodes in series, which
put their gate 1.28 to 1.41 V above VSS at ss) and 8 / 4 um PMOS, the eight units' cascode had 12 mV
of V_DS at 1.35 V and 104 mV at 1.65 V, so it sat in triode and passed the supply to the eight
units' drains. The PTAT current then moved -0.97 and +0.56 % at 1.35 and 1.65 V (ss, 27 C, schematic),
and full scale -0.24 and +0.14 %, most of the held code's supply drift. The gate bias is now a copy of
the core device under a cascode device of half width (``reference.ptat_bias_w``, 3.78 / 1 um), a
little more than the cascodes' own V_GS above the core's, and the PMOS devices are 16 / 4 um, so
their V_SG leaves the cascode its room at 1.35 V. On the schematic at ss and 27 C, full scale then
moves -0.044 and +0.026 % at 1.35 and 1.65 V (-0.053 and +0.028 % at 0 C); 24 / 4 and 32 / 4 um PMOS
gain less than 0.01 % more, and the bias alone with 8 / 4 um PMOS leaves -0.074 %.

VSC and VLIM
~~~~~~~~~~~~

VSC holds the sources of the switch cascodes at one level. A native of the cascode's size carries a
unit current from a replica source (gate on the replica's VBN), and an OTA drives its gate, which is
VSC, until its source sits at dpref. That level is a mirror copy less two PTAT units, which leaves the
pass current, in 45 kohm of res_high_po_0p35, so dpref is VREF times a resistor ratio, 0.68 V in the
sizing step and 0.68 to 0.71 V in the runs (the copy's V_SD moves with the supply). A resistor-only
VSC (the mirror copy in 35 kohm) read 0.735 V at ff_hot_low, where the fast, hot natives sit highest,
and left the switch cascode 3.6 mV of margin there; with the replica the least margin at any corner
or crossing is 103.7 mV.

VLIM follows the unit bench's replica line: the switch need (the gate level at which a switch carries
the unit current with its source 100 mV above the source node of the unit cell's source and cascode)
plus 0.15 V plus the V_GS of a native limiter at 100 nA. In the block, a replica source and cascode
(gates on the replica bias cell's VBN and VBC) set the source node, a switch with its gate on its
drain sits 0.1 V above it (20 uA in 5 kohm), and its gate is the need. Ten 10 / 0.5 um natives at
1 uA stand for one limiter at 100 nA. Their source is held 0.15 V above the need by an OTA that
compares the need with the far end of a 150 kohm string carrying 1 uA, and VLIM is their gate. Both
lines have a 10 / 10 um MOS capacitor to VSS, and each OTA's output node is its loop's dominant pole.

Start-up
~~~~~~~~

The main loop (op-amp, pass device, mirror and drain loop all biased from the mirror) and the beta
multiplier each have a zero-current state. Each has a detector held high by a 0.42 / 20 um PMOS and
pulled low by a copy of the loop's current. While it is high it pulls the loop's PMOS gates low, and
once the current flows it falls to a few millivolts and the pull-down is off.

Branch headroom
~~~~~~~~~~~~~~~

The branch rule of the plan (design review R4 and R16) sums the mirror diode's V_SG, the pass device's
V_DS and the highest tap, at most 1.25 V at ss, 0 C and 1.35 V. With the drain loop the input is not
a diode, and its drain sits at VBC, so the pass device has about 0.6 V across it against a V_dsat of
0.15 V. The bench prints the rule's sum with the pass device at its saturation edge (V_SG of the mirror
input + V_dsat of the pass device + top of the string at code 15) and, separately, the margins that
the branch needs with the drain loop (pass device and mirror input, V_DS - V_dsat).

Benches
~~~~~~~

Three benches instantiate the block with each output into a bias cell. ``benches/opamp.sp`` runs
the loop at trim codes 0 and 15: operating points, the loop gain, a 60 us transient in which the
supply ramps from 0 to VDD in 10 us, and a 1 % step of VREF at 40 us. The loop gain of the extracted
block cannot be broken open, so the bench takes it from the closed loop, L = T / (1 - T) with
T = v(sense) / v(VREF). On the schematic at tt and code 15 that gave 64.98 dB, 8.2 MHz and 66.5
degrees, against 65.06 dB, 10.8 MHz and 68.1 degrees with the loop broken at the op-amp's inverting
input by an inductor and a capacitor. ``benches/held.sp`` trims at 27 C and 1.5 V to the code whose
output is nearest 20 uA, holds it, and reads the output at 0 and 70 C and at 1.35 and 1.65 V. It sets
its own temperature and supply, so each corner gives it only its process. Beside that it prints VREF
over the held code's string resistance, from copies of the base and one segment, which shows the
drift that the compensation cancels (design review R12). ``benches/refunit.sp`` is the unit bench with
the block's output, VSC and VLIM in place of its sources, at code 8. The replicas in the benches copy
terminal voltages to report V_dsat, because device parameters of an extracted block cannot be probed by
name. ``tests/reference_bench_test.py`` checks the benches' measurements with behavioural stand-ins in
``make check``: a two-pole loop against its analytic phase margin, a first-order lag against its
settling time, each pick of a least or largest value in both orders, the held-code percentages against
a hand calculation, and missing or garbled inputs.

The rows of the project's own, from ``signoff sim signoff/dac6.toml BENCH --corner C`` on the extracted
block at each corner:

===========================  =========================================================================  ===========
row                          figure                                                                     bound
===========================  =========================================================================  ===========
ref_current_code0            output at code 0                                                           10 to 19.6 uA
ref_current_code15           output at code 15                                                          >= 20.4 uA
opamp_out_low_margin         V_DS - V_dsat of the op-amp's output NMOS cascode, least of both codes     >= 0 mV
opamp_out_high_margin        V_SD - V_dsat of the op-amp's output PMOS cascode, least of both codes     >= 0 mV
opamp_gain_code0, 15         loop gain at 100 Hz                                                        >= 50 dB
opamp_pm_code0, 15           loop phase margin                                                          >= 45 deg
ref_settle_code0, 15         output within 1 % of a 1 % VREF step                                       <= 5 us
ref_startup_code0, 15        output within 2 % of its final value, from the start of the supply ramp    <= 30 us
ref_branch                   V_SG of the mirror input + V_dsat of the pass device + top of the string   <= 1.25 V
ref_pass_margin              V_DS - V_dsat of the pass device, least of both codes                      >= 0 mV
ref_input_margin             V_SD - V_dsat of the mirror input, least of both codes                     >= 0 mV
ref_drain_match              mirror input's drain minus the replica's VBC, larger of both codes         +-10 mV
ref_held_cold, hot           change at 0 and 70 C, 1.5 V, under the held code                           +-0.4 %
ref_held_low, high           change at 1.35 and 1.65 V, 27 C, under the held code                       +-0.4 %
ref_string_cold, hot         change of VREF over the held code's string resistance at 0 and 70 C        >= 0.5 %, <= -1.0 %
ref_held_mid_low_cold, high  output at 0 C against 20 uA of a part half a step below or above the aim   +-0.9 %
ref_unit_*, ref_bias_*       the unit bench's margins with the block's lines                            >= 0 mV
ref_vlim_error               the block's VLIM minus the unit bench's replica level on the same cell     +-50 mV
===========================  =========================================================================  ===========

============================  ===========  ===========  ===========  ======
row                           tt           ss           ff           unit
============================  ===========  ===========  ===========  ======
ref_current_code0             18.03        18.25        17.76        uA
ref_current_code15            22.05        22.17        21.84        uA
opamp_out_code0               0.506        0.512        0.490        V
opamp_out_code15              0.638        0.646        0.620        V
opamp_out_low_margin          98.6         47.8         122.4        mV
opamp_out_high_margin         321.5        127.0        515.1        mV
opamp_gain_code0              63.0         57.1         64.3         dB
opamp_gain_code15             65.3         60.4         66.0         dB
opamp_pm_code0                57.8         55.9         58.7         deg
opamp_pm_code15               60.4         58.5         61.2         deg
ref_settle_code0              0.96         1.08         0.91         us
ref_settle_code15             1.04         1.00         1.11         us
ref_startup_code0             9.68         11.47        10.27        us
ref_startup_code15            9.90         11.63        10.15        us
ref_branch                    1.194        1.232        1.141        V
ref_pass_margin               462.2        463.7        456.7        mV
ref_input_margin              309.1        123.0        484.8        mV
ref_drain_match               -1.0         -1.1         -1.0         mV
ref_held_code                 8            7            9
ref_held                      19.91        19.89        19.95        uA
ref_held_cold                 -0.109       -0.214       -0.035       %
ref_held_hot                  -0.180       -0.049       -0.239       %
ref_held_low                  -0.172       -0.248       -0.108       %
ref_held_high                 0.071        0.142        0.049        %
ref_held_cold_low             -0.310       -0.482       -0.151       %
ref_held_cold_high            -0.034       -0.043       0.014        %
ref_held_hot_low              -0.322       -0.262       -0.344       %
ref_held_hot_high             -0.110       0.063        -0.189       %
ref_string_cold               1.213        1.207        1.219        %
ref_string_hot                -2.202       -2.191       -2.214       %
============================  ===========  ===========  ===========  ======

The table is of the sizing step's string and the first PTAT cascode bias. With the new bias and the
string of ``design/trim.toml`` (1.48 % steps) the rows that move read, in the CI of 041593d:

============================  ===========  ===========  ===========  ======
row                           tt           ss           ff           unit
============================  ===========  ===========  ===========  ======
ref_current_code0             17.90        18.16        17.63        uA
ref_current_code15            22.34        22.49        22.13        uA
ref_branch                    1.207        1.245        1.154        V
ref_held_code                 8            7            8
ref_held                      20.15        20.10        19.90        uA
ref_held_cold                 -0.072       -0.152       -0.027       %
ref_held_hot                  -0.228       -0.126       -0.234       %
ref_held_low                  -0.037       -0.047       -0.032       %
ref_held_high                 0.024        0.027        0.022        %
ref_held_cold_low             -0.111       -0.207       -0.059       %
ref_held_cold_high            -0.047       -0.123       -0.004       %
ref_held_hot_low              -0.265       -0.169       -0.267       %
ref_held_hot_high             -0.206       -0.102       -0.212       %
ref_held_mid_low_cold         -0.699       -0.775       -0.638       %
ref_held_mid_high_cold        0.802        0.726        0.863        %
============================  ===========  ===========  ===========  ======

Every bound row holds; the branch sum at ss comes within 5 mV of its 1.25 V, because the string's top
rose from 0.38 to 0.40 V with the larger step.

The refunit bench's rows, on the build of commit c8a8435:

============================  ===========  ===========  ===========  ======
row                           tt           ss           ff           unit
============================  ===========  ===========  ===========  ======
ref_unit_current              20.13        20.33        19.89        uA
ref_unit_src_margin           74.2         49.3         92.5         mV
ref_unit_casc_margin          140.9        82.8         178.4        mV
ref_unit_swcasc_margin        130.5        106.6        137.8        mV
ref_unit_high_margin          225.9        169.7        250.4        mV
ref_unit_tail_margin_off      119.7        70.3         157.2        mV
ref_unit_tail_margin_on       118.5        68.7         156.4        mV
ref_bias_src_margin           76.6         53.0         94.2         mV
ref_bias_casc_margin          302.4        296.2        296.1        mV
ref_vlim                      1.079        1.099        1.051        V
ref_vlim_error                13.4         -10.8        35.9         mV
ref_vsc                       0.683        0.701        0.665        V
============================  ===========  ===========  ===========  ======

The crossings are in ``doc/crossings.rst``, where VLIM misses its 50 mV at ff_hot (ff, 1.65 V, 70 C).

The compensation now holds the output within 0.27 % at every case of the range (ff at 70 C and
1.35 V), against 0.48 % before the PTAT cascodes' bias was mended, where the drift of the
uncompensated string is +1.2 % cold and -2.2 % hot. The residual is bowed, because the string current falls faster than linearly with
temperature and the PTAT current rises slower than linearly. The supply term was mostly the PTAT current's own, which
fell 1.0 % from 1.5 to 1.35 V at ss on the schematic (0.23 % of full scale) until its cascodes' bias
was mended; the held cases now move at most 0.05 % with the supply. The PTAT current (both copies) is 4.54,
4.72 and 4.36 uA at 27 C and 1.5 V at tt, ss and ff on the schematic, so its spread over the corners is
within 4 %, and the held code differs by one step between the corners.

Layout
~~~~~~

``layout/reference.tcl`` draws the block in one Magic run of about 15 s and reads every size from the
schematic. The block is 257.7 by 58.2 um (14998 um2, from ``signoff run --only drc,lvs,lef`` on the
working tree of the commit that gives the PTAT resistor its own ground line). The mirror row runs along the top edge, each
94 / 3 um device in six fingers on a 21 um pitch, with IB0 to IB7 leaving on met2 from each device's own
drain straight up to the top edge, which will face the matrix. VSC and VLIM leave the top edge near
the right end, VREF and TRIM0 to TRIM3 enter on met3 at the left. Below the mirror are one PMOS row and two NMOS
rows, the natives in the middle one, and the input pair in its own well tied to its tail. The
resistors lie flat, and the trim string sits under the multiplexer. Both MIM capacitors sit over the
mirror, drawn in units of at most 25 um a side. The script routes every net itself on met2 to met4
over a 0.7 um grid, except the string's own current path, which it draws before routing and keeps
from the router. The ladder's lowest lane ends in t15 level with the base's first head, and a met4
line 2.8 um wide joins the two heads through via arrays; the base's two lanes meet in met1 at their
right ends. The return VSSR leaves the base's last head on met4, drops past the lower lane and runs
along the bottom ring, 1 um wide, to the left edge, where dac6 takes it on met4 across the
reference's inputs to the end of the VSS bus, which is the block's VSS port (section Wire resistance
of the design review). The PTAT resistor's ground end reaches the ring only at the core device's
source, on a met2 and met3 line owned by a name of its own so that the router joins nothing to it, and
the two copies that feed the mirror's input flank the core device. A met2 strap 2.9 um wide runs
across the mirror's source fingers beside the met1 rail. Four routed nodes of one net in a square are
filled, since the ring they would draw holds a hole under KLayout's least hole area (m3.7). A p+ guard ring tied to VSS surrounds the block, and ``layout/guard_ring.py``
passes on it in ``make check``. The extraction has 337 devices against the schematic's 209, because
every finger and capacitor unit is a device of its own, and LVS matches them once parallel and series
parts are merged.

Logic cells and decoder
-----------------------

The thermometer decoders are built from four logic cells of the project's own. Like the standard
cells of the reference design (section Layout, Standard Cells), they share one height and one rail
width, with inputs on the left and outputs on the right. No kit standard cell is instanced or copied.
Every device is an nfet_01v8_lvt of W = 0.65 um or a pfet_01v8_lvt of W = 1 um, with L = 0.35 um. The
schematics in ``netlist/`` are hand-written, and ``layout/logic.tcl`` draws the cells and the decoder
strip in one Magic run.

The NAND's stack node x, between its two pull-downs, carries xnc: an NMOS of 0.65 by 0.35 um with
its gate on x and its source and drain on VSS. When A and B fall together, both pull-downs turn off
while their falling gates pull x below VSS, and x climbs back only through the lower device's
subthreshold current, so once Y has risen the upper device holds VDD plus that undershoot. xnc adds
to the capacitance of x, so the charge that the gates couple in moves it less. Where x then swings,
from 0 to 0.3 V below VSS, xnc is depleted and gives 0.77 to 0.83 fF at ff (0.75 to 0.81 fF at tt);
inverted at 1.5 V it gives 1.91 fF at ff and 1.82 fF at tt, against 1.89 fF from the kit's nominal
4.148 nm oxide (8.3 fF/um2) over its gate (ac run of the lone device at 1 MHz, gate from -0.4 to 1.5
V). The row script puts a device in both rows of every gate slot, so the slot above xnc in the p row
holds xpc, a second pull-up finger for A.

==========  ===================================  =======  ==============
cell        function                             devices  size (um)
==========  ===================================  =======  ==============
cell_inv    Y = not A                            2        2.0 x 5.76
cell_nand2  Y = not (A B)                        6        3.6 x 5.76
cell_nor2   Y = not (A + B)                      4        2.8 x 5.76
cell_dff    Q takes D at the rising CLK edge     28       14.0 x 5.76
therm3      3-bit binary to 7-line thermometer   240      127.6 x 5.76
==========  ===================================  =======  ==============

The flip-flop is a master-slave pair of clocked inverters with its own clock buffers (clkn and clkp).
The master is transparent while CLK is low and the slave while it is high. The keepers are clocked
inverters too, so no node is held against a driver. While the two buffered clocks are both low only
pull-ups conduct, and while both are high only pull-downs, so the flop cannot race through both
stages in the buffers' skew. The output inverter has two fingers to drive a matrix line.

``therm3`` registers T(k) = (code >= k) for k = 1 to 7, with B2 the MSB. One instance decodes the rows
from D5..D3 and another the columns from D2..D0. Shared terms come first (b2n, b1n, n10 = not (B1 +
B0) and a10 = not (B1 B0)), and each output is one gate on them, so no path to a flop is longer than
two gates:

=======  ===================  =====================
output   logic                gate
=======  ===================  =====================
T1       B2 + B1 + B0         nand2 (b2n, n10)
T2       B2 + B1              nand2 (b2n, b1n)
T3       B2 + B1 B0           nand2 (b2n, a10)
T4       B2                   (the input itself)
T5       B2 (B1 + B0)         nor2 (b2n, n10)
T6       B2 B1                nor2 (b2n, b1n)
T7       B2 B1 B0             nor2 (b2n, a10)
=======  ===================  =====================

The outputs are registered so that skewed code bits cannot decode falsely (reference design, section
Decoder Block). The unit cells' latches then take the lines on the falling edge, half a period later.

=====================  =========  ===============================================================
port                   direction  use
=====================  =========  ===============================================================
VDD, VSS               supply     met1 rails along the whole strip
CLK                    input      flops capture on the rising edge; met3 at the left end
B0, B1, B2             input      code bits, B2 the MSB; met3 at the left end
T1 to T7               output     thermometer lines; met2 at the bottom edge
=====================  =========  ===============================================================

Cell layout
~~~~~~~~~~~

Every cell is one row 5.76 um tall. The VSS and VDD rails are 0.48 um of met1 over li, with the
substrate and well taps under them, so each cell ties its own wells. The n diffusion starts 0.70 um
above the bottom edge and the p diffusion 4.0 um above it, and the n-well starts at 2.6 um. Gates sit
on a 0.8 um pitch with a diffusion contact between each pair, and a break in the diffusion takes one
empty gate slot. Between the rows run seven li tracks, 0.34 um apart. A gate is contacted on the track
of its net. Where a flop's n and p gates take different clocks, the poly is split, the n gate is
contacted on a low track and the p gate on a high one. Output contacts are joined by met1 columns
that take an mcon onto each track of their net. Each input has a met1 pin pad on its gate. Each output
is carried in met1 to a pin column to the right of the last contact, so that no two pins of a cell
are less than 0.8 um apart.

The script takes each device's terminals, W and L from the cell's schematic and checks them against
its row description (the order of devices and the nets that they share in the diffusion). A device
that does not fit its slot, a width that the row cannot hold or a net that runs into another on a
track stops the build with a message.

The strip places the cells by abutment in the order of the table above: the shared terms, then each
output's gate beside its flop. Every net of two or more pins, and every input, gets a met3 track over
the cells (eight tracks 0.63 um apart, taken left edge first), with a met2 stub from each pin to its
track. At 127.6 by 5.76 um (735.0 um2) the strip is less than half the 12 um height that the
floorplan budgets.

Decoder bench
~~~~~~~~~~~~~

``benches/therm.sp`` runs the extracted ``therm3`` with a 20 MHz clock that first rises at 25 ns. The
code bits count 0 to 7 and back to 0, each changing at a falling edge, so each code has half a period
to reach the flops. Each output drives 0.2 pF. A row line reaches 16 selector inputs (about 80 fF of
gate) and about 290 um of met3 (about 50 fF), so 0.2 pF covers a line with its route from the strip.
Every output is read 24 ns after each rising edge, just before the cell latches open, and again 49 ns
after it, just before the next edge. It must then be above 90 % of VDD where the code captured at
that edge gives a 1, and below 10 % where it gives a 0.

======================  ======================================================================  ============
row                     figure                                                                  bound
======================  ======================================================================  ============
therm_wrong             wrong reads, 7 outputs x 9 codes x 2 reads                              0
therm_clk_q             worst delay from the rising CLK edge to an output edge, both senses     <= 10 ns
therm_clk_q_min         least such delay                                                        printed
therm_setup_margin      how much later than the falling edge the code may change and still be   >= 20 ns
                        captured
therm_supply            average current from VDD over 25 to 475 ns, loads included              <= 100 uA
======================  ======================================================================  ============

The clock-to-output bound leaves 15 ns of the half period for the line and the cell selector, because
the lines must settle before the falling edge opens the cell latches. The setup margin comes from a
bisection that reruns the stepping with every code change delayed. It takes eight steps over 0 to
25 ns, a resolution of 0.1 ns, and a bound of 20 ns means that the code must be at the pins 5 ns
before the rising edge. The supply bound gives the two decoders 0.2 mA of the 2.0 mA supply row,
which the full scale (1.26 mA) and the reference leave to the clock and the logic.

The step is capped at 0.5 ns. At tt, against a run capped at 0.05 ns, the clock-to-output delays were
within 0.02 ns, the setup margin was equal and the supply current was 1.5 % higher. The capped run took
21 s of CPU time and the fine one about 125 s. ``tests/therm_bench_test.py`` (in ``make test``) runs
the bench unchanged on a behavioural stand-in for ``therm3`` with set delays (XSPICE flops). It has
six cases: the worst and least delays in the first outputs and in the last ones, an output that has
just settled at the 24 ns read and one that has just not, an output that never moves (4 wrong reads
and no delay printed), and no decoder at all (no figures).

The figures after extraction at the three corners of the specification, from ``signoff run
signoff/dac6.toml`` in CI, are the same as those of the crossing run (``doc/crossings.rst``):

==================  ===========  ===========  ===========  ======
row                 tt           ss           ff           unit
==================  ===========  ===========  ===========  ======
therm_wrong         0            0            0
therm_clk_q         1.48         2.19         1.08         ns
therm_clk_q_min     1.42         2.04         1.02         ns
therm_setup_margin  24.02        23.54        24.32        ns
therm_supply        14.3         12.5         16.6         uA
==================  ===========  ===========  ===========  ======

The setup margin at ss leaves an input setup of 1.5 ns before the rising edge. About 4.7 uA of the
supply current is the loads (seven 0.2 pF lines that each rise once in the 450 ns window at 1.5 V),
and the rest is the clock buffers and the flops' inner nodes.

The least clock-to-output delay (1.02 ns at ff) is the decoder's hold margin against the unit cells'
latches, which close on the same rising edge within the delay of their local clock inverter. The
matrix must hold that margin with its clock distribution included.

Matrix
------

The cell ``matrix`` holds 8 rows of 9 cells: a bias cell in the middle column of every row and unit
cells elsewhere, one of which, the last in the switching order, is the dummy. The tool builds it by
two code paths from one order table, ``design/order.toml``. ``bigsteer netlist`` writes
``netlist/matrix.spice`` from the architecture and the table alone, and ``bigsteer tile`` reads the
leaf GDS with gds21 and writes ``build/gds/matrix.gds`` and, with lef21, ``build/lef/matrix.lef``.
The tiler calls nothing of the netlister, so LVS compares two independent descriptions, and the
fault ``dropped_bias_cell`` (a patch of the tiler that leaves out the bias cell of one row) fails
LVS of the matrix.

===========  =========  ======================================================================
port         direction  use
===========  =========  ======================================================================
VDD, VSS     supply     metal 4 straps on both sides of the rows
R0-R6        input      row lines, R(k) high when row k is full
C0-C6        input      column lines, C(j) high when more than j cells of the filling row are on
CLK          input      the cell latches follow the code on its falling edge
VLIM, VSC    bias       the drivers' limiter gate and the switch cascodes' gate, from the reference
VBC0-VBC7    bias       the mirror output of each row, into its bias cell (VBCk feeds row line k)
IOUT, IOUTB  output     the summed cell currents
===========  =========  ======================================================================

Switching order
~~~~~~~~~~~~~~~

A unit cell on row line k and column line j turns on at code 8k + j + 1: its row line is R(k), the
row below is R(k-1) (VDD for the first row) and its column line is C(j). R(7) and C(7) are never
driven and tie to VSS, so the cell of row line 7 and column line 7 is the dummy. The table places
row line k in a physical row and column line j in a physical unit column (the bias column not
counted), the same in every row, both centre-out:

============================  ===============================
line                          0   1   2   3   4   5   6   7
============================  ===============================
physical row of R(k)          3   4   2   5   1   6   0   7
physical unit column of C(j)  3   4   2   5   1   6   0   7
============================  ===============================

Each pair of lines sits symmetric about the centre, so a linear gradient cancels after every second
line. ``layout/order_gradient.py`` reads the placement and the lines that reach each cell back from
the GDS and computes the end-point INL under linear gradients of 6 % from edge to edge. Each unit
copies the bias cell that its VBN line reaches, which sits in the same row, so a unit's error is its
difference from that bias cell. A y gradient then cancels inside a row, and the row order acts only
through the mirror outputs in the reference strip.

On ``build/gds/dac6.gds`` the test also follows each mirror output. The output's place is that of the
p device whose drain reaches the IBk pin of the reference (the area-weighted centre of its gate
fingers, 0.7 um beside the pin), and its row is found through the nets: from the pin over the
top-level wires to a VBC stub of the matrix, to the one bias cell on that VBC line, and on to the
units that the bias cell's VBN line reaches. Every unit of the row scales with its output under a
gradient of 6 % from end to end of the reference (259.8 um). The strip term is taken alone and with
each matrix gradient in either sign, and the worst of these is held against 0.25 LSB. A bias cell
that no output reaches fails the test.

=======================  ======================  ==================  ======================
gradient (6 %)           design                  sequential columns  sequential mirror
=======================  ======================  ==================  ======================
x                        0.0263 LSB              0.0650 LSB          0.0263 LSB
y                        0                       0                   0
diagonal, antidiagonal   0.0131 LSB              0.0325 LSB          0.0131 LSB
strip                    0.0801 LSB              not run             0.3784 LSB
worst with the strip     0.0937 LSB (x - strip)  not run             0.3913 LSB (x - strip)
=======================  ======================  ==================  ======================

The outputs sit 21 um apart and span 0.65 of the strip, so in row order they read 0.378 LSB along
the strip rather than the 0.53 LSB of outputs spread from end to end, and still fail
(``tests/cases/sequential_mirror.patch``, with the input kept at its place in the middle). Sequential
columns stay under the 0.25 LSB bound, because within a row the units sit at most four pitches from
their bias cell (a partial sum of at most 10 pitches of 0.67 % each). ``tests/order_gradient_test.py``
keeps that case, run on the matrix alone, as a listed miss.

Tiling
~~~~~~

The tiler reads each leaf's size from its boundary (235/4) and each port's line from the metal under
its label, and refuses to tile unless the unit, dummy and bias cells agree, every row line runs across
the cell on metal 3 and every column line up the cell on metal 4. The cells abut without mirroring,
so each row's nine lines (VSS, VBN, VBC, VSC, VLIM, ROW, ROWP, CLK and VDD) join along the row and the
three column lines (COL, IOUT and IOUTB) along the column. The leaf implants run to the cell edge
through Magic's mask hints, because the abutted cells otherwise left gaps of 0.18 and 0.30 um in
psdm and nsdm, under the 0.38 um spacing, at every junction.

Channels around the cells carry the lines to the ports, with metal 3 stubs from the rows and metal 4
stubs from the columns and via3 where a stub meets its own track:

=======  ==========================================================  =====================
side     tracks                                                      width
=======  ==========================================================  =====================
left     R0 to R6 (metal 4, 0.4 um), VSS and VDD (1 um)              8.6 um
bottom   C0 to C6 (metal 3, 0.4 um) and the VSS tie (1 um)            7.2 um
right    VSS and VDD (metal 4, 1 um), VSC, VLIM and CLK (0.4 um),    6.8 um
         then each row's VBC stub out to the edge
top      IOUT and IOUTB buses (metal 3, 2 um)                         5.0 um
=======  ==========================================================  =====================

Every row's ROW and ROWP lines reach the left tracks of their row lines. The bias column's COL and
the column of C(7) tie to the VSS track below. VSS and VDD reach straps on both sides of every row,
so the source current of a row (160 uA on a 144 um met3 line of 7.7 ohm) drops at most about 0.15 mV
between the middle and the ends, about 0.1 % of a unit at the source's gm/ID of 6.3 /V, and
symmetric about the bias cell. The matrix is 159.4 by 199.4 um (31784 um2, ``matrix.area_um2``) and
passes DRC in the kit's KLayout deck and Magic's full rules, LVS, extraction and signoff's LEF check.

Column-line coupling into VBN
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The staircase probe (``doc/design_review.rst``, section Staircase time) found the one code-dependent
error of the matrix without mismatch. When a row fills, all seven column lines fall together, and
every row's VBN line dips by about 1.7 mV (0.7575 to 0.7555 V at tt, saved from a run on the cells as
first tiled) and recovers with a time constant of about 9 ns, set by the bias cell's VBN impedance
and the eight source gates. A single column line that rises lifts VBN by about 0.3 mV. The lines
change just after the rising edge, so the window of code 8k + 7, the last 5 ns before the next
falling edge, sits 19 to 24 ns after the dip, when VBN is still about 0.15 mV low. Every cell that is
on loses about 0.1 % of its current then, so the level of code 8k + 7 reads low by 0.18 uA (k = 0) to
1.43 uA (k = 6, code 55) in the run at a 0.2 ns step cap. That is a DNL of -0.071 and +0.072 LSB on
either side of code 55 (-0.066 and +0.065 LSB with the settled step options), against the 0.25 LSB
of the DNL row, before mismatch. A decoupling capacitor on VBN lowers the dip but lengthens the
recovery in the same ratio, and helps only when it is several times the gate capacitance. The
linearity bench will show the figure with the decoders' own edges.

dac6
----

The block ``dac6`` holds the matrix, its two registered decoders and the reference. ``bigsteer
netlist`` writes ``netlist/dac6.spice``: the row decoder takes D5..D3 onto R0 to R6, the column
decoder D2..D0 onto C0 to C6, and mirror output IBk of the reference feeds VBCk, the bias cell of row
line k. ``bigsteer tile`` writes ``build/gds/dac6.gds`` and ``build/lef/dac6.lef`` in the same run as
the matrix, from the GDS of the matrix, the reference and ``therm3``, reading every block's ports from
the metal under its labels.

===========  =========  ======================================================================
port         direction  use
===========  =========  ======================================================================
VDD, VSS     supply     metal 3 buses along the bottom edge; VDD labelled at the left end, VSS at the
                        right end beside VREF, where the trim string's return joins the bus
D0-D5        input      code, D5 the MSB, metal 3 at the left edge beside each decoder's inputs
CLK          input      a metal 4 spine up the left edge to both decoders and over to the matrix
TRIM0-TRIM3  input      static trim code, metal 3 at the bottom edge under the reference
VREF         input      0.3 V, metal 3 at the bottom edge under the reference
IOUT, IOUTB  output     metal 4 from the matrix's buses to the top edge
===========  =========  ======================================================================

Floorplan
~~~~~~~~~

================================  ===================  ==================
part                              place (um)           size (um)
================================  ===================  ==================
supply buses                      y 0.2 to 3.6         two of 1.5
column decoder, mirrored in y     x 11.3, y 4.0        127.6 x 5.76
matrix                            x 1.3, y 10.16       159.4 x 199.4
channel of row lines and clock    y 210.16 to 216.16   8 tracks of met3
row decoder                       x 9.3, y 216.76      127.6 x 5.76
channel of mirror outputs         x 161.0 to 167.0     8 tracks of met4
reference, turned 90 degrees      x 167.3, y 4.0       58.2 x 257.7
block                             225.7 x 261.9        59111 um2
================================  ===================  ==================

The reference lies along the right edge with its p+ guard ring, and its top edge, where the mirror
outputs leave on met2, faces the matrix. Each output crosses the channel on its own met4 track to the
VBC stub of its row. VSC and VLIM leave the reference at its far end and drop onto the matrix's own
tracks over its right channel. The column decoder sits under the matrix with its outputs rising
straight to the column tracks, and the row decoder above it with its outputs in the channel that
carries them to the row tracks. The supplies of the matrix, the decoders and the reference meet on
the buses along the bottom edge, the reference's VSS from its ring and its VDD rail on met2. The
reference's VSSR comes down on met4 at the far right, crosses over the reference's inputs and lands
through a via array on the VSS bus's right end, under the VSS label: VREF is applied against that
port, so the base of the trim string sits at the port's own level whatever the DAC's current does to
the rest of the bus.

The box is 225.7 by 261.9 um (59111 um2, ``dac6.area_um2`` of ``signoff run --only drc,lvs,lef`` on
the same working tree), under the 60000 um2 of the area row but well over the 41000 um2 that the
architecture budgets. The reference sets it: it is 257.7 um long, so
the box is as tall as the reference, and the 35 um that the matrix column leaves above its row decoder
are empty. A reference drawn to the matrix's height (about 200 um, the mirror's fingers halved in
number) would bring the box to about 51000 um2. The extracted block holds 3697 devices: 2880 in the
matrix, 240 in each decoder and 337 in the reference.

Block bench
~~~~~~~~~~~

``benches/dac6.sp`` runs the whole block at 20 MS/s. VREF is 0.3 V from a bench source, the trim code
is 8 (TRIM3 high), and IOUT and IOUTB are held at 0.9 V by voltage sources whose currents are the
outputs. The code changes on the falling CLK edges, so it reaches the decoder flops half a period
before the rising edge that captures it, and the cells latch it on the next falling edge. The block
steps through codes 0, 1, 7, 8, 21, 42, 56 and 63, one period each. These are the first cell, the
first row one cell short of full, the first row boundary, the two alternating bit patterns, the last
row boundary and full scale. Each code is read as the mean over the last 5 ns before the falling edge
that latches the next code, as in the staircase probe, and the deck has a time point at each window
edge. It uses KLU, a 10 ns step cap and Gear integration. With the trapezoidal rule and the probe's
settled options (trtol 40, reltol 3e-3) the currents through the output sources of the extracted
block rang by tens of microamperes from step to step, and the code-1 row read between -6.1 and +3.3 %
at ff as the step options changed. With Gear integration at ff the rows lie within 0.10 percentage
points of a trapezoidal run at a 0.2 ns step cap (211 s of CPU time against 87 s), and at tt within
0.04 points for every code row and 0.22 points for the sum row, whose worst code changes between the
two runs.

The operating point gives the reference its on state. At tt both start-up detectors are low at t = 0
and IOUT + IOUTB reads 1.2541 mA at 1 ns, its settled value. The operating point leaves every latch
and flop at its metastable point, however, and the first clock edges that resolve them pull the bias
lines away (VLIM rose from 1.07 to 1.47 V at 80 ns at tt). With a single lead-in period IOUT + IOUTB
at code 0 read 0.155 % short at tt (0.039 % at ss and 0.006 % at ff), and the supply over that period
read 0.54 mA against 0.42 mA. One period later the sum was within 0.007 % of its settled value at
every corner, so code 0 is held for two periods before it is latched. VLIM then drifts by about 20 mV
over 3 us, which moves the sum by less than 0.002 %.

===================  =======================================================================  =========
row                  figure                                                                   bound
===================  =======================================================================  =========
dac6_error_codeC     current into IOUT at code C against C x I(63) / 63, for C = 1, 7, 8,     +-2 %
                     21, 42 and 56
dac6_full_scale      I(63), the current into IOUT at code 63, untrimmed                       printed
dac6_sum_error       IOUT + IOUTB against I(63), the largest deviation over the eight codes   +-0.5 %
dac6_zero            current into IOUT at code 0                                              printed
dac6_supply_code0    average current from VDD over the period of code 0 (125 to 175 ns)       printed
dac6_supply_code63   average current from VDD over the period of code 63 (475 to 525 ns)      printed
===================  =======================================================================  =========

The supply rows count VDD alone. The steered current comes from the output sources, so these rows show
the reference, the decoders and the drivers. An ngspice measure whose window lies past the end of the
run returns zero, or the mean of the part that exists, rather than failing, so the deck prints nothing
unless the run reached 525 ns. Each figure is a vector of its own, so a measure that fails leaves its
figure out rather than a value from another code.

``tests/dac6_bench_test.py`` (in ``make check``) runs the deck unchanged on an ideal stand-in for
``dac6``. XSPICE flops capture the bits on the rising CLK edge and pass them on at the falling one,
and B sources steer code x 20 uA between the outputs, scaled by VREF and the trim code so that the
full scale of 1.26 mA also shows the bench's VREF and trim. The correct stand-in gives the percentages
within 0.01 points of a hand calculation and the currents within 0.5 uA, and passes every row. A code
3 % high (21) or low (1) fails its row, and 1.9 % either way passes. IOUT + IOUTB 0.6 % short at one
code fails the sum row, and 0.4 % passes. A run cut short before the last window, and a deck with no
``dac6``, print no figure.

The figures below are after extraction, from ``signoff sim signoff/dac6.toml dac6 --corner C``, which
runs the deck as CI does. CPU time is the user time of the whole command, one ngspice thread, with
three such runs side by side, on the build of commit f9296c6. On the schematic every row read within
0.04 %.

===================  ===========  ===========  ===========  ======
row                  tt           ss           ff           unit
===================  ===========  ===========  ===========  ======
dac6_error_code1     0.208        0.338        0.115        %
dac6_error_code7     0.071        0.093        0.046        %
dac6_error_code8     0.219        0.232        0.194        %
dac6_error_code21    -0.004       0.009        -0.011       %
dac6_error_code42    -0.041       -0.037       -0.030       %
dac6_error_code56    0.086        0.101        0.078        %
dac6_full_scale      1.2690       1.2815       1.2538       mA
dac6_sum_error       0.099        0.118        0.089        %
dac6_zero            -0.016       -0.011       -0.017       uA
dac6_supply_code0    0.443        0.449        0.442        mA
dac6_supply_code63   0.453        0.458        0.452        mA
CPU time             115          114          118          s
===================  ===========  ===========  ===========  ======

The corners carry no mismatch, so the error rows stay within 0.34 %. The largest are at codes 1, 8
and 56, whose windows follow the rise of five to seven column lines for the next code, which couple
into VBN (section Matrix). They show that every decoder line, latch and cell on the path of these
codes steers its current to the right output at the right edge. As a hand check, the full scale at
tt is 0.76 % above 63 x 19.99 uA = 1.2594 mA, the unit bench's current with an ideal 20 uA bias. The
reference gives 20.15 uA at trim code 8 at tt (``ref_held`` in the CI of commit 041593d, like the
unit bench's figure from the extracted bench), and 63 x 19.99 x 20.15 / 20 uA = 1.2688 mA agrees
with the bench within 0.02 %. At ss the untrimmed full scale lies above the full_scale row's range,
which holds after the calibration picks the trim code.

Linearity bench
---------------

``benches/linearity.sp`` steps the extracted dac6 through the rising 64-code staircase at 20 MS/s.
``bigsteer bench linearity`` writes it and ``benches/linearity_check.sp`` from one description of the
staircase in ``src/measure.rs``, the same one that the measurement reads, and CI checks that the
committed decks equal freshly written ones. The sources are those of the block bench: VREF at 0.3 V,
trim code 8 and the code changing on the falling CLK edges with 0.3 ns edges. The load is the tia,
with VOCM at 0.9 V and the specification's 1 pF on each output. IOUT and IOUTB reach the tia's inputs
through 0 V sources (``vsense``, ``vsenseb``), and the DAC's figures come from the currents through
these, so they keep the meaning they had with the outputs held at 0.9 V by ideal sources. The
held-code check deck keeps those ideal sources.

Code 0 is presented for one lead-in period. Code k is captured at 50 k + 50 ns, latched by the cells
at 50 k + 75 ns and read as the mean over the 5 ns before 50 k + 125 ns, the falling edge that latches
code k + 1, so every code has a whole period to settle. The run ends at 3275 ns, when the window of
code 63 closes, and a PWL source with a corner at each window edge puts a time point there. The deck
writes the two sense currents and V(OUTP) and V(OUTN) to ``linearity.raw`` in the run folder. The
deck has no nodesets. The operating point of dac6 needs ngspice's gmin stepping, which drops
nodesets, so they did not hold the latches (an operating point with nodesets for code 0 still put
1.254 mA into IOUT) and they made each Newton iteration about seven times as costly. The lead-in
period resolves the latches instead.

``bigsteer measure linearity`` runs after each run (signoff's ``post``). It reads the raw file, takes
each code's mean over its window by the trapezoidal rule with the window's ends interpolated, and
forms the differential current I(IOUT) - I(IOUTB), each the negative of its sense current. With the
LSB as (I63 - I0) / 63, DNL(k) is the step from code k - 1 in LSB less one and INL(k) the end-point
error, and each figure is the largest absolute value over the codes. The tia's figures come from
V(OUTP) - V(OUTN) over the same windows by the same code, with the LSB from codes 0 and 63 of that
voltage, and a raw file without the two outputs is refused.

=========================  ==================================================================
figure                     meaning
=========================  ==================================================================
dnl_lsb, dnl_code          largest absolute DNL and the code whose step it is
inl_lsb, inl_code          largest absolute end-point INL and its code
lsb_ua                     (I63 - I0) / 63 of the differential current
untrimmed_full_scale_ma    current into IOUT at code 63, trim code 8
tia_dnl_lsb, tia_dnl_code  largest absolute DNL of V(OUTP) - V(OUTN) and the code whose step it is
tia_inl_lsb, tia_inl_code  largest absolute end-point INL of V(OUTP) - V(OUTN) and its code
tia_lsb_mv                 (V63 - V0) / 63 of V(OUTP) - V(OUTN)
=========================  ==================================================================

The figures of the sign-off of commit acde94a on a clean clone (``.ci/run``), extracted dac6 with
capacitances and the string of ``design/trim.toml`` at code 8:

======  ===============  ===============  ========  =====================  ==================
corner  DNL (code)       INL (code)       LSB       untrimmed full scale   held check at 32
======  ===============  ===============  ========  =====================  ==================
tt      0.0394 LSB (7)   0.0370 LSB (7)   40.25 uA  1.2678 mA              32.0109 LSB
ss      0.0371 LSB (7)   0.0287 LSB (55)  40.57 uA  1.2781 mA              32.0105 LSB
ff      0.0338 LSB (56)  0.0248 LSB (55)  39.78 uA  1.2528 mA              31.9983 LSB
======  ===============  ===============  ========  =====================  ==================

The DNL code is the upper code of the step. In the 40 mismatch samples the largest DNL is 0.0731 LSB
(sample 38, code 7) and the largest INL 0.2984 LSB (sample 31, code 43), against 0.25 and 0.5 LSB.
The median INL of the samples is 0.156 LSB. The nominal runs put their largest errors at codes 7, 55
and 56, next to the row boundaries at codes 8 and 56. In the samples the INL is set by the rows, whose
currents follow their bias cells and mirror outputs, which the sizing step's row budget covers (design
review R3). The untrimmed full scale of the samples is 1.2674 mA with a sigma of 1.29 % of it. With
the sizing step's string (commit d3b91f9) the nominal figures were within 0.004 LSB of these, but the
samples read differently, with the largest INL 0.4049 LSB (sample 7, code 24), so the 40 samples are
read as a spread and not part by part.

No ``full_scale_ma`` is printed until the calibration picks the trim code, so the full-scale rows
stay open rather than pass on a fixed code. The measurement refuses a raw file that is cut short, a
window that holds fewer than two time points, a vector that is missing, a value that is not a number
and a staircase that does not rise. Its cargo tests put a DNL and an INL 0.0001 LSB either side of
each limit, unequal errors in both orders for each largest value, INL peaks of either sign, a file
cut short inside code 63's window and one cut short in the middle of its values, an empty window and
seven kinds of garbled file. The tia's figures have the same limit and order cases, and a raw file
without v(outp), with a garbled value of it or with flat or swapped outputs must fail.

Checks of the figures
~~~~~~~~~~~~~~~~~~~~~

``tests/recompute.py`` runs after the sign-off in ``.ci/run``. It reads every raw file that the run
kept, recomputes DNL, INL, the tia's DNL and INL and the untrimmed full scale with numpy, and compares
them with each run's value in ``spec/values.csv`` and with the worst values in ``report.json`` within
1e-6 LSB. It fails when a raw file is missing or unreadable or holds a value that is not finite, and
``.ci/run`` shows that by removing the ss raw file in a copy of the run. ``tests/recompute_test.py``
(in ``make check``) runs it on small run folders written for the test, consistent and broken in 24
ways.

Two figures are also held against a second calculation in every run of the recompute. The LSB must
lie within 1 % of 2 I63 / 63, because code 63 puts every unit into IOUT and code 0 every unit into
IOUTB, so the differential current moves by two units a code. ``benches/linearity_check.sp`` is a
second simulation of the same netlist at each corner: the codes 0, 32 and 63 held for two periods
each, with the INL worked out by ngspice itself. Code 32's level from codes 0 and 63 must agree
with the staircase's within 0.02 LSB, which a factor of 2 in the LSB (a level of 16 or 64) or swapped
outputs would break. The architecture asks for an operating point with the latches and flops held
by nodesets here, and the held-code run stands in for it because the nodesets do not survive gmin
stepping (review R14 stays open).

The recompute also holds the untrimmed full scale of ``benches/fullscale.sp``, an operating point of
the reference and the matrix at code 63 with CLK low, against code 63 of the staircase within 0.1 %
at each corner. With the cell latches transparent the operating point has one solution, so this is
the check that the calibration's search on operating points needs (design review R14), made without
nodesets.

Faults
~~~~~~

===================  ===========================================================  ==================
fault                patch                                                        must fail
===================  ===========================================================  ==================
half_width_source    the cell of R3 and C4 (code 29) becomes ``half_cell``,       spec:dnl
                     which make writes from the unit cell with its current
                     source at half width (2.725 um), in the netlister, the
                     tiler, the committed matrix netlist and the leaf build
inl_extremum_max     the measurement's smallest INL is taken as a largest         cargo test
                                                                                  inl_extremum
===================  ===========================================================  ==================

A half-width source gives that code half a unit's current, so its step is short by half an LSB of
the differential current.

Output stage
------------

The tia turns the DAC's output currents into a differential voltage. It is a fully differential
two-stage OTA (cell ``ota``) wired as a transimpedance stage by its feedback network (cell
``tia_fb``), and the top cell ``tia`` places and joins the two. IOUT and IOUTB sink their current
from INP and INN. A PMOS source of I_FS/2 feeds each input, so the average current in each feedback
resistor is zero and the input and output common modes are equal. Each output returns to its own
input through R_f = 150 ohm with C_f = 20 pF across it (R_f C_f = 3 ns), so OUTP - OUTN = 2 R_f
(I(IOUT) - I_FS/2) and one LSB at the output is 2 x 20 uA x R_f, 5.84 mV in the linearity run at tt.
The output swings 95 mV either side of VOCM, which leaves the class-A output stage more than 0.1 V
of V_DS above V_dsat at ss.

====  =========  ================================================
port  direction  use
====  =========  ================================================
VDD   supply     1.5 V, shared with dac6
VSS   ground     shared with dac6
INP   input      virtual ground, tied to IOUT
INN   input      virtual ground, tied to IOUTB
OUTP  output     rises with the code, VOCM + R_f (I(IOUT) - I_FS/2)
OUTN  output     VOCM + R_f (I(IOUTB) - I_FS/2)
VOCM  input      output common mode, 0.9 V
====  =========  ================================================

Circuit
~~~~~~~

A res_high_po resistor from VDD into an NMOS diode sets a 20 uA bias, and every other current is a
copy of it, so the tia needs no bias port. The first stage is an NMOS pair on a 300 uA tail. Its
PMOS loads come in two halves: 75 % of each load sits on the common-mode line cmg, and 25 % is a copy
of the output driver at the driver's length whose gate is the mid-point lg of the stage's outputs
through two 50 kohm resistors. The driver's quiescent current then follows the first stage's current
by the ratio of widths at every corner. The common-mode amplifier compares the mid-point of the sense
resistors in ``tia_fb`` (CMS) with VOCM and drives cmg through a PMOS diode. The second stage is a
class-A PMOS driver over an NMOS sink of 1.2 mA, compensated by a MIM Miller capacitor with a
208 ohm resistor in series.

The mid-point half of the loads is what keeps the common-mode loop sound. With current-source loads
only, the input common mode follows the output common mode through R_f, the tail's output
conductance turns that into a change of the first stage's current, and the first stage's high
common-mode output impedance turns that into the output again. That positive loop's gain exceeded
one at tt on the schematic, so the loop broken at the sense resistors started at 180 degrees, and the
operating point with the pair off was reachable. The mid-point loads lower that impedance. Of the
shares tried on the common-mode line, 85 % left the schematic's plant unstable and 60 % raised the
common-mode error at ss to 34 mV, so the share is 75 %. A class-AB output, with each sink's gate
AC-coupled to its driver's through two MIM units and fed its bias through 50 kohm, lowered the dip
of the schematic with an ideal current step from 125 to 81 mV at tt, but the common-mode loop's
phase then rose from 0 to 120 degrees below 1 MHz, the mark of an unstable plant, and fell as it
should once the coupling was removed. The output stage is therefore class A.

A start-up circuit holds two clamps on the first stage's outputs while CMS is below about 0.57 V: a
1 uA pull-up against a long NMOS whose gate is CMS. With the DAC attached, the operating point
otherwise found a solution with the input pair off (inputs near 0.4 V, outputs near 0.45 V), from
which the tia recovered only 75 to 100 ns into the staircase. The threshold lies below the 0.9 V of
normal operation, where the clamps' gate sits at about 25 mV.

Sizes
~~~~~

``bigsteer size ota`` sizes the OTA by gm/ID from ``design/tables`` and writes its chunk of
``design/sizes.toml``. Each device's current is a ratio of the bias, its length is fixed by its role,
and its width follows from its gm/ID. The Miller capacitor is gm1 / (2 pi x 250 MHz), grown until the
differential phase margin reaches 60 degrees at every corner. The step refuses a first stage that
slews more slowly than a full-scale step needs across C_f: 300 uA into 1.34 pF is 224 V/us, against
1.26 mA into 20.05 pF, 63 V/us. C_f is a count of 30 x 30 um MIM units
(11, 20.05 pF). The step then checks the loops on the schematic at tt, ss and ff by double injection
(Middlebrook: a voltage run and a current run at each break, at the OTA's outputs for the
differential loop and at CMS for the common-mode loop). It refuses a design whose phase margins fall
below 60 degrees (differential) or 45 degrees (common mode), whose loop starts at 180 degrees, or
whose output or input devices leave saturation, and it reports the gain against the 60 dB stretch
row. Its test holds the gain that it predicts from the tables (44.6 dB at tt) against the simulated
one within 3 dB.

================  =================  ===========  =========  ======
device            type               W/L (um)     I (uA)     gm/ID
================  =================  ===========  =========  ======
xmb, xmpb         nfet_01v8_lvt      8.95 / 2     20         10.0
xmt               nfet_01v8_lvt      134.25 / 2   300        10.0
xm1p, xm1n        nfet_01v8_lvt      36.25 / 0.5  150        14.0
xmlp, xmln        pfet_01v8_lvt      37.7 / 1     112.5      6.0
xmmp, xmmn        pfet_01v8_lvt      10.4 / 0.35  37.5       8.0
xmct              nfet_01v8_lvt      100.7 / 2    225        10.0
xmc1, xmc2        nfet_01v8_lvt      36.3 / 1     112.5      12.0
xmcd, xmce        pfet_01v8_lvt      37.7 / 1     112.5      6.0
xmdp, xmdn        pfet_01v8_lvt      333 / 0.35   1200       8.0
xmsp, xmsn        nfet_01v8_lvt      124.95 / 0.5 1200       10.1
xmip, xmin        pfet_01v8_lvt      211.05 / 1   630        6.0
xccp, xccn        cap_mim_m3_1       26 / 26      1.34 pF
xrb               res_high_po_0p35   0.35 / 42.5  43.3 kohm
xrcp, xrcn        res_high_po_0p35   0.35 / 49.3  50 kohm
xrzp, xrzn        res_high_po_5p73   5.73 / 2.39  208 ohm
xrfp, xrfn        res_high_po_5p73   5.73 / 1.36  150 ohm
xcfp*, xcfn*      cap_mim_m3_1       11 x 30 / 30 20.05 pF
xrsp, xrsn        res_high_po_0p35   0.35 / 19.1  20 kohm
================  =================  ===========  =========  ======

Layout
~~~~~~

``layout/ota.tcl``, ``layout/tia_fb.tcl`` and ``layout/tia.tcl`` draw the three cells with the kit's
device generators and the placement and grid router that ``layout/place.tcl`` shares with the
reference block. The OTA has a p row on a VDD rail, an n row under a VSS rail and, between them, a
band with the input pair split into halves in common centroid; the two halves of the circuit are
placed mirror-symmetric with one orientation. Each output's driver and sink are joined by a wide
met1 sheet and a 4 um met4 strap. ``tia_fb`` holds a block of MIM units per side on one met3 sheet
(OUTP or OUTN), with the top plates chained on met4 to the input bus. The tia puts ``tia_fb`` on the
DAC's edge (INP and INN at the bottom) and the OTA above it (OUTP and OUTN at the top).

=======  ================  =======
cell     size (um)         devices
=======  ================  =======
ota      222.00 x 72.40    34
tia_fb   201.16 x 135.40   28
tia      222.00 x 224.80   62
=======  ================  =======

Extraction adds about 0.92 pF of wiring between each input and its output in ``tia_fb``, 4.6 % of
C_f.

Benches
~~~~~~~

``benches/ota.sp`` (written by ``bigsteer cells`` from ``benches/ota.template``) runs on the
extracted cells. The loops are read on ``ota`` and ``tia_fb`` placed apart, with the breaks between
them, at code 0 with ideal DAC stand-ins and the DAC's largest output capacitance (0.83 pF) on each
input and the specification's 1 pF on each output. The closed tia gives the common-mode error and
the output devices' margins at codes 0 and 63 (through replicas that copy their terminal voltages),
and the output noise from 1 kHz to 10 MHz at code 63 on ngspice's own solver, since its noise
analysis does not run on KLU. A second tia on a supply that ramps from zero in 10 us, fed at
mid-scale by stand-ins whose current collapses near VSS as the DAC's does, gives the distance of its
outputs from VOCM 5 us after the ramp. ``benches/dip.sp`` steps the extracted dac6 into the tia from
code 0 to 63 and back and reads the dip of each virtual ground and the switch cascode of unit 0_0 at
the dip's lowest point, again through a replica. It also writes every node from 190 ns, after the
latches have left the operating point's metastable state, and ``bigsteer measure voltages`` reads
from that file and from the extracted netlist the largest voltage across any two terminals of every
1.8 V device of dac6 (``dac6_device_voltage``), against the kit's operating range of 1.95 V. The dip
bench's operating point converges by dynamic gmin stepping only at ss_cold and ss_fast_rc. It needs
source stepping at ff, ff_hot and ff_slow_rc, and ngspice's transient operating point at tt, ss and
ff_hot_low, where a run at tt takes 233 CPU-seconds. Every figure is read from 190 ns on.

Where the broken common-mode plant still holds the positive loop through the tail (its loop gain
starts at 180 degrees, which happens at ss, ss_cold and ss_fast_rc after extraction), the margin is
read from the wrapped phase at the crossing, and the deck says so in its log. The closed loop is
stable there: the supply-ramp start settles and the step settles.

=========================  ==============  ==============  ==============  ======
row                        tt              ss              ff              unit
=========================  ==============  ==============  ==============  ======
ota_gain                   44.7            42.1            45.1            dB
ota_phase_margin           73.8            73.6            74.3            deg
ota_cm_error               3.3             21.8            11.7            mV
ota_noise                  22.3            26.4            19.7            uV
tia_out_margin_code0       260.6           103.2           409.1           mV
tia_out_margin_code63      260.6           103.2           409.1           mV
tia_cm_gain                40.7            42.1            35.6            dB
tia_cm_phase_margin        60.2            57.5            62.1            deg
tia_start_error            8.2             28.3            7.8             mV
tia_supply                 4.71            4.18            5.23            mA
tia_dip                    41.4            49.1            32.9            mV
tia_stack_margin           40.3            -10.2           102.3           mV
dac6_device_voltage        1.789           1.659           1.930           V
=========================  ==============  ==============  ==============  ======

The ota rows are from ``signoff sim`` on the build of commit 3253b60 and the dip bench's rows from the
build of commit f9296c6. The device voltage comes closest to its bound at ff, on the upper pull-down
of the row decoder's first NAND gate (xrows_xnand10, 1.930 V from drain to source): when both of its
inputs fall at once, the node between the two pull-downs falls 0.31 V below VSS, against 0.39 V
without the capacitor on it (section Logic cells and decoder). The matrix's devices stay within
1.88 V at every corner and crossing (1.86 V at ff, on a selector NMOS). The
gain misses the 60 dB stretch row by 15 to 18 dB: the class-A output stage at 1.2 mA and L = 0.35 um
gives a second-stage gain of about 7. The common-mode error misses its 10 mV at ss and ff. It is the
current that the common-mode line must take from its nominal share when the driver and its
mid-point copy see different V_DS (0.45 V against 0.58 V at ss), over the common-mode pair's gm. At
ss the virtual grounds rest 38 mV below 0.9 V, 22 mV from that error and 12 mV because the resistor
bias sets the input sources 15 % low, and with the 50 mV dip that leaves the switch cascode 10 mV in
triode at the dip's lowest point. tia_start_error and tia_stack_margin are stretch rows until that is
mended (design review R21), and the dip row, design review R5's 0.1 V, holds at every corner. The
tia draws 4.2 to 5.2 mA, 1.26 mA of it for the input sources, so the specification's stretch row for
the DAC and the tia together (3.0 mA, read by the step bench once it exists) will miss by about
2 mA. The supply figure is from a later run of the bench than the others, on the same cells.

Linearity through the tia
~~~~~~~~~~~~~~~~~~~~~~~~~

The linearity bench's load is the tia (section Linearity bench). In the CI of commit 64a4bc8 the DAC's
DNL and INL read 0.029 to 0.039 and 0.027 to 0.049 LSB at tt, ss and ff, and the tia's 0.059 to 0.065
and 0.042 to 0.057 LSB. Over the 40 mismatch samples the worst are 0.069 and 0.331 LSB for the DAC and
0.099 and 0.351 LSB for the tia (sample 22 for both DNL figures and sample 7 for both INL figures).
The split pull-downs add two devices to every cell, and every device draws mismatch of its own, so
each sample's draw differs from that of the CIs before it. The 43 runs took 290.1 CPU-minutes (largest
7.89) and the whole CI 72.1 minutes of wall time on a machine of 8 cores on which one run at tt of the
design before the split pull-downs took 373 CPU-seconds against 300 (side by side, ``signoff sim
signoff/dac6.toml linearity --corner tt``). On an earlier, faster machine the CI of commit 8b9428d
took 221.5 CPU-minutes for the 43 runs (largest 6.14), against 143.0 with the holding sources in the
CI of 3c8969c.

With the schematic tia of an earlier sizing, one run took 191 CPU-seconds against 185 with the
holding sources, and the settled step options held: the largest level difference against a 1 ns
step cap was 0.0075 LSB for the DAC and 0.0096 LSB for the tia.
