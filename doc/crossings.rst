Crossings
=========

Each block's shortest bench runs once outside CI on its extracted cells at the three corners of the
specification and at the four crossings, which ``signoff/crossings.toml`` adds as corners of its own.
A fifth, ff_hot (ff, 1.65 V, 70 C), came with the device-voltage row, and only the dip, ota and
refunit benches have run there (the ota bench on the build of branch driver27, whose tia is the same;
its figures are in ``signoff/pending``). The refunit bench's VLIM reads 0.951 V at ff_hot,
59.2 mV above the unit bench's replica level against 50 mV (``signoff sim signoff/crossings.toml
refunit --corner ff_hot`` on the build of the commit that records the driver's mend as left out), and
that row stands in ``signoff/pending``; every other refunit row holds there.
Resistors and capacitors are at the opposite extreme of the transistors in the last two columns: slow
transistors with low resistors and capacitors (ss_fast_rc), and fast transistors with high ones
(ff_slow_rc).

==========  ========  ========  ========  ==========  ===========  ===========  ===========  ======
corner      tt        ss        ff        ss_cold     ff_hot_low   ss_fast_rc   ff_slow_rc   unit
==========  ========  ========  ========  ==========  ===========  ===========  ===========  ======
process     tt        ss        ff        ss          ff           ss           ff
supply      1.50      1.35      1.65      1.35        1.35         1.35         1.65         V
temp        27        70        0         0           70           70           0            C
passives    typical   typical   typical   typical     typical      low          high
==========  ========  ========  ========  ==========  ===========  ===========  ===========  ======

Unit and bias cells
-------------------

The unit bench ran on the extracted unit and bias cells. The command, from the project's root, was::

    signoff sim signoff/crossings.toml unit

==========================  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ======
row                         tt           ss           ff           ss_cold      ff_hot_low   ss_fast_rc   ff_slow_rc   unit
==========================  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ======
unit_current                19.99        19.98        20.00        19.98        19.99        19.97        20.00        uA
unit_src_margin             73.0         46.6         93.4         68.0         73.3         17.1         122.7        mV
unit_casc_margin            147.2        91.0         178.3        128.2        142.0        116.2        165.5        mV
unit_swcasc_margin          114.7        107.2        105.9        180.4        32.1         107.2        105.9        mV
unit_high_margin            218.4        178.1        224.6        192.9        208.3        203.7        222.5        mV
unit_tail_margin_off        76.0         61.2         70.1         95.6         64.7         69.6         73.9         mV
unit_tail_margin_on         65.1         57.6         60.3         91.5         58.0         64.5         63.2         mV
unit_cross_off              1.219        1.267        1.177        1.264        1.208        1.233        1.216        V
unit_cross_on               1.200        1.251        1.164        1.246        1.195        1.215        1.201        V
unit_cross_margin_off       -46.3        23.9         -91.1        15.8         -55.0        -6.6         -71.2        mV
unit_cross_margin_on        -65.3        7.4          -104.3       -2.1         -67.4        -24.7        -85.9        mV
unit_tail_excursion_off     71.2         29.8         108.2        32.6         77.3         46.6         91.6         mV
unit_tail_excursion_on      82.1         33.4         117.9        36.8         83.9         51.7         102.3        mV
unit_vlim                   1.062        1.104        1.016        1.208        0.947        1.063        1.055        V
unit_switch_need            1.142        1.171        1.119        1.155        1.133        1.138        1.153        V
bias_src_margin             75.4         50.2         95.1         71.4         74.8         20.4         124.2        mV
bias_casc_margin            303.6        299.2        295.2        357.0        236.9        329.8        265.7        mV
bias_vbn                    0.747        0.772        0.724        0.768        0.726        0.774        0.724        V
bias_res_drop               240.4        237.9        245.6        229.8        254.2        203.1        279.4        mV
==========================  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ======

Every bound row is met at every crossing. The two thinnest margins are the source at ss_fast_rc
(17.1 mV), where the low resistor drops only 203 mV and leaves the source close to V_dsat, and the
switch cascode at ff_hot_low (32.1 mV), where fast and hot native cascodes sit higher under VSC at
0.7 V. Both move with the bias lines that the reference block will make (the resistor drop tracks
the reference resistor, and VSC comes from the reference), so the reference bench must repeat these
two crossings. The tail margin stays between 57.6 and 95.6 mV at every corner and crossing, lowest
on the off-to-on edge at ss.

Decoder
-------

The decoder bench ran once outside CI on the extracted ``therm3`` at the same corners and crossings::

    signoff sim signoff/crossings.toml therm

==================  ========  ========  ========  ==========  ===========  ===========  ===========  ======
row                 tt        ss        ff        ss_cold     ff_hot_low   ss_fast_rc   ff_slow_rc   unit
==================  ========  ========  ========  ==========  ===========  ===========  ===========  ======
therm_wrong         0         0         0         0           0            0            0
therm_clk_q         1.48      2.19      1.08      2.04        1.60         2.19         1.08         ns
therm_clk_q_min     1.41      2.04      1.02      1.95        1.42         2.04         1.02         ns
therm_setup_margin  24.12     23.63     24.32     23.73       24.02        23.63        24.32        ns
therm_supply        14.4      12.6      16.5      12.0        20.4         12.6         16.5         uA
==================  ========  ========  ========  ==========  ===========  ===========  ===========  ======

Every bound row is met at every crossing. The decoder holds no kit resistor or capacitor, and its
wiring capacitance is extracted as fixed values, so the two crossings of the passives give exactly
the figures of their process corners. The highest supply current is at ff_hot_low (20.4 uA), where
the fast devices leak most.

Reference block
---------------

The three reference benches ran once outside CI on the extracted ``reference`` and bias cells (and the
unit cell for ``refunit``) at the same corners and crossings::

    signoff sim signoff/crossings.toml opamp
    signoff sim signoff/crossings.toml held
    signoff sim signoff/crossings.toml refunit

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
ref_unit_current              19.90        20.07        19.66        20.04        19.60        23.74        17.19        uA
ref_unit_src_margin           72.1         47.1         90.4         68.6         69.4         40.2         94.0         mV
ref_unit_casc_margin          137.8        82.4         175.0        131.9        122.9        48.8         188.4        mV
ref_unit_swcasc_margin        143.6        120.5        150.8        151.4        103.7        103.9        155.8        mV
ref_unit_high_margin          227.5        174.5        251.8        179.8        215.9        154.0        242.7        mV
ref_unit_tail_margin_off      98.9         59.1         126.1        88.6         86.5         39.9         125.6        mV
ref_unit_tail_margin_on       94.6         55.2         118.7        82.9         83.3         38.0         118.1        mV
ref_bias_src_margin           74.7         50.9         92.2         71.9         71.4         45.4         95.5         mV
ref_bias_casc_margin          304.4        298.4        298.2        356.5        240.5        302.9        294.6        mV
ref_vlim                      1.073        1.089        1.045        1.167        0.959        1.142        1.019        V
ref_vlim_error                11.8         -17.0        34.9         -41.3        18.3         12.2         23.1         mV
ref_vsc                       0.668        0.685        0.650        0.732        0.620        0.707        0.641        V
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
the mirror input's V_SG is largest, while the pass device keeps at least 434 mV above V_dsat. The
unit cell's margins with the block's lines hold at every crossing. The source margin at ss_fast_rc
(40.2 mV) and the switch cascode margin at ff_hot_low (103.7 mV), the two thin places of the unit
bench's crossings, are both wider than with the unit bench's own sources, the second because VSC now
follows the native cascodes. The thinnest is the tail margin on the off-to-on edge at ss_fast_rc
(38.0 mV), where the bench's fixed code 8 gives the cell 23.7 uA with the low resistors.

Block bench
-----------

``benches/dac6.sp`` on the extracted block at the crossings, from ``signoff sim signoff/crossings.toml
dac6 --corner C``, with the trim code fixed at 8:

===================  ===========  ===========  ===========  ===========  ======
row                  ss_cold      ff_hot_low   ss_fast_rc   ff_slow_rc   unit
===================  ===========  ===========  ===========  ===========  ======
dac6_error_code1     0.051        0.236        0.203        0.098        %
dac6_error_code7     0.048        0.022        0.003        0.071        %
dac6_error_code8     0.157        0.205        0.148        0.229        %
dac6_error_code21    0.004        -0.005       -0.010       0.003        %
dac6_error_code42    -0.001       -0.009       -0.011       -0.013       %
dac6_error_code56    0.092        0.117        0.087        0.124        %
dac6_full_scale      1.2634       1.2357       1.4962       1.0840       mA
dac6_sum_error       0.088        -0.112       -0.084       -0.116       %
dac6_zero            0.007        -0.004       0.000        -0.009       uA
dac6_supply_code0    0.444        0.485        0.519        0.388        mA
dac6_supply_code63   0.457        0.496        0.532        0.404        mA
===================  ===========  ===========  ===========  ===========  ======

Every bound row holds at the crossings. The untrimmed full scale follows the reference resistor, 19 %
high with low resistors and 14 % low with high ones, which is the trim-range miss above.

Output stage
------------

The ota and dip benches ran once outside CI on the extracted ``ota``, ``tia_fb``, ``tia`` and dac6,
on the build of commit 3253b60. The commands, from the project's root, were::

    signoff sim signoff/crossings.toml ota --samples 0
    signoff sim signoff/crossings.toml dip --samples 0

=========================  ========  ========  ========  ==========  ===========  ===========  ===========  ======
row                        tt        ss        ff        ss_cold     ff_hot_low   ss_fast_rc   ff_slow_rc   unit
=========================  ========  ========  ========  ==========  ===========  ===========  ===========  ======
ota_gain                   44.7      42.1      45.1      43.8        36.6         41.7         45.4         dB
ota_phase_margin           73.8      73.6      74.3      75.4        72.8         69.5         78.8         deg
ota_cm_error               3.3       21.8      11.7      26.1        0.1          17.3         8.5          mV
ota_noise                  22.3      26.4      19.7      22.2        26.7         25.3         20.5         uV
tia_out_margin_code0       260.6     103.2     409.1     159.6       58.1         107.4        403.8        mV
tia_out_margin_code63      260.6     103.2     409.1     159.6       58.1         107.4        403.8        mV
tia_cm_gain                40.7      42.1      35.6      38.3        22.1         33.6         34.6         dB
tia_cm_phase_margin        60.2      57.5      62.1      57.0        66.5         52.8         65.4         deg
tia_start_error            8.2       28.3      7.8       32.0        9.0          22.9         4.1          mV
tia_dip                    63.2      68.4      62.6      76.1        96.4         75.0         61.1         mV
tia_stack_margin           48.3      -18.3     88.8      -33.3       -31.2        -92.8        97.8         mV
=========================  ========  ========  ========  ==========  ===========  ===========  ===========  ======

The device voltage of dac6 (section Output stage of ``doc/design.rst``) was added later and ran with
the dip bench at ff_hot_low and ff_hot on the build of the commit that adds it: 1.719 V at ff_hot_low
and 2.061 V at ff_hot, against 1.95 V.

The bound rows (the output devices' margins, the common-mode margin and the dip) hold at every
crossing; the dip comes closest to its 0.1 V at ff_hot_low. At ss, ss_cold and ss_fast_rc the
broken common-mode plant starts at 180 degrees, and the margin there is read from the wrapped phase
(``doc/design.rst``, section Output stage). The stack margin misses wherever the virtual grounds rest
low: 0.857 V at ss_cold, 0.855 V at ss_fast_rc, where the low resistors also lower the input
sources' current, and at ff_hot_low, where the dip is largest. Those misses and the common-mode
error stay in ``signoff/pending`` under review R21.
