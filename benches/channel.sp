errcap channel, a read of row 0 then the measured reads of rows 1 (Csol 150 fF) and 2 (Csol 10 fF) from the sequencer under a 10 MHz excitation
.include $ROOT/benches/electrode.sp
.include $ROOT/benches/supplies.sp
.include $ROOT/spice/column.sp
.include $ROOT/spice/channel.sp
.include $ROOT/benches/array.sp

* the sequencer in Icarus, built by make netlists; the clock edge at 5 ns takes the reset, so row 0
* is read from 10 ns, with the power-up, row 1 from 210 ns and row 2 from 410 ns
.param first_read=10n
vreset reset 0 pwl(0 {vdd} 7.4n {vdd} 7.6n 0)
vstart start 0 {vdd}

* The 200 MHz clock is a digital source, so that its edges force no analog time steps. errcap.channel
* writes its edges (channel_clock.txt), rising at 5 ns and every 5 ns after, up to the end of the run.
.model sequencer_clock d_source input_file="channel_clock.txt"
aclock [clock_logic] sequencer_clock

.model sequencer_input adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq_cosim"] delay=1p
.model sequencer_output dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=0.2n t_fall=0.2n
* the outputs are unknown until the first clock edge in reset, at 5 ns, and are driven low until then
ainputs [reset start] [reset_logic start_logic] sequencer_input
asequencer [clock_logic reset_logic start_logic] [ rst_logic smp_ref_logic inj_logic smp_sig_logic pre_logic
+ rd_ref_logic rd_sig_logic sel31_logic sel30_logic sel29_logic sel28_logic sel27_logic sel26_logic
+ sel25_logic sel24_logic sel23_logic sel22_logic sel21_logic sel20_logic sel19_logic sel18_logic sel17_logic
+ sel16_logic sel15_logic sel14_logic sel13_logic sel12_logic sel11_logic sel10_logic sel9_logic sel8_logic
+ sel7_logic sel6_logic sel5_logic sel4_logic sel3_logic sel2_logic sel1_logic sel0_logic ] sequencer

* phases through 100 ohm
aphases [ rst_logic smp_ref_logic inj_logic smp_sig_logic pre_logic rd_ref_logic rd_sig_logic ]
+ [ rst_source smp_ref_source inj_source smp_sig_source pre_source rd_ref_source rd_sig_source ] sequencer_output
rrst_phase rst_source rst 100
rsmp_ref_phase smp_ref_source smp_ref 100
rinj_phase inj_source inj 100
rsmp_sig_phase smp_sig_source smp_sig 100
rpre_phase pre_source pre 100
rrd_ref_phase rd_ref_source rd_ref 100
rrd_sig_phase rd_sig_source rd_sig 100

* row select through 1 kohm
arows [ sel0_logic sel1_logic sel2_logic sel3_logic sel4_logic sel5_logic sel6_logic sel7_logic sel8_logic
+ sel9_logic sel10_logic sel11_logic sel12_logic sel13_logic sel14_logic sel15_logic sel16_logic sel17_logic
+ sel18_logic sel19_logic sel20_logic sel21_logic sel22_logic sel23_logic sel24_logic sel25_logic sel26_logic
+ sel27_logic sel28_logic sel29_logic sel30_logic sel31_logic ]
+ [ sel0_pin sel1_pin sel2_pin sel3_pin sel4_pin sel5_pin sel6_pin sel7_pin sel8_pin sel9_pin sel10_pin
+ sel11_pin sel12_pin sel13_pin sel14_pin sel15_pin sel16_pin sel17_pin sel18_pin sel19_pin sel20_pin
+ sel21_pin sel22_pin sel23_pin sel24_pin sel25_pin sel26_pin sel27_pin sel28_pin sel29_pin sel30_pin
+ sel31_pin ] sequencer_output
rsel0 sel0_pin sel0 1k
rsel1 sel1_pin sel1 1k
rsel2 sel2_pin sel2 1k
rsel3 sel3_pin sel3 1k
rsel4 sel4_pin sel4 1k
rsel5 sel5_pin sel5 1k
rsel6 sel6_pin sel6 1k
rsel7 sel7_pin sel7 1k
rsel8 sel8_pin sel8 1k
rsel9 sel9_pin sel9 1k
rsel10 sel10_pin sel10 1k
rsel11 sel11_pin sel11 1k
rsel12 sel12_pin sel12 1k
rsel13 sel13_pin sel13 1k
rsel14 sel14_pin sel14 1k
rsel15 sel15_pin sel15 1k
rsel16 sel16_pin sel16 1k
rsel17 sel17_pin sel17 1k
rsel18 sel18_pin sel18 1k
rsel19 sel19_pin sel19 1k
rsel20 sel20_pin sel20 1k
rsel21 sel21_pin sel21 1k
rsel22 sel22_pin sel22 1k
rsel23 sel23_pin sel23 1k
rsel24 sel24_pin sel24 1k
rsel25 sel25_pin sel25 1k
rsel26 sel26_pin sel26 1k
rsel27 sel27_pin sel27 1k
rsel28 sel28_pin sel28 1k
rsel29 sel29_pin sel29 1k
rsel30 sel30_pin sel30 1k
rsel31 sel31_pin sel31 1k

* Every read input starts at a typical trip point. In a running array an idle input holds the trip
* point of its last reset, and Rsol has long since emptied Csol.
.ic v(el0)=0.6 v(el1)=0.6 v(el2)=0.6

* the run starts from power-up with the supply ramp; the read of row 0 settles the bias and the holds
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* XSPICE would lower trtol from 7 to 1 for the whole circuit. It is set to 3: with no clock edges to
* force time steps, trtol 7 let the steps after the phase edges grow until readings moved by up to 2 mV
* against a run at a tenth of the time step and trtol 1 (doc/notes/channel-one-run.md).
set xtrtol=3

* errcap.channel sets the Csol of rows 1 and 2, so both are read in one co-simulation. The Icarus shim
* cannot restart after a reset, so a second Csol in the same row would need a second ngspice process.
save v(xchannel.xhsig.hold) v(out) i(vvdd) i(vcolumn_supply) i(vread_supply) i(vbuffer_supply) i(vbias_supply)
save v(rst_source) v(smp_ref_source) v(inj_source) v(smp_sig_source) v(pre_source) v(rd_ref_source) v(rd_sig_source)
save v(sel0_pin) v(sel1_pin) v(sel2_pin) v(sel3_pin)
tran 0.5n 622n uic
rusage all
wrdata channel.txt v(xchannel.xhsig.hold) v(out) i(vvdd) i(vcolumn_supply) i(vread_supply) i(vbuffer_supply) i(vbias_supply)

* the bridge outputs, on which channel_post checks that the co-simulation kept every edge on its clock edge
wrdata channel_phases.txt v(rst_source) v(smp_ref_source) v(inj_source) v(smp_sig_source) v(pre_source) v(rd_ref_source) v(rd_sig_source) v(sel0_pin) v(sel1_pin) v(sel2_pin) v(sel3_pin)
.endc
.end
