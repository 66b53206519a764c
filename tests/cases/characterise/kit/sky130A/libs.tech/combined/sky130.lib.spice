* Stand-in for the kit's combined model library. It holds no devices, so decks of behavioural stand-in cells start at once.
.lib tt
.param standin_corner = 1
.endl tt

.lib ss
.param standin_corner = 2
.endl ss

.lib ff
.param standin_corner = 3
.endl ff
