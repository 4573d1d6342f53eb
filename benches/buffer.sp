Nouqad CML buffer into the mixer load, 2 GHz

.include circuit/tail.spice
.include circuit/nouqad_buffer.spice
.include benches/mixer_load.spice

.param freq = 2g
.param amp = 0.4
.param rsource = 100
.csparam frequency = {freq}
.csparam rsource = {rsource}

* Supply, bias and mixer levels
vdd vdd 0 {vdd}
vbuf vdd vdd_buffer 0
iref vdd iref 100u
vz z 0 1.0
vlo lo 0 0.6
xbias z iref 0 nbias cbias vb_low vb_high vdd 0 tail

* Tank stand-in: sine at the supply level behind the tank resistance
vsp src_p vdd sin(0 {amp} {freq} 0 0 0)
vsn src_n vdd sin(0 {amp} {freq} 0 0 180)
rsp src_p in_p {rsource}
rsn src_n in_n {rsource}

xbuf in_p in_n out_p out_n nbias cbias vdd_buffer 0 nouqad_buffer
xload_p out_p lo 0 mixer_load
xload_n out_n lo 0 mixer_load

.control
set num_threads=1
tran 1p 12n 0 1p

let vin = v(in_p) - v(in_n)
let vout = v(out_p) - v(out_n)

* Swing and symmetry over the last 4 ns
meas tran out_max max vout from=8n to=12n
meas tran out_min min vout from=8n to=12n
meas tran in_max max vin from=8n to=12n
let out_peak = (out_max - out_min)/2
let out_offset = (out_max + out_min)/2
let in_peak = in_max/2
meas tran t_in when vin=0 rise=1 td=8n
meas tran t_rise when vout=0 rise=1 td=$&t_in
meas tran t_fall when vout=0 fall=1 td=$&t_rise
meas tran t_next when vout=0 rise=1 td=$&t_fall
let delay_ps = (t_rise - t_in)*1e12
let duty = (t_fall - t_rise)/(t_next - t_rise)
meas tran out_high max v(out_p) from=8n to=12n
meas tran out_low min v(out_p) from=8n to=12n

* Supply currents
meas tran i_buffer avg i(vbuf) from=8n to=12n
meas tran i_total avg i(vdd) from=8n to=12n
let i_buffer_ma = 1e3*i_buffer
let i_bias_ma = -1e3*(i_total + i_buffer)

echo "out_peak = $&out_peak"
echo "out_offset = $&out_offset"
echo "in_peak = $&in_peak"
echo "delay_ps = $&delay_ps"
echo "duty = $&duty"
echo "out_high = $&out_high"
echo "out_low = $&out_low"
echo "i_buffer_ma = $&i_buffer_ma"
echo "i_bias_ma = $&i_bias_ma"

* Large-signal input admittance of in_p at the fundamental
let omega = 2*pi*frequency
linearize v(in_p) v(src_p)
let window = (time ge 8n) * (time lt 12n)
let phase = tran1.omega*time
let current = (v(src_p) - v(in_p))/rsource
let vc = mean(window*v(in_p)*cos(phase))
let vs = mean(window*v(in_p)*sin(phase))
let ic = mean(window*current*cos(phase))
let is = mean(window*current*sin(phase))
let cin_ff = 1e15*(ic*vs - is*vc)/((vc*vc + vs*vs)*tran1.omega)
let rin_kohm = 1e-3*(vc*vc + vs*vs)/(ic*vc + is*vs)
echo "cin_ff = $&cin_ff"
echo "rin_kohm = $&rin_kohm"
.endc

.end
