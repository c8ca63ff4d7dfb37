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

Unit cell
---------

The selector makes onb = not (ROW + ROWP COL) with a series-parallel PMOS network and its NMOS
complement, so a cell is on when its own row is full or when the row below is full and its column is
selected. A local inverter gives clkb. The latch is a transmission-gate latch, transparent while CLK
is low, so the switches follow the code on the falling CLK edge, half a period after the decoder flops
capture it. Its outputs are offl (the stored off level), on, and fb (the feedback inverter's output,
one gate after on).

The driver is the level-limited level shifter of the reference design: cross-coupled PMOS loads
(xdpp, xdpn) and native limiting devices (xdlp, xdln) whose gates sit on VLIM, so each switch gate
rises to about VLIM less the native threshold and the driver draws no static current. Its pull-downs
are weak (0.42/8 um) and the gate of each switch is pulled up by its own PMOS (xdup, xdun) straight
from the latch. The pull-ups are driven by offl and on and the pull-downs by on and fb, which is
one gate later on either edge. The rising switch gate therefore starts before the falling one, and the
slow fall holds the crossing near the high level. With the plain cross-coupled driver a gate could
only rise after the other had fallen, the two switch gates crossed near 0.1 V and the tail collapsed
by 300 to 490 mV at every edge (schematic runs at tt with the driver devices swept from 0.42 to 2 um).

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
xdnp, xdnn  nfet_01v8_lvt      0.42 / 8     slow pull-downs of the switch gates
xdup, xdun  pfet_01v8_lvt      2 / 0.35     fast pull-ups of the switch gates
xdpp, xdpn  pfet_01v8_lvt      0.42 / 1     cross-coupled keepers
logic       lvt                0.5 to 1     selector, clock inverter and latch, L = 0.35 um
xrb, xrd    res_high_po_0p35   0.35 / 11.1  bias resistor (bias cell) and its dummy (unit cell)
==========  =================  ===========  ====================================================

Every nfet_01v8_lvt and pfet_01v8_lvt has L of at least 0.35 um. Note that the kit's sky130.lib.spice
bins the native device only at widths of 0.42, 0.7, 1, 4 and 10 um (L = 0.5 um), so a 2 um finger has
no model there. The model set that signoff simulates has no such gaps, and the drawn fingers simulate
in it.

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

The figures of the unit bench after extraction, from ``signoff run signoff/dac6.toml``:

==========================  ===========  ===========  ===========  ======
row                         tt           ss           ff           unit
==========================  ===========  ===========  ===========  ======
unit_current                19.99        19.98        19.99        uA
unit_src_margin             68.4         39.8         90.8         mV
unit_casc_margin            125.0        63.4         165.0        mV
unit_swcasc_margin          119.4        112.6        109.5        mV
unit_high_margin            212.9        173.5        222.3        mV
unit_tail_margin_off        57.9         32.6         59.7         mV
unit_tail_margin_on         47.0         30.1         49.7         mV
unit_cross_off              1.215        1.260        1.178        V
unit_cross_on               1.196        1.244        1.165        V
unit_cross_margin_off       -32.4        39.4         -83.4        mV
unit_cross_margin_on        -51.9        23.1         -96.0        mV
unit_tail_excursion_off     67.0         30.8         105.3        mV
unit_tail_excursion_on      78.0         33.3         115.3        mV
unit_vlim                   1.067        1.108        1.022        V
unit_switch_need            1.147        1.175        1.124        V
bias_src_margin             71.1         44.1         92.6         mV
bias_casc_margin            306.5        302.4        297.5        mV
bias_vbn                    0.757        0.783        0.733        V
bias_res_drop               240.4        237.9        245.6        mV
==========================  ===========  ===========  ===========  ======

The tail margin is the thinnest bound row (30.1 mV at ss on the off-to-on edge). The extracted cell
has less headroom than the schematic at ss (source margin 39.8 mV against 54.2 mV, cascode 63.4 mV
against 97.1 mV), because the drawn fingers carry diffusion geometry that the schematic does not. The
crossings are in ``doc/crossings.rst``.

Layout
------

``layout/cell.tcl`` draws both cells with the kit's device generators and reads every device size from
the schematic when it runs, so the layout follows a change of size without an edit. ``make`` runs it
once for each cell (``CELL=unit_cell`` or ``CELL=bias_cell``), headless with the kit's magicrc, and
writes ``build/gds/unit_cell.gds`` and ``build/gds/bias_cell.gds``.

The cell is 16.0 um wide and 23.4 um tall (374.4 um2, signoff's ``unit_cell.area_um2``), 2 um wider
than the 14 um of the area budget. An 8 by 9 matrix is then 128 by 210.6 um before its buses. With
the decoder strips and the reference strip of the floorplan the box is about 150 by 275 um
(41000 um2), still inside the area row. The p-channel row of logic sits at the top under VDD, the
driver and the native limiters in the middle, and the analog stack at the bottom, mirrored about
x = 8.0 um so that the two switches, the two cascodes and the tail are symmetric. The current source
is drawn as two fingers and the source cascode, switches and switch cascodes as four each. The
poly resistor is folded once with both heads at the bottom, and is the same in both cells. Wells and
substrate are tied inside the cell, and the n-well reaches the top edge so that the wells of abutting
rows merge.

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
the wiring uses li, met1 and met2 only. A 3 by 3 tile of unit and bias cells with their final sizes was
drawn in a scratch run and gave no error in Magic's full rules or the kit's KLayout deck. No test of abutment is in the
repository yet, and the tiler will need one.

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

The gain at ss has only 2.2 dB above the 60 dB target. The reference block itself, its start-up, trim
multiplexer, mirror and bias lines are not built yet.

Logic cells and decoder
-----------------------

The thermometer decoders are built from four logic cells of the project's own. Like the standard
cells of the reference design (section Layout, Standard Cells), they share one height and one rail
width, with inputs on the left and outputs on the right. No kit standard cell is instanced or copied.
Every device is an nfet_01v8_lvt of W = 0.65 um or a pfet_01v8_lvt of W = 1 um, with L = 0.35 um. The
schematics in ``netlist/`` are hand-written, and ``layout/logic.tcl`` draws the cells and the decoder
strip in one Magic run.

==========  ===================================  =======  ==============
cell        function                             devices  size (um)
==========  ===================================  =======  ==============
cell_inv    Y = not A                            2        2.0 x 5.76
cell_nand2  Y = not (A B)                        4        2.8 x 5.76
cell_nor2   Y = not (A + B)                      4        2.8 x 5.76
cell_dff    Q takes D at the rising CLK edge     28       14.0 x 5.76
therm3      3-bit binary to 7-line thermometer   232      124.4 x 5.76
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
track. At 124.4 by 5.76 um (716.5 um2) the strip is less than half the 12 um height that the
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
therm_clk_q_min     1.41         2.04         1.02         ns
therm_setup_margin  24.12        23.63        24.32        ns
therm_supply        14.4         12.6         16.5         uA
==================  ===========  ===========  ===========  ======

The setup margin at ss leaves an input setup of 1.4 ns before the rising edge. About 4.7 uA of the
supply current is the loads (seven 0.2 pF lines that each rise once in the 450 ns window at 1.5 V),
and the rest is the clock buffers and the flops' inner nodes.

The least clock-to-output delay (1.02 ns at ff) is the decoder's hold margin against the unit cells'
latches, which close on the same rising edge within the delay of their local clock inverter. The
matrix must hold that margin with its clock distribution included.
