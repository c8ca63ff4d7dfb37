* tia_fb: the tia's feedback network and common-mode sense, poly resistors and MIM capacitors
* written by bigsteer cells from the sizes file and netlist/tia_fb.template

* each capacitor's met3 plate is on the output side, away from the virtual ground

.subckt tia_fb VSS INP INN OUTP OUTN CMS

* feedback, OUTP onto INP and OUTN onto INN
xrfp OUTP INP VSS sky130_fd_pr__res_high_po_5p73 l=1.36
xrfn OUTN INN VSS sky130_fd_pr__res_high_po_5p73 l=1.36
xcfp0 INP OUTP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfp1 INP OUTP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfp2 INP OUTP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfp3 INP OUTP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfp4 INP OUTP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfp5 INP OUTP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfp6 INP OUTP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfp7 INP OUTP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfp8 INP OUTP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfp9 INP OUTP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfp10 INP OUTP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfn0 INN OUTN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfn1 INN OUTN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfn2 INN OUTN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfn3 INN OUTN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfn4 INN OUTN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfn5 INN OUTN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfn6 INN OUTN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfn7 INN OUTN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfn8 INN OUTN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfn9 INN OUTN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfn10 INN OUTN sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* common-mode sense
xrsp OUTP CMS VSS sky130_fd_pr__res_high_po_0p35 l=19.13
xrsn OUTN CMS VSS sky130_fd_pr__res_high_po_0p35 l=19.13
xcsp CMS OUTP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsn CMS OUTN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
