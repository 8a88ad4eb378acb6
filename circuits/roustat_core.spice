* Roustat analog core

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt roustat_core vdd vss vref we dump iref phi1 rst src snk comp vout pd

* BIAS
xbias vdd vss iref ib_ota ib_dac pd_drv bias

* INTEGRATOR
xota vdd vss vref we vout ib_ota ota
xcint we vout vref rst_drv rstb_drv vdd vss cint

* DAC
xdac vdd vss ib_dac we dump src_drv snk_drv dac

* COMPARATOR
xcomp vdd vss vout vref phi1_drv q comparator

* LOGIC BOUNDARY
* Every line to and from the sequencer passes a kit cell, so the analog pins
* see the edges and drive of real gates.
xbuf_phi1 phi1 vss vss vdd vdd phi1_drv sky130_fd_sc_hd__buf_2
xbuf_rst rst vss vss vdd vdd rst_drv sky130_fd_sc_hd__buf_2
xinv_rst rst vss vss vdd vdd rstb_drv sky130_fd_sc_hd__inv_2
xbuf_src src vss vss vdd vdd src_drv sky130_fd_sc_hd__buf_2
xbuf_snk snk vss vss vdd vdd snk_drv sky130_fd_sc_hd__buf_2
xbuf_comp q vss vss vdd vdd comp sky130_fd_sc_hd__buf_2

* pd goes straight to the bias block, not through the sequencer's synchronised
* release, so that the OTA wakes with the clock stopped.
xbuf_pd pd vss vss vdd vdd pd_drv sky130_fd_sc_hd__buf_2

.ends roustat_core
