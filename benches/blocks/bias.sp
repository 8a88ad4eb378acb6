Bias mirror block testbench

* reference source impedance, also run at 1g
.param rshunt=100g

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 100n ac 1
rshunt vdd iref {rshunt}

* OUTPUTS HELD AT THE LOADS' DIODE POTENTIALS
vota ib_ota 0 {vdd-0.7}
vdac ib_dac 0 {vdd-1.25}
hdac noise_dac 0 vdac 1

xdut vdd 0 iref ib_ota ib_dac 0 bias

* KLU breaks .noise in this ngspice
.options sparse

.control
set num_threads=1

op
let i_ref = -i(vdd)
let i_ota = -i(vota)
let i_dac = -i(vdac)
let supply = i_ref + i_ota
echo "v_iref_v = $&v(iref)"
let i_ota_na = i_ota * 1e9
let i_dac_na = i_dac * 1e9
let i_ref_na = i_ref * 1e9
let dac_error_pct = (i_dac / i_ref - 1) * 100
let supply_na = supply * 1e9
let power_uw = supply * v(vdd) * 1e6
echo "i_ref_na = $&i_ref_na"
echo "i_ota_na = $&i_ota_na"
echo "i_dac_na = $&i_dac_na"
echo "dac_error_pct = $&dac_error_pct"
echo "supply_na = $&supply_na"
echo "power_uw = $&power_uw"

* flicker and thermal noise of ib_dac, 0.1 Hz to 100 Hz
noise v(noise_dac) iref dec 20 0.1 100
setplot noise2
let noise_dac_pa = onoise_total * 1e12
echo "noise_dac_pa = $&noise_dac_pa"
.endc

.end
