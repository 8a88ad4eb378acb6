.subckt cint we out vref rst rstb vdd vss

* INTEGRATING CAPACITOR
* Top plate (c0) on WE and bottom plate (c1) on VOUT, so that the bottom plate's substrate
* capacitance loads the driven output and not the electrode node.
xcap1 we out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.25 pF unit, eight make 2 pF
xcap2 we out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcap3 we out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcap4 we out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcap5 we out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcap6 we out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcap7 we out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcap8 we out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* RESET T-SWITCH
* Both series switches are NMOS. Their low terminal stays near VREF, so they conduct with
* about 1 V of drive even with VOUT at 1.27 V, and no PMOS junction to VDD sits on WE.
xswe we rst mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for little channel charge
xsout mid rst out vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsmid mid rstb vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds mid at VREF while open
.ends cint
