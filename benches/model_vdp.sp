Nouqad model: two coupled Van der Pol tanks over control
.model tanks nouqad_vdp @PARAMETERS@
vcontrol vcont 0 0

* kicks a quarter period apart start the tanks near quadrature
ikick_i i_n i_p pulse(0 1m 0.1n 20p 20p 0.1n)
ikick_q q_n q_p pulse(0 1m 0.225n 20p 20p 0.1n)
ntanks i_p i_n q_p q_n vcont 0 tanks

.control
pre_osdi @OSDI@
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level @CONTROLS@
  alter vcontrol dc = $level
  tran 1p @STOP@ @START@ 1p
  let i_p = v(i_p)
  let i_n = v(i_n)
  let q_p = v(q_p)
  let q_n = v(q_n)
  wrdata model_$level i_p i_n q_p q_n
  destroy all
end
.endc
.end
