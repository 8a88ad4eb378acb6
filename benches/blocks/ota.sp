OTA block, open loop with a DC-only feedback path
.options sparse
.param shift=0

vdd vdd 0 {vdd}
vss vss 0 0
vref inp 0 dc 0.6 ac 1
ibias ib vss 0.5u
xota vdd vss inp inn out ib ota

* DC-ONLY FEEDBACK
* The inductor closes the loop at DC only, and the 1 F capacitor grounds inn for AC. The shift
* source sets VOUT = 0.6 V - shift with both inputs near VREF.
vshift fb out dc {shift}
lfb fb inn 1e12
cshort inn 0 1
cload out 0 2.1p

.control
set num_threads=1

* SUPPLY CURRENT
* Taken from a short transient, because a failed operating point would fall back to one.
tran 10n 2u
meas tran idd avg i(vdd) from=1u to=2u
let i_ua = -idd*1e6
echo "i_ua = $&i_ua"
let last = length(v(out)) - 1
let vout_offset_mv = (v(out)[last] - 0.6)*1e3
let tail_vsd_mv = (v(vdd)[last] - v(xota.tail)[last])*1e3
echo "vout_offset_mv = $&vout_offset_mv"
echo "tail_vsd_mv = $&tail_vsd_mv"

* GAIN AND NOISE AT VOUT = VREF
ac dec 10 0.1 1e8
meas ac dc_gain_db find vdb(out) at=1
meas ac unity_hz when vdb(out)=0
noise v(out) vref lin 1 1 1
let en_1hz_nv = noise1.inoise_spectrum*1e9
echo "en_1hz_nv = $&en_1hz_nv"
noise v(out) vref lin 1 1e3 1e3
let en_1khz_nv = noise2.inoise_spectrum*1e9
echo "en_1khz_nv = $&en_1khz_nv"

* TRANSCONDUCTANCE
* 1 uF shorts the output at 1 kHz, so the output current is the short-circuit current.
alter cload = 1u
ac lin 1 1e3 1e3
let gm_us = mag(v(out))*2*pi*1e3*1e-6*1e6
echo "gm_us = $&gm_us"

* OUTPUT RANGE
* Gain and cascode voltages with VOUT held at the ends of the range (0.30 V and 1.27 V).
alterparam shift=0.3
reset
alter cload = 2.1p
op
let ncas_vds_mv = (v(out) - v(xota.foldn))*1e3
let sink_vds_mv = v(xota.foldn)*1e3
echo "ncas_vds_mv = $&ncas_vds_mv"
echo "sink_vds_mv = $&sink_vds_mv"
ac lin 1 1 1
let gain_low_db = db(mag(v(out)))
echo "gain_low_db = $&gain_low_db"

alterparam shift=-0.67
reset
alter cload = 2.1p
op
let pcas_vsd_mv = (v(xota.topn) - v(out))*1e3
let top_vsd_mv = (v(vdd) - v(xota.topn))*1e3
echo "pcas_vsd_mv = $&pcas_vsd_mv"
echo "top_vsd_mv = $&top_vsd_mv"
ac lin 1 1 1
let gain_high_db = db(mag(v(out)))
echo "gain_high_db = $&gain_high_db"
.endc
.end
