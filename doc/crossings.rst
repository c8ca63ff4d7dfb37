Crossings
=========

Each block's shortest bench runs once outside CI on its extracted cells at the three corners of the
specification and at the four crossings, which ``signoff/crossings.toml`` adds as corners of its own.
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
unit_current                19.99        19.98        19.99        19.98        19.99        19.96        19.99        uA
unit_src_margin             68.4         39.8         90.8         61.7         70.2         10.4         120.0        mV
unit_casc_margin            125.0        63.4         165.0        97.0         130.2        87.8         151.0        mV
unit_swcasc_margin          119.4        112.6        109.5        187.1        34.8         112.6        109.5        mV
unit_high_margin            212.9        173.5        222.3        187.0        203.8        197.3        220.3        mV
unit_tail_margin_off        57.9         32.6         59.7         67.2         52.1         42.3         64.1         mV
unit_tail_margin_on         47.0         30.1         49.7         64.7         45.7         38.4         53.2         mV
unit_cross_off              1.215        1.260        1.178        1.264        1.200        1.226        1.216        V
unit_cross_on               1.196        1.244        1.165        1.247        1.189        1.207        1.202        V
unit_cross_margin_off       -32.4        39.4         -83.4        40.8         -54.2        9.9          -61.5        mV
unit_cross_margin_on        -51.9        23.1         -96.0        24.3         -65.8        -8.5         -76.1        mV
unit_tail_excursion_off     67.0         30.8         105.3        29.8         78.1         45.5         86.9         mV
unit_tail_excursion_on      78.0         33.3         115.3        32.4         84.5         49.4         97.8         mV
unit_vlim                   1.067        1.108        1.022        1.214        0.951        1.068        1.061        V
unit_switch_need            1.147        1.175        1.124        1.161        1.136        1.141        1.158        V
bias_src_margin             71.1         44.1         92.6         65.6         72.0         14.2         121.8        mV
bias_casc_margin            306.5        302.4        297.5        360.9        238.7        333.0        267.9        mV
bias_vbn                    0.757        0.783        0.733        0.781        0.732        0.785        0.732        V
bias_res_drop               240.4        237.9        245.6        229.9        254.2        203.1        279.4        mV
==========================  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ======

Every bound row is met at every crossing. The two thinnest margins are the source at ss_fast_rc
(10.4 mV), where the low resistor drops only 203 mV and leaves the source close to V_dsat, and the
switch cascode at ff_hot_low (34.8 mV), where fast and hot native cascodes sit higher under VSC at
0.7 V. Both move with the bias lines that the reference block will make (the resistor drop tracks
the reference resistor, and VSC comes from the reference), so the reference bench must repeat these
two crossings. The tail margin stays between 30.1 and 67.2 mV at every corner and crossing, lowest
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
ref_current_code0             18.02        18.23        17.75        18.12        17.78        21.58        15.52        uA
ref_current_code15            22.04        22.12        21.83        22.19        21.66        26.12        19.09        uA
opamp_out_code0               0.506        0.512        0.490        0.556        0.445        0.528        0.480        V
opamp_out_code15              0.638        0.646        0.620        0.687        0.578        0.665        0.608        V
opamp_out_low_margin          98.6         47.8         122.4        162.6        12.9         26.2         133.0        mV
opamp_out_high_margin         321.5        127.0        515.1        163.4        194.3        84.8         552.0        mV
opamp_gain_code0              63.0         57.1         64.3         64.8         51.4         54.0         64.2         dB
opamp_gain_code15             65.3         60.4         66.0         62.4         68.0         56.7         65.5         dB
opamp_pm_code0                57.8         55.9         58.7         55.3         58.4         50.9         62.6         deg
opamp_pm_code15               60.4         58.5         61.2         58.0         59.2         54.2         64.6         deg
ref_settle_code0              0.96         1.08         0.91         0.92         1.09         0.88         1.14         us
ref_settle_code15             1.04         1.00         1.12         0.80         0.98         0.77         0.91         us
ref_startup_code0             9.68         11.47        10.27        10.69        13.01        11.14        10.46        us
ref_startup_code15            9.90         11.62        10.15        10.88        13.24        10.12        10.29        us
ref_branch                    1.194        1.232        1.141        1.308        1.065        1.266        1.119        V
ref_pass_margin               462.2        463.7        456.7        483.4        434.2        484.9        444.2        mV
ref_input_margin              309.1        123.0        484.8        164.9        146.2        73.9         514.8        mV
ref_drain_match               -1.0         -1.1         -1.0         -1.2         -1.2         -1.3         -1.0         mV
ref_held_code                 8            7            9            7            9            0            15
ref_held                      19.90        19.87        19.94        19.87        19.94        21.57        19.05        uA
ref_held_cold                 -0.117       -0.221       -0.042       -0.221       -0.042       -0.492       0.153        %
ref_held_hot                  -0.171       -0.040       -0.231       -0.040       -0.231       0.352        -0.518       %
ref_held_low                  -0.219       -0.310       -0.143       -0.310       -0.143       -0.344       -0.127       %
ref_held_high                 0.081        0.155        0.056        0.155        0.056        0.216        0.047        %
ref_held_cold_low             -0.361       -0.546       -0.192       -0.546       -0.192       -0.845       0.022        %
ref_held_cold_high            -0.031       -0.038       0.014        -0.038       0.014        -0.250       0.201        %
ref_held_hot_low              -0.364       -0.325       -0.370       -0.325       -0.370       0.022        -0.642       %
ref_held_hot_high             -0.090       0.087        -0.173       0.087        -0.173       0.534        -0.471       %
ref_string_cold               1.213        1.207        1.219        1.207        1.219        1.165        1.263        %
ref_string_hot                -2.202       -2.191       -2.214       -2.191       -2.214       -2.119       -2.291       %
ref_unit_current              19.89        20.04        19.65        20.01        19.59        23.67        17.18        uA
ref_unit_src_margin           67.3         40.0         87.6         62.1         66.2         32.3         91.3         mV
ref_unit_casc_margin          113.6        54.6         158.1        101.4        109.9        22.0         172.0        mV
ref_unit_swcasc_margin        148.3        125.7        154.3        158.1        106.5        109.4        159.6        mV
ref_unit_high_margin          217.8        168.4        244.8        170.8        210.4        150.2        235.9        mV
ref_unit_tail_margin_off      76.5         29.8         112.3        60.4         72.7         11.0         112.2        mV
ref_unit_tail_margin_on       72.8         26.4         105.1        55.4         70.1         9.2          104.6        mV
ref_bias_src_margin           70.3         44.6         89.7         65.9         68.4         38.8         93.0         mV
ref_bias_casc_margin          307.3        301.8        300.5        360.7        242.4        306.4        297.0        mV
ref_vlim                      1.073        1.089        1.046        1.167        0.959        1.142        1.019        V
ref_vlim_error                6.6          -20.8        29.0         -46.5        14.7         8.3          17.3         mV
ref_vsc                       0.668        0.685        0.650        0.732        0.620        0.707        0.641        V
============================  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ======

The held bench sets its own temperature and supply, so ss_cold and ff_hot_low repeat the figures of ss
and ff. Four bound rows miss at the crossings, and each stands in ``signoff/pending``. The trim range of
+-10 % of full scale, the sizing step's default until the trim-range step sets it from the spread,
does not reach the resistor crossings: code 0 still gives 21.58 uA with low resistors (ss_fast_rc) and
code 15 only 19.09 uA with high ones (ff_slow_rc), so full scale misses there under any code, and
the held code sits at the end of the range, where the drift reaches -0.49 % cold and -0.52 % hot.
The branch rule's sum (design review R16) reads 1.308 V at ss_cold and 1.266 V at ss_fast_rc, where
the mirror input's V_SG is largest, while the pass device keeps at least 434 mV above V_dsat. The
unit cell's margins with the block's lines hold at every crossing. The source margin at ss_fast_rc
(32.3 mV) and the switch cascode margin at ff_hot_low (106.5 mV), the two thin places of the unit
bench's crossings, are both wider than with the unit bench's own sources, the second because VSC now
follows the native cascodes. The thinnest is the tail margin on the off-to-on edge at ss_fast_rc
(9.2 mV), where the bench's fixed code 8 gives the cell 23.7 uA with the low resistors.

The crossings of every other block are not run yet and stay in ``signoff/pending``.
