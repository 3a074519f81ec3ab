# Gate contacts of the turned switches

The reset and connect gates under the column line are turned by 90 degrees, so their gate contacts sit at
the end of the diffusion, 0.275 um from it for an nfet. A via1 drawn on that contact carries metal1 along
x, and it came 0.115 um from the ends of the source and drain metal1 (met1.2, Magic DRC of the drawn
core).

The via on each turned nfet's contact now sits 0.06 um further out, drawn as a landing whose metals extend
along y. The pfets' contacts lie 0.32 um out and keep their vias in place.
