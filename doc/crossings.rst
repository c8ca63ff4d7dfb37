Crossings of the unit bench
===========================

The unit bench ran once outside CI on the extracted unit and bias cells at the three corners of the
specification and at the four crossings, which ``signoff/crossings.toml`` adds as corners of its own.
The command, from the project's root, was::

    signoff sim signoff/crossings.toml unit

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

==========================  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ======
row                         tt           ss           ff           ss_cold      ff_hot_low   ss_fast_rc   ff_slow_rc   unit
==========================  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ======
unit_current                19.99        19.98        19.99        19.98        20.00        19.97        20.00        uA
unit_src_margin             68.7         39.6         91.4         63.3         69.0         10.0         120.5        mV
unit_casc_margin            135.8        93.7         160.8        116.3        142.1        108.7        154.8        mV
unit_swcasc_margin          110.6        103.6        101.1        176.8        27.1         103.6        101.1        mV
unit_high_margin            198.9        187.1        200.6        181.6        204.8        197.5        198.5        mV
unit_tail_margin_off        34.3         37.3         30.6         54.4         39.2         36.2         32.4         mV
unit_tail_margin_on         24.7         28.4         22.6         43.2         34.0         26.7         23.6         mV
unit_cross_off              1.161        1.219        1.128        1.201        1.160        1.180        1.164        V
unit_cross_on               1.147        1.203        1.116        1.185        1.151        1.165        1.151        V
unit_cross_margin_off       -82.0        -16.5        -111.9       -28.7        -87.5        -40.4        -101.4       mV
unit_cross_margin_on        -95.2        -32.4        -124.6       -45.3        -96.6        -54.8        -114.8       mV
unit_tail_excursion_off     101.5        56.3         130.2        62.0         102.8        72.5         122.4        mV
unit_tail_excursion_on      111.1        65.3         138.2        73.1         108.0        81.9         131.2        mV
unit_vlim                   1.021        1.069        0.971        1.158        0.908        1.025        1.009        V
unit_switch_need            1.127        1.153        1.107        1.143        1.114        1.120        1.140        V
bias_src_margin             71.2         42.9         93.3         66.8         70.5         13.3         122.2        mV
bias_casc_margin            306.2        301.9        297.5        360.9        238.2        332.3        268.2        mV
bias_vbn                    0.741        0.765        0.719        0.768        0.714        0.767        0.718        V
bias_res_drop               238.4        235.9        243.6        228.0        252.1        201.4        277.1        mV
==========================  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ======

Every bound row is met at every crossing. The two thinnest margins are the source at ss_fast_rc
(10 mV), where the low resistor drops only 201 mV and leaves the source close to V_dsat, and the
switch cascode at ff_hot_low (27 mV), where fast and hot native cascodes sit higher under VSC at
0.7 V. Both move with the bias lines that the reference block will make (the resistor drop tracks
the reference resistor, and VSC comes from the reference), so the reference bench must repeat these
two crossings. The tail margin stays between 22.6 and 54.4 mV at every corner and crossing, lowest on the off-to-on edge.

The crossings of every other block are not run yet and stay in ``signoff/pending``.
