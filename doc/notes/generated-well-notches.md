# Wells of generated pfets

The kit's generator draws a well around each pfet that reaches past the gate contact. Where a drawn well
ended at the diffusion, the generated wells stuck out of it and left notches of 0.27 to 0.3 um in the
merged well, which Magic reported as well spacing (nwell.2a, Magic DRC of the drawn core).

The drawn wells of the pixel core now cover the generated ones. The well of the row of small switches
reaches 1.2 um either side of its centre line, which covers its tallest pfet (W 1). The well of the pfet
row reaches 0.6 um below its fingers and 0.4 um above its taps, and the well of the turned pfets under the
column line spans 0.4 to 2.54 um, just past their generated wells.
