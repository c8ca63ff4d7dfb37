* reference: the dac6 reference block, 8 mirror outputs of 20 uA, VSC and VLIM
* written by bigsteer cells from the sizes file and netlist/reference.template

* VSSR is the trim string's return: the base of the string reaches the VSS port on a line of its
* own that carries no other current, since VREF is applied against that port

.subckt reference VDD VSS VSSR VREF TRIM0 TRIM1 TRIM2 TRIM3 IB0 IB1 IB2 IB3 IB4 IB5 IB6 IB7 VSC VLIM

* op-amp bias; nbias is ten units, so one unit copies 1 uA
xpnb nbias g VDD VDD sky130_fd_pr__pfet_01v8_lvt w=47 l=3
xpncb ncbias g VDD VDD sky130_fd_pr__pfet_01v8_lvt w=47 l=3
xnbias0 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=2.6
xnbias1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=2.6
xnbias2 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=2.6
xnbias3 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=2.6
xnbias4 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=2.6
xnbias5 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=2.6
xnbias6 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=2.6
xnbias7 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=2.6
xnbias8 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=2.6
xnbias9 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=2.6
xncbias ncbias ncbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=2.6
xnpb pbias nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6.4 l=2.6
xnpcb pcbias nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6.4 l=2.6
xpbias pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40.55 l=2.6
xpcbias pcbias pcbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=2.6

* folded-cascode op-amp
xtail tail pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=81.1 l=2.6
xinp fold_l VREF tail tail sky130_fd_pr__pfet_01v8_lvt w=105.8 l=2
xinn fold_r sense tail tail sky130_fd_pr__pfet_01v8_lvt w=105.8 l=2
xsinkl fold_l nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12.75 l=2.6
xsinkr fold_r nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12.75 l=2.6
xncl gate ncbias fold_l VSS sky130_fd_pr__nfet_01v8_lvt w=13.05 l=2.6
xncr pg ncbias fold_r VSS sky130_fd_pr__nfet_01v8_lvt w=13.05 l=2.6
xpcl gate pcbias load_l VDD sky130_fd_pr__pfet_01v8_lvt w=57.75 l=2.6
xpcr pg pcbias load_r VDD sky130_fd_pr__pfet_01v8_lvt w=57.75 l=2.6
xpll load_l gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48.2 l=2.6
xplr load_r gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48.2 l=2.6
xcomp pg VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* pass device
xpass d0 pg t0 VSS sky130_fd_pr__nfet_03v3_nvt w=3.15 l=0.9

* trim string, segments from design/trim.toml
xseg0 t0 t1 VSS sky130_fd_pr__res_high_po_2p85 l=2.54
xseg1 t1 t2 VSS sky130_fd_pr__res_high_po_2p85 l=2.45
xseg2 t2 t3 VSS sky130_fd_pr__res_high_po_2p85 l=2.36
xseg3 t3 t4 VSS sky130_fd_pr__res_high_po_2p85 l=2.28
xseg4 t4 t5 VSS sky130_fd_pr__res_high_po_2p85 l=2.19
xseg5 t5 t6 VSS sky130_fd_pr__res_high_po_2p85 l=2.11
xseg6 t6 t7 VSS sky130_fd_pr__res_high_po_2p85 l=2.04
xseg7 t7 t8 VSS sky130_fd_pr__res_high_po_2p85 l=1.96
xseg8 t8 t9 VSS sky130_fd_pr__res_high_po_2p85 l=1.89
xseg9 t9 t10 VSS sky130_fd_pr__res_high_po_2p85 l=1.82
xseg10 t10 t11 VSS sky130_fd_pr__res_high_po_2p85 l=1.75
xseg11 t11 t12 VSS sky130_fd_pr__res_high_po_2p85 l=1.68
xseg12 t12 t13 VSS sky130_fd_pr__res_high_po_2p85 l=1.61
xseg13 t13 t14 VSS sky130_fd_pr__res_high_po_2p85 l=1.55
xseg14 t14 t15 VSS sky130_fd_pr__res_high_po_2p85 l=1.49
xbase0 t15 b1 VSS sky130_fd_pr__res_high_po_2p85 l=35.64
xbase1 b1 b2 VSS sky130_fd_pr__res_high_po_2p85 l=35.64
xbase2 b2 b3 VSS sky130_fd_pr__res_high_po_2p85 l=35.64
xbase3 b3 VSSR VSS sky130_fd_pr__res_high_po_2p85 l=35.64

* trim bits and their complements
xip0 trimb0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xin0 trimb0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xip1 trimb1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xin1 trimb1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xip2 trimb2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xin2 trimb2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xip3 trimb3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xin3 trimb3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35

* multiplexer: TRIM0 picks between neighbouring taps, TRIM3 makes the last choice
xtge0_0n t0 trimb0 m0_0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xtge0_0p t0 TRIM0 m0_0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xtgo0_0n t1 TRIM0 m0_0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xtgo0_0p t1 trimb0 m0_0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xtge0_1n t2 trimb0 m0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xtge0_1p t2 TRIM0 m0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xtgo0_1n t3 TRIM0 m0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xtgo0_1p t3 trimb0 m0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xtge0_2n t4 trimb0 m0_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xtge0_2p t4 TRIM0 m0_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xtgo0_2n t5 TRIM0 m0_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xtgo0_2p t5 trimb0 m0_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xtge0_3n t6 trimb0 m0_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xtge0_3p t6 TRIM0 m0_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xtgo0_3n t7 TRIM0 m0_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xtgo0_3p t7 trimb0 m0_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xtge0_4n t8 trimb0 m0_4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xtge0_4p t8 TRIM0 m0_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xtgo0_4n t9 TRIM0 m0_4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xtgo0_4p t9 trimb0 m0_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xtge0_5n t10 trimb0 m0_5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xtge0_5p t10 TRIM0 m0_5 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xtgo0_5n t11 TRIM0 m0_5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xtgo0_5p t11 trimb0 m0_5 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xtge0_6n t12 trimb0 m0_6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xtge0_6p t12 TRIM0 m0_6 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xtgo0_6n t13 TRIM0 m0_6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xtgo0_6p t13 trimb0 m0_6 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xtge0_7n t14 trimb0 m0_7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xtge0_7p t14 TRIM0 m0_7 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xtgo0_7n t15 TRIM0 m0_7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xtgo0_7p t15 trimb0 m0_7 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xtge1_0n m0_0 trimb1 m1_0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xtge1_0p m0_0 TRIM1 m1_0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xtgo1_0n m0_1 TRIM1 m1_0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xtgo1_0p m0_1 trimb1 m1_0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xtge1_1n m0_2 trimb1 m1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xtge1_1p m0_2 TRIM1 m1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xtgo1_1n m0_3 TRIM1 m1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xtgo1_1p m0_3 trimb1 m1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xtge1_2n m0_4 trimb1 m1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xtge1_2p m0_4 TRIM1 m1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xtgo1_2n m0_5 TRIM1 m1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xtgo1_2p m0_5 trimb1 m1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xtge1_3n m0_6 trimb1 m1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xtge1_3p m0_6 TRIM1 m1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xtgo1_3n m0_7 TRIM1 m1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xtgo1_3p m0_7 trimb1 m1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xtge2_0n m1_0 trimb2 m2_0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xtge2_0p m1_0 TRIM2 m2_0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xtgo2_0n m1_1 TRIM2 m2_0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xtgo2_0p m1_1 trimb2 m2_0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xtge2_1n m1_2 trimb2 m2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xtge2_1p m1_2 TRIM2 m2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xtgo2_1n m1_3 TRIM2 m2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xtgo2_1p m1_3 trimb2 m2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xtge3_0n m2_0 trimb3 sense VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xtge3_0p m2_0 TRIM3 sense VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xtgo3_0n m2_1 TRIM3 sense VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
xtgo3_0p m2_1 trimb3 sense VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35

* mirror: input, eight row outputs, replica and the VSC level
xp0 d0 g VDD VDD sky130_fd_pr__pfet_01v8_lvt w=94 l=3
xpo0 IB0 g VDD VDD sky130_fd_pr__pfet_01v8_lvt w=94 l=3
xpo1 IB1 g VDD VDD sky130_fd_pr__pfet_01v8_lvt w=94 l=3
xpo2 IB2 g VDD VDD sky130_fd_pr__pfet_01v8_lvt w=94 l=3
xpo3 IB3 g VDD VDD sky130_fd_pr__pfet_01v8_lvt w=94 l=3
xpo4 IB4 g VDD VDD sky130_fd_pr__pfet_01v8_lvt w=94 l=3
xpo5 IB5 g VDD VDD sky130_fd_pr__pfet_01v8_lvt w=94 l=3
xpo6 IB6 g VDD VDD sky130_fd_pr__pfet_01v8_lvt w=94 l=3
xpo7 IB7 g VDD VDD sky130_fd_pr__pfet_01v8_lvt w=94 l=3
xprep vbcr g VDD VDD sky130_fd_pr__pfet_01v8_lvt w=94 l=3
xpvsc dpref g VDD VDD sky130_fd_pr__pfet_01v8_lvt w=94 l=3

* drain loop: holds the input's drain at the replica's VBC, so the input and the outputs see
* the same V_SD at every supply
xa2t a2s nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=2.6
xa2a a2l d0 a2s VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xa2b g vbcr a2s VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xa2la a2l a2l VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xa2lb g a2l VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xcc g d0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* replica bias cell
xmcr vbnr vbcr srcr VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
xmsr srcr vbnr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.45 l=3.2
xrbr vbcr vbnr VSS sky130_fd_pr__res_high_po_0p35 l=11.1

* VSC: a native replica of the switch cascode at the unit current, whose source an OTA holds at
* the level of dpref, the pass current's share of a mirror copy in a res_high_po, so the cascodes'
* sources sit at one level at every corner
xm4_0 dpref pt1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.55 l=4
xm4_1 dpref pt1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.55 l=4
xrvsc0 dpref vscm VSS sky130_fd_pr__res_high_po_0p35 l=21.08
xrvsc1 vscm VSS VSS sky130_fd_pr__res_high_po_0p35 l=21.08
xscn VDD VSC scs VSS sky130_fd_pr__nfet_03v3_nvt w=3 l=0.5
xscsk scs vbnr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.45 l=3.2
xa4t a4s nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=2.6
xa4a a4l dpref a4s VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xa4b VSC scs a4s VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xa4la a4l a4l VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xa4lb VSC a4l VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xdvsc VSS VSC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=10

* switch need: a diode-connected switch 0.1 V (5 kohm) above the source node of a replica
* source and cascode
xsk pd2 vbnr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.45 l=3.2
xpd2 pd2 pd2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1
xpc2 need pd2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1
xsw need need swt VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
xrl swt srcv VSS sky130_fd_pr__res_high_po_0p35 l=4.06
xmcv VDD vbcr srcv VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
xmsva srcv vbnr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.45 l=3.2
xmsvb srcv vbnr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.45 l=3.2

* VLIM: the gate of ten native limiters at 100 nA each, whose source the OTA holds 0.15 V
* (1 uA in 150 kohm) above the need
xnl0 VDD VLIM lift VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5
xnl1 VDD VLIM lift VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5
xnl2 VDD VLIM lift VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5
xnl3 VDD VLIM lift VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5
xnl4 VDD VLIM lift VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5
xnl5 VDD VLIM lift VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5
xnl6 VDD VLIM lift VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5
xnl7 VDD VLIM lift VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5
xnl8 VDD VLIM lift VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5
xnl9 VDD VLIM lift VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5
xrlift0 lift lf1 VSS sky130_fd_pr__res_high_po_0p35 l=36.72
xrlift1 lf1 lf2 VSS sky130_fd_pr__res_high_po_0p35 l=36.72
xrlift2 lf2 lf3 VSS sky130_fd_pr__res_high_po_0p35 l=36.72
xrlift3 lf3 liftk VSS sky130_fd_pr__res_high_po_0p35 l=36.72
xlsk liftk nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=2.6
xa3t a3s nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=2.6
xa3a a3l need a3s VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xa3b VLIM liftk a3s VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xa3la a3l a3l VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xa3lb VLIM a3l VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xdvlim VSS VLIM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=10

* PTAT current: cascoded beta multiplier, m1 against eight units over rp; two units of m3 sink
* it from the mirror's input, which cancels the string's temperature coefficient. The NMOS
* cascodes' gate ptcn is a copy of m1 under a cascode of half width, so the cascodes keep a little
* more than their saturation voltage and hold m2's drain at every supply; the PMOS side is wide
* enough that its diode leaves the cascode that room at 1.35 V
xm1 pt1 pt1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.55 l=4
xm2_0 pt2c pt1 ptr VSS sky130_fd_pr__nfet_01v8_lvt w=7.55 l=4
xm2_1 pt2c pt1 ptr VSS sky130_fd_pr__nfet_01v8_lvt w=7.55 l=4
xm2_2 pt2c pt1 ptr VSS sky130_fd_pr__nfet_01v8_lvt w=7.55 l=4
xm2_3 pt2c pt1 ptr VSS sky130_fd_pr__nfet_01v8_lvt w=7.55 l=4
xm2_4 pt2c pt1 ptr VSS sky130_fd_pr__nfet_01v8_lvt w=7.55 l=4
xm2_5 pt2c pt1 ptr VSS sky130_fd_pr__nfet_01v8_lvt w=7.55 l=4
xm2_6 pt2c pt1 ptr VSS sky130_fd_pr__nfet_01v8_lvt w=7.55 l=4
xm2_7 pt2c pt1 ptr VSS sky130_fd_pr__nfet_01v8_lvt w=7.55 l=4
xmc1 pt1c ptcn pt1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.55 l=1
xmc2 pt2 ptcn pt2c VSS sky130_fd_pr__nfet_01v8_lvt w=7.55 l=1
xrp VSS ptr VSS sky130_fd_pr__res_high_po_0p35 l=38.61
xpp1 pa1 pt2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4
xptc1 pt2 ptcp pa1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1
xpp2 pa2 pt2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4
xptc2 pt1c ptcp pa2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1
xpp3 pa3 pt2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4
xptc3 ptcn ptcp pa3 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1
xpcb ptcp ptcp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
xmcbn ptcp pt1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.55 l=4
xmcb ptcn ptcn ptcm VSS sky130_fd_pr__nfet_01v8_lvt w=3.78 l=1
xmcb2 ptcm ptcm VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.55 l=4
xm3_0 d0 pt1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.55 l=4
xm3_1 d0 pt1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.55 l=4

* start-up, one for each self-biased loop; the detector falls once the loop's current flows
xsud su VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xsun su nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
xsus g su VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
xsud2 su2 VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xsun2 su2 pt1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xsus2 pt2 su2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
xsus3 ptcp su2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1

.ends
