* read phases, 200 ns a read, through 100 ohm with 0.2 ns edges, on the edges that the sequencer
* makes from its 200 MHz clock
.param edge=0.2n preroll=0
vrst rst_source 0 pulse(0 {vdd} {preroll} {edge} {edge} 37.3n 200n)
rrst rst_source rst 100
vsmp_ref smp_ref_source 0 pulse(0 {vdd} {preroll + 45n} {edge} {edge} 12.3n 200n)
rsmp_ref smp_ref_source smp_ref 100
vinj inj_source 0 pulse(0 {vdd} {preroll + 65n} {edge} {edge} 137.3n 200n)
rinj inj_source inj 100
vsmp_sig smp_sig_source 0 pulse(0 {vdd} {preroll + 70n} {edge} {edge} 42.3n 200n)
rsmp_sig smp_sig_source smp_sig 100
vpre_ref pre_mid 0 pulse(0 {vdd} {preroll + 117.5n} {edge} {edge} 4.8n 200n)
vpre_sig pre_source pre_mid pulse(0 {vdd} {preroll + 165n} {edge} {edge} 4.8n 200n)
rpre_phase pre_source pre 100
vrd_ref rd_ref_source 0 pulse(0 {vdd} {preroll + 125n} {edge} {edge} 37.3n 200n)
rrd_ref rd_ref_source rd_ref 100
vrd_sig rd_sig_source 0 pulse(0 {vdd} {preroll + 172.5n} {edge} {edge} 37.3n 200n)
rrd_sig rd_sig_source rd_sig 100
