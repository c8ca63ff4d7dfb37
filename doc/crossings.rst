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

The crossings of every other block are not run yet and stay in ``signoff/pending``.
