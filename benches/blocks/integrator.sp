Integrator block, OTA with Cint and its reset into the Randles cell
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The default gmin (1 pS across every junction) alone would pass 0.6 pA into WE and hide
* the real leakage, so it is lowered here.
.options gmin=1e-15

vdd vdd 0 {vdd}
vss vss 0 0
ibias ib vss 0.5u

* REFERENCE AND CELL
vref_source vref_ideal 0 0.6
rref vref_ideal vref 1k
vcell cell 0 0.6
rseries we dl 10k
cdl dl dl_sense 100p
vdl_sense dl_sense cell 0
rleak dl cell 100meg

* INTEGRATOR
xota vdd vss vref we vout ib ota
xcint we vout vref rst rstb vdd vss cint
ccomparator vout 0 20f

* LEAKAGE PROBES
* Two more copies of cint with the reset open, WE held 5 mV above VREF (a large OTA offset)
* and VOUT held at either end of its range. Their WE source currents are the leakage, signed
* like the input current (positive into WE).
vprobe_we_high probe_we_high 0 0.605
vprobe_out_high probe_out_high 0 1.27
xprobe_high probe_we_high probe_out_high vref vss vdd vdd vss cint
vprobe_we_low probe_we_low 0 0.605
vprobe_out_low probe_out_low 0 0.3
xprobe_low probe_we_low probe_out_low vref vss vdd vdd vss cint

* RESET DRIVERS
* Reset opens at 10 us, then closes from about 1.27 V (90 us to 100 us) and from about
* 0.30 V (120 us to 130 us). Every change sits on a falling clock edge.
vrst_in rst_in 0 pwl(0 {vdd} 10u {vdd} 10.005u 0 90u 0 90.005u {vdd} 100u {vdd} 100.005u 0
+ 120u 0 120.005u {vdd} 130u {vdd} 130.005u 0)
vrstb_in rstb_in 0 pwl(0 0 10u 0 10.005u {vdd} 90u {vdd} 90.005u 0 100u 0 100.005u {vdd}
+ 120u {vdd} 120.005u 0 130u 0 130.005u {vdd})
xbuf_rst rst_in vss vss vdd vdd rst sky130_fd_sc_hd__buf_2
xbuf_rstb rstb_in vss vss vdd vdd rstb sky130_fd_sc_hd__buf_2

* INPUT CURRENT
* A 10 nA step into WE at 40 us stands in for the DAC. The 200 nA pulses then carry VOUT
* to 1.27 V and 0.30 V at cap high (further at the other corners) ahead of the two closures.
idac 0 we pwl(0 0 40u 0 40.005u 10n 70u 10n 70.005u -200n 79.4u -200n 79.405u 0
+ 100.2u 0 100.205u 200n 103.65u 200n 103.655u 0)

.control
set num_threads=1

* LEAKAGE INTO WE
op
let leak_high_fa = i(vprobe_we_high)*1e15
let leak_low_fa = i(vprobe_we_low)*1e15
echo "leak_high_fa = $&leak_high_fa"
echo "leak_low_fa = $&leak_low_fa"

save vout we dl vref vdl_sense#branch
tran 20n 135u 0 50n

* RESET RELEASE
meas tran vout_closed find v(vout) at=9.99u
meas tran vref_closed find v(vref) at=9.99u
meas tran vout_open find v(vout) at=39.99u
let vout_offset_mv = (vout_closed - vref_closed)*1e3
echo "vout_offset_mv = $&vout_offset_mv"
let reset_step_mv = (vout_open - vout_closed)*1e3
echo "reset_step_mv = $&reset_step_mv"

* STEP RESPONSE
* Cint comes from the ramp once the double layer has settled, and tau from the decay of the
* double-layer current between 1 us and 6 us after the step.
meas tran vout_step0 find v(vout) at=40u
meas tran vout_step1 find v(vout) at=50u
meas tran vout_ramp0 find v(vout) at=60u
meas tran vout_ramp1 find v(vout) at=70u
let vout_step_mv = (vout_step0 - vout_step1)*1e3
echo "vout_step_mv = $&vout_step_mv"
let cint_pf = 10e-9*10e-6/(vout_ramp0 - vout_ramp1)*1e12
echo "cint_pf = $&cint_pf"
let reset_charge_fc = -cint_pf*reset_step_mv
echo "reset_charge_fc = $&reset_charge_fc"
meas tran dl_current_1us find i(vdl_sense) at=41u
meas tran dl_current_6us find i(vdl_sense) at=46u
let tau_us = 5/ln(dl_current_1us/dl_current_6us)
echo "tau_us = $&tau_us"

* RESET FROM THE ENDS OF THE RANGE
meas tran vout_high_v find v(vout) at=89.99u
meas tran high_vout find v(vout) at=99.99u
meas tran high_we find v(we) at=99.99u
let reset_residual_high_mv = (high_vout - high_we)*1e3
echo "reset_residual_high_mv = $&reset_residual_high_mv"
meas tran vout_low_v find v(vout) at=119.99u
meas tran low_vout find v(vout) at=129.99u
meas tran low_we find v(we) at=129.99u
let reset_residual_low_mv = (low_vout - low_we)*1e3
echo "reset_residual_low_mv = $&reset_residual_low_mv"
.endc
.end
