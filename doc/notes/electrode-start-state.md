# Electrode start state and the sensing-pixel slope

A trim at tt set the references to within 1.6% of target, and the sweep then read the sensing pixel 0.9%
lower than the references predicted, at every corner. A read of row 0 with plain capacitors of 7 U and
35 U in place of its electrode gave the slope of rows 30 and 31 within 0.03%, so the pixel and its place
in the column were not the cause. With Rsol of the sensing electrode made 1e15 ohm the sensing slope came
to the references' slope times the electrode's series compression within 0.12%, and the 40 mV offset of
every sensing reading went away; Rbulk made no difference.

The benches read within 0.5 us of power-up. Row 0's input rises from 0 V to its trip point at its first
reset, and the series capacitors of the electrode put most of that rise across Csol, about 0.4 V. Rsol
then feeds about 40 nA into the virtual ground through the read. The charge it adds is an offset that
falls with Csol, because the 5 pF of the two series capacitors shares it, and that fall lowered the slope.
In a running array an idle input holds the trip point of its last reset and Rsol has emptied Csol long
before (50 us through the 10 pF capacitors), so the error belongs to the bench alone, and taking it into
the trim target would have biased every trimmed part by 0.9%.

A bench switch across Csol, closed until just before the excitation rose, removed the offset, but while
closed it put the 5 pF of the series capacitors on the input, which the reset loop needed 40 ns to charge.
The benches now start row 0's input at 0.6 V with an initial condition, a typical trip point, and the
electrode model is the specification's alone. The trim bench at tt then reads the sensing pixel 0.06%
below the references' slope times the compression (schematic), which is within the resolution of the
bench, so the trim target carries no other correction between reference and sensing pixels.
