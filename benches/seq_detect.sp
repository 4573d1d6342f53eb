Nouqad sequence detector from tank-like sources: both sequences, power-down and standby current

.include circuit/tail.spice
.include circuit/seq_detect.spice
.include benches/mixer_load.spice
.include benches/harness.spice

.param freq = 2g
.param rsource = 418
.param q_phase = -90
.param pd_time = 12n
.param standby = 0
.param amp = {0.4*(1 - standby)}
.param common = {vdd - 0.4*(1 - standby)}

* Supply and bias
vdd vdd 0 {vdd}
vdetect vdd vdd_detect 0
xreference vdd iref reference_current
vz z 0 1.0
xbias z iref pd nbias cbias vb_low vb_high vdd 0 tail
vpd pd_source 0 pwl(0 {standby*vdd} {pd_time} {standby*vdd} {pd_time + 100p} {vdd})
rpd pd_source pd 1k

* Buffer stand-ins
* Each output is a sine behind the buffer's 418 ohm load, with the mixer on the pin. The common
* mode follows vdd as the buffer's does (1.4 V at tt). q_phase -90 puts Q a quarter period
* behind I (I leads), and +90 puts it ahead.
vip source_ip 0 sin({common} {amp} {freq} 0 0 0)
vin source_in 0 sin({common} {amp} {freq} 0 0 180)
vqp source_qp 0 sin({common} {amp} {freq} 0 0 {q_phase})
vqn source_qn 0 sin({common} {amp} {freq} 0 0 {q_phase + 180})
rip source_ip in_ip {rsource}
rin source_in in_in {rsource}
rqp source_qp in_qp {rsource}
rqn source_qn in_qn {rsource}
xloads in_ip in_in in_qp in_qn 0 mixer_loads

xdetect in_ip in_in in_qp in_qn seq pd nbias cbias vdd_detect 0 seq_detect
cseq seq 0 30f

.control
set num_threads=1

* I leads, then pd rises at 12 ns
tran 2p 20n 0 2p
meas tran seq_lead avg v(seq) from=10n to=12n
meas tran seq_pd avg v(seq) from=18n to=20n
meas tran i_run avg i(vdetect) from=10n to=12n
meas tran pin_max max v(in_ip) from=8n to=12n
meas tran pin_min min v(in_ip) from=8n to=12n
let i_detect_ma = 1e3*i_run
let pin_peak = (pin_max - pin_min)/2
echo "seq_lead = $&seq_lead"
set lead_level = "$&seq_lead"
echo "seq_pd = $&seq_pd"
echo "i_detect_ma = $&i_detect_ma"
echo "pin_peak = $&pin_peak"

* Q leads, pd held low
alterparam q_phase = 90
alterparam pd_time = 1
reset
tran 2p 12n 0 2p
meas tran seq_lag avg v(seq) from=10n to=12n
meas tran supply avg v(vdd) from=10n to=12n
echo "seq_lag = $&seq_lag"

* seq must sit above vdd/2 with I leading and below it with Q leading
let wrong_bits = ($lead_level lt supply/2) + (seq_lag gt supply/2)
echo "wrong_bits = $&wrong_bits"

* Standby
* The tanks stop in power-down, so the buffer outputs rest at vdd.
alterparam standby = 1
reset
op
let i_standby_ua = 1e6*i(vdetect)
echo "i_standby_ua = $&i_standby_ua"
.endc

.end
