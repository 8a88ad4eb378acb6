* Leaf cells wired as in the core, with ammeters in the DAC's WE and DUMP lines

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vref0 ref0 0 0.6
rvref ref0 vref 1k
iref vdd iref 100n
rref_shunt vdd iref 100G

* RANDLES CELL
rcell we dl 10k
cdl dl ref0 100p
rct dl ref0 100Meg

* BLOCKS
xbias vdd 0 iref ib_ota ib_dac 0 bias
xota vdd 0 vref we vout ib_ota ota
xcint we vout vref rst_drv rstb_drv vdd 0 cint
xdac vdd 0 ib_dac dac_we dac_dump src_drv snk_drv dac
xcomp vdd 0 vout vref phi1_drv q comparator

* AMMETERS
* Positive current flows out of the DAC into WE or DUMP.
vwe_meter dac_we we 0
vdump_meter dac_dump vref 0

* CONTROL THROUGH KIT CELLS
vphi1 phi1 0 0
vrst rst 0 {rst_level}
vsrc src 0 0
vsnk snk 0 0
xbuf_phi1 phi1 0 0 vdd vdd phi1_drv sky130_fd_sc_hd__buf_2
xbuf_rst rst 0 0 vdd vdd rst_drv sky130_fd_sc_hd__buf_2
xinv_rst rst 0 0 vdd vdd rstb_drv sky130_fd_sc_hd__inv_2
xbuf_src src 0 0 vdd vdd src_drv sky130_fd_sc_hd__buf_2
xbuf_snk snk 0 0 vdd vdd snk_drv sky130_fd_sc_hd__buf_2
xbuf_q q 0 0 vdd vdd comp sky130_fd_sc_hd__buf_2

* WIRE ESTIMATES
cw_vout vout 0 10f
cw_we we 0 10f
