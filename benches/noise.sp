errcap noise estimate: .noise of the tracking path and of one buffer read
.include $ROOT/benches/electrode.sp
.include $ROOT/benches/supplies.sp
.include $ROOT/spice/column.sp
.include $ROOT/spice/channel.sp
.include $ROOT/benches/array.sp
.include $ROOT/benches/rows.sp
.param track=1 read=0

* static phases: row 0 integrating, the signal hold tracking (track=1) or read by the buffer (track=0)
vrst rst_source 0 0
rrst rst_source rst 100
vinj inj_source 0 {vdd}
rinj inj_source inj 100
vsmp_ref smp_ref_source 0 0
rsmp_ref smp_ref_source smp_ref 100
vsmp_sig smp_sig_source 0 {vdd * track}
rsmp_sig smp_sig_source smp_sig 100
vpre_phase pre_source 0 0
rpre_phase pre_source pre 100
vrd_ref rd_ref_source 0 0
rrd_ref rd_ref_source rd_ref 100
vrd_sig rd_sig_source 0 {vdd * read}
rrd_sig rd_sig_source rd_sig 100

* the floating nodes hold what reset, the signal and sampling left; noiseless 1 GH paths set that
* operating point (col 0.4 V above the trip point, the hold at 0.5 V) and are open in the noise band
vlevel xchannel.col col_level 0.4
lhold_in col_level el0 1g
lhold_gate xchannel.xcolumn.xpix0.xintegrator_gp xchannel.vbpix 1g
vheld held 0 0.5
lhold_hold xchannel.xhsig.hold held 1g
lhold_bufin xchannel.bufin held 1g

* a test current into the buffer input, open but for the capacitance run
ibufin 0 xchannel.bufin dc 0 ac 0

.control
set num_threads=1

* row 0 selected from the start
alterparam previous_row = 0
reset
set wr_singlescale
set wr_vecnames
noise v(xchannel.fol) vexc dec 20 100k 10g
setplot noise1
wrdata noise_track.txt onoise_spectrum
ac dec 20 100k 10g
let transfer = abs(v(xchannel.xhsig.hold)/v(xchannel.fol))
wrdata hold_transfer.txt transfer
alterparam track=0
alterparam read=1
reset
noise v(out) vexc dec 20 100k 10g
setplot noise3
wrdata noise_buffer.txt onoise_spectrum

* capacitance of the buffer input between reads, for the kT/C its precharge leaves; from 20 to
* 40 MHz the 1 GH hold path is at least 125 MOhm against about 0.5 MOhm of the input
alterparam read=0
reset
alter ibufin ac = 1
ac lin 3 20meg 40meg
let bufin_capacitance = real(1/(2*pi*real(frequency)*abs(v(xchannel.bufin))))
wrdata bufin_capacitance.txt bufin_capacitance
.endc
.end
