Nouqad model: low-frequency noise of the bank's nodes, weighted by the frequency's sensitivity to each
* The oscillator sits at its operating point with the tanks at vdd through their inductors. The
* output is the frequency deviation in MHz, so every noise source reaches it with the correlation
* of the paths it takes (a tap moves every gate of its group together).
.include @HEADER@
.include @CELLS@
.include @ROOT@/circuit/nouqad.spice
.include @ROOT@/benches/mixer_load.spice
.include @ROOT@/benches/harness.spice

* supply, reference and loop filter, with the bench's own resistors noiseless
vsupply vdd 0 {vdd}
* An ideal reference here, not the pfet mirror of the other benches: this deck estimates the
* IP's own noise, and the mirror would add the bias block's noise to it. No power-down is run.
ireference vdd iref 100u
rreference vdd iref 1meg noisy=0
vcontrol control_source 0 dc @CONTROL@ ac 1
rfilter control_source vcont 1k noisy=0
cfilter vcont 0 20p

xcore i_p i_n q_p q_n x y z vcont iref 0 nbias cbias vdd 0 nouqad_core
xaround i_p i_n q_p q_n x y z out_ip out_in out_qp out_qn nbias cbias vdd 0 nouqad_around
xloads out_ip out_in out_qp out_qn 0 mixer_loads

* sum of K_i v(node_i), K_i in MHz/V
bdeviation deviation 0 v = @SUM@

.control
set num_threads=1
op
noise v(deviation) vcontrol lin 1 @OFFSET@ @OFFSET@ 1
setplot noise1
print all > noise.txt
.endc
.end
