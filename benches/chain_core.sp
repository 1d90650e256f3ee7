Copmix whole chain on the drawn mixer core, RF to differential IF at one RF frequency

* BLOCKS NOT DRAWN
* This configuration lists only the mixer core, so the other blocks come from their schematics.
.include ../cells/copmix_lna.spice
.include ../cells/copmix_lobuf.spice
.include ../cells/copmix_bias.spice

.include chain_common.spice
.include chain_control.spice
.end
