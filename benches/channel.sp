errcap channel, a read of row 31 then the measured read of row 0 under a 10 MHz excitation, Csol 150 fF then 10 fF
.include $ROOT/benches/electrode.sp
.include $ROOT/benches/supplies.sp
.include $ROOT/benches/phases.sp
.include $ROOT/spice/column.sp
.include $ROOT/spice/channel.sp
.include $ROOT/benches/array.sp

* the run starts from power-up with the supply ramp; the first read, of the previous row in scan
* order, settles the holds
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xchannel.xhsig.hold) v(out) i(vvdd) i(vcolumn_supply) i(vread_supply) i(vbuffer_supply) i(vbias_supply)
tran 0.5n 412n uic
wrdata channel_150.txt v(xchannel.xhsig.hold) v(out) i(vvdd) i(vcolumn_supply) i(vread_supply) i(vbuffer_supply) i(vbias_supply)
alterparam csol=10f
reset
tran 0.5n 412n uic
wrdata channel_10.txt v(xchannel.xhsig.hold) v(out) i(vvdd) i(vcolumn_supply) i(vread_supply) i(vbuffer_supply) i(vbias_supply)
.endc
.end
