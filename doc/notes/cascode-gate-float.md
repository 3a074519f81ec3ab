# Floating ncascode gate

The integrator's loop gain at 100 kHz read 24 to 26 dB at the slow corner against 38 to 44 dB at tt and
fast, and it recovered to 37.6 dB when only the supply of the slow corner was raised to 1.80 V. An AC
run at the slow corner with the loop opened at col showed the ncascode gate gn moving by 0.28 of col,
against 3e-5 for vcn itself. The select gate that ties gn to vcn was a minimum nfet_01v8 (W 0.42) with
its gate on sel. With vcn at 1.07 V it had 0.64 V of gate drive at 1.71 V and 0 C, below a narrow
device's threshold there, so gn was held only by leakage. gn then followed col through the cascode's
gate-drain capacitance, xn followed gn, and the cascode no longer isolated the input nfet.

The same mechanism explains the mismatch result of the trim. With xn moving with col, the input nfet's
gate-drain capacitance (about 8 fF for W 32) couples col back into the virtual ground as extra feedback
capacitance, here about 2 fF. How much of it a pixel has depends on the threshold of its own select gate,
so a sensing pixel can read several per cent away from the reference pixels of the same column. At tt the
select gate had about 0.75 V of drive, which a high-threshold sample loses.

The ncascode is now nfet_01v8_lvt (W 8, L 0.5), so vcn comes down to about 1.0 V. vcn is set by an lvt
diode of the cascode's type (W 1.68, L 4, 10 uA), and the select gate is an lvt nfet of W 1 with a pfet
half. With the ideal vcn of an exploratory run swept from 0.85 to 1.05 V, xn sat at 0.12 to 0.33 V over
the corners and the loop gain at 100 kHz peaked near vcn of 1.0 V, which the diode gives at the slow
corner. The pcascode went to L 0.5 as well, for gain with col at 1.3 V. The integrator bench now reads
the loop gain at 100 kHz as lf_loop_gain_db; the figures at the corners and crossings are in the design
review's results (doc/review_results.rst and doc/crossings.rst).
