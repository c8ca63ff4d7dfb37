Crossings
=========

Each block's shortest bench runs once outside CI on its extracted cells at the three corners of the
specification and at the five crossings, which ``signoff/crossings.toml`` adds as corners of its own.
The fifth, ff_hot (ff, 1.65 V, 70 C), came with the device-voltage row. On the build of commit c8a8435
the opamp and held benches hold every bound row there, the least margin being the op-amp's output
NMOS cascode (13.6 mV). At the other corners and crossings they repeat the figures of the last
reference table below. The decoder's table has a column of its own for ff_hot.
Resistors and capacitors are at the opposite extreme of the transistors in the last two columns: slow
transistors with low resistors and capacitors (ss_fast_rc), and fast transistors with high ones
(ff_slow_rc).

==========  ========  ========  ========  ==========  ===========  ========  ===========  ===========  ======
corner      tt        ss        ff        ss_cold     ff_hot_low   ff_hot    ss_fast_rc   ff_slow_rc   unit
==========  ========  ========  ========  ==========  ===========  ========  ===========  ===========  ======
process     tt        ss        ff        ss          ff           ff        ss           ff
supply      1.50      1.35      1.65      1.35        1.35         1.65      1.35         1.65         V
temp        27        70        0         0           70           70        70           0            C
passives    typical   typical   typical   typical     typical      typical   low          high
==========  ========  ========  ========  ==========  ===========  ========  ===========  ===========  ======

Unit and bias cells
-------------------

The unit bench ran on the extracted unit and bias cells, on the build of commit c8a8435. The
command, from the project's root, was::

    signoff sim signoff/crossings.toml unit

==========================  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ======
row                         tt           ss           ff           ss_cold      ff_hot_low   ff_hot       ss_fast_rc   ff_slow_rc   unit
==========================  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ======
unit_current                19.99        19.98        20.00        19.99        19.99        20.00        19.97        20.00        uA
unit_src_margin             73.0         46.6         93.4         68.0         73.2         73.4         17.0         122.6        mV
unit_casc_margin            145.0        90.2         175.4        127.3        139.9        147.9        114.5        163.4        mV
unit_swcasc_margin          114.7        107.2        105.9        180.4        32.1         32.1         107.2        105.9        mV
unit_high_margin            213.6        176.4        219.8        190.7        204.8        218.5        200.1        217.9        mV
unit_tail_margin_off        102.2        71.1         106.7        109.9        73.1         64.6         82.1         107.8        mV
unit_tail_margin_on         98.0         70.8         103.0        109.5        68.7         61.1         81.4         104.1        mV
unit_cross_off              1.235        1.265        1.203        1.275        1.200        1.191        1.234        1.240        V
unit_cross_on               1.228        1.258        1.198        1.268        1.193        1.185        1.226        1.234        V
unit_cross_margin_off       -27.9        22.9         -62.0        27.5         -60.5        -77.9        -3.1         -44.8        mV
unit_cross_margin_on        -34.4        15.7         -67.4        21.0         -67.2        -83.9        -11.2        -50.7        mV
unit_tail_excursion_off     42.8         19.2         68.8         17.4         66.8         83.3         32.4         55.6         mV
unit_tail_excursion_on      47.0         19.4         72.5         17.7         71.1         86.8         33.1         59.3         mV
unit_vlim                   1.062        1.104        1.015        1.208        0.947        0.891        1.063        1.055        V
unit_switch_need            1.142        1.171        1.119        1.155        1.133        1.133        1.138        1.153        V
bias_src_margin             75.4         50.2         95.1         71.4         74.8         74.8         20.4         124.2        mV
bias_casc_margin            303.6        299.2        295.2        357.0        236.9        236.9        329.8        265.7        mV
bias_vbn                    0.747        0.772        0.724        0.768        0.726        0.726        0.774        0.724        V
bias_res_drop               240.4        237.9        245.6        229.9        254.2        254.2        203.1        279.4        mV
==========================  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ======

Every bound row is met at every crossing. The two thinnest margins are the source at ss_fast_rc
(17.0 mV), where the low resistor drops only 203 mV and leaves the source close to V_dsat, and the
switch cascode at ff_hot_low and ff_hot (32.1 mV), where fast and hot native cascodes sit higher
under VSC at 0.7 V. Both move with the bias lines that the reference block will make (the resistor drop tracks
the reference resistor, and VSC comes from the reference), so the reference bench must repeat these
two crossings. The tail margin stays between 61.1 and 109.9 mV at every corner and crossing, lowest
on the off-to-on edge at ff_hot.

Decoder
-------

The decoder bench ran once outside CI on the extracted ``therm3`` at the same corners and crossings,
on the build of commit f9296c6::

    signoff sim signoff/crossings.toml therm

==================  ========  ========  ========  ==========  ===========  ========  ===========  ===========  ======
row                 tt        ss        ff        ss_cold     ff_hot_low   ff_hot    ss_fast_rc   ff_slow_rc   unit
==================  ========  ========  ========  ==========  ===========  ========  ===========  ===========  ======
therm_wrong         0         0         0         0           0            0         0            0
therm_clk_q         1.48      2.19      1.08      2.03        1.59         1.24      2.19         1.08         ns
therm_clk_q_min     1.42      2.04      1.02      1.95        1.43         1.11      2.04         1.02         ns
therm_setup_margin  24.02     23.54     24.32     23.63       23.93        24.22     23.54        24.32        ns
therm_supply        14.3      12.5      16.6      12.1        20.6         25.3      12.5         16.6         uA
==================  ========  ========  ========  ==========  ===========  ========  ===========  ===========  ======

Every bound row is met at every crossing. The decoder holds no kit resistor or capacitor, and its
wiring capacitance is extracted as fixed values, so the two crossings of the passives give exactly
the figures of their process corners. The highest supply current is at ff_hot (25.3 uA), where the
fast devices leak most.

Reference block
---------------

The opamp and held benches ran once outside CI on the extracted ``reference`` and bias cells at the
same corners and crossings::

    signoff sim signoff/crossings.toml opamp
    signoff sim signoff/crossings.toml held

============================  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ======
row                           tt           ss           ff           ss_cold      ff_hot_low   ss_fast_rc   ff_slow_rc   unit
============================  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ======
ref_current_code0             18.03        18.25        17.76        18.14        17.78        21.61        15.53        uA
ref_current_code15            22.05        22.17        21.84        22.24        21.68        26.22        19.10        uA
opamp_out_code0               0.506        0.512        0.490        0.556        0.445        0.528        0.480        V
opamp_out_code15              0.638        0.646        0.620        0.687        0.578        0.665        0.608        V
opamp_out_low_margin          98.6         47.8         122.4        162.6        12.9         26.2         133.0        mV
opamp_out_high_margin         321.5        127.0        515.1        163.4        194.3        84.8         552.0        mV
opamp_gain_code0              63.0         57.1         64.3         64.8         51.4         54.0         64.2         dB
opamp_gain_code15             65.3         60.4         66.0         62.4         68.0         56.7         65.5         dB
opamp_pm_code0                57.8         55.9         58.7         55.3         58.4         50.9         62.6         deg
opamp_pm_code15               60.4         58.5         61.2         58.0         59.2         54.2         64.6         deg
ref_settle_code0              0.96         1.08         0.91         0.92         1.09         0.88         1.14         us
ref_settle_code15             1.04         1.00         1.11         0.80         0.98         0.76         0.91         us
ref_startup_code0             9.68         11.47        10.27        10.69        13.01        11.14        10.46        us
ref_startup_code15            9.90         11.63        10.15        10.89        13.24        10.12        10.29        us
ref_branch                    1.194        1.232        1.141        1.308        1.065        1.266        1.119        V
ref_pass_margin               462.2        463.7        456.7        483.4        434.2        484.9        444.2        mV
ref_input_margin              309.1        123.0        484.8        164.9        146.2        73.9         514.8        mV
ref_drain_match               -1.0         -1.1         -1.0         -1.2         -1.2         -1.3         -1.0         mV
ref_held_code                 8            7            9            7            9            0            15
ref_held                      19.91        19.89        19.95        19.89        19.95        21.59        19.06        uA
ref_held_cold                 -0.109       -0.214       -0.035       -0.214       -0.035       -0.485       0.160        %
ref_held_hot                  -0.180       -0.049       -0.239       -0.049       -0.239       0.344        -0.526       %
ref_held_low                  -0.172       -0.248       -0.108       -0.248       -0.108       -0.278       -0.088       %
ref_held_high                 0.071        0.142        0.049        0.142        0.049        0.202        0.039        %
ref_held_cold_low             -0.310       -0.482       -0.151       -0.482       -0.151       -0.780       0.068        %
ref_held_cold_high            -0.034       -0.043       0.014        -0.043       0.014        -0.255       0.199        %
ref_held_hot_low              -0.322       -0.262       -0.344       -0.262       -0.344       0.094        -0.612       %
ref_held_hot_high             -0.110       0.063        -0.189       0.063        -0.189       0.510        -0.487       %
ref_string_cold               1.213        1.207        1.219        1.207        1.219        1.165        1.263        %
ref_string_hot                -2.202       -2.191       -2.214       -2.191       -2.214       -2.119       -2.291       %
============================  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ======

The table above is of the sizing step's string. With the string of ``design/trim.toml`` (step 1.17 %,
range -8.35 to +9.12 %), the held and opamp benches were run again in the same way, and the rows that
the string moves read:

============================  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ======
row                           tt           ss           ff           ss_cold      ff_hot_low   ss_fast_rc   ff_slow_rc   unit
============================  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ======
ref_current_code0             18.33        18.55        18.07        18.44        18.08        21.95        15.79        uA
ref_current_code15            21.84        21.96        21.62        22.02        21.47        25.98        18.91        uA
ref_branch                    1.179        1.216        1.125        1.292        1.049        1.250        1.104        V
ref_held_code                 8            7            9            7            9            0            15
ref_held                      20.12        20.13        20.12        20.13        20.12        21.94        18.87        uA
ref_held_cold                 -0.096       -0.198       -0.025       -0.198       -0.025       -0.460       0.149        %
ref_held_hot                  -0.199       -0.073       -0.254       -0.073       -0.254       0.309        -0.510       %
ref_held_cold_low             -0.295       -0.464       -0.141       -0.464       -0.141       -0.752       0.057        %
ref_held_mid_low_cold         -0.526       -0.628       -0.454       -0.628       -0.454       -1.041       -0.209       %
ref_held_mid_high_cold        0.661        0.559        0.733        0.559        0.733        0.145        0.979        %
============================  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ======

The held code still sits at the end of the range at the resistor crossings, which move full scale by
14 to 19 %, so the same rows miss there, and the part at a step's midpoint misses its 0.9 % at both.
The branch sum at ss_fast_rc falls to 1.2498 V, inside its 1.25 V, and at ss_cold to 1.292 V.

Both tables predate the PTAT cascodes' new bias and the string of 1.48 % steps (-10.43 to +11.65 %)
that ``design/trim.toml`` now sets (Trim range, in the design document). With them, the held and
opamp benches were run again at the crossings on the build of commit 041593d (``signoff sim
signoff/crossings.toml held`` and ``opamp``, each crossing corner), and tt, ss and ff are from the CI
of the same commit:

============================  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ======
row                           tt           ss           ff           ss_cold      ff_hot_low   ss_fast_rc   ff_slow_rc   unit
============================  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ======
ref_current_code0             17.90        18.16        17.63        18.07        17.67        21.51        15.41        uA
ref_current_code15            22.34        22.49        22.13        22.60        21.97        26.60        19.35        uA
ref_branch                    1.207        1.245        1.154        1.321        1.078        1.280        1.132        V
ref_held_code                 8            7            8            7            8            0            15       
ref_held                      20.15        20.10        19.90        20.10        19.90        21.46        19.31        uA
ref_held_cold                 -0.072       -0.152       -0.027       -0.152       -0.027       -0.439       0.189        %
ref_held_hot                  -0.228       -0.126       -0.234       -0.126       -0.234       0.288        -0.558       %
ref_held_cold_low             -0.111       -0.207       -0.059       -0.207       -0.059       -0.515       0.156        %
ref_held_mid_low_cold         -0.699       -0.775       -0.637       -0.775       -0.637       -1.175       -0.391       %
ref_held_mid_high_cold        0.801        0.726        0.863        0.726        0.863        0.325        1.109        %
============================  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ======

The held code still sits at the end of the range at the resistor crossings, which move full scale by
about 20 % (code 0 gives 21.51 uA with low resistors, code 15 19.35 uA with high ones), so the same
four rows miss there. The branch sum rose with the string's top (0.40 V at code 15 against 0.38 V):
1.321 V at ss_cold and 1.280 V at ss_fast_rc, which now misses its 1.25 V as well. The transistor
crossings hold every held row, since the held bench sets its own temperature and supply.

The held bench sets its own temperature and supply, so ss_cold and ff_hot_low repeat the figures of ss
and ff. Four bound rows miss at the crossings, and each stands in ``signoff/pending``. The trim range of
+-10 % of full scale, the sizing step's default until the trim-range step sets it from the spread,
does not reach the resistor crossings: code 0 still gives 21.61 uA with low resistors (ss_fast_rc) and
code 15 only 19.10 uA with high ones (ff_slow_rc), so full scale misses there under any code, and
the held code sits at the end of the range, where the drift reaches -0.48 % cold and -0.53 % hot.
The branch rule's sum (design review R16) reads 1.308 V at ss_cold and 1.266 V at ss_fast_rc, where
the mirror input's V_SG is largest, while the pass device keeps at least 434 mV above V_dsat.

The refunit bench ran on the build of commit c8a8435, at ff_hot as well::

    signoff sim signoff/crossings.toml refunit

============================  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ======
row                           tt           ss           ff           ss_cold      ff_hot_low   ff_hot       ss_fast_rc   ff_slow_rc   unit
============================  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ======
ref_unit_current              20.13        20.33        19.89        20.34        19.84        19.85        24.06        17.40        uA
ref_unit_src_margin           74.2         49.3         92.5         71.0         71.5         71.6         42.4         96.1         mV
ref_unit_casc_margin          140.9        82.8         178.4        130.9        124.8        123.2        48.8         191.2        mV
ref_unit_swcasc_margin        130.5        106.6        137.8        138.0        89.5         119.0        89.4         143.0        mV
ref_unit_high_margin          225.9        169.7        250.4        176.7        211.9        262.7        149.6        241.4        mV
ref_unit_tail_margin_off      119.7        70.3         157.2        100.9        103.1        113.4        45.7         163.9        mV
ref_unit_tail_margin_on       118.5        68.7         156.4        98.1         101.9        112.4        45.2         162.7        mV
ref_bias_src_margin           76.6         53.0         94.2         74.3         73.5         73.6         47.6         97.6         mV
ref_bias_casc_margin          302.4        296.2        296.1        354.1        238.3        238.2        300.6        292.5        mV
ref_vlim                      1.079        1.099        1.051        1.175        0.968        0.945        1.158        1.024        V
ref_vlim_error                13.4         -10.8        35.9         -37.2        21.9         54.1         23.8         24.0         mV
ref_vsc                       0.683        0.701        0.665        0.747        0.636        0.603        0.724        0.656        V
============================  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ======

The unit cell's margins with the block's lines hold at every corner and crossing. The source margin at
ss_fast_rc (42.4 mV) and the switch cascode margin at ff_hot_low (89.5 mV), the two thin places of the
unit bench's crossings, are both wider than with the unit bench's own sources, the second because VSC
follows the native cascodes. The thinnest is the tail margin on the off-to-on edge at ss_fast_rc
(45.2 mV), where the bench's fixed code 8 gives the cell 24.1 uA with the low resistors. VLIM reads
0.945 V at ff_hot, 54.1 mV above the unit bench's replica level against 50 mV, and that row stands in
``signoff/pending``. It holds at every other corner and crossing.

Block bench
-----------

``benches/dac6.sp`` on the extracted block at the crossings, from ``signoff sim signoff/crossings.toml
dac6 --corner C``, with the trim code fixed at 8, on the build of commit f9296c6:

===================  ===========  ===========  ===========  ===========  ===========  ======
row                  ss_cold      ff_hot_low   ff_hot       ss_fast_rc   ff_slow_rc   unit
===================  ===========  ===========  ===========  ===========  ===========  ======
dac6_error_code1     0.038        0.215        0.380        0.166        0.174        %
dac6_error_code7     0.045        0.045        0.129        0.019        0.083        %
dac6_error_code8     0.169        0.216        0.263        0.152        0.258        %
dac6_error_code21    -0.003       -0.009       0.064        -0.008       -0.008       %
dac6_error_code42    -0.024       -0.032       0.022        -0.026       -0.043       %
dac6_error_code56    0.073        0.097        0.151        0.077        0.106        %
dac6_full_scale      1.2821       1.2505       1.2516       1.5162       1.0967       mA
dac6_sum_error       0.077        -0.103       0.176        0.077        0.119        %
dac6_zero            -0.009       -0.016       -0.011       -0.013       -0.015       uA
dac6_supply_code0    0.451        0.491        0.513        0.526        0.391        mA
dac6_supply_code63   0.459        0.496        0.517        0.535        0.401        mA
===================  ===========  ===========  ===========  ===========  ===========  ======

Every bound row holds at the crossings. The untrimmed full scale follows the reference resistor, 19 %
high with low resistors and 14 % low with high ones, which is the trim-range miss above.

Output stage
------------

The ota and dip benches ran once outside CI on the extracted ``ota``, ``tia_fb``, ``tia`` and dac6,
on the build of commit 3253b60. The commands, from the project's root, were::

    signoff sim signoff/crossings.toml ota --samples 0
    signoff sim signoff/crossings.toml dip --samples 0

=========================  ========  ========  ========  ========  ==========  ========  ==========  ==========  ======
row                        tt        ss        ff        ss_cold   ff_hot_low  ff_hot    ss_fast_rc  ff_slow_rc  unit
=========================  ========  ========  ========  ========  ==========  ========  ==========  ==========  ======
ota_gain                   44.7      42.1      45.1      43.8      36.6        38.6      41.7        45.4        dB
ota_phase_margin           73.8      73.6      74.3      75.4      72.8        73.0      69.5        78.8        deg
ota_cm_error               3.3       21.8      11.7      26.1      0.1         30.2      17.3        8.5         mV
ota_noise                  22.3      26.4      19.7      22.2      26.7        25.5      25.3        20.5        uV
tia_out_margin_code0       260.6     103.2     409.1     159.6     58.1        339.7     107.4       403.8       mV
tia_out_margin_code63      260.6     103.2     409.1     159.6     58.1        339.7     107.4       403.8       mV
tia_cm_gain                40.7      42.1      35.6      38.3      22.1        28.3      33.6        34.6        dB
tia_cm_phase_margin        60.2      57.5      62.1      57.0      66.5        65.5      52.8        65.4        deg
tia_start_error            8.2       28.3      7.8       32.0      9.0         21.0      22.9        4.1         mV
tia_dip                    41.4      49.1      32.9      63.1      63.2        40.2      66.3        32.7        mV
tia_stack_margin           40.3      -10.2     102.3     -27.0     -10.2       79.7      -88.0       109.6       mV
dac6_device_voltage        1.789     1.659     1.930     1.709     1.588       1.879     1.659       1.921       V
=========================  ========  ========  ========  ========  ==========  ========  ==========  ==========  ======

The ota rows are from the build of commit 3253b60, and at ff_hot from the build of commit c8a8435,
whose tia is the same. The dip bench's rows are from the build of commit f9296c6.

The bound rows (the output devices' margins, the common-mode margin and the dip) hold at every
crossing; the dip comes closest to its 0.1 V at ss_fast_rc. The device voltage comes closest to its
1.95 V at ff, on the upper pull-down of the row decoder's first NAND gate (1.930 V, with the capacitor
on its stack node; section Logic cells and decoder of ``doc/design.rst``). The matrix
stays within 1.88 V at every corner and crossing. At ss, ss_cold and ss_fast_rc the
broken common-mode plant starts at 180 degrees, and the margin there is read from the wrapped phase
(``doc/design.rst``, section Output stage). The stack margin misses wherever the virtual grounds rest
low: 0.857 V at ss_cold, 0.855 V at ss_fast_rc, where the low resistors also lower the input
sources' current, and at ff_hot_low, where the dip is the second largest. Those misses and the common-mode
error stay in ``signoff/pending`` under review R21.
